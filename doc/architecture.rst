Architecture
============

The channel is a pseudo-differential charge amplifier. The sensor (Cmain with its stimulus in series, Cp to
ground) drives the OTA input inp, and a trimmed MIM bank C0 loads inn. Cf runs from outp to inn and from outn to
inp, so the differential gain is Cmain/Cf. A pseudo-resistor in parallel with each Cf returns the input's DC
level from a level-shifted copy of the opposite output. The outputs drive the microcontroller's SAR sampling
switch and its 2 pF capacitor.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, 0 C to 70 C
   * - sensor
     - input
     - sensor node, high impedance, the OTA input inp
   * - outp, outn
     - output
     - differential output, common mode 0.5 vdd
   * - iref
     - input
     - 2 uA reference current into the pin
   * - enable
     - input
     - 0 powers the channel down: bias off, fast-settle switches closed, outputs pulled to vss. 1 starts the
       start-up sequence. A Schmitt trigger takes the pin (at tt it switches at 1.07 V rising and 0.52 V
       falling), so a level held between the rails gives a clean power-down or a clean run.
   * - trim[4:0]
     - input
     - static C0 code, nominal 10000

enable must stay low until vdd has been inside 1.62 V to 1.98 V and steady for 100 us, and every power-down
must last at least 10 us. enable tied to vdd is not supported.

Blocks
------

Each block is one xschem leaf cell, drawn in cells/ and netlisted by ``make netlist`` into build/cells/.
spice/core.spice joins the ota and its cmfb into the core, which is drawn in Magic and is a leaf of its own for
sign-off (its schematic, build/cells/core.spice, holds both cells).
spice/visel.spice holds the channel top: the core and a frame with everything around it (Cf, the two
pseudores, trim, biasgen, startup and the estimated wire loads between them). The frame exists so that a
loop-gain bench can open the differential loop at the OTA inputs without a probe inside the IP. Every channel
bench simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ota
     - pfet_01v8 input pair in weak inversion (500/1, bulk to source), pfet tail, the overflow device (two
       250/1 halves on the tail, gate vovf, one drain on each fold node), nfet fold diodes mirrored 1:1, nfet cascodes, nfet bleed sinks (a fixed part from biasgen and
       a part steered by the cmfb), cascoded pfet loads, res_high_po degeneration under the fold, mirror, bleed
       and load devices, 10 pF of MIM on each output
   * - cmfb
     - res_high_po sense resistors (4.4 Mohm) with MIM bypass, nfet pair in weak inversion against vcm, mirror
       into the diode that sets the steered bleed gates (vcmfb)
   * - pseudores
     - nfet_01v8_lvt source follower (8/2) from one output in the substrate (the level shift, gain 0.85),
       then three nfet_01v8 0.42/5 in series in deep n-well to the opposite input, and the fast-settle switch
       as three nfet 0.42/1, one across each chain device in that device's p-well, with the pwell to deep
       n-well diodes in the schematic
   * - startup
     - the enable Schmitt trigger (output en_int for biasgen), the settle line for the fast-settle switches, a
       switch across the vcm filter, an nfet pull-down on each output, a current-starved delay with an early and
       a late tap, and the recovery supervisor (stuck-output alarm, restart latch, vcm window comparator, fast
       divider)
   * - biasgen
     - iref diode, mirrors and replica bias for the ota and cmfb, the vovf replica, 1 uA follower sinks from
       their own diode at 0.25 uA per square, the start-up delay current, the 0.5 vdd divider of res_high_po
       with its own pseudo-resistor filter, power-down pulls
   * - trim
     - C0min of 1.89 pF plus five binary 90 fF MIM units, each switched by an nfet whose gate takes the bit and
       whose source takes its inverse

The current-reduction technique is the point of the design. Each input device carries I1 = 50 uA. The bleed
sinks take k I1 = 40 uA at each fold node, so the fold diode, its mirror, the nfet cascode and the pfet load
carry only (1-k) I1 = 10 uA. Their noise current falls with their current, and the OTA's own output resistance
rises by about 1/(1-k). The cmfb sets the steered part of the bleed, so k is held by the common-mode loop.

One stable state
----------------

A folded cascode whose fold nodes are fed only by the input pair has a second stable state. With both outputs
at vdd the followers lift both inputs until the pfet pair is cut off, the fixed bleed keeps the fold nodes low,
the mirrors carry nothing and the loads hold the outputs high. The cmfb can only turn its steered bleed off,
which creates no current. The same loop can be entered in a transient at ss_cold, where the tail has about
0.13 V of room: the sensor's common mode and Cf's coupling from a rising output (about 0.42) lift both inputs
together and the tail runs out of room.

The overflow device removes that state by construction. It is a third pfet on the tail node, in two equal
halves whose drains go one to each fold node, with its gate on vovf. biasgen makes vovf as vdd less the drop of
a res_high_po (1/224) at 2 uA less the source-gate voltage of a pfet diode at the pair's current density (20/1
at 2 uA), which is the input level at which the tail would keep only that drop of source-drain voltage. While
the inputs sit under vovf the halves carry a few percent of the tail. When the input common mode rises past it,
the tail current moves into the halves and returns in equal parts to both fold nodes, so each fold node keeps
half the tail current whatever the inputs do and the tail keeps its room. The fixed bleed can never exceed
what reaches the fold node, and the cmfb keeps control of the output common mode. Only the differential
transconductance falls while the inputs sit high.

The working inputs sit under vovf by 122 mV at ss_cold, 263 mV at tt and 419 mV at ff_hot (DC check on the
schematic). With both outputs held together anywhere from 0.5 vdd + 0.1 V up to vdd, the channel pulls them
down by at least 2.1 uA at every corner (bench stuck_dc, extracted core), so no second DC solution lies above
the working point (row stuck_dc). A transient that starts in the old state, with enable high and no
power-down, is not yet back in regulation after 1 ms: the lifted inputs hold their charge, the pair stays
starved, and at ff_hot the outputs also stay high (rows stuck_cm, stuck_offset, stuck_inputs, listed in
signoff/pending with their figures). No alarm acts on that state now (row stuck_restarts reads 0).

Start-up
--------

The sequence after enable rises:

#. biasgen brings the bias up and starts the 0.2 uA delay current, so the delay starts only once the bias
   is there.
#. At the early tap (about 9 us) the output pull-downs release. The fast-settle switches still tie each input
   to its follower node, so the OTA settles in unity DC feedback from the low side.
#. At the late tap (about 22 us) the fast-settle switches and the vcm bypass open together, and Cf holds only
   the OTA offset.

The vcm divider stays on in power-down and the bypass is closed then, so vcm is settled when the bypass opens.
biasgen takes en_int from the start-up block's Schmitt trigger, so every bias line and both iref paths (the
switch into the vb_cmtail diode while enabled, the pull to vss in power-down) are driven rail to rail and one
iref path conducts at every enable level.

Recovery while enabled
----------------------

A supervisor in startup watches the channel once the sequence has ended (late high). The alarm charges a
filter, a Schmitt trigger follows the filter, and the latch is set by the level of the trip while late and
en_int are high. The latch empties the delay capacitor, late falls and empties the filters, and the latch
is cleared from the early tap of the rerun sequence, about 2.3 us later, so one event gives one restart. No
pulse inside the block is shorter than about 1 us.

- Stuck output. A pressure step leaves one output held near a rail for seconds with the loop still closed,
  and only a restart removes the step from the inputs. The alarm arms when the lower output falls from
  0.375 vdd to 0.35 vdd within about 11 us, and disarms when it rises back over 0.375 vdd. A step crosses
  that band in well under 1 us. A tone crosses it in 17 us or more (a 1 V rms tone at 647 Hz at ss_cold), and
  a full-scale trough (0.39 vdd at ss_cold) never reaches the upper level, so a step that lands in a trough is
  caught as well. Once armed, the filter charges while the output stays under 0.35 vdd and asks for a restart
  after about 760 us at tt.
- Supply steps. A window comparator (weak-inversion nfet pairs with a 1:1.7 width ratio, about 22 mV each way)
  compares vcm with the divider tap vcm_div. While they are apart the vcm bypass is closed, and a starved
  stretch keeps it closed for about 4 us after they meet again. Cf is never reset for this, so a supply step
  leaves no offset. While enabled, a 400 kohm divider in parallel with the slow one lets vcm follow within about 0.2 us.

A restart while the tone plays stores the stimulus of the moment the switches open on Cf, up to the full-scale
peak, and the pseudo-resistor takes seconds to remove it (doc/design_review.rst, case V1). The pressure step's
offset row is therefore not met.

In power-down an nfet takes the iref pin to vss, so the reference current has a path and the pin stays within
the supply.

Fast-settle switch
------------------

The switch that ties each input to its follower node is split into three, one across each chain device and in
that device's own p-well. Every switch junction then sees only one device's share of the voltage between input
and follower node, which reaches about 0.25 V at the THD row. A single switch with its p-well on the follower
node put that whole voltage across its input-side junction, whose forward current gave 0.29% THD at ff_hot.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd
     - Output common mode
     - Input common mode
   * - tt
     - 1.80 V
     - 0.90 V
     - 0.39 V
   * - ss_cold
     - 1.62 V
     - 0.81 V
     - 0.27 V
   * - ff_hot
     - 1.98 V
     - 0.99 V
     - 0.51 V

The input common mode is a compromise between two stacks. The inputs carry about 70 mV of common-mode signal at
the THD row, because the sensor drives one side only, and that swing eats the tail's margin. The follower node
swings with the output, 0.85 times 177 mV peak, and that eats the follower sink's margin. At ss and 0 C the two
margins are within about 15 mV of each other (doc/crossings.rst). The output common mode of 0.5 vdd splits the
room left by the full-scale tone evenly between the cascoded output bottom and top at 1.62 V.

Bench main prints the saturation margin of every stack at the SAR samples of the full-scale tone, and the row
headroom holds the least of them at or above 50 mV. vds comes from the channel's nets and vdsat from bench-side
copies of each device (benches/stacks.spice), so the bench will also work on the extracted core, whose devices
are renumbered. The SAR's track edge kicks the fold and mirror nodes for about 100 ns after each sample. The
mirror's margin dips below zero then (figure headroom_any_time_mv), which is recovery from the kick and is shown
but not judged. Bench op prints the same margins at DC. The chain is about 3 Tohm at tt and 143 Gohm at ff_hot,
so f_low runs from about 1.2 mHz at ss_cold to 0.36 Hz at ff_hot (bench ac, schematic).

Before the overflow device, ngspice's operating point could land in the second stable state. The small-signal
benches still solve a first operating point with the outputs tied to 0.5 vdd, open the ties, and clamp each
output 0.2 V above 0.5 vdd through a bench-side diode that is off at the working point (bench op checks its
current), and they stop with an error when the analysis itself shows a dead channel (benches/operating_point.spice,
the in-band check of bench noise, the signal check of bench psrr). That steering is now a first guess only: bench
stuck_dc holds the outputs between the working point and vdd instead and reads the channel's pull.

Layout of the core
------------------

The core is drawn by layout/core.tcl, a Magic script that places the PDK's own device generators (nfet_01v8,
pfet_01v8, res_high_po, cap_mim_m3_1) and draws every wire and via by hand. ``make layout`` writes
build/layout/core.gds, and ``make picture`` renders doc/core_layout.png from it with layout/picture.py.

.. image:: core_layout.png

The layout is mirror-symmetric about a vertical axis, with the P side (outp, foldp) on the left:

- The input pair sits on the axis as two rows of five 10-finger units per device, crossed (A B A B A over
  B A B A B), with a shorted dummy at each end of each row. It has its own n-well, tied to the tail by an
  n-tap ring, inside a p-tap ring. inp and inn run on metal2 in the channel between the rows and touch only
  gates, with no junction and no output wire near them.
- The tail is above the pair, and the overflow device is one row above the tail in an n-well of its own,
  tied to the tail by an n-tap ring: the P half (drains on foldp), then the N half, with a dummy at each end.
  The pair's well had no room for its 50 fingers. The halves' drains reach the fold lines at the sides. Below
  the pair the bleed sinks form two crossed rows of five 3-finger units, and the steered sinks a row P N N P.
- Each side's fold diode and mirror are interdigitated F M M F next to the pair, so the fold node runs about
  40 um from the pair drains. The nfet cascode is outside them, and the load and pfet cascode are above, the
  cascode in a well of its own tied to loadp or loadn.
- The cmfb nfet pair and its pfet loads are each drawn A B B A, below the sinks.
- One array of ten 1/122.7 strips holds the bleed, steer and cmfb diode degeneration, interleaved between the
  sides. The fold, mirror and load strips sit beside each side's devices.
- The sense strings are 22 strips of 0.35/401 across the bottom, P and N on alternate rows, chained at the
  ends. The compensation capacitors (2 x 50x50 a side) are at the outer edges, with the 22x22 sense bypass
  capacitors beside the strings.

Figures of ``signoff run signoff/core.toml`` with the overflow row (the per-net capacitances below are from
the run before it, when the fold nodes carried 143 fF and 141 fF; with the overflow drains they carry about
183 fF):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (core.area_um2)
     - 55798 um2
   * - Wiring capacitance, all nets (core.wiring_fF)
     - 2700 fF
   * - DRC, Magic's full rules and the PDK's KLayout deck
     - no violation
   * - LVS
     - 70 devices and 16 ports match
   * - inp, inn
     - 95.55 fF, 95.54 fF (53 fF of it to the tail, 31 fF to the own fold node), 6.9 fF between them, none
       to the outputs
   * - outp, outn
     - 537 fF, 535 fF
   * - foldp, foldn
     - 143 fF, 141 fF
   * - cms
     - 137 fF

Note that Magic counts metal4 over the metal3 bottom plate of each MIM as wiring, about 0.24 pF for a 50x50
capacitor, so most of the output capacitance is that overlap on the compensation capacitors. It is load on
the dominant node, where it lowers f_high slightly and costs no phase margin.

The extracted core against its schematic (signoff sim signoff/visel.toml, one bench and corner at a time):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Extracted core
     - Schematic core
   * - ac, tt
     - gain_1k_db -0.0301, f_high 2.42 MHz
     - gain_1k_db -0.0291, f_high 2.67 MHz
   * - ac, ss_cold
     - gain_1k_db -0.7227, f_high 2.42 MHz
     -
   * - ac, ff_hot
     - gain_1k_db 0.6853, f_high 2.46 MHz
     -
   * - noise, tt
     - vout_uv 9.08
     - vout_uv 8.91
   * - noise, ss_cold
     - vout_uv 9.05
     -
   * - noise, ff_hot
     - vout_uv 14.32
     -
   * - stability, tt
     - pm_dm_deg 77.6, pm_cm_deg 63.2
     -
   * - stability, ss_cold
     - pm_dm_deg 77.9, pm_cm_deg 65.0
     -
   * - stability, ff_hot
     - pm_dm_deg 77.9, pm_cm_deg 62.1
     -
   * - psrr, tt, 20 samples
     - psrr_217_db 80.2 worst
     -
   * - main, tt
     - gain_db -0.0070, thd_pct 0.0052
     -

The extraction moves the tt gain by -0.001 dB, well inside the -0.20 dB to +0.15 dB left to it by the Cf and
C0 corners, so Cf is unchanged.

Model of errors and noise
-------------------------

The model (visel/model) is the closed loop of the thesis, H(s) = A(s)/(1 + beta(s) A(s)) with
beta(s) = (1 + sRCf)/(1 + sR(Cf + C0 + Cx)) on each side (Differential read-out circuit for capacitive sensors,
sections 3.2.1, 3.3 and 3.4), with every parameter taken from block runs at the corner it is given. It is the
command bench ``model`` of signoff/visel.toml. Its decks are plain ngspice decks in benches/model, which the
bench fills with signoff's header and netlist and runs one after the other in its own run folder, so nothing is
shared with another bench or corner. A failed simulation, a missing figure or a garbled raw file stops the bench
with a message and no figure.

.. list-table::
   :header-rows: 1

   * - Block run
     - Circuit
     - What the model takes from it
   * - pseudores.sp
     - one pseudores at 0.5 vdd with a 1 uA sink, switches open, wells' rs and chain noise model as in bench
       noise
     - the input level, R from Re(Y) (1 Hz to 100 kHz, weighted by 1/f^2 over 20 Hz to 20 kHz, since that is
       how it enters the output noise), the input capacitance, and its own .noise against 4kT Re(Y)
   * - passives.sp
     - a MIM of the frame's Cf geometry, the trim cell at code 10000 at the input level, one sense strip
     - Cf, C0, and the sense resistance (strip times the strips of one side, read from the netlist)
   * - ota.sp
     - the core with biasgen, inputs tied to the opposite outputs at DC only, outputs held at 0.5 vdd at DC
       by 1e9 H
     - k from the branch currents, A(f) with its DC gain and two poles, Cx, the output resistance, the
       common mode's supply gain at 217 Hz, the input-referred density of every device group, the output
       common-mode noise, and the same gain and output resistance of the plain folded cascode
   * - loop.sp
     - core, biasgen, both pseudores, trim, Cf, sensor and SAR capacitors, without the start-up block
     - the gain at 1 kHz (checked against the model's within 0.1 dB) and a 1 kHz tone stepped up one period a
       level, 0.25 V to 1.2 V rms of output, for the THD of each level
   * - channel_noise.sp
     - the whole channel as in bench noise
     - the transistor figure against which noise_error_db is taken

The output noise is integrated from 20 Hz to 20 kHz and holds three parts:

- Every device group of the core and biasgen, referred to the OTA input by |A|^2 of the same run and brought
  out through |H|^2. The differential loop takes the mean of the two sides' beta.
- Each pseudo-resistor as 4kTR rolled off above 1/(2 pi R Cf), which integrates to
  (kT/Cf)(2/pi)[atan(20 kHz/f_low) - atan(20 Hz/f_low)] a side.
- The output common-mode noise times the conversion 2(b - a)/(a + b), where a = Cf/(Cf + C0 side) and
  b = Cf/(Cf + sensor side). It is nil when C0 matches the sensor and Cp. At ss_cold, where the MIM corner
  moves C0 and not the sensor, it stands for the biasgen line of bench noise (3.74 uV there, 4.70 uV in the
  model).

Two input capacitances are used. For the OTA's own noise the gates move against quiet fold nodes, so Cx is the
differential input capacitance above the fold pole (read at 1 GHz in ota.sp, 2.13 pF at tt). Below the fold
pole the open-loop fold nodes follow the gates and the same reading gives 3.99 pF, which put the model 1.5 dB
high at tt. For the signal and the common-mode conversion the inputs move together, the tail follows and Cx is
the common-mode input capacitance at 1 kHz (0.09 pF at tt).

The 1% THD output is interpolated in log THD between the two sweep levels around 1%. Where the loop collapses
between them, so that the output falls, the last level under 1% is taken. A fifth-order polynomial is fitted
to the sweep up to 0.5 V rms and evaluated at 250 mV rms for a comparison with main.thd_pct. PSRR is the common
mode's supply gain times the sum of the conversions. The printed psrr_c0_db holds only the nominal C0 miss and
the drawn asymmetry. Cf and device mismatch enter the same sum, and the model estimates neither.

The plain folded cascode is the same core with the fixed and steered bleed off and the fold, mirror, cascode
and load devices and their degeneration scaled by 1/(1-k) (``alter`` of their multipliers), so they carry the
pair's whole current. The intrinsic gains take the sense resistors' conductance off the measured output
conductance.

Figures of ``signoff sim signoff/visel.toml model`` at each corner (model, with the extracted core in every
block run; the transistor noise is the bench's own channel .noise, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Dynamic range (dr_db)
     - 100.3 dB
     - 94.9 dB
     - 97.5 dB
   * - Output noise, model (noise_model_uv)
     - 8.80 uV
     - 9.00 uV
     - 14.14 uV
   * - Output noise, channel .noise (noise_transistor_uv)
     - 9.08 uV
     - 9.10 uV
     - 14.36 uV
   * - noise_error_db
     - 0.27 dB
     - 0.10 dB
     - 0.13 dB
   * - Output at 1% THD (out_1pct_vrms)
     - 0.906 V rms
     - 0.500 V rms
     - 1.057 V rms
   * - THD at 250 mV rms, sweep
     - 0.0020%
     - 0.018%
     - 0.0092%
   * - THD at 250 mV rms, fifth order
     - 0.0020%
     - 0.0091%
     - 0.019%
   * - Output at 1% THD, fifth order
     - not reached up to 1.42 V peak of stimulus
     - 0.975 V rms
     - 0.728 V rms
   * - k
     - 0.797
     - 0.790
     - 0.804
   * - OTA gain with k and plain, loaded by the sense resistors
     - 70.09 dB, 70.41 dB
     - 71.00 dB, 71.41 dB
     - 68.61 dB, 68.73 dB
   * - OTA gain with k and plain, intrinsic
     - 107.9 dB, 94.7 dB
     - 106.5 dB, 93.9 dB
     - 105.1 dB, 91.5 dB
   * - Gain gained from k, loaded (k_gain_db) and intrinsic
     - -0.31 dB, 13.1 dB
     - -0.42 dB, 12.6 dB
     - -0.12 dB, 13.5 dB
   * - Midband gain, model and loop run
     - -0.018 dB, -0.030 dB
     - -0.715 dB, -0.721 dB
     - 0.702 dB, 0.686 dB
   * - PSRR at 217 Hz from the C0 miss alone (psrr_c0_db)
     - 103 dB
     - 67 dB
     - 70 dB

At tt the largest noise lines are the pair's flicker (7.3 uV), the bleed (2.6 uV), the pair's thermal noise
(2.3 uV), the mirror (2.0 uV), the fold diode (1.8 uV) and the pseudo-resistors (1.8 uV). At ff_hot the
pseudo-resistors lead (8.5 uV, R = 135 Gohm), and the common-mode line is 4.7 uV at ss_cold and 5.5 uV at
ff_hot.

What the runs show:

- The sense resistors (4.4 Mohm a side at tt) load an output resistance of about 300 Mohm, so the loaded gain
  is set by them. With the sense load the gain gained from k is slightly negative at every corner. The printed
  gains and output resistances give the core 736 uS of effective transconductance with k and 802 uS plain at
  tt, which outweighs the higher output resistance (4.34 Mohm against 4.13 Mohm). Without the sense load k
  gains 12.6 dB to 13.5 dB, close to the 1/(1-k) of the thesis. The case for k rests on noise, as design
  review case 10 said.
- At ss_cold the loop runs into the state with both outputs at vdd on the positive peaks of a 0.525 V rms
  tone, while 0.50 V rms gives 0.11% THD, so the output at 1% THD lies between 0.50 V and 0.525 V rms. The
  stretch row out_1pct (0.6 V rms) is not met there. The loop run has no start-up block, so no supervisor
  restarts it.
- The fifth-order polynomial reads the low-level THD of the sweep at tt but not its clipping: extrapolated
  from 0.5 V rms it puts the 1% output well above the sweep's at tt and ss_cold and below it at ff_hot. Bench
  main gives 0.0052% at tt (extracted core) and 0.0185% at worst at ss_cold, against 0.0020% and 0.0091% from
  the polynomial. Bench main samples the whole channel with the SAR switch and holds the start-up block, which
  the loop run does not.
- Trim noise (0.2 uV in bench noise) and the start-up block are not in the model.

The planted fault tests/faults/trim_bus_reversed.patch wires the trim bus to the trim cell in reverse bit
order in spice/visel.spice, so the nominal code selects C0min and one unit. The model's passives run drives the
trim cell directly and keeps the matched C0, while the channel's .noise sees the miss. Bench model on a patched
copy (one ``signoff sim`` a corner, model against the extracted core) gives noise_error_db of 6.63 dB at tt
(18.88 uV against 8.80 uV), 4.10 dB at ss_cold and 5.26 dB at ff_hot, against the row model_noise's 1.5 dB.
``signoff run --only faults`` was not run to its end, because it first runs every row of the configuration on a
clean copy.

Benches
-------

Every bench is a plain ngspice deck in benches/ that loads the channel with the SAR switch (kit nfet and pfet)
and a 2 pF MIM per output, clocked at 200 kS/s with 1.25 us tracking. The capacitor is reset to vdd/2 late in
each hold. The sensor is the specification's bench model. iref, enable and trim come through source resistance
with real edges, and every bench runs at the nominal trim code.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ac
     - AC, 0.1 mHz to 100 MHz, SAR switch closed
     - gain_1k_db, f_low_hz, f_high_hz
   * - noise
     - .noise of outp-outn, 20 Hz to 20 kHz, SAR switch closed (an estimate, since ngspice has no periodic
       noise analysis)
     - vout_uv and the output noise of each device group (the extracted core is one group, core)
   * - currents
     - operating point, on the schematic only (signoff sim with --schematic), since the extracted core's devices
       are renumbered
     - the branch currents of one OTA side and k
   * - main
     - transient of 2.5 ms from power-down, tone from 0.2 ms, 400 SAR samples from 0.5 ms to 2.5 ms
     - gain_db, thd_pct, drift_mv_per_ms, headroom_min_mv and each stack's margin
   * - psrr
     - AC at 217 Hz, 10 mV on vdd, against the signal gain, 20 mismatch samples a corner
     - psrr_217_db, and the DC output offset and common mode of each sample for the datasheet
   * - stability
     - loop gain by Tian's method, differential loop opened at the OTA inputs and common-mode loop at the
       steered bleed gates, SAR switch closed and open. With ``--at settle_phase=1`` the fast-settle switches
       are held closed, as while the channel settles.
     - pm_dm_deg, pm_cm_deg
   * - startup
     - transient of 0.5 ms. The channel starts enabled with both outputs at vdd and the inputs lifted, and a
       10 us power-down follows.
     - settle_us, from the SAR samples
   * - stuck_dc
     - DC sweep of a source that holds both outputs through 1 kohm each, from 0.5 vdd + 0.1 V to vdd, enable
       high, sequence finished
     - pull_min_ua (the least current the channel pulls down on its outputs over the sweep), pull_at_vdd_ua
   * - stuck_tran
     - transient of 1 ms from that state (nodes held for the operating point, then released), enable high, SAR
       switch held closed
     - cm_error_mv, offset_mv, input_error_mv (each input against its follower node), restarts, all over the
       last 50 us
   * - enable_ramp
     - transient, enable ramped from 0 to vdd over 1 ms and back over 1 ms, SAR switch held closed
     - idd_peak_ua (1 us mean), idd_idle_ua, idd_peak_ratio, iref_max_v, iref_over_vdd_v
   * - supply
     - transient, power-down and then enabled and idle
     - idd_ua, idd_pd_ua
   * - op
     - operating point
     - input_offset_mv, vcm_offset_mv (vcm against vcm_div) and each stack's margin at DC
   * - supply_step
     - transient of 5.5 ms, tone at full scale, vdd from 1.98 V to 1.62 V at 1.5 ms and back at 3.5 ms
     - cm_error_mv, offset_mv, gain_change_db, thd_pct, worst of the windows 1 ms to 2 ms after each step
   * - overload
     - transient, ten times full scale for 2 ms, release placed near a tone peak at tt
     - the same figures, 1 ms to 2 ms after the burst
   * - pressure
     - transient, +1 V step on the stimulus with a 1 us edge, release placed near a tone peak at tt
     - the same figures, 1 ms to 2 ms after the step
   * - clip
     - transient, the tone ramped from full scale to 1 V rms of output over 3 ms, then back to full scale
     - the same figures, 1 ms to 2 ms after the ramp, and restarts
   * - clip_low
     - transient, the same ramp at 100 Hz over three periods, SAR switch held closed and its capacitors read at
       200 kS/s
     - the same figures over the 10 ms period from 1 ms after the ramp, and restarts
   * - tone (outside CI)
     - transient from power-down, a tone of any level and frequency, SAR switch held closed
     - gain_db, thd_pct and out_rms_mv of the continuous output over four whole periods (doc/datasheet.rst)
   * - tracking (outside CI)
     - transient, full-scale tone, SAR clocked, 30 cycles around the tone's peak at a 5 ns step
     - track_needed_ns, track_error_uv, injection_uv (doc/datasheet.rst)

The event benches compare one tone period of SAR samples before the event with one period 1 ms after it
(visel/recovery.py). The common-mode error is the worst sample against 0.5 times the supply of that window.
Restarts are counted as rises of the settle line, which stays high for about 20 us on each restart, so a
coarse time step still sees them.

settle_us is the time from the rise of enable until the samples' common mode stays within 10 mV of its final
value and their differential value within 10 mV of zero. The bench fails, rather than giving a figure, unless
that final common mode lies within 50 mV of 0.5 vdd, computed from the supply.

gain_db, thd_pct and drift_mv_per_ms come from one least-squares fit of the 400 samples with an offset, a
straight drift and the tone's first nine harmonics. An unwindowed FFT would count a drift of the output as
harmonics. The drift is reported in mV per ms of the differential output.

Block benches
-------------

The block benches in benches/blocks are [[bench]] entries of signoff/visel.toml that no row reads, so
``signoff run`` skips them. Each runs with the configuration's models and options, for example
``signoff sim signoff/visel.toml pseudores_op --corner ff_hot``. Benches that hold the OTA use the core
subcircuit, with its loops opened at the core's own pins, because the core will be drawn and extracted as one
cell.

Visel-front datasheet
=====================

Visel-front is a pseudo-differential read-out amplifier for a capacitive MEMS or pressure sensor, built as hard
IP on SKY130 (sky130A). The sensor drives one input of a fully differential OTA and a trimmed MIM bank C0 loads
the other. Each output returns to the opposite input through Cf (about 2.5 pF), so the midband gain is
Cmain/Cf, about 0 dB. A pseudo-resistor across each Cf sets the inputs' DC level from a level-shifted copy of the
output and places the lower corner in the millihertz to sub-hertz range. The OTA is a current-reduction folded
cascode: bleed sinks under the common-mode feedback take 0.8 of each input device's current at the fold node, so
the fold devices, cascodes and loads carry a fifth of it and add less noise. A start-up block sequences the
fast-settle switches after enable and restarts the channel when an output is held low after a pressure step.
An overflow device on the OTA's tail keeps both fold nodes fed, so the OTA has one stable state. The design is
described in doc/architecture.rst.

.. code-block:: text

                    vdd    iref    en
                     |       |       |
               +-----+-------+--+----+--------+
               |    biasgen     |   startup   |---- fast-settle switches, vcm bypass, output pull-downs
               +--------+-------+-------------+
                        | bias lines, vcm (0.5 vdd, filtered)
    sensor --+----------+----------------------------+
    (Cmain,  |     inp  |  +-------+   +--------+    |
     Cp)     +----------+--|  ota  |---|  cmfb  |    +---- outp --> SAR switch + 2 pF
             |     inn  |  +-------+   +--------+    +---- outn --> SAR switch + 2 pF
   trim[4:0] +----------+                            |
   (C0 bank)   Cf and pseudo-resistor from each output to the opposite input

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - sensor
     - input
     - sensor node, high impedance, the OTA input inp
   * - outp, outn
     - output
     - differential output, common mode 0.5 vdd
   * - iref
     - input
     - 2 uA reference current into the pin, taken to vss inside the IP in power-down
   * - en
     - input
     - 0 powers the channel down with the fast-settle switches closed and the outputs pulled to vss. 1 starts
       the start-up sequence.
   * - trim[4:0]
     - input
     - static C0 code, nominal 10000

Power-up and enable rules:

- en must stay low until vdd has been inside 1.62 V to 1.98 V and steady for 100 us. en tied to vdd is not
  supported.
- A power-down lasts at least 10 us.
- en goes through a Schmitt trigger (at tt 1.07 V rising, 0.52 V falling), so a slow edge or a level held
  between the rails gives a clean power-down or a clean run. While en ramps over 1 ms, the supply current peaks
  at 1.025 to 1.044 times the enabled idle current and the iref pin stays at least 0.95 V under vdd (bench
  enable_ramp, signoff run of commit 8406475, extracted core, schematic frame).
- trim[4:0] is static. It must be set before en rises, and it follows the supply as a logic level.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 70 C
   * - Reference current
     - 2 uA into iref
   * - Sensor
     - 2.5 pF main capacitance with the stimulus in series, 0.83 pF to ground. 0 dBSL is 15.8 mV rms.
   * - Load
     - a SAR sampling switch (kit nfet and pfet) and 2 pF on each output, 200 kS/s with 1.25 us tracking
   * - Full scale
     - 250 mV rms differential output (0.25 V rms of stimulus at 0 dB)

Every figure below was simulated at three corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The crossings between them are in
doc/crossings.rst, and the noise row also gives its worst crossing.

Results
-------

The tables, sweeps and plots below come from runs before the overflow device and the rebuilt supervisor, and
``make datasheet`` was not run again since. The README's results table holds the current sign-off figures, from
the clean-clone CI run of commit 8406475; where a row moved, the text below says so.

Three runs give the figures. "datasheet" is one ``make datasheet`` on an earlier tree, which runs the benches
through ``signoff sim`` into build/outside/sheet. "sign-off" is the ``signoff run signoff/visel.toml`` named in
the README's results, with the phase margins from the single stability runs recorded there. "crossings" is the
``make crossings`` of doc/crossings.rst. In each, the drawn core (ota and cmfb) is simulated from its
extraction (capacitance only) inside a frame that is still schematic (pseudo-resistors, trim, biasgen and startup
with estimated wire loads). signoff's own tables call every such run "schematic". The model's rows come from
bench model, as said under the table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 18 18

   * - Figure
     - Limit
     - Worst (corner)
     - Range
     - Run, bench
   * - Midband gain at 1 kHz
     - -1 dB to 1 dB
     - -0.720 dB (ss_cold)
     - -0.720 to 0.686 dB
     - datasheet, ac
   * - Lower -3 dB frequency
     - at most 5 Hz
     - 0.365 Hz (ff_hot)
     - 0.0012 to 0.365 Hz
     - datasheet, ac
   * - Upper -3 dB frequency
     - at least 40 kHz
     - 2.30 MHz (ss_cold)
     - 2.30 to 2.47 MHz
     - datasheet, ac
   * - Output noise, 20 Hz to 20 kHz (estimate from .noise)
     - at most 20 uV rms
     - 23.2 uV (ff, 1.62 V, 70 C, res and cap low), **not met**; 14.36 uV (ff_hot)
     - 9.08 to 14.36 uV at the three corners
     - crossings, noise; datasheet, noise
   * - THD at full scale, 1 kHz, SAR samples
     - at most 0.1 %
     - 0.0185 % (ss_cold)
     - 0.0030 to 0.0185 %
     - sign-off, main
   * - PSRR at 217 Hz, 10 mV on vdd, worst of 20 mismatch samples, nominal code
     - at least 40 dB
     - 38.87 dB (ss_cold, sample 11), **not met**
     - 38.87 to 95.93 dB
     - sign-off, psrr
   * - Supply current, enabled and idle
     - at most 250 uA at tt
     - 152.1 uA (tt)
     -
     - sign-off, supply
   * - Supply current in power-down, with the 2 uA of iref
     -
     - 2.24 uA (tt)
     -
     - sign-off, supply
   * - Gain of the SAR samples from power-down, 1 kHz tone
     - -1 dB to 1 dB
     - 0.716 dB (ff_hot)
     - -0.708 to 0.716 dB
     - sign-off, main
   * - Phase margin, differential loop
     - at least 60 deg
     - 77.15 deg (tt)
     - 77.15 to 77.41 deg
     - sign-off, stability
   * - Phase margin, common-mode loop
     - at least 45 deg
     - 62.47 deg (ff_hot)
     - 62.47 to 64.61 deg
     - sign-off, stability
   * - Start-up from enable to 10 mV
     - at most 1000 us
     - 26.34 us (tt)
     - 21.34 to 26.34 us
     - sign-off, startup
   * - Start-up, 5 mismatch samples at tt
     - at most 1000 us
     - 26.34 us (sample 2)
     - 21.34 to 26.34 us
     - sign-off, startup
   * - Inputs against their follower nodes in DC
     - at most 10 mV
     - 8.28 mV (ff_hot)
     - 0.09 to 8.28 mV
     - sign-off, op
   * - Least stack margin under the full-scale tone
     - at least 50 mV
     - 64.8 mV (ss_cold)
     - 64.8 to 111.2 mV
     - sign-off, main
   * - vcm against its divider tap in DC
     - at most 5 mV
     - 0.448 mV (ss_cold)
     -
     - sign-off, op
   * - SAR tracking that the channel needs (to 20 uV)
     - 1.25 us given
     - 866 ns (ss_cold)
     - 510 to 866 ns
     - datasheet, tracking
   * - Dynamic range at tt, output at 1 % THD over the noise
     - at least 85 dB
     - 100.3 dB (tt)
     -
     - model
   * - Model against transistors, integrated noise
     - at most 1.5 dB
     - 0.27 dB (tt)
     - 0.10 to 0.27 dB
     - model
   * - Dynamic range at every corner (stretch)
     - at least 85 dB
     - 94.9 dB (ss_cold)
     - 94.9 to 100.3 dB
     - model
   * - Output at 1 % THD (stretch)
     - at least 0.6 V rms
     - 0.50 V rms (ss_cold), not met
     - 0.50 to 1.06 V rms
     - model
   * - OTA gain gained from k (shown)
     -
     - -0.42 dB (ss_cold) loaded, 12.6 dB intrinsic
     - -0.42 to -0.12 dB loaded
     - model

The model's rows come from bench model in the sign-off run, whose block runs simulate the extracted core
(doc/architecture.rst); single ``signoff sim signoff/visel.toml model`` runs at each corner gave the same
figures. Loaded by the cmfb's sense resistors, the OTA gains
nothing from k. The 1 % THD output at ss_cold is set by the collapse into the second stable state between
0.50 V and 0.525 V rms of output.

Gain and phase
~~~~~~~~~~~~~~

.. image:: gain_phase.png

The gain follows the MIM corner of Cf and C0 while the sensor model does not, so it sits 0.7 dB low at
ss_cold and 0.7 dB high at ff_hot. The lower corner is set by the pseudo-resistors, about 3 Tohm at tt and
0.14 Tohm at ff_hot, so it moves by more than two decades over the corners.

Noise
~~~~~

.. image:: noise.png

The integrated figures are the bench's own (row noise). ngspice has no periodic noise analysis, so the noise
of the sampled output is an estimate from .noise with the SAR switch closed. The pseudo-resistors are on the
PDK's charge-based noise model (doc/noise_checks.rst). Their share rises at ff_hot, where they are lowest.

Distortion
~~~~~~~~~~

.. image:: thd.png

Bench tone drives the channel from power-down, starts a tone 0.3 ms after enable, and takes THD and gain from
the last four whole periods of the continuous differential output, with the SAR switch held closed (2 pF
attached). Its post refuses a record in which the supervisor's alarm rose after the tone started. It is run at
ss_cold, the worst corner of row thd, where the SAR-sampled THD at full scale is 0.0185 % and the continuous
output gives 0.0166 %.

.. list-table::
   :header-rows: 1

   * - Stimulus (1 kHz)
     - Output
     - THD
   * - 50 mV rms
     - 46 mV rms
     - 0.0026 %
   * - 100 mV rms
     - 92 mV rms
     - 0.0054 %
   * - 177 mV rms
     - 163 mV rms
     - 0.0103 %
   * - 250 mV rms
     - 230 mV rms
     - 0.0166 %
   * - 350 mV rms
     - 322 mV rms
     - 0.0306 %
   * - 420 mV rms
     - 387 mV rms
     - 0.0489 %
   * - 500 mV rms
     - 461 mV rms
     - 0.0941 %

.. list-table::
   :header-rows: 1

   * - Frequency (250 mV rms stimulus)
     - THD
   * - 20 Hz
     - 0.0158 %
   * - 50 Hz
     - 0.0158 %
   * - 100 Hz
     - 0.0158 %
   * - 200 Hz
     - 0.0168 %
   * - 500 Hz
     - 0.0164 %
   * - 1 kHz
     - 0.0166 %
   * - 2 kHz
     - 0.0167 %
   * - 5 kHz
     - 0.0173 %
   * - 10 kHz
     - 0.0190 %
   * - 20 kHz
     - 0.0229 %

THD stays under 0.023 % at full scale at every frequency tried and reaches 0.1 % near 460 mV rms of output at
1 kHz. The sweeps above ran before the overflow device and the rebuilt supervisor, when the stuck-output alarm
could restart the channel on tones above full scale at 100 Hz and 200 Hz; they were not run again. The clip
ramp to 1 V rms of output now runs with no restart at 1 kHz and at 100 Hz at every corner (rows clip_restarts
and low_tone_clip, signoff run of commit 8406475).

Recovery after events
---------------------

Each event bench compares one tone period of SAR samples before the event with the windows 1 ms to 2 ms after
it (sign-off run, extracted core). The offset rows of the events that restart the channel, or that empty the
inputs, are not met and stand in signoff/pending with their attempts (doc/design_review.rst, cases V1, E1 to E3).

.. list-table::
   :header-rows: 1
   :widths: 36 16 24 24

   * - Event and figure
     - Limit
     - Worst (corner)
     - Status
   * - Supply step 1.98 V to 1.62 V and back, common mode
     - at most 50 mV
     - 20.97 mV (tt)
     - met
   * - Supply step, offset
     - at most 10 mV
     - 293.9 mV (ss_cold)
     - **not met**
   * - Supply step, gain change
     - at most 0.5 dB
     - 0.0122 dB (ff_hot)
     - met
   * - Supply step, THD
     - at most 0.1 %
     - 0.0317 % (ff_hot)
     - met
   * - Overload, ten times full scale for 2 ms, common mode
     - at most 50 mV
     - 22.34 mV (ss_cold)
     - met
   * - Overload, offset
     - at most 10 mV
     - 376.7 mV (ff_hot)
     - **not met**
   * - Overload, gain change
     - at most 0.5 dB
     - 0.0157 dB (ss_cold)
     - met
   * - Overload, THD
     - at most 0.1 %
     - 0.101 % (ss_cold)
     - **not met**
   * - Pressure step of +1 V on the stimulus, common mode
     - at most 50 mV
     - 10.66 mV (ss_cold)
     - met
   * - Pressure step, offset
     - at most 10 mV
     - 373.5 mV (ff_hot)
     - **not met**
   * - Pressure step, gain change
     - at most 0.5 dB
     - 0.0039 dB (ss_cold)
     - met
   * - Pressure step, THD
     - at most 0.1 %
     - 0.0349 % (ff_hot)
     - met
   * - Tone ramped to 1 V rms of output and back, common mode
     - at most 50 mV
     - 9.10 mV (ss_cold)
     - met
   * - Ramp, offset
     - at most 10 mV
     - 19.07 mV (ff_hot)
     - **not met**
   * - Ramp, gain change
     - at most 0.5 dB
     - 0.00048 dB (ff_hot)
     - met
   * - Ramp, THD
     - at most 0.1 %
     - 0.0196 % (ss_cold)
     - met

The table above predates the overflow device. A pressure step restarts the channel once, and the overload
burst restarts it at tt and ss_cold. The restart empties Cf while the tone plays, and the output keeps the
stimulus of the moment the fast-settle switches open (up to the full-scale peak) as an offset that the
pseudo-resistors remove only over seconds. With the overflow device a supply drop at ss_cold leaves about
15 mV instead of 294 mV, and clipping at ff_hot still loses some charge from Cf (18.5 mV at 1 kHz, 150 mV at
100 Hz). The README gives the current figures of every event row.

Offset and PSRR before trim
---------------------------

Bench psrr runs 20 mismatch samples at each corner with fixed seeds (the samples of row psrr) at the nominal
code 10000. Each sample also prints the DC differential output offset, v(outp) - v(outn) at the operating
point, which the pseudo-resistors set through unity DC feedback of the OTA and the followers. Every sample's
output common mode lies within 23 mV of 0.5 vdd, so none sits in the second stable state. The figures come from
``signoff sim signoff/visel.toml psrr`` at each corner on the hand-drawn schematics with the stuck-output
threshold at 0.35 vdd (extracted core), whose device order draws other mismatch samples than the earlier runs.
The table predates the overflow device, with which the worst PSRR is 38.9 dB at ss_cold (sample 11, sign-off
run), not met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mean
     - Offset sigma
     - Offset range
     - PSRR worst (sample)
     - PSRR range
   * - tt
     - -0.37 mV
     - 1.90 mV
     - -2.89 to 3.87 mV
     - 77.1 dB (4)
     - 77.1 to 98.7 dB
   * - ss_cold
     - -0.36 mV
     - 1.87 mV
     - -2.99 to 3.70 mV
     - 51.8 dB (5)
     - 51.8 to 57.3 dB
   * - ff_hot
     - -0.48 mV
     - 2.29 mV
     - -3.45 to 4.70 mV
     - 55.3 dB (19)
     - 55.3 to 57.6 dB

The trim does not act on this offset. It sets C0, the capacitance on inn that balances the sensor's 3.33 pF on
inp, so it moves the supply and common-mode rejection that depends on that balance. The offset that Cf stores
when the fast-settle switches open is a separate figure, judged by the start-up rows within 10 mV.

The PSRR falls at ss_cold and ff_hot, where the MIM corner moves C0 and Cf but not the sensor, so the nominal
code no longer balances the inputs. Bench trim_cap (trim cell alone, schematic, AC at 1 kHz) gives the range:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 00000
     - Code 10000
     - Code 11111
     - Step
   * - tt
     - 1.898 pF
     - 3.336 pF
     - 4.682 pF
     - 89.8 fF
   * - ss_cold
     - 2.135 pF
     - 3.783 pF
     - 5.328 pF
     - 103.0 fF
   * - ff_hot
     - 1.675 pF
     - 2.918 pF
     - 4.082 pF
     - 77.7 fF

The range covers the sensor's 3.33 pF at every corner, with a step of 2.3 % to 3.1 % of it. No trimmed PSRR has
been simulated.

SAR tracking
------------

Bench tracking runs the channel with the SAR clocked as in the other benches and a full-scale 1 kHz tone, and
records 30 SAR cycles around the tone's peak, where each tracking starts farthest from the capacitor's reset
level (0.5 vdd). For each cycle it takes the time from the track edge until the sampled difference
v(csarp) - v(csarn) stays within 20 uV (the noise limit) of the value it holds when tracking ends
(visel/tracking.py). The undisturbed output is a cubic through the output just before four track edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tracking needed
     - Left against the undisturbed output
     - Step when the switch opens
   * - tt
     - 510 ns
     - 16 uV
     - 0.84 mV
   * - ss_cold
     - 866 ns
     - 45 uV
     - 0.42 mV
   * - ff_hot
     - 523 ns
     - 15 uV
     - 1.34 mV

The channel needs at most 0.87 us of the 1.25 us tracking, at ss_cold. A run over a whole period of the tone at
tt gave 525 ns, so the record around the peak holds the worst cycle within about 3 %. What is left against the
undisturbed output no longer moves at the end of tracking (under 1 uV over the last 150 ns at ss_cold), so it is
a static error of the sample rather than settling, at most 0.014 % of the peak. The step when the switch opens
is its charge injection, 100 ns after the edge, and is part of the samples that rows thd and main judge.

Layout
------

.. image:: core_layout.png

The core (ota and cmfb) occupies 410 um by 128 um (52415 um2), with no DRC error in Magic's full rules and the
PDK's KLayout deck and an LVS match of 70 devices and 16 ports (``signoff run signoff/core.toml``). The rest of
the channel is not drawn yet.

Reproducing the figures
-----------------------

``make datasheet`` runs the benches above through ``signoff sim`` into build/outside/sheet, two at a time, in
about 30 minutes on 2 cores, and then tools/datasheet.py, which prints the tables' figures and redraws
gain_phase.png, noise.png and thd.png. No CI row reads benches tone and tracking, or the offset of bench psrr.
The script stops with an error on a missing run, a missing figure, or a mismatch sample outside the working
state. It lists a sweep point whose run failed with the run's reason. The figures here come from one ``make datasheet`` on commit 3104714, whose level sweep
fell to the 100 Hz and 200 Hz that row low_tone_thd sets for bench tone; the target now pins 1 kHz, and that
sweep was run again by its line before tools/datasheet.py. The 100 Hz and 200 Hz runs gave the alarm cases
above.

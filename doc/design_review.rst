Design review
=============

The plan was reviewed against the specification before design work, and again when its start-up and
enable rules changed. Each line below holds the failing case that was worked out in numbers, its severity,
the fix, and the test or run that covers it now. "Later" marks a finding whose fix belongs to work that has
not landed yet; its part stands in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the input common mode at vdd/2 the pfet_01v8 pair needs about 1.07 V of source-gate voltage at
       ss_cold (500/1, 50 uA), which puts its sources above a 1.62 V supply.
     - blocks every row
     - Output common mode at 0.55 vdd. Each input sits one follower Vgs lower (0.22 V to 0.50 V), set by the
       level shift inside pseudores, which leaves the tail 0.33 V to 0.56 V.
     - rows at ss_cold; bench op (row headroom) prints the margin of each stack at every corner
   * - 2
     - A pseudo-resistor sized at tt loses about nine times its resistance at ff_hot, so f_low rises to
       5 Hz to 8 Hz and its noise to 25 uV to 33 uV.
     - blocks f_low, noise
     - At least 150 Gohm at ff_hot. The ac sweep starts at 0.1 mHz, since f_low at ss_cold is in millihertz.
     - rows f_low and noise at ff_hot; known-answer bench of 4kT Re(Y)
   * - 3
     - Releasing the outputs first with the inputs clamped ran the OTA open loop and stored its offset times
       its gain (0.3 V to 0.6 V) on Cf, which leaks away over seconds.
     - blocks startup, main
     - Fast-settle switches tie each input to its follower node, so the OTA sits in unity DC feedback, and
       open together after the delay. settle_us judges the differential output against zero.
     - rows startup and startup_mm (five mismatch samples)
   * - 4
     - ngspice's default gmin of 1 pS across every junction is comparable with a pseudo-resistor and moves the
       input DC by 0.12 V to 0.54 V.
     - risks every row
     - gmin at 1e-15 or less in every configuration (1e-18 now), and a DC check that each input sits within 10 mV of its follower
       node.
     - [spice] options of signoff/visel.toml; row dc_inputs at every corner
   * - 5
     - Kit nfet flicker noise was left out of the budget. A 10 uA fold device of 8 um2 carries 17 times the
       pair's flicker and adds about 21 uV.
     - risks noise
     - Degenerate the fold, mirror, bleed and load devices with res_high_po, or make them long, and budget
       each group.
     - row noise; bench noise prints the output noise of each device group
   * - 6
     - Without compensation the differential loop crosses over at 35 MHz to 39 MHz against a fold pole near
       28 MHz, about 36 deg of phase margin with the SAR switch open.
     - risks pm_main
     - A compensation MIM of about 10 pF from each output to vss, crossover below a third of the fold pole.
     - row pm_main, SAR switch open and closed
   * - 7
     - A common-mode loop of about 13 uS turns the tail's supply-dependent current into 2 mV to 4 mV of
       common-mode ripple, and the 0.4 pF trim miss at the MIM corners makes that 32 dB to 38 dB of PSRR.
     - risks psrr
     - Later: common-mode transconductance of about 100 uS (a fixed and a steered bleed part if the gate
       capacitance needs it), long tail, vcm filter below 1 Hz at ff_hot.
     - row psrr, 20 samples at each corner
   * - 8
     - Cf and C0 follow the MIM corner while the sensor does not, which moves the gain by +0.8 dB and
       -0.75 dB. A tt gain of +0.22 dB reaches +1.03 dB at ff_hot.
     - risks gain, main
     - Land at -0.02 dB at tt, inside -0.20 dB to +0.15 dB, with the pair's gate capacitance and the wire
       loads counted. Every bench runs at the nominal code.
     - rows gain, main at every corner
   * - 9
     - The drawn core's gain is not held after extraction. 25 fF across Cf moves the gain by 0.09 dB.
     - risks gain
     - Later: the drawn core gets its layout key, so gain and main judge the extracted core.
     - pending: the drawn core
   * - 10
     - The cmfb sense resistors (4 Mohm to 5 Mohm) load an output resistance of 100 Mohm to 300 Mohm, so k =
       0.8 buys 0.3 dB to 2 dB of loaded gain instead of 14 dB.
     - minor
     - Later: the model reports the gain from k both intrinsic and loaded. The case for k rests on noise.
     - stretch row k_gain (pending, no model yet)
   * - 11
     - A cubic fit at 250 mV extrapolates the 1% THD output to 0.8 V to 1.8 V rms, while the outputs clip
       near 0.6 V rms at ss_cold.
     - minor
     - Later: fit the model's distortion from a closed-loop sweep to clipping, checked against main.thd_pct.
     - rows dr_typ, out_1pct (pending, no model yet)
   * - 12
     - With enable tied high on a supply ramp, a delay that ends at 1.2 V leaves vcm to rise and stores about
       14 mV of differential output for seconds.
     - risks startup
     - The delay starts once the bias is up. Superseded by case 2 of the second review below.
     - see the second review, case 2
   * - 13
     - 85 fF trim units lose 13.5% at cap low, so the top of the range reaches 4.02 pF against 4.00 pF.
     - minor
     - 90 fF units and a C0min of 1.89 pF.
     - Later: trim bench at the passive crossings
   * - 14
     - The cmfb nfet pair sensing at vdd/2 leaves its tail no headroom at ss_cold.
     - risks pm_cmfb
     - Output common mode at 0.55 vdd and a 40/1 pair in weak inversion (Vgs 0.52 V to 0.56 V), leaving the
       tail 0.3 V.
     - rows pm_cmfb and startup at ss_cold; bench op prints the cmfb tail margin
   * - 15
     - A reverse-biased junction on an input node leaks through a teraohm, so 1 pA moves the input by 0.15 V
       at ff_hot.
     - risks noise, f_low
     - Each chain is oriented so that well leakage flows to the follower end. The fast-settle switch sits in
       the chain's own p-wells (fourth review).
     - row dc_inputs at ff_hot

Second review: the changed start-up plan
----------------------------------------

The start-up plan gained output pull-downs during power-down, a rule that enable stays low until the supply
is steady, and a start-up bench that checks the settled common mode against 0.55 vdd. The review of that plan
worked these cases. Figures marked "model check" came from single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pseudo-resistor table was wrong: three 0.42/4 devices give 3.0 Tohm at tt, 40 Tohm at ss_cold and
       0.145 Tohm at ff_hot (model check). With gmin at 1e-15, the current gmin puts into the two inner chain
       nodes sets each input 43 mV from its follower node at ss_cold.
     - risks dc_inputs
     - Chain of three 0.42/5 devices (155 Gohm at ff_hot), gmin at 1e-18 in signoff/visel.toml.
     - row dc_inputs at ss_cold (0.13 mV, run op, schematic)
   * - R2
     - Real p-well leakage at ff_hot (105 fA for a 25 um2 well) into the inner chain nodes moves the input by
       about 14 mV.
     - minor
     - Wells kept small (10 um2 inner wells, estimated), the first well shared with the follower.
     - row dc_inputs at ff_hot (6.9 mV, run op, schematic)
   * - R3
     - A tone that plays while the fast-settle switches open stores its value on Cf, which uses most of the
       52 mV of output margin at ss_cold.
     - risks thd, main
     - The main bench starts its tone at zero phase 0.5 ms after enable, well after the switches open.
     - bench main
   * - R4
     - A divider of 2 x 4 Mohm gives 0.50 vdd, not 0.55 vdd.
     - minor
     - 9 units over 11 units of 400 kohm.
     - row startup (the 50 mV common-mode check)
   * - R5
     - The start-up run with both outputs at vdd tests nothing, because enable is low at t = 0 and the
       pull-downs clear the outputs before the bias is up.
     - minor
     - The start-up bench now starts enabled in the second stable state, and a 10 us power-down (the pin's
       minimum) must clear it.
     - rows startup, startup_mm
   * - R6
     - The SAR reset kicks the output common mode by 12 mV to 14 mV every 5 us, so a 10 mV window on the
       continuous waveform never closes.
     - risks startup
     - settle_us is judged on the SAR samples at the end of tracking. The reset level is vdd/2.
     - tests/test_post.py, bench startup
   * - R7
     - The pair's gate capacitance (2.1 pF) was left out of the noise gain, so pair flicker is about 7.4 uV
       against a 5 uV line.
     - minor
     - Noise budget recounted with the gate capacitance. The total stays under the 20 uV limit.
     - row noise (8.9 uV at tt, run noise, schematic)
   * - R8
     - The 500/1 pair shows 2.2 dB less white noise than 2qI in ngspice (model check).
     - minor
     - Recorded as the kit model's figure in doc/noise_checks.rst, with the reason.
     - known-answer bench ka_pair_noise
   * - R9
     - With the follower's bulk at vss its shift is 0.70 V, not 0.64 V.
     - minor
     - The follower's bulk is tied to its source, in the p-well it shares with the first chain device.
     - bench op (input levels)
   * - R10
     - The corner crossings of the specification (slow and cold, fast and hot at low supply, passives
       against transistors) are not what the plan ran.
     - minor
     - Each block's shortest bench runs once at five crossings outside CI (signoff/crossings.toml).
     - make crossings, recorded in doc/crossings.rst
   * - R11
     - If startup_mm ran at every corner, the CPU total would pass 30 minutes on one core.
     - minor
     - startup_mm runs at tt alone, as the locked row says.
     - CI time in the README

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The OTA has a second stable state with both outputs at vdd. The followers lift the inputs to
       1.16 V, the pair is cut off, the loads hold the outputs high, and the cmfb can only turn the bleed off.
       Nothing got it out. The DC solver also lands there at ss_cold.
     - blocks every row
     - Pull-downs on both outputs while enable is low, released at the early tap once the bias is up.
     - rows startup, startup_mm: the bench starts in that state
   * - C2
     - With enable tied to vdd on a 10 ms supply ramp, the delay ends at about 1.2 V and the vcm filter
       freezes near 0.66 V for seconds.
     - risks startup
     - enable must stay low until vdd has been in range and steady for 100 us, and enable tied to vdd is not
       supported. The vcm divider stays on in power-down, so vcm is settled when the bypass opens.
     - bench ramp (make ramp, outside CI): the channel settles 16.3 us after enable at tt (common mode
       0.899 V), 21.3 us at ss_cold (0.806 V) and 16.3 us at ff_hot (0.990 V), on the schematic with the bias
       of doc/crossings.rst
   * - C3
     - settle_us compared the common mode with its own final value, so a channel stuck high or a frozen vcm
       passed.
     - risks startup
     - The start-up measurement fails unless the final common mode lies within 50 mV of 0.55 vdd, taken
       from the supply.
     - tests/test_measure.py, tests/test_post.py, rows startup and startup_mm

Third review: a common-mode latch guard
---------------------------------------

To leave the second stable state without a power-down, a guard was proposed in the cmfb: a copy of the
sense-side current against a fixed 3.5 uA sink, driving a pull-down on each output. The review showed that it
fails, so it was not built. Recovery from that state needs a power-down of at least 10 us, as the enable pin's
rule says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The guard trips 33 mV to 39 mV above vcm (model check), while the normal start-up overshoot is
       +110 mV at tt, so it fires on every start-up.
     - risks startup, pm_cmfb
     - Not built.
     - none needed
   * - G2
     - When the guard releases at vcm + 35 mV, the inputs still hold 0.4 of their high level on the input
       capacitors (0.85 V at tt, 0.67 V at ss_cold), too high for the pair to carry the loads' 10 uA. They
       drain only through the pseudo-resistors, over seconds.
     - risks startup
     - Not built. A guard would have to restart the whole start-up sequence.
     - none needed
   * - G3
     - In its linear range the guard loop crosses over near 9 MHz against a node pole near 0.8 MHz, about 5 deg
       of phase margin (estimate).
     - risks startup
     - Not built.
     - none needed
   * - G4
     - The cmfb pair's Vgs is 0.585 V to 0.635 V with body effect (model check), so the cmfb tail keeps
       about 0.26 V at ss_cold, not 0.3 V.
     - minor
     - Accepted. The bench op prints the cmfb tail's margin at every corner.
     - row headroom
   * - G5
     - "Power-down pulls of every bias line" would pull vcm too, against the divider that stays on.
     - minor
     - vcm is no bias line here. biasgen pulls the OTA and cmfb lines only.
     - bench supply (power-down current)

Fourth review: the split fast-settle switch
-------------------------------------------

A single fast-settle switch with its p-well on the follower node gave 0.29% THD at ff_hot. The plan moved the
switch into pseudores as three switches, one across each chain device and in that device's p-well. The review
built one chain with its switches and found no fault that blocks a row. At ff_hot the open switches' junctions
now put about 0.004% of THD into the input, against 0.2% for the single switch (model check).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the kit's rs of 900e-12 the well diodes leak nothing in ngspice. Restored to 900, a 21 um2 well
       leaks 95 fA at ff_hot and lifts the input 13.4 mV above its follower node (model check).
     - risks dc_inputs
     - Every deck restores rs (benches/kit_fixes.spice). The inner wells stay at 10.1 um2, with each switch's
       diffusion shared with its device's.
     - row dc_inputs at ff_hot (8.3 mV, run signoff, schematic)
   * - S2
     - Each open switch (540 Gohm) sits across a 54 Gohm device at ff_hot, so the chain falls from 162 Gohm to
       148 Gohm, under its 150 Gohm noise line.
     - minor
     - Accepted. The noise line moves from about 7.2 uV to 7.3 uV against 8 uV.
     - row noise at ff_hot (14.2 uV, run signoff, schematic)
   * - S3
     - gmin of 1e-15 would read the ss_cold chain 14 times low.
     - minor
     - gmin is 1e-18.
     - [spice] options of signoff/visel.toml
   * - S4
     - The plan's chain figures were for 0.42/4 devices. For 0.42/5 they are 3.2 Tohm, 39 Tohm and
       0.162 Tohm (model check).
     - minor
     - Figures corrected in doc/architecture.rst.
     - bench ac (f_low at each corner)
   * - S5
     - While settling, the closed switches (45 kohm in series) add a pole and a zero near 442 kHz and 1.41 MHz
       to the feedback factor, about 10 deg at the crossover. The stability bench runs with the switches open.
     - minor
     - A loop-gain run with the switches held closed (bench stability, ``--at settle_phase=1``).
     - differential loop 67.9 deg at tt, 69.3 deg at ss_cold and 66.8 deg at ff_hot against 78.4 deg to
       78.7 deg with the switches open. Common-mode loop 63.3 deg to 64.7 deg (schematic)


Fifth review: recovery from in-range events
-------------------------------------------

Supply steps, overload, a pressure step and large signals left the channel dead or offset for seconds (bench
supply_step, overload and pressure at tt before the change, schematic: 728 mV of common-mode error and 6.3 dB of
gain loss after the supply step, 284 mV of offset after the overload burst, 992 mV after the pressure step). The
plan gained a recovery supervisor in startup: an overload detector in the ota (two series nfets on the fold
nodes, pin fold_ok) that restarts the start-up sequence with the bias up, and a window comparator between vcm
and the divider tap vcm_div. It also gained a path from iref to vss in power-down, and the core's cmfb output and
steered bleed gates as separate pins. The review of that plan worked these cases. Figures marked "model check"
came from single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A restart empties Cf while the tone plays, so the output keeps -G S(t_L), the stimulus at the moment
       the fast-settle switches open, anywhere within 354 mV at full scale. Only a release within 1.6 deg of a
       zero crossing meets 10 mV, and the offset decays with the pseudo-resistor (3.25 s at tt). A staged
       release needs a last stage under 28 Hz and 13 ms to 20 ms to reach 10 mV.
     - blocks the offset rows
     - Reset only what needs it: a vcm trip closes the vcm bypass alone and never resets Cf; only the
       overload detector restarts the sequence. The benches place the release near a tone peak, and a sweep
       over the release phase runs outside CI.
     - rows of benches overload, pressure and clip; the phase sweep
   * - V2
     - The bypass's drain junction leaks 72 fA at ff_hot into a filter of about 0.65 Tohm a device, so a quiet
       vcm drifts out of the window in 1.5 s to 4.3 s and the operating point sits 60 mV to 298 mV from
       vcm_div (model check).
     - risks psrr, stability at ff_hot, false restarts
     - Bypass in its own p-well on vcm_div, filter n-wells on vcm_div, so no reverse-biased junction sits on
       vcm. A DC row holds vcm within 5 mV of vcm_div.
     - own row of bench op at every corner
   * - V3
     - The vcm bypass (0.42/1, body at vss) is 0.26 Mohm to 1.8 Mohm, so 20 us of closure leaves 59 mV to
       160 mV of a 198 mV step.
     - minor
     - The bypass is driven by settle or the window trip, so it stays closed until vcm is inside the window,
       and is a body-tied device of about 2/0.5.
     - rows of bench supply_step
   * - V4
     - With body effect a width ratio of 2.4 gives a window of 37 mV to 42 mV, not 30 mV, which leaves
       8 mV to 13 mV of the 50 mV common-mode limit for the cmfb and comparator offsets.
     - risks a row
     - Width ratio of about 1.7, a window of 22 mV to 25 mV.
     - rows of bench supply_step
   * - V5
     - A signal up to clipping had no bench, and a fixed event phase passes or fails by luck.
     - risks coverage
     - A clip bench ramps the tone from 250 mV to 1 V rms and back, at every corner. Enable toggling stays
       with bench startup, whose channel starts in the second stable state and must leave it through a
       10 us power-down.
     - rows of bench clip; rows startup, startup_mm
   * - V6
     - Opening the differential loop at the core inputs takes the pair's 2.06 pF off the input net.
     - minor
     - None needed: bench stability uses Tian's method, whose series source and shunt current keep both sides
       connected, so no load is lost.
     - rows pm_main, pm_cmfb
   * - V7
     - Nine runs of 5.5 ms add about 21 CPU-min, about 46 CPU-min in all.
     - minor
     - The CI time is measured and stated in the README. Phase sweeps stay outside CI.
     - CI time in the README

The review found the overload detector's margins sound (the stack opens with a fold node 0.31 V to 0.32 V under
its normal level and carries 12 times its pull-up at the normal level), and a SAR kick starves a fold node for
under 0.2 us, which the 2 us filter rejects.

Sixth review: bias changes after the crossing runs
--------------------------------------------------

The headroom under the full-scale tone and the crossings led to the changes below (doc/failures.rst,
doc/crossings.rst). They move the operating point of every block. This review came after the changes had been
built and run, not before, so its findings were worked against a design that already stood.

- Output common mode at 0.5 vdd, from the divider's tap moved by one unit (it was 0.55 vdd, cases 1 and 14).
- Followers as nfet_01v8_lvt 8/2 in the substrate, bulk on vss, with a gain of 0.85 (case R9 had the bulk on the
  source).
- Follower sinks of 16/4 at 1 uA from their own 2 uA diode, with its own power-down pull.
- pfet cascode bias 0.48 V below vdd and nfet cascode bias 0.46 V above vss (0.5 V and 0.53 V before).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The recovery rows were first worded against 0.55 vdd, which the new nominal of 0.5 vdd misses by 81 mV
       to 99 mV before any event.
     - blocks the recovery rows
     - The recovery figures, the start-up check and the ports table hold the output common mode within 50 mV
       of its nominal, 0.5 vdd.
     - tests/test_recovery.py; rows of the event benches; rows startup, startup_mm
   * - B2
     - A restart while the tone plays stores the tone's value at release on Cf (case V1), up to 354 mV, and
       offsets over about 130 mV use up the 64.5 mV stack margin at ss_cold, so THD fails and the channel
       restarts again.
     - blocks the offset rows
     - As case V1: a vcm trip never resets Cf. The offset rows that still fail stay listed with their figures.
     - rows of benches overload, pressure and clip
   * - B3
     - The off bypass's junction leaks about 72 fA into vcm at ff_hot. In DC, vcm settles 0.30 V below
       vcm_div (model check), and in operation it drifts 14 mV/s, out of the window about 2.4 s after a
       restart.
     - risks main, thd, the small-signal operating points
     - As case V2: no reverse-biased junction on vcm, and a DC row for vcm against vcm_div.
     - own row of bench op
   * - B4
     - The bench clamp 0.2 V above 0.5 vdd does not remove the second stable state at ss_cold. With 10 uA from
       the loads the clamp holds the output at about 1.28 V, and the pair then carries 1.4 uA against a 40 uA
       bleed (model check), which is still a DC solution.
     - risks ac, noise, psrr, stability
     - Not changed. A run that lands there stops with an error (the in-band check of bench noise, the signal
       check of bench psrr, the loop-gain check of bench stability, the common-mode check of bench op), so it
       fails instead of passing. None of the recorded runs landed there.
     - the guards named in the fix
   * - B5
     - The lvt follower shifts 0.53 V at ss_cold, so the input common mode rises to 0.28 V and the tail's
       room runs out near 480 mV rms of output at ss_cold (440 mV rms with res and cap low), where the channel
       can enter its second stable state below clipping.
     - minor, stretch row out_1pct
     - The overload detector restarts the channel from that state. The stretch row out_1pct is not met while
       the tail limits the swing.
     - rows of bench clip at ss_cold; stretch row out_1pct (model pending)
   * - B6
     - The vcm bypass (0.42/1) is 297 kohm at ss_cold, so 19.4 us of closure leaves 38 mV of a 0.18 V error,
       above a window of 27 mV. At a 0.5 tap the window trips for a supply step over about 60 mV. The event
       benches add about 21 CPU-min.
     - minor
     - As cases V3 and V4: a wider body-tied bypass that stays closed until vcm is inside the window. The CI
       time is measured and stated in the README.
     - rows of bench supply_step; CI time in the README

Cases from the recovery runs
----------------------------

Runs of the event benches with the supervisor's nodes saved (supply_step at ss_cold, clip at ff_hot, overload and
pressure at tt, extracted core) showed that two of the unmet offset rows have another cause than case V1. These
cases came after the design, from the runs, and not from a review of a plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A supply drop of 0.36 V in 1 us at ss_cold, with the inputs near 0.5 V, leaves the pair's tail without
       room. The fold nodes collapse, both outputs swing to the rails for about 12 us, and the inputs lose their
       charge at 0 V, so 293.9 mV of offset stays. No restart fires.
     - blocks step_offset at ss_cold
     - Not fixed. An lvt pair meets the offset (9.5 mV) but sits in triode (THD 3.2%). Regular-threshold
       followers leave 14.6 mV but take the follower sinks out of saturation. A pair with more room needs lower
       fold nodes, a change of the drawn core.
     - row step_offset; doc/failures.rst
   * - E2
     - Clipping at ff_hot moves the inputs off virtual ground, and the chains lose 19 mV of charge from Cf. No
       restart fires.
     - blocks clip_offset at ff_hot
     - Not fixed. Longer chains did not simulate, and regular-threshold followers leave 16.7 mV.
     - row clip_offset; doc/failures.rst
   * - E3
     - The stuck-output detector takes about 600 us, so a restart after a pressure step leaves under 0.4 ms of the
       1 ms for the release. A faster detector trips on a full-scale tone that carries an offset.
     - blocks the offset rows with V1
     - Not fixed. Three attempts on the release are recorded.
     - rows overload_offset, pressure_offset; doc/failures.rst

Seventh review: one stable state
--------------------------------

A review of the running channel (commit 1dc75fd, extracted core, schematic frame) found the cases K1 to K7.
They led to a changed plan: an overflow device in the OTA that removes the second stable state by construction,
a supervisor that keeps only what the start-up and the pressure step need, an enable input with hysteresis, and
benches cut to fit CI on two cores. A fresh review, given only the specification and the changed plan, then
worked the cases F1 to F4 through it before the design work. Figures marked "model check" came from single
devices or small circuits run through signoff.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ss_cold, tones above about 0.34 V rms of output at 100 Hz and 200 Hz restart the channel, because the
       stuck-output detector keys on time alone.
     - blocks low_tone_clip
     - The stuck-output alarm is armed only when the lower output falls from 0.45 vdd to 0.35 vdd within about
       20 us (case F2).
     - row low_tone_clip (bench clip_low)
   * - K2
     - A 1 kHz tone restarts the channel over and over from 0.6 V rms of stimulus at ss_cold and from 1.0 V rms
       at tt. The overload detector sees one fold node starved for longer than 2 us in every half period, both
       outputs swing rail to rail and the inputs go to -0.23 V.
     - blocks clip above full scale
     - The overload detector is removed. With the overflow device, clipping starves one fold node only, which
       is normal clipping.
     - rows clip_restarts and the clip rows
   * - K3
     - The second stable state is still a DC solution (case B4), and from about 480 mV rms of output at ss_cold
       the tail runs out of room, both fold nodes starve and Cf lifts the inputs further, so the channel enters
       it below clipping (case B5).
     - blocks every row
     - Overflow device: a third pfet on the tail node, in two halves whose drains return the tail current
       equally to both fold nodes once the input common mode passes vovf. Each fold node keeps half the tail
       current whatever the inputs do, so the fixed bleed can never exceed what reaches it.
     - rows stuck_dc (the channel's least pull-down on its outputs held from 0.5 vdd + 0.1 V to vdd), stuck_cm,
       stuck_offset, stuck_inputs, stuck_restarts; fault replica_drop_shorted
   * - K4
     - An enable held between the logic levels leaves the channel half on: 46 uA at 0.9 V at ff_hot, and at
       ss_cold neither iref path conducts, so the bench's source drives the pin to 20.8 V.
     - risks the user's system
     - A Schmitt trigger on the enable pin drives every enable line rail to rail, so one iref path always
       conducts.
     - rows enable_idd and enable_iref (bench enable_ramp)
   * - K5
     - Row headroom misses at a crossing that doc/crossings.rst did not hold: ff, 1.62 V, 70 C with res and cap
       high gave 12.3 mV (nfet cascode, bench main).
     - risks headroom
     - make crossings runs eight crossings: slow and cold and fast and hot, each at 1.62 V and 1.98 V, each with
       res and cap low and high.
     - make crossings, doc/crossings.rst
   * - K6
     - CI took 96 minutes pinned to two cores, against 75.
     - blocks landing on a two-core machine
     - Records cut to what each figure needs, each cut checked against the figure it had before: main to
       2.5 ms, startup to 0.5 ms. Not met: with the new rows CI took 98 minutes pinned to two cores (clean
       clone of commit 0d208c6).
     - CI time in the README
   * - K7
     - The offset rows shown out of reach by analysis and three attempts carry no out_of_reach record, so no
       release can be cut.
     - blocks a release
     - Rows still unmet after the changes get out_of_reach with three attempt records.
     - signoff run --release
   * - F1
     - The overflow device removes the DC solution, but a channel that starts with both inputs charged high
       leaves the outputs at their common mode within about 2 us while the pair keeps almost no current: at
       0.72 V of input at ss_cold the differential transconductance is 3.8 uS against 852 uS (47 dB down, model
       check), and the inputs drain through the pseudo-resistors in about 4 minutes. No alarm sees it, and a
       fold mismatch of 16 nA would put the differential output outside 10 mV.
     - risks a row, and leaves a state no row sees
     - A sense slice of 1/50 of the overflow device and an alarm on it were built, then removed because the
       alarm fired on the supply step (see below). The removal rested on stuck_tran runs that left the inputs
       15 mV from their follower nodes after 1 ms, but that bench still held the fixture's power-down from 1 us
       to 10 us. Without it the inputs stay 190 mV to 480 mV off after 1 ms and the finding stands: open, in
       signoff/pending.
     - rows stuck_inputs and stuck_restarts (at most 1)
   * - F2
     - With the 0.35 vdd threshold and the 600 us filter, a 100 Hz tone keeps one output under the threshold for
       3.6 ms to 3.9 ms in every trough once it passes 0.35 V to 0.43 V rms of output, so low_tone_clip restarts
       at every corner. No duration tells it from a pressure step within the 1 ms that the pressure rows allow.
     - blocks low_tone_clip
     - Arm the stuck filter only when the lower output falls from 0.45 vdd to 0.35 vdd within about 20 us. A
       1 V rms tone takes 376 us at 100 Hz and 38 us at 1 kHz, a step about 0.2 us. The filter's attack stays
       over 0.5 ms at every corner. A step with an edge of a millisecond or more is no longer caught.
     - rows low_tone_clip, clip_restarts, the pressure rows
   * - F3
     - A clocked SAR switch forces about 7400 time points a simulated ms whatever the maximum step (model check),
       so the 100 Hz ramp with the SAR clocked would cost 10 to 21 CPU-min on top of a CI already over its time.
     - risks the CI time
     - Bench clip_low holds the SAR switch closed and reads the capacitors at the SAR's rate. The CI time of each
       bench is measured before and after the cuts.
     - CI time in the README
   * - F4
     - res_high_po W=1 L=300 reads 109 kohm at ss_cold, 98 kohm at tt and 86 kohm at ff_hot (model check), so
       with 2 uA the working inputs sit only 62 mV under vovf at ss_cold, under the 70 mV peak that the full-scale
       tone puts on the input common mode.
     - minor (THD margin)
     - The replica's drop is sized for at least 100 mV of margin at ss_cold (1/224 strip at 2 uA: 123 mV,
       263 mV and 419 mV at ss_cold, tt and ff_hot). More margin brings the second stable state back at tt and
       ff_hot, and at this margin row psrr misses at ss_cold (doc/failures.rst).
     - DC checks on the schematic; row thd at ss_cold; rows stuck_dc and psrr

Three cases came from the runs of the built supervisor, after the review:

- The fall from 0.45 vdd that F2 proposed missed a pressure step that lands in a full-scale trough, which is
  already under 0.45 vdd (0.40 vdd at tt, 0.39 vdd at ss_cold): bench pressure at tt kept 989 mV with no
  restart. The upper level moved to 0.375 vdd, under every full-scale trough, and pressure then restarted once
  at tt and ss_cold while clip_low ran with no restart (doc/failures.rst, "Pressure step not armed"). The band
  from 0.375 vdd to 0.35 vdd is 40 mV at 1.62 V, which a 1 V rms tone at 1 kHz crosses in about 10 us, so such
  a tone can arm the alarm at ss_cold. Its trough under 0.35 vdd lasts about 0.39 ms, under the filter's attack,
  and row clip_restarts holds that margin at every corner.
- The overflow alarm of case F1 fired on events inside the range. Bench supply_step at ss_cold restarted once
  with a 100 ns step (297 mV of offset left) and not with a 50 ns step (15.0 mV), so after the drop to 1.62 V
  the inputs sit near vovf and the alarm is marginal. No other alarm can act there, since both outputs stay
  near 0.5 vdd. Bench overload at ss_cold restarted five times around the burst (50 ns step); the run saved no
  alarm node, so which alarm fired there is not known. The alarm and the sense slice were removed, which leaves
  the stuck-output alarm as the only one and case F1 open.
- The vcm window's kick was a 0.1 us pulse, and a longer delay alone would still end early when the bypass
  brings vcm back inside the window. The bypass stretch now takes the comparator's level, so the bypass stays
  closed while vcm is outside and about 4 us after.

The review also checked, and found sound, that the tail still delivers 89 uA at 0.124 V of source-drain
voltage with the inputs at 1.02 V and vovf at 0.398 V (44.5 uA a fold node against the 30 uA fixed bleed, model
check at ss_cold), that the planted fault with the replica's drop resistor shorted brings the second stable state
back (15.8 uA a fold node, model check), and that the replica adds about 2 uA of supply current. The review did
not check the Schmitt trigger's thresholds, the iref pin during a supply ramp, the phase margins with the overflow
drains on the fold nodes, the settling of vovf after enable, or the spread of the alarm filters over the corners.

Planted faults
--------------

The circuit fault tests/faults/well_on_input.patch ties the first chain device's p-well to the input instead of
the follower node. Row dc_inputs catches it only at ff_hot, and only by 1 mV: 11.0 mV against the 10 mV limit,
where the healthy channel reads 8.28 mV (signoff run of signoff/visel.toml, extracted core, schematic frame).
The catch is thin, so a small change of the well areas or of the chain could hide this fault. The layout fault
tests/faults/pcas_well_merged.patch, which merges each pfet cascode's well with the load's, shorts nets and is
caught by LVS outright (signoff run of signoff/core.toml).

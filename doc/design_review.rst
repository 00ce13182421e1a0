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
     - gmin=1e-15 in every configuration, and a DC check that each input sits within 10 mV of its follower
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
     - The fast-settle switch is a triple-well nfet whose p-well follows the follower side, and each chain is
       oriented so that well leakage flows to the follower end.
     - row dc_inputs at ff_hot

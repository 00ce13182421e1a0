Corner crossings
================

The CI corners pair slow transistors with the low supply, cold and high passives (ss_cold), and fast ones with
the high supply, heat and low passives (ff_hot). The specification's ranges also allow the crossings below,
which CI does not reach: slow and cold, and fast and hot, each at both supply limits, each with the passives
low and high. signoff/crossings.toml adds them as corners to the CI configuration, and ``make crossings`` runs
each block's shortest bench and bench main once at each of them through ``signoff sim``, on nominal devices with
no mismatch samples (``JOBS=N`` runs N at a time). No CI row reads that file.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res and cap
   * - ss_cold_1v62_rc_low, ss_cold_1v62_rc_high
     - ss
     - 1.62 V
     - 0 C
     - low, high
   * - ss_cold_1v98_rc_low, ss_cold_1v98_rc_high
     - ss
     - 1.98 V
     - 0 C
     - low, high
   * - ff_hot_1v62_rc_low, ff_hot_1v62_rc_high
     - ff
     - 1.62 V
     - 70 C
     - low, high
   * - ff_hot_1v98_rc_low, ff_hot_1v98_rc_high
     - ff
     - 1.98 V
     - 70 C
     - low, high

ss_cold_1v62_rc_high and ff_hot_1v98_rc_low are the CI corners ss_cold and ff_hot themselves. Each bench
stands for the rows that it feeds, and signoff judges them at the crossing as it does at the CI corners. Row
psrr asks for 20 mismatch samples, so its one nominal sample here is held against 40 dB by hand. The block
benches pseudores_op, trim_cap and startup_sequence feed no row and are shown for their figures.

Results
-------

``make crossings JOBS=5`` on the circuit of commit 9e0e81e (overflow device, rebuilt supervisor, extracted
core and schematic frame), which later commits leave unchanged. Benches stuck_dc, stability and noise were run
again by the same command lines once the DC pull check and the 300 us transient operating point came in.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold_1v62_rc_low
     - ss_cold_1v62_rc_high
     - ss_cold_1v98_rc_low
     - ss_cold_1v98_rc_high
     - ff_hot_1v62_rc_low
     - ff_hot_1v62_rc_high
     - ff_hot_1v98_rc_low
     - ff_hot_1v98_rc_high
   * - dc_inputs, mV
     - 0.08549
     - 0.1592
     - 0.501
     - 0.3996
     - 8.275
     - 8.275
     - 8.279
     - 8.279
   * - dc_vcm, mV
     - 0.02506
     - 2.45
     - 3.132
     - 0.3081
     - 5.319e-05
     - 5.958e-05
     - 0.001674
     - 0.0001373
   * - stuck_dc, uA
     - 1.426
     - 10.22
     - 2.047
     - 10.64
     - 0.9111
     - 10.34
     - 2.11
     - 11.12
   * - gain, dB
     - 0.6864
     - -0.7259
     - 0.6866
     - -0.7228
     - 0.6777
     - -0.7256
     - 0.6855
     - -0.7237
   * - f_low, Hz
     - 0.001436
     - 0.001177
     - 0.00145
     - 0.001191
     - 0.001231
     - 0.2946
     - 0.3646
     - 0.2975
   * - f_high, MHz
     - 2.799
     - 2.322
     - 3.078
     - 2.662
     - 1.669
     - 1.985
     - 2.575
     - 2.221
   * - noise, uV
     - 10.46
     - 9.169
     - 10.34
     - 9.058
     - 23.16
     - 12.24
     - 14.34
     - 12.13
   * - psrr (nominal), dB
     - 51.94
     - 46.42
     - 56.12
     - 57.03
     - 53.27
     - 49.68
     - 55.75
     - 57.09
   * - pm_main, deg
     - 66.91
     - 75.16
     - 73.7
     - 74.08
     - error
     - 76.7
     - 75.3
     - 75.7
   * - pm_cmfb, deg
     - 59.97
     - 63.52
     - 60.88
     - 63.56
     - error
     - 64.18
     - 61.37
     - 63.84
   * - startup, us
     - 21.34
     - 26.34
     - 21.34
     - 31.34
     - 21.34
     - 26.34
     - 21.34
     - 31.34
   * - main, dB
     - 0.7003
     - -0.7167
     - 0.7091
     - -0.7045
     - 0.7104
     - -0.7061
     - 0.716
     - -0.6995
   * - thd, %
     - 0.007241
     - 0.01618
     - 0.004078
     - 0.002937
     - 0.005396
     - 0.005231
     - 0.003799
     - 0.003994
   * - headroom, mV
     - 57.12
     - 77.31
     - 79.23
     - 134.8
     - 81.65
     - 12.86
     - 89.67
     - 155.3
   * - pseudores chain, Tohm
     - 38.8
     - 38.8
     - 38.89
     - 38.89
     - 0.1428
     - 0.1428
     - 0.1429
     - 0.1429
   * - C0 at 10000, pF
     - 2.919
     - 3.783
     - 2.919
     - 3.783
     - 2.918
     - 3.783
     - 2.918
     - 3.783
   * - late tap, us
     - 21.65
     - 25.36
     - 25.5
     - 30.23
     - 24.14
     - 28.5
     - 28.01
     - 33.38

Misses, each listed in signoff/pending with its figure:

- Row headroom at ff_hot_1v62_rc_high: the nfet cascodes keep 12.9 mV (pfet cascodes 32 mV) against 50 mV.
  At 1.62 V with high passives the full-scale tone leaves the output stack too little room at 70 C.
- Row noise at ff_hot_1v62_rc_low: 23.2 uV against 20 uV, with the pseudo-resistors at 16.4 uV, the core at
  13.9 uV and the trim cell at 7.3 uV. The trim cell's off switches, whose gates see only 1.62 V, add noise at
  70 C that they do not add at the CI corners (0.8 uV at ff_hot).
- Rows pm_main and pm_cmfb at ff_hot_1v62_rc_low: bench stability found no working point there (loop gain
  17.4 dB at 100 Hz, against about 35 dB to 59 dB elsewhere), so the margins were not measured.
- Row stuck_dc at ff_hot_1v62_rc_low: the channel still pulls its held outputs down everywhere from the working
  point to vdd, so no second DC solution appears, but by 0.91 uA at least, under the row's 1 uA.

The other rows that these benches feed are met at every crossing.


Earlier run: five crossings
---------------------------

The run below came before the recovery supervisor and the overflow device, at five crossings that the
previous configuration held (ss at 1.62 V and 1.98 V with typical passives, ff at 1.62 V, and the passives
against the transistors at the CI supplies).

Every run below is on the schematic netlists, with the circuit as it stands after the bias changes of the next
section. Every row that a bench stands for is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 38 20

   * - Block
     - Bench
     - Crossing
     - Figures
     - Rows
   * - pseudo-resistor, bias generator
     - op
     - ss_cold_1v62
     - offset 0.45 mV
     - dc_inputs met
   * - pseudo-resistor, bias generator
     - op
     - ss_cold_1v98
     - offset 0.75 mV
     - dc_inputs met
   * - pseudo-resistor, bias generator
     - op
     - ff_hot_1v62
     - offset 8.27 mV
     - dc_inputs met
   * - pseudo-resistor, bias generator
     - op
     - ss_cold_rc_low
     - offset 0.46 mV
     - dc_inputs met
   * - pseudo-resistor, bias generator
     - op
     - ff_hot_rc_high
     - offset 8.28 mV
     - dc_inputs met
   * - OTA, pseudo-resistor, trim
     - ac
     - ss_cold_1v62
     - gain -0.029 dB, f_low 0.00129 Hz, f_high 2.81 MHz
     - gain met, f_low met, f_high met
   * - OTA, pseudo-resistor, trim
     - ac
     - ss_cold_1v98
     - gain -0.028 dB, f_low 0.00131 Hz, f_high 3.04 MHz
     - gain met, f_low met, f_high met
   * - OTA, pseudo-resistor, trim
     - ac
     - ff_hot_1v62
     - gain -0.029 dB, f_low 0.325 Hz, f_high 2.33 MHz
     - gain met, f_low met, f_high met
   * - OTA, pseudo-resistor, trim
     - ac
     - ss_cold_rc_low
     - gain +0.682 dB, f_low 0.00143 Hz, f_high 3.06 MHz
     - gain met, f_low met, f_high met
   * - OTA, pseudo-resistor, trim
     - ac
     - ff_hot_rc_high
     - gain -0.721 dB, f_low 0.297 Hz, f_high 2.32 MHz
     - gain met, f_low met, f_high met
   * - OTA, pseudo-resistor
     - noise
     - ss_cold_1v62
     - noise 8.29 uV
     - noise met
   * - OTA, pseudo-resistor
     - noise
     - ss_cold_1v98
     - noise 8.24 uV
     - noise met
   * - OTA, pseudo-resistor
     - noise
     - ff_hot_1v62
     - noise 12.02 uV
     - noise met
   * - OTA, pseudo-resistor
     - noise
     - ss_cold_rc_low
     - noise 10.16 uV
     - noise met
   * - OTA, pseudo-resistor
     - noise
     - ff_hot_rc_high
     - noise 12.06 uV
     - noise met
   * - OTA, cmfb
     - psrr
     - ss_cold_1v62
     - psrr 87.4 dB
     - psrr met (one nominal sample, against 40 dB by hand)
   * - OTA, cmfb
     - psrr
     - ss_cold_1v98
     - psrr 112.1 dB
     - psrr met (one nominal sample, against 40 dB by hand)
   * - OTA, cmfb
     - psrr
     - ff_hot_1v62
     - psrr 74.6 dB
     - psrr met (one nominal sample, against 40 dB by hand)
   * - OTA, cmfb
     - psrr
     - ss_cold_rc_low
     - psrr 59.9 dB
     - psrr met (one nominal sample, against 40 dB by hand)
   * - OTA, cmfb
     - psrr
     - ff_hot_rc_high
     - psrr 69.9 dB
     - psrr met (one nominal sample, against 40 dB by hand)
   * - OTA, cmfb
     - stability
     - ss_cold_1v62
     - pm_dm 77.9 deg, pm_cm 64.9 deg
     - pm_main met, pm_cmfb met
   * - OTA, cmfb
     - stability
     - ss_cold_1v98
     - pm_dm 77.5 deg, pm_cm 65.2 deg
     - pm_main met, pm_cmfb met
   * - OTA, cmfb
     - stability
     - ff_hot_1v62
     - pm_dm 79.5 deg, pm_cm 66.4 deg
     - pm_main met, pm_cmfb met
   * - OTA, cmfb
     - stability
     - ss_cold_rc_low
     - pm_dm 77.3 deg, pm_cm 63.0 deg
     - pm_main met, pm_cmfb met
   * - OTA, cmfb
     - stability
     - ff_hot_rc_high
     - pm_dm 79.4 deg, pm_cm 67.7 deg
     - pm_main met, pm_cmfb met
   * - start-up, bias generator
     - startup
     - ss_cold_1v62
     - settle 16.3 us
     - startup met
   * - start-up, bias generator
     - startup
     - ss_cold_1v98
     - settle 16.3 us
     - startup met
   * - start-up, bias generator
     - startup
     - ff_hot_1v62
     - settle 16.3 us
     - startup met
   * - start-up, bias generator
     - startup
     - ss_cold_rc_low
     - settle 16.3 us
     - startup met
   * - start-up, bias generator
     - startup
     - ff_hot_rc_high
     - settle 21.3 us
     - startup met
   * - whole channel
     - main
     - ss_cold_1v62
     - gain -0.016 dB, THD 0.0074 %, headroom 58.9 mV (tail)
     - thd met, main met, headroom met
   * - whole channel
     - main
     - ss_cold_1v98
     - gain -0.008 dB, THD 0.0032 %, headroom 108.4 mV (mirp)
     - thd met, main met, headroom met
   * - whole channel
     - main
     - ff_hot_1v62
     - gain -0.007 dB, THD 0.0052 %, headroom 61.4 mV (pcasp)
     - thd met, main met, headroom met
   * - whole channel
     - main
     - ss_cold_rc_low
     - gain +0.694 dB, THD 0.0196 %, headroom 53.1 mV (tail)
     - thd met, main met, headroom met
   * - whole channel
     - main
     - ff_hot_rc_high
     - gain -0.697 dB, THD 0.0033 %, headroom 154.8 mV (mirn)
     - thd met, main met, headroom met

Headroom under the full-scale tone
----------------------------------

Row headroom first held the stacks at DC. Once it was taken over the full-scale tone (bench main, margins at
the SAR samples), three stacks fell short at some corners: the follower sinks at ss and 0 C, the pfet cascodes
at ff, 1.62 V and 70 C, and the tail wherever the input common mode was raised to help the sinks. One attempt
mended all three through the bias alone, with no change to the ota or cmfb devices (doc/failures.rst):

- lvt followers (8/2) in the substrate, whose body effect passes 0.85 of the output's swing to the sink
- follower sinks at 0.25 uA per square from their own diode
- output common mode at 0.5 vdd, pfet cascode bias 0.48 V below vdd, nfet cascode bias 0.46 V above vss

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink before
     - pfet cascode before
     - Tail before
     - Least after (stack)
     - Sink after
     - Tail after
   * - tt
     - 77.9 mV
     - 69.4 mV
     - 215.7 mV
     - 111.2 mV (mirror)
     - 174.1 mV
     - 187.1 mV
   * - ss_cold
     - -26.1 mV
     - 56.3 mV
     - 114.7 mV
     - 64.5 mV (tail)
     - 79.0 mV
     - 64.5 mV
   * - ff_hot
     - 194.7 mV
     - 159.6 mV
     - 327.7 mV
     - 89.2 mV (mirror)
     - 271.9 mV
     - 321.5 mV
   * - ss_cold_1v62
     - -33.4 mV
     - 61.0 mV
     - 109.9 mV
     - 58.9 mV (tail)
     - 70.2 mV
     - 58.9 mV
   * - ss_cold_1v98
     - 148.2 mV
     - 176.5 mV
     - 275.4 mV
     - 108.4 mV (mirror)
     - 222.5 mV
     - 267.2 mV
   * - ff_hot_1v62
     - 13.6 mV
     - -27.6 mV
     - 173.2 mV
     - 61.4 mV (pfet cascode)
     - 130.4 mV
     - 123.8 mV
   * - ss_cold_rc_low
     - -41.5 mV
     - 84.8 mV
     - 106.1 mV
     - 53.1 mV (tail)
     - 59.5 mV
     - 53.1 mV
   * - ff_hot_rc_high
     - 218.8 mV
     - 48.3 mV
     - 339.3 mV
     - 154.8 mV (mirror)
     - 294.2 mV
     - 333.9 mV

The before figures are the least over the record of bench main on the earlier circuit. For these stacks, which
follow the tone, that least lies within 4 mV of the least at the SAR samples (tt and ss_cold, where both were
taken). The after figures are at the SAR samples, p side.

What this leaves:

- The tail and the sinks share the input common mode, and at ss and 0 C with low passives they keep 53 mV and
  60 mV. No bias level moves both, so a larger gain there (0.7 dB at cap low) is the case to watch when the
  core is extracted.
- Between samples the SAR's track edge takes the mirror below saturation for about 100 ns at most corners
  (headroom_any_time_mv from -28 mV at ff_hot to 17 mV at ff_hot_rc_high). It is recovery from the kick, and
  THD stays at or under 0.02% everywhere.
- The THD row keeps a factor of five or more at every corner and crossing. The worst is 0.0196% at
  ss_cold_rc_low.

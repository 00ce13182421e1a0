Corner crossings
================

The CI corners pair slow transistors with the low supply, cold and high passives (ss_cold), and fast ones with
the high supply, heat and low passives (ff_hot). The specification's ranges also allow the crossings below, which
CI does not reach. signoff/crossings.toml adds them as corners to the CI configuration, and ``make crossings``
runs each block's shortest bench once at each of them through ``signoff sim``, two runs at a time, on nominal
devices with no mismatch samples. No CI row reads that file.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res and cap
   * - ss_cold_1v62
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - 0 C
     - typical
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high

The two passive crossings keep the supply and temperature of the CI corner of their process, so they differ from
it in the passives alone. ff at 1.62 V and 70 C with high passives is not among them.

Each bench stands for the rows that it feeds, and signoff judges them at the crossing as it does at the CI
corners. Row psrr asks for 20 mismatch samples, so its one nominal sample here is held against 40 dB by hand.
Row main_typ holds at tt alone and is left out.

Results
-------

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

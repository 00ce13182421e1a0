# visel-front

Visel-front is a pseudo-differential read-out amplifier for a capacitive MEMS or pressure sensor, built as hard
IP on SKY130 for a microcontroller. The sensor drives one input of a fully differential OTA, a trimmed MIM bank
C0 sits on the other, and each output returns to the opposite input through Cf (cap_mim_m3_1, about 2.5 pF), so
the midband gain is Cmain/Cf, about 0 dB. A pseudo-resistor across each Cf sets the inputs' DC level from a
level-shifted copy of the output. The OTA is a current-reduction folded cascode: the bleed sinks under the
common-mode feedback take k = 0.8 of each input device's current at the fold node, so the fold devices, cascodes
and loads carry only 1-k of it and add less noise.

```
                 vdd    iref    enable
                  |       |       |
            +-----+-------+--+----+--------+
            |    biasgen     |   startup   |---- fast-settle switches, vcm bypass, output pull-downs
            +--------+-------+-------------+
                     | bias lines, vcm (0.55 vdd, filtered)
 sensor --+----------+----------------------------+
 (Cmain,  |     inp  |  +-------+   +--------+    |
  Cp)     +----------+--|  ota  |---|  cmfb  |    +---- outp --> SAR switch + 2 pF
          |     inn  |  +-------+   +--------+    +---- outn --> SAR switch + 2 pF
  trim ---+----------+                            |
 (C0 bank)  Cf and pseudores (follower + 3 nfet in deep n-well) from each output to the opposite input
```

## Results

Figures from one `signoff run signoff/visel.toml` on the schematic netlists (the xschem leaves with junction
areas and estimated wire loads, no layout yet), at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and
ff_hot (1.98 V, 70 C, res and cap low), with 20 mismatch samples a corner for psrr and 5 at tt for startup_mm.
Its verdict was SIGNOFF OPEN: every transistor row is met, and the rows of the Python model stand in
signoff/pending because the model is not built yet. The noise row is an estimate from .noise, with the
pseudo-resistors on the kit's charge-based noise model (doc/noise_checks.rst explains why).

The core (ota with its cmfb) has since been drawn in Magic, and every channel bench now simulates its
extraction. `signoff run signoff/core.toml` passes: no DRC violation, LVS match, 52415 um2, 2450 fF of
wiring, and row core_noise at 14.32 uV worst (ff_hot). On the extracted core the gain is -0.030 dB at tt,
-0.723 dB at ss_cold and 0.685 dB at ff_hot (bench ac), the noise 9.08 uV, 9.05 uV and 14.32 uV (bench
noise), the phase margins at least 77.6 deg and 62.1 deg (bench stability), and bench main gives 0.0052% THD at tt. doc/architecture.rst lists
these runs and the layout.

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| gain | at least -1, at most 1 dB | -0.72032 dB | ss_cold | -0.72032 to 0.68418 | met on the schematic |
| f_low | at most 5 Hz | 0.42043 Hz | ff_hot | 0.0013881 to 0.42043 | met on the schematic |
| f_high | at least 40000 Hz | 2.66e+06 Hz | tt | 2.66e+06 to 2.6933e+06 | met on the schematic |
| noise | at most 20 uV | 14.207 uV | ff_hot | 8.868 to 14.207 | met on the schematic |
| thd | at most 0.1 % | 0.071652 % | ff_hot | 0.0091521 to 0.071652 | met on the schematic |
| psrr | at least 40 dB | 56.946 dB | ss_cold sample 20 | 56.946 to 105.26 | met on the schematic |
| supply | at most 250 uA | 144.19 uA | tt | 144.19 to 144.19 | met on the schematic |
| main_typ | at least -1, at most 1 dB | -0.0060013 dB | tt | -0.0060013 to -0.0060013 | met on the schematic |
| main | at least -1, at most 1 dB | -0.70805 dB | ss_cold | -0.70805 to 0.70786 | met on the schematic |
| pm_main | at least 60 deg | 79.057 deg | tt | 79.057 to 79.413 | met on the schematic |
| pm_cmfb | at least 45 deg | 65.059 deg | ff_hot | 65.059 to 67.325 | met on the schematic |
| startup | at most 1000 us | 21.344 us | ss_cold | 16.344 to 21.344 | met on the schematic |
| startup_mm | at most 1000 us | 16.344 us | tt sample 1 | 16.344 to 16.344 | met on the schematic |
| dr_typ | at least 85 dB |  |  |  | not measured |
| model_noise | at most 1.5 dB |  |  |  | not measured |
| dr_worst | at least 85 dB |  |  |  | not measured (stretch) |
| out_1pct | at least 0.6 V |  |  |  | not measured (stretch) |
| k_gain | no limit |  |  |  | not measured (stretch) |
| dc_inputs | at most 10 mV | 8.2779 mV | ff_hot | 0.36454 to 8.2779 | met on the schematic |
| headroom | at least 50 mV | 98.345 mV | ss_cold | 98.345 to 151.27 | met on the schematic |

At tt the OTA input devices carry 49.5 uA each, the bleed sinks 39.5 uA, and the fold diodes, mirrors, cascodes
and loads 9.9 uA, so k is 0.80 (bench noise, schematic). The channel draws 144 uA enabled and idle and 1.8 uA from
the supply in power-down, a figure that includes the bench's reference source and the 0.23 uA vcm divider
(bench supply, tt, schematic).

## Using it

Ports, blocks and the start-up sequence are described in doc/architecture.rst. Two rules hold for the enable pin:

- enable must stay low until vdd has been inside 1.62 V to 1.98 V and steady for 100 us. enable tied to vdd is
  not supported.
- A power-down lasts at least 10 us. The OTA has a second stable state with both outputs at vdd, and only a
  power-down takes it out (doc/design_review.rst, case C1).

## Running it

On a fresh machine with the kit under $PDK_ROOT, xschem, Magic, ngspice and signoff:

| What | Command |
|---|---|
| the channel at tt, every bench, results printed | `make typical` |
| the tests (installs numpy, scipy and pytest, then runs `make check`) | `bash .ci/run` |
| outside CI: 10 ms supply ramp, enable 100 us after it | `make ramp` |
| outside CI: known-answer noise benches | `make known-answers` |
| the core's layout (build/layout/core.gds) | `make layout` |
| outside CI: the picture doc/core_layout.png | `make picture` |
| outside CI: branch currents and k on the schematic core | `signoff sim signoff/visel.toml currents --corner tt --schematic` |

The test command is `make check`: the pytest known-answer tests of the measurement code, then
`signoff run` on signoff/core.toml and signoff/visel.toml. signoff is a tool this project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints. On 8 cores a whole `bash .ci/run` from a clean clone took 162 s (CI aims
at 30 minutes), of which `signoff run` took about 145 s.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: ota, cmfb, pseudores, startup, biasgen, trim |
| spice/ | hand-written SPICE above the leaves: core (ota with cmfb) and the channel top visel with Cf and wire loads |
| layout/ | the Magic script that draws the core, and the script that renders its picture |
| benches/ | ngspice testbenches judged by signoff, and block testbenches in benches/blocks |
| visel/ | measurement code (raw reader, SAR samples, THD, settling, noise groups) |
| tests/ | known-answer tests of the measurement code; inputs written here are in tests/cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures, noise checks |
| tools/ | block testbench runner and the schematic writer of ota, cmfb and biasgen |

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
                     | bias lines, vcm (0.5 vdd, filtered)
 sensor --+----------+----------------------------+
 (Cmain,  |     inp  |  +-------+   +--------+    |
  Cp)     +----------+--|  ota  |---|  cmfb  |    +---- outp --> SAR switch + 2 pF
          |     inn  |  +-------+   +--------+    +---- outn --> SAR switch + 2 pF
  trim ---+----------+                            |
 (C0 bank)  Cf and pseudores (follower + 3 nfet in deep n-well) from each output to the opposite input
```

## Results

Figures on the schematic netlists (the xschem leaves with junction areas and estimated wire loads, no layout
yet), at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low),
with 20 mismatch samples a corner for psrr and 5 at tt for startup_mm. They come from `signoff sim` runs of each
bench at each corner, made after the bias changes recorded in doc/crossings.rst. The last whole
`signoff run signoff/visel.toml` predates those changes, and its verdict was SIGNOFF OPEN: every transistor row
met, and the rows of the Python model in signoff/pending because the model is not built yet. The noise row is an
estimate from .noise, with the pseudo-resistors on the kit's charge-based noise model (doc/noise_checks.rst
explains why).

The core (ota with its cmfb) has since been drawn in Magic, and every channel bench now simulates its
extraction. `signoff run signoff/core.toml` passes: no DRC violation, LVS match, 52415 um2, 2450 fF of
wiring, and row core_noise at 14.32 uV worst (ff_hot). On the extracted core the gain is -0.030 dB at tt,
-0.723 dB at ss_cold and 0.685 dB at ff_hot (bench ac), the noise 9.08 uV, 9.05 uV and 14.32 uV (bench
noise), the phase margins at least 77.6 deg and 62.1 deg (bench stability), and bench main gives 0.0052% THD at tt. doc/architecture.rst lists
these runs and the layout.

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| gain | at least -1, at most 1 dB | -0.718 dB | ss_cold | -0.718 to 0.68396 | met on the schematic |
| f_low | at most 5 Hz | 0.36427 Hz | ff_hot | 0.0011755 to 0.36427 | met on the schematic |
| f_high | at least 40000 Hz | 2.5656e+06 Hz | ss_cold | 2.5656e+06 to 2.7161e+06 | met on the schematic |
| noise | at most 20 uV | 14.227 uV | ff_hot | 8.8927 to 14.227 | met on the schematic |
| thd | at most 0.1 % | 0.018179 % | ss_cold | 0.0033118 to 0.018179 | met on the schematic |
| psrr | at least 40 dB | 65.499 dB | ff_hot sample 6 | 65.499 to 109.86 | met on the schematic |
| supply | at most 250 uA | 146.21 uA | tt | 146.21 to 146.21 | met on the schematic |
| main_typ | at least -1, at most 1 dB | -0.0082137 dB | tt | -0.0082137 to -0.0082137 | met on the schematic |
| main | at least -1, at most 1 dB | 0.71474 dB | ff_hot | -0.70586 to 0.71474 | met on the schematic |
| pm_main | at least 60 deg | 78.406 deg | ss_cold | 78.406 to 78.711 | met on the schematic |
| pm_cmfb | at least 45 deg | 64.89 deg | ff_hot | 64.89 to 66.554 | met on the schematic |
| startup | at most 1000 us | 21.344 us | ss_cold | 16.344 to 21.344 | met on the schematic |
| startup_mm | at most 1000 us | 16.344 us | tt sample 1 | 16.344 to 16.344 | met on the schematic |
| dr_typ | at least 85 dB |  |  |  | not measured |
| model_noise | at most 1.5 dB |  |  |  | not measured |
| dr_worst | at least 85 dB |  |  |  | not measured (stretch) |
| out_1pct | at least 0.6 V |  |  |  | not measured (stretch) |
| k_gain | no limit |  |  |  | not measured (stretch) |
| dc_inputs | at most 10 mV | 8.279 mV | ff_hot | 0.46252 to 8.279 | met on the schematic |
| headroom | at least 50 mV | 64.497 mV | ss_cold | 64.497 to 111.19 | met on the schematic |

Row headroom is the least saturation margin of every stack at the SAR samples of the full-scale tone (bench
main). Before the bias changes it was the margin at DC. With the fast-settle switches held closed, as while the
channel settles, the differential loop keeps 66.8 deg to 69.3 deg and the common-mode loop 63.3 deg to 64.7 deg
(bench stability with `--at settle_phase=1`, schematic). The crossings of the specification's ranges are run
outside CI and recorded in doc/crossings.rst.

At tt the OTA input devices carry 49.4 uA each, the bleed sinks 39.4 uA, and the fold diodes, mirrors, cascodes
and loads 9.9 uA, so k is 0.80 (bench noise, schematic). The channel draws 146 uA enabled and idle and 1.8 uA from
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
| outside CI: 10 ms supply ramp, enable 100 us after it, at tt, ss_cold and ff_hot | `make ramp` |
| outside CI: each block's shortest bench at the specification's crossings | `make crossings` |
| outside CI: known-answer noise benches | `make known-answers` |
| the core's layout (build/layout/core.gds) | `make layout` |
| outside CI: the picture doc/core_layout.png | `make picture` |
| outside CI: branch currents and k on the schematic core | `signoff sim signoff/visel.toml currents --corner tt --schematic` |
| outside CI: one block bench at one corner | `signoff sim signoff/visel.toml pseudores_op --corner ff_hot` |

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
| benches/ | ngspice testbenches judged by signoff, and block testbenches in benches/blocks that no row reads |
| visel/ | measurement code (raw reader, SAR samples, THD, settling, noise groups) |
| tests/ | known-answer tests of the measurement code; inputs written here are in tests/cases |
| signoff/ | configuration, the locked limits, the pending list, and the crossing corners outside CI |
| doc/ | design notes, design review, failures, noise checks |
| tools/ | the schematic writer of the six leaf cells |

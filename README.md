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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating conditions, every figure
with its run, the offset and PSRR before trim, the SAR tracking that the channel needs, and the main curves.

Figures from `bash .ci/run` on a clean clone of commit e514d4f (signoff 1.6c, 8 cores, 1946 s in all, 1806 s for
the rows of signoff/visel.toml; the run of commit 3ff90fc gave the same figures in 2109 s), at tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, res and cap high) and ff_hot (1.98 V, 70 C, res and cap low), with 20 mismatch samples a
corner for psrr and 5 at tt for startup_mm. The verdict was SIGNOFF OPEN for signoff/visel.toml and SIGNOFF PASS
for signoff/core.toml. Every transistor row judged the extracted core (ota with its cmfb, drawn in Magic,
capacitance-only extraction) inside a frame that is still schematic (pseudores, trim, biasgen and startup with
estimated wire loads), although signoff's own table calls every netlist "schematic". The rows dr_typ, model_noise,
dr_worst, out_1pct and k_gain come from the model (bench model in the same run), whose block runs simulate the
extracted core as well (doc/architecture.rst). The noise row is an estimate from .noise, with the pseudo-resistors
on the kit's charge-based noise model (doc/noise_checks.rst). signoff noted that the operating points of benches
main, psrr, stability, op, overload, pressure, clip and tone converged only by ngspice's transient fallback.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| gain | at least -1 at most 1 dB | -0.7204 dB | ss_cold | -0.7204 to 0.6857 | met |
| f_low | at most 5 Hz | 0.3646 Hz | ff_hot | 0.001178 to 0.3646 | met |
| f_high | at least 40000 Hz | 2.305e+06 Hz | ss_cold | 2.305e+06 to 2.468e+06 | met |
| noise | at most 20 uV | 14.36 uV | ff_hot | 9.078 to 14.36 | met |
| thd | at most 0.1 % | 0.01846 % | ss_cold | 0.002976 to 0.01846 | met |
| psrr | at least 40 dB | 51.83 dB | ss_cold sample 5 | 51.83 to 98.74 | met |
| supply | at most 250 uA | 152.1 uA | tt |  | met |
| main_typ | at least -1 at most 1 dB | -0.009138 dB | tt |  | met |
| main | at least -1 at most 1 dB | 0.716 dB | ff_hot | -0.7081 to 0.716 | met |
| pm_main | at least 60 deg | 77.14 deg | tt | 77.14 to 77.41 | met |
| pm_cmfb | at least 45 deg | 62.47 deg | ff_hot | 62.47 to 64.61 | met |
| startup | at most 1000 us | 26.34 us | tt | 21.34 to 26.34 | met |
| startup_mm | at most 1000 us | 26.34 us | tt sample 2 | 21.34 to 26.34 | met |
| dr_typ | at least 85 dB | 100.3 dB | tt |  | met |
| model_noise | at most 1.5 dB | 0.2749 dB | tt | 0.09579 to 0.2749 | met |
| dr_worst | at least 85 dB | 94.89 dB | ss_cold | 94.89 to 100.3 | met (stretch) |
| out_1pct | at least 0.6 V | 0.4998 V | ss_cold | 0.4998 to 1.057 | not met at ss_cold (stretch) |
| k_gain | shown | -0.4152 dB | ss_cold | -0.4152 to -0.1171 | shown (stretch) |
| dc_inputs | at most 10 mV | 8.28 mV | ff_hot | 0.0905 to 8.28 | met |
| headroom | at least 50 mV | 64.81 mV | ss_cold | 64.81 to 111.2 | met |
| step_cm | at most 50 mV | 20.97 mV | tt | 12.07 to 20.97 | met |
| step_offset | at most 10 mV | 293.9 mV | ss_cold | 0.6823 to 293.9 | not met, pending |
| step_gain | at most 0.5 dB | 0.0122 dB | ff_hot | 0.003117 to 0.0122 | met |
| step_thd | at most 0.1 % | 0.03172 % | ff_hot | 0.004296 to 0.03172 | met |
| overload_cm | at most 50 mV | 22.34 mV | ss_cold | 2.232 to 22.34 | met |
| overload_offset | at most 10 mV | 376.7 mV | ff_hot | 304.9 to 376.7 | not met, pending |
| overload_gain | at most 0.5 dB | 0.01566 dB | ss_cold | 0.002147 to 0.01566 | met |
| overload_thd | at most 0.1 % | 0.1011 % | ss_cold | 0.02181 to 0.1011 | not met, pending |
| pressure_cm | at most 50 mV | 10.66 mV | ss_cold | 2.236 to 10.66 | met |
| pressure_offset | at most 10 mV | 373.5 mV | ff_hot | 299.9 to 373.5 | not met, pending |
| pressure_gain | at most 0.5 dB | 0.003898 dB | ss_cold | 0.001962 to 0.003897 | met |
| pressure_thd | at most 0.1 % | 0.03495 % | ff_hot | 0.01405 to 0.03494 | met |
| clip_cm | at most 50 mV | 9.104 mV | ss_cold | 2.058 to 9.104 | met |
| clip_offset | at most 10 mV | 19.07 mV | ff_hot | 2.78 to 19.07 | not met, pending |
| clip_gain | at most 0.5 dB | 0.000484 dB | ff_hot | 0.0003767 to 0.000484 | met |
| clip_thd | at most 0.1 % | 0.01963 % | ss_cold | 0.003215 to 0.01963 | met |
| dc_vcm | at most 5 mV | 0.4476 mV | ss_cold | 1.026e-05 to 0.4476 | met |
| low_tone_thd | at most 0.1 % | 0.02621 % | ff_hot stim_hz=100 | 0.001199 to 0.02621 | met |

`signoff run signoff/core.toml` passed in the same run on the drawn core: no DRC error (Magic's full rules and
the kit's KLayout deck), an LVS match of 70 devices and 16 ports, 52415 um2 with 2450 fF of extracted wiring,
row core_noise at 14.36 uV at worst (ff_hot), and its planted layout fault caught by LVS. Both planted faults of
signoff/visel.toml were caught: well_on_input by row dc_inputs at 11.0 mV against 10 mV at ff_hot only (a thin
margin, doc/design_review.rst), and trim_bus_reversed by row model_noise at 4.1 dB to 6.6 dB against 1.5 dB.

The offset rows of the events miss. After the overload burst and the pressure step the supervisor restarts
the channel while the tone plays, so the output keeps the stimulus of the moment the fast-settle switches open,
and no release brings that under 10 mV within 1 ms (doc/design_review.rst, case V1; three recorded attempts in
doc/failures.rst). The supply step at ss_cold and clipping at ff_hot lose charge from Cf without a restart
(cases E1 and E2). The other figures of every event are met but for THD after the overload at ss_cold, at
0.101%, which follows from the restart's offset: the nfet cascode bias that meets it takes the mirrors under
row headroom at ff_hot (three recorded attempts in doc/failures.rst). These rows stay in signoff/pending with
their figures.

At tt the channel draws 152 uA enabled and idle and 2.24 uA in power-down, which includes the bench's 2 uA
reference current, now taken to vss inside the IP (bench supply, tt). The crossings of the specification's
ranges ran before the supervisor joined, and are recorded in doc/crossings.rst.

## Using it

Ports, blocks and the start-up sequence are described in doc/architecture.rst. Two rules hold for the enable pin:

- enable must stay low until vdd has been inside 1.62 V to 1.98 V and steady for 100 us. enable tied to vdd is
  not supported.
- A power-down lasts at least 10 us.

The enable pin goes through a Schmitt trigger, so a slow edge or a level held between the rails gives either a
clean power-down or a clean run, and the iref pin keeps a path inside the supply in every state (bench
enable_ramp). The OTA has one stable state: an overflow device on its tail feeds both fold nodes whatever the
inputs do, so the outputs cannot stay at vdd (benches stuck_dc and stuck_tran). While enabled, a supervisor in
startup restarts the start-up sequence only when an output falls fast into the band under 0.375 vdd and then
stays under 0.35 vdd for about 0.5 ms to 0.8 ms, as after a pressure step. Tones up to 1 V rms of output at
100 Hz and 1 kHz clip and recover without a restart (benches clip_low and clip). A restart empties Cf, so while
a signal plays it leaves the stimulus of that moment on the output as an offset, which decays only over
seconds.

## Running it

On a fresh machine with the kit under $PDK_ROOT, xschem, Magic, ngspice and signoff:

| What | Command |
|---|---|
| the channel at tt, every bench, results printed | `make typical` |
| the tests (installs numpy, scipy and pytest, then runs `make check`) | `bash .ci/run` |
| outside CI: 10 ms supply ramp, enable 100 us after it, at tt, ss_cold and ff_hot | `make ramp` |
| outside CI: each block's shortest bench and bench main at eight crossings of the specification's ranges (JOBS=N runs N at a time) | `make crossings` |
| outside CI: known-answer noise benches | `make known-answers` |
| the leaf netlists from cells/*.sch (build/cells/) | `make netlist` |
| outside CI: the runs and plots of doc/datasheet.rst, about 30 minutes on 2 cores | `make datasheet` |
| the core's layout (build/layout/core.gds) | `make layout` |
| outside CI: the picture doc/core_layout.png | `make picture` |
| outside CI: branch currents and k on the schematic core | `signoff sim signoff/visel.toml currents --corner tt --schematic` |
| outside CI: one block bench at one corner | `signoff sim signoff/visel.toml pseudores_op --corner ff_hot` |

Every make target that simulates first builds build/venv from requirements.txt and puts it first on PATH,
because the benches' post scripts import spicelib. A `signoff sim` typed by hand needs `build/venv/bin` on PATH
as well.

The test command is `make check`: the pytest known-answer tests of the measurement code, then
`signoff run` on signoff/core.toml and signoff/visel.toml. signoff is a tool this project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints. CI on a clean clone took 1946 s (commit e514d4f) and 2109 s (commit 3ff90fc)
on this 8-core machine, above the 30 minutes that CI aims at; the rows of signoff/visel.toml take 1806 s and
1980 s of it.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the xschem schematics of the six leaf cells (ota, cmfb, pseudores, startup, biasgen, trim), which are the sources of their netlists |
| spice/ | hand-written SPICE above the leaves: core (ota with cmfb) and the channel top visel with Cf and wire loads |
| layout/ | the Magic script that draws the core, and the script that renders its picture |
| benches/ | ngspice testbenches judged by signoff, block testbenches in benches/blocks that no row reads, and the model's block decks in benches/model |
| visel/ | measurement code (raw reader, SAR samples, THD with drift, settling, recovery after events, noise groups, continuous THD, SAR tracking) and the model of errors and noise (visel/model, bench model) |
| tests/ | known-answer tests of the measurement code; inputs written here are in tests/cases |
| signoff/ | configuration, the locked limits, the pending list, and the crossing corners outside CI |
| doc/ | design notes, design review, failures, noise checks, crossings, the layout picture, and in doc/attempts the records of the attempts at rows out of reach |
| tools/ | the script behind the datasheet's figures and plots |

The raw reader (visel/raw.py) reads ngspice's raw files through spicelib's RawRead, which handles binary and
ASCII files, complex AC vectors, noise spectra and several plots in one file. The project's wrapper keeps its
own errors for a missing, empty, cut or garbled file and for values that are not finite, because RawRead
returns no plot at all for an empty file or a header without data. spicelib is GPL-3.0 and is used only by these
scripts, never in the IP.

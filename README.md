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

Figures from `bash .ci/run` on a clean clone of commit 8406475 with an empty HOME (signoff 1.6c, all 8 cores
of this machine, 2789 s in all), at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot
(1.98 V, 70 C, res and cap low), with 20 mismatch samples a corner for psrr and 5 at tt for startup_mm. The
verdict was SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/visel.toml, whose every failed item
stands in signoff/pending. Every transistor row judged the extracted core (ota with its cmfb, drawn in Magic,
capacitance-only extraction) inside a frame that is still schematic (pseudores, trim, biasgen and startup with
estimated wire loads), although signoff's own table says "schematic" for every run. The rows dr_typ,
model_noise, dr_worst, out_1pct and k_gain come from the model (bench model in the same run). The noise row is
an estimate from .noise. Commits after 8406475 change only documents and the project's own lines of
signoff/pending.


| Row | Result (worst, limit, corner; range over the runs) | Status |
|---|---|---|
| gain | -0.7258576 dB (at least -1, at most 1) at ss_cold; 3 values from -0.72586 to 0.68552 | met |
| f_low | 0.3645779 Hz (at most 5) at ff_hot; 3 values from 0.0011765 to 0.36458 | met |
| f_high | 2322050 Hz (at least 40000) at ss_cold; 3 values from 2.322e+06 to 2.5746e+06 | met |
| noise | 14.33963 uV (at most 20) at ff_hot; 3 values from 9.0836 to 14.34 | met |
| thd | 0.0161862 % (at most 0.1) at ss_cold; 3 values from 0.0036884 to 0.016186 | met |
| psrr | 38.87118 dB (at least 40) at ss_cold sample 11; 60 values from 38.871 to 95.93, 1 outside | not met, in signoff/pending |
| supply | 154.2713 uA (at most 250) at tt | met |
| main_typ | -0.00914822 dB (at least -1, at most 1) at tt | met |
| main | -0.716712 dB (at least -1, at most 1) at ss_cold; 3 values from -0.71671 to 0.71597 | met |
| pm_main | 74.8576 deg (at least 60) at tt; 3 values from 74.858 to 75.303 | met |
| pm_cmfb | 61.3674 deg (at least 45) at ff_hot; 3 values from 61.367 to 63.525 | met |
| startup | 26.3439 us (at most 1000) at tt; 3 values from 21.344 to 26.344 | met |
| startup_mm | 26.3439 us (at most 1000) at tt sample 1; 5 values from 21.344 to 26.344 | met |
| dr_typ | 100.194 dB (at least 85) at tt | met |
| model_noise | 1 of 3 runs gave no value: at ss_cold, the command of bench model exited with 1: error: block run channel_noise failed: Note: Transient op started (log model_channel_noise.log); see build/signoff/visel/spec/model/ss_cold/command.log | not measured, in signoff/pending |
| dc_inputs | 8.279392 mV (at most 10) at ff_hot; 3 values from 0.1592 to 8.2794 | met |
| headroom | 77.3053 mV (at least 50) at ss_cold; 3 values from 77.305 to 111.19 | met |
| step_cm | 10.5143 mV (at most 50) at ff_hot; 3 values from 6.2393 to 10.514 | met |
| step_offset | 15.1292 mV (at most 10) at ss_cold; 3 values from 0.55021 to 15.129, 2 outside | not met, in signoff/pending |
| step_gain | 0.0159452 dB (at most 0.5) at ss_cold; 3 values from 0.0034564 to 0.015945 | met |
| step_thd | 0.0413115 % (at most 0.1) at ss_cold; 3 values from 0.0076838 to 0.041312 | met |
| overload_cm | 8.91511 mV (at most 50) at ss_cold; 3 values from 2.4926 to 8.9151 | met |
| overload_offset | 374.166 mV (at most 10) at tt; 3 values from 88.723 to 374.17, 3 outside | not met, in signoff/pending |
| overload_gain | 0.00322071 dB (at most 0.5) at ff_hot; 3 values from 0.001369 to 0.0032207 | met |
| overload_thd | 0.0337032 % (at most 0.1) at ff_hot; 3 values from 0.01263 to 0.033703 | met |
| pressure_cm | 6.95221 mV (at most 50) at ss_cold; 3 values from 2.7501 to 6.9522 | met |
| pressure_offset | 360.63 mV (at most 10) at ff_hot; 3 values from 233.01 to 360.63, 3 outside | not met, in signoff/pending |
| pressure_gain | 0.0056663 dB (at most 0.5) at ss_cold; 3 values from 0.0021264 to 0.0056663 | met |
| pressure_thd | 0.0366437 % (at most 0.1) at ss_cold; 3 values from 0.015279 to 0.036644 | met |
| clip_cm | 8.40592 mV (at most 50) at ss_cold; 3 values from 1.452 to 8.4059 | met |
| clip_offset | 18.542 mV (at most 10) at ff_hot; 3 values from 3.7832 to 18.542, 1 outside | not met, in signoff/pending |
| clip_gain | 0.000496671 dB (at most 0.5) at ff_hot; 3 values from 0.00030806 to 0.00049667 | met |
| clip_thd | 0.0158475 % (at most 0.1) at ss_cold; 3 values from 0.0045612 to 0.015848 | met |
| dc_vcm | 2.450421 mV (at most 5) at ss_cold; 3 values from 0.0016736 to 2.4504 | met |
| low_tone_thd | 0.0247477 % (at most 0.1) at ff_hot stim_hz=100; 6 values from 0.00087731 to 0.024748 | met |
| clip_restarts | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| low_tone_clip | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| low_clip_cm | 7.96716 mV (at most 50) at ss_cold; 3 values from 5.2326 to 7.9672 | met |
| low_clip_offset | 150.327 mV (at most 10) at ff_hot; 3 values from 2.0362 to 150.33, 1 outside | not met, in signoff/pending |
| low_clip_gain | 0.00111896 dB (at most 0.5) at tt; 3 values from 0.00060087 to 0.001119 | met |
| low_clip_thd | 0.0803928 % (at most 0.1) at ff_hot; 3 values from 0.0015567 to 0.080393 | met |
| stuck_dc | 2.109853 uA (at least 1) at ff_hot; 3 values from 2.1099 to 10.217 | met |
| stuck_cm | 669.878 mV (at most 50) at ff_hot; 3 values from 20.406 to 669.88, 2 outside | not met, in signoff/pending |
| stuck_offset | 42.9811 mV (at most 10) at ss_cold; 3 values from 2.7385 to 42.981, 2 outside | not met, in signoff/pending |
| stuck_inputs | 479.828 mV (at most 30) at tt; 3 values from 190.17 to 479.83, 3 outside | not met, in signoff/pending |
| stuck_restarts | 0 (at most 1) at tt; 3 values from 0 to 0 | met |
| enable_idd | 1.04395 (at most 1.1) at ff_hot; 3 values from 1.0249 to 1.0439 | met |
| enable_iref | -0.951597 V (at most 0.3) at ss_cold; 3 values from -1.391 to -0.9516 | met |

`signoff run signoff/core.toml` passed in the same run on the drawn core (no DRC error, LVS match of 70 devices
and 16 ports, 55798 um2, row core_noise met, its planted layout fault caught by LVS), and `signoff run
signoff/core.toml --release` passed on this tree. `signoff run signoff/visel.toml --release` was not run: it
would repeat the 46 minutes of rows, and it cannot pass while psrr, model_noise and the stuck-state rows stand
open without out_of_reach records.

What the figures say:

- The OTA has one stable state. Held anywhere from 0.5 vdd + 0.1 V to vdd, the outputs are pulled down by at
  least 2.1 uA (row stuck_dc), and the planted fault that takes the drop resistor out of the vovf replica brings
  the second state back (-19.6 uA at tt). A transient that starts in the old state with enable high does not
  recover within 1 ms (rows stuck_cm, stuck_offset, stuck_inputs), because no alarm acts on the starved pair.
- The clip ramp to 1 V rms of output runs with no restart at 1 kHz and at 100 Hz at every corner; only the
  pressure step and the overload burst restart the channel. The offset rows of the events stay out of reach
  (three recorded attempts each in doc/attempts), and so does the 100 Hz clip's offset at ff_hot (150 mV).
- psrr misses at ss_cold (38.9 dB in one of 20 samples), since the overflow device carries part of the tail
  there and its gate follows vdd (doc/failures.rst). The model's own .noise run falls back on a transient
  operating point at ss_cold, so model_noise and its planted fault have no figure there.
- Enable ramped slowly peaks the supply at 1.04 times the idle current at most, and the iref pin stays at least
  0.95 V under vdd.
- At tt the channel draws 154 uA enabled and idle (bench supply).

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

ngspice solves the channel only with rs = 900 set by altermod on each of its nine pw2dn and ps2dn diodes (xd1 to
xd4 in each pseudores, xdbypass in startup) before the first analysis, as the channel's benches do
(benches/kit_fixes.spice). With the kit's own rs the isolated wells are lost in rounding, so the channel finds no
operating point, or its inputs discharge once the fast-settle switches open.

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
signoff/pending, which CI prints. CI on a clean clone of commit 8406475 took 2789 s on this 8-core machine, with
17277 s of user CPU time (the time of `bash .ci/run` under /usr/bin/time). `taskset -c 0,1 bash .ci/run` on a
clean clone of commit 0d208c6 (the same circuit and benches) with an empty HOME passed in 5867 s, 98 minutes
against the 75 that CI may take on two cores, so the two-core time is not met. The event benches (supply_step,
overload, pressure, clip, each at 50 ns steps over 3 ms to 6 ms of SAR-clocked record) take about 60% of the
CPU time; a 100 ns step was tried on them and moved THD by
about 15% and the supervisor's behaviour after the supply step, so it was not kept (doc/failures.rst). Shorter
records of main (2.5 ms) and startup (0.5 ms) were checked against their figures and kept.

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

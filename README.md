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

RESULTS_TABLE

## Running it

On a fresh machine with the kit under $PDK_ROOT, xschem, ngspice and signoff:

| What | Command |
|---|---|
| the channel at tt, every bench, results printed | `make typical` |
| the tests (installs numpy, scipy and pytest, then runs `make check`) | `bash .ci/run` |

The test command is `make check`: the pytest known-answer tests of the measurement code, then
`signoff run signoff/visel.toml`. signoff is a tool this project needs and does not contain. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: ota, cmfb, pseudores, startup, biasgen, trim |
| spice/ | hand-written SPICE above the leaves: core (ota with cmfb) and the channel top visel with Cf and wire loads |
| benches/ | ngspice testbenches judged by signoff, and block testbenches in benches/blocks |
| visel/ | measurement code (raw reader, SAR samples, THD, settling, noise groups) |
| tests/ | known-answer tests of the measurement code; inputs written here are in tests/cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design notes, design review, failures, noise checks |
| tools/ | block testbench runner and the schematic writer of ota, cmfb and biasgen |

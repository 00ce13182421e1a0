clip_offset, attempt 1: the recovery supervisor
===============================================

Row clip_offset holds the differential offset 1 ms to 2 ms after a 1 kHz tone ramped from full scale to 1 V
rms of output and back under 10 mV.

- Tried: the recovery supervisor as first built.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame), before the overflow device.
- Figure: 19.1 mV at ff_hot (2.8 mV at tt, 16.6 mV at ss_cold).
- Why it misses: at ff_hot no restart fires, but while the outputs clip the inputs leave virtual ground, and the
  pseudo-resistor chains and their junctions conduct unevenly at 70 C, so charge is lost from Cf (design review
  case E2).

pressure_offset, attempt 1: hard release
========================================

Row pressure_offset holds the differential offset 1 ms to 2 ms after a +1 V pressure step under 10 mV.

- Tried: the supervisor as first built restarts the start-up sequence about 0.6 ms after the step, and the
  fast-settle switches open at once at the late tap.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame), before the overflow device.
- Figure: 300 mV to 374 mV at every corner.
- Why it misses: the switches empty Cf while the tone plays, so the output keeps the stimulus of the moment
  they open, and the pseudo-resistor removes it only over seconds (design review case V1).

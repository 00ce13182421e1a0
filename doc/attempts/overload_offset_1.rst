overload_offset, attempt 1: hard release
========================================

Row overload_offset holds the differential offset 1 ms to 2 ms after a burst of ten times full scale for 2 ms
under 10 mV.

- Tried: the supervisor as first built restarts the channel during the burst, and the fast-settle switches open
  at once at the late tap.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame), before the overflow device.
- Figure: 305 mV to 377 mV at every corner.
- Why it misses: the restart empties Cf while the tone plays, and the output keeps the stimulus of the moment
  the switches open (design review case V1).

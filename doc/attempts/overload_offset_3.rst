overload_offset, attempt 3: overflow device, no overload detector
=================================================================

Row overload_offset holds the differential offset 1 ms to 2 ms after a burst of ten times full scale for 2 ms
under 10 mV.

- Tried: the overflow device, with the overload detector removed, so that clipping alone no longer restarts the
  channel; only the stuck-output alarm, armed by a fast fall under 0.375 vdd, can act.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame).
- Figure: 374 mV at tt (one restart), 88.7 mV at ss_cold (three restarts) and 371 mV at ff_hot (no restart).
- Why it misses: at tt and ss_cold the burst's clipped edges arm the stuck-output alarm, the channel restarts
  around the burst and keeps the tone's value (design review case V1); the burst is allowed to restart the
  channel. At ff_hot no restart fires, and the inputs, driven far off virtual ground for 2 ms, lose charge
  through the chains' junctions at 70 C (design review case E2).

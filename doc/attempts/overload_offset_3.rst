overload_offset, attempt 3: overflow device, no overload detector
=================================================================

Row overload_offset holds the differential offset 1 ms to 2 ms after a burst of ten times full scale for 2 ms
under 10 mV.

- Tried: the overflow device, with the overload detector removed, so that clipping alone no longer restarts the
  channel; only the stuck-output alarm, armed by a fast fall under 0.375 vdd, can act.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame).
- Figure: 88.7 mV at ss_cold up to 374 mV at tt.
- Why it misses: the burst's clipped edges fall fast enough to arm the stuck-output alarm, and its troughs
  last about 0.5 ms, so the channel restarts around the burst and keeps the tone's value (design review case
  V1). The burst is allowed to restart the channel.

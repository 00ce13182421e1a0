overload_offset, attempt 2: slow release
========================================

Row overload_offset holds the differential offset 1 ms to 2 ms after a burst of ten times full scale for 2 ms
under 10 mV.

- Tried: the settle pull-down starved by eight 0.42/20 nfets with a 22 um MIM on settle, so the fast-settle
  switches open over about 0.45 ms.
- Run: signoff sim of bench overload at tt on a copy (extracted core, schematic frame).
- Figure: 351 mV at tt.
- Why it misses: the slow release fell inside the burst, so it averaged the burst and not the tone.

pressure_offset, attempt 2: slow release
========================================

Row pressure_offset holds the differential offset 1 ms to 2 ms after a +1 V pressure step under 10 mV.

- Tried: the settle pull-down starved by eight 0.42/20 nfets on vb_cmtail with a 22 um MIM on settle, so the
  fast-settle switches open over about 0.45 ms and the stored stimulus averages out.
- Run: signoff sim of bench pressure at tt on a copy (extracted core, schematic frame).
- Figure: 92.5 mV at tt. The start-up release slowed as well, so the channel kept 250 mV of the tone at
  start-up and THD before the event rose to 0.12%.
- Why it misses: with the restart about 0.6 ms after the step, too little of the 1 ms is left for a release
  slow enough to average the tone (design review cases V1 and E3).

step_offset, attempt 2: low-threshold input pair
================================================

Row step_offset holds the differential offset 1 ms to 2 ms after a supply step from 1.98 V to 1.62 V and back
(1 us edges) under 10 mV.

- Tried: pfet_01v8_lvt in place of pfet_01v8 for the input pair, for more room under the tail.
- Run: signoff sim of bench supply_step at ss_cold on a copy (schematic core).
- Figure: 9.5 mV, but the pair sat in triode at the fold nodes' level, so THD was 3.2% before the step and the
  gain -1.2 dB. Not kept.
- Why it misses: a lower-threshold pair needs lower fold nodes, a change of the core that the rows of THD and
  headroom do not allow as it stands.

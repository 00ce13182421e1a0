step_offset, attempt 1: the recovery supervisor
===============================================

Row step_offset holds the differential offset 1 ms to 2 ms after a supply step from 1.98 V to 1.62 V and back
(1 us edges) under 10 mV.

- Tried: the recovery supervisor, with a vcm window comparator that closes only the vcm bypass on a supply
  step, so that Cf is never reset for it.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame), before the overflow device.
- Figure: 293.9 mV at ss_cold (0.68 mV at tt, 14.2 mV at ff_hot).
- Why it misses: no restart fires. The 1 us drop to 1.62 V leaves the pair's tail without room while the
  inputs still sit near 0.5 V, both outputs swing to the rails for about 12 us and the inputs lose their charge
  (design review case E1).

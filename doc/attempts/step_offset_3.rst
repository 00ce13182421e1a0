step_offset, attempt 3: overflow device
=======================================

Row step_offset holds the differential offset 1 ms to 2 ms after a supply step from 1.98 V to 1.62 V and back
(1 us edges) under 10 mV.

- Tried: the overflow device on the OTA's tail, which keeps both fold nodes fed when the inputs sit high
  after the drop, so the outputs no longer swing to the rails. Regular-threshold followers had been tried before
  (14.6 mV, with the follower sinks out of saturation, doc/failures.rst).
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame).
- Figure: 15.1 mV at ss_cold, 14.5 mV at ff_hot, 0.55 mV at tt, with no restart, against 293.9 mV before.
- Why it misses: after the drop the inputs sit near vovf, so part of the tail flows through the overflow halves
  and the pseudo-resistors move the inputs only over seconds. The remaining charge lost during the step is
  about 15 mV.

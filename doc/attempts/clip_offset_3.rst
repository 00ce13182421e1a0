clip_offset, attempt 3: overflow device
=======================================

Row clip_offset holds the differential offset 1 ms to 2 ms after a 1 kHz tone ramped from full scale to 1 V
rms of output and back under 10 mV.

- Tried: the overflow device, which keeps the fold nodes fed while the input common mode rises in clipping,
  with no restart during the ramp.
- Run: signoff run of signoff/visel.toml (extracted core, schematic frame).
- Figure: 18.5 mV at ff_hot, 4.7 mV at ss_cold, 3.8 mV at tt, with no restart.
- Why it misses: the channel no longer collapses, but the inputs still leave virtual ground while the outputs
  clip, and at 70 C the chains lose the same charge as before (design review case E2).

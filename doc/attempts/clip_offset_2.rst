clip_offset, attempt 2: longer pseudo-resistor chains and regular-threshold followers
====================================================================================

Row clip_offset holds the differential offset 1 ms to 2 ms after a 1 kHz tone ramped from full scale to 1 V
rms of output and back under 10 mV.

- Tried: four and five chain devices in each pseudo-resistor, for less voltage on each device; then
  regular-threshold followers, for lower inputs.
- Run: signoff sim of bench clip at ff_hot on copies (extracted core, schematic frame).
- Figure: the longer chains did not simulate (time step too small during start-up at ff_hot); the followers
  left 16.7 mV, and took the follower sinks out of saturation at ss_cold.
- Why it misses: the charge is lost in the chains' junctions while the inputs are off virtual ground, which
  neither change removes.

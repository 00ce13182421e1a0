pressure_offset, attempt 3: armed stuck-output alarm, no overload detector
==========================================================================

Row pressure_offset holds the differential offset 1 ms to 2 ms after a +1 V pressure step under 10 mV.

- Tried: the channel with the overflow device and the rebuilt supervisor. The overload detector is gone, and
  the stuck-output alarm arms only on a fast fall under 0.375 vdd, so the step causes exactly one restart and
  nothing else resets Cf.
- Run: signoff sim of bench pressure at tt and ss_cold (extracted core, schematic frame).
- Figure: 310 mV at tt and 233 mV at ss_cold, with one restart each and the common mode, gain and THD rows met.
- Why it misses: the one restart still empties Cf while the tone plays (design review case V1). Without a
  restart the step itself stays on the output: 989 mV at tt with the alarm unarmed, with pressure_cm and
  pressure_thd missed as well.

* DC steering. From plain nodesets the solver lands in the OTA's second stable state at ss_cold (both outputs at
* vdd, the pair cut off), which the start-up sequence never reaches. A first operating point is therefore solved
* with each output tied to 0.5 vdd through 1 kohm, and the ties are then opened to 1e20 ohm (steer.spice).
* Each later op and each analysis solves its own operating point, at ss_cold through gmin stepping, so the
* steering does not carry over with certainty. Each deck therefore checks its own result for a dead channel.
vsteer steer 0 {0.5 * vdd}
rsteerp outp steer 1k
rsteern outn steer 1k
* Clamps 0.2 V above the working level remove the second stable state from the DC problem. Without them the
* solver landed in it at ss and 0 C, in 6 of 20 mismatch samples of bench psrr. Their saturation current does
* not follow temperature, so they stay off at the working point at every corner (bench op checks their current).
dclampp outp clamp dclamp
dclampn outn clamp dclamp
vclamp clamp 0 {0.5 * vdd + 0.2}
.model dclamp d is=1e-10 xti=0 eg=0.1
.nodeset v(outp)={0.5 * vdd} v(outn)={0.5 * vdd}

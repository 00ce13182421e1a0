* DC steering. From plain nodesets the solver lands in the OTA's second stable state at ss_cold (both outputs at
* vdd, the pair cut off), which the start-up sequence never reaches. A first operating point is therefore solved
* with each output tied to 0.55 vdd through 1 kohm, and the ties are then opened to 1e20 ohm (steer.spice).
* Each later op and each analysis solves its own operating point, at ss_cold through gmin stepping, so the
* steering does not carry over with certainty. Each deck therefore checks its own result for a dead channel.
vsteer steer 0 {0.55 * vdd}
rsteerp outp steer 1k
rsteern outn steer 1k
.nodeset v(outp)={0.55 * vdd} v(outn)={0.55 * vdd}
* Supervisor at rest. vcm hangs on its teraohm filter alone in DC, and the restart latch has a second state
* that only the delay rules out, so without this first guess the solver falls back on gmin stepping.
.nodeset v(xdut.vcm)={0.55 * vdd} v(xdut.xframe.idelay)={vdd} v(xdut.xframe.xstart.recent_b)={vdd}
+ v(xdut.xframe.xstart.restart)=0

* Supervisor at rest. vcm hangs on its teraohm filter alone in DC, and the restart latch has a second state
* that only the delay rules out, so without this first guess the solver falls back on gmin stepping.
.nodeset v(xdut.vcm)={0.5 * vdd} v(xdut.xframe.idelay)={vdd} v(xdut.xframe.xstart.recent_b)={vdd}
+ v(xdut.xframe.xstart.restart)=0
+ v(xdut.xframe.xstart.stuck)=0 v(xdut.xframe.xstart.armed)=0

* Supervisor at rest with the start-up sequence finished. vcm hangs on its teraohm filter alone in DC, and the
* Schmitt triggers and latches of the start-up block each have a second state that only the sequence rules
* out, so without this first guess the solver falls back on a transient operating point that can stop halfway
* through the sequence.
.nodeset v(xdut.vcm)={0.5 * vdd} v(xdut.xframe.idelay)={vdd} v(xdut.xframe.settle)=0 v(xdut.xframe.en_int)={vdd}
+ v(xdut.xframe.xstart.en_b)=0 v(xdut.xframe.xstart.early)={vdd} v(xdut.xframe.xstart.late)={vdd}
+ v(xdut.xframe.xstart.hold)=0 v(xdut.xframe.xstart.recent_b)={vdd} v(xdut.xframe.xstart.bypass)=0
+ v(xdut.xframe.xstart.outside)=0 v(xdut.xframe.xstart.restart)=0 v(xdut.xframe.xstart.latch_b)={vdd}
+ v(xdut.xframe.xstart.rearm)={vdd} v(xdut.xframe.xstart.rearm_b)=0 v(xdut.xframe.xstart.alarm)=0
+ v(xdut.xframe.xstart.stuck)=0 v(xdut.xframe.xstart.stuck_trip_b)={vdd} v(xdut.xframe.xstart.armed)=0
+ v(xdut.xframe.xstart.armed_b)={vdd} v(xdut.xframe.xstart.window)=0 v(xdut.xframe.xstart.near)=0
+ v(xdut.xframe.xstart.low)=0

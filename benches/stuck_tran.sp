* stuck_tran: 1 ms from both outputs at vdd and the inputs lifted, enable high, start-up sequence finished
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/supervisor_rest.spice
.param en_start={vdd} t_disable=1 t_enable=2
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
* The operating point is solved with these nodes held, so the bias and the supervisor start settled and at rest,
* and the outputs and inputs start where the old second stable state kept them.
.ic v(outp)={vdd} v(outn)={vdd} v(sensor)={vdd - 0.6} v(xdut.inn)={vdd - 0.6}
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(outp) v(outn) v(sensor) v(xdut.inn) v(xdut.xframe.folp) v(xdut.xframe.foln) v(xdut.xframe.settle)
tran 50n 1m 0 500n
write stuck_tran.raw v(outp) v(outn) v(sensor) v(xdut.inn) v(xdut.xframe.folp) v(xdut.xframe.foln) v(xdut.xframe.settle)
.endc
.end

* stuck_dc: DC solve from a first guess in the old second stable state, enable high, start-up sequence finished
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/supervisor_rest.spice
.param en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
* The guess has both outputs at vdd and the inputs a follower shift below them. Neither steering ties nor output
* clamps are loaded, so the solver is free to stay there wherever that state still solves.
.nodeset v(outp)={vdd} v(outn)={vdd} v(sensor)={vdd - 0.6} v(xdut.inn)={vdd - 0.6}
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
op
let cm_error_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - 0.5 * v(vdd))
let offset_mv = 1e3 * abs(v(outp) - v(outn))
print v(outp) v(outn) v(sensor) v(xdut.inn) cm_error_mv offset_mv
.endc
.end

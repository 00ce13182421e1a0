* ac: channel transfer from the sensor stimulus
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/operating_point.spice
.include $ROOT/benches/supervisor_rest.spice
.param stim_ac=1 en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice
ac dec 20 0.1m 100meg
let gain_db = db(v(outp) - v(outn))
meas ac gain_1k_db find gain_db at=1k
let corner_db = gain_1k_db - 3
meas ac f_low_hz when gain_db=corner_db rise=1
meas ac f_high_hz when gain_db=corner_db fall=last
write ac.raw v(outp) v(outn)
.endc
.end

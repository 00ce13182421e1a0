* psrr: differential output from 10 mV on vdd at 217 Hz, against the signal gain, nominal code
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/operating_point.spice
.include $ROOT/benches/supervisor_rest.spice
.param stim_ac=1 en_start={vdd}
vdd vdd 0 dc {vdd} ac 0
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice

* DC offset of the differential output before trim, from the last steering op, for the datasheet. No row reads
* it. The common mode goes with it, since a sample in the second stable state must not count.
let vout_offset_mv = 1e3 * (v(outp) - v(outn))
let vout_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - 0.5 * v(vdd))
print vout_offset_mv vout_cm_error_mv

ac lin 1 217 217
set first = "$curplot"
let signal = mag(v(outp) - v(outn))
let signal_db = db(signal)
print signal_db
if abs(signal_db) > 1.5
  echo "Error: the signal gain is $&signal_db dB, so the operating point is not the working one"
end
alter vstim acmag=0
alter vdd acmag=0.01
ac lin 1 217 217
let ripple = mag(v(outp) - v(outn))
let psrr_217_db = db({$first}.signal * 0.01 / ripple)
print psrr_217_db
.endc
.end

* clip_low: the clip ramp at 100 Hz, tone at full scale ramped to 1 V rms of output over three periods and cut back
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
* The SAR switch is held closed, since a SAR clock over 51 ms of record would cost ten times the time steps, and
* the post reads the capacitors at the SAR's rate. One period before the ramp, one period from 1 ms after it.
.param stim_peak=0.35355 stim_hz=100 stim_delay=0.2m t_enable=10u
.param ramp_peak={3 * 0.35355} t_event={stim_delay + 1 / stim_hz} ramp_length={3 / stim_hz}
.param t_stop={t_event + ramp_length + 1m + 1 / stim_hz + 50u} step={1 / (2000 * stim_hz)}
.csparam t_stop={t_stop}
.csparam step={step}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(stim) v(vdd) v(xdut.xframe.settle)
tran 20n $&t_stop 0 $&step
write clip_low.raw v(csarp) v(csarn) v(stim) v(vdd) v(xdut.xframe.settle)
.endc
.end

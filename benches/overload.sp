* overload: tone at full scale, ten times full scale for 2 ms, then full scale again, sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* The burst adds nine times the tone in phase, so the stimulus is ten times full scale for 2 ms from t_event.
* The record ends 2 ms after the burst.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.2m t_enable=10u
.param burst_peak={9 * 0.35355} t_event=1.3625m burst_length=2m t_stop={t_event + burst_length + 2m}
.csparam t_stop={t_stop}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
tran 20n $&t_stop 0 50n
write overload.raw v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
.endc
.end

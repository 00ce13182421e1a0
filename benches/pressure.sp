* pressure: tone at full scale, then a +1 V step on the stimulus with a 1 us edge, sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* The step is placed so that at tt the restart it causes releases the fast-settle switches within a few
* degrees of a tone peak, the worst phase for the offset that Cf keeps. The record ends 2 ms after the step.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.1m t_enable=10u
.param event_step=1 t_event=1.2625m t_stop={t_event + 2m}
.csparam t_stop={t_stop}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
tran 20n $&t_stop 0 50n
write pressure.raw v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
.endc
.end

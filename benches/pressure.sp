* pressure: tone at full scale, then a +1 V step on the stimulus with a 1 us edge, sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.2m t_enable=10u
.param event_step=1 t_event=1.5m
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim) v(vdd)
tran 20n 3.5m 0 50n
write pressure.raw v(csarp) v(csarn) v(track) v(stim) v(vdd)
.endc
.end

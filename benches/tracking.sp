* tracking: settling of the SAR's sampling capacitors while they track the full-scale tone
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* The tone starts at zero phase 0.1 ms after enable, well after start-up, so its first peak comes at 0.35 ms.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.1m t_enable=10u
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(outp) v(outn) v(track)

* 30 SAR cycles around the tone's peak, where each tracking starts farthest from the reset level, at a 5 ns step
tran 5n 0.45m 0.3m 5n
write tracking.raw v(csarp) v(csarn) v(outp) v(outn) v(track)
.endc
.end

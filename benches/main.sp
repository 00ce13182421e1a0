* main: from power-down, enable, then a 1 kHz tone sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* 250 mV rms differential output at the nominal gain of 0 dB. The tone starts at zero phase well after the
* fast-settle switches open, so Cf stores no part of it.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.2m t_enable=10u
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.include $ROOT/benches/stacks.spice
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim)
.include $ROOT/benches/headroom_save.spice

* Only the record that the SAR samples is kept (0.5 ms to 2.5 ms, 400 samples). A step of 250 ns raised THD at
* ss_cold from 0.0186 % to 0.0219 %, so the step stays at 50 ns.
tran 20n 2.5m 0.5m 50n
.include $ROOT/benches/headroom.spice
write main.raw v(csarp) v(csarn) v(track) v(stim) margin_tail margin_pairp margin_pairn margin_mirp margin_mirn
+ margin_ncasp margin_ncasn margin_loadp margin_loadn margin_pcasp margin_pcasn margin_cmtail margin_sinkp margin_sinkn
.endc
.end

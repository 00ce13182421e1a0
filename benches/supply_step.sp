* supply_step: tone at full scale while vdd steps from 1.98 V to 1.62 V in 1 us and back, sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* The same supply profile runs at every corner, whose process and temperature apply. Windows of one tone
* period: 0.5 ms before the first step, then 1 ms after each step (visel.recovery, arguments in the bench entry).
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.2m t_enable=10u t_down=1.5m t_up=3.5m
vdd vdd 0 pwl(0 1.98 {t_down} 1.98 {t_down + 1u} 1.62 {t_up} 1.62 {t_up + 1u} 1.98)
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
tran 20n 5.5m 0 50n
write supply_step.raw v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
.endc
.end

* ramp: 10 ms supply ramp, enable raised 100 us after the supply settles, settling seen by the SAR samples
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
.param t_enable=10.1m
vdd vdd 0 pwl(0 0 10m {vdd})
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(en)
tran 20n 12m 0 200n
write ramp.raw v(csarp) v(csarn) v(track) v(en)
.endc
.end

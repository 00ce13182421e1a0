* supply: supply current in power-down, then enabled and idle
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.param t_enable=20u
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save i(vdd)
tran 50n 600u 0 200n
meas tran idd_off avg i(vdd) from=5u to=15u
meas tran idd_on avg i(vdd) from=500u to=600u
let idd_pd_ua = -idd_off * 1e6
let idd_ua = -idd_on * 1e6
print idd_pd_ua idd_ua
.endc
.end

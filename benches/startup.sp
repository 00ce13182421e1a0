* startup: out of the OTA's second stable state through a minimum power-down, settling seen by the SAR samples
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
.param en_start={vdd} t_disable=10u t_enable=20u
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
* The channel starts enabled in its second stable state (outputs at vdd, inputs a follower Vgs lower), and
* only the 10 us power-down that the enable pin's rule allows gets it out.
.ic v(outp)={vdd} v(outn)={vdd} v(sensor)={vdd - 0.64} v(xdut.inn)={vdd - 0.64}
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(en)
tran 20n 0.5m 0 50n
write startup.raw v(csarp) v(csarn) v(track) v(en)
.endc
.end

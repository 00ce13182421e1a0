* enable_ramp: enable ramped from 0 to vdd over 1 ms and back over 1 ms with the supply steady, SAR held in tracking
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.csparam vdd_level={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
* The fixture's enable source has one fall and one rise, so its wave is replaced: low for 200 us, up over 1 ms,
* high for 600 us, down over 1 ms, low for 100 us.
alter @ven[pwl] = [ 0 0 200u 0 1.2m $&vdd_level 1.8m $&vdd_level 2.8m 0 ]
save v(en) v(vdd) i(vdd) v(iref) v(xdut.xframe.en_int) v(xdut.xframe.settle)
tran 100n 2.9m 0 200n
write enable_ramp.raw v(en) v(vdd) i(vdd) v(iref) v(xdut.xframe.en_int) v(xdut.xframe.settle)
.endc
.end

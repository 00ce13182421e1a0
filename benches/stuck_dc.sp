* stuck_dc: DC pull of the channel on its outputs, held together from just above the working point up to vdd
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/supervisor_rest.spice
.param en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
* A source holds both outputs through 1 kohm each and is swept from 0.5 vdd + 0.1 V to vdd, with enable high
* and the sequence finished. The current that it must push into the outputs is what the channel pulls down
* there. A second DC solution above the working point needs that pull to reach zero somewhere on the way to
* vdd, where the old state had the loads pull both outputs up.
.param hold_low={0.5 * vdd + 0.1}
.csparam hold_low={hold_low}
.csparam hold_high={vdd}
vhold holdtie 0 {vdd}
rholdp outp holdtie 1k
rholdn outn holdtie 1k
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
let span = hold_high - hold_low
let step = span / 20
dc vhold $&hold_low $&hold_high $&step
let pull_ua = -1e6 * i(vhold)
let pull_min_ua = vecmin(pull_ua)
let pull_at_vdd_ua = pull_ua[length(pull_ua) - 1]
print pull_min_ua pull_at_vdd_ua
.endc
.end

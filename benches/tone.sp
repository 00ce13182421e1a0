* tone: continuous differential output under a tone, SAR held in tracking, for the THD curves
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
* The tone starts at zero phase 0.3 ms after enable, once the fast-settle switches are open, and runs for six
* periods. The supervisor's alarm is saved, and the post voids a record in which it rose, since a raised alarm
* sets the restart latch.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.3m t_enable=10u
.csparam tone_hz={stim_hz}
.csparam tone_start={stim_delay}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(outp) v(outn) v(stim) v(xdut.xframe.xstart.alarm)
let step = 1 / (2000 * tone_hz)
let stop = tone_start + 6.25 / tone_hz
tran $&step $&stop 0 $&step
write tone.raw v(outp) v(outn) v(stim) v(xdut.xframe.xstart.alarm)
.endc
.end

* clip: tone at full scale, ramped to 1 V rms of output over 3 ms and cut back to full scale, sampled by the SAR load
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_running.spice
* The ramp adds up to three times the tone in phase, so the output heads from 250 mV rms to 1 V rms, far past
* clipping. It starts and ends on a zero crossing of the tone, so the cut back to full scale adds no step.
.param stim_peak=0.35355 stim_hz=1k stim_delay=0.2m t_enable=10u
.param ramp_peak={3 * 0.35355} t_event=1.2m ramp_length=3m
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
save v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
tran 20n 6.2m 0 50n
write clip.raw v(csarp) v(csarn) v(track) v(stim) v(vdd) v(xdut.xframe.settle)
.endc
.end

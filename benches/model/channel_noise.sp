model block: the channel's own .noise of outp-outn, 20 Hz to 20 kHz, against which the model is judged
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/operating_point.spice
.include $ROOT/benches/supervisor_rest.spice
.param stim_ac=1 en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel

.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice
.include $ROOT/benches/pseudores_noise.spice
noise v(outp, outn) vstim dec 40 20 20k 1
let channel_uv = onoise_total * 1e6
print channel_uv
setplot previous
write channel_noise.raw frequency onoise_spectrum inoise_spectrum
.endc
.end

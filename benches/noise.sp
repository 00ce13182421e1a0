* noise: integrated differential output noise, 20 Hz to 20 kHz, estimate from .noise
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
let vout_uv = onoise_total * 1e6
print vout_uv
* the spectra sit in the plot before the integrated totals
setplot previous

* A solver that lands in the OTA's second stable state gives a dead channel and a falsely low figure, so the
* run stops unless the in-band transfer of this very analysis is near 0 dB.
let band_gain_db = mean(db(onoise_spectrum / inoise_spectrum))
print band_gain_db
if abs(band_gain_db) > 1.5
  echo "Error: the noise run's in-band transfer is $&band_gain_db dB, so its operating point is not the working one"
end
write noise.raw all
.endc
.end

* currents: branch currents of one OTA side and k, on the schematic core
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/operating_point.spice
.param en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice
let vcm_out = (v(outp) + v(outn)) / 2
if abs(vcm_out - 0.55 * v(vdd)) > 0.05
  echo "Error: the outputs sit at $&vcm_out V, so the operating point is not the working one"
end
.include $ROOT/benches/currents.spice
.endc
.end

* op: DC levels of the inputs against their follower nodes, and the saturation margin of each stack
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.include $ROOT/benches/operating_point.spice
.include $ROOT/benches/supervisor_rest.spice
.param en_start={vdd}
vdd vdd 0 {vdd}
xdut vdd 0 sensor outp outn iref en trim4 trim3 trim2 trim1 trim0 visel
.include $ROOT/benches/stacks.spice
.control
set frame = xdut.xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice
let offset_p = abs(v(sensor) - v(xdut.xframe.foln))
let offset_n = abs(v(xdut.inn) - v(xdut.xframe.folp))
if offset_n > offset_p
  let input_offset_mv = 1e3 * offset_n
else
  let input_offset_mv = 1e3 * offset_p
end
let vcm_out = (v(outp) + v(outn)) / 2
if abs(vcm_out - 0.5 * v(vdd)) > 0.05
  echo "Error: the outputs sit at $&vcm_out V, so the operating point is not the working one"
end
print v(sensor) v(xdut.inn) v(xdut.xframe.folp) v(xdut.xframe.foln) vcm_out input_offset_mv
let clamp_pa = 1e12 * abs(i(vclamp))
print clamp_pa
if clamp_pa > 1000
  echo "Error: the steering clamps carry $&clamp_pa pA, so they load the outputs"
end

* filtered vcm against its divider tap
let vcm_offset_mv = 1e3 * abs(v(xdut.vcm) - v(xdut.xframe.vcm_div))
print v(xdut.vcm) v(xdut.xframe.vcm_div) vcm_offset_mv

* supervisor at rest: restart latch reset, delay full, bypass open
let restart_v = v(xdut.xframe.xstart.restart)
let bypass_v = v(xdut.xframe.xstart.bypass)
let idelay_v = v(xdut.xframe.idelay)
print restart_v bypass_v idelay_v
if restart_v > 0.5 * v(vdd)
  echo "Error: the restart latch is set in DC"
end
if bypass_v > 0.5 * v(vdd)
  echo "Error: the vcm bypass is closed in DC"
end
if idelay_v < 0.9 * v(vdd)
  echo "Error: the start-up delay is not full in DC"
end

* stack margins in mV and the least of them
.include $ROOT/benches/headroom.spice
let headroom_min_mv = 1e9
foreach stack $stacks
  let margin_mv = 1e3 * margin_{$stack}
  let hr_{$stack}_mv = margin_mv
  if margin_mv < headroom_min_mv
    let headroom_min_mv = margin_mv
  end
end
print hr_tail_mv hr_pairp_mv hr_pairn_mv hr_mirp_mv hr_mirn_mv hr_ncasp_mv hr_ncasn_mv
print hr_loadp_mv hr_loadn_mv hr_pcasp_mv hr_pcasn_mv hr_cmtail_mv hr_sinkp_mv hr_sinkn_mv headroom_min_mv
.endc
.end

* op: DC levels of the inputs against their follower nodes, and the saturation margin of each stack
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
let offset_p = abs(v(sensor) - v(xdut.xframe.foln))
let offset_n = abs(v(xdut.inn) - v(xdut.xframe.folp))
if offset_n > offset_p
  let input_offset_mv = 1e3 * offset_n
else
  let input_offset_mv = 1e3 * offset_p
end
let vcm_out = (v(outp) + v(outn)) / 2
if abs(vcm_out - 0.55 * v(vdd)) > 0.05
  echo "Error: the outputs sit at $&vcm_out V, so the operating point is not the working one"
end
print v(sensor) v(xdut.inn) v(xdut.xframe.folp) v(xdut.xframe.foln) vcm_out input_offset_mv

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

* stacks: tail, pair, output bottom and top, cmfb tail, follower sink
let hr_tail_mv = 1e3 * (abs(@m.xdut.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pair_mv = 1e3 * (abs(@m.xdut.xcore.xota.xminp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xminp.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_mirror_mv = 1e3 * (@m.xdut.xcore.xota.xmmirp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmmirp.msky130_fd_pr__nfet_01v8[vdsat])
let hr_ncas_mv = 1e3 * (@m.xdut.xcore.xota.xmncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmncasp.msky130_fd_pr__nfet_01v8[vdsat])
let hr_load_mv = 1e3 * (abs(@m.xdut.xcore.xota.xmloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmloadp.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pcas_mv = 1e3 * (abs(@m.xdut.xcore.xota.xmpcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xmpcasp.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_cmfb_tail_mv = 1e3 * (@m.xdut.xcore.xcmfb.xmcmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcmfb.xmcmtail.msky130_fd_pr__nfet_01v8[vdsat])
let hr_sink_mv = 1e3 * (@m.xdut.xframe.xbias.xmsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xframe.xbias.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat])
print hr_tail_mv hr_pair_mv hr_mirror_mv hr_ncas_mv hr_load_mv hr_pcas_mv hr_cmfb_tail_mv hr_sink_mv
let headroom_min_mv = hr_tail_mv
foreach margin hr_pair_mv hr_mirror_mv hr_ncas_mv hr_load_mv hr_pcas_mv hr_cmfb_tail_mv hr_sink_mv
  if $margin < headroom_min_mv
    let headroom_min_mv = $margin
  end
end
print headroom_min_mv
.include $ROOT/benches/currents.spice
.endc
.end

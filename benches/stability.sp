* stability: loop gains of the differential and common-mode loops by Tian's method, SAR switch closed and open
.include $ROOT/spice/visel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_tracking.spice
.param en_start={vdd}
vdd vdd 0 {vdd}

* CHANNEL, OPENED AT THE OTA INPUTS AND AT THE BLEED GATES
xframe vdd 0 sensor inn outp outn vcm vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail iref en
+ trim4 trim3 trim2 trim1 trim0 frame
xcore vdd 0 gatep gaten outp outn vcm vcmfb bleedgate vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ core
.include $ROOT/benches/operating_point.spice
* supervisor at rest, as in supervisor_rest.spice for a channel instantiated whole
.nodeset v(vcm)={0.5 * vdd} v(xframe.idelay)={vdd} v(xframe.xstart.recent_b)={vdd}
+ v(xframe.xstart.restart)=0

* Probes: a series source with its plus side on the OTA side, and a current pushed into that side.
vprobep gatep sensor dc 0 ac 0
vproben gaten inn dc 0 ac 0
iprobep 0 gatep dc 0 ac 0
iproben 0 gaten dc 0 ac 0
vprobecm bleedgate vcmfb dc 0 ac 0
iprobecm 0 bleedgate dc 0 ac 0

* SETTLING PHASE
* With --at settle_phase=1 the start-up delay node is held between the early and late taps, so the fast-settle
* switches and the vcm bypass stay closed with the output pull-downs released, as while the channel settles.
* The closed switches make the OTA's second stable state a firm DC solution, which every analysis then finds, so
* the outputs are also tied to 0.5 vdd through 1e9 H, a short at DC and open in the swept band.
.param settle_phase=0 settle_level=0.75
bsettle xframe.idelay 0 i={settle_phase}*(v(xframe.idelay)-{settle_level})/1k
vsettleflag settleflag 0 {settle_phase}
lsettlep outp settletiep 1e9
lsettlen outn settletien 1e9
rsettlep settletiep steer {1 + (1 - settle_phase) * 1e21}
rsettlen settletien steer {1 + (1 - settle_phase) * 1e21}

.control
let worst_dm = 180
let worst_cm = 180
foreach track 1 0
  alterparam sar_track = $track
  reset
  set frame = xframe
.include $ROOT/benches/kit_fixes.spice
.include $ROOT/benches/steer.spice

  * differential loop
  alter vprobep acmag=1
  alter vproben acmag=-1
  ac dec 20 10 1g
  set first = "$curplot"
  let vx1 = (v(gatep) - v(gaten)) / 2
  let ix1 = (i(vprobep) - i(vproben)) / 2
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=-1
  ac dec 20 10 1g
  let vx2 = (v(gatep) - v(gaten)) / 2
  let ix2 = (i(vprobep) - i(vproben)) / 2
  alter iprobep acmag=0
  alter iproben acmag=0
  let loop = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac low_gain find loop_db at=100
  if low_gain < 20
    echo "Error: the loop gain at 100 Hz is $&low_gain dB, so the operating point is not the working one"
  end
  meas ac crossover when loop_db=0 fall=last
  meas ac phase_at find loop_deg at=crossover
  let margin = 180 + phase_at
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  echo "dm loop, track $track: crossover $&crossover Hz, margin $&margin deg"
  if margin < worst_dm
    let worst_dm = margin
  end

  * common-mode loop
  alter vprobecm acmag=1
  ac dec 20 10 1g
  set first = "$curplot"
  let vx1 = v(bleedgate)
  let ix1 = i(vprobecm)
  alter vprobecm acmag=0
  alter iprobecm acmag=1
  ac dec 20 10 1g
  let vx2 = v(bleedgate)
  let ix2 = i(vprobecm)
  alter iprobecm acmag=0
  let loop = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac low_gain find loop_db at=100
  if low_gain < 20
    echo "Error: the loop gain at 100 Hz is $&low_gain dB, so the operating point is not the working one"
  end
  meas ac crossover when loop_db=0 fall=last
  meas ac phase_at find loop_deg at=crossover
  let margin = 180 + phase_at
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  echo "cm loop, track $track: crossover $&crossover Hz, margin $&margin deg"
  if margin < worst_cm
    let worst_cm = margin
  end
end
let pm_dm_deg = worst_dm
let pm_cm_deg = worst_cm
print pm_dm_deg pm_cm_deg

* settling phase: switches closed exactly when asked, pull-downs released
op
let closed = v(xframe.settle) > v(vdd) / 2
let asked = v(settleflag) > 0.5
if abs(closed - asked) > 0.5
  echo "Error: the fast-settle switches are not in the phase that settle_phase asks for"
end
if v(xframe.xstart.hold) > v(vdd) / 2
  echo "Error: the output pull-downs are on"
end
.endc
.end

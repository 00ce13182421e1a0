core closed loop with sensor, feedback capacitors and SAR load
.include $ROOT/build/cells/ota.spice
.include $ROOT/build/cells/cmfb.spice
.include $ROOT/build/cells/biasgen.spice
.include $ROOT/spice/core.spice

.param sar_on=1 cmain=2.5p cpar=0.83p c0=3.33p cf=2.5p
.param stim_pk=0.3536

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 2u
Vdelay idelay 0 0.9
Vsaron saron 0 {sar_on*vdd}
Vsaroff saroff 0 {(1-sar_on)*vdd}

* CLOSED LOOP
xbias vdd vss iref en vcm_div vcm idelay vovf folp foln vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail biasgen
xcore vdd vss inp inn outp outn vcm vcmfb vcmfb vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ core

* sensor, matching and feedback capacitors
Vstim stim 0 dc 0 ac 1 sin(0 {stim_pk} 1k)
Cmain stim inp {cmain}
Cpar inp 0 {cpar}
C0 inn 0 {c0}
Cfp outp inn {cf}
Cfn outn inp {cf}

* Follower stand-ins clip at vdd - 1.3 V so that the bench has no second DC solution with the outputs at vdd.
Bfolp folp 0 v=min(max(v(outp)-0.51, 0), vdd-1.3)
Bfoln foln 0 v=min(max(v(outn)-0.51, 0), vdd-1.3)
Rpseudop folp inn 1T
Rpseudon foln inp 1T

* SAR sampling switch and capacitor, closed with sar_on=1
XSNP outp saron sarp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPP outp saroff sarp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARP sarp vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
XSNN outn saron sarn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPN outn saroff sarn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARN sarn vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
* With the switch open each SAR capacitor would float, and at gmin 1e-18 the solver then lands off the working
* point. 1 Gohm to vdd/2 stands in for the SAR's reset switch.
Vsarcm sarcm 0 {vdd/2}
Rsarp sarp sarcm 1G
Rsarn sarn sarcm 1G
Rsarp2 sarp2 sarcm 1G
Rsarn2 sarn2 sarcm 1G

* LOOP-GAIN COPY
* The copy is opened at the core's inputs for the differential loop and between vcmfb and the steered bleed
* gates for the common-mode loop (Middlebrook), since the core is one cell. The probes stay at zero outside the
* loop-gain runs, and the plus side of each sits on the side that the loop drives next.
xbias2 vdd vss iref2 en vcm_div2 vcm2 idelay2 vovf2 folp2 foln2 vb_tail2 vb_pload2 vb_pcas2 vb_ncas2 vb_bleed2 vb_cmtail2 biasgen
Iref2 vref iref2 2u
Vdelay2 idelay2 0 0.9
xcore2 vdd vss gatep2 gaten2 outp2 outn2 vcm2 vcmfb2 steer2 vovf2 vb_tail2 vb_pload2 vb_pcas2 vb_ncas2 vb_bleed2 vb_cmtail2
+ core
Vprobep gatep2 inp2 dc 0 ac 0
Vproben gaten2 inn2 dc 0 ac 0
Iprobep 0 gatep2 dc 0 ac 0
Iproben 0 gaten2 dc 0 ac 0
Vprobecm steer2 vcmfb2 dc 0 ac 0
Iprobecm 0 steer2 dc 0 ac 0
Cmain2 0 inp2 {cmain}
Cpar2 inp2 0 {cpar}
C02 inn2 0 {c0}
Cfp2 outp2 inn2 {cf}
Cfn2 outn2 inp2 {cf}
Bfolp2 folp2 0 v=min(max(v(outp2)-0.51, 0), vdd-1.3)
Bfoln2 foln2 0 v=min(max(v(outn2)-0.51, 0), vdd-1.3)
Rpseudop2 folp2 inn2 1T
Rpseudon2 foln2 inp2 1T
XSNP2 outp2 saron sarp2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPP2 outp2 saroff sarp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARP2 sarp2 vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
XSNN2 outn2 saron sarn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPN2 outn2 saroff sarn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARN2 sarn2 vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

.option reltol=1e-5 noinit

.control
set noaskquit
* A failed meas leaves its -1 mark in place.

* CLOSED-LOOP GAIN
op
let supply = v(vdd)
echo "op: outp $&v(outp) outn $&v(outn) inp $&v(inp) inn $&v(inn), copy outp2 $&v(outp2) inp2 $&v(inp2)"
ac dec 50 0.01 100Meg
let gain_db = db(v(outp) - v(outn))
let gain_1k_db = -1
let f_high_hz = -1
meas ac gain_1k_db find gain_db at=1k
let edge = gain_1k_db - 3
meas ac f_high_hz when gain_db=edge fall=last
meas ac f_low_hz when gain_db=edge rise=1
meas ac peak_db max gain_db

* LOOP GAINS, SAR SWITCH CLOSED THEN OPEN
foreach sw 1 0
  alterparam sar_on = $sw
  reset
  alter vstim acmag=0

  * differential loop, opened at the inputs
  alter vprobep acmag=1
  alter vproben acmag=1
  alter vproben acphase=180
  ac dec 20 1 1G
  set vplot = $curplot
  let tv = -(v(inp2) - v(inn2))/(v(gatep2) - v(gaten2))
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  alter iproben acphase=180
  ac dec 20 1 1G
  let idrive = i(vprobep) - i(vproben)
  let ti = idrive/(2 - idrive)
  let t = (ti*{$vplot}.tv - 1)/(ti + {$vplot}.tv + 2)
  alter iprobep acmag=0
  alter iproben acmag=0
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let f_cross = -1
  let phase_cross = -1
  meas ac t_dc_db find tdb at=10
  meas ac f_cross when tdb=0 fall=last
  meas ac phase_cross find tph at=f_cross
  let pm = 180 + phase_cross
  echo "differential loop, sar_on $sw: T(10 Hz) $&t_dc_db dB, crossover $&f_cross Hz, phase margin $&pm deg"

  * common-mode loop, opened at the steered bleed gates
  alter vprobecm acmag=1
  ac dec 20 1 1G
  set vplot = $curplot
  let tv = -v(vcmfb2)/v(steer2)
  alter vprobecm acmag=0
  alter iprobecm acmag=1
  ac dec 20 1 1G
  let idrive = i(vprobecm)
  let ti = idrive/(1 - idrive)
  let t = (ti*{$vplot}.tv - 1)/(ti + {$vplot}.tv + 2)
  alter iprobecm acmag=0
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let f_cross = -1
  let phase_cross = -1
  meas ac t_dc_db find tdb at=10
  meas ac f_cross when tdb=0 fall=last
  meas ac phase_cross find tph at=f_cross
  let pm = 180 + phase_cross
  echo "common-mode loop, sar_on $sw: T(10 Hz) $&t_dc_db dB, crossover $&f_cross Hz, phase margin $&pm deg"
end
alterparam sar_on = 1
reset

* NOISE BY DEVICE GROUP
noise v(outp,outn) vstim dec 20 20 20k 1
let total = onoise_total
let pair_flicker = 0
let pair_thermal = 0
foreach d xminp xminn
  let dev = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8
  let flicker = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let pair_flicker = pair_flicker + flicker^2
  let pair_thermal = pair_thermal + dev^2 - flicker^2
end
let fold_flicker = 0
let fold_thermal = 0
foreach d xmfoldp xmfoldn xmmirp xmmirn xmbleedp xmbleedn xmsteerp xmsteern
  let dev = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8
  let flicker = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8.1overf
  echo "  $d $&dev V rms, flicker $&flicker"
  let fold_flicker = fold_flicker + flicker^2
  let fold_thermal = fold_thermal + dev^2 - flicker^2
end
foreach d xmloadp xmloadn
  let dev = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8
  let flicker = onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8.1overf
  echo "  $d $&dev V rms, flicker $&flicker"
  let fold_flicker = fold_flicker + flicker^2
  let fold_thermal = fold_thermal + dev^2 - flicker^2
end
let degeneration = 0
foreach d xrfoldp xrfoldn xrmirp xrmirn xrbleedp1 xrbleedp2 xrbleedp3 xrbleedn1 xrbleedn2 xrbleedn3 xrsteerp xrsteern xrloadp xrloadn
  let degeneration = degeneration + onoise_total_r.xcore.xota.{$d}.rbody^2 + onoise_total_r.xcore.xota.{$d}.rhead^2
end
let cascode_tail = 0
foreach d xmtail xmpcasp xmpcasn
  let cascode_tail = cascode_tail + onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__pfet_01v8^2
end
foreach d xmncasp xmncasn
  let cascode_tail = cascode_tail + onoise_total.m.xcore.xota.{$d}.msky130_fd_pr__nfet_01v8^2
end
let pseudo = onoise_total_rpseudop^2 + onoise_total_rpseudon^2
let rest = total^2 - pair_flicker - pair_thermal - fold_flicker - fold_thermal - degeneration - cascode_tail - pseudo
let vout_uv = total*1e6
let own_uv = sqrt(total^2 - pseudo)*1e6
let uv_pair_flicker = sqrt(pair_flicker)*1e6
let uv_fold_flicker = sqrt(fold_flicker)*1e6
let uv_thermal = sqrt(pair_thermal + fold_thermal + degeneration)*1e6
let uv_cascode_tail = sqrt(cascode_tail)*1e6
let uv_rest = sqrt(rest)*1e6
let uv_pseudo = sqrt(pseudo)*1e6
echo "noise 20 Hz to 20 kHz: total $&vout_uv uV, without the pseudo-resistor stand-ins $&own_uv uV"
echo "  input pair flicker $&uv_pair_flicker uV"
echo "  fold, mirror, bleed and load flicker $&uv_fold_flicker uV"
echo "  thermal of pair, fold, bleed, load and degeneration $&uv_thermal uV"
echo "  cascodes and tail $&uv_cascode_tail uV"
echo "  cmfb, bias, vcm, sense resistors, switches $&uv_rest uV"
echo "  1 Tohm pseudo-resistor stand-ins $&uv_pseudo uV"

* THD AT 250 MV RMS
tran 0.5u 3m 1m 0.5u
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
meas tran out_cm_min min cm
meas tran out_cm_max max cm
linearize vod
let n = length(vod) - 1
let x = vod[0,n-1]
let t = time[0,n-1]
let h = vector(6)
foreach k 1 2 3 4 5
  let re = mean(x*cos(2*pi*$k*1k*t))
  let im = mean(x*sin(2*pi*$k*1k*t))
  let h[$k] = 2*sqrt(re^2 + im^2)
end
let thd_pct = 100*sqrt(h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2)/h[1]
let vout_rms_mv = 1e3*h[1]/sqrt(2)
echo "thd: $&thd_pct % at $&vout_rms_mv mV rms differential output"
.endc
.end

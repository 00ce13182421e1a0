core start from outputs at 0 V with the inputs tied to their follower nodes
.include $ROOT/build/cells/ota.spice
.include $ROOT/build/cells/cmfb.spice
.include $ROOT/build/cells/biasgen.spice
.include $ROOT/spice/core.spice

.param sar_on=1 cmain=2.5p cpar=0.83p c0=3.33p cf=2.5p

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
Vstim stim 0 0
Cmain stim inp {cmain}
Cpar inp 0 {cpar}
C0 inn 0 {c0}
Cfp outp inn {cf}
Cfn outn inp {cf}

* Follower stand-ins clip at vdd - 1.3 V so that the bench has no second DC solution with the outputs at vdd.
Bfolp folp 0 v=min(max(v(outp)-0.51, 0), vdd-1.3)
Bfoln foln 0 v=min(max(v(outn)-0.51, 0), vdd-1.3)
* The fast-settle switches and the vcm filter bypass of the start-up block are closed during this start.
Rsettlep folp inn 1Meg
Rsettlen foln inp 1Meg
Rbypass vcm_div vcm 1Meg

* SAR sampling switch and capacitor, closed with sar_on=1
XSNP outp saron sarp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPP outp saroff sarp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARP sarp vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
XSNN outn saron sarn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSPN outn saroff sarn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCSARN sarn vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

.ic v(outp)=0 v(outn)=0
.option noinit

.control
* A failed meas leaves its -1 mark in place.

* OUTPUTS RELEASED FROM 0 V WITH THE BIAS UP
tran 10n 100u
let target = 0.5*mean(v(vdd))
let cm = (v(outp) + v(outn))/2
let dm = v(outp) - v(outn)
let cm_error = abs(cm - target)
let dm_error = abs(dm)
let cm_end = -1
let settle_cm = -1
meas tran cm_peak max cm
meas tran cm_end find cm at=100u
meas tran dm_end find dm at=100u
meas tran settle_cm when cm_error=0.01 cross=last
meas tran dm_peak max dm_error
let settle_us = settle_cm*1e6
echo "released with bias up: cm end $&cm_end V (target $&target), peak $&cm_peak V, dm end $&dm_end V, cm within 10 mV after $&settle_us us"

* SUPPLY, BIAS AND OUTPUTS ALL FROM 0 V
tran 10n 200u uic
let target = 0.5*mean(v(vdd))
let cm = (v(outp) + v(outn))/2
let dm = v(outp) - v(outn)
let cm_error = abs(cm - target)
let cm_end = -1
let settle_cm = -1
meas tran cm_peak max cm
meas tran cm_end find cm at=200u
meas tran dm_end find dm at=200u
meas tran settle_cm when cm_error=0.01 cross=last
let settle_us = settle_cm*1e6
echo "all nodes from 0 V: cm end $&cm_end V, peak $&cm_peak V, dm end $&dm_end V, cm within 10 mV after $&settle_us us"
.endc
.end

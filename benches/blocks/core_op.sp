core and biasgen operating point
.include $ROOT/build/cells/ota.spice
.include $ROOT/build/cells/cmfb.spice
.include $ROOT/build/cells/biasgen.spice
.include $ROOT/spice/core.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
* A pfet mirror stands in for the reference, to keep the blocked pin below vdd in power-down.
Vref vref 0 {vdd}
Iset refgate 0 2u
XMREFA refgate refgate vref vref sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMREFB refout refgate vref vref sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vpin refout iref 0
Vdelay idelay 0 0.9

* CORE AND BIAS
xbias vdd vss iref en vcm_div vcm idelay vovf folp foln vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail biasgen
xcore vdd vss inp inn outp outn vcm vcmfb vcmfb vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ core

* FOLLOWER AND PSEUDO-RESISTOR STAND-INS
* The follower stand-ins clip at vdd - 1.3 V so that the bench has no second DC solution with the outputs at vdd.
Bfolp folp 0 v=min(max(v(outp)-0.51, 0), vdd-1.3)
Bfoln foln 0 v=min(max(v(outn)-0.51, 0), vdd-1.3)
Rpseudop folp inn 1T
Rpseudon foln inp 1T

.control
set noaskquit

* ENABLED
op
echo "NODES (V)"
print v(outp) v(outn) v(inp) v(inn) v(vcm) v(vcm_div)
print v(xcore.xota.tail) v(xcore.xota.foldp) v(xcore.xota.foldn) v(xcore.xota.mirp) v(xcore.xota.loadp) v(vcmfb)
print v(vb_tail) v(vb_pload) v(vb_pcas) v(vb_ncas) v(vb_bleed) v(vb_cmtail) v(iref)

echo "CURRENTS (uA)"
let idd = -i(vdd)*1e6
let iref_in = i(vpin)*1e6
let idelay_out = i(vdelay)*1e6
let isink_folp = -i(bfolp)*1e6
let isink_foln = -i(bfoln)*1e6
print idd iref_in idelay_out isink_folp isink_foln

echo "DEVICES: name, id (uA), |vds| (V), |vdsat| (V), headroom |vds|-|vdsat| (V)"
foreach dev xcore.xota.xmtail xcore.xota.xminp xcore.xota.xminn xcore.xota.xmloadp xcore.xota.xmloadn xcore.xota.xmpcasp xcore.xota.xmpcasn xcore.xcmfb.xmcpa xcore.xcmfb.xmcpb xcore.xcmfb.xmcpc
  let id = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[id])*1e6
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let left = vds - vdsat
  echo "$dev $&id $&vds $&vdsat $&left"
end
foreach dev xcore.xota.xmfoldp xcore.xota.xmfoldn xcore.xota.xmmirp xcore.xota.xmmirn xcore.xota.xmncasp xcore.xota.xmncasn xcore.xota.xmbleedp xcore.xota.xmbleedn xcore.xota.xmsteerp xcore.xota.xmsteern xcore.xcmfb.xmcma xcore.xcmfb.xmcmb xcore.xcmfb.xmcmtail xcore.xcmfb.xmcmd xbias.xmsinkp xbias.xmsinkn
  let id = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[id])*1e6
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let left = vds - vdsat
  echo "$dev $&id $&vds $&vdsat $&left"
end

echo "STACKS (V)"
let tail_left = v(vdd) - v(xcore.xota.tail) - abs(@m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let out_low = v(xcore.xota.mirp) + @m.xcore.xota.xmncasp.msky130_fd_pr__nfet_01v8[vdsat]
let out_high = v(xcore.xota.loadp) - abs(@m.xcore.xota.xmpcasp.msky130_fd_pr__pfet_01v8[vdsat])
let room_down = v(outp) - out_low
let room_up = out_high - v(outp)
let cmtail_left = v(xcore.xcmfb.cmtail) - @m.xcore.xcmfb.xmcmtail.msky130_fd_pr__nfet_01v8[vdsat]
let sink_left = v(folp) - @m.xbias.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail: $&tail_left left (vdd - v(tail) - vdsat)"
echo "output swing room: down $&room_down to $&out_low, up $&room_up to $&out_high"
echo "cmfb tail: $&cmtail_left left (v(cmtail) - vdsat)"
echo "follower sink: $&sink_left left (v(folp) - vdsat)"

* VCM FILTER POLE
alter vdd acmag=1
ac dec 10 1e-6 100
let filter_db = db(v(vcm)/v(vcm_div))
meas ac vcm_pole_hz when filter_db=-3 fall=1
alter vdd acmag=0

* POWER-DOWN
alter ven dc=0
op
echo "POWER-DOWN (V, uA)"
print v(vb_tail) v(vb_pload) v(vb_pcas) v(vb_ncas) v(vb_bleed) v(vb_cmtail) v(vcm_div) v(idelay)
let idd_off = -i(vdd)*1e6
let iref_off = i(vpin)*1e6
let idelay_off = i(vdelay)*1e6
print idd_off iref_off idelay_off
.endc
.end

startup sequence from power-down, with the outputs held high
.include $ROOT/build/cells/startup.spice
.include $ROOT/build/cells/pseudores.spice

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_pin 0 dc 0 pwl(0 0 5u 0 5.01u {vdd})
Ren en_pin en 1k

* BIAS STAND-IN
* The delay current starts 2 us after enable and, like the pfet mirror in biasgen, cannot push its node above vdd.
Vbias bias_on 0 dc 0 pwl(0 0 7u 0 7.1u 1)
Vdelay delay_supply 0 {vdd}
Bdelay delay_supply idelay I=0.2u*v(bias_on)*min(1, max(0, ({vdd}-v(idelay))/0.1))
* Diodes for the two bias lines, 0.2 uA for the 1/4 pfets on vb_tail and 2 uA for vb_cmtail as in biasgen,
* on their own supply so that i(vdd) holds the cell alone
Vbias_supply bias_supply 0 {vdd}
Btail vb_tail 0 I=0.2u*v(bias_on)
xtaildiode vb_tail vb_tail bias_supply bias_supply sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Bcmtail bias_supply vb_cmtail I=2u*v(bias_on)
xcmdiode vb_cmtail vb_cmtail 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=4 ad=0.87 as=1.16 pd=8.32 ps=11.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* PSEUDO-RESISTORS
* Each chain, with its fast-settle switches, follows a 0.9 V output stand-in, and 1 uA sinks stand in for biasgen.
Vfollow follow 0 0.9
xresp vdd vss follow folp inn_node settle pseudores
xresn vdd vss follow foln inp_node settle pseudores
Isinkp folp 0 1u
Isinkn foln 0 1u
* Cf with C0 or the sensor on each input, so that the switches' charge lands on a realistic node.
Cinn inn_node 0 5.8p
Cinp inp_node 0 5.8p
Vleak_inn inn_node inn 0
Vleak_inp inp_node inp 0

* VCM STAND-INS
Vdivider divider 0 0.9
Rdivider divider vcm_div 2Meg
* biasgen's pseudo-resistor filter, which alone holds vcm once the bypass opens
Rfilter vcm_div vcm_node 60T
Cvcm vcm_node 0 5p
Vleak_vcm vcm_node vcm 0

* OUTPUTS OF AN OTA STUCK HIGH
Vpull pull 0 1.8
Rpullp pull outp 20k
Rpulln pull outn 20k
Coutp outp 0 13.7p
Coutn outn 0 13.7p

xstart vdd vss en en_int idelay settle vcm_div vcm outp outn vb_tail vb_cmtail startup

* Both outputs start at 1.8 V, so the first microsecond shows the pull-down discharge.
.ic v(outp)=1.8 v(outn)=1.8

.control
set noaskquit

* The kit's pw2dn diode reads rs per um2 of area, which would put about 1e10 S on each well node.
altermod d.xresp.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresp.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresp.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xstart.xdbypass.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900

save v(vdd) v(en) v(idelay) v(xstart.hold) v(settle) v(outp) v(outn) v(inp) v(inn) v(folp) v(foln) v(vcm) v(vcm_div) i(vdd) i(vleak_inp) i(vleak_inn) i(vleak_vcm)
tran 10n 70u 0 50n

* TAPS
let half = mean(v(vdd))/2
let t_en = -1
let t_early = -1
let t_late = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_early when v(xstart.hold)=$&half fall=1
meas tran t_late when v(settle)=$&half fall=1
let early_us = (t_early - t_en)*1e6
let late_us = (t_late - t_en)*1e6
let ramp_early = -1
let ramp_late = -1
meas tran ramp_early find v(idelay) at=$&t_early
meas tran ramp_late find v(idelay) at=$&t_late
echo "early tap $&early_us us after en (ramp $&ramp_early V), late tap $&late_us us after en (ramp $&ramp_late V)"

* DISCHARGE
let t_low = -1
let out_held = -1
meas tran t_low when v(outp)=0.2 fall=1
meas tran out_held find v(outp) at=4u
let discharge_us = t_low*1e6
echo "outputs from 1.8 V to 0.2 V in $&discharge_us us, held at $&out_held V against 20 kohm"

* GATE LEVELS
let t_between = (t_early + t_late)/2
let hold_off = -1
let settle_off = -1
let hold_between = -1
let settle_between = -1
let hold_after = -1
let settle_after = -1
meas tran hold_off find v(xstart.hold) at=4u
meas tran settle_off find v(settle) at=4u
meas tran hold_between find v(xstart.hold) at=$&t_between
meas tran settle_between find v(settle) at=$&t_between
meas tran hold_after find v(xstart.hold) at=69u
meas tran settle_after find v(settle) at=69u
echo "hold: $&hold_off V off, $&hold_between V between taps, $&hold_after V settled"
echo "settle: $&settle_off V off, $&settle_between V between taps, $&settle_after V settled"

* SUPPLY CURRENT
let idd = -i(vdd)
let idd_off = -1
let idd_delay = -1
let idd_after = -1
let idd_peak = -1
meas tran idd_off avg idd from=1u to=4.9u
meas tran idd_delay avg idd from=$&t_en to=$&t_late
meas tran idd_after avg idd from=50u to=70u
meas tran idd_peak max idd from=5.5u to=70u
let idd_off_pa = idd_off*1e12
let idd_delay_na = idd_delay*1e9
let idd_after_pa = idd_after*1e12
let idd_peak_ua = idd_peak*1e6
echo "supply current: $&idd_off_pa pA off, $&idd_delay_na nA mean over the delay, $&idd_peak_ua uA peak, $&idd_after_pa pA settled"

* INPUTS AFTER RELEASE
let error_inn = v(inn) - v(folp)
let error_inp = v(inp) - v(foln)
let error_vcm = v(vcm) - v(vcm_div)
let step_inn = -1
let step_inp = -1
let step_vcm = -1
meas tran step_inn find error_inn at=69u
meas tran step_inp find error_inp at=69u
meas tran step_vcm find error_vcm at=69u
let step_inn_mv = step_inn*1e3
let step_inp_mv = step_inp*1e3
let step_vcm_mv = step_vcm*1e3
echo "left by the switches: inn $&step_inn_mv mV, inp $&step_inp_mv mV, vcm $&step_vcm_mv mV"

* LEAKAGE WHEN SETTLED
let high = half*2
alter Ven dc = $&high
alter Vbias dc = 1
op
let leak_inn = i(vleak_inn)*1e15
let leak_inp = i(vleak_inp)*1e15
let leak_vcm = i(vleak_vcm)*1e15
let idd_settled = -i(vdd)*1e12
let ramp = v(idelay)
let hold = v(xstart.hold)
let settle = v(settle)
echo "settled operating point: ramp $&ramp V, hold $&hold V, settle $&settle V"
echo "leakage into the cell (fA): inn $&leak_inn, inp $&leak_inp, vcm $&leak_vcm; supply $&idd_settled pA"
.endc
.end

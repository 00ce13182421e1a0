startup restart after enable is low for 10 us
.include $ROOT/build/cells/startup.spice
.include $ROOT/build/cells/pseudores.spice

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_pin 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u 0 15u 0 15.01u {vdd})
Ren en_pin en 1k

* BIAS STAND-IN
* biasgen drops the delay current about 0.1 us after enable falls and brings it back 2 us after enable rises.
Vbias bias_on 0 dc 1 pwl(0 1 5.05u 1 5.15u 0 17u 0 17.1u 1)
Vdelay delay_supply 0 {vdd}
Bdelay delay_supply idelay I=0.2u*v(bias_on)*min(1, max(0, ({vdd}-v(idelay))/0.1))

* PSEUDO-RESISTORS
* Each chain, with its fast-settle switches, follows a 0.9 V output stand-in, and 1 uA sinks stand in for biasgen.
Vfollow follow 0 0.9
xresp vdd vss follow folp inn_node settle pseudores
xresn vdd vss follow foln inp_node settle pseudores
Isinkp folp 0 1u
Isinkn foln 0 1u
Cinn inn_node 0 5.8p
Cinp inp_node 0 5.8p
Vleak_inn inn_node inn 0
Vleak_inp inp_node inp 0

* VCM STAND-INS
Vdivider divider 0 0.9
Rdivider divider vcm_div 2Meg
Rfilter vcm_div vcm_node 60T
Cvcm vcm_node 0 5p
Vleak_vcm vcm_node vcm 0

* OUTPUTS OF AN OTA STUCK HIGH
Vpull pull 0 1.8
Rpullp pull outp 20k
Rpulln pull outn 20k
Coutp outp 0 13.7p
Coutn outn 0 13.7p

xstart vdd vss en idelay settle vcm_div vcm outp outn startup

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

* SETTLED BEFORE THE RESTART
op
let leak_inn = i(vleak_inn)*1e15
let leak_inp = i(vleak_inp)*1e15
let leak_vcm = i(vleak_vcm)*1e15
let idd_settled = -i(vdd)*1e12
let ramp = v(idelay)
let hold = v(xstart.hold)
let settle = v(settle)
echo "settled: ramp $&ramp V, hold $&hold V, settle $&settle V, supply $&idd_settled pA"
echo "leakage into the cell (fA): inn $&leak_inn, inp $&leak_inp, vcm $&leak_vcm"

save v(vdd) v(en) v(idelay) v(xstart.hold) v(settle) v(outp) v(outn) i(vdd)
tran 10n 60u 0 50n

* POWER-DOWN
let half = mean(v(vdd))/2
let t_fall = -1
let t_hold_on = -1
let t_settle_on = -1
let t_low = -1
let ramp_reset = -1
meas tran t_fall when v(en)=$&half fall=1
meas tran t_hold_on when v(xstart.hold)=$&half rise=1
meas tran t_settle_on when v(settle)=$&half rise=1
meas tran t_low when v(outp)=0.2 fall=1
meas tran ramp_reset find v(idelay) at=14.9u
let hold_ns = (t_hold_on - t_fall)*1e9
let settle_ns = (t_settle_on - t_fall)*1e9
let discharge_us = (t_low - t_fall)*1e6
let ramp_reset_mv = ramp_reset*1e3
echo "after enable falls: hold up in $&hold_ns ns, settle up in $&settle_ns ns, outputs below 0.2 V in $&discharge_us us"
echo "ramp $&ramp_reset_mv mV just before enable rises again"

* RESTART
let t_rise = -1
let t_early = -1
let t_late = -1
meas tran t_rise when v(en)=$&half rise=1
meas tran t_early when v(xstart.hold)=$&half fall=1 from=$&t_rise
meas tran t_late when v(settle)=$&half fall=1 from=$&t_rise
let early_us = (t_early - t_rise)*1e6
let late_us = (t_late - t_rise)*1e6
echo "restart: early tap $&early_us us, late tap $&late_us us after enable"

let hold_end = -1
let settle_end = -1
let idd_end = -1
let idd = -i(vdd)
meas tran hold_end find v(xstart.hold) at=59u
meas tran settle_end find v(settle) at=59u
meas tran idd_end avg idd from=50u to=60u
let idd_end_pa = idd_end*1e12
echo "end: hold $&hold_end V, settle $&settle_end V, supply $&idd_end_pa pA"
.endc
.end

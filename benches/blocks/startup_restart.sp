startup restarts: power-down, a slow trough and a held output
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

* OUTPUTS
* outn stays at the common mode. outp takes, in turn, a slow trough to 0.1 V (0.45 vdd to 0.35 vdd in 45 us,
* as a clipping tone of a few hundred hertz), then a step to 0.1 V in 0.2 us that is held for 1.2 ms (a pressure
* step). The pull-downs of startup act through 20 kohm.
Voutp outp_src 0 pwl(0 0.9 150u 0.9 350u 0.3 400u 0.3 410u 0.9 700u 0.9 900u 0.1 2m 0.1 2.01m 0.9
+ 2.2m 0.9 2.2002m 0.1 3.4m 0.1 3.401m 0.9)
Voutn outn_src 0 0.9
Rpullp outp_src outp 20k
Rpulln outn_src outn 20k
Coutp outp 0 13.7p
Coutn outn 0 13.7p

xstart vdd vss en en_int idelay settle vcm_div vcm outp outn vb_tail vb_cmtail startup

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

save v(vdd) v(en) v(en_int) v(idelay) v(xstart.hold) v(settle) v(outp) v(outn) i(vdd)
+ v(xstart.restart) v(xstart.stuck) v(xstart.armed) v(xstart.window) v(xstart.near)
+ v(xstart.low) v(xstart.rearm)
tran 20n 3.8m 0 50n
write startup_restart.raw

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

* RESTART FROM ENABLE
let t_rise = -1
let t_early = -1
let t_late = -1
meas tran t_rise when v(en)=$&half rise=1
meas tran t_early when v(xstart.hold)=$&half fall=1 from=$&t_rise
meas tran t_late when v(settle)=$&half fall=1 from=$&t_rise
let early_us = (t_early - t_rise)*1e6
let late_us = (t_late - t_rise)*1e6
echo "restart: early tap $&early_us us, late tap $&late_us us after enable"

* SUPERVISOR
* Restarts in each stretch, counted as rises of settle: none for the slow trough, one for the held output.
let first = -1
let second = -1
meas tran first when v(settle)=$&half rise=1 from=690u to=2.15m
meas tran second when v(settle)=$&half rise=2 from=690u to=2.15m
echo "slow trough: first restart at $&first s, second at $&second s (-1: none)"
let first = -1
let second = -1
meas tran first when v(settle)=$&half rise=1 from=2.15m to=3.8m
meas tran second when v(settle)=$&half rise=2 from=2.15m to=3.8m
let stuck_restart_us = (first - 2.2m)*1e6
echo "held output: first restart at $&first s, second at $&second s (-1: none)"
print stuck_restart_us

* WINDOW AND RESTART WIDTH
let t_near = -1
let t_open_end = -1
meas tran t_near when v(xstart.near)=$&half rise=1 from=690u
meas tran t_open_end when v(xstart.window)=$&half rise=1 from=690u
let window_us = (t_open_end - t_near)*1e6
print window_us
let t_set = -1
let t_clear = -1
meas tran t_set when v(xstart.restart)=$&half rise=1 from=2.15m
meas tran t_clear when v(xstart.restart)=$&half fall=1 from=2.15m
let restart_width_us = (t_clear - t_set)*1e6
print restart_width_us

let idd = -i(vdd)
let idd_quiet = -1
meas tran idd_quiet avg idd from=60u to=90u
let idd_quiet_na = idd_quiet*1e9
echo "supply current with the supervisor watching: $&idd_quiet_na nA"
.endc
.end

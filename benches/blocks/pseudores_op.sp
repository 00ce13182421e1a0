pseudores operating point, chain resistance and noise line
* The kit's pw2dn diode reads rs per um2 of area, which puts about 1e10 S on every well node
* and hides microamps of KCL error at a teraohm node. The altermod lines below set rs to 900,
* the kit's value in the units of its own area, before any analysis.

.param vout={0.5*vdd}
.csparam cf=2.5p ct=5.8p                      $ feedback and total input capacitance

* STIMULUS
vsupply vdd 0 {vdd}
vout out 0 {vout}
isink fol 0 1u                                $ biasgen follower sink
iprobe 0 in dc 0 ac 1
btemp celsius 0 v=temper

xpr vdd 0 out fol in 0 pseudores

.include $ROOT/build/cells/pseudores.spice

.control
altermod d.xpr.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xpr.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xpr.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900

* OPERATING POINT
op
let shift = v(out) - v(fol)
let offset_mv = 1e3 * (v(in) - v(fol))
let kt = 1.380649e-23 * (v(celsius) + 273.15)
print v(out) v(fol) v(in) shift offset_mv

* CHAIN RESISTANCE
* 1 uHz keeps the well capacitance of n1 and n2 out of the real part at ss_cold.
ac lin 1 1u 1u
let r_chain = real(v(in))
print r_chain

* NOISE LINE
let f_low = 1 / (2 * pi * r_chain * ct)
let side_v2 = op1.kt / cf * 2 / pi * (atan(20e3 / f_low) - atan(20 / f_low))
let noise_uv = 1e6 * sqrt(2 * side_v2)
print f_low noise_uv
.endc
.end

model block: pseudo-resistor admittance and noise current at the input, fast-settle switches open
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsupply vdd 0 {vdd}
vout out 0 {0.5 * vdd}
isink fol 0 1u
iprobe 0 in dc 0 ac 1
btemp celsius 0 v=temper
xpr vdd 0 out fol in 0 pseudores

.control
* kit fixes as in the channel's noise deck: well rs back to 900, chain on tnoimod 0
altermod d.xpr.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xpr.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xpr.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod m.xpr.xm1.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.xpr.xm2.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.xpr.xm3.msky130_fd_pr__nfet_01v8 tnoimod=0

op
let fol_v = v(fol)
let in_v = v(in)
let temp_c = v(celsius)
print fol_v in_v temp_c

* ADMITTANCE
ac dec 10 1 100k
let yre = real(1 / v(in))
let yim = imag(1 / v(in))
write pseudores_ac.raw yre yim

* NOISE CURRENT
noise v(in) iprobe dec 10 1 100k
setplot previous
write pseudores_noise.raw inoise_spectrum
.endc
.end

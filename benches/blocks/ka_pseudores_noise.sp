known answer: pseudo-resistor noise current against 4kT Re(Y)
.param vout={0.5*vdd}

* STIMULUS
vsupply vdd 0 {vdd}
vout out 0 {vout}
isink fol 0 1u                                $ biasgen follower sink
iprobe 0 in dc 0 ac 1                         $ noise input, so inoise is the short-circuit current
btemp celsius 0 v=temper

xpr vdd 0 out fol in 0 pseudores

* LONE WELL
* One pw2dn junction at the bias of n2, its anode held by a source, reads its own shot noise.
* Its current is read from the diode, because i(vwell) is lost in rounding against the rs conductance.
vwell well 0 0.36
xwell well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10.1 perim=15.7
hwell wellsense 0 vwell 1

.include $ROOT/build/cells/pseudores.spice

.control
* Pass 1 keeps the kit's models. Pass 2 sets the pw2dn rs to 900, the kit's 900e-12
* in the units of its own area. Pass 3 also puts the chain devices on the charge-based
* thermal noise model (tnoimod 0) in place of the kit's holistic one (tnoimod 1).
foreach pass 1 2 3
  echo
  echo "pass $pass"

  * OPERATING POINT
  op
  let kt = 1.380649e-23 * (v(celsius) + 273.15)
  let offset_mv = 1e3 * (v(in) - v(fol))
  let i_well = abs(@d.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn[id])
  print v(fol) offset_mv i_well
  set kt = "$&kt"
  set i_well = "$&i_well"

  * ADMITTANCE
  ac dec 1 1 1k
  let rey = real(1 / v(in))
  let thermal = 4 * $kt * rey
  set acplot = $curplot

  * NOISE
  noise v(in) iprobe dec 1 1 1k 1
  setplot previous                            $ spectra, not the integrated totals
  let sin = inoise_spectrum^2
  let ratio_db = 10 * log10(sin / {$acplot}.thermal)
  let wells = onoise_d.xpr.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn^2
  let wells = wells + onoise_d.xpr.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn^2
  let wells_share = wells / onoise_spectrum^2
  print {$acplot}.rey {$acplot}.thermal sin ratio_db wells_share

  * SHOT NOISE OF THE LONE WELL
  noise v(wellsense) iprobe dec 1 100 1k 1
  setplot previous
  let well_sin = onoise_spectrum^2
  let well_shot = 2 * 1.602176634e-19 * $i_well
  let well_ratio_db = 10 * log10(well_sin / well_shot)
  print well_sin well_shot well_ratio_db

  altermod d.xpr.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
  altermod d.xpr.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
  altermod d.xpr.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
  if $pass = 2
    altermod m.xpr.xm1.msky130_fd_pr__nfet_01v8 tnoimod=0
    altermod m.xpr.xm2.msky130_fd_pr__nfet_01v8 tnoimod=0
    altermod m.xpr.xm3.msky130_fd_pr__nfet_01v8 tnoimod=0
  end
end
.endc
.end

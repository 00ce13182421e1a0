model block: closed loop without the start-up block, a tone stepped up period by period to clipping
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param stim_scale=1.414 stim_hz=1k cf_w=35.25 cf_l=35.25 cwire_in=15f vin_dc=0.4

vdd vdd 0 {vdd}
iiref vdd iref 2u
ven en 0 {vdd}
vdelay idelay 0 {0.5 * vdd}
* 1e9 H from vcm to its divider sets vcm in DC, where it otherwise hangs on its teraohm filter alone, and
* leaves the filter as it is in band.
lvcm vcm vcm_div 1e9
xbias vdd 0 iref en vcm_div vcm idelay vovf folp foln vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ biasgen
xcore vdd 0 inp inn outp outn vcm vcmfb vcmfb vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ core

* FEEDBACK AND MATCHING
* The fast-settle switches are closed for a first operating point and opened before every analysis.
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l} MF=1 m=1
xcfn inp outn sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l} MF=1 m=1
xresp vdd 0 outp folp inn settle pseudores
xresn vdd 0 outn foln inp settle pseudores
vsettle settle 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xtrim vdd 0 inn trim4 trim3 trim2 trim1 trim0 trim
cwireinp inp 0 {cwire_in}
cwireinn inn 0 {cwire_in}

* SENSOR AND SAR CAPACITORS
* One period at each output level (V rms at the nominal gain), stepped at the zero crossings. stim_scale
* turns a level into the stimulus peak.
vlevel level 0 pwl(0 {0.25 * stim_scale} 0.999m {0.25 * stim_scale} 1m {0.4 * stim_scale}
+ 1.999m {0.4 * stim_scale} 2m {0.45 * stim_scale} 2.999m {0.45 * stim_scale} 3m {0.5 * stim_scale}
+ 3.999m {0.5 * stim_scale} 4m {0.525 * stim_scale} 4.999m {0.525 * stim_scale} 5m {0.55 * stim_scale}
+ 5.999m {0.55 * stim_scale} 6m {0.575 * stim_scale} 6.999m {0.575 * stim_scale} 7m {0.6 * stim_scale}
+ 7.999m {0.6 * stim_scale} 8m {0.65 * stim_scale} 8.999m {0.65 * stim_scale} 9m {0.7 * stim_scale}
+ 9.999m {0.7 * stim_scale} 10m {0.75 * stim_scale} 10.999m {0.75 * stim_scale} 11m {0.8 * stim_scale}
+ 11.999m {0.8 * stim_scale} 12m {0.85 * stim_scale} 12.999m {0.85 * stim_scale} 13m {0.9 * stim_scale}
+ 13.999m {0.9 * stim_scale} 14m {0.95 * stim_scale} 14.999m {0.95 * stim_scale} 15m {1.0 * stim_scale}
+ 15.999m {1.0 * stim_scale} 16m {1.1 * stim_scale} 16.999m {1.1 * stim_scale} 17m {1.2 * stim_scale}
+ 17.999m {1.2 * stim_scale})
bstim tone 0 v=v(level) * sin(2 * pi * {stim_hz} * time)
vstim stim tone dc 0 ac 1
cmain stim inp 2.5p
cpar inp 0 0.83p
xsarp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xsarn outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* OPERATING POINT
* 1e7 H from each output to 0.5 vdd holds the working state at DC and carries under 50 pA over the period
* (a shunt of 63 Gohm at 1 kHz against the SAR capacitor's 160 Mohm). With 1e9 H, L/h at the first 10 ns
* step dwarfed every conductance of the deck, and at ss_cold the first step failed or threw both outputs
* to vdd.
vtie tie 0 {0.5 * vdd}
ltiep outp tie 1e7
ltien outn tie 1e7
.nodeset v(vcm)={0.5 * vdd} v(inp)={vin_dc} v(inn)={vin_dc} v(folp)={vin_dc} v(foln)={vin_dc}
+ v(xresp.n1)={vin_dc} v(xresp.n2)={vin_dc} v(xresn.n1)={vin_dc} v(xresn.n2)={vin_dc}

.control
altermod d.xresp.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresp.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresp.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresp.xd4.dsky130_fd_pr__model__parasitic__diode_ps2dn rs=900
altermod d.xresn.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.xresn.xd4.dsky130_fd_pr__model__parasitic__diode_ps2dn rs=900
* OPERATING POINT
* From the switches closed, then open, so that each solution starts from the last one.
op
alter vsettle dc=0
op
let in_offset_mv = 1e3 * max(abs(v(inp) - v(foln)), abs(v(inn) - v(folp)))
print in_offset_mv

* GAIN AT 1 KHZ
ac lin 1 1k 1k
let loop_gain_db = db(v(outp) - v(outn))
print loop_gain_db

* SWEEP
save v(outp) v(outn) v(stim) v(inp) v(inn)
tran 1u 18m 0 1u
let loop_in_cm = (v(inp) + v(inn)) / 2
meas tran in_cm_start find loop_in_cm at=0
write loop.raw v(outp) v(outn) v(stim)
.endc
.end

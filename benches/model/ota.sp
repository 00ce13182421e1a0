model block: OTA core with its bias, differential DC feedback only, gain, output resistance, noise, k = 0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vin_dc=0.4 cload=3.5p kmode=1

vdd vdd 0 dc {vdd} ac 0
iiref vdd iref 2u
ven en 0 {vdd}
vdelay idelay 0 {0.5 * vdd}
vfolp folp 0 {vin_dc}
vfoln foln 0 {vin_dc}
* 1e9 H from vcm to its divider sets vcm in DC, where it otherwise hangs on its teraohm filter alone, and
* leaves the filter as it is in band.
lvcm vcm vcm_div 1e9
xbias vdd 0 iref en vcm_div vcm idelay vovf folp foln vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ biasgen
xcore vdd 0 inp inn outp outn vcm vcmfb steer vovf vb_tail vb_pload vb_pcas vb_ncas bleedgate vb_cmtail
+ core

* BLEED SWITCH
* kmode=0 turns the fixed and the steered bleed off
bbleed bleedgate 0 v={kmode} * v(vb_bleed)
bsteer steer 0 v={kmode} * v(vcmfb)

* OPERATING POINT
* 1e9 H from each output to 0.5 vdd holds the working state at DC, where the OTA also has a state with both
* outputs at vdd, and is open from 1 Hz up. The ties carry the common-mode error of the plain run.
vtie tie 0 {0.5 * vdd}
vtiep outp tiep 0
vtien outn tien 0
ltiep tiep tie 1e9
ltien tien tie 1e9

* DIFFERENTIAL DC FEEDBACK
* Each input follows the opposite output at DC through 1 Mohm into 1 F, so the loop is closed for the
* operating point and open from a few microhertz up.
bfbp fbp 0 v=v(outn) - ({0.5 * vdd - vin_dc})
bfbn fbn 0 v=v(outp) - ({0.5 * vdd - vin_dc})
rfbp fbp biasp 1meg noisy=0
rfbn fbn biasn 1meg noisy=0
cfbp biasp 0 1
cfbn biasn 0 1
vsigp inp biasp dc 0 ac 0.5
vsign inn biasn dc 0 ac 0.5 180

* LOADS
* the SAR capacitor and the feedback network seen from each output
cloadp outp 0 {cload}
cloadn outn 0 {cload}
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0
bcm cmout 0 v=(v(outp) + v(outn)) / 2

.control
* OPERATING POINT AND BRANCH CURRENTS
op
.include ota_devices.spice
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let in_cm = (v(inp) + v(inn)) / 2
* k is taken against what reaches the fold node, the pair's current and the overflow half's together.
let k = (i_bleed + i_steer) / (i_pair + i_overflow)
let tie_current = abs(i(vtiep)) + abs(i(vtien))
print out_cm out_dm in_cm i_pair i_fold i_bleed i_steer k tie_current
let plain_scale = 1 / (1 - k)
set plain_scale = "$&plain_scale"

* GAIN AND INPUT CAPACITANCE
* The fold nodes follow the gates up to the fold pole, which multiplies the pair's gate-drain capacitance. The
* closed loop holds them still in band, so the model takes Cx at 1 GHz, where they no longer follow.
ac dec 20 1 10g
let a_dm = (v(outp) - v(outn)) / (v(inp) - v(inn))
let cin_p = -imag(i(vsigp) / v(inp)) / (2 * pi * frequency)
let cin_n = -imag(i(vsign) / v(inn)) / (2 * pi * frequency)
write ota_gain.raw a_dm cin_p cin_n

* COMMON-MODE INPUT CAPACITANCE
* The tail follows a common-mode input, so the pair's gate-source capacitance is bootstrapped.
alter vsign acphase=0
ac lin 1 1k 1k
let cxcm_p_pf = -1e12 * imag(i(vsigp) / v(inp)) / (2 * pi * 1k)
let cxcm_n_pf = -1e12 * imag(i(vsign) / v(inn)) / (2 * pi * 1k)
print cxcm_p_pf cxcm_n_pf
alter vsign acphase=180

* OUTPUT RESISTANCE
alter vsigp acmag=0
alter vsign acmag=0
alter itestp acmag=0.5
alter itestn acmag=0.5
alter itestn acphase=180
ac lin 1 1 1
let r_out = real(v(outp) - v(outn))
print r_out
alter itestp acmag=0
alter itestn acmag=0

* SUPPLY TO OUTPUT COMMON MODE
alter vdd acmag=1
ac lin 1 217 217
let cm_supply = abs((v(outp) + v(outn)) / 2)
print cm_supply
alter vdd acmag=0
alter vsigp acmag=0.5
alter vsign acmag=0.5

* NOISE
noise v(outp, outn) vsigp dec 20 10 100k 1
setplot previous
write ota_noise.raw all

* COMMON-MODE NOISE
noise v(cmout) vsigp dec 20 10 100k
setplot previous
write ota_cm_noise.raw frequency onoise_spectrum

* PLAIN FOLDED CASCODE
alterparam kmode=0
reset
.include ota_plain.spice
op
.include ota_devices.spice
print fold_m
let out_cm0 = (v(outp) + v(outn)) / 2
let out_dm0 = v(outp) - v(outn)
let pair0 = i_pair
let fold0 = i_fold
let bleed0 = i_bleed
let steer0 = i_steer
let tie_current0 = abs(i(vtiep)) + abs(i(vtien))
print out_cm0 out_dm0 pair0 fold0 bleed0 steer0 tie_current0
ac lin 1 1 1
let a_dm0 = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
print a_dm0
alter vsigp acmag=0
alter vsign acmag=0
alter itestp acmag=0.5
alter itestn acmag=0.5
alter itestn acphase=180
ac lin 1 1 1
let r_out0 = real(v(outp) - v(outn))
print r_out0
.endc
.end

* Visel-front channel: core and frame, with Cf and the estimated wire loads

.subckt visel vdd vss sensor outp outn iref en trim4 trim3 trim2 trim1 trim0
xcore vdd vss sensor inn outp outn vcm vcmfb vcmfb vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
+ core
xframe vdd vss sensor inn outp outn vcm vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail iref en
+ trim4 trim3 trim2 trim1 trim0 frame
.ends visel

* The frame holds everything around the core, so a loop-gain bench can open the loop at the OTA inputs.
.subckt frame vdd vss inp inn outp outn vcm vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail iref en
+ trim4 trim3 trim2 trim1 trim0

* FEEDBACK
* Top plates on the inputs. 2.506 pF lands the tt gain near -0.02 dB with the parasitics counted.
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 W=35.25 L=35.25 MF=1 m=1
xcfn inp outn sky130_fd_pr__cap_mim_m3_1 W=35.25 L=35.25 MF=1 m=1
xresp vdd vss outp folp inn settle pseudores
xresn vdd vss outn foln inp settle pseudores

* MATCHING CAPACITOR
xtrim vdd vss inn trim4 trim3 trim2 trim1 trim0 trim

* BIAS AND START-UP
* biasgen takes the clean enable that the start-up block's Schmitt trigger makes, never the pin itself.
xbias vdd vss iref en_int vcm_div vcm idelay vovf folp foln vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail biasgen
xstart vdd vss en en_int idelay settle vcm_div vcm outp outn vb_tail vb_cmtail startup

* WIRE LOADS
cwireinp inp vss 15f
cwireinn inn vss 15f
cwirefolp folp vss 5f
cwirefoln foln vss 5f
cwirevcm vcm vss 10f
cwireoutp outp vss 30f
cwireoutn outn vss 30f
.ends frame

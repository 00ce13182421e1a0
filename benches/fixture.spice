* Bench fixture: sensor model, pin drivers, SAR load. A deck includes it first and then overrides these defaults.
.param stim_ac=0 stim_peak=0 stim_hz=1k stim_delay=0
.param event_step=0 burst_peak=0 t_event=1 burst_length=0 ramp_peak=0 ramp_length=1
.param iref=2u en_start=0 t_disable=1u t_enable=10u en_edge=10n
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param t_sar=0 sar_track=1

* SENSOR MODEL
vstim stim stimevent dc 0 ac {stim_ac} sin(0 {stim_peak} {stim_hz} {stim_delay})
cmain stim sensor 2.5p
cpar sensor 0 0.83p

* EVENTS
* In series with the tone: a pressure step of event_step with a 1 us edge at t_event, a burst that adds
* burst_peak of the same tone, in phase, for burst_length from t_event, and a ramp that adds the same tone
* growing from 0 to ramp_peak over ramp_length from t_event. All are off by default.
bevent stimevent 0 v = {event_step} * min(max((time - {t_event}) / 1u, 0), 1)
+ + (time >= {t_event} && time < {t_event + burst_length} ? {burst_peak} * sin(2 * pi * {stim_hz} * (time - {stim_delay})) : 0)
+ + (time >= {t_event} && time < {t_event + ramp_length} ? {ramp_peak} * (time - {t_event}) / {ramp_length} * sin(2 * pi * {stim_hz} * (time - {stim_delay})) : 0)

* REFERENCE CURRENT
* A 2 uA source with 100 Mohm and 1 pF of its own, pushing into the pin.
iiref vdd irefsrc {iref}
rirefout vdd irefsrc 100meg
cirefout irefsrc 0 1p
rirefpin irefsrc iref 1k

* ENABLE AND TRIM PINS
* enable starts at en_start, falls at t_disable and rises at t_enable
ven ensrc 0 pwl(0 {en_start} {t_disable} {en_start} {t_disable + en_edge} 0 {t_enable} 0 {t_enable + en_edge} {vdd})
ren ensrc en 1k
cen en 0 100f
* The trim register's outputs follow the supply, as the microcontroller's do.
etrim4 trim4src 0 vdd 0 {trim4}
etrim3 trim3src 0 vdd 0 {trim3}
etrim2 trim2src 0 vdd 0 {trim2}
etrim1 trim1src 0 vdd 0 {trim1}
etrim0 trim0src 0 vdd 0 {trim0}
rtrim4 trim4src trim4 1k
rtrim3 trim3src trim3 1k
rtrim2 trim2src trim2 1k
rtrim1 trim1src trim1 1k
rtrim0 trim0src trim0 1k

* SAR LOAD
* Each side: kit transmission gate into a 2 pF MIM, reset to the SAR common mode during hold.
vsarcm sarcmsrc 0 {vdd / 2}
rsarcm sarcmsrc sarcm 200
xsarp outp csarp track trackb reset sarcm vdd 0 sar_side
xsarn outn csarn track trackb reset sarcm vdd 0 sar_side
rtrack tracksrc track 100
rtrackb trackbsrc trackb 100
rreset resetsrc reset 100

.subckt sar_side out csar track trackb reset sarcm vdd vss
xswitchn out track csar vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xswitchp out trackb csar vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xsample csar vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xreset csar reset sarcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

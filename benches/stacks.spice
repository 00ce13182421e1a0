* Bench-side copies of the stack devices. Each copy takes its terminal voltages from the channel's nets through
* B sources and loads nothing, so it reads the vdsat of the device it copies. Device probes inside the core would
* not survive extraction, where devices are renumbered. Sizes must follow cells/ota.sch, cells/cmfb.sch and
* cells/biasgen.sch. The core's inner nets carry the extraction's names (xota_tail for xota/tail), because every
* bench simulates the extracted core, so these lines do not run with --schematic.
.subckt stack_nfet d g s b W=1 L=1 nf=1
bd nd 0 v=v(d)
bg ng 0 v=v(g)
bs ns 0 v=v(s)
bb nb 0 v=v(b)
xm nd ng ns nb sky130_fd_pr__nfet_01v8 W={W} L={L} nf={nf}
+ ad={int((nf+1)/2)*W/nf*0.29} as={int((nf+2)/2)*W/nf*0.29}
+ pd={2*int((nf+1)/2)*(W/nf+0.29)} ps={2*int((nf+2)/2)*(W/nf+0.29)} nrd={0.29/W} nrs={0.29/W}
.ends

.subckt stack_pfet d g s b W=1 L=1 nf=1
bd nd 0 v=v(d)
bg ng 0 v=v(g)
bs ns 0 v=v(s)
bb nb 0 v=v(b)
xm nd ng ns nb sky130_fd_pr__pfet_01v8 W={W} L={L} nf={nf}
+ ad={int((nf+1)/2)*W/nf*0.29} as={int((nf+2)/2)*W/nf*0.29}
+ pd={2*int((nf+1)/2)*(W/nf+0.29)} ps={2*int((nf+2)/2)*(W/nf+0.29)} nrd={0.29/W} nrs={0.29/W}
.ends

* OTA TAIL AND PAIR
xstack_tail xdut.xcore.xota_tail xdut.vb_tail vdd vdd stack_pfet W=250 L=2 nf=50
xstack_pairp xdut.xcore.xota_foldp sensor xdut.xcore.xota_tail xdut.xcore.xota_tail stack_pfet W=500 L=1 nf=50
xstack_pairn xdut.xcore.xota_foldn xdut.inn xdut.xcore.xota_tail xdut.xcore.xota_tail stack_pfet W=500 L=1 nf=50

* OUTPUT BOTTOM
xstack_mirp xdut.xcore.xota_mirp xdut.xcore.xota_foldp xdut.xcore.xota_smirp 0 stack_nfet W=20 L=2 nf=4
xstack_mirn xdut.xcore.xota_mirn xdut.xcore.xota_foldn xdut.xcore.xota_smirn 0 stack_nfet W=20 L=2 nf=4
xstack_ncasp outp xdut.vb_ncas xdut.xcore.xota_mirp 0 stack_nfet W=20 L=1 nf=2
xstack_ncasn outn xdut.vb_ncas xdut.xcore.xota_mirn 0 stack_nfet W=20 L=1 nf=2

* OUTPUT TOP
xstack_loadp xdut.xcore.xota_loadp xdut.vb_pload xdut.xcore.xota_sloadp vdd stack_pfet W=40 L=2 nf=4
xstack_loadn xdut.xcore.xota_loadn xdut.vb_pload xdut.xcore.xota_sloadn vdd stack_pfet W=40 L=2 nf=4
xstack_pcasp outp xdut.vb_pcas xdut.xcore.xota_loadp xdut.xcore.xota_loadp stack_pfet W=40 L=1 nf=4
xstack_pcasn outn xdut.vb_pcas xdut.xcore.xota_loadn xdut.xcore.xota_loadn stack_pfet W=40 L=1 nf=4

* CMFB TAIL AND FOLLOWER SINKS
xstack_cmtail xdut.xcore.xcmfb_cmtail xdut.vb_cmtail 0 0 stack_nfet W=20 L=4 nf=10
xstack_sinkp xdut.xframe.folp xdut.xframe.xbias.vb_sink 0 0 stack_nfet W=16 L=4 nf=4
xstack_sinkn xdut.xframe.foln xdut.xframe.xbias.vb_sink 0 0 stack_nfet W=16 L=4 nf=4

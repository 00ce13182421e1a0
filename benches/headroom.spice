* Saturation margin |vds| - |vdsat| of each stack in V, as vectors over the current plot. vds comes from the
* channel's nets and vdsat from the copies in stacks.spice. In a transient the deck must save the vectors listed
* in headroom_save.spice first.
set stacks = ( tail pairp pairn mirp mirn ncasp ncasn loadp loadn pcasp pcasn cmtail sinkp sinkn )
let margin_tail = v(vdd) - v(xdut.xcore.xota.tail) - abs(@m.xstack_tail.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pairp = v(xdut.xcore.xota.tail) - v(xdut.xcore.xota.foldp) - abs(@m.xstack_pairp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pairn = v(xdut.xcore.xota.tail) - v(xdut.xcore.xota.foldn) - abs(@m.xstack_pairn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirp = v(xdut.xcore.xota.mirp) - v(xdut.xcore.xota.smirp) - @m.xstack_mirp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mirn = v(xdut.xcore.xota.mirn) - v(xdut.xcore.xota.smirn) - @m.xstack_mirn.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_ncasp = v(outp) - v(xdut.xcore.xota.mirp) - @m.xstack_ncasp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_ncasn = v(outn) - v(xdut.xcore.xota.mirn) - @m.xstack_ncasn.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_loadp = v(xdut.xcore.xota.sloadp) - v(xdut.xcore.xota.loadp) - abs(@m.xstack_loadp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_loadn = v(xdut.xcore.xota.sloadn) - v(xdut.xcore.xota.loadn) - abs(@m.xstack_loadn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcasp = v(xdut.xcore.xota.loadp) - v(outp) - abs(@m.xstack_pcasp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcasn = v(xdut.xcore.xota.loadn) - v(outn) - abs(@m.xstack_pcasn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cmtail = v(xdut.xcore.xcmfb.cmtail) - @m.xstack_cmtail.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sinkp = v(xdut.xframe.folp) - @m.xstack_sinkp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sinkn = v(xdut.xframe.foln) - @m.xstack_sinkn.xm.msky130_fd_pr__nfet_01v8[vdsat]

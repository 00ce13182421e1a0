* Saturation margin |vds| - |vdsat| of each stack in V, as vectors over the current plot. vds comes from the
* channel's nets and vdsat from the copies in stacks.spice. In a transient the deck must save the vectors listed
* in headroom_save.spice first.
set stacks = ( tail pairp pairn mirp mirn ncasp ncasn loadp loadn pcasp pcasn cmtail sinkp sinkn )
let margin_tail = v(vdd) - v(xdut.xcore.xota_tail) - abs(@m.xstack_tail.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pairp = v(xdut.xcore.xota_tail) - v(xdut.xcore.xota_foldp) - abs(@m.xstack_pairp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pairn = v(xdut.xcore.xota_tail) - v(xdut.xcore.xota_foldn) - abs(@m.xstack_pairn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirp = v(xdut.xcore.xota_mirp) - v(xdut.xcore.xota_smirp) - @m.xstack_mirp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mirn = v(xdut.xcore.xota_mirn) - v(xdut.xcore.xota_smirn) - @m.xstack_mirn.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_ncasp = v(outp) - v(xdut.xcore.xota_mirp) - @m.xstack_ncasp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_ncasn = v(outn) - v(xdut.xcore.xota_mirn) - @m.xstack_ncasn.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_loadp = v(xdut.xcore.xota_sloadp) - v(xdut.xcore.xota_loadp) - abs(@m.xstack_loadp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_loadn = v(xdut.xcore.xota_sloadn) - v(xdut.xcore.xota_loadn) - abs(@m.xstack_loadn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcasp = v(xdut.xcore.xota_loadp) - v(outp) - abs(@m.xstack_pcasp.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcasn = v(xdut.xcore.xota_loadn) - v(outn) - abs(@m.xstack_pcasn.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cmtail = v(xdut.xcore.xcmfb_cmtail) - @m.xstack_cmtail.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sinkp = v(xdut.xframe.folp) - @m.xstack_sinkp.xm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sinkn = v(xdut.xframe.foln) - @m.xstack_sinkn.xm.msky130_fd_pr__nfet_01v8[vdsat]

* Vectors that headroom.spice reads after a transient
save v(vdd) v(outp) v(outn) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.foldp) v(xdut.xcore.xota.foldn)
save v(xdut.xcore.xota.mirp) v(xdut.xcore.xota.mirn) v(xdut.xcore.xota.smirp) v(xdut.xcore.xota.smirn)
save v(xdut.xcore.xota.loadp) v(xdut.xcore.xota.loadn) v(xdut.xcore.xota.sloadp) v(xdut.xcore.xota.sloadn)
save v(xdut.xcore.xcmfb.cmtail) v(xdut.xframe.folp) v(xdut.xframe.foln)
foreach device tail pairp pairn loadp loadn pcasp pcasn
  save @m.xstack_{$device}.xm.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device mirp mirn ncasp ncasn cmtail sinkp sinkn
  save @m.xstack_{$device}.xm.msky130_fd_pr__nfet_01v8[vdsat]
end

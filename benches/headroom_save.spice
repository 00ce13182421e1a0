* Vectors that headroom.spice reads after a transient
save v(vdd) v(outp) v(outn) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_foldp) v(xdut.xcore.xota_foldn)
save v(xdut.xcore.xota_mirp) v(xdut.xcore.xota_mirn) v(xdut.xcore.xota_smirp) v(xdut.xcore.xota_smirn)
save v(xdut.xcore.xota_loadp) v(xdut.xcore.xota_loadn) v(xdut.xcore.xota_sloadp) v(xdut.xcore.xota_sloadn)
save v(xdut.xcore.xcmfb_cmtail) v(xdut.xframe.folp) v(xdut.xframe.foln)
foreach device tail pairp pairn loadp loadn pcasp pcasn
  save @m.xstack_{$device}.xm.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach device mirp mirn ncasp ncasn cmtail sinkp sinkn
  save @m.xstack_{$device}.xm.msky130_fd_pr__nfet_01v8[vdsat]
end

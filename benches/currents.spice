* Branch currents of one OTA side, read after an operating point
let i_pair_ua = abs(@m.xdut.xcore.xota.xminp.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_bleed_ua = (abs(@m.xdut.xcore.xota.xmbleedp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xota.xmsteerp.msky130_fd_pr__nfet_01v8[id])) * 1e6
let i_fold_ua = abs(@m.xdut.xcore.xota.xmfoldp.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_mirror_ua = abs(@m.xdut.xcore.xota.xmmirp.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_load_ua = abs(@m.xdut.xcore.xota.xmloadp.msky130_fd_pr__pfet_01v8[id]) * 1e6
let k_bleed = i_bleed_ua / i_pair_ua
print i_pair_ua i_bleed_ua i_fold_ua i_mirror_ua i_load_ua k_bleed

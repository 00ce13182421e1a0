* Small core in the form of the extracted one, with one device of each role, for the model's device roles
.subckt core vdd vss inp inn outp outn vcm vcmfb steer vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
X0 xota_tail inp xota_foldp xota_tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 xota_foldn inn xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X2 xota_sfoldp xota_foldp xota_foldp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2
X3 xota_smirp xota_foldp xota_mirp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2
X4 outp vb_ncas xota_mirp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X5 xota_loadp vb_pcas outp xota_loadp sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 xota_sloadp vb_pload xota_loadp vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X7 xota_foldp vb_bleed xota_sbleedp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
X8 xota_ssteerp steer xota_foldp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
X9 xota_tail vb_tail vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X10 xota_tail xota_tail xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=1
X11 xota_sfoldp vss vss sky130_fd_pr__res_high_po w=1 l=75.7
X12 vss xota_sbleedp vss sky130_fd_pr__res_high_po w=1 l=122.7
X13 net_1 outp vss sky130_fd_pr__res_high_po_0p35 l=401
X14 xcmfb_cmtail xcmfb_cms xcmfb_cma vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X15 outp vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X16 xota_detmid xota_foldp xota_detout vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X17 xota_tail vovf xota_foldp xota_tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
Cw0 inn inp 6.9e-15
.ends

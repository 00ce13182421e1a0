v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 800 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 600 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -520 0 1 {name=p3 lab=outp}
C {iopin.sym} 500 -520 0 1 {name=p4 lab=outn}
C {iopin.sym} 1120 400 0 0 {name=p5 lab=vcm}
C {iopin.sym} 1440 -200 0 0 {name=p6 lab=vcmfb}
C {iopin.sym} 960 570 0 1 {name=p7 lab=vb_cmtail}
N 800 -600 1440 -600 {lab=vdd}
N -100 600 1440 600 {lab=vss}

T {SENSE} -100 -660 0 0 0.3 0.3 {}
T {4.4 Mohm in 11 units} -260 -100 0 0 0.2 0.2 {}
N 0 -520 0 -470 {lab=outp}
N 0 -520 200 -520 {lab=outp}
N 200 -520 200 -30 {lab=outp}
C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=RSENSEP1 W=0.35 L=401}
N 0 -410 0 -390 {lab=sensep1}
C {lab_wire.sym} 0 -400 0 0 {name=l1 lab=sensep1}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=RSENSEP2 W=0.35 L=401}
N 0 -330 0 -310 {lab=sensep2}
C {lab_wire.sym} 0 -320 0 0 {name=l2 lab=sensep2}
C {sky130_fd_pr/res_high_po.sym} 0 -280 0 0 {name=RSENSEP3 W=0.35 L=401}
N 0 -250 0 -230 {lab=sensep3}
C {lab_wire.sym} 0 -240 0 0 {name=l3 lab=sensep3}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RSENSEP4 W=0.35 L=401}
N 0 -170 0 -150 {lab=sensep4}
C {lab_wire.sym} 0 -160 0 0 {name=l4 lab=sensep4}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=RSENSEP5 W=0.35 L=401}
N 0 -90 0 -70 {lab=sensep5}
C {lab_wire.sym} 0 -80 0 0 {name=l5 lab=sensep5}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=RSENSEP6 W=0.35 L=401}
N 0 -10 0 10 {lab=sensep6}
C {lab_wire.sym} 0 0 0 0 {name=l6 lab=sensep6}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=RSENSEP7 W=0.35 L=401}
N 0 70 0 90 {lab=sensep7}
C {lab_wire.sym} 0 80 0 0 {name=l7 lab=sensep7}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=RSENSEP8 W=0.35 L=401}
N 0 150 0 170 {lab=sensep8}
C {lab_wire.sym} 0 160 0 0 {name=l8 lab=sensep8}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RSENSEP9 W=0.35 L=401}
N 0 230 0 250 {lab=sensep9}
C {lab_wire.sym} 0 240 0 0 {name=l9 lab=sensep9}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=RSENSEP10 W=0.35 L=401}
N 0 310 0 330 {lab=sensep10}
C {lab_wire.sym} 0 320 0 0 {name=l10 lab=sensep10}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RSENSEP11 W=0.35 L=401}
N 0 390 0 440 {lab=cms}
N -20 -440 -20 360 {lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 2 0 {name=CSENSEP W=22 L=22}
T {bypass, 1 pF,
bottom plate on output} 215 -10 0 0 0.2 0.2 {}
N 200 30 200 440 {lab=cms}

T {4.4 Mohm in 11 units} 300 -100 0 0 0.2 0.2 {}
N 500 -520 500 -470 {lab=outn}
N 500 -520 700 -520 {lab=outn}
N 700 -520 700 -30 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 500 -440 0 0 {name=RSENSEN1 W=0.35 L=401}
N 500 -410 500 -390 {lab=sensen1}
C {lab_wire.sym} 500 -400 0 0 {name=l12 lab=sensen1}
C {sky130_fd_pr/res_high_po.sym} 500 -360 0 0 {name=RSENSEN2 W=0.35 L=401}
N 500 -330 500 -310 {lab=sensen2}
C {lab_wire.sym} 500 -320 0 0 {name=l13 lab=sensen2}
C {sky130_fd_pr/res_high_po.sym} 500 -280 0 0 {name=RSENSEN3 W=0.35 L=401}
N 500 -250 500 -230 {lab=sensen3}
C {lab_wire.sym} 500 -240 0 0 {name=l14 lab=sensen3}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=RSENSEN4 W=0.35 L=401}
N 500 -170 500 -150 {lab=sensen4}
C {lab_wire.sym} 500 -160 0 0 {name=l15 lab=sensen4}
C {sky130_fd_pr/res_high_po.sym} 500 -120 0 0 {name=RSENSEN5 W=0.35 L=401}
N 500 -90 500 -70 {lab=sensen5}
C {lab_wire.sym} 500 -80 0 0 {name=l16 lab=sensen5}
C {sky130_fd_pr/res_high_po.sym} 500 -40 0 0 {name=RSENSEN6 W=0.35 L=401}
N 500 -10 500 10 {lab=sensen6}
C {lab_wire.sym} 500 0 0 0 {name=l17 lab=sensen6}
C {sky130_fd_pr/res_high_po.sym} 500 40 0 0 {name=RSENSEN7 W=0.35 L=401}
N 500 70 500 90 {lab=sensen7}
C {lab_wire.sym} 500 80 0 0 {name=l18 lab=sensen7}
C {sky130_fd_pr/res_high_po.sym} 500 120 0 0 {name=RSENSEN8 W=0.35 L=401}
N 500 150 500 170 {lab=sensen8}
C {lab_wire.sym} 500 160 0 0 {name=l19 lab=sensen8}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RSENSEN9 W=0.35 L=401}
N 500 230 500 250 {lab=sensen9}
C {lab_wire.sym} 500 240 0 0 {name=l20 lab=sensen9}
C {sky130_fd_pr/res_high_po.sym} 500 280 0 0 {name=RSENSEN10 W=0.35 L=401}
N 500 310 500 330 {lab=sensen10}
C {lab_wire.sym} 500 320 0 0 {name=l21 lab=sensen10}
C {sky130_fd_pr/res_high_po.sym} 500 360 0 0 {name=RSENSEN11 W=0.35 L=401}
N 500 390 500 440 {lab=cms}
N 480 -440 480 360 {lab=vss}
C {lab_pin.sym} 480 -440 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 2 0 {name=CSENSEN W=22 L=22}
T {bypass, 1 pF,
bottom plate on output} 715 -10 0 0 0.2 0.2 {}
N 700 30 700 440 {lab=cms}

N 0 440 200 440 {lab=cms}
N 200 440 500 440 {lab=cms}
C {lab_wire.sym} 300 440 0 0 {name=l23 lab=cms}
N 500 440 700 440 {lab=cms}
N 700 440 760 440 {lab=cms}
N 760 440 760 400 {lab=cms}
N 760 400 880 400 {lab=cms}

T {PAIR AND MIRROR} 800 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -570 0 0 {name=MCPA W=40 L=1 nf=4}
T {wide, low vsg for pair headroom} 600 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -570 0 1 {name=l24 lab=vdd}
N 880 -570 880 -540 {lab=cma}
N 880 -540 920 -540 {lab=cma}
N 920 -540 920 370 {lab=cma}
C {lab_wire.sym} 920 0 0 0 {name=l25 lab=cma}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MCMA W=40 L=1 nf=4}
T {weak inversion, 2.5 uA} 740 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 400 0 1 {name=l26 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -570 0 1 {name=MCPB W=40 L=1 nf=4}
T {wide, low vsg
for pair headroom} 1130 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -570 0 0 {name=l27 lab=vdd}
N 1120 -570 1120 -540 {lab=cmb}
N 1120 -540 1080 -540 {lab=cmb}
N 1080 -540 1080 370 {lab=cmb}
C {lab_wire.sym} 1080 0 0 0 {name=l28 lab=cmb}
N 1120 -570 1280 -570 {lab=cmb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 1 {name=MCMB W=40 L=1 nf=4}
T {weak inversion, 2.5 uA} 1130 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 400 0 0 {name=l29 lab=vss}

N 920 430 1000 430 {lab=cmtail}
N 1000 430 1080 430 {lab=cmtail}
C {lab_wire.sym} 960 430 0 0 {name=l30 lab=cmtail}
N 1000 430 1000 540 {lab=cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 980 570 0 0 {name=MCMTAIL W=20 L=4 nf=10}
T {5 uA, reference fingers} 1100 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 570 0 1 {name=l31 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -570 0 0 {name=MCPC W=80 L=1 nf=8}
T {2x mirror, 5 uA} 1420 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -570 0 1 {name=l32 lab=vdd}
N 1320 -540 1320 270 {lab=vcmfb}
N 1320 -200 1440 -200 {lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MCMD W=5 L=4 nf=1}
T {half of one steered bleed} 1440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 300 0 1 {name=l33 lab=vss}
N 1280 300 1280 270 {lab=vcmfb}
N 1280 270 1320 270 {lab=vcmfb}
N 1320 330 1320 370 {lab=scmd}
C {lab_wire.sym} 1320 350 0 0 {name=l34 lab=scmd}
C {sky130_fd_pr/res_high_po.sym} 1320 400 0 0 {name=RCMD1 W=1 L=122.7}
T {0.4 V degeneration} 1440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 400 0 0 {name=l35 lab=vss}
N 1320 430 1320 490 {lab=cmdeg}
C {lab_wire.sym} 1320 460 0 0 {name=l36 lab=cmdeg}
C {sky130_fd_pr/res_high_po.sym} 1320 520 0 0 {name=RCMD2 W=1 L=122.7}
T {0.4 V degeneration} 1440 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 520 0 0 {name=l37 lab=vss}
N 1320 550 1320 600 {lab=vss}

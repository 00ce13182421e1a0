v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 800 0 1 {name=p2 lab=vss}
C {iopin.sym} -220 -620 0 1 {name=p3 lab=inp}
C {iopin.sym} 220 -620 0 0 {name=p4 lab=inn}
C {iopin.sym} -1500 120 0 1 {name=p5 lab=outp}
C {iopin.sym} 1500 120 0 0 {name=p6 lab=outn}
C {iopin.sym} -220 400 0 1 {name=p7 lab=vcmfb}
C {iopin.sym} -160 -420 0 1 {name=p8 lab=vovf}
C {iopin.sym} -20 -770 0 1 {name=p9 lab=vb_tail}
C {iopin.sym} -880 -200 0 0 {name=p10 lab=vb_pload}
C {iopin.sym} -880 0 0 0 {name=p11 lab=vb_pcas}
C {iopin.sym} -880 250 0 0 {name=p12 lab=vb_ncas}
C {iopin.sym} -520 400 0 1 {name=p13 lab=vb_bleed}
N -1500 -800 1500 -800 {lab=vdd}
N -1500 800 1500 800 {lab=vss}

T {TAIL AND INPUT PAIR} -300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -770 0 0 {name=MTAIL W=250 L=2 nf=50}
T {L=2 for PSRR, 0.14 V vdsat} 60 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=vdd}
N 20 -740 20 -680 {lab=tail}
N -180 -680 20 -680 {lab=tail}
N 20 -680 180 -680 {lab=tail}
C {lab_wire.sym} -80 -680 0 0 {name=l2 lab=tail}
N -180 -680 -180 -650 {lab=tail}
N 180 -680 180 -650 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -200 -620 0 0 {name=MINP W=500 L=1 nf=50}
T {weak inversion, 1/f area} -470 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -620 0 1 {name=l3 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 1 {name=MINN W=500 L=1 nf=50}
T {weak inversion, 1/f area} 300 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -620 0 0 {name=l4 lab=tail}

T {FOLD, BLEED AND STEER, P SIDE} -720 -380 0 0 0.3 0.3 {}
N -180 -590 -180 -300 {lab=foldp}
N -680 -300 -480 -300 {lab=foldp}
N -480 -300 -180 -300 {lab=foldp}
C {lab_wire.sym} -580 -300 0 0 {name=l5 lab=foldp}
N -180 -300 -180 150 {lab=foldp}
N -180 150 -180 370 {lab=foldp}
N -680 -300 -680 370 {lab=foldp}
N -480 -300 -480 370 {lab=foldp}

C {sky130_fd_pr/nfet_01v8.sym} -700 400 0 0 {name=MFOLDP W=20 L=2 nf=4}
T {fold diode, 10 uA,
wide for low vgs} -660 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 400 0 1 {name=l6 lab=vss}
N -720 400 -720 370 {lab=foldp}
N -720 370 -680 370 {lab=foldp}
N -880 400 -720 400 {lab=foldp}
N -680 430 -680 490 {lab=sfoldp}
C {lab_wire.sym} -680 460 0 0 {name=l7 lab=sfoldp}
C {sky130_fd_pr/res_high_po.sym} -680 520 0 0 {name=RFOLDP W=1 L=75.7}
T {0.25 V degeneration} -660 580 0 0 0.2 0.2 {}
N -700 520 -700 550 {lab=vss}
N -700 550 -680 550 {lab=vss}
N -680 550 -680 800 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -500 400 0 0 {name=MBLEEDP W=30 L=4 nf=15}
T {fixed bleed 30 uA,
1/f area} -460 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 400 0 1 {name=l8 lab=vss}
N -480 430 -480 470 {lab=sbleedp}
N -480 470 -400 470 {lab=sbleedp}
N -400 470 -320 470 {lab=sbleedp}
C {lab_wire.sym} -440 470 0 0 {name=l9 lab=sbleedp}
C {sky130_fd_pr/res_high_po.sym} -480 520 0 0 {name=RBLEEDP1 W=1 L=122.7}
N -480 470 -480 490 {lab=sbleedp}
N -500 520 -500 550 {lab=vss}
N -500 550 -480 550 {lab=vss}
N -480 550 -480 580 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 520 0 0 {name=RBLEEDP2 W=1 L=122.7}
N -400 470 -400 490 {lab=sbleedp}
N -420 520 -420 550 {lab=vss}
N -420 550 -400 550 {lab=vss}
N -400 550 -400 580 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -320 520 0 0 {name=RBLEEDP3 W=1 L=122.7}
N -320 470 -320 490 {lab=sbleedp}
N -340 520 -340 550 {lab=vss}
N -340 550 -320 550 {lab=vss}
N -320 550 -320 580 {lab=vss}
N -480 580 -400 580 {lab=vss}
N -400 580 -320 580 {lab=vss}
N -480 580 -480 800 {lab=vss}
T {0.4 V degeneration, 3 units} -460 620 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MSTEERP W=10 L=4 nf=2}
T {steered bleed, 10 uA} -160 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 400 0 1 {name=l10 lab=vss}
N -180 430 -180 490 {lab=ssteerp}
C {lab_wire.sym} -180 460 0 0 {name=l11 lab=ssteerp}
C {sky130_fd_pr/res_high_po.sym} -180 520 0 0 {name=RSTEERP W=1 L=122.7}
T {0.4 V degeneration} -160 580 0 0 0.2 0.2 {}
N -200 520 -200 550 {lab=vss}
N -200 550 -180 550 {lab=vss}
N -180 550 -180 800 {lab=vss}

T {OUTPUT BRANCH, P SIDE} -1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -920 -400 0 1 {name=RLOADP W=1 L=60.4}
T {0.2 V degeneration} -1150 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} -900 -400 0 1 {name=l12 lab=vss}
N -920 -430 -920 -800 {lab=vdd}
N -920 -370 -920 -230 {lab=sloadp}
C {lab_wire.sym} -920 -300 0 0 {name=l13 lab=sloadp}
C {sky130_fd_pr/pfet_01v8.sym} -900 -200 0 1 {name=MLOADP W=40 L=2 nf=4}
T {load, 10 uA} -1100 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 -200 0 0 {name=l14 lab=vdd}
N -920 -170 -920 -30 {lab=loadp}
C {lab_wire.sym} -920 -100 0 0 {name=l15 lab=loadp}
C {sky130_fd_pr/pfet_01v8.sym} -900 0 0 1 {name=MPCASP W=40 L=1 nf=4}
T {cascode, bulk to source} -1160 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 0 0 0 {name=l16 lab=loadp}
N -920 30 -920 120 {lab=outp}
N -920 120 -920 220 {lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -900 250 0 1 {name=MNCASP W=20 L=1 nf=2}
T {cascode, low vdsat} -1100 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 250 0 0 {name=l17 lab=vss}
N -920 280 -920 370 {lab=mirp}
C {lab_wire.sym} -920 325 0 0 {name=l18 lab=mirp}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 1 {name=MMIRP W=20 L=2 nf=4}
T {1:1 copy of fold diode} -1110 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -920 400 0 0 {name=l19 lab=vss}
N -920 430 -920 490 {lab=smirp}
C {lab_wire.sym} -920 460 0 0 {name=l20 lab=smirp}
C {sky130_fd_pr/res_high_po.sym} -920 520 0 1 {name=RMIRP W=1 L=75.7}
T {0.25 V degeneration} -1110 510 0 0 0.2 0.2 {}
N -900 520 -900 550 {lab=vss}
N -900 550 -920 550 {lab=vss}
N -920 550 -920 800 {lab=vss}

N -1500 120 -1450 120 {lab=outp}
N -1450 120 -1350 120 {lab=outp}
N -1350 120 -920 120 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1350 200 0 0 {name=CCOMPP1 W=50 L=50}
N -1350 120 -1350 170 {lab=outp}
N -1350 230 -1350 800 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1450 200 0 0 {name=CCOMPP2 W=50 L=50}
N -1450 120 -1450 170 {lab=outp}
N -1450 230 -1450 800 {lab=vss}
T {dominant pole, 2 x 5 pF} -1480 60 0 0 0.2 0.2 {}

T {FOLD, BLEED AND STEER, N SIDE} 300 -380 0 0 0.3 0.3 {}
N 180 -590 180 -300 {lab=foldn}
N 680 -300 480 -300 {lab=foldn}
N 480 -300 180 -300 {lab=foldn}
C {lab_wire.sym} 580 -300 0 0 {name=l21 lab=foldn}
N 180 -300 180 300 {lab=foldn}
N 180 300 180 370 {lab=foldn}
N 680 -300 680 370 {lab=foldn}
N 480 -300 480 370 {lab=foldn}

C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 1 {name=MFOLDN W=20 L=2 nf=4}
T {fold diode, 10 uA,
wide for low vgs} 700 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=vss}
N 720 400 720 370 {lab=foldn}
N 720 370 680 370 {lab=foldn}
N 880 400 720 400 {lab=foldn}
N 680 430 680 490 {lab=sfoldn}
C {lab_wire.sym} 680 460 0 0 {name=l23 lab=sfoldn}
C {sky130_fd_pr/res_high_po.sym} 680 520 0 1 {name=RFOLDN W=1 L=75.7}
T {0.25 V degeneration} 700 580 0 0 0.2 0.2 {}
N 700 520 700 550 {lab=vss}
N 700 550 680 550 {lab=vss}
N 680 550 680 800 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 1 {name=MBLEEDN W=30 L=4 nf=15}
T {fixed bleed 30 uA,
1/f area} 520 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 400 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l25 lab=vb_bleed}
N 480 430 480 470 {lab=sbleedn}
N 480 470 400 470 {lab=sbleedn}
N 400 470 320 470 {lab=sbleedn}
C {lab_wire.sym} 440 470 0 0 {name=l26 lab=sbleedn}
C {sky130_fd_pr/res_high_po.sym} 480 520 0 1 {name=RBLEEDN1 W=1 L=122.7}
N 480 470 480 490 {lab=sbleedn}
N 500 520 500 550 {lab=vss}
N 500 550 480 550 {lab=vss}
N 480 550 480 580 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 520 0 1 {name=RBLEEDN2 W=1 L=122.7}
N 400 470 400 490 {lab=sbleedn}
N 420 520 420 550 {lab=vss}
N 420 550 400 550 {lab=vss}
N 400 550 400 580 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 520 0 1 {name=RBLEEDN3 W=1 L=122.7}
N 320 470 320 490 {lab=sbleedn}
N 340 520 340 550 {lab=vss}
N 340 550 320 550 {lab=vss}
N 320 550 320 580 {lab=vss}
N 480 580 400 580 {lab=vss}
N 400 580 320 580 {lab=vss}
N 480 580 480 800 {lab=vss}
T {0.4 V degeneration, 3 units} 300 620 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 1 {name=MSTEERN W=10 L=4 nf=2}
T {steered bleed, 10 uA} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=vcmfb}
N 180 430 180 490 {lab=ssteern}
C {lab_wire.sym} 180 460 0 0 {name=l29 lab=ssteern}
C {sky130_fd_pr/res_high_po.sym} 180 520 0 1 {name=RSTEERN W=1 L=122.7}
T {0.4 V degeneration} 60 660 0 0 0.2 0.2 {}
N 200 520 200 550 {lab=vss}
N 200 550 180 550 {lab=vss}
N 180 550 180 800 {lab=vss}

T {OUTPUT BRANCH, N SIDE} 1000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 920 -400 0 0 {name=RLOADN W=1 L=60.4}
T {0.2 V degeneration} 960 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -400 0 0 {name=l30 lab=vss}
N 920 -430 920 -800 {lab=vdd}
N 920 -370 920 -230 {lab=sloadn}
C {lab_wire.sym} 920 -300 0 0 {name=l31 lab=sloadn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MLOADN W=40 L=2 nf=4}
T {load, 10 uA} 980 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l33 lab=vb_pload}
N 920 -170 920 -30 {lab=loadn}
C {lab_wire.sym} 920 -100 0 0 {name=l34 lab=loadn}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPCASN W=40 L=1 nf=4}
T {cascode, bulk to source} 980 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 0 0 1 {name=l35 lab=loadn}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=vb_pcas}
N 920 30 920 120 {lab=outn}
N 920 120 920 220 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNCASN W=20 L=1 nf=2}
T {cascode, low vdsat} 980 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=vb_ncas}
N 920 280 920 370 {lab=mirn}
C {lab_wire.sym} 920 325 0 0 {name=l39 lab=mirn}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MMIRN W=20 L=2 nf=4}
T {1:1 copy of fold diode} 980 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vss}
N 920 430 920 490 {lab=smirn}
C {lab_wire.sym} 920 460 0 0 {name=l41 lab=smirn}
C {sky130_fd_pr/res_high_po.sym} 920 520 0 0 {name=RMIRN W=1 L=75.7}
T {0.25 V degeneration} 960 510 0 0 0.2 0.2 {}
N 900 520 900 550 {lab=vss}
N 900 550 920 550 {lab=vss}
N 920 550 920 800 {lab=vss}

N 920 120 1350 120 {lab=outn}
N 1350 120 1450 120 {lab=outn}
N 1450 120 1500 120 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 200 0 0 {name=CCOMPN1 W=50 L=50}
N 1350 120 1350 170 {lab=outn}
N 1350 230 1350 800 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 200 0 0 {name=CCOMPN2 W=50 L=50}
N 1450 120 1450 170 {lab=outn}
N 1450 230 1450 800 {lab=vss}
T {dominant pole, 2 x 5 pF} 1320 60 0 0 0.2 0.2 {}

T {OVERFLOW} -140 -540 0 0 0.3 0.3 {}
T {The halves take the tail current once the inputs rise toward vovf and return it
equally to both fold nodes, so the fold nodes never starve and the tail keeps its room.} -140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -480 0 0 {name=MOVFP W=250 L=1 nf=25}
T {half of
the pair} -240 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -510 0 1 {name=l45 lab=tail}
C {lab_pin.sym} -80 -480 0 1 {name=l46 lab=tail}
C {lab_pin.sym} -80 -450 0 1 {name=l47 lab=foldp}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 1 {name=MOVFN W=250 L=1 nf=25}
T {half of
the pair} 130 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -510 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 80 -480 0 0 {name=l52 lab=tail}
C {lab_pin.sym} 80 -450 0 0 {name=l53 lab=foldn}
C {lab_pin.sym} 120 -480 0 1 {name=l54 lab=vovf}
N -120 -480 -160 -480 {lab=vovf}
N -160 -480 -160 -420 {lab=vovf}

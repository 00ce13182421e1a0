v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 1 {name=p3 lab=top}
C {iopin.sym} -40 -260 0 1 {name=p4 lab=trim4}
C {iopin.sym} 1000 -260 0 1 {name=p5 lab=trim3}
C {iopin.sym} 1560 -260 0 1 {name=p6 lab=trim2}
C {iopin.sym} 2080 -260 0 1 {name=p7 lab=trim1}
C {iopin.sym} 2600 -260 0 1 {name=p8 lab=trim0}
N -400 -400 2640 -400 {lab=top}
N -400 0 3080 0 {lab=vss}
T {Each switch source takes the inverted bit, so a bit at 1 takes its bottom plates to vss,
and an off switch has its gate at vss and its source at vdd.} -400 80 0 0 0.25 0.25 {}

T {C0MIN} -340 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -370 0 0 {name=C0A W=21.59 L=21.59}
T {half of C0min,
0.945 pF} -280 -300 0 0 0.2 0.2 {}
N -300 -340 -300 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -370 0 0 {name=C0B W=21.59 L=21.59}
T {half of C0min,
0.945 pF} -140 -300 0 0 0.2 0.2 {}
N -160 -340 -160 0 {lab=vss}

T {BIT 4, 16 UNITS OF 90 FF} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -370 0 0 {name=CU4_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -370 0 0 {name=CU4_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -370 0 0 {name=CU4_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -370 0 0 {name=CU4_3 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -370 0 0 {name=CU4_4 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -370 0 0 {name=CU4_5 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -370 0 0 {name=CU4_6 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -370 0 0 {name=CU4_7 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -370 0 0 {name=CU4_8 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -370 0 0 {name=CU4_9 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -370 0 0 {name=CU4_10 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -370 0 0 {name=CU4_11 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -370 0 0 {name=CU4_12 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -370 0 0 {name=CU4_13 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -370 0 0 {name=CU4_14 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -370 0 0 {name=CU4_15 W=6.56 L=6.56}
N 0 -340 900 -340 {lab=bottom4}
C {lab_wire.sym} 30 -340 0 0 {name=l1 lab=bottom4}
N 0 -340 0 -290 {lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=MS4 W=4 L=0.15 nf=1}
T {on resistance, 4 um} 20 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -260 0 1 {name=l2 lab=vss}
N 0 -230 0 -110 {lab=trim4_b}
N 0 -110 120 -110 {lab=trim4_b}
C {lab_wire.sym} 60 -110 0 0 {name=l3 lab=trim4_b}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 1 {name=MP4 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 200 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -190 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 120 -160 0 0 {name=l5 lab=vdd}
N 120 -130 120 -90 {lab=trim4_b}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 1 {name=MN4 W=4 L=0.15 nf=1}
T {carries switch current} 200 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -60 0 0 {name=l6 lab=vss}
N 120 -30 120 0 {lab=vss}
N 160 -160 160 -60 {lab=trim4}
C {lab_pin.sym} 160 -110 0 1 {name=l7 lab=trim4}

T {BIT 3, 8 UNITS} 1040 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -370 0 0 {name=CU3_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -370 0 0 {name=CU3_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -370 0 0 {name=CU3_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -370 0 0 {name=CU3_3 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -370 0 0 {name=CU3_4 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -370 0 0 {name=CU3_5 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -370 0 0 {name=CU3_6 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -370 0 0 {name=CU3_7 W=6.56 L=6.56}
N 1040 -340 1460 -340 {lab=bottom3}
C {lab_wire.sym} 1070 -340 0 0 {name=l8 lab=bottom3}
N 1040 -340 1040 -290 {lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -260 0 0 {name=MS3 W=2 L=0.15 nf=1}
T {on resistance, 2 um} 1060 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -260 0 1 {name=l9 lab=vss}
N 1040 -230 1040 -110 {lab=trim3_b}
N 1040 -110 1160 -110 {lab=trim3_b}
C {lab_wire.sym} 1100 -110 0 0 {name=l10 lab=trim3_b}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -160 0 1 {name=MP3 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 1240 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -190 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1160 -160 0 0 {name=l12 lab=vdd}
N 1160 -130 1160 -90 {lab=trim3_b}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -60 0 1 {name=MN3 W=2 L=0.15 nf=1}
T {carries switch current} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -60 0 0 {name=l13 lab=vss}
N 1160 -30 1160 0 {lab=vss}
N 1200 -160 1200 -60 {lab=trim3}
C {lab_pin.sym} 1200 -110 0 1 {name=l14 lab=trim3}

T {BIT 2, 4 UNITS} 1600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -370 0 0 {name=CU2_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -370 0 0 {name=CU2_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -370 0 0 {name=CU2_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -370 0 0 {name=CU2_3 W=6.56 L=6.56}
N 1600 -340 1780 -340 {lab=bottom2}
C {lab_wire.sym} 1630 -340 0 0 {name=l15 lab=bottom2}
N 1600 -340 1600 -290 {lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -260 0 0 {name=MS2 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 1620 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -260 0 1 {name=l16 lab=vss}
N 1600 -230 1600 -110 {lab=trim2_b}
N 1600 -110 1720 -110 {lab=trim2_b}
C {lab_wire.sym} 1660 -110 0 0 {name=l17 lab=trim2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -160 0 1 {name=MP2 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 1800 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -190 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1720 -160 0 0 {name=l19 lab=vdd}
N 1720 -130 1720 -90 {lab=trim2_b}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 1 {name=MN2 W=1 L=0.15 nf=1}
T {carries switch current} 1800 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -60 0 0 {name=l20 lab=vss}
N 1720 -30 1720 0 {lab=vss}
N 1760 -160 1760 -60 {lab=trim2}
C {lab_pin.sym} 1760 -110 0 1 {name=l21 lab=trim2}

T {BIT 1, 2 UNITS} 2120 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -370 0 0 {name=CU1_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -370 0 0 {name=CU1_1 W=6.56 L=6.56}
N 2120 -340 2180 -340 {lab=bottom1}
C {lab_wire.sym} 2150 -340 0 0 {name=l22 lab=bottom1}
N 2120 -340 2120 -290 {lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=MS1 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 2140 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -260 0 1 {name=l23 lab=vss}
N 2120 -230 2120 -110 {lab=trim1_b}
N 2120 -110 2240 -110 {lab=trim1_b}
C {lab_wire.sym} 2180 -110 0 0 {name=l24 lab=trim1_b}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -160 0 1 {name=MP1 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 2320 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 -190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2240 -160 0 0 {name=l26 lab=vdd}
N 2240 -130 2240 -90 {lab=trim1_b}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -60 0 1 {name=MN1 W=1 L=0.15 nf=1}
T {carries switch current} 2320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 -60 0 0 {name=l27 lab=vss}
N 2240 -30 2240 0 {lab=vss}
N 2280 -160 2280 -60 {lab=trim1}
C {lab_pin.sym} 2280 -110 0 1 {name=l28 lab=trim1}

T {BIT 0, 1 UNIT} 2640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -370 0 0 {name=CU0_0 W=6.56 L=6.56}
N 2640 -340 2640 -290 {lab=bottom0}
C {lab_wire.sym} 2640 -315 0 0 {name=l29 lab=bottom0}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -260 0 0 {name=MS0 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 2660 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 -260 0 1 {name=l30 lab=vss}
N 2640 -230 2640 -110 {lab=trim0_b}
N 2640 -110 2760 -110 {lab=trim0_b}
C {lab_wire.sym} 2700 -110 0 0 {name=l31 lab=trim0_b}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -160 0 1 {name=MP0 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 2840 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 -190 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 2760 -160 0 0 {name=l33 lab=vdd}
N 2760 -130 2760 -90 {lab=trim0_b}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -60 0 1 {name=MN0 W=1 L=0.15 nf=1}
T {carries switch current} 2840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2760 -60 0 0 {name=l34 lab=vss}
N 2760 -30 2760 0 {lab=vss}
N 2800 -160 2800 -60 {lab=trim0}
C {lab_pin.sym} 2800 -110 0 1 {name=l35 lab=trim0}

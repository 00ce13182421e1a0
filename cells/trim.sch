v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -600 -400 0 1 {name=p3 lab=top}
C {iopin.sym} -40 -260 0 1 {name=p4 lab=trim4}
C {iopin.sym} 1960 -260 0 1 {name=p5 lab=trim3}
C {iopin.sym} 3000 -260 0 1 {name=p6 lab=trim2}
C {iopin.sym} 3560 -260 0 1 {name=p7 lab=trim1}
C {iopin.sym} 4080 -260 0 1 {name=p8 lab=trim0}
N -600 -400 4120 -400 {lab=top}
N -600 0 4560 0 {lab=vss}
T {Each switch source takes the inverted bit, so a bit at 1 takes its bottom plates to vss,
and an off switch has its gate at vss and its source at vdd.} -600 80 0 0 0.25 0.25 {}

T {C0MIN} -500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 -370 0 0 {name=C0A W=21.59 L=21.59}
T {half of C0min,
0.945 pF} -440 -300 0 0 0.2 0.2 {}
N -460 -340 -460 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -230 -370 0 0 {name=C0B W=21.59 L=21.59}
T {half of C0min,
0.945 pF} -210 -300 0 0 0.2 0.2 {}
N -230 -340 -230 0 {lab=vss}

T {BIT 4, 16 UNITS OF 90 FF} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -370 0 0 {name=CU4_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -370 0 0 {name=CU4_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -370 0 0 {name=CU4_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -370 0 0 {name=CU4_3 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -370 0 0 {name=CU4_4 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -370 0 0 {name=CU4_5 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -370 0 0 {name=CU4_6 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -370 0 0 {name=CU4_7 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -370 0 0 {name=CU4_8 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -370 0 0 {name=CU4_9 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -370 0 0 {name=CU4_10 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -370 0 0 {name=CU4_11 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -370 0 0 {name=CU4_12 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -370 0 0 {name=CU4_13 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -370 0 0 {name=CU4_14 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -370 0 0 {name=CU4_15 W=6.56 L=6.56}
N 0 -340 1800 -340 {lab=bottom4}
C {lab_wire.sym} 30 -340 0 0 {name=l1 lab=bottom4}
N 0 -340 0 -290 {lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=MS4 W=4 L=0.15 nf=1}
T {on resistance, 4 um} 20 -330 0 0 0.2 0.2 {}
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

T {BIT 3, 8 UNITS} 2000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -370 0 0 {name=CU3_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -370 0 0 {name=CU3_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -370 0 0 {name=CU3_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -370 0 0 {name=CU3_3 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 -370 0 0 {name=CU3_4 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -370 0 0 {name=CU3_5 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -370 0 0 {name=CU3_6 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -370 0 0 {name=CU3_7 W=6.56 L=6.56}
N 2000 -340 2840 -340 {lab=bottom3}
C {lab_wire.sym} 2030 -340 0 0 {name=l8 lab=bottom3}
N 2000 -340 2000 -290 {lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -260 0 0 {name=MS3 W=2 L=0.15 nf=1}
T {on resistance, 2 um} 2020 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -260 0 1 {name=l9 lab=vss}
N 2000 -230 2000 -110 {lab=trim3_b}
N 2000 -110 2120 -110 {lab=trim3_b}
C {lab_wire.sym} 2060 -110 0 0 {name=l10 lab=trim3_b}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -160 0 1 {name=MP3 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 2200 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -190 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2120 -160 0 0 {name=l12 lab=vdd}
N 2120 -130 2120 -90 {lab=trim3_b}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -60 0 1 {name=MN3 W=2 L=0.15 nf=1}
T {carries switch current} 2200 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -60 0 0 {name=l13 lab=vss}
N 2120 -30 2120 0 {lab=vss}
N 2160 -160 2160 -60 {lab=trim3}
C {lab_pin.sym} 2160 -110 0 1 {name=l14 lab=trim3}

T {BIT 2, 4 UNITS} 3040 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -370 0 0 {name=CU2_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -370 0 0 {name=CU2_1 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 -370 0 0 {name=CU2_2 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -370 0 0 {name=CU2_3 W=6.56 L=6.56}
N 3040 -340 3400 -340 {lab=bottom2}
C {lab_wire.sym} 3070 -340 0 0 {name=l15 lab=bottom2}
N 3040 -340 3040 -290 {lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 3020 -260 0 0 {name=MS2 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 3060 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 -260 0 1 {name=l16 lab=vss}
N 3040 -230 3040 -110 {lab=trim2_b}
N 3040 -110 3160 -110 {lab=trim2_b}
C {lab_wire.sym} 3100 -110 0 0 {name=l17 lab=trim2_b}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -160 0 1 {name=MP2 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 3240 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 -190 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 3160 -160 0 0 {name=l19 lab=vdd}
N 3160 -130 3160 -90 {lab=trim2_b}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -60 0 1 {name=MN2 W=1 L=0.15 nf=1}
T {carries switch current} 3240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 -60 0 0 {name=l20 lab=vss}
N 3160 -30 3160 0 {lab=vss}
N 3200 -160 3200 -60 {lab=trim2}
C {lab_pin.sym} 3200 -110 0 1 {name=l21 lab=trim2}

T {BIT 1, 2 UNITS} 3600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -370 0 0 {name=CU1_0 W=6.56 L=6.56}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -370 0 0 {name=CU1_1 W=6.56 L=6.56}
N 3600 -340 3720 -340 {lab=bottom1}
C {lab_wire.sym} 3630 -340 0 0 {name=l22 lab=bottom1}
N 3600 -340 3600 -290 {lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -260 0 0 {name=MS1 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 3620 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 -260 0 1 {name=l23 lab=vss}
N 3600 -230 3600 -110 {lab=trim1_b}
N 3600 -110 3720 -110 {lab=trim1_b}
C {lab_wire.sym} 3660 -110 0 0 {name=l24 lab=trim1_b}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -160 0 1 {name=MP1 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 3800 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 -190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 3720 -160 0 0 {name=l26 lab=vdd}
N 3720 -130 3720 -90 {lab=trim1_b}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -60 0 1 {name=MN1 W=1 L=0.15 nf=1}
T {carries switch current} 3800 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 -60 0 0 {name=l27 lab=vss}
N 3720 -30 3720 0 {lab=vss}
N 3760 -160 3760 -60 {lab=trim1}
C {lab_pin.sym} 3760 -110 0 1 {name=l28 lab=trim1}

T {BIT 0, 1 UNIT} 4120 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 -370 0 0 {name=CU0_0 W=6.56 L=6.56}
N 4120 -340 4120 -290 {lab=bottom0}
C {lab_wire.sym} 4120 -315 0 0 {name=l29 lab=bottom0}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -260 0 0 {name=MS0 W=1 L=0.15 nf=1}
T {on resistance, 1 um} 4140 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 4120 -260 0 1 {name=l30 lab=vss}
N 4120 -230 4120 -110 {lab=trim0_b}
N 4120 -110 4240 -110 {lab=trim0_b}
C {lab_wire.sym} 4180 -110 0 0 {name=l31 lab=trim0_b}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -160 0 1 {name=MP0 W=0.42 L=0.15 nf=1}
T {static pull-up, minimum} 4320 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4240 -190 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 4240 -160 0 0 {name=l33 lab=vdd}
N 4240 -130 4240 -90 {lab=trim0_b}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -60 0 1 {name=MN0 W=1 L=0.15 nf=1}
T {carries switch current} 4320 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 4240 -60 0 0 {name=l34 lab=vss}
N 4240 -30 4240 0 {lab=vss}
N 4280 -160 4280 -60 {lab=trim0}
C {lab_pin.sym} 4280 -110 0 1 {name=l35 lab=trim0}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -20 200 0 1 {name=p3 lab=en}
C {iopin.sym} 660 60 0 0 {name=p4 lab=idelay}
C {iopin.sym} 3960 120 0 0 {name=p5 lab=settle}
C {iopin.sym} 200 4640 0 0 {name=p6 lab=vcm_div}
C {iopin.sym} 420 4400 0 0 {name=p7 lab=vcm}
C {iopin.sym} 2500 200 0 0 {name=p8 lab=outp}
C {iopin.sym} 2700 200 0 0 {name=p9 lab=outn}
C {iopin.sym} -20 1200 0 1 {name=p10 lab=fold_ok}
C {iopin.sym} -20 730 0 1 {name=p11 lab=vb_tail}
C {iopin.sym} -20 1670 0 1 {name=p12 lab=vb_cmtail}

T {START-UP SEQUENCE} -300 -160 0 0 0.4 0.4 {}
N -300 0 4100 0 {lab=vdd}
N -300 400 4100 400 {lab=vss}

T {ENABLE BUFFER} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 30 0 0 {name=MENP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 370 0 0 {name=MENN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 370 0 1 {name=l2 lab=vss}
N -20 30 -20 370 {lab=en}
N 20 60 20 340 {lab=en_b}
C {lab_wire.sym} 20 200 0 0 {name=l3 lab=en_b}
T {enable buffer,
L=0.5 for leakage} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 30 0 0 {name=MENP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 370 0 0 {name=MENN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 300 370 0 1 {name=l5 lab=vss}
N 260 30 260 370 {lab=en_b}
C {lab_pin.sym} 260 200 0 0 {name=l6 lab=en_b}
N 300 60 300 340 {lab=en_buf}
C {lab_wire.sym} 300 200 0 0 {name=l7 lab=en_buf}
T {enable buffer,
L=0.5 for leakage} 340 90 0 0 0.2 0.2 {}

T {DELAY RAMP} 640 -60 0 0 0.3 0.3 {}
N 660 60 660 300 {lab=idelay}
N 660 300 860 300 {lab=idelay}
N 860 300 1040 300 {lab=idelay}
C {lab_wire.sym} 760 300 0 0 {name=l8 lab=idelay}
N 660 300 660 340 {lab=idelay}
N 860 300 860 340 {lab=idelay}
N 1040 300 1040 340 {lab=idelay}
C {sky130_fd_pr/nfet_01v8.sym} 640 370 0 0 {name=MRESET W=0.42 L=1 nf=1}
C {lab_pin.sym} 620 370 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 660 370 0 1 {name=l10 lab=vss}
T {ramp reset,
long for leakage} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 370 0 0 {name=MRESTART W=1 L=0.15 nf=1}
C {lab_pin.sym} 820 370 0 0 {name=l11 lab=restart}
C {lab_pin.sym} 860 370 0 1 {name=l12 lab=vss}
T {empties 3.4 pF
in about 20 ns} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 370 0 0 {name=CDELAY W=41 L=41}
T {0.2 uA to 1.14 V
in 20 us} 1060 240 0 0 0.2 0.2 {}

T {EARLY TAP} 1400 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 30 0 0 {name=MEARLYP W=0.42 L=20 nf=1}
C {lab_pin.sym} 1420 30 0 1 {name=l13 lab=vdd}
T {weak pull-up,
low crowbar} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 370 0 0 {name=MEARLYN W=4 L=0.5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 370 0 1 {name=l14 lab=vss}
T {lvt, trips
near 0.4 V} 1440 290 0 0 0.2 0.2 {}
N 1380 30 1380 370 {lab=idelay}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=idelay}
N 1420 60 1420 340 {lab=early_b}
C {lab_wire.sym} 1420 200 0 0 {name=l16 lab=early_b}
C {sky130_fd_pr/pfet_01v8.sym} 1760 30 0 0 {name=MEARLYP2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 1780 30 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 370 0 0 {name=MEARLYN2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 1780 370 0 1 {name=l18 lab=vss}
N 1740 30 1740 370 {lab=early_b}
C {lab_pin.sym} 1740 200 0 0 {name=l19 lab=early_b}
N 1780 60 1780 340 {lab=early}
C {lab_wire.sym} 1780 200 0 0 {name=l20 lab=early}
T {long, limits
crowbar} 1800 80 0 0 0.2 0.2 {}

T {HOLD} 2080 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 30 0 0 {name=MHOLDP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2060 30 0 0 {name=l21 lab=en_buf}
C {lab_pin.sym} 2100 30 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 30 0 0 {name=MHOLDP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=early}
C {lab_pin.sym} 2260 30 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 250 0 0 {name=MHOLDN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2060 250 0 0 {name=l25 lab=early}
C {lab_pin.sym} 2100 250 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 370 0 0 {name=MHOLDN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2060 370 0 0 {name=l27 lab=en_buf}
C {lab_pin.sym} 2100 370 0 1 {name=l28 lab=vss}
N 2100 60 2100 120 {lab=hold}
N 2100 120 2100 220 {lab=hold}
N 2260 60 2260 120 {lab=hold}
N 2100 120 2260 120 {lab=hold}
C {lab_wire.sym} 2180 120 0 0 {name=l29 lab=hold}
N 2100 280 2100 340 {lab=hold_mid}
C {lab_wire.sym} 2100 310 0 0 {name=l30 lab=hold_mid}
T {hold nand,
L=0.5 for leakage} 2140 170 0 0 0.2 0.2 {}

T {OUTPUT PULL-DOWNS} 2480 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 370 0 0 {name=MPULLP W=2 L=0.5 nf=1}
C {lab_pin.sym} 2460 370 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 2500 370 0 1 {name=l32 lab=vss}
N 2500 340 2500 200 {lab=outp}
T {0.1 V against 20 kohm,
L=0.5 for leakage} 2520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 370 0 0 {name=MPULLN W=2 L=0.5 nf=1}
C {lab_pin.sym} 2660 370 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 2700 370 0 1 {name=l34 lab=vss}
N 2700 340 2700 200 {lab=outn}
T {0.1 V against 20 kohm,
L=0.5 for leakage} 2720 250 0 0 0.2 0.2 {}

T {LATE TAP} 3000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 30 0 0 {name=MLATEP W=1 L=1 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 3020 30 0 1 {name=l35 lab=vdd}
T {lvt, raises trip
to 1.14 V} 3040 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 370 0 0 {name=MLATEN W=0.42 L=8 nf=1}
C {lab_pin.sym} 3020 370 0 1 {name=l36 lab=vss}
T {weak pull-down,
1.14 V trip} 3040 290 0 0 0.2 0.2 {}
N 2980 30 2980 370 {lab=idelay}
C {lab_pin.sym} 2980 200 0 0 {name=l37 lab=idelay}
N 3020 60 3020 340 {lab=late_b}
C {lab_wire.sym} 3020 200 0 0 {name=l38 lab=late_b}
C {sky130_fd_pr/pfet_01v8.sym} 3360 30 0 0 {name=MLATEP2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 3380 30 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 370 0 0 {name=MLATEN2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 3380 370 0 1 {name=l40 lab=vss}
N 3340 30 3340 370 {lab=late_b}
C {lab_pin.sym} 3340 200 0 0 {name=l41 lab=late_b}
N 3380 60 3380 340 {lab=late}
C {lab_wire.sym} 3380 200 0 0 {name=l42 lab=late}
T {long, limits
crowbar} 3400 80 0 0 0.2 0.2 {}

T {SETTLE} 3680 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 30 0 0 {name=MSETP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3660 30 0 0 {name=l43 lab=en_buf}
C {lab_pin.sym} 3700 30 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3840 30 0 0 {name=MSETP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3820 30 0 0 {name=l45 lab=late}
C {lab_pin.sym} 3860 30 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 250 0 0 {name=MSETN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3660 250 0 0 {name=l47 lab=late}
C {lab_pin.sym} 3700 250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 370 0 0 {name=MSETN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3660 370 0 0 {name=l49 lab=en_buf}
C {lab_pin.sym} 3700 370 0 1 {name=l50 lab=vss}
N 3700 60 3700 120 {lab=settle}
N 3700 120 3700 220 {lab=settle}
N 3860 60 3860 120 {lab=settle}
N 3700 120 3860 120 {lab=settle}
N 3860 120 3960 120 {lab=settle}
N 3700 280 3700 340 {lab=settle_mid}
C {lab_wire.sym} 3700 310 0 0 {name=l51 lab=settle_mid}
T {settle nand,
L=0.5 for leakage} 3740 170 0 0 0.2 0.2 {}

T {OVERLOAD FILTER} -300 480 0 0 0.4 0.4 {}
T {Both ramps of filt are current-limited, and the release current is twice the attack
current, so short trips such as the SAR kick every 5 us never add up to a restart.} -300 540 0 0 0.2 0.2 {}
T {STUCK-OUTPUT DETECTOR} 700 480 0 0 0.4 0.4 {}
T {A hard clip or a pressure step can leave one output low with the loop still closed, because an input
beyond the far rail keeps its pair device in triode and both fold nodes carry current. The pfet pair
compares the lower output with 0.35 vdd from the fast divider, between the 0.39 vdd that a full-scale
tone reaches in its troughs at ss_cold and the 0.32 vdd or less of an output held low after a pressure step.
The ramp attacks over about 600 us and releases at once, so a 1 kHz tone that clips at its peaks does not
act, while an output held low does.} 700 540 0 0 0.2 0.2 {}
N -300 700 2500 700 {lab=vdd}
N -300 1700 2500 1700 {lab=vss}
C {lab_pin.sym} -300 700 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -300 1700 0 0 {name=l53 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 730 0 0 {name=MFILTP1 W=1 L=4 nf=1}
C {lab_pin.sym} 20 730 0 1 {name=l54 lab=vdd}
T {release, 0.2 uA} 120 715 0 0 0.2 0.2 {}
N 20 760 20 800 {lab=filt_p}
C {lab_wire.sym} 20 780 0 0 {name=l55 lab=filt_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 830 0 0 {name=MFILTP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 830 0 1 {name=l56 lab=vdd}
T {release switch} 120 815 0 0 0.2 0.2 {}
N -20 830 -20 1570 {lab=fold_ok}
N 20 860 20 1200 {lab=filt}
N 20 1200 20 1540 {lab=filt}
C {lab_wire.sym} 20 1100 0 0 {name=l57 lab=filt}
C {sky130_fd_pr/nfet_01v8.sym} 0 1570 0 0 {name=MFILTN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 20 1570 0 1 {name=l58 lab=vss}
T {attack switch} 120 1555 0 0 0.2 0.2 {}
N 20 1600 20 1640 {lab=filt_n}
C {lab_wire.sym} 20 1620 0 0 {name=l59 lab=filt_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1670 0 0 {name=MFILTN1 W=0.42 L=4 nf=1}
C {lab_pin.sym} 20 1670 0 1 {name=l60 lab=vss}
T {attack, 0.1 uA} 120 1655 0 0 0.2 0.2 {}
N 20 1200 200 1200 {lab=filt}
N 200 1200 380 1200 {lab=filt}
N 200 1200 200 1540 {lab=filt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1570 0 0 {name=CFILT W=10.5 L=10.5}
N 200 1600 200 1700 {lab=vss}
T {about 2 us to trip} 270 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 730 0 1 {name=MFILTOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 420 730 0 1 {name=l61 lab=en_buf}
C {lab_pin.sym} 380 730 0 0 {name=l62 lab=vdd}
N 380 760 380 1200 {lab=filt}
T {off pull, no trip
at enable} 440 760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 730 0 0 {name=MLOWTAIL W=1 L=4 nf=1}
C {lab_pin.sym} 980 730 0 0 {name=l63 lab=vb_tail}
C {lab_pin.sym} 1020 730 0 1 {name=l64 lab=vdd}
T {tail, 0.2 uA} 1120 715 0 0 0.2 0.2 {}
N 1020 760 1020 800 {lab=low_s}
N 820 800 980 800 {lab=low_s}
N 980 800 1020 800 {lab=low_s}
N 1020 800 1180 800 {lab=low_s}
C {lab_wire.sym} 900 800 0 0 {name=l65 lab=low_s}
N 820 800 820 830 {lab=low_s}
N 980 800 980 830 {lab=low_s}
N 1180 800 1180 830 {lab=low_s}
C {sky130_fd_pr/pfet_01v8.sym} 800 860 0 0 {name=MLOWA W=4 L=2 nf=1}
C {lab_pin.sym} 780 860 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 820 860 0 1 {name=l67 lab=low_s}
C {sky130_fd_pr/pfet_01v8.sym} 960 860 0 0 {name=MLOWB W=4 L=2 nf=1}
C {lab_pin.sym} 940 860 0 0 {name=l68 lab=outn}
C {lab_pin.sym} 980 860 0 1 {name=l69 lab=low_s}
T {the lower output
takes the tail} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 860 0 1 {name=MLOWC W=4 L=2 nf=1}
C {lab_pin.sym} 1220 860 0 1 {name=l70 lab=fdiv13}
C {lab_pin.sym} 1180 860 0 0 {name=l71 lab=low_s}
T {reference, 0.35 vdd} 1240 900 0 0 0.2 0.2 {}
N 820 890 820 1000 {lab=low_out}
N 820 1000 980 1000 {lab=low_out}
N 980 890 980 1000 {lab=low_out}
N 980 1000 980 1400 {lab=low_out}
N 980 1400 980 1640 {lab=low_out}
C {lab_wire.sym} 900 1000 0 0 {name=l72 lab=low_out}
N 820 1640 820 1400 {lab=low_out}
N 820 1400 980 1400 {lab=low_out}
C {sky130_fd_pr/nfet_01v8.sym} 800 1670 0 0 {name=MLOWOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 780 1670 0 0 {name=l73 lab=en_b}
C {lab_pin.sym} 820 1670 0 1 {name=l74 lab=vss}
T {off pull} 700 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1670 0 1 {name=MLOWNM W=2 L=2 nf=1}
C {lab_pin.sym} 980 1670 0 0 {name=l75 lab=vss}
T {mirror output} 1000 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1670 0 0 {name=MLOWND W=2 L=2 nf=1}
C {lab_pin.sym} 1180 1670 0 1 {name=l76 lab=vss}
T {mirror diode} 1200 1600 0 0 0.2 0.2 {}
N 1020 1670 1140 1670 {lab=low_ref}
N 1140 1670 1140 1640 {lab=low_ref}
N 1140 1640 1180 1640 {lab=low_ref}
N 1180 890 1180 1640 {lab=low_ref}
C {lab_wire.sym} 1180 1300 0 0 {name=l77 lab=low_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1400 730 0 0 {name=MLOWBP W=0.42 L=1 nf=1}
C {lab_pin.sym} 1420 730 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1670 0 0 {name=MLOWBN W=0.42 L=1 nf=1}
C {lab_pin.sym} 1420 1670 0 1 {name=l79 lab=vss}
N 1380 730 1380 1670 {lab=low_out}
C {lab_pin.sym} 1380 1200 0 0 {name=l80 lab=low_out}
N 1420 760 1420 1640 {lab=low_out_b}
C {lab_wire.sym} 1420 1200 0 0 {name=l81 lab=low_out_b}
T {long, limits
crowbar} 1440 1000 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 730 0 0 {name=MSTUCKP1 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 730 0 1 {name=l82 lab=vdd}
N 1720 760 1720 780 {lab=stuck_p1}
C {lab_wire.sym} 1720 770 0 0 {name=l83 lab=stuck_p1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 810 0 0 {name=MSTUCKP2 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 810 0 1 {name=l84 lab=vdd}
N 1720 840 1720 860 {lab=stuck_p2}
C {lab_wire.sym} 1720 850 0 0 {name=l85 lab=stuck_p2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 890 0 0 {name=MSTUCKP3 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 890 0 1 {name=l86 lab=vdd}
N 1720 920 1720 940 {lab=stuck_p3}
C {lab_wire.sym} 1720 930 0 0 {name=l87 lab=stuck_p3}
C {sky130_fd_pr/pfet_01v8.sym} 1700 970 0 0 {name=MSTUCKP4 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 970 0 1 {name=l88 lab=vdd}
N 1720 1000 1720 1020 {lab=stuck_p4}
C {lab_wire.sym} 1720 1010 0 0 {name=l89 lab=stuck_p4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1050 0 0 {name=MSTUCKP5 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 1050 0 1 {name=l90 lab=vdd}
N 1720 1080 1720 1100 {lab=stuck_p5}
C {lab_wire.sym} 1720 1090 0 0 {name=l91 lab=stuck_p5}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1130 0 0 {name=MSTUCKP6 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 1130 0 1 {name=l92 lab=vdd}
N 1720 1160 1720 1180 {lab=stuck_p6}
C {lab_wire.sym} 1720 1170 0 0 {name=l93 lab=stuck_p6}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1210 0 0 {name=MSTUCKP7 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 1210 0 1 {name=l94 lab=vdd}
N 1720 1240 1720 1260 {lab=stuck_p7}
C {lab_wire.sym} 1720 1250 0 0 {name=l95 lab=stuck_p7}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1290 0 0 {name=MSTUCKP8 W=0.42 L=20 nf=1}
C {lab_pin.sym} 1720 1290 0 1 {name=l96 lab=vdd}
N 1720 1320 1720 1360 {lab=stuck_p8}
C {lab_wire.sym} 1720 1340 0 0 {name=l97 lab=stuck_p8}
N 1680 730 1680 1290 {lab=vb_tail}
C {lab_pin.sym} 1680 1010 0 0 {name=l98 lab=vb_tail}
T {attack, about 5 nA
for the stack} 1780 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1390 0 0 {name=MSTUCKSW W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1680 1390 0 0 {name=l99 lab=low_out_b}
C {lab_pin.sym} 1720 1390 0 1 {name=l100 lab=vdd}
T {attack switch} 1820 1380 0 0 0.2 0.2 {}
N 1720 1420 1720 1500 {lab=stuck}
N 1720 1500 1720 1640 {lab=stuck}
N 1720 1500 1900 1500 {lab=stuck}
N 1900 1500 2080 1500 {lab=stuck}
C {lab_wire.sym} 1800 1500 0 0 {name=l101 lab=stuck}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1670 0 0 {name=MSTUCKN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1680 1670 0 0 {name=l102 lab=low_out_b}
C {lab_pin.sym} 1720 1670 0 1 {name=l103 lab=vss}
T {fast release} 1740 1560 0 0 0.2 0.2 {}
N 1900 1500 1900 1640 {lab=stuck}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1670 0 0 {name=MSTUCKOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1860 1670 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 1900 1670 0 1 {name=l105 lab=vss}
T {off pull} 1920 1560 0 0 0.2 0.2 {}
N 2080 1500 2080 1540 {lab=stuck}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1570 0 0 {name=CSTUCK W=50 L=50}
N 2080 1600 2080 1700 {lab=vss}
T {5 pF} 2160 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 730 0 0 {name=MSTUCKBP W=0.42 L=1 nf=1}
C {lab_pin.sym} 2320 730 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1670 0 0 {name=MSTUCKBN W=0.42 L=1 nf=1}
C {lab_pin.sym} 2320 1670 0 1 {name=l107 lab=vss}
N 2280 730 2280 1670 {lab=stuck}
C {lab_pin.sym} 2280 1200 0 0 {name=l108 lab=stuck}
N 2320 760 2320 1640 {lab=stuck_b}
C {lab_wire.sym} 2320 1200 0 0 {name=l109 lab=stuck_b}
T {long, limits crowbar
on the slow ramp} 2340 1000 0 0 0.2 0.2 {}

T {ALARM, RESTART REQUEST AND LATCH} -300 1780 0 0 0.4 0.4 {}
T {Only the first 0.1 us after alarm, late and enable are all high sets the latch. The pulse is
absent in DC, so the operating point has no path from the fold detector into the delay.} -300 1840 0 0 0.2 0.2 {}
T {REARM DELAY} 3100 1780 0 0 0.4 0.4 {}
T {rearm falls about 0.1 us after early, so the latch
holds the discharge until the ramp is near 0 V.} 3100 1840 0 0 0.2 0.2 {}
N -300 2000 3700 2000 {lab=vdd}
N -300 2400 3700 2400 {lab=vss}
C {lab_pin.sym} -300 2000 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -300 2400 0 0 {name=l111 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 2030 0 0 {name=MALARMP1 W=0.42 L=1 nf=1}
C {lab_pin.sym} -20 2030 0 0 {name=l112 lab=filt}
C {lab_pin.sym} 20 2030 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 2030 0 0 {name=MALARMP2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 140 2030 0 0 {name=l114 lab=stuck_b}
C {lab_pin.sym} 180 2030 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=MALARMN1 W=0.42 L=1 nf=1}
C {lab_pin.sym} -20 2250 0 0 {name=l116 lab=filt}
C {lab_pin.sym} 20 2250 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2370 0 0 {name=MALARMN2 W=0.42 L=1 nf=1}
C {lab_pin.sym} -20 2370 0 0 {name=l118 lab=stuck_b}
C {lab_pin.sym} 20 2370 0 1 {name=l119 lab=vss}
N 20 2060 20 2120 {lab=alarm}
N 20 2120 20 2220 {lab=alarm}
N 180 2060 180 2120 {lab=alarm}
N 20 2120 180 2120 {lab=alarm}
C {lab_wire.sym} 100 2120 0 0 {name=l120 lab=alarm}
N 20 2280 20 2340 {lab=alarm_mid}
C {lab_wire.sym} 20 2310 0 0 {name=l121 lab=alarm_mid}
T {alarm nand, long on filt
for the slow ramp} 60 2170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 2030 0 0 {name=MASKP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 380 2030 0 0 {name=l122 lab=alarm}
C {lab_pin.sym} 420 2030 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 2030 0 0 {name=MASKP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 540 2030 0 0 {name=l124 lab=late}
C {lab_pin.sym} 580 2030 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2030 0 0 {name=MASKP3 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 700 2030 0 0 {name=l126 lab=en_buf}
C {lab_pin.sym} 740 2030 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2170 0 0 {name=MASKN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 380 2170 0 0 {name=l128 lab=alarm}
C {lab_pin.sym} 420 2170 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2270 0 0 {name=MASKN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 380 2270 0 0 {name=l130 lab=late}
C {lab_pin.sym} 420 2270 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2370 0 0 {name=MASKN3 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 380 2370 0 0 {name=l132 lab=en_buf}
C {lab_pin.sym} 420 2370 0 1 {name=l133 lab=vss}
N 420 2060 420 2100 {lab=ask_b}
N 420 2100 420 2140 {lab=ask_b}
N 580 2060 580 2100 {lab=ask_b}
N 740 2060 740 2100 {lab=ask_b}
N 420 2100 580 2100 {lab=ask_b}
N 580 2100 740 2100 {lab=ask_b}
C {lab_wire.sym} 500 2100 0 0 {name=l134 lab=ask_b}
N 420 2200 420 2240 {lab=ask_mid1}
C {lab_wire.sym} 420 2220 0 0 {name=l135 lab=ask_mid1}
N 420 2300 420 2340 {lab=ask_mid2}
C {lab_wire.sym} 420 2320 0 0 {name=l136 lab=ask_mid2}
T {request nand} 480 2230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 2030 0 0 {name=MASKDP W=0.42 L=20 nf=1}
C {lab_pin.sym} 1020 2030 0 1 {name=l137 lab=vdd}
T {weak pull-up,
sets the pulse} 1060 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2370 0 0 {name=MASKDN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1020 2370 0 1 {name=l138 lab=vss}
T {fast re-arm} 1060 2320 0 0 0.2 0.2 {}
N 980 2030 980 2370 {lab=ask_b}
C {lab_pin.sym} 980 2200 0 0 {name=l139 lab=ask_b}
N 1020 2060 1020 2200 {lab=ask_late}
N 1020 2200 1020 2340 {lab=ask_late}
N 1020 2200 1160 2200 {lab=ask_late}
N 1160 2200 1160 2240 {lab=ask_late}
C {lab_wire.sym} 1090 2200 0 0 {name=l140 lab=ask_late}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2270 0 0 {name=CASK W=5 L=5}
N 1160 2300 1160 2400 {lab=vss}
T {50 fF} 1240 2300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 2030 0 0 {name=MPULSEP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1380 2030 0 0 {name=l141 lab=ask_b}
C {lab_pin.sym} 1420 2030 0 1 {name=l142 lab=vdd}
N 1420 2060 1420 2120 {lab=set_mid}
C {lab_wire.sym} 1420 2090 0 0 {name=l143 lab=set_mid}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2150 0 0 {name=MPULSEP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1380 2150 0 0 {name=l144 lab=ask_late}
C {lab_pin.sym} 1420 2150 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2370 0 0 {name=MPULSEN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1380 2370 0 0 {name=l146 lab=ask_b}
C {lab_pin.sym} 1420 2370 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2370 0 0 {name=MPULSEN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1540 2370 0 0 {name=l148 lab=ask_late}
C {lab_pin.sym} 1580 2370 0 1 {name=l149 lab=vss}
N 1420 2180 1420 2280 {lab=set}
N 1420 2280 1420 2340 {lab=set}
N 1580 2280 1580 2340 {lab=set}
N 1420 2280 1580 2280 {lab=set}
C {lab_wire.sym} 1500 2280 0 0 {name=l150 lab=set}
T {pulse nor} 1460 2200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 2030 0 0 {name=MSETBP W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1820 2030 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2370 0 0 {name=MSETBN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1820 2370 0 1 {name=l152 lab=vss}
N 1780 2030 1780 2370 {lab=set}
C {lab_pin.sym} 1780 2200 0 0 {name=l153 lab=set}
N 1820 2060 1820 2340 {lab=set_b}
C {lab_wire.sym} 1820 2200 0 0 {name=l154 lab=set_b}
T {set inverter} 1840 2100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 2030 0 0 {name=MLATCHP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2080 2030 0 0 {name=l155 lab=set_b}
C {lab_pin.sym} 2120 2030 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 2030 0 0 {name=MLATCHP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2240 2030 0 0 {name=l157 lab=latch_b}
C {lab_pin.sym} 2280 2030 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=MLATCHN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2080 2250 0 0 {name=l159 lab=set_b}
C {lab_pin.sym} 2120 2250 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2370 0 0 {name=MLATCHN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2080 2370 0 0 {name=l161 lab=latch_b}
C {lab_pin.sym} 2120 2370 0 1 {name=l162 lab=vss}
N 2120 2060 2120 2120 {lab=restart}
N 2120 2120 2120 2220 {lab=restart}
N 2280 2060 2280 2120 {lab=restart}
N 2120 2120 2280 2120 {lab=restart}
C {lab_wire.sym} 2200 2120 0 0 {name=l163 lab=restart}
N 2120 2280 2120 2340 {lab=latch_mid}
C {lab_wire.sym} 2120 2310 0 0 {name=l164 lab=latch_mid}
T {latch nand} 2160 2170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 2030 0 0 {name=MLATCHBP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2480 2030 0 0 {name=l165 lab=en_buf}
C {lab_pin.sym} 2520 2030 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 2030 0 0 {name=MLATCHBP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2640 2030 0 0 {name=l167 lab=rearm}
C {lab_pin.sym} 2680 2030 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2030 0 0 {name=MLATCHBP3 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2800 2030 0 0 {name=l169 lab=restart}
C {lab_pin.sym} 2840 2030 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2170 0 0 {name=MLATCHBN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2480 2170 0 0 {name=l171 lab=en_buf}
C {lab_pin.sym} 2520 2170 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2270 0 0 {name=MLATCHBN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2480 2270 0 0 {name=l173 lab=rearm}
C {lab_pin.sym} 2520 2270 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2370 0 0 {name=MLATCHBN3 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2480 2370 0 0 {name=l175 lab=restart}
C {lab_pin.sym} 2520 2370 0 1 {name=l176 lab=vss}
N 2520 2060 2520 2100 {lab=latch_b}
N 2520 2100 2520 2140 {lab=latch_b}
N 2680 2060 2680 2100 {lab=latch_b}
N 2840 2060 2840 2100 {lab=latch_b}
N 2520 2100 2680 2100 {lab=latch_b}
N 2680 2100 2840 2100 {lab=latch_b}
C {lab_wire.sym} 2600 2100 0 0 {name=l177 lab=latch_b}
N 2520 2200 2520 2240 {lab=latch_mid1}
C {lab_wire.sym} 2520 2220 0 0 {name=l178 lab=latch_mid1}
N 2520 2300 2520 2340 {lab=latch_mid2}
C {lab_wire.sym} 2520 2320 0 0 {name=l179 lab=latch_mid2}
T {reset nand, clears on enable
low or an emptied ramp} 2580 2230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3100 2030 0 0 {name=MREARMP W=0.42 L=20 nf=1}
C {lab_pin.sym} 3120 2030 0 1 {name=l180 lab=vdd}
T {weak pull-up,
sets the delay} 3160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2370 0 0 {name=MREARMN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3120 2370 0 1 {name=l181 lab=vss}
T {fast re-arm} 3160 2320 0 0 0.2 0.2 {}
N 3080 2030 3080 2370 {lab=early}
C {lab_pin.sym} 3080 2200 0 0 {name=l182 lab=early}
N 3120 2060 3120 2200 {lab=rearm_b}
N 3120 2200 3120 2340 {lab=rearm_b}
N 3120 2200 3260 2200 {lab=rearm_b}
N 3260 2200 3260 2240 {lab=rearm_b}
C {lab_wire.sym} 3190 2200 0 0 {name=l183 lab=rearm_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 2270 0 0 {name=CREARM W=5 L=5}
N 3260 2300 3260 2400 {lab=vss}
T {50 fF} 3340 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3460 2030 0 0 {name=MREARMP2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 3480 2030 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3460 2370 0 0 {name=MREARMN2 W=0.42 L=1 nf=1}
C {lab_pin.sym} 3480 2370 0 1 {name=l185 lab=vss}
N 3440 2030 3440 2370 {lab=rearm_b}
C {lab_pin.sym} 3440 2200 0 0 {name=l186 lab=rearm_b}
N 3480 2060 3480 2340 {lab=rearm}
C {lab_wire.sym} 3480 2200 0 0 {name=l187 lab=rearm}
T {long, limits
crowbar} 3500 2080 0 0 0.2 0.2 {}

T {VCM WINDOW COMPARATOR} -300 2480 0 0 0.4 0.4 {}
T {Each pair has a 1:1.7 width ratio, so it flips about 22 mV from balance.
Its output node goes low when vcm leaves the window on its side.} -300 2540 0 0 0.2 0.2 {}
T {VCM STRETCH AND BYPASS DRIVE} 1700 2480 0 0 0.4 0.4 {}
T {The comparator sees vcm against vcm_div, which the bypass ties together, so it releases as soon as the
bypass closes. Each time vcm leaves the window, a 0.1 us kick therefore closes the bypass for about 4 us,
several time constants of the fast divider into the vcm filter capacitor. If vcm is still outside when the
bypass opens, the comparator flips again and kicks again. The kick is absent in DC.} 1700 2540 0 0 0.2 0.2 {}
N -300 2700 3900 2700 {lab=vdd}
N -300 3400 3900 3400 {lab=vss}
C {lab_pin.sym} -300 2700 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} -300 3400 0 0 {name=l189 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -140 2730 0 0 {name=MWAOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} -160 2730 0 0 {name=l190 lab=en_buf}
C {lab_pin.sym} -120 2730 0 1 {name=l191 lab=vdd}
T {off pull} -260 2800 0 0 0.2 0.2 {}
N -120 2760 -120 2950 {lab=wa_out}
N -120 2950 80 2950 {lab=wa_out}
C {lab_wire.sym} 0 2950 0 0 {name=l192 lab=wa_out}
C {sky130_fd_pr/pfet_01v8.sym} 100 2730 0 1 {name=MWAP1 W=2 L=2 nf=1}
C {lab_pin.sym} 80 2730 0 0 {name=l193 lab=vdd}
T {mirror output} -60 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2730 0 0 {name=MWAP2 W=2 L=2 nf=1}
C {lab_pin.sym} 280 2730 0 1 {name=l194 lab=vdd}
T {mirror diode} 300 2790 0 0 0.2 0.2 {}
N 120 2730 240 2730 {lab=wa_diode}
N 240 2730 240 2760 {lab=wa_diode}
N 240 2760 280 2760 {lab=wa_diode}
N 80 2760 80 2950 {lab=wa_out}
N 80 2950 80 3170 {lab=wa_out}
N 280 2760 280 3170 {lab=wa_diode}
C {lab_wire.sym} 280 3000 0 0 {name=l195 lab=wa_diode}
C {sky130_fd_pr/nfet_01v8.sym} 60 3200 0 0 {name=MWA1 W=8 L=2 nf=1}
C {lab_pin.sym} 40 3200 0 0 {name=l196 lab=vcm_div}
C {lab_pin.sym} 80 3200 0 1 {name=l197 lab=vss}
T {weak inversion, 1x} -110 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3200 0 1 {name=MWA2 W=13.6 L=2 nf=1}
C {lab_pin.sym} 320 3200 0 1 {name=l198 lab=vcm}
C {lab_pin.sym} 280 3200 0 0 {name=l199 lab=vss}
T {weak inversion, 1.7x} 300 3100 0 0 0.2 0.2 {}
N 80 3230 80 3260 {lab=wa_s}
N 80 3260 180 3260 {lab=wa_s}
N 180 3260 280 3260 {lab=wa_s}
N 280 3230 280 3260 {lab=wa_s}
C {lab_wire.sym} 130 3260 0 0 {name=l200 lab=wa_s}
N 180 3260 180 3340 {lab=wa_s}
C {sky130_fd_pr/nfet_01v8.sym} 160 3370 0 0 {name=MWATAIL W=2 L=4 nf=1}
C {lab_pin.sym} 140 3370 0 0 {name=l201 lab=vb_cmtail}
C {lab_pin.sym} 180 3370 0 1 {name=l202 lab=vss}
T {tail, 0.5 uA} 210 3310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 540 2730 0 0 {name=MWAOR W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 520 2730 0 0 {name=l203 lab=wa_out}
C {lab_pin.sym} 560 2730 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 2730 0 1 {name=MWBOR W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 780 2730 0 1 {name=l205 lab=wb_out}
C {lab_pin.sym} 740 2730 0 0 {name=l206 lab=vdd}
T {wired or} 575 2850 0 0 0.2 0.2 {}
N 560 2760 560 2800 {lab=outside}
N 740 2760 740 2800 {lab=outside}
N 560 2800 650 2800 {lab=outside}
N 650 2800 740 2800 {lab=outside}
N 650 2800 650 3200 {lab=outside}
N 560 3200 650 3200 {lab=outside}
N 650 3200 740 3200 {lab=outside}
N 560 3200 560 3340 {lab=outside}
N 740 3200 740 3340 {lab=outside}
C {lab_wire.sym} 650 3000 0 0 {name=l207 lab=outside}
C {sky130_fd_pr/nfet_01v8.sym} 540 3370 0 0 {name=MOUTSIDE W=1 L=4 nf=1}
C {lab_pin.sym} 520 3370 0 0 {name=l208 lab=vb_cmtail}
C {lab_pin.sym} 560 3370 0 1 {name=l209 lab=vss}
T {or load, 0.25 uA} 580 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3370 0 1 {name=MOUTSIDEOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 780 3370 0 1 {name=l210 lab=en_b}
C {lab_pin.sym} 740 3370 0 0 {name=l211 lab=vss}
T {off pull} 760 3290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1040 2730 0 1 {name=MWBP2 W=2 L=2 nf=1}
C {lab_pin.sym} 1020 2730 0 0 {name=l212 lab=vdd}
T {mirror diode} 900 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2730 0 0 {name=MWBP1 W=2 L=2 nf=1}
C {lab_pin.sym} 1220 2730 0 1 {name=l213 lab=vdd}
T {mirror output} 1240 2800 0 0 0.2 0.2 {}
N 1060 2730 1180 2730 {lab=wb_diode}
N 1060 2730 1060 2760 {lab=wb_diode}
N 1060 2760 1020 2760 {lab=wb_diode}
N 1020 2760 1020 3170 {lab=wb_diode}
C {lab_wire.sym} 1020 3000 0 0 {name=l214 lab=wb_diode}
N 1220 2760 1220 2950 {lab=wb_out}
N 1220 2950 1220 3170 {lab=wb_out}
N 1220 2950 1420 2950 {lab=wb_out}
N 1420 2760 1420 2950 {lab=wb_out}
C {lab_wire.sym} 1300 2950 0 0 {name=l215 lab=wb_out}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2730 0 1 {name=MWBOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 1460 2730 0 1 {name=l216 lab=en_buf}
C {lab_pin.sym} 1420 2730 0 0 {name=l217 lab=vdd}
T {off pull} 1460 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MWB2 W=13.6 L=2 nf=1}
C {lab_pin.sym} 980 3200 0 0 {name=l218 lab=vcm_div}
C {lab_pin.sym} 1020 3200 0 1 {name=l219 lab=vss}
T {weak inversion, 1.7x} 860 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3200 0 1 {name=MWB1 W=8 L=2 nf=1}
C {lab_pin.sym} 1260 3200 0 1 {name=l220 lab=vcm}
C {lab_pin.sym} 1220 3200 0 0 {name=l221 lab=vss}
T {weak inversion, 1x} 1260 3100 0 0 0.2 0.2 {}
N 1220 3230 1220 3260 {lab=wb_s}
N 1220 3260 1120 3260 {lab=wb_s}
N 1120 3260 1020 3260 {lab=wb_s}
N 1020 3230 1020 3260 {lab=wb_s}
C {lab_wire.sym} 1170 3260 0 0 {name=l222 lab=wb_s}
N 1120 3260 1120 3340 {lab=wb_s}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3370 0 1 {name=MWBTAIL W=2 L=4 nf=1}
C {lab_pin.sym} 1160 3370 0 1 {name=l223 lab=vb_cmtail}
C {lab_pin.sym} 1120 3370 0 0 {name=l224 lab=vss}
T {tail, 0.5 uA} 1140 3310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 2730 0 0 {name=MOUTP W=0.42 L=1 nf=1}
C {lab_pin.sym} 1720 2730 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3370 0 0 {name=MOUTN W=0.42 L=1 nf=1}
C {lab_pin.sym} 1720 3370 0 1 {name=l226 lab=vss}
N 1680 2730 1680 3370 {lab=outside}
C {lab_pin.sym} 1680 3050 0 0 {name=l227 lab=outside}
N 1720 2760 1720 3340 {lab=out_b}
C {lab_wire.sym} 1720 3050 0 0 {name=l228 lab=out_b}
T {long, limits
crowbar} 1740 2800 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 2730 0 0 {name=MOUTDP W=0.42 L=20 nf=1}
C {lab_pin.sym} 2020 2730 0 1 {name=l229 lab=vdd}
T {weak pull-up,
sets the kick} 2060 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3370 0 0 {name=MOUTDN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2020 3370 0 1 {name=l230 lab=vss}
T {fast re-arm} 2060 3320 0 0 0.2 0.2 {}
N 1980 2730 1980 3370 {lab=out_b}
C {lab_pin.sym} 1980 3050 0 0 {name=l231 lab=out_b}
N 2020 2760 2020 3050 {lab=out_late}
N 2020 3050 2020 3340 {lab=out_late}
N 2020 3050 2160 3050 {lab=out_late}
N 2160 3050 2160 3090 {lab=out_late}
C {lab_wire.sym} 2090 3050 0 0 {name=l232 lab=out_late}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 3120 0 0 {name=COUT W=5 L=5}
N 2160 3150 2160 3400 {lab=vss}
T {50 fF} 2240 3150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 2730 0 0 {name=MKICKP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2380 2730 0 0 {name=l233 lab=out_b}
C {lab_pin.sym} 2420 2730 0 1 {name=l234 lab=vdd}
N 2420 2760 2420 2820 {lab=kick_mid}
C {lab_wire.sym} 2420 2790 0 0 {name=l235 lab=kick_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2850 0 0 {name=MKICKP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2380 2850 0 0 {name=l236 lab=out_late}
C {lab_pin.sym} 2420 2850 0 1 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3370 0 0 {name=MKICKN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2380 3370 0 0 {name=l238 lab=out_b}
C {lab_pin.sym} 2420 3370 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 3370 0 0 {name=MKICKN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 2540 3370 0 0 {name=l240 lab=out_late}
C {lab_pin.sym} 2580 3370 0 1 {name=l241 lab=vss}
N 2420 2880 2420 3280 {lab=kick}
N 2420 3280 2420 3340 {lab=kick}
N 2580 3280 2580 3340 {lab=kick}
N 2420 3280 2580 3280 {lab=kick}
C {lab_wire.sym} 2500 3280 0 0 {name=l242 lab=kick}
T {kick nor} 2460 3000 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2800 2730 0 0 {name=MSTRETCHP W=1 L=4 nf=1}
C {lab_pin.sym} 2780 2730 0 0 {name=l243 lab=vb_tail}
C {lab_pin.sym} 2820 2730 0 1 {name=l244 lab=vdd}
T {slow release, 0.2 uA} 2840 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2730 0 1 {name=MSTRETCHOFF W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3020 2730 0 1 {name=l245 lab=en_buf}
C {lab_pin.sym} 2980 2730 0 0 {name=l246 lab=vdd}
T {off pull} 3040 2760 0 0 0.2 0.2 {}
N 2820 2760 2820 2800 {lab=recent_b}
N 2820 2800 2820 3050 {lab=recent_b}
N 2820 3050 2820 3340 {lab=recent_b}
N 2980 2760 2980 2800 {lab=recent_b}
N 2820 2800 2980 2800 {lab=recent_b}
N 2820 3050 3000 3050 {lab=recent_b}
N 3000 3050 3000 3090 {lab=recent_b}
C {lab_wire.sym} 2900 3050 0 0 {name=l247 lab=recent_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3120 0 0 {name=CSTRETCH W=22 L=22}
N 3000 3150 3000 3400 {lab=vss}
T {1 pF} 3080 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3370 0 0 {name=MSTRETCHN W=1 L=0.15 nf=1}
C {lab_pin.sym} 2780 3370 0 0 {name=l248 lab=kick}
C {lab_pin.sym} 2820 3370 0 1 {name=l249 lab=vss}
T {empties 1 pF
within the kick} 2840 3300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 2730 0 0 {name=MSETTLEBP W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3320 2730 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 3370 0 0 {name=MSETTLEBN W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3320 3370 0 1 {name=l251 lab=vss}
N 3280 2730 3280 3370 {lab=settle}
C {lab_pin.sym} 3280 3050 0 0 {name=l252 lab=settle}
N 3320 2760 3320 3340 {lab=settle_b}
C {lab_wire.sym} 3320 3050 0 0 {name=l253 lab=settle_b}
T {settle inverter} 3340 2800 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 2730 0 0 {name=MBYP1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3580 2730 0 0 {name=l254 lab=settle_b}
C {lab_pin.sym} 3620 2730 0 1 {name=l255 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3760 2730 0 0 {name=MBYP2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3740 2730 0 0 {name=l256 lab=recent_b}
C {lab_pin.sym} 3780 2730 0 1 {name=l257 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3250 0 0 {name=MBYN1 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3580 3250 0 0 {name=l258 lab=settle_b}
C {lab_pin.sym} 3620 3250 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3370 0 0 {name=MBYN2 W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 3580 3370 0 0 {name=l260 lab=recent_b}
C {lab_pin.sym} 3620 3370 0 1 {name=l261 lab=vss}
N 3620 2760 3620 2820 {lab=bypass}
N 3620 2820 3620 3220 {lab=bypass}
N 3780 2760 3780 2820 {lab=bypass}
N 3620 2820 3780 2820 {lab=bypass}
C {lab_wire.sym} 3700 2820 0 0 {name=l262 lab=bypass}
N 3620 3280 3620 3340 {lab=bypass_mid}
C {lab_wire.sym} 3620 3310 0 0 {name=l263 lab=bypass_mid}
T {bypass nand} 3660 3000 0 0 0.2 0.2 {}

T {FAST DIVIDER AND VCM BYPASS} -300 3480 0 0 0.4 0.4 {}
T {The fast divider (400 kohm) is in parallel with the always-on divider while enabled, so vcm follows
vcm_div within about 0.2 us when the bypass closes. Switching it with the bypass instead put a 45 mV
glitch on vcm_div at each opening, which the comparator took for a new trip.} -300 3540 0 0 0.2 0.2 {}
N -300 3700 900 3700 {lab=vdd}
N -300 5500 900 5500 {lab=vss}
C {lab_pin.sym} -300 3700 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} -300 5500 0 0 {name=l265 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 3730 0 0 {name=MFDIVP W=8 L=0.5 nf=1}
C {lab_pin.sym} -20 3730 0 0 {name=l266 lab=en_b}
C {lab_pin.sym} 20 3730 0 1 {name=l267 lab=vdd}
T {top switch, 1.5 kohm} 120 3720 0 0 0.2 0.2 {}
N 20 3760 20 3790 {lab=fdiv_top}
C {lab_wire.sym} 20 3775 0 0 {name=l268 lab=fdiv_top}
C {sky130_fd_pr/res_high_po.sym} 20 3820 0 0 {name=RFDIV1 W=1 L=60.4}
N 20 3850 20 3870 {lab=fdiv1}
C {lab_wire.sym} 20 3860 0 0 {name=l269 lab=fdiv1}
C {sky130_fd_pr/res_high_po.sym} 20 3900 0 0 {name=RFDIV2 W=1 L=60.4}
N 20 3930 20 3950 {lab=fdiv2}
C {lab_wire.sym} 20 3940 0 0 {name=l270 lab=fdiv2}
C {sky130_fd_pr/res_high_po.sym} 20 3980 0 0 {name=RFDIV3 W=1 L=60.4}
N 20 4010 20 4030 {lab=fdiv3}
C {lab_wire.sym} 20 4020 0 0 {name=l271 lab=fdiv3}
C {sky130_fd_pr/res_high_po.sym} 20 4060 0 0 {name=RFDIV4 W=1 L=60.4}
N 20 4090 20 4110 {lab=fdiv4}
C {lab_wire.sym} 20 4100 0 0 {name=l272 lab=fdiv4}
C {sky130_fd_pr/res_high_po.sym} 20 4140 0 0 {name=RFDIV5 W=1 L=60.4}
N 20 4170 20 4190 {lab=fdiv5}
C {lab_wire.sym} 20 4180 0 0 {name=l273 lab=fdiv5}
C {sky130_fd_pr/res_high_po.sym} 20 4220 0 0 {name=RFDIV6 W=1 L=60.4}
N 20 4250 20 4270 {lab=fdiv6}
C {lab_wire.sym} 20 4260 0 0 {name=l274 lab=fdiv6}
C {sky130_fd_pr/res_high_po.sym} 20 4300 0 0 {name=RFDIV7 W=1 L=60.4}
N 20 4330 20 4350 {lab=fdiv7}
C {lab_wire.sym} 20 4340 0 0 {name=l275 lab=fdiv7}
C {sky130_fd_pr/res_high_po.sym} 20 4380 0 0 {name=RFDIV8 W=1 L=60.4}
N 20 4410 20 4430 {lab=fdiv8}
C {lab_wire.sym} 20 4420 0 0 {name=l276 lab=fdiv8}
C {sky130_fd_pr/res_high_po.sym} 20 4460 0 0 {name=RFDIV9 W=1 L=60.4}
N 20 4490 20 4510 {lab=fdiv9}
C {lab_wire.sym} 20 4500 0 0 {name=l277 lab=fdiv9}
C {sky130_fd_pr/res_high_po.sym} 20 4540 0 0 {name=RFDIV10 W=1 L=60.4}
N 20 4570 20 4580 {lab=vcm_div}
N 20 4580 20 4590 {lab=vcm_div}
C {sky130_fd_pr/res_high_po.sym} 20 4620 0 0 {name=RFDIV11 W=1 L=60.4}
N 20 4650 20 4670 {lab=fdiv11}
C {lab_wire.sym} 20 4660 0 0 {name=l278 lab=fdiv11}
C {sky130_fd_pr/res_high_po.sym} 20 4700 0 0 {name=RFDIV12 W=1 L=60.4}
N 20 4730 20 4750 {lab=fdiv12}
C {lab_wire.sym} 20 4740 0 0 {name=l279 lab=fdiv12}
C {sky130_fd_pr/res_high_po.sym} 20 4780 0 0 {name=RFDIV13 W=1 L=60.4}
N 20 4810 20 4830 {lab=fdiv13}
C {lab_wire.sym} 20 4820 0 0 {name=l280 lab=fdiv13}
C {sky130_fd_pr/res_high_po.sym} 20 4860 0 0 {name=RFDIV14 W=1 L=60.4}
N 20 4890 20 4910 {lab=fdiv14}
C {lab_wire.sym} 20 4900 0 0 {name=l281 lab=fdiv14}
C {sky130_fd_pr/res_high_po.sym} 20 4940 0 0 {name=RFDIV15 W=1 L=60.4}
N 20 4970 20 4990 {lab=fdiv15}
C {lab_wire.sym} 20 4980 0 0 {name=l282 lab=fdiv15}
C {sky130_fd_pr/res_high_po.sym} 20 5020 0 0 {name=RFDIV16 W=1 L=60.4}
N 20 5050 20 5070 {lab=fdiv16}
C {lab_wire.sym} 20 5060 0 0 {name=l283 lab=fdiv16}
C {sky130_fd_pr/res_high_po.sym} 20 5100 0 0 {name=RFDIV17 W=1 L=60.4}
N 20 5130 20 5150 {lab=fdiv17}
C {lab_wire.sym} 20 5140 0 0 {name=l284 lab=fdiv17}
C {sky130_fd_pr/res_high_po.sym} 20 5180 0 0 {name=RFDIV18 W=1 L=60.4}
N 20 5210 20 5230 {lab=fdiv18}
C {lab_wire.sym} 20 5220 0 0 {name=l285 lab=fdiv18}
C {sky130_fd_pr/res_high_po.sym} 20 5260 0 0 {name=RFDIV19 W=1 L=60.4}
N 20 5290 20 5310 {lab=fdiv19}
C {lab_wire.sym} 20 5300 0 0 {name=l286 lab=fdiv19}
C {sky130_fd_pr/res_high_po.sym} 20 5340 0 0 {name=RFDIV20 W=1 L=60.4}
N 20 5370 20 5440 {lab=fdiv_low}
C {lab_wire.sym} 20 5405 0 0 {name=l287 lab=fdiv_low}
N 0 3820 0 5340 {lab=vss}
C {lab_pin.sym} 0 3820 0 0 {name=l288 lab=vss}
T {10 over 10 units,
0.5 vdd} 140 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5470 0 0 {name=MFDIVN W=4 L=0.5 nf=1}
C {lab_pin.sym} -20 5470 0 0 {name=l289 lab=en_buf}
C {lab_pin.sym} 20 5470 0 1 {name=l290 lab=vss}
T {bottom switch, 1 kohm} 120 5460 0 0 0.2 0.2 {}

N 20 4580 200 4580 {lab=vcm_div}
N 200 4580 420 4580 {lab=vcm_div}
N 420 4580 600 4580 {lab=vcm_div}
N 200 4580 200 4640 {lab=vcm_div}
T {The bypass sits in its own p-well on vcm_div,
so no reverse-biased junction touches vcm.} 300 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4520 0 0 {name=MBYPASS W=2 L=0.5 nf=1}
C {lab_pin.sym} 380 4520 0 0 {name=l291 lab=bypass}
C {lab_pin.sym} 420 4520 0 1 {name=l292 lab=vcm_div}
T {body-tied, settle
or window trip} 460 4460 0 0 0.2 0.2 {}
N 420 4550 420 4580 {lab=vcm_div}
N 420 4490 420 4400 {lab=vcm}
C {sky130_fd_pr/diode.sym} 600 4550 0 0 {name=DBYPASS model=model__parasitic__diode_pw2dn area=16 perim=16}
C {lab_pin.sym} 600 4520 0 1 {name=l293 lab=vdd}
T {p-well to deep n-well,
4 x 4 um} 780 4540 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 380 -800 0 0 {name=p3 lab=iref}
C {iopin.sym} -20 -915 0 1 {name=p4 lab=en}
C {iopin.sym} 5060 -130 0 0 {name=p5 lab=vcm_div}
C {iopin.sym} 5320 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} 2720 -800 0 0 {name=p7 lab=idelay}
C {iopin.sym} 5600 0 0 0 {name=p8 lab=vovf}
C {iopin.sym} 3470 800 0 0 {name=p9 lab=isink_folp}
C {iopin.sym} 3770 800 0 0 {name=p10 lab=isink_foln}
C {iopin.sym} 1460 0 0 0 {name=p11 lab=vb_tail}
C {iopin.sym} 4020 0 0 0 {name=p12 lab=vb_pload}
C {iopin.sym} 4520 0 0 0 {name=p13 lab=vb_pcas}
C {iopin.sym} 1920 0 0 0 {name=p14 lab=vb_ncas}
C {iopin.sym} 2320 0 0 0 {name=p15 lab=vb_bleed}
C {iopin.sym} 380 -300 0 0 {name=p16 lab=vb_cmtail}
N -200 -1000 5900 -1000 {lab=vdd}
N -200 1000 5900 1000 {lab=vss}

T {ENABLE} -100 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -970 0 0 {name=MENP W=1 L=0.15 nf=1}
T {enable inverter} 100 -975 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -970 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -860 0 0 {name=MENN W=0.5 L=0.15 nf=1}
T {enable inverter} 100 -865 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -860 0 1 {name=l2 lab=vss}
N -20 -970 -20 -860 {lab=en}
N 20 -940 20 -890 {lab=en_b}
C {lab_wire.sym} 20 -915 0 0 {name=l3 lab=en_b}
N 20 -830 20 1000 {lab=vss}

T {REFERENCE} 300 -1100 0 0 0.3 0.3 {}
N 380 -800 380 -700 {lab=iref}
N 380 -700 380 -530 {lab=iref}
N 380 -700 1100 -700 {lab=iref}
C {lab_wire.sym} 740 -700 0 0 {name=l4 lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 360 -500 0 0 {name=MREFSW W=2 L=0.15 nf=1}
T {blocks iref when off} 460 -505 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -500 0 0 {name=l5 lab=en}
C {lab_pin.sym} 380 -500 0 1 {name=l6 lab=vss}
N 380 -470 380 -300 {lab=vb_cmtail}
N 380 -300 380 800 {lab=vb_cmtail}
N 380 800 380 940 {lab=vb_cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 360 970 0 0 {name=MREF W=8 L=4 nf=4}
T {iref diode, 2 um fingers} 400 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 970 0 1 {name=l7 lab=vss}
N 340 970 340 940 {lab=vb_cmtail}
N 340 940 380 940 {lab=vb_cmtail}
N 380 800 740 800 {lab=vb_cmtail}
C {lab_wire.sym} 560 800 0 0 {name=l8 lab=vb_cmtail}
N 740 800 740 940 {lab=vb_cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 720 970 0 0 {name=MOFFREF W=1 L=0.15 nf=1}
T {off pull} 740 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 970 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 740 970 0 1 {name=l10 lab=vss}
N 1100 -700 1100 -530 {lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -500 0 0 {name=MREFOFF W=2 L=0.15 nf=1}
T {takes iref when off,
pin near vss} 1180 -505 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -500 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 1100 -500 0 1 {name=l12 lab=vss}
N 1100 -470 1100 1000 {lab=vss}

T {TAIL LINE} 1400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -970 0 0 {name=MPTAIL W=10 L=2 nf=2}
T {tail 1/25,
5 um fingers} 1480 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -970 0 1 {name=l13 lab=vdd}
N 1420 -970 1420 -940 {lab=vb_tail}
N 1420 -940 1460 -940 {lab=vb_tail}
N 1460 -940 1460 -900 {lab=vb_tail}
N 1460 -900 1460 0 {lab=vb_tail}
N 1460 0 1460 940 {lab=vb_tail}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -970 0 1 {name=MOFFTAIL W=1 L=0.15 nf=1}
T {off pull} 1680 -900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -970 0 1 {name=l14 lab=en}
C {lab_pin.sym} 1620 -970 0 0 {name=l15 lab=vdd}
N 1620 -940 1620 -900 {lab=vb_tail}
N 1460 -900 1620 -900 {lab=vb_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1440 970 0 0 {name=MNTAIL W=16 L=4 nf=8}
T {4 uA into tail diode} 1480 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 0 {name=l16 lab=vb_cmtail}
C {lab_pin.sym} 1460 970 0 1 {name=l17 lab=vss}

T {NCAS LINE} 1840 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -970 0 0 {name=MPNCAS W=5 L=2 nf=1}
T {2 uA, tail finger} 1940 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -970 0 0 {name=l18 lab=vb_tail}
C {lab_pin.sym} 1920 -970 0 1 {name=l19 lab=vdd}
N 1920 -940 1920 0 {lab=vb_ncas}
N 1920 0 1920 650 {lab=vb_ncas}
N 1920 650 1920 730 {lab=vb_ncas}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 1 {name=MOFFNCAS W=1 L=0.15 nf=1}
T {off pull} 2140 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 680 0 1 {name=l20 lab=en_b}
C {lab_pin.sym} 2080 680 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2080 710 0 0 {name=l22 lab=vss}
N 1920 650 2080 650 {lab=vb_ncas}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=MNNCAS W=4 L=1 nf=1}
T {cascode replica at 2 uA} 1660 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 760 0 1 {name=l23 lab=vss}
N 1880 760 1880 730 {lab=vb_ncas}
N 1880 730 1920 730 {lab=vb_ncas}
N 1920 790 1920 850 {lab=sncas}
C {lab_wire.sym} 1920 820 0 0 {name=l24 lab=sncas}
C {sky130_fd_pr/res_high_po.sym} 1920 880 0 0 {name=RNCAS W=0.35 L=230}
T {0.46 V, mirror headroom} 1660 880 0 0 0.2 0.2 {}
N 1900 880 1900 910 {lab=vss}
N 1900 910 1920 910 {lab=vss}
N 1920 910 1920 1000 {lab=vss}

T {BLEED LINE} 2260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -970 0 0 {name=MPBLEED W=5 L=2 nf=1}
T {2 uA, tail finger} 2340 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 -970 0 0 {name=l25 lab=vb_tail}
C {lab_pin.sym} 2320 -970 0 1 {name=l26 lab=vdd}
N 2320 -940 2320 0 {lab=vb_bleed}
N 2320 0 2320 170 {lab=vb_bleed}
N 2320 170 2320 430 {lab=vb_bleed}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 1 {name=MOFFBLEED W=1 L=0.15 nf=1}
T {off pull} 2540 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 200 0 1 {name=l27 lab=en_b}
C {lab_pin.sym} 2480 200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2480 230 0 0 {name=l29 lab=vss}
N 2320 170 2480 170 {lab=vb_bleed}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=MNBLEED W=2 L=4 nf=1}
T {fixed bleed 1/15,
one finger} 2340 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 460 0 1 {name=l30 lab=vss}
N 2280 460 2280 430 {lab=vb_bleed}
N 2280 430 2320 430 {lab=vb_bleed}
N 2320 490 2320 510 {lab=sbleed}
C {lab_wire.sym} 2320 500 0 0 {name=l31 lab=sbleed}
C {sky130_fd_pr/res_high_po.sym} 2320 540 0 0 {name=RBLEED1 W=1 L=122.7}
N 2320 570 2320 600 {lab=rbleed1}
C {lab_wire.sym} 2320 585 0 0 {name=l32 lab=rbleed1}
C {sky130_fd_pr/res_high_po.sym} 2320 630 0 0 {name=RBLEED2 W=1 L=122.7}
N 2320 660 2320 690 {lab=rbleed2}
C {lab_wire.sym} 2320 675 0 0 {name=l33 lab=rbleed2}
C {sky130_fd_pr/res_high_po.sym} 2320 720 0 0 {name=RBLEED3 W=1 L=122.7}
N 2320 750 2320 780 {lab=rbleed3}
C {lab_wire.sym} 2320 765 0 0 {name=l34 lab=rbleed3}
C {sky130_fd_pr/res_high_po.sym} 2320 810 0 0 {name=RBLEED4 W=1 L=122.7}
N 2320 840 2320 870 {lab=rbleed4}
C {lab_wire.sym} 2320 855 0 0 {name=l35 lab=rbleed4}
C {sky130_fd_pr/res_high_po.sym} 2320 900 0 0 {name=RBLEED5 W=1 L=122.7}
N 2320 930 2320 1000 {lab=vss}
N 2300 540 2300 900 {lab=vss}
C {lab_pin.sym} 2300 900 0 0 {name=l36 lab=vss}
T {bleed degeneration x5} 2440 720 0 0 0.2 0.2 {}

T {DELAY CURRENT} 2660 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -970 0 0 {name=MPDELAY W=5 L=17 nf=1}
T {0.2 uA delay charge,
long} 2740 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -970 0 0 {name=l37 lab=vb_tail}
C {lab_pin.sym} 2720 -970 0 1 {name=l38 lab=vdd}
N 2720 -940 2720 -800 {lab=idelay}

T {FOLLOWER SINKS} 3200 -1100 0 0 0.3 0.3 {}
T {The sinks run at a quarter of the reference's current density,
for a low vdsat under the output's troughs.} 3300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -970 0 1 {name=MPSINK W=5 L=2 nf=1}
T {2 uA, tail finger} 3290 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 3270 -970 0 1 {name=l41 lab=vb_tail}
C {lab_pin.sym} 3230 -970 0 0 {name=l42 lab=vdd}
N 3230 -940 3230 0 {lab=vb_sink}
C {lab_wire.sym} 3230 0 0 0 {name=l43 lab=vb_sink}
N 3230 0 3230 240 {lab=vb_sink}
N 3230 240 3230 940 {lab=vb_sink}
C {sky130_fd_pr/nfet_01v8.sym} 3050 270 0 0 {name=MOFFSINK W=1 L=0.15 nf=1}
T {off pull} 2950 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 3030 270 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 3070 270 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3070 300 0 1 {name=l46 lab=vss}
N 3070 240 3230 240 {lab=vb_sink}
C {sky130_fd_pr/nfet_01v8.sym} 3250 970 0 1 {name=MNSINK W=32 L=4 nf=8}
T {sink diode,
0.25 uA per square} 3090 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 3230 970 0 0 {name=l47 lab=vss}
N 3270 970 3270 940 {lab=vb_sink}
N 3270 940 3230 940 {lab=vb_sink}
C {sky130_fd_pr/nfet_01v8.sym} 3450 970 0 0 {name=MSINKP W=16 L=4 nf=4}
T {follower sink, 1 uA} 3490 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 3430 970 0 0 {name=l48 lab=vb_sink}
C {lab_pin.sym} 3470 970 0 1 {name=l49 lab=vss}
N 3470 940 3470 800 {lab=isink_folp}
C {sky130_fd_pr/nfet_01v8.sym} 3750 970 0 0 {name=MSINKN W=16 L=4 nf=4}
T {follower sink, 1 uA} 3790 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 3730 970 0 0 {name=l50 lab=vb_sink}
C {lab_pin.sym} 3770 970 0 1 {name=l51 lab=vss}
N 3770 940 3770 800 {lab=isink_foln}

T {LOAD LINE} 3940 -1100 0 0 0.3 0.3 {}
N 4020 -1000 4020 -970 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4020 -940 0 0 {name=RPLOAD1 W=1 L=60.4}
N 4020 -910 4020 -880 {lab=rpload1}
C {lab_wire.sym} 4020 -895 0 0 {name=l52 lab=rpload1}
C {sky130_fd_pr/res_high_po.sym} 4020 -850 0 0 {name=RPLOAD2 W=1 L=60.4}
N 4020 -820 4020 -790 {lab=rpload2}
C {lab_wire.sym} 4020 -805 0 0 {name=l53 lab=rpload2}
C {sky130_fd_pr/res_high_po.sym} 4020 -760 0 0 {name=RPLOAD3 W=1 L=60.4}
N 4020 -730 4020 -700 {lab=rpload3}
C {lab_wire.sym} 4020 -715 0 0 {name=l54 lab=rpload3}
C {sky130_fd_pr/res_high_po.sym} 4020 -670 0 0 {name=RPLOAD4 W=1 L=60.4}
N 4020 -640 4020 -600 {lab=spload}
C {lab_wire.sym} 4020 -620 0 0 {name=l55 lab=spload}
N 4000 -940 4000 -670 {lab=vss}
C {lab_pin.sym} 4000 -670 0 0 {name=l56 lab=vss}
T {load degeneration x4} 4120 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -570 0 0 {name=MPPLOAD W=10 L=2 nf=1}
T {load 1/4, one finger} 4120 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -570 0 1 {name=l57 lab=vdd}
N 3980 -570 3980 -540 {lab=vb_pload}
N 3980 -540 4020 -540 {lab=vb_pload}
N 4020 -540 4020 -340 {lab=vb_pload}
N 4020 -340 4020 0 {lab=vb_pload}
N 4020 0 4020 940 {lab=vb_pload}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -370 0 1 {name=MOFFPLOAD W=1 L=0.15 nf=1}
T {off pull} 4240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -370 0 1 {name=l58 lab=en}
C {lab_pin.sym} 4180 -370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 4180 -400 0 0 {name=l60 lab=vdd}
N 4020 -340 4180 -340 {lab=vb_pload}
C {sky130_fd_pr/nfet_01v8.sym} 4000 970 0 0 {name=MNPLOAD W=10 L=4 nf=5}
T {2.5 uA} 4040 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 970 0 0 {name=l61 lab=vb_cmtail}
C {lab_pin.sym} 4020 970 0 1 {name=l62 lab=vss}

T {PCAS LINE} 4440 -1100 0 0 0.3 0.3 {}
N 4520 -1000 4520 -970 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4520 -940 0 0 {name=RPCAS W=0.35 L=481}
T {0.48 V, load headroom} 4620 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} 4500 -940 0 0 {name=l63 lab=vss}
N 4520 -910 4520 -880 {lab=spcas}
C {lab_wire.sym} 4520 -895 0 0 {name=l64 lab=spcas}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -850 0 0 {name=MPPCAS W=4 L=1 nf=1}
T {cascode replica at 1 uA} 4620 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 4520 -850 0 1 {name=l65 lab=spcas}
N 4480 -850 4480 -820 {lab=vb_pcas}
N 4480 -820 4520 -820 {lab=vb_pcas}
N 4520 -820 4520 -690 {lab=vb_pcas}
N 4520 -690 4520 0 {lab=vb_pcas}
N 4520 0 4520 940 {lab=vb_pcas}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -720 0 1 {name=MOFFPCAS W=1 L=0.15 nf=1}
T {off pull} 4740 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 -720 0 1 {name=l66 lab=en}
C {lab_pin.sym} 4680 -720 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 4680 -750 0 0 {name=l68 lab=vdd}
N 4520 -690 4680 -690 {lab=vb_pcas}
C {sky130_fd_pr/nfet_01v8.sym} 4500 970 0 0 {name=MNPCAS W=4 L=4 nf=2}
T {1 uA} 4540 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 970 0 0 {name=l69 lab=vb_cmtail}
C {lab_pin.sym} 4520 970 0 1 {name=l70 lab=vss}

T {VCM DIVIDER AND FILTER} 4880 -1100 0 0 0.3 0.3 {}
T {The divider stays on in power-down,
so vcm is ready when the start-up bypass opens.} 5020 -400 0 0 0.2 0.2 {}
T {10 over 10 units, 0.5 vdd} 5020 -600 0 0 0.2 0.2 {}
N 4920 -1000 4920 -970 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 4920 -940 0 0 {name=RDIV1 W=0.35 L=401}
N 4920 -910 4920 -880 {lab=div1}
C {lab_wire.sym} 4920 -895 0 0 {name=l71 lab=div1}
C {sky130_fd_pr/res_high_po.sym} 4920 -850 0 0 {name=RDIV2 W=0.35 L=401}
N 4920 -820 4920 -790 {lab=div2}
C {lab_wire.sym} 4920 -805 0 0 {name=l72 lab=div2}
C {sky130_fd_pr/res_high_po.sym} 4920 -760 0 0 {name=RDIV3 W=0.35 L=401}
N 4920 -730 4920 -700 {lab=div3}
C {lab_wire.sym} 4920 -715 0 0 {name=l73 lab=div3}
C {sky130_fd_pr/res_high_po.sym} 4920 -670 0 0 {name=RDIV4 W=0.35 L=401}
N 4920 -640 4920 -610 {lab=div4}
C {lab_wire.sym} 4920 -625 0 0 {name=l74 lab=div4}
C {sky130_fd_pr/res_high_po.sym} 4920 -580 0 0 {name=RDIV5 W=0.35 L=401}
N 4920 -550 4920 -520 {lab=div5}
C {lab_wire.sym} 4920 -535 0 0 {name=l75 lab=div5}
C {sky130_fd_pr/res_high_po.sym} 4920 -490 0 0 {name=RDIV6 W=0.35 L=401}
N 4920 -460 4920 -430 {lab=div6}
C {lab_wire.sym} 4920 -445 0 0 {name=l76 lab=div6}
C {sky130_fd_pr/res_high_po.sym} 4920 -400 0 0 {name=RDIV7 W=0.35 L=401}
N 4920 -370 4920 -340 {lab=div7}
C {lab_wire.sym} 4920 -355 0 0 {name=l77 lab=div7}
C {sky130_fd_pr/res_high_po.sym} 4920 -310 0 0 {name=RDIV8 W=0.35 L=401}
N 4920 -280 4920 -250 {lab=div8}
C {lab_wire.sym} 4920 -265 0 0 {name=l78 lab=div8}
C {sky130_fd_pr/res_high_po.sym} 4920 -220 0 0 {name=RDIV9 W=0.35 L=401}
N 4920 -190 4920 -160 {lab=div9}
C {lab_wire.sym} 4920 -175 0 0 {name=l79 lab=div9}
C {sky130_fd_pr/res_high_po.sym} 4920 -130 0 0 {name=RDIV10 W=0.35 L=401}
N 4920 -100 4920 -85 {lab=vcm_div}
N 4920 -85 4920 -70 {lab=vcm_div}
C {sky130_fd_pr/res_high_po.sym} 4920 -40 0 0 {name=RDIV11 W=0.35 L=401}
N 4920 -10 4920 20 {lab=div11}
C {lab_wire.sym} 4920 5 0 0 {name=l80 lab=div11}
C {sky130_fd_pr/res_high_po.sym} 4920 50 0 0 {name=RDIV12 W=0.35 L=401}
N 4920 80 4920 110 {lab=div12}
C {lab_wire.sym} 4920 95 0 0 {name=l81 lab=div12}
C {sky130_fd_pr/res_high_po.sym} 4920 140 0 0 {name=RDIV13 W=0.35 L=401}
N 4920 170 4920 200 {lab=div13}
C {lab_wire.sym} 4920 185 0 0 {name=l82 lab=div13}
C {sky130_fd_pr/res_high_po.sym} 4920 230 0 0 {name=RDIV14 W=0.35 L=401}
N 4920 260 4920 290 {lab=div14}
C {lab_wire.sym} 4920 275 0 0 {name=l83 lab=div14}
C {sky130_fd_pr/res_high_po.sym} 4920 320 0 0 {name=RDIV15 W=0.35 L=401}
N 4920 350 4920 380 {lab=div15}
C {lab_wire.sym} 4920 365 0 0 {name=l84 lab=div15}
C {sky130_fd_pr/res_high_po.sym} 4920 410 0 0 {name=RDIV16 W=0.35 L=401}
N 4920 440 4920 470 {lab=div16}
C {lab_wire.sym} 4920 455 0 0 {name=l85 lab=div16}
C {sky130_fd_pr/res_high_po.sym} 4920 500 0 0 {name=RDIV17 W=0.35 L=401}
N 4920 530 4920 560 {lab=div17}
C {lab_wire.sym} 4920 545 0 0 {name=l86 lab=div17}
C {sky130_fd_pr/res_high_po.sym} 4920 590 0 0 {name=RDIV18 W=0.35 L=401}
N 4920 620 4920 650 {lab=div18}
C {lab_wire.sym} 4920 635 0 0 {name=l87 lab=div18}
C {sky130_fd_pr/res_high_po.sym} 4920 680 0 0 {name=RDIV19 W=0.35 L=401}
N 4920 710 4920 740 {lab=div19}
C {lab_wire.sym} 4920 725 0 0 {name=l88 lab=div19}
C {sky130_fd_pr/res_high_po.sym} 4920 770 0 0 {name=RDIV20 W=0.35 L=401}
N 4920 800 4920 1000 {lab=vss}
N 4900 -940 4900 770 {lab=vss}
C {lab_pin.sym} 4900 770 0 0 {name=l89 lab=vss}

N 4920 -85 5060 -85 {lab=vcm_div}
N 5060 -85 5200 -85 {lab=vcm_div}
N 5060 -85 5060 -130 {lab=vcm_div}
N 5200 -85 5200 -50 {lab=vcm_div}
C {sky130_fd_pr/pfet_01v8.sym} 5180 -20 0 0 {name=MPRA W=0.42 L=4 nf=1}
T {pseudo-resistor,
60 Tohm at tt} 5290 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 -20 0 1 {name=l90 lab=vcm_div}
N 5160 -20 5160 40 {lab=prmid}
N 5160 40 5200 40 {lab=prmid}
N 5200 10 5200 70 {lab=prmid}
C {lab_wire.sym} 5200 55 0 0 {name=l91 lab=prmid}
C {sky130_fd_pr/pfet_01v8.sym} 5220 100 2 0 {name=MPRB W=0.42 L=4 nf=1}
T {well on vcm_div,
no junction on vcm} 5290 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 100 0 0 {name=l92 lab=vcm_div}
N 5240 100 5240 40 {lab=prmid}
N 5240 40 5200 40 {lab=prmid}
N 5200 130 5200 200 {lab=vcm}
N 5200 200 5200 250 {lab=vcm}
N 5200 200 5320 200 {lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 280 0 0 {name=CVCM W=31.6 L=31.6}
T {2 pF, vcm pole below 1 Hz} 5220 320 0 0 0.2 0.2 {}
N 5200 310 5200 1000 {lab=vss}

T {OVERFLOW GATE} 5500 -1100 0 0 0.3 0.3 {}
T {vovf sits one pair Vsg and I R under vdd, so the ota's overflow halves
take over where the tail would keep only I R.} 5660 -200 0 0 0.2 0.2 {}
N 5600 -1000 5600 -970 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 5600 -940 0 0 {name=RVOVF W=1 L=224}
T {I R 0.16 V at ss_cold,
inputs 0.1 V under vovf} 5660 -970 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 -940 0 0 {name=l93 lab=vss}
N 5600 -910 5600 -880 {lab=sref}
C {lab_wire.sym} 5600 -895 0 0 {name=l94 lab=sref}
C {sky130_fd_pr/pfet_01v8.sym} 5580 -850 0 0 {name=MPVOVF W=20 L=1 nf=2}
T {pair density,
0.1 uA/um} 5660 -870 0 0 0.2 0.2 {}
C {lab_pin.sym} 5600 -850 0 1 {name=l95 lab=sref}
N 5560 -850 5560 -820 {lab=vovf}
N 5560 -820 5600 -820 {lab=vovf}
N 5600 -820 5600 -690 {lab=vovf}
N 5600 -690 5600 0 {lab=vovf}
N 5600 0 5600 940 {lab=vovf}
C {sky130_fd_pr/pfet_01v8.sym} 5780 -720 0 1 {name=MOFFVOVF W=1 L=0.15 nf=1}
T {off pull, overflow off} 5820 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 5800 -720 0 1 {name=l96 lab=en}
C {lab_pin.sym} 5760 -720 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 5760 -750 0 0 {name=l98 lab=vdd}
N 5600 -690 5760 -690 {lab=vovf}
C {sky130_fd_pr/nfet_01v8.sym} 5580 970 0 0 {name=MNVOVF W=8 L=4 nf=4}
T {2 uA, copy of the iref diode,
no degeneration for room at ss_cold} 5620 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 5560 970 0 0 {name=l99 lab=vb_cmtail}
C {lab_pin.sym} 5600 970 0 1 {name=l100 lab=vss}

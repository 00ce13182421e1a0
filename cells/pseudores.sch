v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 360 0 1 {name=p2 lab=vss}
C {iopin.sym} -220 -200 0 1 {name=p3 lab=out}
C {iopin.sym} 860 200 0 0 {name=p4 lab=fol}
C {iopin.sym} 420 -260 0 0 {name=p5 lab=in}
C {iopin.sym} 740 -160 0 0 {name=p6 lab=settle}
N -360 -400 1600 -400 {lab=vdd}
N -360 360 1600 360 {lab=vss}
T {LEVEL SHIFT} -360 -360 0 0 0.3 0.3 {}
T {CHAIN AND FAST-SETTLE SWITCH} 180 -360 0 0 0.3 0.3 {}
T {WELL DIODES} 960 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -200 0 0 {name=MF W=8 L=2 nf=2 model=nfet_01v8_lvt}
T {follower in the substrate,
gain 0.85} -150 -250 0 0 0.2 0.2 {}
N -180 -230 -180 -400 {lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l1 lab=vss}
N -180 -170 -180 200 {lab=fol}
N -180 200 420 200 {lab=fol}
N 420 200 860 200 {lab=fol}

C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M3 W=0.42 L=5 nf=1}
T {as M1, drain only on in} 160 -150 0 0 0.2 0.2 {}
N 420 -190 420 -260 {lab=in}
N 380 -160 380 -190 {lab=in}
N 380 -190 420 -190 {lab=in}
N 420 -190 700 -190 {lab=in}
C {lab_pin.sym} 420 -160 0 1 {name=l2 lab=n2}
N 420 -130 700 -130 {lab=n2}
C {lab_wire.sym} 560 -130 0 0 {name=l16 lab=n2}
N 420 -130 420 -70 {lab=n2}

C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M2 W=0.42 L=5 nf=1}
T {as M1, well leaks to fol} 160 -30 0 0 0.2 0.2 {}
N 380 -40 380 -70 {lab=n2}
N 380 -70 420 -70 {lab=n2}
N 420 -70 700 -70 {lab=n2}
C {lab_pin.sym} 420 -40 0 1 {name=l3 lab=n1}
N 420 -10 700 -10 {lab=n1}
C {lab_wire.sym} 560 -10 0 0 {name=l17 lab=n1}
N 420 -10 420 50 {lab=n1}

C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M1 W=0.42 L=5 nf=1}
T {150 G at ff_hot, well on fol} 160 90 0 0 0.2 0.2 {}
N 380 80 380 50 {lab=n1}
N 380 50 420 50 {lab=n1}
N 420 50 700 50 {lab=n1}
C {lab_pin.sym} 420 80 0 1 {name=l4 lab=fol}
N 420 110 700 110 {lab=fol}
N 420 110 420 200 {lab=fol}

T {The switch is split in three, each part in the well of the chain device
it shorts, so that no junction sees more than one device's share of the
signal between fol and in.} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 1 {name=MS3 W=0.42 L=1 nf=1}
T {shorts M3, in its well} 800 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -160 0 0 {name=l5 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 1 {name=MS2 W=0.42 L=1 nf=1}
T {shorts M2, in its well} 800 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -40 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 740 -40 0 1 {name=l7 lab=settle}
C {sky130_fd_pr/nfet_01v8.sym} 720 80 0 1 {name=MS1 W=0.42 L=1 nf=1}
T {shorts M1, in its well} 800 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 80 0 0 {name=l8 lab=fol}
C {lab_pin.sym} 740 80 0 1 {name=l9 lab=settle}

C {sky130_fd_pr/diode.sym} 1040 -260 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=10.1 perim=15.7}
T {pwell of M1 and MS1, shared drains} 1150 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -290 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1040 -230 0 0 {name=l11 lab=fol}
C {sky130_fd_pr/diode.sym} 1040 -120 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=10.1 perim=15.7}
T {pwell of M2 and MS2, shared drains} 1150 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -150 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1040 -90 0 0 {name=l13 lab=n1}
C {sky130_fd_pr/diode.sym} 1040 20 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=10.1 perim=15.7}
T {pwell of M3 and MS3, shared drains} 1150 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -10 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1040 50 0 0 {name=l15 lab=n2}
C {sky130_fd_pr/diode.sym} 1600 160 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=120 perim=44}
T {deep n-well, 10 x 12 um} 1780 150 0 0 0.2 0.2 {}
N 1600 130 1600 -400 {lab=vdd}
N 1600 190 1600 360 {lab=vss}

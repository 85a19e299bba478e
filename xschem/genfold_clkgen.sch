v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_clkgen} -210 -360 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_clkgen.tcl. Edit that file, then run make schematics.} -210 -310 0 0 0.25 0.25 {}
T {CLK high gives PH1 (track), CLK low gives PH2 (hold). Each phase waits until the other phase line has fallen.
PH1E and PH2E fall one lead delay before PH1 and PH2. PH2E rises with PH2, after the gap, so it is high only in the hold phase.
PH2L follows PH2 through its own drivers, so the next stage on the PH2L pins does not slow S2 and the CMFB.
Each phase line gets two inverters and its complement three, sized so the pair crosses within 0.1 ns.} -210 -270 0 0 0.25 0.25 {}
C {iopin.sym} -160 -140 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -160 220 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -100 0 0 1 {name=p_CLK lab=CLK}
C {iopin.sym} 400 880 0 0 {name=p_PH1 lab=PH1}
C {iopin.sym} 1240 880 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} 400 1320 0 0 {name=p_PH1E lab=PH1E}
C {iopin.sym} 1240 1320 0 0 {name=p_PH1EB lab=PH1EB}
C {iopin.sym} 2500 0 0 0 {name=p_PH2 lab=PH2}
C {iopin.sym} 3340 0 0 0 {name=p_PH2B lab=PH2B}
C {iopin.sym} 2500 440 0 0 {name=p_PH2E lab=PH2E}
C {iopin.sym} 3340 440 0 0 {name=p_PH2EB lab=PH2EB}
C {iopin.sym} 2500 880 0 0 {name=p_PH2L lab=PH2L}
C {iopin.sym} 3340 880 0 0 {name=p_PH2LB lab=PH2LB}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=IIN1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=IIN1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 220 70 0 0 {name=IIN2N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 -70 0 0 {name=IIN2P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 70 0 0 {name=IFB1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -70 0 0 {name=IFB1P
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1720 510 0 0 {name=IFB2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 370 0 0 {name=IFB2P
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 70 0 0 {name=XN1NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 680 150 0 0 {name=XN1NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -70 0 0 {name=XN1PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 680 -70 0 0 {name=XN1PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=XN2NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 590 0 0 {name=XN2NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 370 0 0 {name=XN2PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 240 370 0 0 {name=XN2PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 70 0 0 {name=IE1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 -70 0 0 {name=IE1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 420 510 0 0 {name=IE2N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 420 370 0 0 {name=IE2P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 70 0 0 {name=D1AN
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -70 0 0 {name=D1AP
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 70 0 0 {name=D1BN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -70 0 0 {name=D1BP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 510 0 0 {name=D2AN
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 640 370 0 0 {name=D2AP
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 510 0 0 {name=D2BN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 370 0 0 {name=D2BP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 510 0 0 {name=XE2NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1320 590 0 0 {name=XE2NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1080 370 0 0 {name=XE2PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1320 370 0 0 {name=XE2PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 510 0 0 {name=IE2EN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1500 370 0 0 {name=IE2EP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=P1T1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 810 0 0 {name=P1T1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 220 950 0 0 {name=P1T2N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 220 810 0 0 {name=P1T2P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {sky130_fd_pr/nfet_01v8.sym} 620 950 0 0 {name=P1C1N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 620 810 0 0 {name=P1C1P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 840 950 0 0 {name=P1C2N
model=nfet_01v8
spiceprefix=X
W=8
L=0.15
nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 840 810 0 0 {name=P1C2P
model=pfet_01v8
spiceprefix=X
W=20
L=0.15
nf=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 950 0 0 {name=P1C3N
model=nfet_01v8
spiceprefix=X
W=36
L=0.15
nf=8}
C {sky130_fd_pr/pfet_01v8.sym} 1060 810 0 0 {name=P1C3P
model=pfet_01v8
spiceprefix=X
W=90
L=0.15
nf=18}
C {sky130_fd_pr/nfet_01v8.sym} 0 1390 0 0 {name=P1ET1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=P1ET1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 220 1390 0 0 {name=P1ET2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 1250 0 0 {name=P1ET2P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 620 1390 0 0 {name=P1EC1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 620 1250 0 0 {name=P1EC1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 840 1390 0 0 {name=P1EC2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 840 1250 0 0 {name=P1EC2P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1390 0 0 {name=P1EC3N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1250 0 0 {name=P1EC3P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 70 0 0 {name=P2T1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -70 0 0 {name=P2T1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 70 0 0 {name=P2T2N
model=nfet_01v8
spiceprefix=X
W=3
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -70 0 0 {name=P2T2P
model=pfet_01v8
spiceprefix=X
W=7.5
L=0.15
nf=2}
C {sky130_fd_pr/nfet_01v8.sym} 2720 70 0 0 {name=P2C1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -70 0 0 {name=P2C1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2940 70 0 0 {name=P2C2N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -70 0 0 {name=P2C2P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 3160 70 0 0 {name=P2C3N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -70 0 0 {name=P2C3P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {sky130_fd_pr/nfet_01v8.sym} 2100 510 0 0 {name=P2ET1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 370 0 0 {name=P2ET1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 510 0 0 {name=P2ET2N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2320 370 0 0 {name=P2ET2P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2720 510 0 0 {name=P2EC1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2720 370 0 0 {name=P2EC1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2940 510 0 0 {name=P2EC2N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2940 370 0 0 {name=P2EC2P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 3160 510 0 0 {name=P2EC3N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 3160 370 0 0 {name=P2EC3P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 950 0 0 {name=P2LT1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 810 0 0 {name=P2LT1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2320 950 0 0 {name=P2LT2N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 2320 810 0 0 {name=P2LT2P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {sky130_fd_pr/nfet_01v8.sym} 2720 950 0 0 {name=P2LC1N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2720 810 0 0 {name=P2LC1P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2940 950 0 0 {name=P2LC2N
model=nfet_01v8
spiceprefix=X
W=8
L=0.15
nf=2}
C {sky130_fd_pr/pfet_01v8.sym} 2940 810 0 0 {name=P2LC2P
model=pfet_01v8
spiceprefix=X
W=20
L=0.15
nf=4}
C {sky130_fd_pr/nfet_01v8.sym} 3160 950 0 0 {name=P2LC3N
model=nfet_01v8
spiceprefix=X
W=36
L=0.15
nf=8}
C {sky130_fd_pr/pfet_01v8.sym} 3160 810 0 0 {name=P2LC3P
model=pfet_01v8
spiceprefix=X
W=90
L=0.15
nf=18}
C {capa.sym} 360 940 0 0 {name=CW1
value=20f
m=1}
C {capa.sym} 1200 940 0 0 {name=CW1B
value=20f
m=1}
C {capa.sym} 360 1380 0 0 {name=CW1E
value=10f
m=1}
C {capa.sym} 1200 1380 0 0 {name=CW1EB
value=10f
m=1}
C {capa.sym} 2460 60 0 0 {name=CW2
value=15f
m=1}
C {capa.sym} 3300 60 0 0 {name=CW2B
value=15f
m=1}
C {capa.sym} 2460 500 0 0 {name=CW2E
value=20f
m=1}
C {capa.sym} 3300 500 0 0 {name=CW2EB
value=20f
m=1}
C {capa.sym} 2460 940 0 0 {name=CW2L
value=20f
m=1}
C {capa.sym} 3300 940 0 0 {name=CW2LB
value=20f
m=1}
C {lab_wire.sym} 100 0 0 1 {name=l1 lab=clkn}
C {lab_pin.sym} 80 70 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 -70 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} 320 0 0 1 {name=l4 lab=clkp}
C {lab_pin.sym} 300 70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 300 -70 0 1 {name=l6 lab=VDD}
C {lab_wire.sym} 1620 0 0 1 {name=l7 lab=fb1}
C {lab_wire.sym} 1560 0 0 1 {name=l8 lab=PH1}
C {lab_pin.sym} 1680 70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1680 -70 0 1 {name=l10 lab=VDD}
C {lab_wire.sym} 1740 440 0 1 {name=l11 lab=fb2}
C {lab_wire.sym} 1680 440 0 1 {name=l12 lab=PH2}
C {lab_wire.sym} 870 660 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1800 510 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 870 300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1800 370 0 1 {name=l16 lab=VDD}
C {lab_wire.sym} 580 0 0 1 {name=l17 lab=nand1}
C {lab_wire.sym} 580 120 0 1 {name=l18 lab=XN1_x}
C {lab_pin.sym} 520 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 660 150 0 0 {name=l20 lab=fb2}
C {lab_pin.sym} 760 150 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 520 -70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 660 -70 0 0 {name=l23 lab=fb2}
C {lab_pin.sym} 760 -70 0 1 {name=l24 lab=VDD}
C {lab_wire.sym} 140 440 0 1 {name=l25 lab=nand2}
C {lab_wire.sym} -40 440 0 1 {name=l26 lab=clkn}
C {lab_wire.sym} 140 560 0 1 {name=l27 lab=XN2_x}
C {lab_pin.sym} 80 510 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 220 590 0 0 {name=l29 lab=fb1}
C {lab_pin.sym} 320 590 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 80 370 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 220 370 0 0 {name=l32 lab=fb1}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=VDD}
C {lab_wire.sym} 960 0 0 1 {name=l34 lab=early1}
C {lab_pin.sym} 940 70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 940 -70 0 1 {name=l36 lab=VDD}
C {lab_wire.sym} 520 440 0 1 {name=l37 lab=early2}
C {lab_pin.sym} 500 510 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 500 370 0 1 {name=l39 lab=VDD}
C {lab_wire.sym} 1180 0 0 1 {name=l40 lab=d1a}
C {lab_pin.sym} 1160 70 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1160 -70 0 1 {name=l42 lab=VDD}
C {lab_wire.sym} 1320 0 0 1 {name=l43 lab=late1}
C {lab_pin.sym} 1380 70 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1380 -70 0 1 {name=l45 lab=VDD}
C {lab_wire.sym} 740 440 0 1 {name=l46 lab=d2a}
C {lab_pin.sym} 720 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 370 0 1 {name=l48 lab=VDD}
C {lab_wire.sym} 880 440 0 1 {name=l49 lab=late2}
C {lab_pin.sym} 940 510 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 940 370 0 1 {name=l51 lab=VDD}
C {lab_wire.sym} 1220 440 0 1 {name=l52 lab=and2n}
C {lab_wire.sym} 1040 440 0 1 {name=l53 lab=early2}
C {lab_wire.sym} 1220 560 0 1 {name=l54 lab=XE2_x}
C {lab_pin.sym} 1160 510 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1300 590 0 0 {name=l56 lab=late2}
C {lab_pin.sym} 1400 590 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1160 370 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1300 370 0 0 {name=l59 lab=late2}
C {lab_pin.sym} 1400 370 0 1 {name=l60 lab=VDD}
C {lab_wire.sym} 1520 440 0 1 {name=l61 lab=and2}
C {lab_pin.sym} 1580 510 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1580 370 0 1 {name=l63 lab=VDD}
C {lab_wire.sym} 100 880 0 1 {name=l64 lab=P1_t1}
C {lab_wire.sym} -40 880 0 1 {name=l65 lab=late1}
C {lab_wire.sym} 680 1100 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 80 950 0 1 {name=l67 lab=VSS}
C {lab_wire.sym} 680 740 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 80 810 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 300 950 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 300 810 0 1 {name=l71 lab=VDD}
C {lab_wire.sym} 720 880 0 1 {name=l72 lab=P1_c1}
C {lab_wire.sym} 580 880 0 1 {name=l73 lab=late1}
C {lab_pin.sym} 700 950 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 700 810 0 1 {name=l75 lab=VDD}
C {lab_wire.sym} 940 880 0 1 {name=l76 lab=P1_c2}
C {lab_pin.sym} 920 950 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 920 810 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1140 950 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1140 810 0 1 {name=l80 lab=VDD}
C {lab_wire.sym} 100 1320 0 1 {name=l81 lab=P1E_t1}
C {lab_wire.sym} -40 1320 0 1 {name=l82 lab=early1}
C {lab_wire.sym} 680 1540 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 80 1390 0 1 {name=l84 lab=VSS}
C {lab_wire.sym} 680 1180 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 80 1250 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 300 1390 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 300 1250 0 1 {name=l88 lab=VDD}
C {lab_wire.sym} 720 1320 0 1 {name=l89 lab=P1E_c1}
C {lab_wire.sym} 580 1320 0 1 {name=l90 lab=early1}
C {lab_pin.sym} 700 1390 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 700 1250 0 1 {name=l92 lab=VDD}
C {lab_wire.sym} 940 1320 0 1 {name=l93 lab=P1E_c2}
C {lab_pin.sym} 920 1390 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1140 1390 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1140 1250 0 1 {name=l97 lab=VDD}
C {lab_wire.sym} 2200 0 0 1 {name=l98 lab=P2_t1}
C {lab_wire.sym} 2060 0 0 1 {name=l99 lab=late2}
C {lab_wire.sym} 2780 220 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2180 70 0 1 {name=l101 lab=VSS}
C {lab_wire.sym} 2780 -140 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2180 -70 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2400 70 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2400 -70 0 1 {name=l105 lab=VDD}
C {lab_wire.sym} 2820 0 0 1 {name=l106 lab=P2_c1}
C {lab_wire.sym} 2680 0 0 1 {name=l107 lab=late2}
C {lab_pin.sym} 2800 70 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2800 -70 0 1 {name=l109 lab=VDD}
C {lab_wire.sym} 3040 0 0 1 {name=l110 lab=P2_c2}
C {lab_pin.sym} 3020 70 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 -70 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 3240 70 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 3240 -70 0 1 {name=l114 lab=VDD}
C {lab_wire.sym} 2200 440 0 1 {name=l115 lab=P2E_t1}
C {lab_wire.sym} 2060 440 0 1 {name=l116 lab=and2}
C {lab_wire.sym} 2780 660 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2180 510 0 1 {name=l118 lab=VSS}
C {lab_wire.sym} 2780 300 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2180 370 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 2400 510 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2400 370 0 1 {name=l122 lab=VDD}
C {lab_wire.sym} 2820 440 0 1 {name=l123 lab=P2E_c1}
C {lab_wire.sym} 2680 440 0 1 {name=l124 lab=and2}
C {lab_pin.sym} 2800 510 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2800 370 0 1 {name=l126 lab=VDD}
C {lab_wire.sym} 3040 440 0 1 {name=l127 lab=P2E_c2}
C {lab_pin.sym} 3020 510 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 3020 370 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 3240 510 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 3240 370 0 1 {name=l131 lab=VDD}
C {lab_wire.sym} 2200 880 0 1 {name=l132 lab=P2L_t1}
C {lab_wire.sym} 2060 880 0 1 {name=l133 lab=PH2}
C {lab_wire.sym} 2780 1100 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2180 950 0 1 {name=l135 lab=VSS}
C {lab_wire.sym} 2780 740 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 2180 810 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2400 950 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2400 810 0 1 {name=l139 lab=VDD}
C {lab_wire.sym} 2820 880 0 1 {name=l140 lab=P2L_c1}
C {lab_wire.sym} 2680 880 0 1 {name=l141 lab=PH2}
C {lab_pin.sym} 2800 950 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2800 810 0 1 {name=l143 lab=VDD}
C {lab_wire.sym} 3040 880 0 1 {name=l144 lab=P2L_c2}
C {lab_pin.sym} 3020 950 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3020 810 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 3240 950 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3240 810 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 360 990 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1200 990 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 360 1430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1200 1430 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2460 110 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3300 110 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2460 550 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3300 550 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2460 990 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 3300 990 0 1 {name=l158 lab=VSS}
N 20 -40 20 40 {}
N -40 -70 -20 -70 {}
N -40 -70 -40 70 {}
N -40 70 -20 70 {}
N 20 -140 20 -100 {}
N 20 100 20 220 {}
N -100 0 -40 0 {}
N 240 -40 240 40 {}
N 180 -70 200 -70 {}
N 180 -70 180 70 {}
N 180 70 200 70 {}
N 240 -140 240 -100 {}
N 240 100 240 220 {}
N 20 0 180 0 {}
N 460 -40 460 40 {}
N 700 -40 700 0 {}
N 460 0 700 0 {}
N 460 100 460 120 {}
N 460 120 700 120 {}
N 400 -70 420 -70 {}
N 400 -70 400 70 {}
N 400 70 420 70 {}
N 460 -140 460 -100 {}
N 700 -140 700 -100 {}
N 700 180 700 220 {}
N 240 0 400 0 {}
N 880 -40 880 40 {}
N 820 -70 840 -70 {}
N 820 -70 820 70 {}
N 820 70 840 70 {}
N 880 -140 880 -100 {}
N 880 100 880 220 {}
N 700 0 820 0 {}
N 1100 -40 1100 40 {}
N 1040 -70 1060 -70 {}
N 1040 -70 1040 70 {}
N 1040 70 1060 70 {}
N 1100 -140 1100 -100 {}
N 1100 100 1100 220 {}
N 880 0 1040 0 {}
N 1320 -40 1320 40 {}
N 1260 -70 1280 -70 {}
N 1260 -70 1260 70 {}
N 1260 70 1280 70 {}
N 1320 -140 1320 -100 {}
N 1320 100 1320 220 {}
N 1100 0 1260 0 {}
N 1620 -40 1620 40 {}
N 1560 -70 1580 -70 {}
N 1560 -70 1560 70 {}
N 1560 70 1580 70 {}
N 1620 -140 1620 -100 {}
N 1620 100 1620 220 {}
N -160 -140 1760 -140 {}
N -160 220 1760 220 {}
N 20 400 20 480 {}
N 260 400 260 440 {}
N 20 440 260 440 {}
N 20 540 20 560 {}
N 20 560 260 560 {}
N -40 370 -20 370 {}
N -40 370 -40 510 {}
N -40 510 -20 510 {}
N 20 300 20 340 {}
N 260 300 260 340 {}
N 260 620 260 660 {}
N 440 400 440 480 {}
N 380 370 400 370 {}
N 380 370 380 510 {}
N 380 510 400 510 {}
N 440 300 440 340 {}
N 440 540 440 660 {}
N 260 440 380 440 {}
N 660 400 660 480 {}
N 600 370 620 370 {}
N 600 370 600 510 {}
N 600 510 620 510 {}
N 660 300 660 340 {}
N 660 540 660 660 {}
N 440 440 600 440 {}
N 880 400 880 480 {}
N 820 370 840 370 {}
N 820 370 820 510 {}
N 820 510 840 510 {}
N 880 300 880 340 {}
N 880 540 880 660 {}
N 660 440 820 440 {}
N 1100 400 1100 480 {}
N 1340 400 1340 440 {}
N 1100 440 1340 440 {}
N 1100 540 1100 560 {}
N 1100 560 1340 560 {}
N 1040 370 1060 370 {}
N 1040 370 1040 510 {}
N 1040 510 1060 510 {}
N 1100 300 1100 340 {}
N 1340 300 1340 340 {}
N 1340 620 1340 660 {}
N 1520 400 1520 480 {}
N 1460 370 1480 370 {}
N 1460 370 1460 510 {}
N 1460 510 1480 510 {}
N 1520 300 1520 340 {}
N 1520 540 1520 660 {}
N 1340 440 1460 440 {}
N 1740 400 1740 480 {}
N 1680 370 1700 370 {}
N 1680 370 1680 510 {}
N 1680 510 1700 510 {}
N 1740 300 1740 340 {}
N 1740 540 1740 660 {}
N -100 300 1840 300 {}
N -100 660 1840 660 {}
N 20 840 20 920 {}
N -40 810 -20 810 {}
N -40 810 -40 950 {}
N -40 950 -20 950 {}
N 20 740 20 780 {}
N 20 980 20 1100 {}
N 240 840 240 920 {}
N 180 810 200 810 {}
N 180 810 180 950 {}
N 180 950 200 950 {}
N 240 740 240 780 {}
N 240 980 240 1100 {}
N 20 880 180 880 {}
N 240 880 400 880 {}
N 360 880 360 910 {}
N 640 840 640 920 {}
N 580 810 600 810 {}
N 580 810 580 950 {}
N 580 950 600 950 {}
N 640 740 640 780 {}
N 640 980 640 1100 {}
N 860 840 860 920 {}
N 800 810 820 810 {}
N 800 810 800 950 {}
N 800 950 820 950 {}
N 860 740 860 780 {}
N 860 980 860 1100 {}
N 640 880 800 880 {}
N 1080 840 1080 920 {}
N 1020 810 1040 810 {}
N 1020 810 1020 950 {}
N 1020 950 1040 950 {}
N 1080 740 1080 780 {}
N 1080 980 1080 1100 {}
N 860 880 1020 880 {}
N 1080 880 1240 880 {}
N 1200 880 1200 910 {}
N -100 740 1460 740 {}
N -100 1100 1460 1100 {}
N 20 1280 20 1360 {}
N -40 1250 -20 1250 {}
N -40 1250 -40 1390 {}
N -40 1390 -20 1390 {}
N 20 1180 20 1220 {}
N 20 1420 20 1540 {}
N 240 1280 240 1360 {}
N 180 1250 200 1250 {}
N 180 1250 180 1390 {}
N 180 1390 200 1390 {}
N 240 1180 240 1220 {}
N 240 1420 240 1540 {}
N 20 1320 180 1320 {}
N 240 1320 400 1320 {}
N 360 1320 360 1350 {}
N 640 1280 640 1360 {}
N 580 1250 600 1250 {}
N 580 1250 580 1390 {}
N 580 1390 600 1390 {}
N 640 1180 640 1220 {}
N 640 1420 640 1540 {}
N 860 1280 860 1360 {}
N 800 1250 820 1250 {}
N 800 1250 800 1390 {}
N 800 1390 820 1390 {}
N 860 1180 860 1220 {}
N 860 1420 860 1540 {}
N 640 1320 800 1320 {}
N 1080 1280 1080 1360 {}
N 1020 1250 1040 1250 {}
N 1020 1250 1020 1390 {}
N 1020 1390 1040 1390 {}
N 1080 1180 1080 1220 {}
N 1080 1420 1080 1540 {}
N 860 1320 1020 1320 {}
N 1080 1320 1240 1320 {}
N 1200 1320 1200 1350 {}
N -100 1180 1460 1180 {}
N -100 1540 1460 1540 {}
N 2120 -40 2120 40 {}
N 2060 -70 2080 -70 {}
N 2060 -70 2060 70 {}
N 2060 70 2080 70 {}
N 2120 -140 2120 -100 {}
N 2120 100 2120 220 {}
N 2340 -40 2340 40 {}
N 2280 -70 2300 -70 {}
N 2280 -70 2280 70 {}
N 2280 70 2300 70 {}
N 2340 -140 2340 -100 {}
N 2340 100 2340 220 {}
N 2120 0 2280 0 {}
N 2340 0 2500 0 {}
N 2460 0 2460 30 {}
N 2740 -40 2740 40 {}
N 2680 -70 2700 -70 {}
N 2680 -70 2680 70 {}
N 2680 70 2700 70 {}
N 2740 -140 2740 -100 {}
N 2740 100 2740 220 {}
N 2960 -40 2960 40 {}
N 2900 -70 2920 -70 {}
N 2900 -70 2900 70 {}
N 2900 70 2920 70 {}
N 2960 -140 2960 -100 {}
N 2960 100 2960 220 {}
N 2740 0 2900 0 {}
N 3180 -40 3180 40 {}
N 3120 -70 3140 -70 {}
N 3120 -70 3120 70 {}
N 3120 70 3140 70 {}
N 3180 -140 3180 -100 {}
N 3180 100 3180 220 {}
N 2960 0 3120 0 {}
N 3180 0 3340 0 {}
N 3300 0 3300 30 {}
N 2000 -140 3560 -140 {}
N 2000 220 3560 220 {}
N 2120 400 2120 480 {}
N 2060 370 2080 370 {}
N 2060 370 2060 510 {}
N 2060 510 2080 510 {}
N 2120 300 2120 340 {}
N 2120 540 2120 660 {}
N 2340 400 2340 480 {}
N 2280 370 2300 370 {}
N 2280 370 2280 510 {}
N 2280 510 2300 510 {}
N 2340 300 2340 340 {}
N 2340 540 2340 660 {}
N 2120 440 2280 440 {}
N 2340 440 2500 440 {}
N 2460 440 2460 470 {}
N 2740 400 2740 480 {}
N 2680 370 2700 370 {}
N 2680 370 2680 510 {}
N 2680 510 2700 510 {}
N 2740 300 2740 340 {}
N 2740 540 2740 660 {}
N 2960 400 2960 480 {}
N 2900 370 2920 370 {}
N 2900 370 2900 510 {}
N 2900 510 2920 510 {}
N 2960 300 2960 340 {}
N 2960 540 2960 660 {}
N 2740 440 2900 440 {}
N 3180 400 3180 480 {}
N 3120 370 3140 370 {}
N 3120 370 3120 510 {}
N 3120 510 3140 510 {}
N 3180 300 3180 340 {}
N 3180 540 3180 660 {}
N 2960 440 3120 440 {}
N 3180 440 3340 440 {}
N 3300 440 3300 470 {}
N 2000 300 3560 300 {}
N 2000 660 3560 660 {}
N 2120 840 2120 920 {}
N 2060 810 2080 810 {}
N 2060 810 2060 950 {}
N 2060 950 2080 950 {}
N 2120 740 2120 780 {}
N 2120 980 2120 1100 {}
N 2340 840 2340 920 {}
N 2280 810 2300 810 {}
N 2280 810 2280 950 {}
N 2280 950 2300 950 {}
N 2340 740 2340 780 {}
N 2340 980 2340 1100 {}
N 2120 880 2280 880 {}
N 2340 880 2500 880 {}
N 2460 880 2460 910 {}
N 2740 840 2740 920 {}
N 2680 810 2700 810 {}
N 2680 810 2680 950 {}
N 2680 950 2700 950 {}
N 2740 740 2740 780 {}
N 2740 980 2740 1100 {}
N 2960 840 2960 920 {}
N 2900 810 2920 810 {}
N 2900 810 2900 950 {}
N 2900 950 2920 950 {}
N 2960 740 2960 780 {}
N 2960 980 2960 1100 {}
N 2740 880 2900 880 {}
N 3180 840 3180 920 {}
N 3120 810 3140 810 {}
N 3120 810 3120 950 {}
N 3120 950 3140 950 {}
N 3180 740 3180 780 {}
N 3180 980 3180 1100 {}
N 2960 880 3120 880 {}
N 3180 880 3340 880 {}
N 3300 880 3300 910 {}
N 2000 740 3560 740 {}
N 2000 1100 3560 1100 {}
N 20 70 80 70 {}
N 20 -70 80 -70 {}
N 240 70 300 70 {}
N 240 -70 300 -70 {}
N 1620 70 1680 70 {}
N 1620 -70 1680 -70 {}
N 1740 510 1800 510 {}
N 1740 370 1800 370 {}
N 460 70 520 70 {}
N 700 150 760 150 {}
N 460 -70 520 -70 {}
N 700 -70 760 -70 {}
N 20 510 80 510 {}
N 260 590 320 590 {}
N 20 370 80 370 {}
N 260 370 320 370 {}
N 880 70 940 70 {}
N 880 -70 940 -70 {}
N 440 510 500 510 {}
N 440 370 500 370 {}
N 1100 70 1160 70 {}
N 1100 -70 1160 -70 {}
N 1320 70 1380 70 {}
N 1320 -70 1380 -70 {}
N 660 510 720 510 {}
N 660 370 720 370 {}
N 880 510 940 510 {}
N 880 370 940 370 {}
N 1100 510 1160 510 {}
N 1340 590 1400 590 {}
N 1100 370 1160 370 {}
N 1340 370 1400 370 {}
N 1520 510 1580 510 {}
N 1520 370 1580 370 {}
N 20 950 80 950 {}
N 20 810 80 810 {}
N 240 950 300 950 {}
N 240 810 300 810 {}
N 640 950 700 950 {}
N 640 810 700 810 {}
N 860 950 920 950 {}
N 860 810 920 810 {}
N 1080 950 1140 950 {}
N 1080 810 1140 810 {}
N 20 1390 80 1390 {}
N 20 1250 80 1250 {}
N 240 1390 300 1390 {}
N 240 1250 300 1250 {}
N 640 1390 700 1390 {}
N 640 1250 700 1250 {}
N 860 1390 920 1390 {}
N 860 1250 920 1250 {}
N 1080 1390 1140 1390 {}
N 1080 1250 1140 1250 {}
N 2120 70 2180 70 {}
N 2120 -70 2180 -70 {}
N 2340 70 2400 70 {}
N 2340 -70 2400 -70 {}
N 2740 70 2800 70 {}
N 2740 -70 2800 -70 {}
N 2960 70 3020 70 {}
N 2960 -70 3020 -70 {}
N 3180 70 3240 70 {}
N 3180 -70 3240 -70 {}
N 2120 510 2180 510 {}
N 2120 370 2180 370 {}
N 2340 510 2400 510 {}
N 2340 370 2400 370 {}
N 2740 510 2800 510 {}
N 2740 370 2800 370 {}
N 2960 510 3020 510 {}
N 2960 370 3020 370 {}
N 3180 510 3240 510 {}
N 3180 370 3240 370 {}
N 2120 950 2180 950 {}
N 2120 810 2180 810 {}
N 2340 950 2400 950 {}
N 2340 810 2400 810 {}
N 2740 950 2800 950 {}
N 2740 810 2800 810 {}
N 2960 950 3020 950 {}
N 2960 810 3020 810 {}
N 3180 950 3240 950 {}
N 3180 810 3240 810 {}
N 360 970 360 990 {}
N 1200 970 1200 990 {}
N 360 1410 360 1430 {}
N 1200 1410 1200 1430 {}
N 2460 90 2460 110 {}
N 3300 90 3300 110 {}
N 2460 530 2460 550 {}
N 3300 530 3300 550 {}
N 2460 970 2460 990 {}
N 3300 970 3300 990 {}
T {IIN1N
IIN1P

IIN2N
IIN2P
IFB1N
IFB1P
IFB2N
IFB2P
XN1NA
XN1NB
XN1PA
XN1PB
XN2NA
XN2NB
XN2PA
XN2PB
IE1N
IE1P} -210 1630 0 0 0.2 0.2 {}
T {input buffer, takes the 0.2 ns bench edge
input buffer, takes the 0.2 ns bench edge, PMOS about 2.5x for equal
edges
input buffer
input buffer, PMOS about 2.5x for equal edges
senses the PH1 line for the gap, L 1.5 um for about 0.5 ns at ff_cold
senses the PH1 line for the gap, L 1.5 um, 2x W for equal edges
senses the PH2 line for the gap, L 1.5 um for about 0.5 ns at ff_cold
senses the PH2 line for the gap, L 1.5 um, 2x W for equal edges
phase 1 gate, small, 2x NMOS for the stack
phase 1 gate, small, 2x NMOS for the stack
phase 1 gate, small
phase 1 gate, small
phase 2 gate, small, 2x NMOS for the stack
phase 2 gate, small, 2x NMOS for the stack
phase 2 gate, small
phase 2 gate, small
phase 1 early node, small
phase 1 early node, small, PMOS about 2.5x for equal edges} -130 1630 0 0 0.2 0.2 {}
T {IE2N
IE2P
D1AN
D1AP
D1BN
D1BP
D2AN
D2AP
D2BN
D2BP
XE2NA
XE2NB
XE2PA
XE2PB
IE2EN
IE2EP
P1T1N
P1T1P
P1T2N} 330 1630 0 0 0.2 0.2 {}
T {phase 2 early node, small
phase 2 early node, small, PMOS about 2.5x for equal edges
PH1E lead, L 1.5 um for about 0.5 ns at ff_cold
PH1E lead, L 1.5 um, 2x W for equal edges
restores the slow edge
restores the slow edge, PMOS about 2.5x for equal edges
PH2E lead, L 1.5 um for about 0.5 ns at ff_cold
PH2E lead, L 1.5 um, 2x W for equal edges
restores the slow edge
restores the slow edge, PMOS about 2.5x for equal edges
PH2E gate, small, 2x NMOS for the stack
PH2E gate, small, 2x NMOS for the stack
PH2E gate, small
PH2E gate, small
PH2E gate, small
PH2E gate, small, PMOS about 2.5x for equal edges
sized so PH1 crosses with PH1B
sized so PH1 crosses with PH1B, PMOS about 2.5x for equal edges
NMOS gates of two S1, S4 and four CMFB switches, about 0.2 ns edges} 410 1630 0 0 0.2 0.2 {}
T {P1T2P

P1C1N
P1C1P
P1C2N
P1C2P

P1C3N

P1C3P

P1ET1N
P1ET1P
P1ET2N
P1ET2P
P1EC1N
P1EC1P

P1EC2N} 870 1630 0 0 0.2 0.2 {}
T {NMOS gates of two S1, S4 and four CMFB switches, about 0.2 ns edges,
PMOS about 2.5x for equal edges
taper to the PH1B driver
taper to the PH1B driver, PMOS about 2.5x for equal edges
taper to the PH1B driver, fanout about 5
taper to the PH1B driver, fanout about 5, PMOS about 2.5x for equal
edges
PMOS gates of two S1 (512 um each) and the small switches, about 0.15
ns edges
PMOS gates of two S1 (512 um each) and the small switches, about 0.15
ns edges, PMOS about 2.5x for equal edges
minimum, load is two S3
minimum, load is two S3, PMOS about 2.5x for equal edges
minimum, NMOS gates of two S3
minimum, NMOS gates of two S3, PMOS about 2.5x for equal edges
minimum, third stage keeps PH1EB with PH1E
minimum, third stage keeps PH1EB with PH1E, PMOS about 2.5x for equal
edges
minimum} 950 1630 0 0 0.2 0.2 {}
T {P1EC2P
P1EC3N
P1EC3P
P2T1N
P2T1P

P2T2N
P2T2P

P2C1N
P2C1P
P2C2N
P2C2P
P2C3N
P2C3P

P2ET1N
P2ET1P} 1410 1630 0 0 0.2 0.2 {}
T {minimum, PMOS about 2.5x for equal edges
PMOS gates of two S3
PMOS gates of two S3, PMOS about 2.5x for equal edges
minimum, sized so PH2 crosses with PH2B
minimum, sized so PH2 crosses with PH2B, PMOS about 2.5x for equal
edges
NMOS gates of two S2 and four CMFB switches
NMOS gates of two S2 and four CMFB switches, PMOS about 2.5x for equal
edges
minimum
minimum, PMOS about 2.5x for equal edges
taper to the PH2B driver
taper to the PH2B driver, PMOS about 2.5x for equal edges
PMOS gates of two S2 and four CMFB switches
PMOS gates of two S2 and four CMFB switches, PMOS about 2.5x for equal
edges
sized so PH2E crosses with PH2EB
sized so PH2E crosses with PH2EB, PMOS about 2.5x for equal edges} 1490 1630 0 0 0.2 0.2 {}
T {P2ET2N

P2ET2P

P2EC1N
P2EC1P
P2EC2N
P2EC2P
P2EC3N
P2EC3P

P2LT1N
P2LT1P

P2LT2N

P2LT2P

P2LC1N} 1950 1630 0 0 0.2 0.2 {}
T {NMOS gates of the next stage's two bottom-plate switches and 20 fF of
pin wiring, about 0.1 ns edges
NMOS gates of the next stage's two bottom-plate switches and 20 fF of
pin wiring, about 0.1 ns edges, PMOS about 2.5x for equal edges
third stage keeps PH2EB with PH2E
third stage keeps PH2EB with PH2E, PMOS about 2.5x for equal edges
taper to the PH2EB driver
taper to the PH2EB driver, PMOS about 2.5x for equal edges
PMOS gates of the two bottom-plate switches and the pin wiring
PMOS gates of the two bottom-plate switches and the pin wiring, PMOS
about 2.5x for equal edges
sized so PH2L crosses with PH2LB, about 20 fF on PH2
sized so PH2L crosses with PH2LB, about 20 fF on PH2, PMOS about 2.5x
for equal edges
NMOS gates of the next stage's two input switches and PMOS gates of
its four resets, about 0.2 ns edges
NMOS gates of the next stage's two input switches and PMOS gates of
its four resets, about 0.2 ns edges, PMOS about 2.5x for equal edges
taper to the PH2LB driver} 2030 1630 0 0 0.2 0.2 {}
T {P2LC1P
P2LC2N
P2LC2P

P2LC3N

P2LC3P

CW1
CW1B
CW1E
CW1EB
CW2
CW2B
CW2E
CW2EB
CW2L
CW2LB} 2490 1630 0 0 0.2 0.2 {}
T {taper to the PH2LB driver, PMOS about 2.5x for equal edges
taper to the PH2LB driver, fanout about 5
taper to the PH2LB driver, fanout about 5, PMOS about 2.5x for equal
edges
PMOS gates of the next stage's two input switches (512 um in all),
about 0.1 ns edges
PMOS gates of the next stage's two input switches (512 um in all),
about 0.1 ns edges, PMOS about 2.5x for equal edges
wire load, PH1 to the switches and CMFB
wire load, PH1B to the switches and CMFB
wire load, PH1E to S3
wire load, PH1EB to S3
wire load, PH2 to S2 and CMFB
wire load, PH2B to S2 and CMFB
wire load, PH2E to the next stage
wire load, PH2EB to the next stage
wire load, PH2L to the next stage
wire load, PH2LB to the next stage} 2570 1630 0 0 0.2 0.2 {}
L 4 -270 -400 3620 -400 {}
L 4 -270 1898 3620 1898 {}
L 4 -270 -400 -270 1898 {}
L 4 3620 -400 3620 1898 {}
L 4 -270 1590 3620 1590 {}

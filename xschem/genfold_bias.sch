v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_bias} -160 -525 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_bias.tcl. Edit that file, then run make schematics.} -160 -475 0 0 0.25 0.25 {}
T {Every current scales with the master leg, 10 uA at RATE = 1 and 7.5 uA at RATE = 0, so the OTA runs at three quarters of its current at 1.25 MS/s.} -160 -435 0 0 0.25 0.25 {}
C {iopin.sym} -100 -360 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -100 360 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -100 220 0 1 {name=p_IREF lab=IREF}
C {iopin.sym} 460 200 0 1 {name=p_RATE lab=RATE}
C {iopin.sym} 1220 20 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} 1460 980 0 0 {name=p_VBNC lab=VBNC}
C {iopin.sym} 1800 20 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} 1820 1060 0 0 {name=p_VBPF lab=VBPF}
C {iopin.sym} 900 780 0 0 {name=p_VCMB lab=VCMB}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MR0
model=nfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MR1
model=nfet_01v8
spiceprefix=X
W=3
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=MR2
model=nfet_01v8
spiceprefix=X
W=1
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MRS
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 260 -280 0 0 {name=MP0
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -280 0 0 {name=MPN
model=pfet_01v8
spiceprefix=X
W=3.5
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1020 280 0 0 {name=MNB
model=nfet_01v8
spiceprefix=X
W=8
L=1
nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -200 0 0 {name=MX14
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -280 0 0 {name=RX14
model=res_high_po_0p35
spiceprefix=X
L=80
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1340 280 0 0 {name=MXS
model=nfet_01v8
spiceprefix=X
W=1.26
L=1.2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 280 0 0 {name=MNP
model=nfet_01v8
spiceprefix=X
W=6.4
L=1
nf=2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MPC3
model=pfet_01v8_lvt
spiceprefix=X
W=16
L=1
nf=4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MPB
model=pfet_01v8
spiceprefix=X
W=60
L=3
nf=12}
C {sky130_fd_pr/pfet_01v8.sym} 680 620 0 0 {name=MCR5
model=pfet_01v8
spiceprefix=X
W=300
L=3
nf=32}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 700 0 0 {name=MCR3
model=pfet_01v8_lvt
spiceprefix=X
W=40
L=1
nf=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 860 0 0 {name=MCR7
model=nfet_01v8
spiceprefix=X
W=18
L=1.5
nf=6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MCR1L
model=nfet_01v8_lvt
spiceprefix=X
W=8
L=0.5
nf=2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1180 0 0 {name=MCR1
model=nfet_01v8
spiceprefix=X
W=16
L=1
nf=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 1180 0 0 {name=MCR9A
model=nfet_01v8
spiceprefix=X
W=16
L=5
nf=8}
C {sky130_fd_pr/nfet_01v8.sym} 440 1180 0 0 {name=MCR9B
model=nfet_01v8
spiceprefix=X
W=8
L=1
nf=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MCRS1
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MCRS2
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MCRS3
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MCRS4
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MCRS5
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MCRS6
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 1020 2 1 {name=MCRS7
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 940 2 1 {name=MCRS8
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 860 2 1 {name=MCRS9
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 2 1 {name=MCRS10
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 2 1 {name=MCRS11
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 220 620 2 1 {name=MCRS12
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 620 0 0 {name=MCRS13
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 700 0 0 {name=MCRS14
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 780 0 0 {name=MCRS15
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 860 0 0 {name=MCRS16
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 940 0 0 {name=MCRS17
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 1020 0 0 {name=MCRS18
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=CCR
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=10
L=10}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=MPK1
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 700 0 0 {name=MPK2
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MPK3
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 860 0 0 {name=MPK4
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MNK
model=nfet_01v8
spiceprefix=X
W=3.15
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1180 0 0 {name=MNS
model=nfet_01v8
spiceprefix=X
W=1.1
L=5
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=MPF1
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPF2
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=MPF3
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MPF4
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 940 0 0 {name=MPF5
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1020 0 0 {name=MPF6
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MF12
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1100 0 0 {name=MF7
model=nfet_01v8
spiceprefix=X
W=3.8
L=1.5
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1180 0 0 {name=MF9
model=nfet_01v8
spiceprefix=X
W=8
L=2
nf=2}
C {capa.sym} 1140 80 0 0 {name=CWN
value=10f
m=1}
C {capa.sym} 1380 1040 0 0 {name=CWK
value=10f
m=1}
C {capa.sym} 1720 80 0 0 {name=CWP
value=10f
m=1}
C {capa.sym} 1760 1120 0 0 {name=CWF
value=5f
m=1}
C {lab_pin.sym} 80 280 0 1 {name=l1 lab=VSS}
C {lab_wire.sym} 280 0 0 1 {name=l2 lab=vbpm}
C {lab_pin.sym} 240 280 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 340 280 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 520 240 0 1 {name=l5 lab=nsw}
C {lab_pin.sym} 480 280 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 580 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 340 -280 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1000 -280 0 0 {name=l10 lab=vbpm}
C {lab_pin.sym} 1100 -280 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1100 280 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 1360 40 0 1 {name=l13 lab=xr}
C {lab_wire.sym} 1360 -240 0 1 {name=l14 lab=xrs}
C {lab_pin.sym} 1420 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1340 -280 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1320 280 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1420 280 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1580 280 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 1680 280 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1580 -200 0 0 {name=l21 lab=xr}
C {lab_wire.sym} 1620 -240 0 1 {name=l22 lab=vbpd}
C {lab_pin.sym} 1680 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1580 -280 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 1680 -280 0 1 {name=l25 lab=VDD}
C {lab_wire.sym} 860 660 0 1 {name=l26 lab=vcr5}
C {lab_pin.sym} 660 620 0 0 {name=l27 lab=VBP}
C {lab_wire.sym} 820 540 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 760 620 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 660 700 0 0 {name=l30 lab=xr}
C {lab_pin.sym} 760 700 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 660 860 0 0 {name=l32 lab=VBNC}
C {lab_wire.sym} 580 1100 0 1 {name=l33 lab=vcr1}
C {lab_pin.sym} 760 860 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l35 lab=VBNC}
C {lab_wire.sym} 1020 1140 0 1 {name=l36 lab=vct}
C {lab_pin.sym} 1080 1100 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 980 1180 0 0 {name=l38 lab=VBN}
C {lab_wire.sym} 1040 1260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1080 1180 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 660 1180 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 760 1180 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 1180 0 0 {name=l43 lab=VCMB}
C {lab_pin.sym} 520 1180 0 1 {name=l44 lab=VSS}
C {lab_wire.sym} 20 660 0 1 {name=l45 lab=cs1}
C {lab_wire.sym} -40 820 0 1 {name=l46 lab=vbpm}
C {lab_pin.sym} 80 620 0 1 {name=l47 lab=VDD}
C {lab_wire.sym} 20 740 0 1 {name=l48 lab=cs2}
C {lab_pin.sym} 80 700 0 1 {name=l49 lab=VDD}
C {lab_wire.sym} 20 820 0 1 {name=l50 lab=cs3}
C {lab_pin.sym} 80 780 0 1 {name=l51 lab=VDD}
C {lab_wire.sym} 20 900 0 1 {name=l52 lab=cs4}
C {lab_pin.sym} 80 860 0 1 {name=l53 lab=VDD}
C {lab_wire.sym} 20 980 0 1 {name=l54 lab=cs5}
C {lab_pin.sym} 80 940 0 1 {name=l55 lab=VDD}
C {lab_wire.sym} 130 1070 0 1 {name=l56 lab=cs6}
C {lab_pin.sym} 80 1020 0 1 {name=l57 lab=VDD}
C {lab_wire.sym} 240 980 0 1 {name=l58 lab=cs7}
C {lab_wire.sym} 180 820 0 1 {name=l59 lab=vbpm}
C {lab_pin.sym} 300 1020 0 1 {name=l60 lab=VDD}
C {lab_wire.sym} 240 900 0 1 {name=l61 lab=cs8}
C {lab_pin.sym} 300 940 0 1 {name=l62 lab=VDD}
C {lab_wire.sym} 240 820 0 1 {name=l63 lab=cs9}
C {lab_pin.sym} 300 860 0 1 {name=l64 lab=VDD}
C {lab_wire.sym} 240 740 0 1 {name=l65 lab=cs10}
C {lab_pin.sym} 300 780 0 1 {name=l66 lab=VDD}
C {lab_wire.sym} 240 660 0 1 {name=l67 lab=cs11}
C {lab_pin.sym} 300 700 0 1 {name=l68 lab=VDD}
C {lab_wire.sym} 350 570 0 1 {name=l69 lab=cs12}
C {lab_pin.sym} 300 620 0 1 {name=l70 lab=VDD}
C {lab_wire.sym} 460 660 0 1 {name=l71 lab=cs13}
C {lab_wire.sym} 400 820 0 1 {name=l72 lab=vbpm}
C {lab_pin.sym} 520 620 0 1 {name=l73 lab=VDD}
C {lab_wire.sym} 460 740 0 1 {name=l74 lab=cs14}
C {lab_pin.sym} 520 700 0 1 {name=l75 lab=VDD}
C {lab_wire.sym} 460 820 0 1 {name=l76 lab=cs15}
C {lab_pin.sym} 520 780 0 1 {name=l77 lab=VDD}
C {lab_wire.sym} 460 900 0 1 {name=l78 lab=cs16}
C {lab_pin.sym} 520 860 0 1 {name=l79 lab=VDD}
C {lab_wire.sym} 460 980 0 1 {name=l80 lab=cs17}
C {lab_pin.sym} 520 940 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 520 1020 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 840 890 0 1 {name=l83 lab=VSS}
C {lab_wire.sym} 1280 660 0 1 {name=l84 lab=kc1}
C {lab_wire.sym} 1200 740 0 1 {name=l85 lab=vbpm}
C {lab_pin.sym} 1340 620 0 1 {name=l86 lab=VDD}
C {lab_wire.sym} 1280 740 0 1 {name=l87 lab=kc2}
C {lab_pin.sym} 1340 700 0 1 {name=l88 lab=VDD}
C {lab_wire.sym} 1280 820 0 1 {name=l89 lab=kc3}
C {lab_pin.sym} 1340 780 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1340 860 0 1 {name=l91 lab=VDD}
C {lab_wire.sym} 1280 1140 0 1 {name=l92 lab=vbs}
C {lab_pin.sym} 1340 1100 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1340 1180 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 1620 660 0 1 {name=l95 lab=pf1}
C {lab_wire.sym} 1540 820 0 1 {name=l96 lab=vbpm}
C {lab_pin.sym} 1680 620 0 1 {name=l97 lab=VDD}
C {lab_wire.sym} 1620 740 0 1 {name=l98 lab=pf2}
C {lab_pin.sym} 1680 700 0 1 {name=l99 lab=VDD}
C {lab_wire.sym} 1620 820 0 1 {name=l100 lab=pf3}
C {lab_pin.sym} 1680 780 0 1 {name=l101 lab=VDD}
C {lab_wire.sym} 1620 900 0 1 {name=l102 lab=pf4}
C {lab_pin.sym} 1680 860 0 1 {name=l103 lab=VDD}
C {lab_wire.sym} 1620 980 0 1 {name=l104 lab=pf5}
C {lab_pin.sym} 1680 940 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1680 1020 0 1 {name=l106 lab=VDD}
C {lab_wire.sym} 1620 1140 0 1 {name=l107 lab=n1r}
C {lab_pin.sym} 1680 1100 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2000 1050 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1960 1100 0 0 {name=l110 lab=VBNC}
C {lab_pin.sym} 2000 1150 0 1 {name=l111 lab=n1r}
C {lab_pin.sym} 2060 1100 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1580 1180 0 0 {name=l113 lab=VBN}
C {lab_pin.sym} 1680 1180 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1140 130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1380 1090 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1720 130 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1760 1170 0 1 {name=l118 lab=VSS}
N 280 -360 280 -310 {}
N 1040 -360 1040 -310 {}
N 1360 -360 1360 -310 {}
N 1620 -360 1620 -310 {}
N -100 -360 1620 -360 {}
N 20 310 20 360 {}
N 280 310 280 360 {}
N 520 310 520 360 {}
N 1040 310 1040 360 {}
N 1360 310 1360 360 {}
N 1620 310 1620 360 {}
N -100 360 1620 360 {}
N 20 540 20 590 {}
N 700 540 700 590 {}
N 1280 540 1280 590 {}
N 1620 540 1620 590 {}
N 20 540 1620 540 {}
N 460 1210 460 1260 {}
N 700 1210 700 1260 {}
N 1020 1210 1020 1260 {}
N 1280 1210 1280 1260 {}
N 1620 1210 1620 1260 {}
N 460 1260 1620 1260 {}
N -40 280 -20 280 {}
N -40 220 -40 280 {}
N -40 220 20 220 {}
N 20 220 20 250 {}
N -100 220 -40 220 {}
N 220 -280 240 -280 {}
N 220 -280 220 -220 {}
N 220 -220 280 -220 {}
N 280 -250 280 250 {}
N 520 140 520 170 {}
N 280 140 520 140 {}
N 520 230 520 250 {}
N 460 200 480 200 {}
N 1040 -250 1040 250 {}
N 980 280 1000 280 {}
N 980 220 980 280 {}
N 980 220 1040 220 {}
N 1040 20 1220 20 {}
N 1140 20 1140 50 {}
N 1360 -250 1360 -230 {}
N 1300 -200 1320 -200 {}
N 1300 -200 1300 -140 {}
N 1300 -140 1360 -140 {}
N 1360 -170 1360 250 {}
N 1620 -250 1620 -230 {}
N 1620 -170 1620 250 {}
N 1620 20 1800 20 {}
N 1720 20 1720 50 {}
N 20 650 20 670 {}
N 20 730 20 750 {}
N 20 810 20 830 {}
N 20 890 20 910 {}
N 20 970 20 990 {}
N 240 970 240 990 {}
N 240 890 240 910 {}
N 240 810 240 830 {}
N 240 730 240 750 {}
N 240 650 240 670 {}
N 460 650 460 670 {}
N 460 730 460 750 {}
N 460 810 460 830 {}
N 460 890 460 910 {}
N 460 970 460 990 {}
N 20 1050 20 1070 {}
N 20 1070 240 1070 {}
N 240 1050 240 1070 {}
N 240 570 240 590 {}
N 240 570 460 570 {}
N 460 570 460 590 {}
N -40 620 -20 620 {}
N -40 700 -20 700 {}
N -40 780 -20 780 {}
N -40 860 -20 860 {}
N -40 940 -20 940 {}
N -40 1020 -20 1020 {}
N -40 620 -40 1020 {}
N 180 1020 200 1020 {}
N 180 940 200 940 {}
N 180 860 200 860 {}
N 180 780 200 780 {}
N 180 700 200 700 {}
N 180 620 200 620 {}
N 180 620 180 1020 {}
N 400 620 420 620 {}
N 400 700 420 700 {}
N 400 780 420 780 {}
N 400 860 420 860 {}
N 400 940 420 940 {}
N 400 1020 420 1020 {}
N 400 620 400 1020 {}
N 460 1050 460 1150 {}
N 700 650 700 670 {}
N 700 730 700 830 {}
N 700 890 700 1150 {}
N 460 1100 700 1100 {}
N 700 780 900 780 {}
N 840 780 840 810 {}
N 700 660 1020 660 {}
N 1020 660 1020 1070 {}
N 1020 1130 1020 1150 {}
N 1280 650 1280 670 {}
N 1280 730 1280 750 {}
N 1280 810 1280 830 {}
N 1200 620 1240 620 {}
N 1200 700 1240 700 {}
N 1200 780 1240 780 {}
N 1200 860 1240 860 {}
N 1200 620 1200 860 {}
N 1280 890 1280 1070 {}
N 1220 1180 1240 1180 {}
N 1220 1100 1220 1180 {}
N 1220 1040 1220 1100 {}
N 1220 1040 1280 1040 {}
N 1220 1100 1240 1100 {}
N 1280 1130 1280 1150 {}
N 1280 980 1460 980 {}
N 1380 980 1380 1010 {}
N 1620 650 1620 670 {}
N 1620 730 1620 750 {}
N 1620 810 1620 830 {}
N 1620 890 1620 910 {}
N 1620 970 1620 990 {}
N 1540 620 1580 620 {}
N 1540 700 1580 700 {}
N 1540 780 1580 780 {}
N 1540 860 1580 860 {}
N 1540 940 1580 940 {}
N 1540 1020 1580 1020 {}
N 1540 620 1540 1020 {}
N 1620 1050 1620 1070 {}
N 1560 1100 1580 1100 {}
N 1560 1060 1560 1100 {}
N 1560 1060 1620 1060 {}
N 1620 1130 1620 1150 {}
N 1620 1060 1820 1060 {}
N 1760 1060 1760 1090 {}
N 20 280 80 280 {}
N 280 280 340 280 {}
N 520 280 580 280 {}
N 520 200 580 200 {}
N 280 -280 340 -280 {}
N 1040 -280 1100 -280 {}
N 1040 280 1100 280 {}
N 1360 -200 1420 -200 {}
N 1360 280 1420 280 {}
N 1620 280 1680 280 {}
N 1620 -200 1680 -200 {}
N 1620 -280 1680 -280 {}
N 700 620 760 620 {}
N 700 700 760 700 {}
N 700 860 760 860 {}
N 1020 1100 1080 1100 {}
N 1020 1180 1080 1180 {}
N 700 1180 760 1180 {}
N 460 1180 520 1180 {}
N 20 620 80 620 {}
N 20 700 80 700 {}
N 20 780 80 780 {}
N 20 860 80 860 {}
N 20 940 80 940 {}
N 20 1020 80 1020 {}
N 240 1020 300 1020 {}
N 240 940 300 940 {}
N 240 860 300 860 {}
N 240 780 300 780 {}
N 240 700 300 700 {}
N 240 620 300 620 {}
N 460 620 520 620 {}
N 460 700 520 700 {}
N 460 780 520 780 {}
N 460 860 520 860 {}
N 460 940 520 940 {}
N 460 1020 520 1020 {}
N 840 870 840 890 {}
N 1280 620 1340 620 {}
N 1280 700 1340 700 {}
N 1280 780 1340 780 {}
N 1280 860 1340 860 {}
N 1280 1100 1340 1100 {}
N 1280 1180 1340 1180 {}
N 1620 620 1680 620 {}
N 1620 700 1680 700 {}
N 1620 780 1680 780 {}
N 1620 860 1680 860 {}
N 1620 940 1680 940 {}
N 1620 1020 1680 1020 {}
N 1620 1100 1680 1100 {}
N 2000 1050 2000 1070 {}
N 2000 1130 2000 1150 {}
N 2000 1100 2060 1100 {}
N 1620 1180 1680 1180 {}
N 1140 110 1140 130 {}
N 1380 1070 1380 1090 {}
N 1720 110 1720 130 {}
N 1760 1150 1760 1170 {}
T {MR0
MR1

MR2
MRS
MP0
MPN
MNB

MX14
RX14
MXS
MNP
MPC3
MPB
MCR5} -160 1350 0 0 0.2 0.2 {}
T {takes the 10 uA reference
7.5 uA, always on, keeps the fold node conductance and L near their 5
MS/s values
2.5 uA more at RATE = 1
series switch of the RATE leg, Ron small against the mirror
master PMOS diode
8.75 uA
density of the tail M11, 1.1 uA/um, low so the sinks keep their room
at 125 C
copy of M14 at the sense current, so xr sits at the OTA cascode gate
copy of R14
1.2 uA from the VBN density
7 uA from the VBN density
near M3 density, holds the diode drain where n3 sits
density of M5, 0.23 uA/um
32 of the 96 fingers of M5} -80 1350 0 0 0.2 0.2 {}
T {MCR3
MCR7
MCR1L
MCR1
MCR9A

MCR9B
MCRS1
MCRS2
MCRS3
MCRS4
MCRS5
MCRS6
MCRS7
MCRS8
MCRS9} 380 1350 0 0 0.2 0.2 {}
T {8 of the 24 fingers of M3
6 of the 18 fingers of M7
stands for M1, draws on the fold node
8 of the 48 fingers of M11, the input device's share
8 of the 24 fingers of M9a, a third, which centres the held common
mode between the slow and the fast corners of the drawn core
4 of the 12 fingers of M9b, its gate closes the replica loop
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s} 460 1350 0 0 0.2 0.2 {}
T {MCRS10
MCRS11
MCRS12
MCRS13
MCRS14
MCRS15
MCRS16
MCRS17
MCRS18
CCR
MPK1
MPK2
MPK3
MPK4
MNK} 920 1350 0 0 0.2 0.2 {}
T {stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
stack, 0.48 uA at 5 MS/s
0.2 pF holds VCMB while the CMFB draws on it in PH1
VBNC current, about 2.5 uA at 5 MS/s
stack
stack
stack
M7 density, so n1 sits where vbs does} 1000 1350 0 0 0.2 0.2 {}
T {MNS

MPF1
MPF2
MPF3
MPF4
MPF5
MPF6
MF12
MF7
MF9
CWN
CWK
CWP
CWF} 1460 1350 0 0 0.2 0.2 {}
T {M9a length in triode, its drop follows the sink's Vdsat over
temperature and process
sense current, 1.45 uA at 5 MS/s
stack
stack
stack
stack
stack
replica of M12, diode
replica of M7 at its density
replica of the sinks at a tenth of one side
routing to the core
routing to the core
routing to the core
routing to the core} 1540 1350 0 0 0.2 0.2 {}
L 4 -220 -565 2160 -565 {}
L 4 -220 1582 2160 1582 {}
L 4 -220 -565 -220 1582 {}
L 4 2160 -565 2160 1582 {}
L 4 -220 1310 2160 1310 {}

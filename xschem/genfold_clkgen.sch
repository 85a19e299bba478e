v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_clkgen} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_clkgen.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
T {CLK high gives PH1 (track), CLK low gives PH2 (hold). Each phase waits until the other phase line has fallen.} 0 -130 0 0 0.25 0.25 {}
T {PH1E and PH2E fall one lead delay before PH1 and PH2. PH2E rises with PH2, after the gap, so it is high only in the hold phase.} 0 -105 0 0 0.25 0.25 {}
T {PH2L follows PH2 through its own drivers, so the next stage on the PH2L pins does not slow S2 and the CMFB.} 0 -80 0 0 0.25 0.25 {}
T {Each phase line gets two inverters and its complement three, sized so the pair crosses within 0.1 ns.} 0 -55 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} -200 120 0 0 {name=p_PH1 lab=PH1}
C {iopin.sym} -200 160 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} -200 200 0 0 {name=p_PH1E lab=PH1E}
C {iopin.sym} -200 240 0 0 {name=p_PH1EB lab=PH1EB}
C {iopin.sym} -200 280 0 0 {name=p_PH2 lab=PH2}
C {iopin.sym} -200 320 0 0 {name=p_PH2B lab=PH2B}
C {iopin.sym} -200 360 0 0 {name=p_PH2E lab=PH2E}
C {iopin.sym} -200 400 0 0 {name=p_PH2EB lab=PH2EB}
C {iopin.sym} -200 440 0 0 {name=p_PH2L lab=PH2L}
C {iopin.sym} -200 480 0 0 {name=p_PH2LB lab=PH2LB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=IIN1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 220 -30 0 1 {name=l_IIN1N_D lab=clkn}
C {lab_pin.sym} 180 0 0 0 {name=l_IIN1N_G lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l_IIN1N_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l_IIN1N_B lab=VSS}
T {input buffer, takes the 0.2 ns bench edge} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=IIN1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 670 30 0 1 {name=l_IIN1P_D lab=clkn}
C {lab_pin.sym} 630 0 0 0 {name=l_IIN1P_G lab=CLK}
C {lab_pin.sym} 670 -30 0 1 {name=l_IIN1P_S lab=VDD}
C {lab_pin.sym} 670 0 0 1 {name=l_IIN1P_B lab=VDD}
T {input buffer, takes the 0.2 ns bench edge, PMOS about 2.5x for equal edges} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=IIN2N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l_IIN2N_D lab=clkp}
C {lab_pin.sym} 1080 0 0 0 {name=l_IIN2N_G lab=clkn}
C {lab_pin.sym} 1120 30 0 1 {name=l_IIN2N_S lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l_IIN2N_B lab=VSS}
T {input buffer} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=IIN2P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 1570 30 0 1 {name=l_IIN2P_D lab=clkp}
C {lab_pin.sym} 1530 0 0 0 {name=l_IIN2P_G lab=clkn}
C {lab_pin.sym} 1570 -30 0 1 {name=l_IIN2P_S lab=VDD}
C {lab_pin.sym} 1570 0 0 1 {name=l_IIN2P_B lab=VDD}
T {input buffer, PMOS about 2.5x for equal edges} 1510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=IFB1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {lab_pin.sym} 220 290 0 1 {name=l_IFB1N_D lab=fb1}
C {lab_pin.sym} 180 320 0 0 {name=l_IFB1N_G lab=PH1}
C {lab_pin.sym} 220 350 0 1 {name=l_IFB1N_S lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l_IFB1N_B lab=VSS}
T {senses the PH1 line for the gap, L 1.5 um for about 0.5 ns at ff_cold} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 320 0 0 {name=IFB1P
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {lab_pin.sym} 670 350 0 1 {name=l_IFB1P_D lab=fb1}
C {lab_pin.sym} 630 320 0 0 {name=l_IFB1P_G lab=PH1}
C {lab_pin.sym} 670 290 0 1 {name=l_IFB1P_S lab=VDD}
C {lab_pin.sym} 670 320 0 1 {name=l_IFB1P_B lab=VDD}
T {senses the PH1 line for the gap, L 1.5 um, 2x W for equal edges} 610 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=IFB2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {lab_pin.sym} 1120 290 0 1 {name=l_IFB2N_D lab=fb2}
C {lab_pin.sym} 1080 320 0 0 {name=l_IFB2N_G lab=PH2}
C {lab_pin.sym} 1120 350 0 1 {name=l_IFB2N_S lab=VSS}
C {lab_pin.sym} 1120 320 0 1 {name=l_IFB2N_B lab=VSS}
T {senses the PH2 line for the gap, L 1.5 um for about 0.5 ns at ff_cold} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 320 0 0 {name=IFB2P
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {lab_pin.sym} 1570 350 0 1 {name=l_IFB2P_D lab=fb2}
C {lab_pin.sym} 1530 320 0 0 {name=l_IFB2P_G lab=PH2}
C {lab_pin.sym} 1570 290 0 1 {name=l_IFB2P_S lab=VDD}
C {lab_pin.sym} 1570 320 0 1 {name=l_IFB2P_B lab=VDD}
T {senses the PH2 line for the gap, L 1.5 um, 2x W for equal edges} 1510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=XN1NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 610 0 1 {name=l_XN1NA_D lab=nand1}
C {lab_pin.sym} 180 640 0 0 {name=l_XN1NA_G lab=clkp}
C {lab_pin.sym} 220 670 0 1 {name=l_XN1NA_S lab=XN1_x}
C {lab_pin.sym} 220 640 0 1 {name=l_XN1NA_B lab=VSS}
T {phase 1 gate, small, 2x NMOS for the stack} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 640 0 0 {name=XN1NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 670 610 0 1 {name=l_XN1NB_D lab=XN1_x}
C {lab_pin.sym} 630 640 0 0 {name=l_XN1NB_G lab=fb2}
C {lab_pin.sym} 670 670 0 1 {name=l_XN1NB_S lab=VSS}
C {lab_pin.sym} 670 640 0 1 {name=l_XN1NB_B lab=VSS}
T {phase 1 gate, small, 2x NMOS for the stack} 610 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=XN1PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 670 0 1 {name=l_XN1PA_D lab=nand1}
C {lab_pin.sym} 1080 640 0 0 {name=l_XN1PA_G lab=clkp}
C {lab_pin.sym} 1120 610 0 1 {name=l_XN1PA_S lab=VDD}
C {lab_pin.sym} 1120 640 0 1 {name=l_XN1PA_B lab=VDD}
T {phase 1 gate, small} 1060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 640 0 0 {name=XN1PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 670 0 1 {name=l_XN1PB_D lab=nand1}
C {lab_pin.sym} 1530 640 0 0 {name=l_XN1PB_G lab=fb2}
C {lab_pin.sym} 1570 610 0 1 {name=l_XN1PB_S lab=VDD}
C {lab_pin.sym} 1570 640 0 1 {name=l_XN1PB_B lab=VDD}
T {phase 1 gate, small} 1510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=XN2NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 930 0 1 {name=l_XN2NA_D lab=nand2}
C {lab_pin.sym} 180 960 0 0 {name=l_XN2NA_G lab=clkn}
C {lab_pin.sym} 220 990 0 1 {name=l_XN2NA_S lab=XN2_x}
C {lab_pin.sym} 220 960 0 1 {name=l_XN2NA_B lab=VSS}
T {phase 2 gate, small, 2x NMOS for the stack} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 960 0 0 {name=XN2NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 670 930 0 1 {name=l_XN2NB_D lab=XN2_x}
C {lab_pin.sym} 630 960 0 0 {name=l_XN2NB_G lab=fb1}
C {lab_pin.sym} 670 990 0 1 {name=l_XN2NB_S lab=VSS}
C {lab_pin.sym} 670 960 0 1 {name=l_XN2NB_B lab=VSS}
T {phase 2 gate, small, 2x NMOS for the stack} 610 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=XN2PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 990 0 1 {name=l_XN2PA_D lab=nand2}
C {lab_pin.sym} 1080 960 0 0 {name=l_XN2PA_G lab=clkn}
C {lab_pin.sym} 1120 930 0 1 {name=l_XN2PA_S lab=VDD}
C {lab_pin.sym} 1120 960 0 1 {name=l_XN2PA_B lab=VDD}
T {phase 2 gate, small} 1060 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 960 0 0 {name=XN2PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 990 0 1 {name=l_XN2PB_D lab=nand2}
C {lab_pin.sym} 1530 960 0 0 {name=l_XN2PB_G lab=fb1}
C {lab_pin.sym} 1570 930 0 1 {name=l_XN2PB_S lab=VDD}
C {lab_pin.sym} 1570 960 0 1 {name=l_XN2PB_B lab=VDD}
T {phase 2 gate, small} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1280 0 0 {name=IE1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 1250 0 1 {name=l_IE1N_D lab=early1}
C {lab_pin.sym} 180 1280 0 0 {name=l_IE1N_G lab=nand1}
C {lab_pin.sym} 220 1310 0 1 {name=l_IE1N_S lab=VSS}
C {lab_pin.sym} 220 1280 0 1 {name=l_IE1N_B lab=VSS}
T {phase 1 early node, small} 160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1280 0 0 {name=IE1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 670 1310 0 1 {name=l_IE1P_D lab=early1}
C {lab_pin.sym} 630 1280 0 0 {name=l_IE1P_G lab=nand1}
C {lab_pin.sym} 670 1250 0 1 {name=l_IE1P_S lab=VDD}
C {lab_pin.sym} 670 1280 0 1 {name=l_IE1P_B lab=VDD}
T {phase 1 early node, small, PMOS about 2.5x for equal edges} 610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=IE2N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 1120 1250 0 1 {name=l_IE2N_D lab=early2}
C {lab_pin.sym} 1080 1280 0 0 {name=l_IE2N_G lab=nand2}
C {lab_pin.sym} 1120 1310 0 1 {name=l_IE2N_S lab=VSS}
C {lab_pin.sym} 1120 1280 0 1 {name=l_IE2N_B lab=VSS}
T {phase 2 early node, small} 1060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1280 0 0 {name=IE2P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1570 1310 0 1 {name=l_IE2P_D lab=early2}
C {lab_pin.sym} 1530 1280 0 0 {name=l_IE2P_G lab=nand2}
C {lab_pin.sym} 1570 1250 0 1 {name=l_IE2P_S lab=VDD}
C {lab_pin.sym} 1570 1280 0 1 {name=l_IE2P_B lab=VDD}
T {phase 2 early node, small, PMOS about 2.5x for equal edges} 1510 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=D1AN
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {lab_pin.sym} 220 1570 0 1 {name=l_D1AN_D lab=d1a}
C {lab_pin.sym} 180 1600 0 0 {name=l_D1AN_G lab=early1}
C {lab_pin.sym} 220 1630 0 1 {name=l_D1AN_S lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l_D1AN_B lab=VSS}
T {PH1E lead, L 1.5 um for about 0.5 ns at ff_cold} 160 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1600 0 0 {name=D1AP
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {lab_pin.sym} 670 1630 0 1 {name=l_D1AP_D lab=d1a}
C {lab_pin.sym} 630 1600 0 0 {name=l_D1AP_G lab=early1}
C {lab_pin.sym} 670 1570 0 1 {name=l_D1AP_S lab=VDD}
C {lab_pin.sym} 670 1600 0 1 {name=l_D1AP_B lab=VDD}
T {PH1E lead, L 1.5 um, 2x W for equal edges} 610 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=D1BN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 1120 1570 0 1 {name=l_D1BN_D lab=late1}
C {lab_pin.sym} 1080 1600 0 0 {name=l_D1BN_G lab=d1a}
C {lab_pin.sym} 1120 1630 0 1 {name=l_D1BN_S lab=VSS}
C {lab_pin.sym} 1120 1600 0 1 {name=l_D1BN_B lab=VSS}
T {restores the slow edge} 1060 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1600 0 0 {name=D1BP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1570 1630 0 1 {name=l_D1BP_D lab=late1}
C {lab_pin.sym} 1530 1600 0 0 {name=l_D1BP_G lab=d1a}
C {lab_pin.sym} 1570 1570 0 1 {name=l_D1BP_S lab=VDD}
C {lab_pin.sym} 1570 1600 0 1 {name=l_D1BP_B lab=VDD}
T {restores the slow edge, PMOS about 2.5x for equal edges} 1510 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=D2AN
model=nfet_01v8
spiceprefix=X
W=0.42
L=1.5
nf=1}
C {lab_pin.sym} 220 1890 0 1 {name=l_D2AN_D lab=d2a}
C {lab_pin.sym} 180 1920 0 0 {name=l_D2AN_G lab=early2}
C {lab_pin.sym} 220 1950 0 1 {name=l_D2AN_S lab=VSS}
C {lab_pin.sym} 220 1920 0 1 {name=l_D2AN_B lab=VSS}
T {PH2E lead, L 1.5 um for about 0.5 ns at ff_cold} 160 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1920 0 0 {name=D2AP
model=pfet_01v8
spiceprefix=X
W=0.84
L=1.5
nf=1}
C {lab_pin.sym} 670 1950 0 1 {name=l_D2AP_D lab=d2a}
C {lab_pin.sym} 630 1920 0 0 {name=l_D2AP_G lab=early2}
C {lab_pin.sym} 670 1890 0 1 {name=l_D2AP_S lab=VDD}
C {lab_pin.sym} 670 1920 0 1 {name=l_D2AP_B lab=VDD}
T {PH2E lead, L 1.5 um, 2x W for equal edges} 610 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1920 0 0 {name=D2BN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 1120 1890 0 1 {name=l_D2BN_D lab=late2}
C {lab_pin.sym} 1080 1920 0 0 {name=l_D2BN_G lab=d2a}
C {lab_pin.sym} 1120 1950 0 1 {name=l_D2BN_S lab=VSS}
C {lab_pin.sym} 1120 1920 0 1 {name=l_D2BN_B lab=VSS}
T {restores the slow edge} 1060 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1920 0 0 {name=D2BP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1570 1950 0 1 {name=l_D2BP_D lab=late2}
C {lab_pin.sym} 1530 1920 0 0 {name=l_D2BP_G lab=d2a}
C {lab_pin.sym} 1570 1890 0 1 {name=l_D2BP_S lab=VDD}
C {lab_pin.sym} 1570 1920 0 1 {name=l_D2BP_B lab=VDD}
T {restores the slow edge, PMOS about 2.5x for equal edges} 1510 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2240 0 0 {name=XE2NA
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 2210 0 1 {name=l_XE2NA_D lab=and2n}
C {lab_pin.sym} 180 2240 0 0 {name=l_XE2NA_G lab=early2}
C {lab_pin.sym} 220 2270 0 1 {name=l_XE2NA_S lab=XE2_x}
C {lab_pin.sym} 220 2240 0 1 {name=l_XE2NA_B lab=VSS}
T {PH2E gate, small, 2x NMOS for the stack} 160 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 2240 0 0 {name=XE2NB
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 670 2210 0 1 {name=l_XE2NB_D lab=XE2_x}
C {lab_pin.sym} 630 2240 0 0 {name=l_XE2NB_G lab=late2}
C {lab_pin.sym} 670 2270 0 1 {name=l_XE2NB_S lab=VSS}
C {lab_pin.sym} 670 2240 0 1 {name=l_XE2NB_B lab=VSS}
T {PH2E gate, small, 2x NMOS for the stack} 610 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2240 0 0 {name=XE2PA
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 2270 0 1 {name=l_XE2PA_D lab=and2n}
C {lab_pin.sym} 1080 2240 0 0 {name=l_XE2PA_G lab=early2}
C {lab_pin.sym} 1120 2210 0 1 {name=l_XE2PA_S lab=VDD}
C {lab_pin.sym} 1120 2240 0 1 {name=l_XE2PA_B lab=VDD}
T {PH2E gate, small} 1060 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2240 0 0 {name=XE2PB
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 2270 0 1 {name=l_XE2PB_D lab=and2n}
C {lab_pin.sym} 1530 2240 0 0 {name=l_XE2PB_G lab=late2}
C {lab_pin.sym} 1570 2210 0 1 {name=l_XE2PB_S lab=VDD}
C {lab_pin.sym} 1570 2240 0 1 {name=l_XE2PB_B lab=VDD}
T {PH2E gate, small} 1510 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2560 0 0 {name=IE2EN
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 2530 0 1 {name=l_IE2EN_D lab=and2}
C {lab_pin.sym} 180 2560 0 0 {name=l_IE2EN_G lab=and2n}
C {lab_pin.sym} 220 2590 0 1 {name=l_IE2EN_S lab=VSS}
C {lab_pin.sym} 220 2560 0 1 {name=l_IE2EN_B lab=VSS}
T {PH2E gate, small} 160 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 2560 0 0 {name=IE2EP
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 670 2590 0 1 {name=l_IE2EP_D lab=and2}
C {lab_pin.sym} 630 2560 0 0 {name=l_IE2EP_G lab=and2n}
C {lab_pin.sym} 670 2530 0 1 {name=l_IE2EP_S lab=VDD}
C {lab_pin.sym} 670 2560 0 1 {name=l_IE2EP_B lab=VDD}
T {PH2E gate, small, PMOS about 2.5x for equal edges} 610 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2560 0 0 {name=P1T1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 2530 0 1 {name=l_P1T1N_D lab=P1_t1}
C {lab_pin.sym} 1080 2560 0 0 {name=l_P1T1N_G lab=late1}
C {lab_pin.sym} 1120 2590 0 1 {name=l_P1T1N_S lab=VSS}
C {lab_pin.sym} 1120 2560 0 1 {name=l_P1T1N_B lab=VSS}
T {sized so PH1 crosses with PH1B} 1060 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2560 0 0 {name=P1T1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 1570 2590 0 1 {name=l_P1T1P_D lab=P1_t1}
C {lab_pin.sym} 1530 2560 0 0 {name=l_P1T1P_G lab=late1}
C {lab_pin.sym} 1570 2530 0 1 {name=l_P1T1P_S lab=VDD}
C {lab_pin.sym} 1570 2560 0 1 {name=l_P1T1P_B lab=VDD}
T {sized so PH1 crosses with PH1B, PMOS about 2.5x for equal edges} 1510 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2880 0 0 {name=P1T2N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {lab_pin.sym} 220 2850 0 1 {name=l_P1T2N_D lab=PH1}
C {lab_pin.sym} 180 2880 0 0 {name=l_P1T2N_G lab=P1_t1}
C {lab_pin.sym} 220 2910 0 1 {name=l_P1T2N_S lab=VSS}
C {lab_pin.sym} 220 2880 0 1 {name=l_P1T2N_B lab=VSS}
T {NMOS gates of two S1, S4 and four CMFB switches, about 0.2 ns edges} 160 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 2880 0 0 {name=P1T2P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {lab_pin.sym} 670 2910 0 1 {name=l_P1T2P_D lab=PH1}
C {lab_pin.sym} 630 2880 0 0 {name=l_P1T2P_G lab=P1_t1}
C {lab_pin.sym} 670 2850 0 1 {name=l_P1T2P_S lab=VDD}
C {lab_pin.sym} 670 2880 0 1 {name=l_P1T2P_B lab=VDD}
T {NMOS gates of two S1, S4 and four CMFB switches, about 0.2 ns edges, PMOS about 2.5x for equal edges} 610 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2880 0 0 {name=P1C1N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1120 2850 0 1 {name=l_P1C1N_D lab=P1_c1}
C {lab_pin.sym} 1080 2880 0 0 {name=l_P1C1N_G lab=late1}
C {lab_pin.sym} 1120 2910 0 1 {name=l_P1C1N_S lab=VSS}
C {lab_pin.sym} 1120 2880 0 1 {name=l_P1C1N_B lab=VSS}
T {taper to the PH1B driver} 1060 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2880 0 0 {name=P1C1P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {lab_pin.sym} 1570 2910 0 1 {name=l_P1C1P_D lab=P1_c1}
C {lab_pin.sym} 1530 2880 0 0 {name=l_P1C1P_G lab=late1}
C {lab_pin.sym} 1570 2850 0 1 {name=l_P1C1P_S lab=VDD}
C {lab_pin.sym} 1570 2880 0 1 {name=l_P1C1P_B lab=VDD}
T {taper to the PH1B driver, PMOS about 2.5x for equal edges} 1510 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3200 0 0 {name=P1C2N
model=nfet_01v8
spiceprefix=X
W=8
L=0.15
nf=2}
C {lab_pin.sym} 220 3170 0 1 {name=l_P1C2N_D lab=P1_c2}
C {lab_pin.sym} 180 3200 0 0 {name=l_P1C2N_G lab=P1_c1}
C {lab_pin.sym} 220 3230 0 1 {name=l_P1C2N_S lab=VSS}
C {lab_pin.sym} 220 3200 0 1 {name=l_P1C2N_B lab=VSS}
T {taper to the PH1B driver, fanout about 5} 160 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3200 0 0 {name=P1C2P
model=pfet_01v8
spiceprefix=X
W=20
L=0.15
nf=4}
C {lab_pin.sym} 670 3230 0 1 {name=l_P1C2P_D lab=P1_c2}
C {lab_pin.sym} 630 3200 0 0 {name=l_P1C2P_G lab=P1_c1}
C {lab_pin.sym} 670 3170 0 1 {name=l_P1C2P_S lab=VDD}
C {lab_pin.sym} 670 3200 0 1 {name=l_P1C2P_B lab=VDD}
T {taper to the PH1B driver, fanout about 5, PMOS about 2.5x for equal edges} 610 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3200 0 0 {name=P1C3N
model=nfet_01v8
spiceprefix=X
W=36
L=0.15
nf=8}
C {lab_pin.sym} 1120 3170 0 1 {name=l_P1C3N_D lab=PH1B}
C {lab_pin.sym} 1080 3200 0 0 {name=l_P1C3N_G lab=P1_c2}
C {lab_pin.sym} 1120 3230 0 1 {name=l_P1C3N_S lab=VSS}
C {lab_pin.sym} 1120 3200 0 1 {name=l_P1C3N_B lab=VSS}
T {PMOS gates of two S1 (512 um each) and the small switches, about 0.15 ns edges} 1060 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 3200 0 0 {name=P1C3P
model=pfet_01v8
spiceprefix=X
W=90
L=0.15
nf=18}
C {lab_pin.sym} 1570 3230 0 1 {name=l_P1C3P_D lab=PH1B}
C {lab_pin.sym} 1530 3200 0 0 {name=l_P1C3P_G lab=P1_c2}
C {lab_pin.sym} 1570 3170 0 1 {name=l_P1C3P_S lab=VDD}
C {lab_pin.sym} 1570 3200 0 1 {name=l_P1C3P_B lab=VDD}
T {PMOS gates of two S1 (512 um each) and the small switches, about 0.15 ns edges, PMOS about 2.5x for equal edges} 1510 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3520 0 0 {name=P1ET1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 3490 0 1 {name=l_P1ET1N_D lab=P1E_t1}
C {lab_pin.sym} 180 3520 0 0 {name=l_P1ET1N_G lab=early1}
C {lab_pin.sym} 220 3550 0 1 {name=l_P1ET1N_S lab=VSS}
C {lab_pin.sym} 220 3520 0 1 {name=l_P1ET1N_B lab=VSS}
T {minimum, load is two S3} 160 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3520 0 0 {name=P1ET1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 670 3550 0 1 {name=l_P1ET1P_D lab=P1E_t1}
C {lab_pin.sym} 630 3520 0 0 {name=l_P1ET1P_G lab=early1}
C {lab_pin.sym} 670 3490 0 1 {name=l_P1ET1P_S lab=VDD}
C {lab_pin.sym} 670 3520 0 1 {name=l_P1ET1P_B lab=VDD}
T {minimum, load is two S3, PMOS about 2.5x for equal edges} 610 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3520 0 0 {name=P1ET2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 3490 0 1 {name=l_P1ET2N_D lab=PH1E}
C {lab_pin.sym} 1080 3520 0 0 {name=l_P1ET2N_G lab=P1E_t1}
C {lab_pin.sym} 1120 3550 0 1 {name=l_P1ET2N_S lab=VSS}
C {lab_pin.sym} 1120 3520 0 1 {name=l_P1ET2N_B lab=VSS}
T {minimum, NMOS gates of two S3} 1060 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 3520 0 0 {name=P1ET2P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 3550 0 1 {name=l_P1ET2P_D lab=PH1E}
C {lab_pin.sym} 1530 3520 0 0 {name=l_P1ET2P_G lab=P1E_t1}
C {lab_pin.sym} 1570 3490 0 1 {name=l_P1ET2P_S lab=VDD}
C {lab_pin.sym} 1570 3520 0 1 {name=l_P1ET2P_B lab=VDD}
T {minimum, NMOS gates of two S3, PMOS about 2.5x for equal edges} 1510 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3840 0 0 {name=P1EC1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 3810 0 1 {name=l_P1EC1N_D lab=P1E_c1}
C {lab_pin.sym} 180 3840 0 0 {name=l_P1EC1N_G lab=early1}
C {lab_pin.sym} 220 3870 0 1 {name=l_P1EC1N_S lab=VSS}
C {lab_pin.sym} 220 3840 0 1 {name=l_P1EC1N_B lab=VSS}
T {minimum, third stage keeps PH1EB with PH1E} 160 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3840 0 0 {name=P1EC1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 670 3870 0 1 {name=l_P1EC1P_D lab=P1E_c1}
C {lab_pin.sym} 630 3840 0 0 {name=l_P1EC1P_G lab=early1}
C {lab_pin.sym} 670 3810 0 1 {name=l_P1EC1P_S lab=VDD}
C {lab_pin.sym} 670 3840 0 1 {name=l_P1EC1P_B lab=VDD}
T {minimum, third stage keeps PH1EB with PH1E, PMOS about 2.5x for equal edges} 610 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3840 0 0 {name=P1EC2N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 3810 0 1 {name=l_P1EC2N_D lab=P1E_c2}
C {lab_pin.sym} 1080 3840 0 0 {name=l_P1EC2N_G lab=P1E_c1}
C {lab_pin.sym} 1120 3870 0 1 {name=l_P1EC2N_S lab=VSS}
C {lab_pin.sym} 1120 3840 0 1 {name=l_P1EC2N_B lab=VSS}
T {minimum} 1060 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 3840 0 0 {name=P1EC2P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 3870 0 1 {name=l_P1EC2P_D lab=P1E_c2}
C {lab_pin.sym} 1530 3840 0 0 {name=l_P1EC2P_G lab=P1E_c1}
C {lab_pin.sym} 1570 3810 0 1 {name=l_P1EC2P_S lab=VDD}
C {lab_pin.sym} 1570 3840 0 1 {name=l_P1EC2P_B lab=VDD}
T {minimum, PMOS about 2.5x for equal edges} 1510 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4160 0 0 {name=P1EC3N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 220 4130 0 1 {name=l_P1EC3N_D lab=PH1EB}
C {lab_pin.sym} 180 4160 0 0 {name=l_P1EC3N_G lab=P1E_c2}
C {lab_pin.sym} 220 4190 0 1 {name=l_P1EC3N_S lab=VSS}
C {lab_pin.sym} 220 4160 0 1 {name=l_P1EC3N_B lab=VSS}
T {PMOS gates of two S3} 160 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 4160 0 0 {name=P1EC3P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 670 4190 0 1 {name=l_P1EC3P_D lab=PH1EB}
C {lab_pin.sym} 630 4160 0 0 {name=l_P1EC3P_G lab=P1E_c2}
C {lab_pin.sym} 670 4130 0 1 {name=l_P1EC3P_S lab=VDD}
C {lab_pin.sym} 670 4160 0 1 {name=l_P1EC3P_B lab=VDD}
T {PMOS gates of two S3, PMOS about 2.5x for equal edges} 610 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4160 0 0 {name=P2T1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 4130 0 1 {name=l_P2T1N_D lab=P2_t1}
C {lab_pin.sym} 1080 4160 0 0 {name=l_P2T1N_G lab=late2}
C {lab_pin.sym} 1120 4190 0 1 {name=l_P2T1N_S lab=VSS}
C {lab_pin.sym} 1120 4160 0 1 {name=l_P2T1N_B lab=VSS}
T {minimum, sized so PH2 crosses with PH2B} 1060 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 4160 0 0 {name=P2T1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 4190 0 1 {name=l_P2T1P_D lab=P2_t1}
C {lab_pin.sym} 1530 4160 0 0 {name=l_P2T1P_G lab=late2}
C {lab_pin.sym} 1570 4130 0 1 {name=l_P2T1P_S lab=VDD}
C {lab_pin.sym} 1570 4160 0 1 {name=l_P2T1P_B lab=VDD}
T {minimum, sized so PH2 crosses with PH2B, PMOS about 2.5x for equal edges} 1510 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4480 0 0 {name=P2T2N
model=nfet_01v8
spiceprefix=X
W=3
L=0.15
nf=1}
C {lab_pin.sym} 220 4450 0 1 {name=l_P2T2N_D lab=PH2}
C {lab_pin.sym} 180 4480 0 0 {name=l_P2T2N_G lab=P2_t1}
C {lab_pin.sym} 220 4510 0 1 {name=l_P2T2N_S lab=VSS}
C {lab_pin.sym} 220 4480 0 1 {name=l_P2T2N_B lab=VSS}
T {NMOS gates of two S2 and four CMFB switches} 160 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 4480 0 0 {name=P2T2P
model=pfet_01v8
spiceprefix=X
W=7.5
L=0.15
nf=2}
C {lab_pin.sym} 670 4510 0 1 {name=l_P2T2P_D lab=PH2}
C {lab_pin.sym} 630 4480 0 0 {name=l_P2T2P_G lab=P2_t1}
C {lab_pin.sym} 670 4450 0 1 {name=l_P2T2P_S lab=VDD}
C {lab_pin.sym} 670 4480 0 1 {name=l_P2T2P_B lab=VDD}
T {NMOS gates of two S2 and four CMFB switches, PMOS about 2.5x for equal edges} 610 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4480 0 0 {name=P2C1N
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 4450 0 1 {name=l_P2C1N_D lab=P2_c1}
C {lab_pin.sym} 1080 4480 0 0 {name=l_P2C1N_G lab=late2}
C {lab_pin.sym} 1120 4510 0 1 {name=l_P2C1N_S lab=VSS}
C {lab_pin.sym} 1120 4480 0 1 {name=l_P2C1N_B lab=VSS}
T {minimum} 1060 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 4480 0 0 {name=P2C1P
model=pfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1570 4510 0 1 {name=l_P2C1P_D lab=P2_c1}
C {lab_pin.sym} 1530 4480 0 0 {name=l_P2C1P_G lab=late2}
C {lab_pin.sym} 1570 4450 0 1 {name=l_P2C1P_S lab=VDD}
C {lab_pin.sym} 1570 4480 0 1 {name=l_P2C1P_B lab=VDD}
T {minimum, PMOS about 2.5x for equal edges} 1510 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4800 0 0 {name=P2C2N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 220 4770 0 1 {name=l_P2C2N_D lab=P2_c2}
C {lab_pin.sym} 180 4800 0 0 {name=l_P2C2N_G lab=P2_c1}
C {lab_pin.sym} 220 4830 0 1 {name=l_P2C2N_S lab=VSS}
C {lab_pin.sym} 220 4800 0 1 {name=l_P2C2N_B lab=VSS}
T {taper to the PH2B driver} 160 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 4800 0 0 {name=P2C2P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {lab_pin.sym} 670 4830 0 1 {name=l_P2C2P_D lab=P2_c2}
C {lab_pin.sym} 630 4800 0 0 {name=l_P2C2P_G lab=P2_c1}
C {lab_pin.sym} 670 4770 0 1 {name=l_P2C2P_S lab=VDD}
C {lab_pin.sym} 670 4800 0 1 {name=l_P2C2P_B lab=VDD}
T {taper to the PH2B driver, PMOS about 2.5x for equal edges} 610 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4800 0 0 {name=P2C3N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {lab_pin.sym} 1120 4770 0 1 {name=l_P2C3N_D lab=PH2B}
C {lab_pin.sym} 1080 4800 0 0 {name=l_P2C3N_G lab=P2_c2}
C {lab_pin.sym} 1120 4830 0 1 {name=l_P2C3N_S lab=VSS}
C {lab_pin.sym} 1120 4800 0 1 {name=l_P2C3N_B lab=VSS}
T {PMOS gates of two S2 and four CMFB switches} 1060 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 4800 0 0 {name=P2C3P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {lab_pin.sym} 1570 4830 0 1 {name=l_P2C3P_D lab=PH2B}
C {lab_pin.sym} 1530 4800 0 0 {name=l_P2C3P_G lab=P2_c2}
C {lab_pin.sym} 1570 4770 0 1 {name=l_P2C3P_S lab=VDD}
C {lab_pin.sym} 1570 4800 0 1 {name=l_P2C3P_B lab=VDD}
T {PMOS gates of two S2 and four CMFB switches, PMOS about 2.5x for equal edges} 1510 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5120 0 0 {name=P2ET1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 5090 0 1 {name=l_P2ET1N_D lab=P2E_t1}
C {lab_pin.sym} 180 5120 0 0 {name=l_P2ET1N_G lab=and2}
C {lab_pin.sym} 220 5150 0 1 {name=l_P2ET1N_S lab=VSS}
C {lab_pin.sym} 220 5120 0 1 {name=l_P2ET1N_B lab=VSS}
T {sized so PH2E crosses with PH2EB} 160 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 5120 0 0 {name=P2ET1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 670 5150 0 1 {name=l_P2ET1P_D lab=P2E_t1}
C {lab_pin.sym} 630 5120 0 0 {name=l_P2ET1P_G lab=and2}
C {lab_pin.sym} 670 5090 0 1 {name=l_P2ET1P_S lab=VDD}
C {lab_pin.sym} 670 5120 0 1 {name=l_P2ET1P_B lab=VDD}
T {sized so PH2E crosses with PH2EB, PMOS about 2.5x for equal edges} 610 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 5120 0 0 {name=P2ET2N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1120 5090 0 1 {name=l_P2ET2N_D lab=PH2E}
C {lab_pin.sym} 1080 5120 0 0 {name=l_P2ET2N_G lab=P2E_t1}
C {lab_pin.sym} 1120 5150 0 1 {name=l_P2ET2N_S lab=VSS}
C {lab_pin.sym} 1120 5120 0 1 {name=l_P2ET2N_B lab=VSS}
T {NMOS gates of the next stage's two bottom-plate switches and 20 fF of pin wiring, about 0.1 ns edges} 1060 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 5120 0 0 {name=P2ET2P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {lab_pin.sym} 1570 5150 0 1 {name=l_P2ET2P_D lab=PH2E}
C {lab_pin.sym} 1530 5120 0 0 {name=l_P2ET2P_G lab=P2E_t1}
C {lab_pin.sym} 1570 5090 0 1 {name=l_P2ET2P_S lab=VDD}
C {lab_pin.sym} 1570 5120 0 1 {name=l_P2ET2P_B lab=VDD}
T {NMOS gates of the next stage's two bottom-plate switches and 20 fF of pin wiring, about 0.1 ns edges, PMOS about 2.5x for equal edges} 1510 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5440 0 0 {name=P2EC1N
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
nf=1}
C {lab_pin.sym} 220 5410 0 1 {name=l_P2EC1N_D lab=P2E_c1}
C {lab_pin.sym} 180 5440 0 0 {name=l_P2EC1N_G lab=and2}
C {lab_pin.sym} 220 5470 0 1 {name=l_P2EC1N_S lab=VSS}
C {lab_pin.sym} 220 5440 0 1 {name=l_P2EC1N_B lab=VSS}
T {third stage keeps PH2EB with PH2E} 160 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 5440 0 0 {name=P2EC1P
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 670 5470 0 1 {name=l_P2EC1P_D lab=P2E_c1}
C {lab_pin.sym} 630 5440 0 0 {name=l_P2EC1P_G lab=and2}
C {lab_pin.sym} 670 5410 0 1 {name=l_P2EC1P_S lab=VDD}
C {lab_pin.sym} 670 5440 0 1 {name=l_P2EC1P_B lab=VDD}
T {third stage keeps PH2EB with PH2E, PMOS about 2.5x for equal edges} 610 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 5440 0 0 {name=P2EC2N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 5410 0 1 {name=l_P2EC2N_D lab=P2E_c2}
C {lab_pin.sym} 1080 5440 0 0 {name=l_P2EC2N_G lab=P2E_c1}
C {lab_pin.sym} 1120 5470 0 1 {name=l_P2EC2N_S lab=VSS}
C {lab_pin.sym} 1120 5440 0 1 {name=l_P2EC2N_B lab=VSS}
T {taper to the PH2EB driver} 1060 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 5440 0 0 {name=P2EC2P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 1570 5470 0 1 {name=l_P2EC2P_D lab=P2E_c2}
C {lab_pin.sym} 1530 5440 0 0 {name=l_P2EC2P_G lab=P2E_c1}
C {lab_pin.sym} 1570 5410 0 1 {name=l_P2EC2P_S lab=VDD}
C {lab_pin.sym} 1570 5440 0 1 {name=l_P2EC2P_B lab=VDD}
T {taper to the PH2EB driver, PMOS about 2.5x for equal edges} 1510 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5760 0 0 {name=P2EC3N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 220 5730 0 1 {name=l_P2EC3N_D lab=PH2EB}
C {lab_pin.sym} 180 5760 0 0 {name=l_P2EC3N_G lab=P2E_c2}
C {lab_pin.sym} 220 5790 0 1 {name=l_P2EC3N_S lab=VSS}
C {lab_pin.sym} 220 5760 0 1 {name=l_P2EC3N_B lab=VSS}
T {PMOS gates of the two bottom-plate switches and the pin wiring} 160 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 5760 0 0 {name=P2EC3P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {lab_pin.sym} 670 5790 0 1 {name=l_P2EC3P_D lab=PH2EB}
C {lab_pin.sym} 630 5760 0 0 {name=l_P2EC3P_G lab=P2E_c2}
C {lab_pin.sym} 670 5730 0 1 {name=l_P2EC3P_S lab=VDD}
C {lab_pin.sym} 670 5760 0 1 {name=l_P2EC3P_B lab=VDD}
T {PMOS gates of the two bottom-plate switches and the pin wiring, PMOS about 2.5x for equal edges} 610 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 5760 0 0 {name=P2LT1N
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
nf=1}
C {lab_pin.sym} 1120 5730 0 1 {name=l_P2LT1N_D lab=P2L_t1}
C {lab_pin.sym} 1080 5760 0 0 {name=l_P2LT1N_G lab=PH2}
C {lab_pin.sym} 1120 5790 0 1 {name=l_P2LT1N_S lab=VSS}
C {lab_pin.sym} 1120 5760 0 1 {name=l_P2LT1N_B lab=VSS}
T {sized so PH2L crosses with PH2LB, about 20 fF on PH2} 1060 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 5760 0 0 {name=P2LT1P
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
nf=1}
C {lab_pin.sym} 1570 5790 0 1 {name=l_P2LT1P_D lab=P2L_t1}
C {lab_pin.sym} 1530 5760 0 0 {name=l_P2LT1P_G lab=PH2}
C {lab_pin.sym} 1570 5730 0 1 {name=l_P2LT1P_S lab=VDD}
C {lab_pin.sym} 1570 5760 0 1 {name=l_P2LT1P_B lab=VDD}
T {sized so PH2L crosses with PH2LB, about 20 fF on PH2, PMOS about 2.5x for equal edges} 1510 5820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6080 0 0 {name=P2LT2N
model=nfet_01v8
spiceprefix=X
W=6
L=0.15
nf=2}
C {lab_pin.sym} 220 6050 0 1 {name=l_P2LT2N_D lab=PH2L}
C {lab_pin.sym} 180 6080 0 0 {name=l_P2LT2N_G lab=P2L_t1}
C {lab_pin.sym} 220 6110 0 1 {name=l_P2LT2N_S lab=VSS}
C {lab_pin.sym} 220 6080 0 1 {name=l_P2LT2N_B lab=VSS}
T {NMOS gates of the next stage's two input switches and PMOS gates of its four resets, about 0.2 ns edges} 160 6140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 6080 0 0 {name=P2LT2P
model=pfet_01v8
spiceprefix=X
W=15
L=0.15
nf=3}
C {lab_pin.sym} 670 6110 0 1 {name=l_P2LT2P_D lab=PH2L}
C {lab_pin.sym} 630 6080 0 0 {name=l_P2LT2P_G lab=P2L_t1}
C {lab_pin.sym} 670 6050 0 1 {name=l_P2LT2P_S lab=VDD}
C {lab_pin.sym} 670 6080 0 1 {name=l_P2LT2P_B lab=VDD}
T {NMOS gates of the next stage's two input switches and PMOS gates of its four resets, about 0.2 ns edges, PMOS about 2.5x for equal edges} 610 6140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 6080 0 0 {name=P2LC1N
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1120 6050 0 1 {name=l_P2LC1N_D lab=P2L_c1}
C {lab_pin.sym} 1080 6080 0 0 {name=l_P2LC1N_G lab=PH2}
C {lab_pin.sym} 1120 6110 0 1 {name=l_P2LC1N_S lab=VSS}
C {lab_pin.sym} 1120 6080 0 1 {name=l_P2LC1N_B lab=VSS}
T {taper to the PH2LB driver} 1060 6140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 6080 0 0 {name=P2LC1P
model=pfet_01v8
spiceprefix=X
W=5
L=0.15
nf=1}
C {lab_pin.sym} 1570 6110 0 1 {name=l_P2LC1P_D lab=P2L_c1}
C {lab_pin.sym} 1530 6080 0 0 {name=l_P2LC1P_G lab=PH2}
C {lab_pin.sym} 1570 6050 0 1 {name=l_P2LC1P_S lab=VDD}
C {lab_pin.sym} 1570 6080 0 1 {name=l_P2LC1P_B lab=VDD}
T {taper to the PH2LB driver, PMOS about 2.5x for equal edges} 1510 6140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6400 0 0 {name=P2LC2N
model=nfet_01v8
spiceprefix=X
W=8
L=0.15
nf=2}
C {lab_pin.sym} 220 6370 0 1 {name=l_P2LC2N_D lab=P2L_c2}
C {lab_pin.sym} 180 6400 0 0 {name=l_P2LC2N_G lab=P2L_c1}
C {lab_pin.sym} 220 6430 0 1 {name=l_P2LC2N_S lab=VSS}
C {lab_pin.sym} 220 6400 0 1 {name=l_P2LC2N_B lab=VSS}
T {taper to the PH2LB driver, fanout about 5} 160 6460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 6400 0 0 {name=P2LC2P
model=pfet_01v8
spiceprefix=X
W=20
L=0.15
nf=4}
C {lab_pin.sym} 670 6430 0 1 {name=l_P2LC2P_D lab=P2L_c2}
C {lab_pin.sym} 630 6400 0 0 {name=l_P2LC2P_G lab=P2L_c1}
C {lab_pin.sym} 670 6370 0 1 {name=l_P2LC2P_S lab=VDD}
C {lab_pin.sym} 670 6400 0 1 {name=l_P2LC2P_B lab=VDD}
T {taper to the PH2LB driver, fanout about 5, PMOS about 2.5x for equal edges} 610 6460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 6400 0 0 {name=P2LC3N
model=nfet_01v8
spiceprefix=X
W=36
L=0.15
nf=8}
C {lab_pin.sym} 1120 6370 0 1 {name=l_P2LC3N_D lab=PH2LB}
C {lab_pin.sym} 1080 6400 0 0 {name=l_P2LC3N_G lab=P2L_c2}
C {lab_pin.sym} 1120 6430 0 1 {name=l_P2LC3N_S lab=VSS}
C {lab_pin.sym} 1120 6400 0 1 {name=l_P2LC3N_B lab=VSS}
T {PMOS gates of the next stage's two input switches (512 um in all), about 0.1 ns edges} 1060 6460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 6400 0 0 {name=P2LC3P
model=pfet_01v8
spiceprefix=X
W=90
L=0.15
nf=18}
C {lab_pin.sym} 1570 6430 0 1 {name=l_P2LC3P_D lab=PH2LB}
C {lab_pin.sym} 1530 6400 0 0 {name=l_P2LC3P_G lab=P2L_c2}
C {lab_pin.sym} 1570 6370 0 1 {name=l_P2LC3P_S lab=VDD}
C {lab_pin.sym} 1570 6400 0 1 {name=l_P2LC3P_B lab=VDD}
T {PMOS gates of the next stage's two input switches (512 um in all), about 0.1 ns edges, PMOS about 2.5x for equal edges} 1510 6460 0 0 0.2 0.2 {}
C {capa.sym} 200 6720 0 0 {name=CW1
value=20f
m=1}
C {lab_pin.sym} 200 6690 0 0 {name=l_CW1_p lab=PH1}
C {lab_pin.sym} 200 6750 0 0 {name=l_CW1_m lab=VSS}
T {wire load, PH1 to the switches and CMFB} 160 6780 0 0 0.2 0.2 {}
C {capa.sym} 650 6720 0 0 {name=CW1B
value=20f
m=1}
C {lab_pin.sym} 650 6690 0 0 {name=l_CW1B_p lab=PH1B}
C {lab_pin.sym} 650 6750 0 0 {name=l_CW1B_m lab=VSS}
T {wire load, PH1B to the switches and CMFB} 610 6780 0 0 0.2 0.2 {}
C {capa.sym} 1100 6720 0 0 {name=CW1E
value=10f
m=1}
C {lab_pin.sym} 1100 6690 0 0 {name=l_CW1E_p lab=PH1E}
C {lab_pin.sym} 1100 6750 0 0 {name=l_CW1E_m lab=VSS}
T {wire load, PH1E to S3} 1060 6780 0 0 0.2 0.2 {}
C {capa.sym} 1550 6720 0 0 {name=CW1EB
value=10f
m=1}
C {lab_pin.sym} 1550 6690 0 0 {name=l_CW1EB_p lab=PH1EB}
C {lab_pin.sym} 1550 6750 0 0 {name=l_CW1EB_m lab=VSS}
T {wire load, PH1EB to S3} 1510 6780 0 0 0.2 0.2 {}
C {capa.sym} 200 7040 0 0 {name=CW2
value=15f
m=1}
C {lab_pin.sym} 200 7010 0 0 {name=l_CW2_p lab=PH2}
C {lab_pin.sym} 200 7070 0 0 {name=l_CW2_m lab=VSS}
T {wire load, PH2 to S2 and CMFB} 160 7100 0 0 0.2 0.2 {}
C {capa.sym} 650 7040 0 0 {name=CW2B
value=15f
m=1}
C {lab_pin.sym} 650 7010 0 0 {name=l_CW2B_p lab=PH2B}
C {lab_pin.sym} 650 7070 0 0 {name=l_CW2B_m lab=VSS}
T {wire load, PH2B to S2 and CMFB} 610 7100 0 0 0.2 0.2 {}
C {capa.sym} 1100 7040 0 0 {name=CW2E
value=20f
m=1}
C {lab_pin.sym} 1100 7010 0 0 {name=l_CW2E_p lab=PH2E}
C {lab_pin.sym} 1100 7070 0 0 {name=l_CW2E_m lab=VSS}
T {wire load, PH2E to the next stage} 1060 7100 0 0 0.2 0.2 {}
C {capa.sym} 1550 7040 0 0 {name=CW2EB
value=20f
m=1}
C {lab_pin.sym} 1550 7010 0 0 {name=l_CW2EB_p lab=PH2EB}
C {lab_pin.sym} 1550 7070 0 0 {name=l_CW2EB_m lab=VSS}
T {wire load, PH2EB to the next stage} 1510 7100 0 0 0.2 0.2 {}
C {capa.sym} 200 7360 0 0 {name=CW2L
value=20f
m=1}
C {lab_pin.sym} 200 7330 0 0 {name=l_CW2L_p lab=PH2L}
C {lab_pin.sym} 200 7390 0 0 {name=l_CW2L_m lab=VSS}
T {wire load, PH2L to the next stage} 160 7420 0 0 0.2 0.2 {}
C {capa.sym} 650 7360 0 0 {name=CW2LB
value=20f
m=1}
C {lab_pin.sym} 650 7330 0 0 {name=l_CW2LB_p lab=PH2LB}
C {lab_pin.sym} 650 7390 0 0 {name=l_CW2LB_m lab=VSS}
T {wire load, PH2LB to the next stage} 610 7420 0 0 0.2 0.2 {}

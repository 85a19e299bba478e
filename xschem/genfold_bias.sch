v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_bias} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_bias.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
T {Every current scales with the master leg, 10 uA at RATE = 1 and 7.5 uA at RATE = 0, so the OTA runs at three quarters of its current at 1.25 MS/s.} 0 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p_IREF lab=IREF}
C {iopin.sym} -200 120 0 0 {name=p_RATE lab=RATE}
C {iopin.sym} -200 160 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -200 200 0 0 {name=p_VBNC lab=VBNC}
C {iopin.sym} -200 240 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} -200 280 0 0 {name=p_VBPF lab=VBPF}
C {iopin.sym} -200 320 0 0 {name=p_VCMB lab=VCMB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MR0
model=nfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 -30 0 1 {name=l_MR0_D lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l_MR0_G lab=IREF}
C {lab_pin.sym} 220 30 0 1 {name=l_MR0_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l_MR0_B lab=VSS}
T {takes the 10 uA reference} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=MR1
model=nfet_01v8
spiceprefix=X
W=3
L=2
nf=1}
C {lab_pin.sym} 670 -30 0 1 {name=l_MR1_D lab=vbpm}
C {lab_pin.sym} 630 0 0 0 {name=l_MR1_G lab=IREF}
C {lab_pin.sym} 670 30 0 1 {name=l_MR1_S lab=VSS}
C {lab_pin.sym} 670 0 0 1 {name=l_MR1_B lab=VSS}
T {7.5 uA, always on, keeps the fold node conductance and L near their 5 MS/s values} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MR2
model=nfet_01v8
spiceprefix=X
W=1
L=2
nf=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l_MR2_D lab=nsw}
C {lab_pin.sym} 1080 0 0 0 {name=l_MR2_G lab=IREF}
C {lab_pin.sym} 1120 30 0 1 {name=l_MR2_S lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l_MR2_B lab=VSS}
T {2.5 uA more at RATE = 1} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MRS
model=nfet_01v8
spiceprefix=X
W=2
L=0.15
nf=1}
C {lab_pin.sym} 1570 -30 0 1 {name=l_MRS_D lab=vbpm}
C {lab_pin.sym} 1530 0 0 0 {name=l_MRS_G lab=RATE}
C {lab_pin.sym} 1570 30 0 1 {name=l_MRS_S lab=nsw}
C {lab_pin.sym} 1570 0 0 1 {name=l_MRS_B lab=VSS}
T {series switch of the RATE leg, Ron small against the mirror} 1510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MP0
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 350 0 1 {name=l_MP0_D lab=vbpm}
C {lab_pin.sym} 180 320 0 0 {name=l_MP0_G lab=vbpm}
C {lab_pin.sym} 220 290 0 1 {name=l_MP0_S lab=VDD}
C {lab_pin.sym} 220 320 0 1 {name=l_MP0_B lab=VDD}
T {master PMOS diode} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 320 0 0 {name=MR3
model=nfet_01v8
spiceprefix=X
W=1
L=2
nf=1}
C {lab_pin.sym} 670 290 0 1 {name=l_MR3_D lab=vbpk}
C {lab_pin.sym} 630 320 0 0 {name=l_MR3_G lab=IREF}
C {lab_pin.sym} 670 350 0 1 {name=l_MR3_S lab=VSS}
C {lab_pin.sym} 670 320 0 1 {name=l_MR3_B lab=VSS}
T {2.5 uA in both modes} 610 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MP1
model=pfet_01v8
spiceprefix=X
W=1
L=2
nf=1}
C {lab_pin.sym} 1120 350 0 1 {name=l_MP1_D lab=vbpk}
C {lab_pin.sym} 1080 320 0 0 {name=l_MP1_G lab=vbpk}
C {lab_pin.sym} 1120 290 0 1 {name=l_MP1_S lab=VDD}
C {lab_pin.sym} 1120 320 0 1 {name=l_MP1_B lab=VDD}
T {fixed PMOS diode} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 320 0 0 {name=MPN
model=pfet_01v8
spiceprefix=X
W=3.5
L=2
nf=1}
C {lab_pin.sym} 1570 350 0 1 {name=l_MPN_D lab=VBN}
C {lab_pin.sym} 1530 320 0 0 {name=l_MPN_G lab=vbpm}
C {lab_pin.sym} 1570 290 0 1 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1570 320 0 1 {name=l_MPN_B lab=VDD}
T {8.75 uA} 1510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNB
model=nfet_01v8
spiceprefix=X
W=4
L=1
nf=1}
C {lab_pin.sym} 220 610 0 1 {name=l_MNB_D lab=VBN}
C {lab_pin.sym} 180 640 0 0 {name=l_MNB_G lab=VBN}
C {lab_pin.sym} 220 670 0 1 {name=l_MNB_S lab=VSS}
C {lab_pin.sym} 220 640 0 1 {name=l_MNB_B lab=VSS}
T {density of the tail M11, 2.2 uA/um} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 640 0 0 {name=MX14
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {lab_pin.sym} 670 670 0 1 {name=l_MX14_D lab=xr}
C {lab_pin.sym} 630 640 0 0 {name=l_MX14_G lab=xr}
C {lab_pin.sym} 670 610 0 1 {name=l_MX14_S lab=xrs}
C {lab_pin.sym} 670 640 0 1 {name=l_MX14_B lab=VDD}
T {copy of M14 at the sense current, so xr sits at the OTA cascode gate} 610 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 640 0 0 {name=RX14
model=res_high_po_0p35
spiceprefix=X
L=70
mult=1}
C {lab_pin.sym} 1100 610 0 0 {name=l_RX14_P lab=VDD}
C {lab_pin.sym} 1100 670 0 0 {name=l_RX14_M lab=xrs}
C {lab_pin.sym} 1080 640 0 0 {name=l_RX14_B lab=VSS}
T {copy of R14} 1060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 640 0 0 {name=MXS
model=nfet_01v8
spiceprefix=X
W=0.63
L=1.2
nf=1}
C {lab_pin.sym} 1570 610 0 1 {name=l_MXS_D lab=xr}
C {lab_pin.sym} 1530 640 0 0 {name=l_MXS_G lab=VBN}
C {lab_pin.sym} 1570 670 0 1 {name=l_MXS_S lab=VSS}
C {lab_pin.sym} 1570 640 0 1 {name=l_MXS_B lab=VSS}
T {1.2 uA from the VBN density} 1510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MNP
model=nfet_01v8
spiceprefix=X
W=3.2
L=1
nf=1}
C {lab_pin.sym} 220 930 0 1 {name=l_MNP_D lab=VBP}
C {lab_pin.sym} 180 960 0 0 {name=l_MNP_G lab=VBN}
C {lab_pin.sym} 220 990 0 1 {name=l_MNP_S lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l_MNP_B lab=VSS}
T {7 uA from the VBN density} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 960 0 0 {name=MPC3
model=pfet_01v8_lvt
spiceprefix=X
W=16
L=1
nf=4}
C {lab_pin.sym} 670 990 0 1 {name=l_MPC3_D lab=VBP}
C {lab_pin.sym} 630 960 0 0 {name=l_MPC3_G lab=xr}
C {lab_pin.sym} 670 930 0 1 {name=l_MPC3_S lab=vbpd}
C {lab_pin.sym} 670 960 0 1 {name=l_MPC3_B lab=VDD}
T {near M3 density, holds the diode drain where n3 sits} 610 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MPB
model=pfet_01v8
spiceprefix=X
W=30
L=1.5
nf=6}
C {lab_pin.sym} 1120 990 0 1 {name=l_MPB_D lab=vbpd}
C {lab_pin.sym} 1080 960 0 0 {name=l_MPB_G lab=VBP}
C {lab_pin.sym} 1120 930 0 1 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 1120 960 0 1 {name=l_MPB_B lab=VDD}
T {density of M5, 0.23 uA/um} 1060 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 960 0 0 {name=MCR5
model=pfet_01v8
spiceprefix=X
W=150
L=1.5
nf=16}
C {lab_pin.sym} 1570 990 0 1 {name=l_MCR5_D lab=vcr5}
C {lab_pin.sym} 1530 960 0 0 {name=l_MCR5_G lab=VBP}
C {lab_pin.sym} 1570 930 0 1 {name=l_MCR5_S lab=VDD}
C {lab_pin.sym} 1570 960 0 1 {name=l_MCR5_B lab=VDD}
T {16 of the 48 fingers of M5} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1280 0 0 {name=MCR3
model=pfet_01v8_lvt
spiceprefix=X
W=40
L=1
nf=8}
C {lab_pin.sym} 220 1310 0 1 {name=l_MCR3_D lab=VCMB}
C {lab_pin.sym} 180 1280 0 0 {name=l_MCR3_G lab=xr}
C {lab_pin.sym} 220 1250 0 1 {name=l_MCR3_S lab=vcr5}
C {lab_pin.sym} 220 1280 0 1 {name=l_MCR3_B lab=VDD}
T {8 of the 24 fingers of M3} 160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1280 0 0 {name=MCR7
model=nfet_01v8
spiceprefix=X
W=18
L=1.5
nf=6}
C {lab_pin.sym} 670 1250 0 1 {name=l_MCR7_D lab=VCMB}
C {lab_pin.sym} 630 1280 0 0 {name=l_MCR7_G lab=VBNC}
C {lab_pin.sym} 670 1310 0 1 {name=l_MCR7_S lab=vcr1}
C {lab_pin.sym} 670 1280 0 1 {name=l_MCR7_B lab=VSS}
T {6 of the 18 fingers of M7} 610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1280 0 0 {name=MCR1L
model=nfet_01v8_lvt
spiceprefix=X
W=8
L=0.5
nf=2}
C {lab_pin.sym} 1120 1250 0 1 {name=l_MCR1L_D lab=vcr5}
C {lab_pin.sym} 1080 1280 0 0 {name=l_MCR1L_G lab=VBNC}
C {lab_pin.sym} 1120 1310 0 1 {name=l_MCR1L_S lab=vct}
C {lab_pin.sym} 1120 1280 0 1 {name=l_MCR1L_B lab=VSS}
T {stands for M1, draws on the fold node} 1060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1280 0 0 {name=MCR1
model=nfet_01v8
spiceprefix=X
W=8
L=1
nf=4}
C {lab_pin.sym} 1570 1250 0 1 {name=l_MCR1_D lab=vct}
C {lab_pin.sym} 1530 1280 0 0 {name=l_MCR1_G lab=VBN}
C {lab_pin.sym} 1570 1310 0 1 {name=l_MCR1_S lab=VSS}
C {lab_pin.sym} 1570 1280 0 1 {name=l_MCR1_B lab=VSS}
T {4 of the 24 fingers of M11, the input device's share} 1510 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MCR9A
model=nfet_01v8
spiceprefix=X
W=8
L=5
nf=4}
C {lab_pin.sym} 220 1570 0 1 {name=l_MCR9A_D lab=vcr1}
C {lab_pin.sym} 180 1600 0 0 {name=l_MCR9A_G lab=VBN}
C {lab_pin.sym} 220 1630 0 1 {name=l_MCR9A_S lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l_MCR9A_B lab=VSS}
T {4 of the 12 fingers of M9a} 160 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1600 0 0 {name=MCR9B
model=nfet_01v8
spiceprefix=X
W=8
L=1
nf=4}
C {lab_pin.sym} 670 1570 0 1 {name=l_MCR9B_D lab=vcr1}
C {lab_pin.sym} 630 1600 0 0 {name=l_MCR9B_G lab=VCMB}
C {lab_pin.sym} 670 1630 0 1 {name=l_MCR9B_S lab=VSS}
C {lab_pin.sym} 670 1600 0 1 {name=l_MCR9B_B lab=VSS}
T {4 of the 12 fingers of M9b, its gate closes the replica loop} 610 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=MCRS1
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 1630 0 1 {name=l_MCRS1_D lab=cs1}
C {lab_pin.sym} 1080 1600 0 0 {name=l_MCRS1_G lab=vbpm}
C {lab_pin.sym} 1120 1570 0 1 {name=l_MCRS1_S lab=VDD}
C {lab_pin.sym} 1120 1600 0 1 {name=l_MCRS1_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1060 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1600 0 0 {name=MCRS2
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 1630 0 1 {name=l_MCRS2_D lab=cs2}
C {lab_pin.sym} 1530 1600 0 0 {name=l_MCRS2_G lab=vbpm}
C {lab_pin.sym} 1570 1570 0 1 {name=l_MCRS2_S lab=cs1}
C {lab_pin.sym} 1570 1600 0 1 {name=l_MCRS2_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1510 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MCRS3
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 1950 0 1 {name=l_MCRS3_D lab=cs3}
C {lab_pin.sym} 180 1920 0 0 {name=l_MCRS3_G lab=vbpm}
C {lab_pin.sym} 220 1890 0 1 {name=l_MCRS3_S lab=cs2}
C {lab_pin.sym} 220 1920 0 1 {name=l_MCRS3_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 160 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1920 0 0 {name=MCRS4
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 1950 0 1 {name=l_MCRS4_D lab=cs4}
C {lab_pin.sym} 630 1920 0 0 {name=l_MCRS4_G lab=vbpm}
C {lab_pin.sym} 670 1890 0 1 {name=l_MCRS4_S lab=cs3}
C {lab_pin.sym} 670 1920 0 1 {name=l_MCRS4_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 610 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1920 0 0 {name=MCRS5
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 1950 0 1 {name=l_MCRS5_D lab=cs5}
C {lab_pin.sym} 1080 1920 0 0 {name=l_MCRS5_G lab=vbpm}
C {lab_pin.sym} 1120 1890 0 1 {name=l_MCRS5_S lab=cs4}
C {lab_pin.sym} 1120 1920 0 1 {name=l_MCRS5_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1060 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1920 0 0 {name=MCRS6
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 1950 0 1 {name=l_MCRS6_D lab=cs6}
C {lab_pin.sym} 1530 1920 0 0 {name=l_MCRS6_G lab=vbpm}
C {lab_pin.sym} 1570 1890 0 1 {name=l_MCRS6_S lab=cs5}
C {lab_pin.sym} 1570 1920 0 1 {name=l_MCRS6_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1510 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2240 0 0 {name=MCRS7
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 2270 0 1 {name=l_MCRS7_D lab=cs7}
C {lab_pin.sym} 180 2240 0 0 {name=l_MCRS7_G lab=vbpm}
C {lab_pin.sym} 220 2210 0 1 {name=l_MCRS7_S lab=cs6}
C {lab_pin.sym} 220 2240 0 1 {name=l_MCRS7_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 160 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 2240 0 0 {name=MCRS8
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 2270 0 1 {name=l_MCRS8_D lab=cs8}
C {lab_pin.sym} 630 2240 0 0 {name=l_MCRS8_G lab=vbpm}
C {lab_pin.sym} 670 2210 0 1 {name=l_MCRS8_S lab=cs7}
C {lab_pin.sym} 670 2240 0 1 {name=l_MCRS8_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 610 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2240 0 0 {name=MCRS9
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 2270 0 1 {name=l_MCRS9_D lab=cs9}
C {lab_pin.sym} 1080 2240 0 0 {name=l_MCRS9_G lab=vbpm}
C {lab_pin.sym} 1120 2210 0 1 {name=l_MCRS9_S lab=cs8}
C {lab_pin.sym} 1120 2240 0 1 {name=l_MCRS9_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1060 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2240 0 0 {name=MCRS10
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 2270 0 1 {name=l_MCRS10_D lab=cs10}
C {lab_pin.sym} 1530 2240 0 0 {name=l_MCRS10_G lab=vbpm}
C {lab_pin.sym} 1570 2210 0 1 {name=l_MCRS10_S lab=cs9}
C {lab_pin.sym} 1570 2240 0 1 {name=l_MCRS10_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1510 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2560 0 0 {name=MCRS11
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 2590 0 1 {name=l_MCRS11_D lab=cs11}
C {lab_pin.sym} 180 2560 0 0 {name=l_MCRS11_G lab=vbpm}
C {lab_pin.sym} 220 2530 0 1 {name=l_MCRS11_S lab=cs10}
C {lab_pin.sym} 220 2560 0 1 {name=l_MCRS11_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 160 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 2560 0 0 {name=MCRS12
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 2590 0 1 {name=l_MCRS12_D lab=cs12}
C {lab_pin.sym} 630 2560 0 0 {name=l_MCRS12_G lab=vbpm}
C {lab_pin.sym} 670 2530 0 1 {name=l_MCRS12_S lab=cs11}
C {lab_pin.sym} 670 2560 0 1 {name=l_MCRS12_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 610 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2560 0 0 {name=MCRS13
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 2590 0 1 {name=l_MCRS13_D lab=cs13}
C {lab_pin.sym} 1080 2560 0 0 {name=l_MCRS13_G lab=vbpm}
C {lab_pin.sym} 1120 2530 0 1 {name=l_MCRS13_S lab=cs12}
C {lab_pin.sym} 1120 2560 0 1 {name=l_MCRS13_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1060 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2560 0 0 {name=MCRS14
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 2590 0 1 {name=l_MCRS14_D lab=cs14}
C {lab_pin.sym} 1530 2560 0 0 {name=l_MCRS14_G lab=vbpm}
C {lab_pin.sym} 1570 2530 0 1 {name=l_MCRS14_S lab=cs13}
C {lab_pin.sym} 1570 2560 0 1 {name=l_MCRS14_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1510 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2880 0 0 {name=MCRS15
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 2910 0 1 {name=l_MCRS15_D lab=cs15}
C {lab_pin.sym} 180 2880 0 0 {name=l_MCRS15_G lab=vbpm}
C {lab_pin.sym} 220 2850 0 1 {name=l_MCRS15_S lab=cs14}
C {lab_pin.sym} 220 2880 0 1 {name=l_MCRS15_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 160 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 2880 0 0 {name=MCRS16
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 2910 0 1 {name=l_MCRS16_D lab=cs16}
C {lab_pin.sym} 630 2880 0 0 {name=l_MCRS16_G lab=vbpm}
C {lab_pin.sym} 670 2850 0 1 {name=l_MCRS16_S lab=cs15}
C {lab_pin.sym} 670 2880 0 1 {name=l_MCRS16_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 610 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2880 0 0 {name=MCRS17
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 2910 0 1 {name=l_MCRS17_D lab=cs17}
C {lab_pin.sym} 1080 2880 0 0 {name=l_MCRS17_G lab=vbpm}
C {lab_pin.sym} 1120 2850 0 1 {name=l_MCRS17_S lab=cs16}
C {lab_pin.sym} 1120 2880 0 1 {name=l_MCRS17_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1060 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 2880 0 0 {name=MCRS18
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 2910 0 1 {name=l_MCRS18_D lab=vcr1}
C {lab_pin.sym} 1530 2880 0 0 {name=l_MCRS18_G lab=vbpm}
C {lab_pin.sym} 1570 2850 0 1 {name=l_MCRS18_S lab=cs17}
C {lab_pin.sym} 1570 2880 0 1 {name=l_MCRS18_B lab=VDD}
T {stack, 0.48 uA at 5 MS/s} 1510 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3200 0 0 {name=CCR
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=10
L=10}
C {lab_pin.sym} 200 3170 0 0 {name=l_CCR_c0 lab=VCMB}
C {lab_pin.sym} 200 3230 0 0 {name=l_CCR_c1 lab=VSS}
T {0.2 pF holds VCMB while the CMFB draws on it in PH1} 160 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3200 0 0 {name=MPK
model=pfet_01v8
spiceprefix=X
W=1
L=2
nf=1}
C {lab_pin.sym} 670 3230 0 1 {name=l_MPK_D lab=VBNC}
C {lab_pin.sym} 630 3200 0 0 {name=l_MPK_G lab=vbpk}
C {lab_pin.sym} 670 3170 0 1 {name=l_MPK_S lab=VDD}
C {lab_pin.sym} 670 3200 0 1 {name=l_MPK_B lab=VDD}
T {2.5 uA in both modes, so n1 keeps its room at 1.25 MS/s} 610 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3200 0 0 {name=MNK
model=nfet_01v8
spiceprefix=X
W=3.15
L=1.5
nf=1}
C {lab_pin.sym} 1120 3170 0 1 {name=l_MNK_D lab=VBNC}
C {lab_pin.sym} 1080 3200 0 0 {name=l_MNK_G lab=VBNC}
C {lab_pin.sym} 1120 3230 0 1 {name=l_MNK_S lab=vbs}
C {lab_pin.sym} 1120 3200 0 1 {name=l_MNK_B lab=VSS}
T {M7 density, so n1 sits where vbs does} 1060 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 3200 0 0 {name=MNS
model=nfet_01v8
spiceprefix=X
W=1.0
L=5
nf=1}
C {lab_pin.sym} 1570 3170 0 1 {name=l_MNS_D lab=vbs}
C {lab_pin.sym} 1530 3200 0 0 {name=l_MNS_G lab=VBNC}
C {lab_pin.sym} 1570 3230 0 1 {name=l_MNS_S lab=VSS}
C {lab_pin.sym} 1570 3200 0 1 {name=l_MNS_B lab=VSS}
T {M9a length in triode, its drop follows the sink's Vdsat over temperature and process} 1510 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3520 0 0 {name=MPF1
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 3550 0 1 {name=l_MPF1_D lab=pf1}
C {lab_pin.sym} 180 3520 0 0 {name=l_MPF1_G lab=vbpm}
C {lab_pin.sym} 220 3490 0 1 {name=l_MPF1_S lab=VDD}
C {lab_pin.sym} 220 3520 0 1 {name=l_MPF1_B lab=VDD}
T {sense current, 1.45 uA at 5 MS/s} 160 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3520 0 0 {name=MPF2
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 3550 0 1 {name=l_MPF2_D lab=pf2}
C {lab_pin.sym} 630 3520 0 0 {name=l_MPF2_G lab=vbpm}
C {lab_pin.sym} 670 3490 0 1 {name=l_MPF2_S lab=pf1}
C {lab_pin.sym} 670 3520 0 1 {name=l_MPF2_B lab=VDD}
T {stack} 610 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3520 0 0 {name=MPF3
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1120 3550 0 1 {name=l_MPF3_D lab=pf3}
C {lab_pin.sym} 1080 3520 0 0 {name=l_MPF3_G lab=vbpm}
C {lab_pin.sym} 1120 3490 0 1 {name=l_MPF3_S lab=pf2}
C {lab_pin.sym} 1120 3520 0 1 {name=l_MPF3_B lab=VDD}
T {stack} 1060 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 3520 0 0 {name=MPF4
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 1570 3550 0 1 {name=l_MPF4_D lab=pf4}
C {lab_pin.sym} 1530 3520 0 0 {name=l_MPF4_G lab=vbpm}
C {lab_pin.sym} 1570 3490 0 1 {name=l_MPF4_S lab=pf3}
C {lab_pin.sym} 1570 3520 0 1 {name=l_MPF4_B lab=VDD}
T {stack} 1510 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3840 0 0 {name=MPF5
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 3870 0 1 {name=l_MPF5_D lab=pf5}
C {lab_pin.sym} 180 3840 0 0 {name=l_MPF5_G lab=vbpm}
C {lab_pin.sym} 220 3810 0 1 {name=l_MPF5_S lab=pf4}
C {lab_pin.sym} 220 3840 0 1 {name=l_MPF5_B lab=VDD}
T {stack} 160 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 3840 0 0 {name=MPF6
model=pfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 670 3870 0 1 {name=l_MPF6_D lab=VBPF}
C {lab_pin.sym} 630 3840 0 0 {name=l_MPF6_G lab=vbpm}
C {lab_pin.sym} 670 3810 0 1 {name=l_MPF6_S lab=pf5}
C {lab_pin.sym} 670 3840 0 1 {name=l_MPF6_B lab=VDD}
T {stack} 610 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3840 0 0 {name=MF12
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {lab_pin.sym} 1120 3810 0 1 {name=l_MF12_D lab=VBPF}
C {lab_pin.sym} 1080 3840 0 0 {name=l_MF12_G lab=VBPF}
C {lab_pin.sym} 1120 3870 0 1 {name=l_MF12_S lab=n1r}
C {lab_pin.sym} 1120 3840 0 1 {name=l_MF12_B lab=VSS}
T {replica of M12, diode} 1060 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 3840 0 0 {name=MF7
model=nfet_01v8
spiceprefix=X
W=3.8
L=1.5
nf=1}
C {lab_pin.sym} 1570 3810 0 1 {name=l_MF7_D lab=VDD}
C {lab_pin.sym} 1530 3840 0 0 {name=l_MF7_G lab=VBNC}
C {lab_pin.sym} 1570 3870 0 1 {name=l_MF7_S lab=n1r}
C {lab_pin.sym} 1570 3840 0 1 {name=l_MF7_B lab=VSS}
T {replica of M7 at its density} 1510 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4160 0 0 {name=MF9
model=nfet_01v8
spiceprefix=X
W=4
L=2
nf=1}
C {lab_pin.sym} 220 4130 0 1 {name=l_MF9_D lab=n1r}
C {lab_pin.sym} 180 4160 0 0 {name=l_MF9_G lab=VBN}
C {lab_pin.sym} 220 4190 0 1 {name=l_MF9_S lab=VSS}
C {lab_pin.sym} 220 4160 0 1 {name=l_MF9_B lab=VSS}
T {replica of the sinks at a tenth of one side} 160 4220 0 0 0.2 0.2 {}
C {capa.sym} 650 4160 0 0 {name=CWN
value=10f
m=1}
C {lab_pin.sym} 650 4130 0 0 {name=l_CWN_p lab=VBN}
C {lab_pin.sym} 650 4190 0 0 {name=l_CWN_m lab=VSS}
T {routing to the core} 610 4220 0 0 0.2 0.2 {}
C {capa.sym} 1100 4160 0 0 {name=CWK
value=10f
m=1}
C {lab_pin.sym} 1100 4130 0 0 {name=l_CWK_p lab=VBNC}
C {lab_pin.sym} 1100 4190 0 0 {name=l_CWK_m lab=VSS}
T {routing to the core} 1060 4220 0 0 0.2 0.2 {}
C {capa.sym} 1550 4160 0 0 {name=CWP
value=10f
m=1}
C {lab_pin.sym} 1550 4130 0 0 {name=l_CWP_p lab=VBP}
C {lab_pin.sym} 1550 4190 0 0 {name=l_CWP_m lab=VSS}
T {routing to the core} 1510 4220 0 0 0.2 0.2 {}
C {capa.sym} 200 4480 0 0 {name=CWF
value=5f
m=1}
C {lab_pin.sym} 200 4450 0 0 {name=l_CWF_p lab=VBPF}
C {lab_pin.sym} 200 4510 0 0 {name=l_CWF_m lab=VSS}
T {routing to the core} 160 4540 0 0 0.2 0.2 {}

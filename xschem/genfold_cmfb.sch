v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_cmfb} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_cmfb.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
T {C1 senses the output common mode onto CMC. C2 is charged to VCM - VCMB in PH1 and placed beside C1 in PH2.} 0 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} -200 120 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -200 160 0 0 {name=p_CMC lab=CMC}
C {iopin.sym} -200 200 0 0 {name=p_VCM lab=VCM}
C {iopin.sym} -200 240 0 0 {name=p_VCMB lab=VCMB}
C {iopin.sym} -200 280 0 0 {name=p_PH1 lab=PH1}
C {iopin.sym} -200 320 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} -200 360 0 0 {name=p_PH2 lab=PH2}
C {iopin.sym} -200 400 0 0 {name=p_PH2B lab=PH2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1P
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {lab_pin.sym} 200 -30 0 0 {name=l_C1P_c0 lab=OUTP}
C {lab_pin.sym} 200 30 0 0 {name=l_C1P_c1 lab=CMC}
T {0.15 pF, a tenth of the hold load} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 0 0 0 {name=C1N
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {lab_pin.sym} 650 -30 0 0 {name=l_C1N_c0 lab=OUTN}
C {lab_pin.sym} 650 30 0 0 {name=l_C1N_c1 lab=CMC}
T {matched to C1P} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C2P
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {lab_pin.sym} 1100 -30 0 0 {name=l_C2P_c0 lab=rp}
C {lab_pin.sym} 1100 30 0 0 {name=l_C2P_c1 lab=rcp}
T {equal to C1, corrects about half of the CMC error each period} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=C2N
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {lab_pin.sym} 1550 -30 0 0 {name=l_C2N_c0 lab=rn}
C {lab_pin.sym} 1550 30 0 0 {name=l_C2N_c1 lab=rcn}
T {matched to C2P} 1510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=MS1P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 290 0 1 {name=l_MS1P_D lab=rp}
C {lab_pin.sym} 180 320 0 0 {name=l_MS1P_G lab=PH1}
C {lab_pin.sym} 220 350 0 1 {name=l_MS1P_S lab=VCM}
C {lab_pin.sym} 220 320 0 1 {name=l_MS1P_B lab=VSS}
T {minimum, C2 is only 37 fF} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 320 0 0 {name=MS1PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 670 350 0 1 {name=l_MS1PP_D lab=rp}
C {lab_pin.sym} 630 320 0 0 {name=l_MS1PP_G lab=PH1B}
C {lab_pin.sym} 670 290 0 1 {name=l_MS1PP_S lab=VCM}
C {lab_pin.sym} 670 320 0 1 {name=l_MS1PP_B lab=VDD}
T {PMOS half} 610 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=MS2P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 290 0 1 {name=l_MS2P_D lab=rcp}
C {lab_pin.sym} 1080 320 0 0 {name=l_MS2P_G lab=PH1}
C {lab_pin.sym} 1120 350 0 1 {name=l_MS2P_S lab=VCMB}
C {lab_pin.sym} 1120 320 0 1 {name=l_MS2P_B lab=VSS}
T {minimum} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 320 0 0 {name=MS2PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 1570 350 0 1 {name=l_MS2PP_D lab=rcp}
C {lab_pin.sym} 1530 320 0 0 {name=l_MS2PP_G lab=PH1B}
C {lab_pin.sym} 1570 290 0 1 {name=l_MS2PP_S lab=VCMB}
C {lab_pin.sym} 1570 320 0 1 {name=l_MS2PP_B lab=VDD}
T {PMOS half} 1510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MS1N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 610 0 1 {name=l_MS1N_D lab=rn}
C {lab_pin.sym} 180 640 0 0 {name=l_MS1N_G lab=PH1}
C {lab_pin.sym} 220 670 0 1 {name=l_MS1N_S lab=VCM}
C {lab_pin.sym} 220 640 0 1 {name=l_MS1N_B lab=VSS}
T {minimum} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 640 0 0 {name=MS1NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 670 670 0 1 {name=l_MS1NP_D lab=rn}
C {lab_pin.sym} 630 640 0 0 {name=l_MS1NP_G lab=PH1B}
C {lab_pin.sym} 670 610 0 1 {name=l_MS1NP_S lab=VCM}
C {lab_pin.sym} 670 640 0 1 {name=l_MS1NP_B lab=VDD}
T {PMOS half} 610 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 640 0 0 {name=MS2N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 610 0 1 {name=l_MS2N_D lab=rcn}
C {lab_pin.sym} 1080 640 0 0 {name=l_MS2N_G lab=PH1}
C {lab_pin.sym} 1120 670 0 1 {name=l_MS2N_S lab=VCMB}
C {lab_pin.sym} 1120 640 0 1 {name=l_MS2N_B lab=VSS}
T {minimum} 1060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 640 0 0 {name=MS2NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 1570 670 0 1 {name=l_MS2NP_D lab=rcn}
C {lab_pin.sym} 1530 640 0 0 {name=l_MS2NP_G lab=PH1B}
C {lab_pin.sym} 1570 610 0 1 {name=l_MS2NP_S lab=VCMB}
C {lab_pin.sym} 1570 640 0 1 {name=l_MS2NP_B lab=VDD}
T {PMOS half} 1510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=MS3P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 930 0 1 {name=l_MS3P_D lab=rp}
C {lab_pin.sym} 180 960 0 0 {name=l_MS3P_G lab=PH2}
C {lab_pin.sym} 220 990 0 1 {name=l_MS3P_S lab=OUTP}
C {lab_pin.sym} 220 960 0 1 {name=l_MS3P_B lab=VSS}
T {minimum} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 960 0 0 {name=MS3PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 670 990 0 1 {name=l_MS3PP_D lab=rp}
C {lab_pin.sym} 630 960 0 0 {name=l_MS3PP_G lab=PH2B}
C {lab_pin.sym} 670 930 0 1 {name=l_MS3PP_S lab=OUTP}
C {lab_pin.sym} 670 960 0 1 {name=l_MS3PP_B lab=VDD}
T {PMOS half covers the top of the swing} 610 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 960 0 0 {name=MS4P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 930 0 1 {name=l_MS4P_D lab=rcp}
C {lab_pin.sym} 1080 960 0 0 {name=l_MS4P_G lab=PH2}
C {lab_pin.sym} 1120 990 0 1 {name=l_MS4P_S lab=CMC}
C {lab_pin.sym} 1120 960 0 1 {name=l_MS4P_B lab=VSS}
T {minimum} 1060 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 960 0 0 {name=MS4PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 1570 990 0 1 {name=l_MS4PP_D lab=rcp}
C {lab_pin.sym} 1530 960 0 0 {name=l_MS4PP_G lab=PH2B}
C {lab_pin.sym} 1570 930 0 1 {name=l_MS4PP_S lab=CMC}
C {lab_pin.sym} 1570 960 0 1 {name=l_MS4PP_B lab=VDD}
T {PMOS half} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1280 0 0 {name=MS3N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 220 1250 0 1 {name=l_MS3N_D lab=rn}
C {lab_pin.sym} 180 1280 0 0 {name=l_MS3N_G lab=PH2}
C {lab_pin.sym} 220 1310 0 1 {name=l_MS3N_S lab=OUTN}
C {lab_pin.sym} 220 1280 0 1 {name=l_MS3N_B lab=VSS}
T {minimum} 160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 1280 0 0 {name=MS3NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 670 1310 0 1 {name=l_MS3NP_D lab=rn}
C {lab_pin.sym} 630 1280 0 0 {name=l_MS3NP_G lab=PH2B}
C {lab_pin.sym} 670 1250 0 1 {name=l_MS3NP_S lab=OUTN}
C {lab_pin.sym} 670 1280 0 1 {name=l_MS3NP_B lab=VDD}
T {PMOS half} 610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1280 0 0 {name=MS4N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 1120 1250 0 1 {name=l_MS4N_D lab=rcn}
C {lab_pin.sym} 1080 1280 0 0 {name=l_MS4N_G lab=PH2}
C {lab_pin.sym} 1120 1310 0 1 {name=l_MS4N_S lab=CMC}
C {lab_pin.sym} 1120 1280 0 1 {name=l_MS4N_B lab=VSS}
T {minimum} 1060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 1280 0 0 {name=MS4NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_pin.sym} 1570 1310 0 1 {name=l_MS4NP_D lab=rcn}
C {lab_pin.sym} 1530 1280 0 0 {name=l_MS4NP_G lab=PH2B}
C {lab_pin.sym} 1570 1250 0 1 {name=l_MS4NP_S lab=CMC}
C {lab_pin.sym} 1570 1280 0 1 {name=l_MS4NP_B lab=VDD}
T {PMOS half} 1510 1340 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_ota} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_ota.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
T {Currents at 5 MS/s (RATE = 1) and tt: tail 95 uA, each PMOS source 88 uA, each cascode 42 uA, each sense leg 1.2 uA. All scale by 3/4 at 1.25 MS/s through the bias.} 0 -130 0 0 0.25 0.25 {}
T {PFP and PFN sense OUTP and OUTN. The top cell joins PFP to CGN and PFN to CGP, which is positive feedback for the differential mode.} 0 -105 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p_INP lab=INP}
C {iopin.sym} -200 120 0 0 {name=p_INN lab=INN}
C {iopin.sym} -200 160 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} -200 200 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -200 240 0 0 {name=p_CMC lab=CMC}
C {iopin.sym} -200 280 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -200 320 0 0 {name=p_VBNC lab=VBNC}
C {iopin.sym} -200 360 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} -200 400 0 0 {name=p_VBPF lab=VBPF}
C {iopin.sym} -200 440 0 0 {name=p_PFP lab=PFP}
C {iopin.sym} -200 480 0 0 {name=p_PFN lab=PFN}
C {iopin.sym} -200 520 0 0 {name=p_CGP lab=CGP}
C {iopin.sym} -200 560 0 0 {name=p_CGN lab=CGN}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M11
model=nfet_01v8
spiceprefix=X
W=48
L=1
nf=24}
C {lab_pin.sym} 220 -30 0 1 {name=l_M11_D lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l_M11_G lab=VBN}
C {lab_pin.sym} 220 30 0 1 {name=l_M11_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l_M11_B lab=VSS}
T {tail near 95 uA, Vdsat 0.13 V leaves room at 0.8 V input CM} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 0 0 0 {name=M1
model=nfet_01v8_lvt
spiceprefix=X
W=36
L=0.5
nf=6}
C {lab_pin.sym} 670 -30 0 1 {name=l_M1_D lab=n3}
C {lab_pin.sym} 630 0 0 0 {name=l_M1_G lab=INP}
C {lab_pin.sym} 670 30 0 1 {name=l_M1_S lab=tail}
C {lab_pin.sym} 670 0 0 1 {name=l_M1_B lab=VSS}
T {gm 0.9 mS near weak inversion, Cgg 80 fF keeps beta above 0.9} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M2
model=nfet_01v8_lvt
spiceprefix=X
W=36
L=0.5
nf=6}
C {lab_pin.sym} 1120 -30 0 1 {name=l_M2_D lab=n4}
C {lab_pin.sym} 1080 0 0 0 {name=l_M2_G lab=INN}
C {lab_pin.sym} 1120 30 0 1 {name=l_M2_S lab=tail}
C {lab_pin.sym} 1120 0 0 1 {name=l_M2_B lab=VSS}
T {matched to M1} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=M5
model=pfet_01v8
spiceprefix=X
W=450
L=1.5
nf=48}
C {lab_pin.sym} 1570 30 0 1 {name=l_M5_D lab=n3}
C {lab_pin.sym} 1530 0 0 0 {name=l_M5_G lab=VBP}
C {lab_pin.sym} 1570 -30 0 1 {name=l_M5_S lab=VDD}
C {lab_pin.sym} 1570 0 0 1 {name=l_M5_B lab=VDD}
T {Vdsat 0.10 V, the top swing leaves about 0.4 V for M5 and M3} 1510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M6
model=pfet_01v8
spiceprefix=X
W=450
L=1.5
nf=48}
C {lab_pin.sym} 220 350 0 1 {name=l_M6_D lab=n4}
C {lab_pin.sym} 180 320 0 0 {name=l_M6_G lab=VBP}
C {lab_pin.sym} 220 290 0 1 {name=l_M6_S lab=VDD}
C {lab_pin.sym} 220 320 0 1 {name=l_M6_B lab=VDD}
T {matched to M5} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 320 0 0 {name=M3
model=pfet_01v8_lvt
spiceprefix=X
W=120
L=1
nf=24}
C {lab_pin.sym} 670 350 0 1 {name=l_M3_D lab=OUTN}
C {lab_pin.sym} 630 320 0 0 {name=l_M3_G lab=CGN}
C {lab_pin.sym} 670 290 0 1 {name=l_M3_S lab=n3}
C {lab_pin.sym} 670 320 0 1 {name=l_M3_B lab=VDD}
T {lvt keeps the cascode gate high for M12, W/L 120 puts Vsg near that of M14 over temperature} 610 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 320 0 0 {name=M4
model=pfet_01v8_lvt
spiceprefix=X
W=120
L=1
nf=24}
C {lab_pin.sym} 1120 350 0 1 {name=l_M4_D lab=OUTP}
C {lab_pin.sym} 1080 320 0 0 {name=l_M4_G lab=CGP}
C {lab_pin.sym} 1120 290 0 1 {name=l_M4_S lab=n4}
C {lab_pin.sym} 1120 320 0 1 {name=l_M4_B lab=VDD}
T {matched to M3} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 320 0 0 {name=M7
model=nfet_01v8
spiceprefix=X
W=54
L=1.5
nf=18}
C {lab_pin.sym} 1570 290 0 1 {name=l_M7_D lab=OUTN}
C {lab_pin.sym} 1530 320 0 0 {name=l_M7_G lab=VBNC}
C {lab_pin.sym} 1570 350 0 1 {name=l_M7_S lab=n1}
C {lab_pin.sym} 1570 320 0 1 {name=l_M7_B lab=VSS}
T {gm ro near 250, wide so it stays saturated at the bottom of the swing when hot} 1510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M8
model=nfet_01v8
spiceprefix=X
W=54
L=1.5
nf=18}
C {lab_pin.sym} 220 610 0 1 {name=l_M8_D lab=OUTP}
C {lab_pin.sym} 180 640 0 0 {name=l_M8_G lab=VBNC}
C {lab_pin.sym} 220 670 0 1 {name=l_M8_S lab=n2}
C {lab_pin.sym} 220 640 0 1 {name=l_M8_B lab=VSS}
T {matched to M7} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 640 0 0 {name=M9a
model=nfet_01v8
spiceprefix=X
W=24
L=5
nf=12}
C {lab_pin.sym} 670 610 0 1 {name=l_M9a_D lab=n1}
C {lab_pin.sym} 630 640 0 0 {name=l_M9a_G lab=VBN}
C {lab_pin.sym} 670 670 0 1 {name=l_M9a_S lab=VSS}
C {lab_pin.sym} 670 640 0 1 {name=l_M9a_B lab=VSS}
T {fixed third of the sink, L 5 um keeps its gds low so n1 stays near 10 uS of sink conductance} 610 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=M9b
model=nfet_01v8
spiceprefix=X
W=24
L=1
nf=12}
C {lab_pin.sym} 1120 610 0 1 {name=l_M9b_D lab=n1}
C {lab_pin.sym} 1080 640 0 0 {name=l_M9b_G lab=CMC}
C {lab_pin.sym} 1120 670 0 1 {name=l_M9b_S lab=VSS}
C {lab_pin.sym} 1120 640 0 1 {name=l_M9b_B lab=VSS}
T {CMFB share, two thirds of the sink for about 0.4 mS of CM transconductance, short so its gate loads CMC with only 0.12 pF} 1060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 640 0 0 {name=M10a
model=nfet_01v8
spiceprefix=X
W=24
L=5
nf=12}
C {lab_pin.sym} 1570 610 0 1 {name=l_M10a_D lab=n2}
C {lab_pin.sym} 1530 640 0 0 {name=l_M10a_G lab=VBN}
C {lab_pin.sym} 1570 670 0 1 {name=l_M10a_S lab=VSS}
C {lab_pin.sym} 1570 640 0 1 {name=l_M10a_B lab=VSS}
T {matched to M9a} 1510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=M10b
model=nfet_01v8
spiceprefix=X
W=24
L=1
nf=12}
C {lab_pin.sym} 220 930 0 1 {name=l_M10b_D lab=n2}
C {lab_pin.sym} 180 960 0 0 {name=l_M10b_G lab=CMC}
C {lab_pin.sym} 220 990 0 1 {name=l_M10b_S lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l_M10b_B lab=VSS}
T {matched to M9b} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 960 0 0 {name=M12
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {lab_pin.sym} 670 930 0 1 {name=l_M12_D lab=PFN}
C {lab_pin.sym} 630 960 0 0 {name=l_M12_G lab=VBPF}
C {lab_pin.sym} 670 990 0 1 {name=l_M12_S lab=n1}
C {lab_pin.sym} 670 960 0 1 {name=l_M12_B lab=VSS}
T {common gate at 1.2 uA, takes about 60% of the n1 current swing} 610 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=M13
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {lab_pin.sym} 1120 930 0 1 {name=l_M13_D lab=PFP}
C {lab_pin.sym} 1080 960 0 0 {name=l_M13_G lab=VBPF}
C {lab_pin.sym} 1120 990 0 1 {name=l_M13_S lab=n2}
C {lab_pin.sym} 1120 960 0 1 {name=l_M13_B lab=VSS}
T {matched to M12} 1060 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 960 0 0 {name=M14
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {lab_pin.sym} 1570 990 0 1 {name=l_M14_D lab=PFN}
C {lab_pin.sym} 1530 960 0 0 {name=l_M14_G lab=PFN}
C {lab_pin.sym} 1570 930 0 1 {name=l_M14_S lab=pfsn}
C {lab_pin.sym} 1570 960 0 1 {name=l_M14_B lab=VDD}
T {diode, 1/gm near 165 kohm, with R14 sets the sense node impedance and so L} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1280 0 0 {name=M15
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {lab_pin.sym} 220 1310 0 1 {name=l_M15_D lab=PFP}
C {lab_pin.sym} 180 1280 0 0 {name=l_M15_G lab=PFP}
C {lab_pin.sym} 220 1250 0 1 {name=l_M15_S lab=pfsp}
C {lab_pin.sym} 220 1280 0 1 {name=l_M15_B lab=VDD}
T {matched to M14} 160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 1280 0 0 {name=R14
model=res_high_po_0p35
spiceprefix=X
L=70
mult=1}
C {lab_pin.sym} 650 1250 0 0 {name=l_R14_P lab=VDD}
C {lab_pin.sym} 650 1310 0 0 {name=l_R14_M lab=pfsn}
C {lab_pin.sym} 630 1280 0 0 {name=l_R14_B lab=VSS}
T {70 kohm, its drop lets M14 be wider, so Vsd of M5 moves less with temperature} 610 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1280 0 0 {name=R15
model=res_high_po_0p35
spiceprefix=X
L=70
mult=1}
C {lab_pin.sym} 1100 1250 0 0 {name=l_R15_P lab=VDD}
C {lab_pin.sym} 1100 1310 0 0 {name=l_R15_M lab=pfsp}
C {lab_pin.sym} 1080 1280 0 0 {name=l_R15_B lab=VSS}
T {matched to R14} 1060 1340 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_cmfb} -740 -705 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_cmfb.tcl. Edit that file, then run make schematics.} -740 -655 0 0 0.25 0.25 {}
T {C1 senses the output common mode onto CMC. C2 is charged to VCM - VCMB in PH1 and placed beside C1 in PH2.} -740 -615 0 0 0.25 0.25 {}
C {iopin.sym} -680 -540 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -680 260 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -160 -200 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} 160 -200 0 1 {name=p_OUTN lab=OUTN}
C {iopin.sym} 0 -40 0 0 {name=p_CMC lab=CMC}
C {iopin.sym} -680 -460 0 1 {name=p_VCM lab=VCM}
C {iopin.sym} -680 180 0 1 {name=p_VCMB lab=VCMB}
C {iopin.sym} -500 -380 0 1 {name=p_PH1 lab=PH1}
C {iopin.sym} -160 -380 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} -500 -260 0 1 {name=p_PH2 lab=PH2}
C {iopin.sym} -160 -260 0 0 {name=p_PH2B lab=PH2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} -330 -140 0 0 {name=C1P
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -140 0 1 {name=C1N
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -140 0 0 {name=C2P
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -140 0 1 {name=C2N
model=cap_mim_m3_1
spiceprefix=X
MF=1
W=8.5
L=8.5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -380 2 1 {name=MS1P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 1 {name=MS1PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 100 0 0 {name=MS2P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 2 0 {name=MS2PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -380 2 0 {name=MS1N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MS1NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 1 {name=MS2N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 2 1 {name=MS2NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -260 0 0 {name=MS3P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -260 2 0 {name=MS3PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -20 2 1 {name=MS4P
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -20 0 1 {name=MS4PP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -260 0 1 {name=MS3N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 2 1 {name=MS3NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -20 2 0 {name=MS4N
model=nfet_01v8_lvt
spiceprefix=X
W=0.42
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -20 0 0 {name=MS4NP
model=pfet_01v8_lvt
spiceprefix=X
W=0.84
L=0.35
nf=1}
C {lab_wire.sym} -410 -320 0 1 {name=l1 lab=rp}
C {lab_wire.sym} -410 40 0 1 {name=l2 lab=rcp}
C {lab_wire.sym} 410 -320 0 1 {name=l3 lab=rn}
C {lab_wire.sym} 410 40 0 1 {name=l4 lab=rcn}
C {lab_pin.sym} -380 -380 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -280 -380 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -480 100 0 0 {name=l7 lab=PH1}
C {lab_pin.sym} -380 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l9 lab=PH1B}
C {lab_pin.sym} -280 100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 480 -380 0 1 {name=l11 lab=PH1}
C {lab_pin.sym} 380 -380 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 180 -380 0 0 {name=l13 lab=PH1B}
C {lab_pin.sym} 280 -380 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 480 100 0 1 {name=l15 lab=PH1}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=PH1B}
C {lab_pin.sym} 280 100 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -380 -260 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 -260 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -480 -20 0 0 {name=l21 lab=PH2}
C {lab_pin.sym} -380 -20 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -180 -20 0 1 {name=l23 lab=PH2B}
C {lab_pin.sym} -280 -20 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 480 -260 0 1 {name=l25 lab=PH2}
C {lab_pin.sym} 380 -260 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 180 -260 0 0 {name=l27 lab=PH2B}
C {lab_pin.sym} 280 -260 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 480 -20 0 1 {name=l29 lab=PH2}
C {lab_pin.sym} 380 -20 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 180 -20 0 0 {name=l31 lab=PH2B}
C {lab_pin.sym} 280 -20 0 1 {name=l32 lab=VDD}
N -440 -460 -440 -410 {}
N -220 -460 -220 -410 {}
N 440 -460 440 -410 {}
N 220 -460 220 -410 {}
N -680 -460 440 -460 {}
N -440 130 -440 180 {}
N -220 130 -220 180 {}
N 440 130 440 180 {}
N 220 130 220 180 {}
N -680 180 440 180 {}
N -600 -320 -600 -170 {}
N -440 -350 -440 -320 {}
N -220 -350 -220 -320 {}
N -440 -320 -440 -290 {}
N -220 -320 -220 -290 {}
N -600 -320 -220 -320 {}
N 600 -320 600 -170 {}
N 440 -350 440 -320 {}
N 220 -350 220 -320 {}
N 440 -320 440 -290 {}
N 220 -320 220 -290 {}
N 220 -320 600 -320 {}
N -600 -110 -600 40 {}
N -440 10 -440 40 {}
N -220 10 -220 40 {}
N -440 40 -440 70 {}
N -220 40 -220 70 {}
N -600 40 -220 40 {}
N 600 -110 600 40 {}
N 440 10 440 40 {}
N 220 10 220 40 {}
N 440 40 440 70 {}
N 220 40 220 70 {}
N 220 40 600 40 {}
N -440 -230 -440 -200 {}
N -220 -230 -220 -200 {}
N -330 -200 -330 -170 {}
N -440 -200 -160 -200 {}
N 440 -230 440 -200 {}
N 220 -230 220 -200 {}
N 330 -200 330 -170 {}
N 160 -200 440 -200 {}
N -440 -80 -440 -50 {}
N -220 -80 -220 -50 {}
N -330 -110 -330 -80 {}
N 330 -110 330 -80 {}
N 440 -80 440 -50 {}
N 220 -80 220 -50 {}
N -440 -80 440 -80 {}
N 0 -80 0 -40 {}
N -500 -380 -480 -380 {}
N -500 -260 -480 -260 {}
N -180 -380 -160 -380 {}
N -180 -260 -160 -260 {}
N -440 -380 -380 -380 {}
N -280 -380 -220 -380 {}
N -440 100 -380 100 {}
N -280 100 -220 100 {}
N 380 -380 440 -380 {}
N 220 -380 280 -380 {}
N 380 100 440 100 {}
N 220 100 280 100 {}
N -440 -260 -380 -260 {}
N -280 -260 -220 -260 {}
N -440 -20 -380 -20 {}
N -280 -20 -220 -20 {}
N 380 -260 440 -260 {}
N 220 -260 280 -260 {}
N 380 -20 440 -20 {}
N 220 -20 280 -20 {}
T {C1P
C1N
C2P
C2N
MS1P
MS1PP
MS2P
MS2PP
MS1N
MS1NP} -740 350 0 0 0.2 0.2 {}
T {0.15 pF, a tenth of the hold load
matched to C1P
equal to C1, corrects about half of the CMC error each period
matched to C2P
minimum, C2 is only 37 fF
PMOS half
minimum
PMOS half
minimum
PMOS half} -660 350 0 0 0.2 0.2 {}
T {MS2N
MS2NP
MS3P
MS3PP
MS4P
MS4PP
MS3N
MS3NP
MS4N
MS4NP} -200 350 0 0 0.2 0.2 {}
T {minimum
PMOS half
minimum
PMOS half covers the top of the swing
minimum
PMOS half
minimum
PMOS half
minimum
PMOS half} -120 350 0 0 0.2 0.2 {}
L 4 -800 -745 680 -745 {}
L 4 -800 510 680 510 {}
L 4 -800 -745 -800 510 {}
L 4 680 -745 680 510 {}
L 4 -800 310 680 310 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_ota} -730 -580 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_ota.tcl. Edit that file, then run make schematics.} -730 -530 0 0 0.25 0.25 {}
T {Currents at 5 MS/s (RATE = 1) and tt: tail 95 uA, each PMOS source 88 uA, each cascode 42 uA, each sense leg 1.2 uA. All scale by 3/4 at 1.25 MS/s through the bias.
PFP and PFN sense OUTP and OUTN. The top cell joins PFP to CGN and PFN to CGP, which is positive feedback for the differential mode.} -730 -490 0 0 0.25 0.25 {}
C {iopin.sym} -680 -400 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -680 340 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -180 -100 0 1 {name=p_INP lab=INP}
C {iopin.sym} 180 -100 0 0 {name=p_INN lab=INN}
C {iopin.sym} 360 -50 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} -360 -50 0 1 {name=p_OUTN lab=OUTN}
C {iopin.sym} -640 260 0 1 {name=p_CMC lab=CMC}
C {iopin.sym} -150 300 0 1 {name=p_VBN lab=VBN}
C {iopin.sym} -240 100 0 0 {name=p_VBNC lab=VBNC}
C {iopin.sym} 0 -360 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} -640 100 0 1 {name=p_VBPF lab=VBPF}
C {iopin.sym} 640 -100 0 0 {name=p_PFP lab=PFP}
C {iopin.sym} -640 -100 0 1 {name=p_PFN lab=PFN}
C {iopin.sym} 240 -200 0 1 {name=p_CGP lab=CGP}
C {iopin.sym} -240 -200 0 0 {name=p_CGN lab=CGN}
C {sky130_fd_pr/nfet_01v8.sym} -20 260 0 0 {name=M11
model=nfet_01v8
spiceprefix=X
W=96
L=1
nf=48}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -100 0 0 {name=M1
model=nfet_01v8_lvt
spiceprefix=X
W=36
L=0.5
nf=6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -100 0 1 {name=M2
model=nfet_01v8_lvt
spiceprefix=X
W=36
L=0.5
nf=6}
C {sky130_fd_pr/pfet_01v8.sym} -280 -320 0 1 {name=M5
model=pfet_01v8
spiceprefix=X
W=900
L=3
nf=96}
C {sky130_fd_pr/pfet_01v8.sym} 280 -320 0 0 {name=M6
model=pfet_01v8
spiceprefix=X
W=900
L=3
nf=96}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -200 0 1 {name=M3
model=pfet_01v8_lvt
spiceprefix=X
W=120
L=1
nf=24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -200 0 0 {name=M4
model=pfet_01v8_lvt
spiceprefix=X
W=120
L=1
nf=24}
C {sky130_fd_pr/nfet_01v8.sym} -280 100 0 1 {name=M7
model=nfet_01v8
spiceprefix=X
W=54
L=1.5
nf=18}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=M8
model=nfet_01v8
spiceprefix=X
W=54
L=1.5
nf=18}
C {sky130_fd_pr/nfet_01v8.sym} -280 260 0 1 {name=M9a
model=nfet_01v8
spiceprefix=X
W=48
L=5
nf=24}
C {sky130_fd_pr/nfet_01v8.sym} -560 260 0 0 {name=M9b
model=nfet_01v8
spiceprefix=X
W=24
L=1
nf=12}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=M10a
model=nfet_01v8
spiceprefix=X
W=48
L=5
nf=24}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 1 {name=M10b
model=nfet_01v8
spiceprefix=X
W=24
L=1
nf=12}
C {sky130_fd_pr/nfet_01v8.sym} -560 100 0 0 {name=M12
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 1 {name=M13
model=nfet_01v8
spiceprefix=X
W=1.5
L=2
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -200 0 0 {name=M14
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 1 {name=M15
model=pfet_01v8_lvt
spiceprefix=X
W=1.5
L=4
nf=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -540 -320 0 0 {name=R14
model=res_high_po_0p35
spiceprefix=X
L=80
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -320 0 1 {name=R15
model=res_high_po_0p35
spiceprefix=X
L=80
mult=1}
C {lab_wire.sym} 0 -40 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 60 260 0 1 {name=l2 lab=VSS}
C {lab_wire.sym} -210 -260 0 1 {name=l3 lab=n3}
C {lab_pin.sym} -60 -100 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 210 -260 0 1 {name=l5 lab=n4}
C {lab_pin.sym} 60 -100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -360 -320 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 -320 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -360 -200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 360 -200 0 1 {name=l10 lab=VDD}
C {lab_wire.sym} -420 180 0 1 {name=l11 lab=n1}
C {lab_pin.sym} -360 100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 260 100 0 0 {name=l13 lab=VBNC}
C {lab_wire.sym} 420 180 0 1 {name=l14 lab=n2}
C {lab_pin.sym} 360 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -360 260 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -480 260 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 260 260 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 360 260 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 260 0 1 {name=l20 lab=CMC}
C {lab_pin.sym} 480 260 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 100 0 1 {name=l23 lab=VBPF}
C {lab_pin.sym} 480 100 0 0 {name=l24 lab=VSS}
C {lab_wire.sym} -540 -260 0 1 {name=l25 lab=pfsn}
C {lab_pin.sym} -480 -200 0 1 {name=l26 lab=VDD}
C {lab_wire.sym} 540 -260 0 1 {name=l27 lab=pfsp}
C {lab_pin.sym} 480 -200 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -560 -320 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 560 -320 0 1 {name=l30 lab=VSS}
N -540 -400 -540 -350 {}
N -300 -400 -300 -350 {}
N 300 -400 300 -350 {}
N 540 -400 540 -350 {}
N -680 -400 540 -400 {}
N -540 290 -540 340 {}
N -300 290 -300 340 {}
N 0 290 0 340 {}
N 300 290 300 340 {}
N 540 290 540 340 {}
N -680 340 540 340 {}
N -180 -100 -160 -100 {}
N 160 -100 180 -100 {}
N -120 -70 -120 -40 {}
N 120 -70 120 -40 {}
N 0 -40 0 230 {}
N -120 -40 120 -40 {}
N -300 -290 -300 -230 {}
N 300 -290 300 -230 {}
N -120 -260 -120 -130 {}
N -300 -260 -120 -260 {}
N 120 -260 120 -130 {}
N 120 -260 300 -260 {}
N -260 -320 260 -320 {}
N 0 -360 0 -320 {}
N -260 -200 -240 -200 {}
N 240 -200 260 -200 {}
N -260 100 -240 100 {}
N -260 260 -40 260 {}
N -150 260 -150 300 {}
N -640 260 -580 260 {}
N -300 -170 -300 70 {}
N 300 -170 300 70 {}
N -360 -50 -300 -50 {}
N 300 -50 360 -50 {}
N -300 130 -300 230 {}
N 300 130 300 230 {}
N -540 130 -540 230 {}
N 540 130 540 230 {}
N -540 180 -300 180 {}
N 300 180 540 180 {}
N -640 100 -580 100 {}
N -540 -290 -540 -230 {}
N 540 -290 540 -230 {}
N -540 -170 -540 70 {}
N 540 -170 540 70 {}
N -600 -200 -580 -200 {}
N -600 -200 -600 -100 {}
N -600 -100 -540 -100 {}
N 580 -200 600 -200 {}
N 600 -200 600 -100 {}
N 540 -100 600 -100 {}
N -640 -100 -600 -100 {}
N 600 -100 640 -100 {}
N 0 260 60 260 {}
N -120 -100 -60 -100 {}
N 60 -100 120 -100 {}
N -360 -320 -300 -320 {}
N 300 -320 360 -320 {}
N -360 -200 -300 -200 {}
N 300 -200 360 -200 {}
N -360 100 -300 100 {}
N 300 100 360 100 {}
N -360 260 -300 260 {}
N -540 260 -480 260 {}
N 300 260 360 260 {}
N 480 260 540 260 {}
N -540 100 -480 100 {}
N 480 100 540 100 {}
N -540 -200 -480 -200 {}
N 480 -200 540 -200 {}
T {M11
M1
M2
M5

M6
M3

M4
M7

M8} -730 430 0 0 0.2 0.2 {}
T {tail near 95 uA, Vdsat near 0.1 V leaves room at 0.8 V input CM
gm 0.9 mS near weak inversion, Cgg 80 fF keeps beta above 0.9
matched to M1
Vdsat 0.10 V for the 0.4 V that the top swing leaves M5 and M3, 3 um
long for a low gds, which holds down the loop gain beyond the swing
matched to M5
lvt keeps the cascode gate high for M12, W/L 120 puts Vsg near that of
M14 over temperature
matched to M3
gm ro near 250, wide so it stays saturated at the bottom of the swing
when hot
matched to M7} -650 430 0 0 0.2 0.2 {}
T {M9a

M9b

M10a
M10b
M12
M13
M14

M15
R14
} -190 430 0 0 0.2 0.2 {}
T {fixed third of the sink, L 5 um keeps its gds low so n1 stays near 10
uS of sink conductance
CMFB share, two thirds of the sink for about 0.4 mS of CM
transconductance, short so its gate loads CMC with only 0.12 pF
matched to M9a
matched to M9b
common gate at 1.2 uA, takes about 60% of the n1 current swing
matched to M12
diode, 1/gm near 165 kohm, with R14 sets the sense node impedance and
so L
matched to M14
80 kohm, its drop lets M14 be wider, so Vsd of M5 moves less with
temperature} -110 430 0 0 0.2 0.2 {}
T {R15} 350 430 0 0 0.2 0.2 {}
T {matched to R14} 430 430 0 0 0.2 0.2 {}
L 4 -790 -620 930 -620 {}
L 4 -790 626 930 626 {}
L 4 -790 -620 -790 626 {}
L 4 930 -620 930 626 {}
L 4 -790 390 930 390 {}

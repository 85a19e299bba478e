v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_tg_rst} -290 -310 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_tg_rst.tcl. Edit that file, then run make schematics.} -290 -260 0 0 0.25 0.25 {}
C {iopin.sym} -240 -80 0 1 {name=p_A lab=A}
C {iopin.sym} -240 80 0 1 {name=p_B lab=B}
C {iopin.sym} -240 0 0 1 {name=p_EN lab=EN}
C {iopin.sym} 240 0 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -240 -160 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -240 180 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 0 0 0 {name=MN
model=nfet_01v8_lvt
spiceprefix=X
W=6
L=0.15
nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 2 0 {name=MP
model=pfet_01v8_lvt
spiceprefix=X
W=18
L=0.35
nf=3}
C {capa.sym} 360 -50 0 0 {name=CWA
value=2f
m=1}
C {capa.sym} 360 110 0 0 {name=CWB
value=2f
m=1}
C {lab_pin.sym} -60 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 360 0 0 1 {name=l3 lab=VSS}
N -120 -80 -120 -30 {}
N 120 -80 120 -30 {}
N -240 -80 360 -80 {}
N -120 30 -120 80 {}
N 120 30 120 80 {}
N -240 80 360 80 {}
N 360 140 360 180 {}
N -240 180 360 180 {}
N -240 0 -160 0 {}
N 160 0 240 0 {}
N -120 0 -60 0 {}
N 60 0 120 0 {}
N 360 -20 360 0 {}
T {MN
MP
CWA
CWB} -290 270 0 0 0.2 0.2 {}
T {about 1 kohm across the outputs is enough to reset them
3x the NMOS for the top of the swing, 6 um fingers
wire load
wire load} -210 270 0 0 0.2 0.2 {}
L 4 -350 -350 530 -350 {}
L 4 -350 358 530 358 {}
L 4 -350 -350 -350 358 {}
L 4 530 -350 530 358 {}
L 4 -350 230 530 230 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_tg_cm} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_tg_cm.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_A lab=A}
C {iopin.sym} -200 40 0 0 {name=p_B lab=B}
C {iopin.sym} -200 80 0 0 {name=p_EN lab=EN}
C {iopin.sym} -200 120 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -200 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN
model=nfet_01v8_lvt
spiceprefix=X
W=4
L=0.15
nf=1}
C {lab_pin.sym} 220 -30 0 1 {name=l_MN_D lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l_MN_G lab=EN}
C {lab_pin.sym} 220 30 0 1 {name=l_MN_S lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l_MN_B lab=VSS}
T {4 um keeps the charge dumped on the held top plate small, 4 kohm worst at ss_cold} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 0 0 0 {name=MP
model=pfet_01v8_lvt
spiceprefix=X
W=4
L=0.35
nf=1}
C {lab_pin.sym} 670 30 0 1 {name=l_MP_D lab=A}
C {lab_pin.sym} 630 0 0 0 {name=l_MP_G lab=ENB}
C {lab_pin.sym} 670 -30 0 1 {name=l_MP_S lab=B}
C {lab_pin.sym} 670 0 0 1 {name=l_MP_B lab=VDD}
T {same W as the NMOS, so overlap feedthrough of the two clocks cancels at VCM} 610 60 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=CWA
value=1f
m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l_CWA_p lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l_CWA_m lab=VSS}
T {wire load} 1060 60 0 0 0.2 0.2 {}

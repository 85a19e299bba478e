v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_tg_fb} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_tg_fb.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
T {S2 turns off before PH2 reaches mid-supply, so the charge it releases onto the outputs falls inside the hold window. Equal NMOS and PMOS widths keep that kick under 10 mV of common mode.} 0 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p_A lab=A}
C {iopin.sym} -200 40 0 0 {name=p_B lab=B}
C {iopin.sym} -200 80 0 0 {name=p_EN lab=EN}
C {iopin.sym} -200 120 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -200 160 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN
model=nfet_01v8_lvt
spiceprefix=X
W=20
L=0.15
nf=4}
C {lab_pin.sym} 220 -30 0 1 {name=l_MN_D lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l_MN_G lab=EN}
C {lab_pin.sym} 220 30 0 1 {name=l_MN_S lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l_MN_B lab=VSS}
T {5 um fingers, with the PMOS 0.78 kohm worst at ss_cold, enough in series with the held capacitor} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 0 0 0 {name=MP
model=pfet_01v8_lvt
spiceprefix=X
W=20
L=0.35
nf=4}
C {lab_pin.sym} 670 30 0 1 {name=l_MP_D lab=A}
C {lab_pin.sym} 630 0 0 0 {name=l_MP_G lab=ENB}
C {lab_pin.sym} 670 -30 0 1 {name=l_MP_S lab=B}
C {lab_pin.sym} 670 0 0 1 {name=l_MP_B lab=VDD}
T {as wide as the NMOS, covers the top of the swing, 5 um fingers} 610 60 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=CWA
value=2f
m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l_CWA_p lab=A}
C {lab_pin.sym} 1100 30 0 0 {name=l_CWA_m lab=VSS}
T {wire load} 1060 60 0 0 0.2 0.2 {}
C {capa.sym} 1550 0 0 0 {name=CWB
value=2f
m=1}
C {lab_pin.sym} 1550 -30 0 0 {name=l_CWB_p lab=B}
C {lab_pin.sym} 1550 30 0 0 {name=l_CWB_m lab=VSS}
T {wire load} 1510 60 0 0 0.2 0.2 {}

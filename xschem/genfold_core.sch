v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_core} -280 -190 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_core.tcl. Edit that file, then run make schematics.} -280 -140 0 0 0.25 0.25 {}
C {iopin.sym} -220 10 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -220 30 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -220 50 0 1 {name=p_INP lab=INP}
C {iopin.sym} -220 70 0 1 {name=p_INN lab=INN}
C {iopin.sym} -220 90 0 1 {name=p_OUTP lab=OUTP}
C {iopin.sym} -220 110 0 1 {name=p_OUTN lab=OUTN}
C {iopin.sym} -220 130 0 1 {name=p_CMC lab=CMC}
C {iopin.sym} -220 150 0 1 {name=p_VBN lab=VBN}
C {iopin.sym} -220 170 0 1 {name=p_VBNC lab=VBNC}
C {iopin.sym} -220 190 0 1 {name=p_VBP lab=VBP}
C {iopin.sym} -220 210 0 1 {name=p_VBPF lab=VBPF}
C {iopin.sym} -220 230 0 1 {name=p_PFP lab=PFP}
C {iopin.sym} -220 250 0 1 {name=p_PFN lab=PFN}
C {iopin.sym} -220 270 0 1 {name=p_CGP lab=CGP}
C {iopin.sym} -220 290 0 1 {name=p_CGN lab=CGN}
C {iopin.sym} 480 110 0 1 {name=p_VCM lab=VCM}
C {iopin.sym} 480 130 0 1 {name=p_VCMB lab=VCMB}
C {iopin.sym} 480 150 0 1 {name=p_PH1 lab=PH1}
C {iopin.sym} 480 170 0 1 {name=p_PH1B lab=PH1B}
C {iopin.sym} 480 190 0 1 {name=p_PH2 lab=PH2}
C {iopin.sym} 480 210 0 1 {name=p_PH2B lab=PH2B}
C {genfold_ota.sym} 0 0 0 0 {name=XOTA}
C {genfold_cmfb.sym} 700 0 0 0 {name=XCMFB}
C {lab_pin.sym} 550 10 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 550 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 550 50 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 550 70 0 0 {name=l4 lab=OUTN}
C {lab_pin.sym} 550 90 0 0 {name=l5 lab=CMC}
N -220 10 -150 10 {}
N -220 30 -150 30 {}
N -220 50 -150 50 {}
N -220 70 -150 70 {}
N -220 90 -150 90 {}
N -220 110 -150 110 {}
N -220 130 -150 130 {}
N -220 150 -150 150 {}
N -220 170 -150 170 {}
N -220 190 -150 190 {}
N -220 210 -150 210 {}
N -220 230 -150 230 {}
N -220 250 -150 250 {}
N -220 270 -150 270 {}
N -220 290 -150 290 {}
N 480 110 550 110 {}
N 480 130 550 130 {}
N 480 150 550 150 {}
N 480 170 550 170 {}
N 480 190 550 190 {}
N 480 210 550 210 {}
T {XOTA
XCMFB} -280 430 0 0 0.2 0.2 {}
T {amplifier
common-mode feedback} -200 430 0 0 0.2 0.2 {}
L 4 -340 -230 900 -230 {}
L 4 -340 494 900 494 {}
L 4 -340 -230 -340 494 {}
L 4 900 -230 900 494 {}
L 4 -340 390 900 390 {}

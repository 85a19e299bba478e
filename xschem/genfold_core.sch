v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {genfold_core} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/schgen.tcl from xschem/src/genfold_core.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}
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
C {iopin.sym} -200 600 0 0 {name=p_VCM lab=VCM}
C {iopin.sym} -200 640 0 0 {name=p_VCMB lab=VCMB}
C {iopin.sym} -200 680 0 0 {name=p_PH1 lab=PH1}
C {iopin.sym} -200 720 0 0 {name=p_PH1B lab=PH1B}
C {iopin.sym} -200 760 0 0 {name=p_PH2 lab=PH2}
C {iopin.sym} -200 800 0 0 {name=p_PH2B lab=PH2B}
C {genfold_ota.sym} 200 0 0 0 {name=XOTA}
C {lab_pin.sym} 50 10 0 0 {name=l_XOTA_VDD lab=VDD}
C {lab_pin.sym} 50 30 0 0 {name=l_XOTA_VSS lab=VSS}
C {lab_pin.sym} 50 50 0 0 {name=l_XOTA_INP lab=INP}
C {lab_pin.sym} 50 70 0 0 {name=l_XOTA_INN lab=INN}
C {lab_pin.sym} 50 90 0 0 {name=l_XOTA_OUTP lab=OUTP}
C {lab_pin.sym} 50 110 0 0 {name=l_XOTA_OUTN lab=OUTN}
C {lab_pin.sym} 50 130 0 0 {name=l_XOTA_CMC lab=CMC}
C {lab_pin.sym} 50 150 0 0 {name=l_XOTA_VBN lab=VBN}
C {lab_pin.sym} 50 170 0 0 {name=l_XOTA_VBNC lab=VBNC}
C {lab_pin.sym} 50 190 0 0 {name=l_XOTA_VBP lab=VBP}
C {lab_pin.sym} 50 210 0 0 {name=l_XOTA_VBPF lab=VBPF}
C {lab_pin.sym} 50 230 0 0 {name=l_XOTA_PFP lab=PFP}
C {lab_pin.sym} 50 250 0 0 {name=l_XOTA_PFN lab=PFN}
C {lab_pin.sym} 50 270 0 0 {name=l_XOTA_CGP lab=CGP}
C {lab_pin.sym} 50 290 0 0 {name=l_XOTA_CGN lab=CGN}
T {amplifier} 160 60 0 0 0.2 0.2 {}
C {genfold_cmfb.sym} 1100 0 0 0 {name=XCMFB}
C {lab_pin.sym} 950 10 0 0 {name=l_XCMFB_VDD lab=VDD}
C {lab_pin.sym} 950 30 0 0 {name=l_XCMFB_VSS lab=VSS}
C {lab_pin.sym} 950 50 0 0 {name=l_XCMFB_OUTP lab=OUTP}
C {lab_pin.sym} 950 70 0 0 {name=l_XCMFB_OUTN lab=OUTN}
C {lab_pin.sym} 950 90 0 0 {name=l_XCMFB_CMC lab=CMC}
C {lab_pin.sym} 950 110 0 0 {name=l_XCMFB_VCM lab=VCM}
C {lab_pin.sym} 950 130 0 0 {name=l_XCMFB_VCMB lab=VCMB}
C {lab_pin.sym} 950 150 0 0 {name=l_XCMFB_PH1 lab=PH1}
C {lab_pin.sym} 950 170 0 0 {name=l_XCMFB_PH1B lab=PH1B}
C {lab_pin.sym} 950 190 0 0 {name=l_XCMFB_PH2 lab=PH2}
C {lab_pin.sym} 950 210 0 0 {name=l_XCMFB_PH2B lab=PH2B}
T {common-mode feedback} 1060 60 0 0 0.2 0.2 {}

# Folded-cascode OTA with positive feedback
block genfold_ota {VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPF PFP PFN CGP CGN}
note "Currents at 5 MS/s (RATE = 1) and tt: tail 95 uA, each PMOS source 88 uA, each cascode 42 uA, each sense leg 1.2 uA. All scale by 3/4 at 1.25 MS/s through the bias."
note "PFP and PFN sense OUTP and OUTN. The top cell joins PFP to CGN and PFN to CGP, which is positive feedback for the differential mode."

# input pair and tail
fet M11 nfet_01v8 {tail VBN VSS VSS} {W 96 L 1 nf 48} "tail near 95 uA, Vdsat near 0.1 V leaves room at 0.8 V input CM"
fet M1 nfet_01v8_lvt {n3 INP tail VSS} {W 36 L 0.5 nf 6} "gm 0.9 mS near weak inversion, Cgg 80 fF keeps beta above 0.9"
fet M2 nfet_01v8_lvt {n4 INN tail VSS} {W 36 L 0.5 nf 6} "matched to M1"

# PMOS sources and cascodes
fet M5 pfet_01v8 {n3 VBP VDD VDD} {W 900 L 3 nf 96} "Vdsat 0.10 V for the 0.4 V that the top swing leaves M5 and M3, 3 um long for a low gds, which holds down the loop gain beyond the swing"
fet M6 pfet_01v8 {n4 VBP VDD VDD} {W 900 L 3 nf 96} "matched to M5"
fet M3 pfet_01v8_lvt {OUTN CGN n3 VDD} {W 120 L 1 nf 24} "lvt keeps the cascode gate high for M12, W/L 120 puts Vsg near that of M14 over temperature"
fet M4 pfet_01v8_lvt {OUTP CGP n4 VDD} {W 120 L 1 nf 24} "matched to M3"

# NMOS cascodes and sinks
fet M7 nfet_01v8 {OUTN VBNC n1 VSS} {W 54 L 1.5 nf 18} "gm ro near 250, wide so it stays saturated at the bottom of the swing when hot"
fet M8 nfet_01v8 {OUTP VBNC n2 VSS} {W 54 L 1.5 nf 18} "matched to M7"
fet M9a nfet_01v8 {n1 VBN VSS VSS} {W 48 L 5 nf 24} "fixed third of the sink, L 5 um keeps its gds low so n1 stays near 10 uS of sink conductance"
fet M9b nfet_01v8 {n1 CMC VSS VSS} {W 24 L 1 nf 12} "CMFB share, two thirds of the sink for about 0.4 mS of CM transconductance, short so its gate loads CMC with only 0.12 pF"
fet M10a nfet_01v8 {n2 VBN VSS VSS} {W 48 L 5 nf 24} "matched to M9a"
fet M10b nfet_01v8 {n2 CMC VSS VSS} {W 24 L 1 nf 12} "matched to M9b"

# positive-feedback sense devices and diodes
fet M12 nfet_01v8 {PFN VBPF n1 VSS} {W 1.5 L 2} "common gate at 1.2 uA, takes about 60% of the n1 current swing"
fet M13 nfet_01v8 {PFP VBPF n2 VSS} {W 1.5 L 2} "matched to M12"
fet M14 pfet_01v8_lvt {PFN PFN pfsn VDD} {W 1.5 L 4} "diode, 1/gm near 165 kohm, with R14 sets the sense node impedance and so L"
fet M15 pfet_01v8_lvt {PFP PFP pfsp VDD} {W 1.5 L 4} "matched to M14"
res R14 res_high_po_0p35 {VDD pfsn VSS} {L 80} "80 kohm, its drop lets M14 be wider, so Vsd of M5 moves less with temperature"
res R15 res_high_po_0p35 {VDD pfsp VSS} {L 80} "matched to R14"

# placement, VDD rail at the top and VSS at the bottom, the right half the mirror of the left
mirror M5 M6 -280 -320 0 1
mirror M3 M4 -280 -200 0 1
mirror M1 M2 -140 -100
mirror M7 M8 -280 100 0 1
mirror M9a M10a -280 260 0 1
mirror M9b M10b -560 260
mirror M12 M13 -560 100
mirror M14 M15 -560 -200
mirror R14 R15 -540 -320
place M11 -20 260

port VDD -680 -400 1
port VSS -680 340 1
port INP -180 -100 1
port INN 180 -100
port OUTN -360 -50 1
port OUTP 360 -50
port CGN -240 -200
port CGP 240 -200 1
port VBP 0 -360
port VBNC -240 100
port VBN -150 300 1
port VBPF -640 100 1
port CMC -640 260 1
port PFN -640 -100 1
port PFP 640 -100

# supplies
rail VDD y -400 VDD R14.P M5.S M6.S R15.P
rail VSS y 340 VSS M9b.S M9a.S M11.S M10a.S M10b.S

# input pair, folded into n3 and n4
wire INP INP M1.G
wire INN INN M2.G
rail tail y -40 M1.S M2.S M11.D
wire n3 M5.D M3.S
wire n4 M6.D M4.S
wire n3 M1.D |- {-300 -260}
wire n4 M2.D |- {300 -260}

# gates of the sources, cascodes and sinks
wire VBP M5.G M6.G
wire VBP {0 -320} VBP
wire CGN CGN M3.G
wire CGP CGP M4.G
wire VBNC VBNC M7.G
wire VBN M9a.G M11.G
wire VBN {-150 260} VBN
wire CMC CMC M9b.G

# outputs
wire OUTN M3.D M7.D
wire OUTP M4.D M8.D
wire OUTN {-300 -50} OUTN
wire OUTP {300 -50} OUTP

# sinks and sense devices
wire n1 M7.S M9a.D
wire n2 M8.S M10a.D
wire n1 M12.S M9b.D
wire n2 M13.S M10b.D
wire n1 {-540 180} {-300 180}
wire n2 {540 180} {300 180}
wire VBPF VBPF M12.G

# sense diodes and resistors
wire pfsn R14.M M14.S
wire pfsp R15.M M15.S
wire PFN M14.D M12.D
wire PFP M15.D M13.D
wire PFN M14.G {M14.G -20 0} {-600 -100} {-540 -100}
wire PFP M15.G {M15.G 20 0} {600 -100} {540 -100}
wire PFN {-600 -100} PFN
wire PFP {600 -100} PFP

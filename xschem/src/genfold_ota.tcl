# Folded-cascode OTA with positive feedback
block genfold_ota {VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPF PFP PFN CGP CGN}
note "Currents at 5 MS/s (RATE = 1) and tt: tail 95 uA, each PMOS source 88 uA, each cascode 42 uA, each sense leg 1.2 uA. All scale by 3/4 at 1.25 MS/s through the bias."
note "PFP and PFN sense OUTP and OUTN. The top cell joins PFP to CGN and PFN to CGP, which is positive feedback for the differential mode."

# input pair and tail
fet M11 nfet_01v8 {tail VBN VSS VSS} {W 48 L 1 nf 24} "tail near 95 uA, Vdsat 0.13 V leaves room at 0.8 V input CM"
fet M1 nfet_01v8_lvt {n3 INP tail VSS} {W 36 L 0.5 nf 6} "gm 0.9 mS near weak inversion, Cgg 80 fF keeps beta above 0.9"
fet M2 nfet_01v8_lvt {n4 INN tail VSS} {W 36 L 0.5 nf 6} "matched to M1"

# PMOS sources and cascodes
fet M5 pfet_01v8 {n3 VBP VDD VDD} {W 450 L 1.5 nf 48} "Vdsat 0.10 V, the top swing leaves about 0.4 V for M5 and M3"
fet M6 pfet_01v8 {n4 VBP VDD VDD} {W 450 L 1.5 nf 48} "matched to M5"
fet M3 pfet_01v8_lvt {OUTN CGN n3 VDD} {W 120 L 1 nf 24} "lvt keeps the cascode gate high for M12, W/L 120 puts Vsg near that of M14 over temperature"
fet M4 pfet_01v8_lvt {OUTP CGP n4 VDD} {W 120 L 1 nf 24} "matched to M3"

# NMOS cascodes and sinks
fet M7 nfet_01v8 {OUTN VBNC n1 VSS} {W 54 L 1.5 nf 18} "gm ro near 250, wide so it stays saturated at the bottom of the swing when hot"
fet M8 nfet_01v8 {OUTP VBNC n2 VSS} {W 54 L 1.5 nf 18} "matched to M7"
fet M9a nfet_01v8 {n1 VBN VSS VSS} {W 24 L 5 nf 12} "fixed third of the sink, L 5 um keeps its gds low so n1 stays near 10 uS of sink conductance"
fet M9b nfet_01v8 {n1 CMC VSS VSS} {W 24 L 1 nf 12} "CMFB share, two thirds of the sink for about 0.4 mS of CM transconductance, short so its gate loads CMC with only 0.12 pF"
fet M10a nfet_01v8 {n2 VBN VSS VSS} {W 24 L 5 nf 12} "matched to M9a"
fet M10b nfet_01v8 {n2 CMC VSS VSS} {W 24 L 1 nf 12} "matched to M9b"

# positive-feedback sense devices and diodes
fet M12 nfet_01v8 {PFN VBPF n1 VSS} {W 1.5 L 2} "common gate at 1.2 uA, takes about 60% of the n1 current swing"
fet M13 nfet_01v8 {PFP VBPF n2 VSS} {W 1.5 L 2} "matched to M12"
fet M14 pfet_01v8_lvt {PFN PFN pfsn VDD} {W 1.5 L 4} "diode, 1/gm near 165 kohm, with R14 sets the sense node impedance and so L"
fet M15 pfet_01v8_lvt {PFP PFP pfsp VDD} {W 1.5 L 4} "matched to M14"
res R14 res_high_po_0p35 {VDD pfsn VSS} {L 70} "70 kohm, its drop lets M14 be wider, so Vsd of M5 moves less with temperature"
res R15 res_high_po_0p35 {VDD pfsp VSS} {L 70} "matched to R14"

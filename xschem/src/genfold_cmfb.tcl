# Switched-capacitor CMFB
block genfold_cmfb {VDD VSS OUTP OUTN CMC VCM VCMB PH1 PH1B PH2 PH2B}
note "C1 senses the output common mode onto CMC. C2 is charged to VCM - VCMB in PH1 and placed beside C1 in PH2."

# sense capacitors
mim C1P {OUTP CMC} {W 8.5 L 8.5} "0.15 pF, a tenth of the hold load"
mim C1N {OUTN CMC} {W 8.5 L 8.5} "matched to C1P"

# refresh capacitors
mim C2P {rp rcp} {W 8.5 L 8.5} "equal to C1, corrects about half of the CMC error each period"
mim C2N {rn rcn} {W 8.5 L 8.5} "matched to C2P"

# refresh in PH1
fet MS1P nfet_01v8_lvt {rp PH1 VCM VSS} {W 0.42 L 0.15} "minimum, C2 is only 37 fF"
fet MS1PP pfet_01v8_lvt {rp PH1B VCM VDD} {W 0.84 L 0.35} "PMOS half"
fet MS2P nfet_01v8_lvt {rcp PH1 VCMB VSS} {W 0.42 L 0.15} "minimum"
fet MS2PP pfet_01v8_lvt {rcp PH1B VCMB VDD} {W 0.84 L 0.35} "PMOS half"
fet MS1N nfet_01v8_lvt {rn PH1 VCM VSS} {W 0.42 L 0.15} "minimum"
fet MS1NP pfet_01v8_lvt {rn PH1B VCM VDD} {W 0.84 L 0.35} "PMOS half"
fet MS2N nfet_01v8_lvt {rcn PH1 VCMB VSS} {W 0.42 L 0.15} "minimum"
fet MS2NP pfet_01v8_lvt {rcn PH1B VCMB VDD} {W 0.84 L 0.35} "PMOS half"

# transfer in PH2
fet MS3P nfet_01v8_lvt {rp PH2 OUTP VSS} {W 0.42 L 0.15} "minimum"
fet MS3PP pfet_01v8_lvt {rp PH2B OUTP VDD} {W 0.84 L 0.35} "PMOS half covers the top of the swing"
fet MS4P nfet_01v8_lvt {rcp PH2 CMC VSS} {W 0.42 L 0.15} "minimum"
fet MS4PP pfet_01v8_lvt {rcp PH2B CMC VDD} {W 0.84 L 0.35} "PMOS half"
fet MS3N nfet_01v8_lvt {rn PH2 OUTN VSS} {W 0.42 L 0.15} "minimum"
fet MS3NP pfet_01v8_lvt {rn PH2B OUTN VDD} {W 0.84 L 0.35} "PMOS half"
fet MS4N nfet_01v8_lvt {rcn PH2 CMC VSS} {W 0.42 L 0.15} "minimum"
fet MS4NP pfet_01v8_lvt {rcn PH2B CMC VDD} {W 0.84 L 0.35} "PMOS half"

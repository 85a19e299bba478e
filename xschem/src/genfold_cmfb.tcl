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

# placement, each switch a transmission gate between two node lines, the N half the mirror of the P half
mirror C1P C1N -330 -140
mirror C2P C2N -600 -140
mirror MS1P MS1N -460 -380 2 1
mirror MS1PP MS1NP -200 -380 0 1
mirror MS2P MS2N -460 100
mirror MS2PP MS2NP -200 100 2
mirror MS3P MS3N -460 -260
mirror MS3PP MS3NP -200 -260 2
mirror MS4P MS4N -460 -20 2 1
mirror MS4PP MS4NP -200 -20 0 1

port VDD -680 -540 1
port VSS -680 260 1
port OUTP -160 -200
port OUTN 160 -200 1
port CMC 0 -40
port VCM -680 -460 1
port VCMB -680 180 1
port PH1 -500 -380 1
port PH1B -160 -380
port PH2 -500 -260 1
port PH2B -160 -260

# references, shared by both halves
rail VCM y -460 VCM MS1P.S MS1PP.S MS1N.S MS1NP.S
rail VCMB y 180 VCMB MS2P.S MS2PP.S MS2N.S MS2NP.S

# refresh capacitor nodes
rail rp y -320 C2P.c0 MS1P.D MS1PP.D MS3P.D MS3PP.D
rail rn y -320 C2N.c0 MS1N.D MS1NP.D MS3N.D MS3NP.D
rail rcp y 40 C2P.c1 MS4P.D MS4PP.D MS2P.D MS2PP.D
rail rcn y 40 C2N.c1 MS4N.D MS4NP.D MS2N.D MS2NP.D

# outputs and the sensed common mode
rail OUTP y -200 MS3P.S MS3PP.S C1P.c0 OUTP
rail OUTN y -200 MS3N.S MS3NP.S C1N.c0 OUTN
rail CMC y -80 MS4P.S MS4PP.S C1P.c1 C1N.c1 MS4N.S MS4NP.S
wire CMC {0 -80} CMC

# phases
wire PH1 PH1 MS1P.G
wire PH2 PH2 MS3P.G
wire PH1B MS1PP.G PH1B
wire PH2B MS3PP.G PH2B

# Bias network
block genfold_bias {VDD VSS IREF RATE VBN VBNC VBP VBPF VCMB}
note "Every current scales with the master leg, 10 uA at RATE = 1 and 7.5 uA at RATE = 0, so the OTA runs at three quarters of its current at 1.25 MS/s."

# reference and master leg
fet MR0 nfet_01v8 {IREF IREF VSS VSS} {W 4 L 2} "takes the 10 uA reference"
fet MR1 nfet_01v8 {vbpm IREF VSS VSS} {W 3 L 2} "7.5 uA, always on, keeps the fold node conductance and L near their 5 MS/s values"
fet MR2 nfet_01v8 {nsw IREF VSS VSS} {W 1 L 2 nf 1} "2.5 uA more at RATE = 1"
fet MRS nfet_01v8 {vbpm RATE nsw VSS} {W 2 L 0.15} "series switch of the RATE leg, Ron small against the mirror"
fet MP0 pfet_01v8 {vbpm vbpm VDD VDD} {W 4 L 2} "master PMOS diode"

# sink bias VBN
fet MPN pfet_01v8 {VBN vbpm VDD VDD} {W 3.5 L 2} "8.75 uA"
fet MNB nfet_01v8 {VBN VBN VSS VSS} {W 8 L 1 nf 2} "density of the tail M11, 1.1 uA/um, low so the sinks keep their room at 125 C"

# replica of the PMOS cascode gate
fet MX14 pfet_01v8_lvt {xr xr xrs VDD} {W 1.5 L 4} "copy of M14 at the sense current, so xr sits at the OTA cascode gate"
res RX14 res_high_po_0p35 {VDD xrs VSS} {L 80} "copy of R14"
fet MXS nfet_01v8 {xr VBN VSS VSS} {W 1.26 L 1.2} "1.2 uA from the VBN density"

# source bias VBP, low-voltage cascode so the diode sees the Vsd of M5
fet MNP nfet_01v8 {VBP VBN VSS VSS} {W 6.4 L 1 nf 2} "7 uA from the VBN density"
fet MPC3 pfet_01v8_lvt {VBP xr vbpd VDD} {W 16 L 1 nf 4} "near M3 density, holds the diode drain where n3 sits"
fet MPB pfet_01v8 {vbpd VBP VDD VDD} {W 60 L 3 nf 12} "density of M5, 0.23 uA/um"

# CMFB reference VCMB from a third of one OTA half
# Every device is a copy of OTA fingers at their Vds in the OTA, and each is wide enough to fall in
# the model bin of its OTA device. The replica output drives the gate of the M9b copy, so VCMB
# settles at the CMC that balances a half.
fet MCR5 pfet_01v8 {vcr5 VBP VDD VDD} {W 300 L 3 nf 32} "32 of the 96 fingers of M5"
fet MCR3 pfet_01v8_lvt {VCMB xr vcr5 VDD} {W 40 L 1 nf 8} "8 of the 24 fingers of M3"
fet MCR7 nfet_01v8 {VCMB VBNC vcr1 VSS} {W 18 L 1.5 nf 6} "6 of the 18 fingers of M7"
fet MCR1L nfet_01v8_lvt {vcr5 VBNC vct VSS} {W 8 L 0.5 nf 2} "stands for M1, draws on the fold node"
fet MCR1 nfet_01v8 {vct VBN VSS VSS} {W 16 L 1 nf 8} "8 of the 48 fingers of M11, the input device's share"
fet MCR9A nfet_01v8 {vcr1 VBN VSS VSS} {W 16 L 5 nf 8} "8 of the 24 fingers of M9a, a third, which centres the held common mode between the slow and the fast corners of the drawn core"
fet MCR9B nfet_01v8 {vcr1 VCMB VSS VSS} {W 8 L 1 nf 4} "4 of the 12 fingers of M9b, its gate closes the replica loop"

# a third of the sense current that M9 also sinks, from 18 master copies in series
for {set i 1} {$i <= 18} {incr i} {
    set top [expr {$i == 1 ? "VDD" : "cs[expr {$i - 1}]"}]
    set bottom [expr {$i == 18 ? "vcr1" : "cs$i"}]
    fet MCRS$i pfet_01v8 [list $bottom vbpm $top VDD] {W 4 L 2} "stack, 0.48 uA at 5 MS/s"
}
mim CCR {VCMB VSS} {W 10 L 10} "0.2 pF holds VCMB while the CMFB draws on it in PH1"

# cascode bias VBNC
# Four master copies in series keep MP0's model bin, and their current scales with RATE, so n1 falls
# with the sinks' Vdsat at 1.25 MS/s and the sinks leave saturation as soon as M7 does at the bottom
# of the swing.
fet MPK1 pfet_01v8 {kc1 vbpm VDD VDD} {W 4 L 2} "VBNC current, about 2.5 uA at 5 MS/s"
fet MPK2 pfet_01v8 {kc2 vbpm kc1 VDD} {W 4 L 2} "stack"
fet MPK3 pfet_01v8 {kc3 vbpm kc2 VDD} {W 4 L 2} "stack"
fet MPK4 pfet_01v8 {VBNC vbpm kc3 VDD} {W 4 L 2} "stack"
fet MNK nfet_01v8 {VBNC VBNC vbs VSS} {W 3.15 L 1.5} "M7 density, so n1 sits where vbs does"
fet MNS nfet_01v8 {vbs VBNC VSS VSS} {W 1.1 L 5} "M9a length in triode, its drop follows the sink's Vdsat over temperature and process"

# sense bias VBPF from a replica of n1
# Six copies of the master device in series keep the same model bin as MP0, so the sense
# current scales with RATE by the same factor as the rest.
fet MPF1 pfet_01v8 {pf1 vbpm VDD VDD} {W 4 L 2} "sense current, 1.45 uA at 5 MS/s"
fet MPF2 pfet_01v8 {pf2 vbpm pf1 VDD} {W 4 L 2} "stack"
fet MPF3 pfet_01v8 {pf3 vbpm pf2 VDD} {W 4 L 2} "stack"
fet MPF4 pfet_01v8 {pf4 vbpm pf3 VDD} {W 4 L 2} "stack"
fet MPF5 pfet_01v8 {pf5 vbpm pf4 VDD} {W 4 L 2} "stack"
fet MPF6 pfet_01v8 {VBPF vbpm pf5 VDD} {W 4 L 2} "stack"
fet MF12 nfet_01v8 {VBPF VBPF n1r VSS} {W 1.5 L 2} "replica of M12, diode"
fet MF7 nfet_01v8 {VDD VBNC n1r VSS} {W 3.8 L 1.5} "replica of M7 at its density"
fet MF9 nfet_01v8 {n1r VBN VSS VSS} {W 8 L 2 nf 2} "replica of the sinks at a tenth of one side"

# wire loads
wire_cap CWN {VBN VSS} 10f "routing to the core"
wire_cap CWK {VBNC VSS} 10f "routing to the core"
wire_cap CWP {VBP VSS} 10f "routing to the core"
wire_cap CWF {VBPF VSS} 5f "routing to the core"

# placement, in two tiers: the mirrors, VBN and VBP above, the VCMB replica, VBNC and VBPF below
# upper tier, VDD rail at y -360 and VSS at 360
place MR0 0 280
place MP0 260 -280
place MR1 260 280
place MRS 500 200
place MR2 500 280
place MPN 1020 -280
place MNB 1020 280
place CWN 1140 80
place RX14 1360 -280
place MX14 1340 -200
place MXS 1340 280
place MPB 1600 -280
place MPC3 1600 -200
place MNP 1600 280
place CWP 1720 80

# lower tier, VDD rail at y 540 and VSS at 1260, the sense-current stack folded into three columns
for {set i 1} {$i <= 6} {incr i} {
    place MCRS$i 0 [expr {540 + 80 * $i}]
    place MCRS[expr {6 + $i}] 220 [expr {1100 - 80 * $i}] 2 1
    place MCRS[expr {12 + $i}] 440 [expr {540 + 80 * $i}]
}
place MCR9B 440 1180
place MCR5 680 620
place MCR3 680 700
place MCR7 680 860
place MCR9A 680 1180
place CCR 840 840
place MCR1L 1000 1100
place MCR1 1000 1180
for {set i 1} {$i <= 4} {incr i} {
    place MPK$i 1260 [expr {540 + 80 * $i}]
}
place MNK 1260 1100
place MNS 1260 1180
place CWK 1380 1040
for {set i 1} {$i <= 6} {incr i} {
    place MPF$i 1600 [expr {540 + 80 * $i}]
}
place MF12 1600 1100
place MF9 1600 1180
place MF7 1980 1100
place CWF 1760 1120

port VDD -100 -360 1
port VSS -100 360 1
port IREF -100 220 1
port RATE 460 200 1
port VBN 1220 20
port VBP 1800 20
port VCMB 900 780
port VBNC 1460 980
port VBPF 1820 1060

# supplies
rail VDD y -360 VDD MP0.S MPN.S RX14.P MPB.S
rail VSS y 360 VSS MR0.S MR1.S MR2.S MNB.S MXS.S MNP.S
rail VDD y 540 MCRS1.S MCR5.S MPK1.S MPF1.S
rail VSS y 1260 MCR9B.S MCR9A.S MCR1.S MNS.S MF9.S

# reference and master leg
wire IREF MR0.G {MR0.G -20 0} {-40 220} {20 220} MR0.D
wire IREF IREF {-40 220}
wire vbpm MP0.G {MP0.G -20 0} {220 -220} {280 -220}
wire vbpm MP0.D MR1.D
wire vbpm MRS.D |- {280 140}
wire nsw MRS.S MR2.D
wire RATE RATE MRS.G

# VBN
wire VBN MPN.D MNB.D
wire VBN MNB.G {MNB.G -20 0} {980 220} {1040 220}
wire VBN {1040 20} VBN
wire VBN {1140 20} CWN.p

# replica of the cascode gate
wire xrs RX14.M MX14.S
wire xr MX14.G {MX14.G -20 0} {1300 -140} {1360 -140}
wire xr MX14.D MXS.D

# VBP
wire vbpd MPB.D MPC3.S
wire VBP MPC3.D MNP.D
wire VBP {1620 20} VBP
wire VBP {1720 20} CWP.p

# VCMB replica and its stack
for {set i 1} {$i < 18} {incr i} {
    if {$i != 6 && $i != 12} {
        wire cs$i MCRS$i.D MCRS[expr {$i + 1}].S
    }
}
wire cs6 MCRS6.D {20 1070} {240 1070} MCRS7.S
wire cs12 MCRS12.D {240 570} {460 570} MCRS13.S
rail vbpm x -40 MCRS1.G MCRS2.G MCRS3.G MCRS4.G MCRS5.G MCRS6.G
rail vbpm x 180 MCRS7.G MCRS8.G MCRS9.G MCRS10.G MCRS11.G MCRS12.G
rail vbpm x 400 MCRS13.G MCRS14.G MCRS15.G MCRS16.G MCRS17.G MCRS18.G
wire vcr1 MCRS18.D MCR9B.D
wire vcr5 MCR5.D MCR3.S
wire VCMB MCR3.D MCR7.D
wire vcr1 MCR7.S MCR9A.D
wire vcr1 {460 1100} {700 1100}
wire VCMB {700 780} VCMB
wire VCMB {840 780} CCR.c0
wire vcr5 {700 660} -| MCR1L.D
wire vct MCR1L.S MCR1.D

# VBNC
for {set i 1} {$i < 4} {incr i} {
    wire kc$i MPK$i.D MPK[expr {$i + 1}].S
}
rail vbpm x 1200 MPK1.G MPK2.G MPK3.G MPK4.G
wire VBNC MPK4.D MNK.D
wire VBNC MNS.G {MNS.G -20 0} {MNK.G -20 0} {1220 1040} {1280 1040}
wire VBNC MNK.G {MNK.G -20 0}
wire vbs MNK.S MNS.D
wire VBNC {1280 980} VBNC
wire VBNC {1380 980} CWK.p

# VBPF
for {set i 1} {$i < 6} {incr i} {
    wire pf$i MPF$i.D MPF[expr {$i + 1}].S
}
rail vbpm x 1540 MPF1.G MPF2.G MPF3.G MPF4.G MPF5.G MPF6.G
wire VBPF MPF6.D MF12.D
wire VBPF MF12.G {MF12.G -20 0} {1560 1060} {1620 1060}
wire n1r MF12.S MF9.D
wire VBPF {1620 1060} VBPF
wire VBPF {1760 1060} CWF.p

# Bias network
block genfold_bias {VDD VSS IREF RATE VBN VBNC VBP VBPF VCMB}
note "Every current scales with the master leg, 10 uA at RATE = 1 and 7.5 uA at RATE = 0, so the OTA runs at three quarters of its current at 1.25 MS/s."

# reference and master leg
fet MR0 nfet_01v8 {IREF IREF VSS VSS} {W 4 L 2} "takes the 10 uA reference"
fet MR1 nfet_01v8 {vbpm IREF VSS VSS} {W 3 L 2} "7.5 uA, always on, keeps the fold node conductance and L near their 5 MS/s values"
fet MR2 nfet_01v8 {nsw IREF VSS VSS} {W 1 L 2 nf 1} "2.5 uA more at RATE = 1"
fet MRS nfet_01v8 {vbpm RATE nsw VSS} {W 2 L 0.15} "series switch of the RATE leg, Ron small against the mirror"
fet MP0 pfet_01v8 {vbpm vbpm VDD VDD} {W 4 L 2} "master PMOS diode"

# fixed leg, not scaled by RATE
fet MR3 nfet_01v8 {vbpk IREF VSS VSS} {W 1 L 2} "2.5 uA in both modes"
fet MP1 pfet_01v8 {vbpk vbpk VDD VDD} {W 1 L 2} "fixed PMOS diode"

# sink bias VBN
fet MPN pfet_01v8 {VBN vbpm VDD VDD} {W 3.5 L 2} "8.75 uA"
fet MNB nfet_01v8 {VBN VBN VSS VSS} {W 4 L 1} "density of the tail M11, 2.2 uA/um"

# replica of the PMOS cascode gate
fet MX14 pfet_01v8_lvt {xr xr xrs VDD} {W 1.5 L 4} "copy of M14 at the sense current, so xr sits at the OTA cascode gate"
res RX14 res_high_po_0p35 {VDD xrs VSS} {L 70} "copy of R14"
fet MXS nfet_01v8 {xr VBN VSS VSS} {W 0.63 L 1.2} "1.2 uA from the VBN density"

# source bias VBP, low-voltage cascode so the diode sees the Vsd of M5
fet MNP nfet_01v8 {VBP VBN VSS VSS} {W 3.2 L 1} "7 uA from the VBN density"
fet MPC3 pfet_01v8_lvt {VBP xr vbpd VDD} {W 16 L 1 nf 4} "near M3 density, holds the diode drain where n3 sits"
fet MPB pfet_01v8 {vbpd VBP VDD VDD} {W 30 L 1.5 nf 6} "density of M5, 0.23 uA/um"

# CMFB reference VCMB from a third of one OTA half
# Every device is a copy of OTA fingers at their Vds in the OTA, and each is wide enough to fall in
# the model bin of its OTA device. The replica output drives the gate of the M9b copy, so VCMB
# settles at the CMC that balances a half.
fet MCR5 pfet_01v8 {vcr5 VBP VDD VDD} {W 150 L 1.5 nf 16} "16 of the 48 fingers of M5"
fet MCR3 pfet_01v8_lvt {VCMB xr vcr5 VDD} {W 40 L 1 nf 8} "8 of the 24 fingers of M3"
fet MCR7 nfet_01v8 {VCMB VBNC vcr1 VSS} {W 18 L 1.5 nf 6} "6 of the 18 fingers of M7"
fet MCR1L nfet_01v8_lvt {vcr5 VBNC vct VSS} {W 8 L 0.5 nf 2} "stands for M1, draws on the fold node"
fet MCR1 nfet_01v8 {vct VBN VSS VSS} {W 8 L 1 nf 4} "4 of the 24 fingers of M11, the input device's share"
fet MCR9A nfet_01v8 {vcr1 VBN VSS VSS} {W 8 L 5 nf 4} "4 of the 12 fingers of M9a"
fet MCR9B nfet_01v8 {vcr1 VCMB VSS VSS} {W 8 L 1 nf 4} "4 of the 12 fingers of M9b, its gate closes the replica loop"

# a third of the sense current that M9 also sinks, from 18 master copies in series
for {set i 1} {$i <= 18} {incr i} {
    set top [expr {$i == 1 ? "VDD" : "cs[expr {$i - 1}]"}]
    set bottom [expr {$i == 18 ? "vcr1" : "cs$i"}]
    fet MCRS$i pfet_01v8 [list $bottom vbpm $top VDD] {W 4 L 2} "stack, 0.48 uA at 5 MS/s"
}
mim CCR {VCMB VSS} {W 10 L 10} "0.2 pF holds VCMB while the CMFB draws on it in PH1"

# cascode bias VBNC
fet MPK pfet_01v8 {VBNC vbpk VDD VDD} {W 1 L 2} "2.5 uA in both modes, so n1 keeps its room at 1.25 MS/s"
fet MNK nfet_01v8 {VBNC VBNC vbs VSS} {W 3.15 L 1.5} "M7 density, so n1 sits where vbs does"
fet MNS nfet_01v8 {vbs VBNC VSS VSS} {W 1.0 L 5} "M9a length in triode, its drop follows the sink's Vdsat over temperature and process"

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
fet MF9 nfet_01v8 {n1r VBN VSS VSS} {W 4 L 2} "replica of the sinks at a tenth of one side"

# wire loads
wire_cap CWN {VBN VSS} 10f "routing to the core"
wire_cap CWK {VBNC VSS} 10f "routing to the core"
wire_cap CWP {VBP VSS} 10f "routing to the core"
wire_cap CWF {VBPF VSS} 5f "routing to the core"

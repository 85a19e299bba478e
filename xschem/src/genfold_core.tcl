# OTA and CMFB, the drawn core
block genfold_core {VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPF PFP PFN CGP CGN VCM VCMB PH1 PH1B PH2 PH2B}

cell XOTA genfold_ota {VDD VDD VSS VSS INP INP INN INN OUTP OUTP OUTN OUTN CMC CMC VBN VBN VBNC VBNC VBP VBP VBPF VBPF PFP PFP PFN PFN CGP CGP CGN CGN} "amplifier"
cell XCMFB genfold_cmfb {VDD VDD VSS VSS OUTP OUTP OUTN OUTN CMC CMC VCM VCM VCMB VCMB PH1 PH1 PH1B PH1B PH2 PH2 PH2B PH2B} "common-mode feedback"

# placement, each port on the pin of its name, the amplifier's first and then the CMFB's own
place XOTA 0 0
place XCMFB 700 0

set y 10
foreach name {VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPF PFP PFN CGP CGN} {
    port $name -220 $y 1
    wire $name $name XOTA.$name
    incr y 20
}
set y 110
foreach name {VCM VCMB PH1 PH1B PH2 PH2B} {
    port $name 480 $y 1
    wire $name $name XCMFB.$name
    incr y 20
}

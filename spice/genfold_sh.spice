* Genfold sample-and-hold
* Hand-written top. Leaf cells come from the xschem netlists under build/netlist.

.subckt genfold_sh VDD VSS INP INN OUTP OUTN VCM IREF CLK RATE PH2E PH2EB PH2L PH2LB

* clocks and bias
xclk VDD VSS CLK ph1 ph1b ph1e ph1eb ph2 ph2b PH2E PH2EB PH2L PH2LB genfold_clkgen
xbias VDD VSS IREF RATE vbn vbnc vbp vbpf vcmb genfold_bias

* sampling capacitors, top plate (c0) on the amplifier input
* 22 x 22 um of MIM is 1.0 pF with its fringe
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* S1 tracks the input on the bottom plates in PH1
xs1p INP botp ph1 ph1b VDD VSS genfold_tg_in
xs1n INN botn ph1 ph1b VDD VSS genfold_tg_in

* S3 resets the top plates to VCM and opens first, at PH1E
xs3p topp VCM ph1e ph1eb VDD VSS genfold_tg_cm
xs3n topn VCM ph1e ph1eb VDD VSS genfold_tg_cm

* S2 flips the bottom plates onto the outputs in PH2
xs2p botp OUTP ph2 ph2b VDD VSS genfold_tg_fb
xs2n botn OUTN ph2 ph2b VDD VSS genfold_tg_fb

* S4 shorts the outputs in PH1 so the open-loop amplifier does not rail
xs4 OUTP OUTN ph1 ph1b VDD VSS genfold_tg_rst

* core: CsP's top plate drives the inverting input, so OUTP follows INP
* PFP joins CGN and PFN joins CGP, positive feedback for the differential mode
xcore VDD VSS topn topp OUTP OUTN cmc vbn vbnc vbp vbpf pfp pfn pfn pfp VCM vcmb ph1 ph1b ph2 ph2b genfold_core

* wire loads
cwtp topp VSS 4f
cwtn topn VSS 4f
cwbp botp VSS 6f
cwbn botn VSS 6f
cwcm cmc VSS 2f

.ends genfold_sh

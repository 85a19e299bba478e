** small core netlist for the variant writer
.subckt top A B
XSUB A B mid sub
XR1 A mid VSS sky130_fd_pr__res_high_po_0p35 L=70 mult=1 m=1
.ends
.subckt sub A B C
XM1 A B C C sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1
.ends
.end

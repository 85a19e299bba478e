* top, extracted by Magic
.subckt top A B Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X3 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X5 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.36 pd=9.67 as=1.36 ps=9.67 w=9.38 l=3
X6 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.36 pd=9.67 as=1.36 ps=9.67 w=9.38 l=3
X7 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.36 pd=9.67 as=1.36 ps=9.67 w=9.38 l=3
X8 A mid VSS sky130_fd_pr__res_high_po_0p35 l=13.34
X9 A mid VSS sky130_fd_pr__res_high_po_0p35 l=13.34
X10 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X11 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
C0 Y VSS 1.5f
C1 A B 0.2f
.ends

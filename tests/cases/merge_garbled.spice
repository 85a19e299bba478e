* top, extracted by Magic
.subckt top A Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
+ nrd=0.1
.ends

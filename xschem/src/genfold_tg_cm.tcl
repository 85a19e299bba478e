# Top-plate reset switch S3
block genfold_tg_cm {A B EN ENB VDD VSS}

fet MN nfet_01v8_lvt {A EN B VSS} {W 4 L 0.15 nf 1} "4 um keeps the charge dumped on the held top plate small, 4 kohm worst at ss_cold"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 4 L 0.35 nf 1} "same W as the NMOS, so overlap feedthrough of the two clocks cancels at VCM"
wire_cap CWA {A VSS} 1f "wire load"

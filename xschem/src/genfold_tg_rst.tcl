# Output reset switch S4
block genfold_tg_rst {A B EN ENB VDD VSS}

fet MN nfet_01v8_lvt {A EN B VSS} {W 6 L 0.15 nf 1} "about 1 kohm across the outputs is enough to reset them"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 18 L 0.35 nf 3} "3x the NMOS for the top of the swing, 6 um fingers"
wire_cap CWA {A VSS} 2f "wire load"
wire_cap CWB {B VSS} 2f "wire load"

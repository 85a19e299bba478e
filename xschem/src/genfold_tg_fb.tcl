# Flip-around switch S2
block genfold_tg_fb {A B EN ENB VDD VSS}

fet MN nfet_01v8_lvt {A EN B VSS} {W 15 L 0.15 nf 3} "about 340 ohm worst at ss_cold is enough in series with the held capacitor, 5 um fingers"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 60 L 0.35 nf 12} "4x the NMOS covers the top of the swing, 5 um fingers"
wire_cap CWA {A VSS} 2f "wire load"
wire_cap CWB {B VSS} 2f "wire load"

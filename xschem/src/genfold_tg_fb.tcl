# Flip-around switch S2
block genfold_tg_fb {A B EN ENB VDD VSS}
note "S2 turns off before PH2 reaches mid-supply, so the charge it releases onto the outputs falls inside the hold window. Equal NMOS and PMOS widths keep that kick under 10 mV of common mode."

fet MN nfet_01v8_lvt {A EN B VSS} {W 20 L 0.15 nf 4} "5 um fingers, with the PMOS 0.78 kohm worst at ss_cold, enough in series with the held capacitor"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 20 L 0.35 nf 4} "as wide as the NMOS, covers the top of the swing, 5 um fingers"
wire_cap CWA {A VSS} 2f "wire load"
wire_cap CWB {B VSS} 2f "wire load"

# placement, A above B, the PMOS the mirror image of the NMOS
place MN -140 0
place MP 140 0 2
place CWA 360 -50
place CWB 360 110

port A -240 -80 1
port B -240 80 1
port EN -240 0 1
port ENB 240 0
port VDD -240 -160 1
port VSS -240 180 1

rail A y -80 A MN.D MP.D CWA.p
rail B y 80 B MN.S MP.S CWB.p
rail VSS y 180 VSS CWB.m
wire EN EN MN.G
wire ENB ENB MP.G

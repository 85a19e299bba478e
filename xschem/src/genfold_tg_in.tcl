# Input sampling switch S1
block genfold_tg_in {A B EN ENB VDD VSS}
note "Half the size that holds the Ron spread to 30 ohm: that size adds 1 pF of switch to each output of the stage before it."

fet MN nfet_01v8_lvt {A EN B VSS} {W 54 L 0.15 nf 9} "lower half of the range, Ron spread 57 ohm at ss_cold, 6 um fingers"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 256 L 0.35 nf 32} "upper half, 5x the NMOS flattens Ron near 1 V, 8 um fingers"
wire_cap CWA {A VSS} 10f "wire load, input bus across 41 fingers"
wire_cap CWB {B VSS} 10f "wire load, bottom-plate bus across 41 fingers"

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

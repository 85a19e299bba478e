# Top-plate reset switch S3
block genfold_tg_cm {A B EN ENB VDD VSS}

fet MN nfet_01v8_lvt {A EN B VSS} {W 4 L 0.15 nf 1} "4 um keeps the charge dumped on the held top plate small, 4 kohm worst at ss_cold"
fet MP pfet_01v8_lvt {A ENB B VDD} {W 4 L 0.35 nf 1} "same W as the NMOS, so overlap feedthrough of the two clocks cancels at VCM"
wire_cap CWA {A VSS} 1f "wire load"

# placement, A above B, the PMOS the mirror image of the NMOS
place MN -140 0
place MP 140 0 2
place CWA 360 -50

port A -240 -80 1
port B -240 80 1
port EN -240 0 1
port ENB 240 0
port VDD -240 -160 1
port VSS -240 160 1

rail A y -80 A MN.D MP.D CWA.p
rail B y 80 B MN.S MP.S
wire EN EN MN.G
wire ENB ENB MP.G

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 320 130 320 {}
L 4 -130 -10 -130 320 {}
L 4 130 -10 130 320 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 7 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 7 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=INP dir=inout}
L 7 -150 50 -130 50 {}
T {INP} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=INN dir=inout}
L 7 -150 70 -130 70 {}
T {INN} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=OUTP dir=inout}
L 7 -150 90 -130 90 {}
T {OUTP} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=OUTN dir=inout}
L 7 -150 110 -130 110 {}
T {OUTN} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=CMC dir=inout}
L 7 -150 130 -130 130 {}
T {CMC} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=VBN dir=inout}
L 7 -150 150 -130 150 {}
T {VBN} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=VBNC dir=inout}
L 7 -150 170 -130 170 {}
T {VBNC} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=VBP dir=inout}
L 7 -150 190 -130 190 {}
T {VBP} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=VBPF dir=inout}
L 7 -150 210 -130 210 {}
T {VBPF} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=PFP dir=inout}
L 7 -150 230 -130 230 {}
T {PFP} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=PFN dir=inout}
L 7 -150 250 -130 250 {}
T {PFN} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=CGP dir=inout}
L 7 -150 270 -130 270 {}
T {CGP} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=CGN dir=inout}
L 7 -150 290 -130 290 {}
T {CGN} -125 286 0 0 0.2 0.2 {}
T {@symname} 0 325 0 0 0.3 0.3 {}
T {@name} 0 -30 0 0 0.2 0.2 {}

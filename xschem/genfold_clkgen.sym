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
L 4 -130 280 130 280 {}
L 4 -130 -10 -130 280 {}
L 4 130 -10 130 280 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 7 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 7 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=CLK dir=inout}
L 7 -150 50 -130 50 {}
T {CLK} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=PH1 dir=inout}
L 7 -150 70 -130 70 {}
T {PH1} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=PH1B dir=inout}
L 7 -150 90 -130 90 {}
T {PH1B} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=PH1E dir=inout}
L 7 -150 110 -130 110 {}
T {PH1E} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=PH1EB dir=inout}
L 7 -150 130 -130 130 {}
T {PH1EB} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=PH2 dir=inout}
L 7 -150 150 -130 150 {}
T {PH2} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=PH2B dir=inout}
L 7 -150 170 -130 170 {}
T {PH2B} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=PH2E dir=inout}
L 7 -150 190 -130 190 {}
T {PH2E} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=PH2EB dir=inout}
L 7 -150 210 -130 210 {}
T {PH2EB} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=PH2L dir=inout}
L 7 -150 230 -130 230 {}
T {PH2L} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=PH2LB dir=inout}
L 7 -150 250 -130 250 {}
T {PH2LB} -125 246 0 0 0.2 0.2 {}
T {@symname} 0 285 0 0 0.3 0.3 {}
T {@name} 0 -30 0 0 0.2 0.2 {}

# Non-overlap clock generator
block genfold_clkgen {VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PH2L PH2LB}

note "CLK high gives PH1 (track), CLK low gives PH2 (hold). Each phase waits until the other phase line has fallen."
note "PH1E and PH2E fall one lead delay before PH1 and PH2. PH2E rises with PH2, after the gap, so it is high only in the hold phase."
note "PH2L follows PH2 through its own drivers, so the next stage on the PH2L pins does not slow S2 and the CMFB."
note "Each phase line gets two inverters and its complement three, sized so the pair crosses within 0.1 ns."

# Inverter of regular devices in fingers of at most 5 um
proc inv {name in out wn wp why} {
    set fingers_n [expr {max(1, int(ceil($wn / 5.0)))}]
    set fingers_p [expr {max(1, int(ceil($wp / 5.0)))}]
    fet ${name}N nfet_01v8 [list $out $in VSS VSS] [list W $wn L 0.15 nf $fingers_n] $why
    fet ${name}P pfet_01v8 [list $out $in VDD VDD] [list W $wp L 0.15 nf $fingers_p] "$why, PMOS about 2.5x for equal edges"
}

# Two-input NAND
proc nand {name a b out wn wp why} {
    fet ${name}NA nfet_01v8 [list $out $a ${name}_x VSS] [list W $wn L 0.15 nf 1] "$why, 2x NMOS for the stack"
    fet ${name}NB nfet_01v8 [list ${name}_x $b VSS VSS] [list W $wn L 0.15 nf 1] "$why, 2x NMOS for the stack"
    fet ${name}PA pfet_01v8 [list $out $a VDD VDD] [list W $wp L 0.15 nf 1] $why
    fet ${name}PB pfet_01v8 [list $out $b VDD VDD] [list W $wp L 0.15 nf 1] $why
}

# Long-channel inverter for the gap and lead delays
proc slow {name in out why} {
    fet ${name}N nfet_01v8 [list $out $in VSS VSS] {W 0.42 L 1.5 nf 1} "$why, L 1.5 um for about 0.5 ns at ff_cold"
    fet ${name}P pfet_01v8 [list $out $in VDD VDD] {W 0.84 L 1.5 nf 1} "$why, L 1.5 um, 2x W for equal edges"
}

# Phase line and complement from one active-high node
proc pair {name source out outb phase complement} {
    lassign $phase t1 t2
    lassign $complement c1 c2 c3
    inv ${name}T1 $source ${name}_t1 {*}$t1
    inv ${name}T2 ${name}_t1 $out {*}$t2
    inv ${name}C1 $source ${name}_c1 {*}$c1
    inv ${name}C2 ${name}_c1 ${name}_c2 {*}$c2
    inv ${name}C3 ${name}_c2 $outb {*}$c3
}

# Clock input
inv IIN1 CLK clkn 1 2.5 "input buffer, takes the 0.2 ns bench edge"
inv IIN2 clkn clkp 1 2.5 "input buffer"

# Cross-coupled NAND pair
slow IFB1 PH1 fb1 "senses the PH1 line for the gap"
slow IFB2 PH2 fb2 "senses the PH2 line for the gap"
nand XN1 clkp fb2 nand1 0.84 1 "phase 1 gate, small"
nand XN2 clkn fb1 nand2 0.84 1 "phase 2 gate, small"
inv IE1 nand1 early1 0.84 2 "phase 1 early node, small"
inv IE2 nand2 early2 0.84 2 "phase 2 early node, small"

# Lead delays
slow D1A early1 d1a "PH1E lead"
inv D1B d1a late1 0.84 2 "restores the slow edge"
slow D2A early2 d2a "PH2E lead"
inv D2B d2a late2 0.84 2 "restores the slow edge"

# PH2E gate, high only while early2 and late2 are both high
nand XE2 early2 late2 and2n 0.84 1 "PH2E gate, small"
inv IE2E and2n and2 0.84 2 "PH2E gate, small"

# PH1 and PH1B
pair P1 late1 PH1 PH1B {
    {1 2.5 "sized so PH1 crosses with PH1B"}
    {6 15 "NMOS gates of two S1, S4 and four CMFB switches, about 0.2 ns edges"}
} {
    {2 5 "taper to the PH1B driver"}
    {8 20 "taper to the PH1B driver, fanout about 5"}
    {36 90 "PMOS gates of two S1 (512 um each) and the small switches, about 0.15 ns edges"}
}

# PH1E and PH1EB
pair P1E early1 PH1E PH1EB {
    {0.42 1 "minimum, load is two S3"}
    {0.42 1 "minimum, NMOS gates of two S3"}
} {
    {0.42 1 "minimum, third stage keeps PH1EB with PH1E"}
    {0.42 1 "minimum"}
    {1 2.5 "PMOS gates of two S3"}
}

# PH2 and PH2B
pair P2 late2 PH2 PH2B {
    {0.42 1 "minimum, sized so PH2 crosses with PH2B"}
    {3 7.5 "NMOS gates of two S2 and four CMFB switches"}
} {
    {0.42 1 "minimum"}
    {2 5 "taper to the PH2B driver"}
    {6 15 "PMOS gates of two S2 and four CMFB switches"}
}

# PH2E and PH2EB
pair P2E and2 PH2E PH2EB {
    {0.84 2 "sized so PH2E crosses with PH2EB"}
    {2 5 "NMOS gates of the next stage's two bottom-plate switches and 20 fF of pin wiring, about 0.1 ns edges"}
} {
    {0.84 2 "third stage keeps PH2EB with PH2E"}
    {1 2.5 "taper to the PH2EB driver"}
    {2 5 "PMOS gates of the two bottom-plate switches and the pin wiring"}
}

# PH2L and PH2LB, buffered from PH2
pair P2L PH2 PH2L PH2LB {
    {1 2.5 "sized so PH2L crosses with PH2LB, about 20 fF on PH2"}
    {6 15 "NMOS gates of the next stage's two input switches and PMOS gates of its four resets, about 0.2 ns edges"}
} {
    {2 5 "taper to the PH2LB driver"}
    {8 20 "taper to the PH2LB driver, fanout about 5"}
    {36 90 "PMOS gates of the next stage's two input switches (512 um in all), about 0.1 ns edges"}
}

# Phase line wiring
wire_cap CW1 {PH1 VSS} 20f "wire load, PH1 to the switches and CMFB"
wire_cap CW1B {PH1B VSS} 20f "wire load, PH1B to the switches and CMFB"
wire_cap CW1E {PH1E VSS} 10f "wire load, PH1E to S3"
wire_cap CW1EB {PH1EB VSS} 10f "wire load, PH1EB to S3"
wire_cap CW2 {PH2 VSS} 15f "wire load, PH2 to S2 and CMFB"
wire_cap CW2B {PH2B VSS} 15f "wire load, PH2B to S2 and CMFB"
wire_cap CW2E {PH2E VSS} 20f "wire load, PH2E to the next stage"
wire_cap CW2EB {PH2EB VSS} 20f "wire load, PH2EB to the next stage"
wire_cap CW2L {PH2L VSS} 20f "wire load, PH2L to the next stage"
wire_cap CW2LB {PH2LB VSS} 20f "wire load, PH2LB to the next stage"

# placement, in rows of cells between a VDD rail 140 above and a VSS rail 220 below the row line
# An inverter is its PMOS over its NMOS with the input bus 40 left of the gates. The output of
# the cell before it joins the bus when that cell's output lead is at from.
proc drawInv {name in out x y {from ""}} {
    place ${name}P $x [expr {$y - 70}]
    place ${name}N $x [expr {$y + 70}]
    wire $out ${name}P.D ${name}N.D
    wire $in ${name}P.G [list ${name}P.G -20 0] [list ${name}N.G -20 0] ${name}N.G
    wire VDD ${name}P.S [list ${name}P.S 0 -40]
    wire VSS ${name}N.S [list ${name}N.S 0 120]
    if {$from ne ""} {
        wire $in [list $from $y] [list [expr {$x - 40}] $y]
    }
}

# NAND with its parallel PMOS side by side and the NMOS stack stepping right, output lead at x + 260
proc drawNand {name a b out x y {from ""}} {
    place ${name}NA $x [expr {$y + 70}]
    place ${name}NB [expr {$x + 240}] [expr {$y + 150}]
    place ${name}PA $x [expr {$y - 70}]
    place ${name}PB [expr {$x + 240}] [expr {$y - 70}]
    wire $out ${name}PA.D ${name}NA.D
    wire $out ${name}PB.D |- [list ${name}PA.D 0 40]
    wire ${name}_x ${name}NA.S |- ${name}NB.D
    wire $a ${name}PA.G [list ${name}PA.G -20 0] [list ${name}NA.G -20 0] ${name}NA.G
    wire VDD ${name}PA.S [list ${name}PA.S 0 -40]
    wire VDD ${name}PB.S [list ${name}PB.S 0 -40]
    wire VSS ${name}NB.S [list ${name}NB.S 0 40]
    if {$from ne ""} {
        wire $a [list $from $y] [list [expr {$x - 40}] $y]
    }
}

# Phase line and complement in one row, each output with its wire load and port
proc drawPair {name source out outb load loadb x y} {
    drawInv ${name}T1 $source ${name}_t1 $x $y
    drawInv ${name}T2 ${name}_t1 $out [expr {$x + 220}] $y [expr {$x + 20}]
    drawLoad $out $load [expr {$x + 240}] $y
    drawInv ${name}C1 $source ${name}_c1 [expr {$x + 620}] $y
    drawInv ${name}C2 ${name}_c1 ${name}_c2 [expr {$x + 840}] $y [expr {$x + 640}]
    drawInv ${name}C3 ${name}_c2 $outb [expr {$x + 1060}] $y [expr {$x + 860}]
    drawLoad $outb $loadb [expr {$x + 1080}] $y
    drawRails $y [expr {$x - 100}] [expr {$x + 1460}]
}

proc drawLoad {net load from y} {
    place $load [expr {$from + 120}] [expr {$y + 60}]
    port $net [expr {$from + 160}] $y
    wire $net [list $from $y] $net
    wire $net [list [expr {$from + 120}] $y] $load.p
}

proc drawRails {y x0 x1} {
    wire VDD [list $x0 [expr {$y - 140}]] [list $x1 [expr {$y - 140}]]
    wire VSS [list $x0 [expr {$y + 220}]] [list $x1 [expr {$y + 220}]]
}

# clock input, phase 1 gate, early node and lead delay
port CLK -100 0 1
port VDD -160 -140 1
port VSS -160 220 1
drawInv IIN1 CLK clkn 0 0
wire CLK CLK {-40 0}
drawInv IIN2 clkn clkp 220 0 20
drawNand XN1 clkp fb2 nand1 440 0 240
drawInv IE1 nand1 early1 860 0 700
drawInv D1A early1 d1a 1080 0 880
drawInv D1B d1a late1 1300 0 1100
drawInv IFB1 PH1 fb1 1600 0
drawRails 0 -160 1760

# phase 2 gate, early node, lead delay and the PH2E gate
drawNand XN2 clkn fb1 nand2 0 440
drawInv IE2 nand2 early2 420 440 260
drawInv D2A early2 d2a 640 440 440
drawInv D2B d2a late2 860 440 660
drawNand XE2 early2 late2 and2n 1080 440
drawInv IE2E and2n and2 1500 440 1340
drawInv IFB2 PH2 fb2 1720 440
drawRails 440 -100 1840

# phase lines
drawPair P1 late1 PH1 PH1B CW1 CW1B 0 880
drawPair P1E early1 PH1E PH1EB CW1E CW1EB 0 1320
drawPair P2 late2 PH2 PH2B CW2 CW2B 2100 0
drawPair P2E and2 PH2E PH2EB CW2E CW2EB 2100 440
drawPair P2L PH2 PH2L PH2LB CW2L CW2LB 2100 880

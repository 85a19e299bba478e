# Schematics against their block descriptions

package require tcltest
namespace import ::tcltest::*

proc writeSchematics {source dir} {
    exec [info nameofexecutable] tools/schgen.tcl $source $dir
}

proc sameFile {a b} {
    expr {[readFile $a] eq [readFile $b]}
}

# Each committed schematic and symbol must be what the writer makes of its description
foreach source [lsort [glob xschem/src/*.tcl]] {
    set block [file rootname [file tail $source]]
    test schematics-$block "$block is up to date with its description" -body {
        set dir [scratch schematics-$block]
        writeSchematics $source $dir
        list [sameFile $dir/$block.sch xschem/$block.sch] [sameFile $dir/$block.sym xschem/$block.sym]
    } -result {1 1}
}

# A device pin that the symbol does not have must stop the writer
test schematics-badpin {unknown pin fails} -body {
    set dir [scratch schematics-badpin]
    set channel [open $dir/bad.tcl w]
    puts $channel "block bad {A B}"
    puts $channel "fet M1 nfet_01v8 {A B A} {W 1 L 1} \"three pins\""
    close $channel
    catch {writeSchematics $dir/bad.tcl $dir} message
    string match "*has no net*" $message
} -result 1

# A description without a block line must fail
test schematics-noblock {missing block line fails} -body {
    set dir [scratch schematics-noblock]
    set channel [open $dir/empty.tcl w]
    puts $channel "note \"nothing else\""
    close $channel
    list [catch {writeSchematics $dir/empty.tcl $dir}] [file exists $dir/.sch]
} -result {1 0}

# Writer run on a description of the given lines, as {exit-code message}
proc describe {name lines} {
    set dir [scratch schematics-$name]
    set channel [open $dir/$name.tcl w]
    puts $channel [join $lines \n]
    close $channel
    set code [catch {writeSchematics $dir/$name.tcl $dir} message]
    list $code $message
}

# Two devices and their ports, placed by the lines that follow
set twoDevices {
    {block pair {A B VSS}}
    {fet M1 nfet_01v8 {A B VSS VSS} {W 1 L 1} "first"}
    {fet M2 nfet_01v8 {B A VSS VSS} {W 1 L 1} "second"}
    {port A -200 0 1}
    {port B 200 -100}
    {port VSS -200 100 1}
}

test schematics-placed {a fully placed description writes} -body {
    lassign [describe placed [concat $twoDevices {{place M1 0 0} {place M2 200 0}}]] code message
    list $code [string match "*wrote*" $message]
} -result {0 1}

test schematics-unknown {placing a device the description lacks fails} -body {
    lassign [describe unknown [concat $twoDevices {{place M1 0 0} {place M2 200 0} {place M3 400 0}}]] code message
    list $code [string match "*place M3: no device M3*" $message]
} -result {1 1}

test schematics-unplaced {a device left unplaced fails} -body {
    lassign [describe unplaced [concat $twoDevices {{place M1 0 0}}]] code message
    list $code [string match "*M2 is not placed*" $message]
} -result {1 1}

test schematics-port-unplaced {a port left unplaced fails} -body {
    lassign [describe port [concat [lrange $twoDevices 0 4] {{place M1 0 0} {place M2 200 0}}]] code message
    list $code [string match "*port VSS is not placed*" $message]
} -result {1 1}

test schematics-same-spot {two devices on one spot fail} -body {
    lassign [describe spot [concat $twoDevices {{place M1 0 0} {place M2 0 0}}]] code message
    list $code [string match "*M1 and M2 overlap*" $message]
} -result {1 1}

test schematics-off-grid {a place off the 10-unit grid fails} -body {
    lassign [describe grid [concat $twoDevices {{place M1 0 0} {place M2 105 0}}]] code message
    list $code [string match "*not on the 10-unit grid*" $message]
} -result {1 1}

# M1's drain (A) is at 20 -30, so a wire along y = -30 from M2's drain (B) runs onto it
test schematics-short {a wire onto a pin of another net fails} -body {
    lassign [describe short [concat $twoDevices {{place M1 0 0} {place M2 200 0} {wire B M2.D {-40 -30}}}]] code message
    list $code [string match "*M1.D (A) at 20 -30 touches the B wire*" $message]
} -result {1 1}

test schematics-wrong-net {a wire naming a pin of another net fails} -body {
    lassign [describe wrongnet [concat $twoDevices {{place M1 0 0} {place M2 200 0} {wire A M1.D M2.D}}]] code message
    list $code [string match "*M2.D is on net B*" $message]
} -result {1 1}

test schematics-bent {a wire between two points out of line needs a corner} -body {
    lassign [describe bent [concat $twoDevices {{place M1 0 0} {place M2 200 40} {wire VSS M1.S M2.S}}]] code message
    list $code [string match "*not in line*" $message]
} -result {1 1}

# A flipped NMOS has its drain at -20 -30 from its origin, and a PMOS turned half round has its
# drain there too. Every pin below is reached from a fixed point, so a wrong sign moves a wire.
test schematics-orientation {pins of flipped and turned devices} -body {
    lassign [describe turned {
        {block turned {A B VDD VSS}}
        {fet MN nfet_01v8 {A B VSS VSS} {W 1 L 1} "flipped"}
        {fet MP pfet_01v8 {A B VDD VDD} {W 1 L 1} "turned"}
        {place MN 100 0 0 1}
        {place MP 300 0 2}
        {port A 0 -100 1}
        {port B 0 100 1}
        {port VDD 0 200 1}
        {port VSS 0 300 1}
        {rail A y -100 A MN.D MP.D}
        {wire B MN.G {MN.G 0 100} B}
        {wire B MP.G {MP.G 0 100} {120 100}}
    }] code message
    set text [readFile [file join $::root build tests schematics-turned turned.sch]]
    list $code [lmap line [split $text \n] {expr {[string match "N *" $line] ? $line : [continue]}}]
} -result {0 {{N 80 -100 80 -30 {}} {N 280 -100 280 -30 {}} {N 0 -100 280 -100 {}} {N 120 0 120 100 {}} {N 0 100 120 100 {}} {N 320 0 320 100 {}} {N 120 100 320 100 {}} {N 80 30 80 50 {}} {N 20 0 80 0 {}} {N 280 30 280 50 {}} {N 220 0 280 0 {}}}}

# A net drawn with wires alone still gets one label with its name, on the middle of its longest wire
test schematics-named {a net drawn only with wires keeps its name} -body {
    lassign [describe named {
        {block named {A VSS}}
        {fet M1 nfet_01v8 {inner A VSS VSS} {W 1 L 1} "upper"}
        {fet M2 nfet_01v8 {A inner VSS VSS} {W 1 L 1} "lower"}
        {place M1 0 0}
        {place M2 0 140}
        {port A -100 0 1}
        {port VSS -100 300 1}
        {wire inner M1.D {60 -30} {60 200} {-40 200} {-40 140} M2.G}
    }] code message
    set text [readFile [file join $::root build tests schematics-named named.sch]]
    list $code [regexp -all {lab=inner} $text] [regexp -all {C \{lab_wire.sym\} 60 80 0 1 \{name=l\d+ lab=inner\}} $text]
} -result {0 1 1}

cleanupTests

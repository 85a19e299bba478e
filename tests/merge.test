# Parallel fingers of an extracted netlist, merged

package require tcltest
namespace import ::tcltest::*

proc merge {args} {
    exec [info nameofexecutable] tools/merge.tcl {*}$args
}

# Three identical fingers become one with m=3 and two with m=2, each with mult equal to m; the device
# with drain and source swapped, the one with other areas, the one of the lvt model and the two of a
# model whose mult was not read stay apart
test merge-known {identical fingers merged, every other device apart} -body {
    set dir [scratch merge-known]
    merge tests/cases/merge_core.spice $dir/out.spice
    set text [readFile $dir/out.spice]
    list [regexp -all {(?n)^X\d+ } $text] \
        [regexp -all {(?n)^X\d+ Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1 m=3 mult=3$} $text] \
        [regexp -all {(?n)^X3 VSS A Y VSS \S+ ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1$} $text] \
        [regexp -all {(?n)^X4 Y A VSS VSS \S+ ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1$} $text] \
        [regexp -all {(?n)^X\d+ Y B VDD VDD sky130_fd_pr__pfet_01v8 \S+ \S+ \S+ \S+ w=9.38 l=3 m=2 mult=2$} $text] \
        [regexp -all {(?n)^X7 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt .* l=3$} $text] \
        [regexp -all {(?n)^X1[01] Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 .* l=1$} $text]
} -result {9 1 1 1 1 1 2}

# Resistors and capacitors are copied as they are, never merged, and the head says what was done
test merge-passive {resistors and capacitors copied, head names the merge} -body {
    set dir [scratch merge-passive]
    merge tests/cases/merge_core.spice $dir/out.spice
    set text [readFile $dir/out.spice]
    list [regexp -all {(?n)^X[89] A mid VSS sky130_fd_pr__res_high_po_0p35 l=13.34$} $text] \
        [regexp {(?n)^C0 Y VSS 1.5f$} $text] [regexp {(?n)^C1 A B 0.2f$} $text] \
        [regexp {(?n)^\* top, extracted by Magic; parallel fingers merged by tools/merge.tcl, 8 transistors as 5 instances$} $text] \
        [regexp {m=} [regexp -all -inline {(?n)^[XC]\d+ A \S+ \S+.*$} $text]]
} -result {2 1 1 1 0}

# A continuation line is not read, so it must fail rather than drop a parameter
test merge-garbled {continuation line fails} -body {
    set dir [scratch merge-garbled]
    list [catch {merge tests/cases/merge_garbled.spice $dir/out.spice} message] \
        [string match "*line 4 is no device*" $message] [file exists $dir/out.spice]
} -result {1 1 0}

# A device that already carries m or mult must fail, since its count would be lost
test merge-hasm {device with m or mult fails} -body {
    set dir [scratch merge-hasm]
    set a [catch {merge tests/cases/merge_with_m.spice $dir/out.spice} message]
    set b [string match "*already carries m or mult*" $message]
    list $a $b [catch {merge tests/cases/merge_with_mult.spice $dir/out2.spice} message] \
        [string match "*already carries m or mult*" $message]
} -result {1 1 1 1}

# A subcircuit with no .ends must fail
test merge-open {unclosed subcircuit fails} -body {
    set dir [scratch merge-open]
    catch {merge tests/cases/merge_open.spice $dir/out.spice} message
    string match "*ends inside a subcircuit*" $message
} -result 1

# A missing netlist must fail
test merge-noinput {missing input fails} -body {
    set dir [scratch merge-noinput]
    list [catch {merge tests/cases/nothing.spice $dir/out.spice} message] [string match "*cannot read*" $message]
} -result {1 1}

cleanupTests

#!/usr/bin/env tclsh
# Parallel fingers of an extracted netlist, merged
#
# Usage: tclsh tools/merge.tcl IN OUT
# Reads a flat netlist that Magic extracted (signoff extract) and writes OUT with every set of kit
# transistors (nfet_01v8, pfet_01v8 and their lvt forms) that have the same nodes in the same
# order, the same model and the same parameters written as one instance, with m and mult set to
# their count. m repeats the device, so without mismatch the circuit is the same and ngspice
# evaluates each set once. mult is the kit's own multiplier: these four models divide their
# mismatch by sqrt(l*w*mult) and multiply nothing else by it, so each set draws one mismatch for its
# whole area, with the spread of the mean of its fingers' draws; one draw for a single finger would
# be sqrt(count) too wide. A device that differs in any node, in the order of its drain and source
# or in any parameter stays apart, and so does every device of another model, whose use of mult was
# not read. Capacitors, resistors and comments are copied unchanged. A line that is none of these
# fails, and so does a device that already carries m or mult.

proc fail {message} {
    puts stderr "merge.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: merge.tcl IN OUT"
}
lassign $argv input output

if {[catch {open $input} channel]} {
    fail "cannot read $input"
}
set lines [split [read $channel] \n]
close $channel

set out {}
set inside 0
set subcircuits 0
set before 0
set after 0
set number 0
foreach line $lines {
    incr number
    if {[regexp -nocase {^\.subckt\s} $line]} {
        if {$inside} {
            fail "line $number: .subckt inside a subcircuit"
        }
        set inside 1
        incr subcircuits
        set order {}
        set counts [dict create]
        set firsts [dict create]
        lappend out $line
    } elseif {[regexp -nocase {^\.ends} $line]} {
        if {!$inside} {
            fail "line $number: .ends outside a subcircuit"
        }
        foreach key $order {
            set count [dict get $counts $key]
            set first [dict get $firsts $key]
            lappend out [expr {$count > 1 ? "$first m=$count mult=$count" : $first}]
            incr after
        }
        set inside 0
        lappend out $line
    } elseif {[regexp {^[xX](\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s+(.*)$} \
            $line -> name nodes model params]} {
        if {!$inside} {
            fail "line $number: a device outside a subcircuit"
        }
        if {[regexp -nocase {(^|\s)(m|mult)=} $params]} {
            fail "line $number: X$name already carries m or mult"
        }
        set key [list $nodes $model [regexp -all -inline {\S+} $params]]
        if {![dict exists $counts $key]} {
            lappend order $key
            dict set counts $key 0
            dict set firsts $key $line
        }
        dict incr counts $key
        incr before
    } elseif {$line eq "" || [regexp {^\*} $line] || [regexp -nocase {^\.end\s*$} $line]
            || [regexp {^[cCrR]\S*\s} $line] || [regexp {^[xX]\S+\s.*\ssky130_fd_pr__\S+\s} $line]} {
        lappend out $line
    } else {
        fail "line $number is no device, capacitor, resistor or comment: '$line'"
    }
}
if {$inside} {
    fail "$input ends inside a subcircuit"
}
if {$subcircuits == 0 || $before == 0} {
    fail "no subcircuit with transistors in $input"
}

# The first line names where the netlist came from and what was done to it
set note "parallel fingers merged by tools/merge.tcl, $before transistors as $after instances"
if {[regexp {^\*\s*(.*\S)} [lindex $out 0] -> source]} {
    set out [lreplace $out 0 0 "* $source; $note"]
} else {
    set out [linsert $out 0 "* $note"]
}
if {[catch {open $output w} channel]} {
    fail "cannot write $output"
}
puts $channel [join $out \n]
close $channel
puts "merge.tcl: wrote $output, $before transistors as $after instances"

#!/usr/bin/env tclsh
# Core netlist variant
#
# Usage: tclsh tools/variant.tcl IN OUT SUFFIX DEVICE:PARAM=VALUE|DEVICE:PARAM*FACTOR ...
# Copies every subcircuit of IN under its name plus SUFFIX, sets or scales the given instance parameters, and
# writes OUT. An empty SUFFIX keeps the names, for a configuration that lists the variant in their place. The variant carries its own copies of the child cells, so a bench can place it beside
# a drawn core whose extracted netlist has no child cells left.

proc fail {message} {
    puts stderr "variant.tcl: $message"
    exit 1
}

if {[llength $argv] < 4} {
    fail "usage: variant.tcl IN OUT SUFFIX DEVICE:PARAM=VALUE|DEVICE:PARAM*FACTOR ..."
}
lassign $argv input output suffix
set changes [lrange $argv 3 end]
if {![regexp {^\w*$} $suffix]} {
    fail "bad suffix '$suffix'"
}

# Read the netlist and the names of its subcircuits
if {[catch {open $input} channel]} {
    fail "cannot read $input"
}
set lines [split [read $channel] \n]
close $channel
set names {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        lappend names $name
    }
}
if {[llength $names] == 0} {
    fail "no subcircuit in $input"
}

# Parse the requested changes
set wanted {}
foreach change $changes {
    if {![regexp {^(\w+):(\w+)([=*])([0-9.eE+-]+)$} $change -> device param how value]
            || ![string is double -strict $value]} {
        fail "bad change '$change', expected DEVICE:PARAM=VALUE or DEVICE:PARAM*FACTOR"
    }
    dict set wanted [string toupper $device] [string toupper $param] [list $how $value]
}
set done {}

# Rename the cells and set the parameters
set out {}
foreach line $lines {
    if {[regexp -nocase {^(\.subckt\s+)(\S+)(.*)$} $line -> head name rest]} {
        set line "$head$name$suffix$rest"
    } elseif {[regexp {^[xX]} $line]} {
        set fields [split $line " "]
        for {set i 1} {$i < [llength $fields]} {incr i} {
            if {[lindex $fields $i] in $names} {
                lset fields $i "[lindex $fields $i]$suffix"
            }
        }
        set device [string toupper [string range [lindex $fields 0] 1 end]]
        if {[dict exists $wanted $device]} {
            dict for {param change} [dict get $wanted $device] {
                lassign $change how value
                set found 0
                for {set i 1} {$i < [llength $fields]} {incr i} {
                    lassign [split [lindex $fields $i] =] key old
                    if {[string toupper $key] ne $param} {
                        continue
                    }
                    if {$how eq "*"} {
                        if {![string is double -strict $old]} {
                            fail "instance [lindex $fields 0] has $key=$old, which is no number to scale"
                        }
                        set value [expr {$old * $value}]
                    }
                    lset fields $i "$key=$value"
                    set found 1
                }
                if {!$found} {
                    fail "instance [lindex $fields 0] has no parameter $param"
                }
                dict set done $device $param 1
            }
        }
        set line [join $fields " "]
    }
    lappend out $line
}

# Every change must have found its instance
dict for {device params} $wanted {
    dict for {param value} $params {
        if {![dict exists $done $device $param]} {
            fail "no instance $device in $input"
        }
    }
}

set channel [open $output w]
puts $channel "* Written by tools/variant.tcl from $input: [join $changes {, }]"
puts -nonewline $channel [join $out \n]
close $channel
puts "variant.tcl: wrote $output with [llength $names] cells"

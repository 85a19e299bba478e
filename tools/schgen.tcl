#!/usr/bin/env tclsh
# Schematic writer
#
# Usage: tclsh tools/schgen.tcl xschem/src/NAME.tcl [OUTDIR]
# Types out xschem/NAME.sch and xschem/NAME.sym from a block description. Every device is placed
# on a grid and joined to its nets by pin labels, so the description carries the whole netlist.

namespace eval schgen {
    variable block ""
    variable ports {}
    variable items {}
    variable notes {}
    variable source ""
}

# Block description commands

proc block {name ports} {
    set schgen::block $name
    set schgen::ports $ports
}

proc note {text} {
    lappend schgen::notes $text
}

proc fet {name model pins params comment} {
    lassign $pins drain gate source body
    set symbol sky130_fd_pr/${model}.sym
    set attrs [list name=$name model=$model spiceprefix=X]
    foreach {key value} $params {
        lappend attrs $key=$value
    }
    if {![dict exists $params nf]} {
        lappend attrs nf=1
    }
    lappend schgen::items [list fet $name $symbol $attrs \
        [list D $drain G $gate S $source B $body] $comment]
}

proc mim {name pins params comment} {
    lassign $pins top bottom
    set attrs [list name=$name model=cap_mim_m3_1 spiceprefix=X MF=1]
    foreach {key value} $params {
        lappend attrs $key=$value
    }
    lappend schgen::items [list cap $name sky130_fd_pr/cap_mim_m3_1.sym $attrs \
        [list c0 $top c1 $bottom] $comment]
}

proc res {name model pins params comment} {
    lassign $pins plus minus body
    set attrs [list name=$name model=$model spiceprefix=X]
    foreach {key value} $params {
        lappend attrs $key=$value
    }
    lappend attrs mult=1
    lappend schgen::items [list res $name sky130_fd_pr/${model}.sym $attrs \
        [list P $plus M $minus B $body] $comment]
}

proc wire_cap {name pins value comment} {
    lassign $pins plus minus
    lappend schgen::items [list cap $name capa.sym [list name=$name value=$value m=1] \
        [list p $plus m $minus] $comment]
}

proc cell {name symbol pins comment} {
    lappend schgen::items [list cell $name $symbol.sym [list name=$name] $pins $comment]
}

# Pin offsets of the symbols used

proc schgen::offsets {kind symbol} {
    switch -glob -- $symbol {
        sky130_fd_pr/nfet* {return {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        sky130_fd_pr/pfet* {return {D {20 30} G {-20 0} S {20 -30} B {20 0}}}
        sky130_fd_pr/res_* {return {P {0 -30} M {0 30} B {-20 0}}}
        sky130_fd_pr/cap_mim* - capa.sym {
            return [list [expr {$symbol eq "capa.sym" ? "p" : "c0"}] {0 -30} \
                         [expr {$symbol eq "capa.sym" ? "m" : "c1"}] {0 30}]
        }
    }
    return {}
}

# Symbol of a block: pins down the left side in port order

proc schgen::symbol_text {name ports} {
    set height [expr {20 * [llength $ports] + 20}]
    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    append out "L 4 -130 -10 130 -10 {}\nL 4 -130 $height 130 $height {}\n"
    append out "L 4 -130 -10 -130 $height {}\nL 4 130 -10 130 $height {}\n"
    set y 10
    foreach port $ports {
        append out "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$port dir=inout}\n"
        append out "L 7 -150 $y -130 $y {}\n"
        append out "T {$port} -125 [expr {$y - 4}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }
    append out "T {@symname} 0 [expr {$height + 5}] 0 0 0.3 0.3 {}\n"
    append out "T {@name} 0 -30 0 0 0.2 0.2 {}\n"
    return $out
}

proc schgen::cell_offsets {symbol} {
    set ports [schgen::block_ports [file rootname $symbol]]
    set offsets {}
    set y 10
    foreach port $ports {
        lappend offsets $port [list -150 $y]
        incr y 20
    }
    return $offsets
}

# Ports of another block, read from its description
proc schgen::block_ports {name} {
    set path [file join [file dirname $schgen::source] $name.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^block\s+\S+\s+\{([^\}]*)\}} $text -> ports]} {
        error "no block line in $path"
    }
    return $ports
}

proc schgen::quote {attrs} {
    set out {}
    foreach attr $attrs {
        lappend out $attr
    }
    return [join $out "\n"]
}

proc schgen::schematic_text {} {
    variable block
    variable ports
    variable items
    variable notes
    variable source
    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {}\nV {}\nS {}\nE {}\n"

    # title and notes
    append out "T {$block} 0 -200 0 0 0.6 0.6 {}\n"
    append out "T {Written by tools/schgen.tcl from xschem/src/$block.tcl. Edit that file, then run make schematics.} 0 -160 0 0 0.25 0.25 {}\n"
    set y -130
    foreach text $notes {
        append out "T {$text} 0 $y 0 0 0.25 0.25 {}\n"
        incr y 25
    }

    # ports
    set y 0
    foreach port $ports {
        append out "C {iopin.sym} -200 $y 0 0 {name=p_$port lab=$port}\n"
        incr y 40
    }

    # devices in rows of four
    set column 0
    set row 0
    foreach item $items {
        lassign $item kind name symbol attrs pins comment
        if {$kind eq "cell"} {
            set width 700
        } else {
            set width 450
        }
        set x [expr {200 + $column * 450}]
        set y0 [expr {$row * 320}]
        append out "C {$symbol} $x $y0 0 0 {[schgen::quote $attrs]}\n"
        if {$kind eq "cell"} {
            set offsets [schgen::cell_offsets $symbol]
        } else {
            set offsets [schgen::offsets $kind $symbol]
        }
        foreach {pin net} $pins {
            if {![dict exists $offsets $pin]} {
                error "$name: symbol $symbol has no pin $pin"
            }
            if {$net eq ""} {
                error "$name: pin $pin has no net"
            }
            lassign [dict get $offsets $pin] dx dy
            set flip [expr {$dx > 0 ? 1 : 0}]
            append out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y0 + $dy}] 0 $flip {name=l_${name}_$pin lab=$net}\n"
        }
        if {[dict size $offsets] != [llength $pins] / 2} {
            error "$name: [llength $pins] pin entries for [dict size $offsets] pins"
        }
        append out "T {$comment} [expr {$x - 40}] [expr {$y0 + 60}] 0 0 0.2 0.2 {}\n"
        incr column [expr {$kind eq "cell" ? 2 : 1}]
        if {$column >= 4} {
            set column 0
            incr row [expr {$kind eq "cell" ? 2 : 1}]
        }
    }
    return $out
}

proc schgen::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Main

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh tools/schgen.tcl xschem/src/NAME.tcl \[OUTDIR\]"
    exit 2
}
set schgen::source [lindex $argv 0]
set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "xschem"}]
source $schgen::source
if {$schgen::block eq ""} {
    puts stderr "$schgen::source: no block line"
    exit 1
}
schgen::write [file join $outdir $schgen::block.sch] [schgen::schematic_text]
schgen::write [file join $outdir $schgen::block.sym] \
    [schgen::symbol_text $schgen::block $schgen::ports]
puts "schgen: wrote $outdir/$schgen::block.sch and .sym"

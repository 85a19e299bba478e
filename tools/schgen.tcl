#!/usr/bin/env tclsh
# Schematic writer

namespace eval schgen {
    variable block ""
    variable ports {}
    variable items {}
    variable notes {}
    variable source ""
    variable places [dict create]
    variable portPlaces [dict create]
    variable routes {}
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

# Placement commands, in schematic units on the 10-unit snap grid

proc place {name x y {rotation 0} {flip 0}} {
    if {[dict exists $schgen::places $name]} {
        error "$name is placed twice"
    }
    schgen::onGrid "place $name" $x $y
    if {$rotation ni {0 1 2 3} || $flip ni {0 1}} {
        error "place $name: rotation must be 0 to 3 and flip 0 or 1"
    }
    dict set schgen::places $name [list $x $y $rotation $flip]
}

# A matched pair: the second device is the mirror image of the first about the centre line x = 0
proc mirror {name image x y {rotation 0} {flip 0}} {
    place $name $x $y $rotation $flip
    place $image [expr {-$x}] $y [expr {(4 - $rotation) % 4}] [expr {1 - $flip}]
}

proc port {name x y {flip 0}} {
    if {[dict exists $schgen::portPlaces $name]} {
        error "port $name is placed twice"
    }
    schgen::onGrid "port $name" $x $y
    if {$flip ni {0 1}} {
        error "port $name: flip must be 0 or 1"
    }
    dict set schgen::portPlaces $name [list $x $y $flip]
}

proc wire {net args} {
    lappend schgen::routes [list wire $net $args]
}

proc rail {net axis value args} {
    if {$axis ni {x y}} {
        error "rail $net: axis must be x or y"
    }
    schgen::onGrid "rail $net" $value $value
    lappend schgen::routes [list rail $net [list $axis $value {*}$args]]
}

# Symbol geometry: pin offsets and the outline that wires must not cross

proc schgen::offsets {kind symbol} {
    switch -glob -- $symbol {
        sky130_fd_pr/nfet* {return {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        sky130_fd_pr/pfet* {return {D {20 30} G {-20 0} S {20 -30} B {20 0}}}
        sky130_fd_pr/res_* {return {P {0 -30} M {0 30} B {-20 0}}}
        sky130_fd_pr/cap_mim* {return {c0 {0 -30} c1 {0 30}}}
        capa.sym {return {p {0 -30} m {0 30}}}
    }
    if {$kind eq "cell"} {
        return [schgen::cell_offsets $symbol]
    }
    error "no pin offsets for $symbol"
}

proc schgen::outline {kind symbol} {
    switch -- $kind {
        fet {return {-20 -30 20 30}}
        res {return {-20 -30 10 30}}
        cap {return {-10 -30 10 30}}
        cell {
            set count [llength [schgen::block_ports [file rootname $symbol]]]
            return [list -150 -10 130 [expr {20 * $count + 20}]]
        }
    }
}

# Room taken by the symbol's own texts, for the sheet frame
proc schgen::extent {kind} {
    switch -- $kind {
        fet {return {-40 -40 115 30}}
        res {return {-40 -40 110 40}}
        cap {return {-20 -40 110 40}}
    }
}

proc schgen::transform {dx dy rotation flip} {
    if {$flip} {
        set dx [expr {-$dx}]
    }
    switch -- $rotation {
        0 {return [list $dx $dy]}
        1 {return [list [expr {-$dy}] $dx]}
        2 {return [list [expr {-$dx}] [expr {-$dy}]]}
        3 {return [list $dy [expr {-$dx}]]}
    }
}

proc schgen::placedBox {box x y rotation flip} {
    lassign $box x1 y1 x2 y2
    lassign [schgen::transform $x1 $y1 $rotation $flip] ax ay
    lassign [schgen::transform $x2 $y2 $rotation $flip] bx by
    list [expr {$x + min($ax, $bx)}] [expr {$y + min($ay, $by)}] \
         [expr {$x + max($ax, $bx)}] [expr {$y + max($ay, $by)}]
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

proc schgen::onGrid {what x y} {
    if {![string is integer -strict $x] || ![string is integer -strict $y]
            || $x % 10 != 0 || $y % 10 != 0} {
        error "$what: $x $y is not on the 10-unit grid"
    }
}

# Device pins and port pins in place

proc schgen::placePins {} {
    variable items
    variable places
    variable ports
    variable portPlaces
    variable pins [dict create]
    variable boxes {}

    # pins of every device, before any placement
    set names {}
    foreach item $items {
        lassign $item kind name symbol attrs nets
        set offsets [schgen::offsets $kind $symbol]
        foreach {pin net} $nets {
            if {![dict exists $offsets $pin]} {
                error "$name: symbol $symbol has no pin $pin"
            }
            if {$net eq ""} {
                error "$name: pin $pin has no net"
            }
        }
        if {[dict size $offsets] != [llength $nets] / 2} {
            error "$name: [llength $nets] pin entries for [dict size $offsets] pins"
        }
        lappend names $name
    }

    # every device and every port must have a place
    foreach name [dict keys $places] {
        if {$name ni $names} {
            error "place $name: no device $name in the description"
        }
    }
    foreach name [dict keys $portPlaces] {
        if {$name ni $ports} {
            error "port $name: $name is not a port of the block"
        }
    }
    foreach name $names {
        if {![dict exists $places $name]} {
            error "$name is not placed"
        }
    }
    foreach name $ports {
        if {![dict exists $portPlaces $name]} {
            error "port $name is not placed"
        }
    }

    # pin positions and outlines
    foreach item $items {
        lassign $item kind name symbol attrs nets
        lassign [dict get $places $name] x y rotation flip
        set offsets [schgen::offsets $kind $symbol]
        foreach {pin net} $nets {
            lassign [schgen::transform {*}[dict get $offsets $pin] $rotation $flip] dx dy
            dict set pins $name.$pin [list [expr {$x + $dx}] [expr {$y + $dy}] $net $dx $dy]
        }
        lappend boxes [list $name [schgen::placedBox [schgen::outline $kind $symbol] $x $y $rotation $flip]]
    }

    # no two outlines may overlap
    foreach first $boxes {
        lassign $first name box
        lassign $box ax1 ay1 ax2 ay2
        foreach second $boxes {
            lassign $second other otherBox
            if {$other eq $name} {
                break
            }
            lassign $otherBox bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                error "$other and $name overlap"
            }
        }
    }
}

# A point of a wire or label: a pin (M1.D), a port, {x y}, or a pin or port with an offset {M1.D 0 -40}
proc schgen::resolve {what net token} {
    variable pins
    variable ports
    variable portPlaces
    if {[llength $token] == 2} {
        lassign $token x y
        schgen::onGrid $what $x $y
        return [list $x $y]
    }
    if {[llength $token] == 3} {
        lassign $token reference dx dy
        schgen::onGrid $what $dx $dy
        lassign [schgen::resolve $what "" $reference] x y
        return [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    if {[dict exists $pins $token]} {
        lassign [dict get $pins $token] x y pinNet
        if {$net ne "" && $pinNet ne $net} {
            error "$what: $token is on net $pinNet"
        }
        return [list $x $y]
    }
    if {$token in $ports} {
        if {$net ne "" && $token ne $net} {
            error "$what: port $token is not net $net"
        }
        return [lrange [dict get $portPlaces $token] 0 1]
    }
    if {[regexp {^(.+)\.(.+)$} $token -> device pin]} {
        if {[lsearch -exact -index 1 $schgen::items $device] < 0} {
            error "$what: no device $device in the description"
        }
        error "$what: $device has no pin $pin"
    }
    error "$what: $token is neither a pin, a port nor a point"
}

# Straight pieces of every wire and rail
proc schgen::routeSegments {} {
    variable routes
    set segments {}
    foreach route $routes {
        lassign $route type net tokens
        if {$type eq "wire"} {
            set points {}
            set joins {}
            set join --
            foreach token $tokens {
                if {$token in {-- -| |-}} {
                    set join $token
                    continue
                }
                lappend points [schgen::resolve "wire $net" $net $token]
                lappend joins $join
                set join --
            }
            if {[llength $points] < 2 || [lindex $tokens end] in {-- -| |-}} {
                error "wire $net: a wire needs two points and ends on a point"
            }
            set previous [lindex $points 0]
            foreach point [lrange $points 1 end] join [lrange $joins 1 end] {
                lassign $previous x0 y0
                lassign $point x1 y1
                switch -- $join {
                    -- {
                        if {$x0 != $x1 && $y0 != $y1} {
                            error "wire $net: $x0 $y0 and $x1 $y1 are not in line, join them with -| or |-"
                        }
                        lappend segments [list $net $x0 $y0 $x1 $y1]
                    }
                    -| {
                        lappend segments [list $net $x0 $y0 $x1 $y0] [list $net $x1 $y0 $x1 $y1]
                    }
                    |- {
                        lappend segments [list $net $x0 $y0 $x0 $y1] [list $net $x0 $y1 $x1 $y1]
                    }
                }
                set previous $point
            }
        } else {
            set points [lassign $tokens axis value]
            if {[llength $points] < 1} {
                error "rail $net: no points"
            }
            set low {}
            set high {}
            foreach token $points {
                lassign [schgen::resolve "rail $net" $net $token] x y
                if {$axis eq "y"} {
                    lappend segments [list $net $x $y $x $value]
                    set along $x
                } else {
                    lappend segments [list $net $x $y $value $y]
                    set along $y
                }
                if {$low eq "" || $along < $low} {set low $along}
                if {$high eq "" || $along > $high} {set high $along}
            }
            if {$axis eq "y"} {
                lappend segments [list $net $low $value $high $value]
            } else {
                lappend segments [list $net $value $low $value $high]
            }
        }
    }

    # drop pieces of no length and order each pair of ends
    set out {}
    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        lappend out [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
            [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    }
    return $out
}

# Connectivity as xschem sees it: points that meet, and points anywhere on a wire
#
# Nodes are numbered points (pins, ports, labels) followed by the wires. Anything of one net
# that touches anything of another stops the writer, and the pieces of each net are returned.
proc schgen::connect {points segments} {
    variable parent
    set parent {}
    set count [expr {[llength $points] + [llength $segments]}]
    for {set node 0} {$node < $count} {incr node} {
        lappend parent $node
    }

    # wires indexed by the line they run on
    set byColumn [dict create]
    set byRow [dict create]
    set node [llength $points]
    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        if {$x0 == $x1} {
            dict lappend byColumn $x0 $node
        } else {
            dict lappend byRow $y0 $node
        }
        incr node
    }

    # every point and every wire end against the wires through it
    set probes {}
    set node 0
    foreach point $points {
        lassign $point net x y what
        lappend probes [list $node $net $x $y $what]
        incr node
    }
    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        lappend probes [list $node $net $x0 $y0 "a $net wire"] [list $node $net $x1 $y1 "a $net wire"]
        incr node
    }
    set at [dict create]
    foreach probe $probes {
        lassign $probe node net x y what
        set candidates {}
        if {[dict exists $byColumn $x]} {lappend candidates {*}[dict get $byColumn $x]}
        if {[dict exists $byRow $y]} {lappend candidates {*}[dict get $byRow $y]}
        foreach other $candidates {
            if {$other == $node} {
                continue
            }
            lassign [lindex $segments [expr {$other - [llength $points]}]] otherNet x0 y0 x1 y1
            if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} {
                continue
            }
            if {$otherNet ne $net} {
                error "$what ($net) at $x $y touches the $otherNet wire from $x0 $y0 to $x1 $y1"
            }
            schgen::union $node $other
        }
        dict lappend at "$x $y" [list $node $net $what]
    }
    dict for {where group} $at {
        lassign [lindex $group 0] first firstNet firstWhat
        foreach entry [lrange $group 1 end] {
            lassign $entry node net what
            if {$net ne $firstNet} {
                error "$firstWhat ($firstNet) and $what ($net) meet at $where"
            }
            schgen::union $first $node
        }
    }

    # the pieces, each a list of nodes
    set pieces [dict create]
    for {set node 0} {$node < $count} {incr node} {
        dict lappend pieces [schgen::find $node] $node
    }
    return [dict values $pieces]
}

proc schgen::find {node} {
    variable parent
    while {[lindex $parent $node] != $node} {
        set node [lindex $parent $node]
    }
    return $node
}

proc schgen::union {a b} {
    variable parent
    set a [schgen::find $a]
    set b [schgen::find $b]
    if {$a != $b} {
        lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
    }
}

# No wire may run across a device outline
proc schgen::crossings {segments} {
    variable boxes
    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        foreach entry $boxes {
            lassign $entry name box
            lassign $box bx1 by1 bx2 by2
            if {$x0 < $bx2 && $x1 > $bx1 && $y0 < $by2 && $y1 > $by1} {
                error "the $net wire from $x0 $y0 to $x1 $y1 runs across $name"
            }
        }
    }
}

# Wires, labels and the checks on them
#
# A piece of a net that carries no port gets a label, on its longest wire or beside its only pin,
# so that xschem keeps the description's net name.
proc schgen::route {} {
    variable items
    variable pins
    variable ports
    variable portPlaces
    variable drawnLabels {}

    set segments [schgen::routeSegments]
    schgen::crossings $segments
    set points {}
    dict for {where pin} $pins {
        lassign $pin x y net
        lappend points [list $net $x $y $where]
    }
    set pinCount [llength $points]
    foreach name $ports {
        lassign [dict get $portPlaces $name] x y
        lappend points [list $name $x $y "port $name"]
    }

    # name the pieces that have no name yet
    foreach piece [schgen::connect $points $segments] {
        set wires {}
        set first ""
        set hasPort 0
        foreach node $piece {
            if {$node >= [llength $points]} {
                lappend wires [lindex $segments [expr {$node - [llength $points]}]]
            } elseif {$node >= $pinCount} {
                set hasPort 1
            } elseif {$first eq ""} {
                set first $node
            }
        }
        if {$hasPort} {
            continue
        }
        if {[llength $wires] > 0} {
            lappend drawnLabels [schgen::wireLabel $wires]
            continue
        }
        set where [lindex $points $first 3]
        lassign [dict get $pins $where] x y net dx dy
        set device [lindex $items [lsearch -exact -index 1 $items [file rootname $where]]]
        if {[string match *.B $where] && [lindex $device 0] eq "fet" && $dy == 0} {
            # A body label goes past the nf text of the symbol, where it overlaps nothing.
            set end [expr {$x + ($dx > 0 ? 60 : -60)}]
            lappend segments [list $net [expr {min($x, $end)}] $y [expr {max($x, $end)}] $y]
            lappend drawnLabels [list $net $end $y [expr {$dx > 0 ? "right" : "left"}]]
        } elseif {abs($dx) >= abs($dy)} {
            lappend drawnLabels [list $net $x $y [expr {$dx > 0 ? "right" : "left"}]]
        } else {
            set end [expr {$y + ($dy > 0 ? 20 : -20)}]
            lappend segments [list $net $x [expr {min($y, $end)}] $x [expr {max($y, $end)}]]
            lappend drawnLabels [list $net $x $end [expr {$dx < 0 ? "left" : "right"}]]
        }
    }

    # check again with the stubs and labels just added
    foreach entry $drawnLabels {
        lassign $entry net x y
        lappend points [list $net $x $y "the $net label"]
    }
    schgen::crossings $segments
    schgen::connect $points $segments
    return $segments
}

# Label on the middle of a piece's longest wire, where a row counts twice its length
proc schgen::wireLabel {wires} {
    set best {}
    set bestScore -1
    foreach segment $wires {
        lassign $segment net x0 y0 x1 y1
        set score [expr {2 * ($x1 - $x0) + $y1 - $y0}]
        if {$score > $bestScore} {
            set best $segment
            set bestScore $score
        }
    }
    lassign $best net x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 20 * 10}]
    set y [expr {($y0 + $y1) / 20 * 10}]
    return [list $net $x $y above]
}

# Sheet texts

proc schgen::textWidth {text size} {
    expr {[string length $text] * $size * 30}
}

proc schgen::lineHeight {size} {
    expr {round($size * 60)}
}

proc schgen::wrap {text size width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        set trial [string trim "$line $word"]
        if {$line ne "" && [schgen::textWidth $trial $size] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line $trial
        }
    }
    lappend lines $line
    return $lines
}

proc schgen::grow {boxName x1 y1 x2 y2} {
    upvar 1 $boxName box
    if {$box eq ""} {
        set box [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $box a b c d
    set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc schgen::schematic_text {} {
    variable block
    variable ports
    variable items
    variable notes
    variable places
    variable portPlaces
    variable drawnLabels

    schgen::placePins
    set segments [schgen::route]

    # room of the drawing
    set area {}
    foreach item $items {
        lassign $item kind name
        if {$kind eq "cell"} {
            lassign [schgen::outline $kind [lindex $item 2]] x1 y1 x2 y2
            set room [list [expr {$x1 - 10}] [expr {$y1 - 40}] [expr {$x2 + 10}] [expr {$y2 + 30}]]
        } else {
            set room [schgen::extent $kind]
        }
        lassign [schgen::placedBox $room {*}[dict get $places $name]] x1 y1 x2 y2
        schgen::grow area $x1 $y1 $x2 $y2
    }
    foreach segment $segments {
        schgen::grow area {*}[lrange $segment 1 end]
    }
    foreach name $ports {
        lassign [dict get $portPlaces $name] x y flip
        set width [expr {20 + [schgen::textWidth $name 0.33]}]
        schgen::grow area [expr {$flip ? $x - $width : $x}] [expr {$y - 10}] \
            [expr {$flip ? $x : $x + $width}] [expr {$y + 10}]
    }
    foreach entry $drawnLabels {
        lassign $entry net x y side
        set width [expr {10 + [schgen::textWidth $net 0.33]}]
        schgen::grow area [expr {$side eq "left" ? $x - $width : $x}] [expr {$y - 20}] \
            [expr {$side eq "left" ? $x : $x + $width}] [expr {$y + 10}]
    }
    lassign [lmap value $area {expr {round($value / 10.0) * 10}}] left top right bottom
    set width [expr {max($right - $left, 700)}]
    set right [expr {$left + $width}]

    # title and notes above the drawing
    set heading {}
    foreach text $notes {
        lappend heading {*}[schgen::wrap $text 0.25 $width]
    }
    set y [expr {$top - 50 - [llength $heading] * [schgen::lineHeight 0.25]}]
    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append out "T {$block} $left [expr {$y - 90}] 0 0 0.6 0.6 {}\n"
    append out "T {Written by tools/schgen.tcl from xschem/src/$block.tcl. Edit that file, then run make schematics.} $left [expr {$y - 40}] 0 0 0.25 0.25 {}\n"
    if {[llength $heading] > 0} {
        append out "T {[join $heading \n]} $left $y 0 0 0.25 0.25 {}\n"
    }
    set sheetTop [expr {$y - 130}]

    # ports, devices, labels and wires
    foreach name $ports {
        lassign [dict get $portPlaces $name] x y flip
        append out "C {iopin.sym} $x $y 0 $flip {name=p_$name lab=$name}\n"
    }
    foreach item $items {
        lassign $item kind name symbol attrs
        lassign [dict get $places $name] x y rotation flip
        append out "C {$symbol} $x $y $rotation $flip {[schgen::quote $attrs]}\n"
    }
    set count 0
    foreach entry $drawnLabels {
        lassign $entry net x y side
        incr count
        if {$side eq "above"} {
            append out "C {lab_wire.sym} $x $y 0 1 {name=l$count lab=$net}\n"
        } else {
            append out "C {lab_pin.sym} $x $y 0 [expr {$side eq "right"}] {name=l$count lab=$net}\n"
        }
    }
    foreach segment $segments {
        lassign $segment net x0 y0 x1 y1
        append out "N $x0 $y0 $x1 $y1 {}\n"
    }

    # reasons for the sizes below the drawing, in columns that break between devices
    set entries {}
    set total 0
    foreach item $items {
        lassign $item kind name symbol attrs nets comment
        set wrapped [schgen::wrap $comment 0.2 420]
        lappend entries [list $name $wrapped]
        incr total [llength $wrapped]
    }
    set columns [expr {max(1, min($width / 540, ($total + 7) / 8))}]
    set perColumn [expr {($total + $columns - 1) / $columns}]
    set chunks {}
    set chunk {}
    foreach entry $entries {
        lassign $entry name wrapped
        if {[llength $chunk] > 0 && [llength $chunk] + [llength $wrapped] > $perColumn} {
            lappend chunks $chunk
            set chunk {}
        }
        set first 1
        foreach line $wrapped {
            lappend chunk [list [expr {$first ? $name : ""}] $line]
            set first 0
        }
    }
    lappend chunks $chunk
    set y [expr {$bottom + 80}]
    set x $left
    set longest 0
    foreach chunk $chunks {
        append out "T {[join [lmap line $chunk {lindex $line 0}] \n]} $x $y 0 0 0.2 0.2 {}\n"
        append out "T {[join [lmap line $chunk {lindex $line 1}] \n]} [expr {$x + 80}] $y 0 0 0.2 0.2 {}\n"
        set longest [expr {max($longest, [llength $chunk])}]
        incr x 540
    }
    set sheetBottom [expr {$y + $longest * [schgen::lineHeight 0.2] + 40}]

    # frame round the sheet
    # xschem without a display leaves texts out of the extent it exports, so the frame is what
    # brings the title, the notes and the sizes into a picture.
    set x1 [expr {$left - 60}]
    set x2 [expr {max($right, $x - 20) + 60}]
    append out "L 4 $x1 $sheetTop $x2 $sheetTop {}\nL 4 $x1 $sheetBottom $x2 $sheetBottom {}\n"
    append out "L 4 $x1 $sheetTop $x1 $sheetBottom {}\nL 4 $x2 $sheetTop $x2 $sheetBottom {}\n"
    append out "L 4 $x1 [expr {$bottom + 40}] $x2 [expr {$bottom + 40}] {}\n"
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
if {[catch {schgen::schematic_text} schematic]} {
    puts stderr "$schgen::source: $schematic"
    exit 1
}
schgen::write [file join $outdir $schgen::block.sch] $schematic
schgen::write [file join $outdir $schgen::block.sym] \
    [schgen::symbol_text $schgen::block $schgen::ports]
puts "schgen: wrote $outdir/$schgen::block.sch and .sym"

# Genfold core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

# geometry in um
set pitch 1.0
set trackPitch 0.9
set unitGap 0.6
set ringMargin 0.8
set rowWidth 64
set capGap 2.0
set resSegment 18

# read the block descriptions
set fets [dict create]
set mims [dict create]
set resistors [dict create]
set ports {}
set netBlocks [dict create]

proc takeNets {nets} {
    global netBlocks block
    foreach net $nets {
        if {![dict exists $netBlocks $net] || $block ni [dict get $netBlocks $net]} {
            dict lappend netBlocks $net $block
        }
    }
}

proc takeFet {name model nets size args} {
    global fets
    takeNets $nets
    lassign $nets drain gate source bulk
    set size [dict merge {nf 1} $size]
    dict set fets $name [dict create model $model d $drain g $gate s $source b $bulk \
        w [dict get $size W] l [dict get $size L] nf [dict get $size nf]]
}

proc takeMim {name nets size args} {
    global mims
    takeNets $nets
    lassign $nets top bottom
    dict set mims $name [dict create top $top bottom $bottom w [dict get $size W] l [dict get $size L]]
}

# The width of a poly resistor is in its model name, 0p35 for 0.35 um
proc takeRes {name model nets size args} {
    global resistors
    takeNets $nets
    lassign $nets plus minus body
    if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {error "$name: no width in $model"}
    dict set resistors $name [dict create model $model plus $plus minus $minus body $body \
        w $whole.$fraction l [dict get $size L]]
}

proc takeBlock {name pins} {
    global ports
    if {$name eq "genfold_core"} {set ports $pins}
}

proc skip {args} {}

foreach block {genfold_core genfold_ota genfold_cmfb} {
    set reader [interp create -safe]
    $reader alias fet takeFet
    $reader alias mim takeMim
    $reader alias res takeRes
    $reader alias block takeBlock
    $reader alias note skip
    foreach command {cell place mirror port wire rail label} {$reader alias $command skip}
    set file [open [file join $root xschem src $block.tcl]]
    $reader eval [read $file]
    close $file
    interp delete $reader
}

# Both blocks' pins are the core's nets of the same name, so their inner nets must differ
dict for {net blocks} $netBlocks {
    if {$net ni $ports && [llength $blocks] > 1} {error "inner net $net is in [join $blocks { and }]"}
}
puts "read [dict size $fets] transistors, [dict size $resistors] resistors, [dict size $mims] capacitors, [llength $ports] ports"

# drawing helpers, in um
proc snapped {value} {expr {round($value / 0.005) * 0.005}}
proc um {value} {format %.3fum [snapped $value]}

proc setBox {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setBox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    setBox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setBox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# A via2 and via3 stack needs a metal3 pad for minimum area
proc via3Stack {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    setBox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
    via2 $x $y
}

# Read the rectangles of a saved cell, by layer. Magic writes lambda (10 nm) units unless the
# file names a finer scale.
proc readCell {path} {
    set layers [dict create]
    set layer ""
    set scale 0.01
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# make a kit cell once, save it and note its terminals
set cells [dict create]

proc kitCell {device args} {
    global cells
    set key [list $device {*}$args]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set name [magic::gencell_makecell sky130::$device {*}$args]
    load $name
    save $name
    load genfold_core
    set layers [readCell $name.mag]

    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $layers $layer]} continue
        foreach r [dict get $layers $layer] {
            lassign $r x1 y1 x2 y2
            lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        }
    }
    set gates {}
    if {[dict exists $layers polycont]} {
        foreach r [dict get $layers polycont] {
            lassign $r x1 y1 x2 y2
            lappend gates [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        }
    }

    # Wire a resistor's upper heads up like strips and its lower heads down like gates. Stubs
    # start at the middle of a head, because its metal1 pad stops short of the contact's ends.
    if {[dict exists $layers xpolycontact]} {
        foreach r [dict get $layers xpolycontact] {
            lassign $r x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2}]
            if {$middle > 0} {set list strips} else {set list gates}
            lappend $list [list [expr {($x1 + $x2) / 2}] $middle $middle]
        }
    }
    set body {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint nwell properties}} {lappend body {*}$rects}
    }
    set geometry [dict create name $name layers $layers \
        strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates] \
        body [bounds $body]]
    dict set cells $key $geometry
    return $geometry
}

proc fetCell {model w l fingers} {
    kitCell sky130_fd_pr__$model w [format %.3f [snapped $w]] l $l nf $fingers \
        guard 0 topc 0 botc 1
}

proc resCell {model w l segments} {
    kitCell sky130_fd_pr__$model w [format %.3f $w] l [format %.3f [snapped $l]] nx $segments guard 0
}

proc unitCell {unit} {
    if {[dict exists $unit ends]} {
        return [resCell [dict get $unit model] [dict get $unit w] [dict get $unit l] [llength [dict get $unit ends]]]
    }
    fetCell [dict get $unit model] [dict get $unit w] [dict get $unit l] [dict get $unit fingers]
}

# nets of the terminals wired down: a transistor's gate, or each lower head of a resistor
proc lowNets {unit count} {
    if {[dict exists $unit ends]} {return [dict get $unit ends]}
    lrepeat $count [dict get $unit gate]
}

# units of a row: one kit cell each, with the nets of its strips and gate
proc unit {device fingers} {
    global fets
    set fet [dict get $fets $device]
    set nets {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend nets [dict get $fet [expr {$strip % 2 ? "d" : "s"}]]
    }
    dict create device $device model [dict get $fet model] \
        w [expr {double([dict get $fet w]) / [dict get $fet nf]}] l [dict get $fet l] \
        fingers $fingers strips $nets gate [dict get $fet g] bulk [dict get $fet b]
}

proc dummy {device} {
    set dummy [unit $device 1]
    set bulk [dict get $dummy bulk]
    dict set dummy device dummy
    dict set dummy strips [list $bulk $bulk]
    dict set dummy gate $bulk
    return $dummy
}

proc unitWidth {unit} {
    global unitGap
    set cell [unitCell $unit]
    lassign [dict get $cell body] x1 y1 x2 y2
    expr {$x2 - $x1 + $unitGap}
}

# rows, from the bottom up
set rows {}

proc row {type args} {
    global rows
    set units {}
    foreach item $args {lappend units {*}$item}
    lappend rows [list $type $units]
}

proc single {device} {
    global fets
    list [unit $device [dict get $fets $device nf]]
}

proc each {args} {
    global fets
    set units {}
    foreach device $args {lappend units [unit $device [dict get $fets $device nf]]}
    return $units
}

# Interleave a matched pair ABBA in each row, with a dummy at each end. Every other row swaps A
# and B, so two rows are common-centroid. A unit is two fingers about a shared drain where the
# fingers divide evenly.
proc pairRows {first second args} {
    global fets rows rowWidth
    set options [dict merge {unit 2 rows 0 dummies 1} $args]
    set fingers [dict get $fets $first nf]
    if {$fingers != [dict get $fets $second nf]} {error "$first and $second differ in fingers"}
    set size [dict get $options unit]
    if {$fingers % $size} {set size 1}
    set count [expr {$fingers / $size}]
    set rowCount [dict get $options rows]
    # take the fewest rows that fit the width and keep the pair's centroids together
    if {$rowCount == 0} {
        set width [unitWidth [unit $first $size]]
        set rowCount $count
        for {set trial 1} {$trial <= $count} {incr trial} {
            if {$count % $trial} continue
            set balanced [expr {$trial % 2 == 0 || (2 * $count / $trial) % 4 == 0}]
            if {$balanced && (2 * $count / $trial + 2) * $width <= $rowWidth} {set rowCount $trial; break}
        }
    }
    if {$count % $rowCount} {error "$first: $count units do not divide into $rowCount rows"}
    set perRow [expr {2 * $count / $rowCount}]
    set type [expr {[string match n* [dict get $fets $first model]] ? "nmos" : "pmos"}]

    for {set index 0} {$index < $rowCount} {incr index} {
        set units {}
        if {[dict get $options dummies]} {lappend units [dummy $first]}
        for {set position 0} {$position < $perRow} {incr position} {
            set isFirst [expr {($position % 4 == 0 || $position % 4 == 3) != ($index % 2)}]
            lappend units [unit [expr {$isFirst ? $first : $second}] $size]
        }
        if {[dict get $options dummies]} {lappend units [dummy $first]}
        lappend rows [list $type $units]
    }
}

# a pair of single fingers between dummies
proc pairUnits {first second} {
    list [dummy $first] [unit $first [dict get $::fets $first nf]] \
        [unit $second [dict get $::fets $second nf]] [dummy $first]
}

# Split a matched pair of resistors into equal segments of one kit cell, interleaved ABBA with a
# dummy at each end. Each resistor runs in series through its segments, which turn at alternate
# heads. Every segment adds a head resistance (rcon, near 0.6 kohm), so take the fewest that keep
# a segment within resSegment.
proc resistorPair {first second} {
    global resistors resSegment
    set a [dict get $resistors $first]
    set b [dict get $resistors $second]
    foreach key {model w l body} {
        if {[dict get $a $key] ne [dict get $b $key]} {error "$first and $second differ in $key"}
    }
    set count [expr {2 * int(ceil([dict get $a l] / (2.0 * $resSegment)))}]
    set body [dict get $a body]

    # chain of nets through the segments of each resistor
    set chains [dict create]
    foreach name [list $first $second] {
        set resistor [dict get $resistors $name]
        set chain [list [dict get $resistor plus]]
        for {set index 1} {$index < $count} {incr index} {lappend chain $name.$index}
        dict set chains $name [lappend chain [dict get $resistor minus]]
    }

    # nets of the upper and lower heads, from left to right
    set highs [list $body]
    set lows [list $body]
    set used [dict create $first 0 $second 0]
    for {set position 0} {$position < 2 * $count} {incr position} {
        set name [expr {($position % 4 == 0 || $position % 4 == 3) ? $first : $second}]
        set index [dict get $used $name]
        dict incr used $name
        set near [lindex [dict get $chains $name] $index]
        set far [lindex [dict get $chains $name] $index+1]
        if {$index % 2} {lassign [list $far $near] near far}
        lappend lows $near
        lappend highs $far
    }
    lappend highs $body
    lappend lows $body
    list [dict create device "$first $second" model [dict get $a model] w [dict get $a w] \
        l [expr {double([dict get $a l]) / $count}] strips $highs ends $lows bulk $body]
}

# floor plan
load genfold_core
row nmos [list [unit M11 [expr {[dict get $fets M11 nf] / 2}]]] [pairUnits M12 M13]
row nmos [list [unit M11 [expr {[dict get $fets M11 nf] / 2}]]]
pairRows M9a M10a unit 4
pairRows M9b M10b
pairRows M7 M8
pairRows M1 M2 unit 1 rows 2
pairRows M5 M6
pairRows M3 M4
row pmos [each MS1PP MS1NP MS2PP MS2NP] [pairUnits M14 M15] [each MS3PP MS3NP MS4PP MS4NP]
row resistor [resistorPair R14 R15]
row nmos [each MS1P MS1N MS2P MS2N MS3P MS3N MS4P MS4N]
puts "[llength $rows] rows"

# The input pair's gates, routed apart from every trunk
set inputs [list [dict get $fets M1 g] [dict get $fets M2 g]]

# Terminals: each is a net, a column x and the y where its stub starts, in a bus region.
# Region 2k is below row k (gates), 2k+1 above it (diffusion and ring ties).
set terminals {}
set regionNets [dict create]

proc terminal {region net x y layer} {
    global terminals regionNets
    lappend terminals [list $region $net $x $y $layer]
    if {![dict exists $regionNets $region] || $net ni [dict get $regionNets $region]} {
        dict lappend regionNets $region $net
    }
}

# Tracks of a bus region, one a net from y upwards; returns them and the y above the last
proc trackSet {nets y} {
    global trackPitch
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $trackPitch}]
    }
    return [list $tracks $y]
}

# place the rows
set cursor 0.0
set regionY [dict create]
set rowIndex 0
foreach row $rows {
    lassign $row type units

    set below [expr {2 * $rowIndex}]
    set above [expr {$below + 1}]
    set gateNets {}
    set stripNets {}
    foreach unit $units {
        foreach net [lowNets $unit 1] {if {$net ni $gateNets} {lappend gateNets $net}}
        foreach net [dict get $unit strips] {if {$net ni $stripNets} {lappend stripNets $net}}
    }
    set bulk [dict get [lindex $units 0] bulk]
    if {$bulk ni $stripNets} {lappend stripNets $bulk}

    # In the input pair's rows the bulk track goes between the two inputs' tracks and at the top
    # of the tracks above, so that both inputs have ground beside them. The first such row has
    # the channel for the input escapes below it.
    if {[llength [lmap net $inputs {expr {$net in $gateNets ? $net : [continue]}}]]} {
        set gateNets [linsert [lsearch -all -inline -not -exact $gateNets $bulk] 1 $bulk]
        set stripNets [concat [lsearch -all -inline -not -exact $stripNets $bulk] [list $bulk]]
        if {![info exists channelY]} {
            set channelY [expr {$cursor + 0.3}]
            set cursor [expr {$channelY + 1.5}]
        }
    }

    # tracks below
    lassign [trackSet $gateNets $cursor] tracks cursor
    dict set regionY $below $tracks
    set bodyBottom [expr {$cursor - $trackPitch + 0.9 + $ringMargin}]

    # units, centred on the axis and aligned at the bottom of their bodies
    set width 0.0
    foreach unit $units {set width [expr {$width + [unitWidth $unit]}]}
    set x [expr {-($width - $unitGap) / 2}]
    set bodyTop $bodyBottom
    foreach unit $units {
        set cell [unitCell $unit]
        lassign [dict get $cell body] bx1 by1 bx2 by2
        set originX [expr {$x - $bx1}]
        set originY [expr {$bodyBottom - $by1}]
        setBox $originX $originY $originX $originY
        getcell [dict get $cell name] child 0 0
        set bodyTop [expr {max($bodyTop, $originY + $by2)}]

        if {[llength [dict get $cell strips]] != [llength [dict get $unit strips]]} {
            error "[dict get $cell name] has [llength [dict get $cell strips]] strips"
        }
        foreach strip [dict get $cell strips] net [dict get $unit strips] {
            lassign $strip sx sy1 sy2
            terminal $above $net [expr {$originX + $sx}] [expr {$originY + $sy2}] metal1
        }
        set gates [dict get $cell gates]
        foreach gate $gates net [lowNets $unit [llength $gates]] {
            lassign $gate gx gy1 gy2
            terminal $below $net [expr {$originX + $gx}] [expr {$originY + $gy1}] metal1
        }
        set x [expr {$x + $bx2 - $bx1 + $unitGap}]
    }

    # guard ring, tied to the bulk at both sides
    set ringLeft [expr {-($width - $unitGap) / 2 - $ringMargin}]
    set ringRight [expr {$x - $unitGap + $ringMargin}]
    set ringBottom [expr {$bodyBottom - $ringMargin}]
    set ringTop [expr {$bodyTop + $ringMargin}]
    setBox $ringLeft $ringBottom $ringRight $ringTop
    if {$type eq "pmos"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach side [list $ringLeft $ringRight] {
        setBox [expr {$side - 0.085}] [expr {$ringBottom + 0.6}] [expr {$side + 0.085}] [expr {$ringTop - 0.6}]
        sky130::mcon_draw vert
        terminal $above $bulk $side [expr {$ringTop - 0.6}] metal1
    }

    # tracks above
    set cursor [expr {$ringTop + 0.9}]
    lassign [trackSet $stripNets $cursor] tracks cursor
    dict set regionY $above $tracks
    set cursor [expr {$cursor + 1.2}]
    set devices {}
    foreach unit $units {
        if {[dict get $unit device] ni $devices} {lappend devices [dict get $unit device]}
    }
    puts [format "row %d: %s, %d units, %.1f um wide: %s" $rowIndex $type [llength $units] \
        [expr {$ringRight - $ringLeft}] [join $devices]]
    incr rowIndex
}

# capacitors above the rows, mirrored about the axis: C2P C1P | C1N C2N
set capRegion [expr {2 * $rowIndex}]
set capOrder {C2P C1P C1N C2N}
set capNets {}
foreach name $capOrder {
    foreach key {top bottom} {
        set net [dict get $mims $name $key]
        if {$net ni $capNets} {lappend capNets $net}
    }
}
lassign [trackSet $capNets $cursor] tracks cursor
dict set regionY $capRegion $tracks

set capStubs {}
set capRow {}
foreach name $capOrder {
    set mim [dict get $mims $name]
    set cell [kitCell sky130_fd_pr__cap_mim_m3_1 w [dict get $mim w] l [dict get $mim l]]
    lappend capRow [list $name $cell]
}
set capHeight 0.0
set capWidth 0.0
foreach entry $capRow {
    lassign [bounds [dict get [lindex $entry 1] layers metal3]] x1 y1 x2 y2
    set capHeight [expr {max($capHeight, $y2 - $y1)}]
    set capWidth [expr {max($capWidth, $x2 - $x1)}]
}
set capCentreY [expr {$cursor - $trackPitch + 2.5 + $capHeight / 2}]
set half [expr {[llength $capRow] / 2}]
set index 0
foreach entry $capRow {
    lassign $entry name cell
    set layers [dict get $cell layers]
    lassign [bounds [dict get $layers metal3]] mx1 my1 mx2 my2
    set mirrored [expr {$index >= $half}]
    set slot [expr {$mirrored ? $index - $half : $half - 1 - $index}]
    set centre [expr {($capGap / 2 + $capWidth / 2 + $slot * ($capWidth + $capGap)) * ($mirrored ? 1 : -1)}]
    set sign [expr {$mirrored ? -1 : 1}]
    set originX [expr {$centre - $sign * ($mx1 + $mx2) / 2}]
    set originY [expr {$capCentreY - ($my1 + $my2) / 2}]
    setBox $originX $originY $originX $originY
    if {$mirrored} {getcell [dict get $cell name] h child 0 0} else {getcell [dict get $cell name] child 0 0}

    # top plate from its middle, bottom plate from its metal4 strip
    lassign [lindex [dict get $layers mimcapcontact] 0] tx1 ty1 tx2 ty2
    lassign [bounds [dict get $layers via3]] vx1 vy1 vx2 vy2
    set mim [dict get $mims $name]
    terminal $capRegion [dict get $mim top] [expr {$originX + $sign * ($tx1 + $tx2) / 2}] [expr {$originY + $ty1}] metal4
    terminal $capRegion [dict get $mim bottom] [expr {$originX + $sign * ($vx1 + $vx2) / 2}] [expr {$originY + $vy1}] metal4
    incr index
}
foreach item $terminals {
    if {[lindex $item 0] == $capRegion} {lappend capStubs [lindex $item 2]}
}

# nets that need a vertical trunk: ports, and nets in more than one region
set netRegions [dict create]
foreach item $terminals {
    lassign $item region net
    if {![dict exists $netRegions $net] || $region ni [dict get $netRegions $net]} {
        dict lappend netRegions $net $region
    }
}
set trunkNets {}
foreach net [dict keys $netRegions] {
    if {$net in $inputs} continue
    if {$net in $ports || [llength [dict get $netRegions $net]] > 1} {lappend trunkNets $net}
}
foreach net $ports {
    if {![dict exists $netRegions $net]} {error "port $net reaches no device"}
}

proc trackYs {net} {
    global netRegions regionY
    lmap region [dict get $netRegions $net] {dict get $regionY $region $net}
}

# Input routes. Each input's gate buses join on metal3 just outside the pair, beside grounded
# metal3, and the input leaves the core on metal1 under a grounded metal2 plane in the channel,
# so that no other signal runs beside or across it.
set gateReach 0.0
foreach item $terminals {
    lassign $item region net x
    if {$net in $inputs} {set gateReach [expr {max($gateReach, abs($x))}]}
}
set riserX [expr {$gateReach + 0.6}]
set joinX [expr {$gateReach + 1.3}]
set shieldX [expr {$gateReach + 2.3}]
set inputSide [dict create [lindex $inputs 0] -1 [lindex $inputs 1] 1]
set zoneBottom [expr {$channelY - 0.6}]
set zoneTop [expr {max([tcl::mathfunc::max {*}[trackYs [lindex $inputs 0]]], \
    [tcl::mathfunc::max {*}[trackYs [lindex $inputs 1]]]) + 0.5}]
set pinY -1.5

proc crossesInputs {net} {
    global ports pinY zoneBottom zoneTop
    set ys [trackYs $net]
    if {$net in $ports} {lappend ys $pinY}
    expr {[tcl::mathfunc::max {*}$ys] > $zoneBottom - 1.0 && [tcl::mathfunc::min {*}$ys] < $zoneTop + 1.0}
}

# Trunk columns, mirrored about the axis. Columns keep clear of the capacitor stubs, whose
# metal3 pads would otherwise touch a trunk passing by.
set columns {}
for {set k 0} {$k < 60} {incr k} {
    set x [expr {($k + 0.5) * $pitch}]
    set clear 1
    foreach stub $capStubs {
        if {abs(abs($stub) - $x) < 1.0} {set clear 0}
    }
    if {$clear} {lappend columns $x}
}

# Trunks that pass the input pair take the columns outside its shields. The columns inside go
# to n1 and n2, which end below it, and to single trunks that keep clear of it.
set pools [dict create inner {} outer {}]
foreach x $columns {dict lappend pools [expr {$x < $shieldX + 1.0 ? "inner" : "outer"}] $x}

proc takeColumn {pool} {
    global pools
    if {![llength [dict get $pools $pool]]} {error "no $pool trunk column left"}
    set x [lindex [dict get $pools $pool] 0]
    dict set pools $pool [lrange [dict get $pools $pool] 1 end]
    return $x
}

# Pairs from the axis out, with the supplies between the outputs and the cascode gates, and PFN
# beside CGP and PFP beside CGN, then single trunks on each side. The ports' trunks run the core's
# whole height, and PH2B beside CMC moved the output common mode by 0.22 V between the phases, so the
# clocks go on the left behind VBP and the CMFB's nodes on the right behind VCM.
set pairs {{n3 n4} {OUTN OUTP} {VDD VSS} {CGP CGN} {PFN PFP} {pfsn pfsp} {rp rn} {rcp rcn} {VBP VCM}}
set innerPairs {{n1 n2}}
set outerLeft {tail PH1 PH1B PH2 PH2B}
set outerRight {CMC VCMB}
set trunkX [dict create]
foreach pool {inner outer} list [list $innerPairs $pairs] {
    foreach pair $list {
        lassign $pair left right
        if {$left ni $trunkNets || $right ni $trunkNets} continue
        if {$pool eq "inner" && ([crossesInputs $left] || [crossesInputs $right])} {
            error "$left and $right pass the input pair"
        }
        set x [takeColumn $pool]
        dict set trunkX $left [expr {-$x}]
        dict set trunkX $right $x
    }
}
set free [dict get $pools outer]
foreach sign {-1 1} nets [list $outerLeft $outerRight] {
    if {[llength $nets] > [llength $free]} {error "no outer trunk column left for $nets"}
    foreach net $nets x [lrange $free 0 [llength $nets]-1] {
        if {$net ni $trunkNets} {error "$net has no trunk to place"}
        dict set trunkX $net [expr {$sign * $x}]
    }
}
dict set pools outer [lrange $free [expr {max([llength $outerLeft], [llength $outerRight])}] end]
set spares [dict create]
foreach net $trunkNets {
    if {[dict exists $trunkX $net]} continue
    set inner [expr {[llength [dict get $pools inner]] || [dict exists $spares inner]}]
    set pool [expr {[crossesInputs $net] || !$inner ? "outer" : "inner"}]
    if {[dict exists $spares $pool]} {
        dict set trunkX $net [dict get $spares $pool]
        dict unset spares $pool
    } else {
        set x [takeColumn $pool]
        dict set trunkX $net [expr {-$x}]
        dict set spares $pool $x
    }
}
puts "[llength $trunkNets] trunks"

# stubs down or up to their tracks
foreach item $terminals {
    lassign $item region net x y layer
    set trackY [dict get $regionY $region $net]
    if {$layer eq "metal1"} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $trackY
        via1 $x $trackY
    } else {
        rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $trackY
        via3Stack $x $trackY
    }
}

# buses
set netSpan [dict create]
dict for {region nets} $regionNets {
    foreach net $nets {
        set xs {}
        foreach item $terminals {
            if {[lindex $item 0] == $region && [lindex $item 1] eq $net} {lappend xs [lindex $item 2]}
        }
        if {[dict exists $trunkX $net]} {lappend xs [dict get $trunkX $net]}
        if {$net in $inputs} {lappend xs [expr {[dict get $inputSide $net] * $joinX}]}
        set y [dict get $regionY $region $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
        if {[dict exists $trunkX $net]} {
            via2 [dict get $trunkX $net] $y
            dict lappend netSpan $net $y
        }
        if {$net in $inputs} {via2 [expr {[dict get $inputSide $net] * $joinX}] $y}
    }
}

# trunks, the ports' down to the pin line
foreach net $trunkNets {
    set ys [dict get $netSpan $net]
    if {$net in $ports} {lappend ys $pinY}
    set x [dict get $trunkX $net]
    rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# inputs out to the core's sides
select top cell
lassign [box values] x1 y1 x2 y2
set edge [snapped [expr {max(-$x1, $x2) * 0.005}]]
set ground [dict get $fets M1 b]
foreach net $inputs {
    set side [dict get $inputSide $net]
    set ys [trackYs $net]
    set low [tcl::mathfunc::min {*}$ys]
    rect metal3 [expr {$side * $joinX - 0.15}] [expr {$low - 0.2}] \
        [expr {$side * $joinX + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal1 [expr {$side * $riserX - 0.115}] [expr {$channelY - 0.15}] [expr {$side * $riserX + 0.115}] $low
    via1 [expr {$side * $riserX}] $low
    rect metal1 [expr {$side * $riserX}] [expr {$channelY - 0.15}] [expr {$side * $edge}] [expr {$channelY + 0.15}]
    rect metal3 [expr {$side * $shieldX - 0.15}] $zoneBottom [expr {$side * $shieldX + 0.15}] $zoneTop
    via2 [expr {$side * $shieldX}] $channelY
}
rect metal2 [expr {-$edge}] $zoneBottom $edge [expr {$channelY + 0.6}]
via2 [dict get $trunkX $ground] $channelY

# port labels in a line at the bottom, the inputs' at the sides
set index 1
foreach net $ports {
    if {$net in $inputs} {
        set side [dict get $inputSide $net]
        setBox [expr {$side * $edge}] [expr {$channelY - 0.15}] [expr {$side * ($edge - 0.3)}] [expr {$channelY + 0.15}]
        label $net c metal1
    } else {
        set x [dict get $trunkX $net]
        setBox [expr {$x - 0.15}] [expr {$pinY - 0.2}] [expr {$x + 0.15}] [expr {$pinY + 0.2}]
        label $net c metal3
    }
    port make $index
    incr index
}

# Label n1 to n4 with the names that a matched extraction gives them (xota_n1), so that they
# keep those names in a layout that does not match.
foreach net {n1 n2 n3 n4} {
    set x [dict get $trunkX $net]
    set y [tcl::mathfunc::min {*}[dict get $netSpan $net]]
    setBox [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    label xota_$net c metal3
}

# save the cells and a GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "genfold_core is %.1f um by %.1f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
writeall force genfold_core {*}[cellname list children genfold_core]
gds write genfold_core.gds
puts "wrote $out/genfold_core.mag and genfold_core.gds"
exit 0

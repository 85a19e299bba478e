# Model parameter fits

source [file join [file dirname [file dirname [file normalize [info script]]]] meas wave.tcl]

namespace eval fit {}

# Values of y(x) at each point of a grid, x strictly rising, the grid inside its range
proc fit::resample {xs ys grid} {
    wave::check $xs $ys
    set previous ""
    foreach x $xs {
        if {$previous ne "" && !($x > $previous)} {
            wave::fail "the abscissa does not rise at $x"
        }
        set previous $x
    }
    set result {}
    foreach point $grid {
        lappend result [wave::at $xs $ys $point]
    }
    return $result
}

# Input needed for each output of a grid, from a DC transfer swept in rising input
proc fit::inverse {vid vod grid} {
    wave::check $vid $vod
    set rising {}
    set inputs {}
    set previous ""
    foreach input $vid output $vod {
        if {$previous ne "" && !($output > $previous)} {
            continue
        }
        lappend inputs $input
        lappend rising $output
        set previous $output
    }
    if {[lindex $rising 0] > [lindex $grid 0] || [lindex $rising end] < [lindex $grid end]} {
        wave::fail [format "the transfer spans %.3f to %.3f V of output, the grid %.3f to %.3f V" \
            [lindex $rising 0] [lindex $rising end] [lindex $grid 0] [lindex $grid end]]
    }
    if {[llength $rising] < 0.9 * [llength $vod]} {
        wave::fail "the output falls at [expr {[llength $vod] - [llength $rising]}] of [llength $vod] points"
    }
    return [resample $rising $inputs $grid]
}

# Step response of magnitude final from zero: slew rate from the 20 % and 70 % crossings
proc fit::slew {t y final} {
    set sign [expr {$final < 0 ? -1.0 : 1.0}]
    set magnitude [expr {abs($final)}]
    if {$magnitude == 0} {
        wave::fail "a step of zero has no slew rate"
    }
    set rising [lmap value $y {expr {$sign * $value}}]
    set low [lindex [wave::cross $t $rising [expr {0.2 * $magnitude}] rise] 0]
    set high [lindex [wave::cross $t $rising [expr {0.7 * $magnitude}] rise] 0]
    if {$low eq "" || $high eq ""} {
        wave::fail "the step does not cross 20 % and 70 % of its final value"
    }
    return [expr {0.5 * $magnitude / ($high - $low)}]
}

# Time constant of the linear settling, from the times at which the error last leaves two bands
# about the final value, so a step that rings gives the time constant of its envelope
proc fit::settling {t y final upper lower} {
    set magnitude [expr {abs($final)}]
    set errors [lmap value $y {expr {abs($final - $value)}}]
    set last {}
    foreach fraction [list $upper $lower] {
        set band [expr {$fraction * $magnitude}]
        set crossings [wave::cross $t $errors $band fall]
        if {[llength $crossings] == 0 || [lindex $errors end] > $band} {
            wave::fail "the step does not settle within $fraction of its final value"
        }
        lappend last [lindex $crossings end]
    }
    lassign $last outer inner
    if {!($inner > $outer)} {
        wave::fail "the step settles within $lower before it settles within $upper"
    }
    return [expr {($inner - $outer) / log($upper / $lower)}]
}

# Slow tail r(t) = c + a exp(-t/tau) on [t0, t1]: tau from a grid, then c and a by least squares
proc fit::tail {t r t0 t1 taus} {
    set points [wave::window $t $r $t0 $t1]
    if {[llength $points] < 8} {
        wave::fail "fewer than 4 points between $t0 and $t1 for the tail"
    }
    set best ""
    foreach tau $taus {
        set xs {}
        set ys {}
        foreach {time value} $points {
            lappend xs [expr {exp(-$time / $tau)}]
            lappend ys $value
        }
        set spread [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        if {$spread < 1e-6} {
            continue
        }
        set a [wave::lsq $xs $ys]
        set c [expr {([::tcl::mathop::+ {*}$ys] - $a * [::tcl::mathop::+ {*}$xs]) / [llength $xs]}]
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + ($y - $c - $a * $x) ** 2}]
        }
        if {$best eq "" || $sum < [lindex $best 0]} {
            set best [list $sum $a $tau $c]
        }
    }
    if {$best eq ""} {
        wave::fail "no time constant of the grid resolves the tail between $t0 and $t1"
    }
    return [lrange $best 1 end]
}

# Time constants spread evenly in log between two bounds
proc fit::logGrid {low high count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low * ($high / $low) ** ($i / double($count - 1))}]
    }
    return $result
}

# Write a parameter file, entries as NAME COUNT VALUE..., and read one back
proc fit::writeParams {path entries} {
    set channel [open $path w]
    foreach {name values} $entries {
        foreach value $values {
            if {![wave::isnumber $value]} {
                close $channel
                wave::fail "parameter $name has no finite value: '$value'"
            }
        }
        puts $channel "$name [llength $values] [join [lmap value $values {format %.9g $value}] { }]"
    }
    close $channel
}

proc fit::readParams {path} {
    if {![file isfile $path]} {
        wave::fail "missing parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set entries [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name count
        if {![string is entier -strict $count] || $count < 1 || [llength $fields] != $count + 2} {
            wave::fail "garbled parameter line '$line' in $path"
        }
        set values [lrange $fields 2 end]
        foreach value $values {
            if {![wave::isnumber $value]} {
                wave::fail "parameter $name in $path has no number: '$value'"
            }
        }
        dict set entries $name $values
    }
    return $entries
}

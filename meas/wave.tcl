# Waveform measurements

namespace eval wave {
    namespace export read load cross at mean maxdev slope hysteresis worst

    # A number as ngspice writes it, with the exponent kept below 300 so that no field turns into Inf
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-2]?[0-9]{1,2})?}
}

# Errors and figures

proc wave::fail {message} {
    return -code error -errorcode {WAVE FAIL} $message
}

proc wave::run {script body} {
    if {[catch {uplevel 1 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "WAVE"} {
            puts stderr "$script: $message"
        } else {
            puts stderr "$script: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

proc wave::env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc wave::envnumber {name} {
    set value [string trim [env $name]]
    if {![isnumber $value]} {
        fail "environment variable $name is not a number: '$value'"
    }
    return $value
}

proc wave::isnumber {text} {
    variable number
    return [regexp "^$number\$" $text]
}

# Print figures only after every one of them has been measured
proc wave::report {figures} {
    foreach {name value} $figures {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "figure $name has no finite value: '$value'"
        }
    }
    foreach {name value} $figures {
        if {[string is entier -strict $value]} {
            puts "$name = $value"
        } else {
            puts "$name = [format %.9g $value]"
        }
    }
}

# Data files

proc wave::read {path} {
    variable number
    if {![file isfile $path]} {
        fail "missing data file $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # Find the header
    set names {}
    set index 0
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {$line ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $names] == 0} {
        fail "empty data file $path"
    }
    foreach name $names {
        if {[isnumber $name]} {
            fail "no header line of column names in $path"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "repeated column name in the header of $path"
    }

    # Read the rows
    set width [llength $names]
    set row "^${number}(?:\[ \t\]+${number})*\$"
    set columns [lrepeat $width {}]
    set count 0
    foreach line [lrange $lines $index end] {
        incr index
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp $row $line]} {
            fail "non-numeric field on line $index of $path"
        }
        # The line holds only numbers and blanks here, so it is a valid list
        if {[llength $line] != $width} {
            fail "line $index of $path has [llength $line] fields, the header names $width"
        }
        set position 0
        foreach field $line {
            lset columns $position end+1 $field
            incr position
        }
        incr count
    }
    if {$count == 0} {
        fail "no data rows in $path"
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# Read a file and return the named columns in order; "@scale" names the first column
proc wave::load {path names} {
    set data [read $path]
    set result {}
    foreach name $names {
        if {$name eq "@scale"} {
            lappend result [lindex [dict values $data] 0]
        } elseif {[dict exists $data $name]} {
            lappend result [dict get $data $name]
        } else {
            fail "no column $name in $path"
        }
    }
    return $result
}

# Figures from a simulation log

# Return the value of each named figure from lines "name = number ..."; every name must appear exactly once
proc wave::logfigures {path names} {
    variable number
    if {![file isfile $path]} {
        fail "missing log $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    foreach line $lines {
        set equals [string first = $line]
        if {$equals < 0} {
            continue
        }
        set name [string trim [string range $line 0 [expr {$equals - 1}]]]
        if {$name ni $names} {
            continue
        }
        dict lappend found $name [string range $line [expr {$equals + 1}] end]
    }

    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "figure $name is not in $path"
        }
        set texts [dict get $found $name]
        if {[llength $texts] != 1} {
            fail "figure $name appears [llength $texts] times in $path"
        }
        set text [lindex $texts 0]
        if {![regexp "^\[ \t\]*($number)(?:\[ \t\]|\$)" $text -> value]} {
            fail "figure $name in $path has no number: '[string trim $text]'"
        }
        lappend values $value
    }
    return $values
}

# Waveform arithmetic

proc wave::check {x y} {
    if {[llength $x] != [llength $y]} {
        fail "scale and values differ in length ([llength $x] and [llength $y])"
    }
    if {[llength $x] == 0} {
        fail "no samples"
    }
}

proc wave::rising {x} {
    set previous {}
    foreach value $x {
        if {$previous ne "" && $value <= $previous} {
            return 0
        }
        set previous $value
    }
    return 1
}

proc wave::cross {t y level dir} {
    check $t $y
    if {$dir ni {rise fall both}} {
        fail "crossing direction must be rise, fall or both, not '$dir'"
    }
    set times {}
    set tPrevious [lindex $t 0]
    set yPrevious [lindex $y 0]
    foreach tNow [lrange $t 1 end] yNow [lrange $y 1 end] {
        set wasAbove [expr {$yPrevious >= $level}]
        set isAbove [expr {$yNow >= $level}]
        if {$wasAbove != $isAbove && ($dir eq "both" || ($dir eq "rise") == $isAbove)} {
            lappend times [expr {$tPrevious + ($level - $yPrevious) / double($yNow - $yPrevious) \
                * ($tNow - $tPrevious)}]
        }
        set tPrevious $tNow
        set yPrevious $yNow
    }
    return $times
}

# Index of the last sample at or before t0 in an ascending scale, clamped to the first segment
proc wave::locate {t t0} {
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $t0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::at {t y t0} {
    check $t $y
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$t0 < $first || $t0 > $last} {
        fail "point $t0 is outside the data ($first to $last)"
    }
    if {[llength $t] == 1} {
        return [lindex $y 0]
    }
    set index [locate $t $t0]
    set tLow [lindex $t $index]
    set tHigh [lindex $t $index+1]
    set yLow [lindex $y $index]
    set yHigh [lindex $y $index+1]
    if {$tHigh == $tLow} {
        return $yHigh
    }
    return [expr {$yLow + ($yHigh - $yLow) * ($t0 - $tLow) / double($tHigh - $tLow)}]
}

# Samples of y on [t0, t1] with both ends interpolated, as a flat list of t y
proc wave::window {t y t0 t1} {
    set points [list $t0 [at $t $y $t0]]
    set index [expr {[locate $t $t0] + 1}]
    set count [llength $t]
    while {$index < $count && [lindex $t $index] < $t1} {
        if {[lindex $t $index] > $t0} {
            lappend points [lindex $t $index] [lindex $y $index]
        }
        incr index
    }
    lappend points $t1 [at $t $y $t1]
    return $points
}

proc wave::mean {t y t0 t1} {
    if {!($t1 > $t0)} {
        fail "empty averaging interval $t0 to $t1"
    }
    set sum 0.0
    set tPrevious {}
    foreach {tNow yNow} [window $t $y $t0 $t1] {
        if {$tPrevious ne ""} {
            set sum [expr {$sum + 0.5 * ($yNow + $yPrevious) * ($tNow - $tPrevious)}]
        }
        set tPrevious $tNow
        set yPrevious $yNow
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc wave::maxdev {t y ref t0 t1} {
    if {$t1 < $t0} {
        fail "empty interval $t0 to $t1"
    }
    set largest 0.0
    foreach {tNow yNow} [window $t $y $t0 $t1] {
        set largest [expr {max($largest, abs($yNow - $ref))}]
    }
    return $largest
}

proc wave::lsq {xs ys} {
    set count [llength $xs]
    if {$count < 3} {
        fail "a slope needs at least 3 points, there are $count"
    }
    set xMean [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set yMean [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
    }
    if {$sxx == 0} {
        fail "a slope needs points at different x"
    }
    return [expr {$sxy / $sxx}]
}

proc wave::slope {x y x0 halfwidth} {
    check $x $y
    set xs {}
    set ys {}
    foreach xNow $x yNow $y {
        if {abs($xNow - $x0) <= $halfwidth} {
            lappend xs $xNow
            lappend ys $yNow
        }
    }
    return [lsq $xs $ys]
}

# Largest |yu - yd| at equal x over the common range, each sweep interpolated at the other's points
proc wave::hysteresis {xu yu xd yd} {
    check $xu $yu
    check $xd $yd
    if {[llength $xu] < 2 || ![rising $xu]} {
        fail "the up sweep's x does not rise"
    }
    if {[llength $xd] < 2 || ![rising [lreverse $xd]]} {
        fail "the down sweep's x does not fall"
    }
    set xa [lreverse $xd]
    set ya [lreverse $yd]
    set low [expr {max([lindex $xu 0], [lindex $xa 0])}]
    set high [expr {min([lindex $xu end], [lindex $xa end])}]
    if {!($high > $low)} {
        fail "the up and down sweeps share no x range"
    }
    set largest 0.0
    foreach x $xu y $yu {
        if {$x >= $low && $x <= $high} {
            set largest [expr {max($largest, abs($y - [at $xa $ya $x]))}]
        }
    }
    foreach x $xa y $ya {
        if {$x >= $low && $x <= $high} {
            set largest [expr {max($largest, abs([at $xu $yu $x] - $y))}]
        }
    }
    return $largest
}

proc wave::worst {kind values} {
    if {[llength $values] == 0} {
        fail "no values to take the worst of"
    }
    switch -- $kind {
        min {return [::tcl::mathfunc::min {*}$values]}
        max {return [::tcl::mathfunc::max {*}$values]}
        default {fail "worst must be min or max, not '$kind'"}
    }
}

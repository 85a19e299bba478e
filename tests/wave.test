# Waveform library

package require tcltest
namespace import ::tcltest::*
source [file join $::root meas wave.tcl]

set cases [file join $::root tests cases]

proc sequence {first step count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + $step * $index}]
    }
    return $values
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

# Reading data files

test wave-read-1 {columns by header name} -body {
    set data [wave::read [file join $cases small.dat]]
    list [dict keys $data] [dict get $data v(b)] [lindex [dict get $data idd] 2]
} -result {{time src_p v(b) idd} {0.00000000e+00 2.50000000e-01 7.50000000e-01} -3.00000000e-04}

test wave-read-2 {requested columns in order, scale by position} -body {
    lassign [wave::load [file join $cases small.dat] {idd @scale}] idd scale
    list [lindex $idd 1] [lindex $scale 1]
} -result {1.25000000e-04 1.00000000e-09}

test wave-read-3 {missing column} -body {
    failure {wave::load [file join $cases small.dat] {time ph2e}}
} -match glob -result {error: no column ph2e in *small.dat}

test wave-read-4 {missing file} -body {
    failure {wave::read [file join $cases absent.dat]}
} -match glob -result {error: missing data file *}

test wave-read-5 {empty file} -body {
    failure {wave::read [file join $cases empty.dat]}
} -match glob -result {error: empty data file *}

test wave-read-6 {header without rows} -body {
    failure {wave::read [file join $cases header_only.dat]}
} -match glob -result {error: no data rows *}

test wave-read-7 {ragged row} -body {
    failure {wave::read [file join $cases ragged.dat]}
} -match glob -result {error: line 3 of *ragged.dat has 2 fields, the header names 3}

test wave-read-8 {letter inside a number} -body {
    failure {wave::read [file join $cases text_field.dat]}
} -match glob -result {error: non-numeric field on line 3 *}

test wave-read-9 {nan field} -body {
    failure {wave::read [file join $cases nan_field.dat]}
} -match glob -result {error: non-numeric field on line 3 *}

test wave-read-10 {numbers where the header belongs} -body {
    failure {wave::read [file join $cases no_header.dat]}
} -match glob -result {error: no header line *}

# Crossings and interpolation

set t {0 1 2 3 4 5}
set y {0 2 4 0 -4 6}

test wave-cross-1 {rising crossings interpolated} -body {
    wave::cross $t $y 1.0 rise
} -result {0.5 4.5}

test wave-cross-2 {falling crossings interpolated} -body {
    wave::cross $t $y 1.0 fall
} -result {2.75}

test wave-cross-3 {both directions in time order} -body {
    wave::cross $t $y 1.0 both
} -result {0.5 2.75 4.5}

test wave-cross-4 {a sample on the level counts once} -body {
    list [wave::cross {0 1 2} {-1 0 1} 0 both] [wave::cross {0 1 2} {1 0 -1} 0 both]
} -result {1.0 1.0}

test wave-cross-5 {bad direction} -body {
    failure {wave::cross $t $y 1.0 up}
} -match glob -result {error: crossing direction *}

test wave-at-1 {interpolation inside and at the ends} -body {
    list [wave::at $t $y 2.25] [wave::at $t $y 0] [wave::at $t $y 5]
} -result {3.0 0.0 6.0}

test wave-at-2 {outside the data} -body {
    list [failure {wave::at $t $y 5.01}] [failure {wave::at $t $y -0.01}]
} -match glob -result {{error: point 5.01 is outside*} {error: point -0.01 is outside*}}

# Averages and deviations

test wave-mean-1 {trapezoids with interpolated ends} -body {
    wave::mean {0 1 2} {0 1 0} 0.5 1.5
} -result 0.75

test wave-mean-2 {asymmetric window} -body {
    # A ramp y = t averages to 1.75 over 0 to 3.5
    within [wave::mean {0 1 2 3 4} {0 1 2 3 4} 0 3.5] 1.75 1e-12
} -result ok

test wave-mean-3 {empty interval} -body {
    failure {wave::mean {0 1 2} {0 1 0} 1.5 1.5}
} -match glob -result {error: empty averaging interval*}

test wave-maxdev-1 {interior peak below the reference} -body {
    wave::maxdev {0 1 2 3 4} {0.9 0.91 0.85 0.92 0.9} 0.9 0.5 3.5
} -result [expr {abs(0.85 - 0.9)}]

test wave-maxdev-2 {peak above the reference, other order} -body {
    wave::maxdev {0 1 2 3 4} {0.9 0.85 0.96 0.87 0.9} 0.9 0.5 3.5
} -result [expr {abs(0.96 - 0.9)}]

test wave-maxdev-3 {ends interpolated, samples outside ignored} -body {
    within [wave::maxdev {0 1 2 3} {2 0 0 2} 0 0.75 2.5] 1.0 1e-12
} -result ok

# Slopes

test wave-slope-1 {least squares over the window} -body {
    # Points 1..4 of y = 3x - 1 with +/-0.1 alternating; point 0 and 5 lie outside
    within [wave::slope {0 1 2 3 4 5} {50 2.1 4.9 8.1 10.9 -50} 2.5 1.5] 2.96 1e-12
} -result ok

test wave-slope-2 {too few points} -body {
    failure {wave::slope {0 1 2 3} {0 1 2 3} 0 1}
} -match glob -result {error: a slope needs at least 3 points, there are 2}

# Hysteresis

# A folded transfer: branches 0.1 apart that jump at x = 0.2 going up and x = -0.2 going down
proc folded {x direction} {
    set lower [expr {max(-0.9, min(0.9, 2.0 * $x - 0.05))}]
    set upper [expr {max(-0.9, min(0.9, 2.0 * $x + 0.05))}]
    if {($direction eq "up" && $x <= 0.2) || ($direction eq "down" && $x < -0.2)} {
        return $lower
    }
    return $upper
}

test wave-hysteresis-1 {folded curve gives the jump} -body {
    set xu [sequence -1.0 0.05 41]
    set xd [lreverse $xu]
    set yu [lmap x $xu {folded $x up}]
    set yd [lmap x $xd {folded $x down}]
    within [wave::hysteresis $xu $yu $xd $yd] 0.1 1e-12
} -result ok

test wave-hysteresis-2 {sweeps on different grids are interpolated} -body {
    # The down sweep is the up line shifted by 0.01 in y
    set xu {0 1 2 3 4}
    set yu {0 1 2 3 4}
    set xd {3.5 2.5 1.5 0.5}
    set yd {3.51 2.51 1.51 0.51}
    within [wave::hysteresis $xu $yu $xd $yd] 0.01 1e-12
} -result ok

test wave-hysteresis-3 {peak only at a point of the down sweep} -body {
    wave::hysteresis {0 2 4} {0 0 0} {4 3 2 1 0} {0 0 0 -0.5 0}
} -result 0.5

test wave-hysteresis-4 {peak only at a point of the up sweep} -body {
    wave::hysteresis {0 1 2 3 4} {0 0.3 0 0 0} {4 2 0} {0 0 0}
} -result 0.3

test wave-hysteresis-5 {up sweep that does not rise} -body {
    failure {wave::hysteresis {0 2 1} {0 0 0} {2 1 0} {0 0 0}}
} -match glob -result {error: the up sweep's x does not rise}

test wave-hysteresis-6 {down sweep that does not fall} -body {
    failure {wave::hysteresis {0 1 2} {0 0 0} {0 1 2} {0 0 0}}
} -match glob -result {error: the down sweep's x does not fall}

test wave-hysteresis-7 {no common range} -body {
    failure {wave::hysteresis {0 1 2} {0 0 0} {5 4 3} {0 0 0}}
} -match glob -result {error: *share no x range}

# Worst of several

test wave-worst-1 {max and min with the worst first} -body {
    list [wave::worst max {3.5 -1 2}] [wave::worst min {-7 1 2}]
} -result {3.5 -7}

test wave-worst-2 {max and min with the worst last} -body {
    list [wave::worst max {-1 2 3.5}] [wave::worst min {1 2 -7}]
} -result {3.5 -7}

test wave-worst-3 {nothing to choose from} -body {
    list [failure {wave::worst max {}}] [failure {wave::worst mean {1 2}}]
} -result {{error: no values to take the worst of} {error: worst must be min or max, not 'mean'}}

cleanupTests

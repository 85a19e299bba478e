# OTA DC sweep figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval dc {
    variable window 0.010
    variable fitPoints 5
}

# Input and differential output of one sweep file
proc dc::sweep {path} {
    set data [wave::read $path]
    if {[dict exists $data vid]} {
        set input [dict get $data vid]
    } else {
        set input [lindex [dict values $data] 0]
    }
    foreach name {outp outn} {
        if {![dict exists $data $name]} {
            wave::fail "no column $name in $path"
        }
    }
    set output [lmap p [dict get $data outp] n [dict get $data outn] {expr {$p - $n}}]
    return [list $input $output]
}

# Input at the single zero crossing of the output, and the slope fitted around it
proc dc::crossing {input output name} {
    variable window
    variable fitPoints

    set crossings [wave::cross $input $output 0.0 both]
    if {[llength $crossings] == 0} {
        wave::fail "the output of $name never crosses 0"
    }
    if {[llength $crossings] > 1} {
        wave::fail "the output of $name crosses 0 [llength $crossings] times"
    }
    set offset [lindex $crossings 0]

    # Grow the fit from the crossing while |vod| stays inside the window
    set index [wave::locate $input $offset]
    set low [expr {$index + 1}]
    while {$low > 0 && abs([lindex $output $low-1]) <= $window} {
        incr low -1
    }
    set high $index
    while {$high < [llength $output] - 1 && abs([lindex $output $high+1]) <= $window} {
        incr high
    }
    set count [expr {$high - $low + 1}]
    if {$count < $fitPoints} {
        wave::fail "only [expr {max($count, 0)}] points of $name lie within 10 mV of the crossing, the fit needs $fitPoints"
    }
    set slope [wave::lsq [lrange $input $low $high] [lrange $output $low $high]]
    if {$slope == 0} {
        wave::fail "the output of $name is flat at the crossing"
    }
    return [list $offset $slope $count]
}

proc dc::main {} {
    set dir [wave::env SIGNOFF_DIR]
    set figures {}
    set offset ""
    foreach rate {5m 1m25} {
        set upName dc_${rate}_up.dat
        set downName dc_${rate}_down.dat
        lassign [sweep [file join $dir $upName]] upInput upOutput
        lassign [sweep [file join $dir $downName]] downInput downOutput
        if {![wave::rising $upInput]} {
            wave::fail "the input of $upName does not rise"
        }
        if {![wave::rising [lreverse $downInput]]} {
            wave::fail "the input of $downName does not fall"
        }

        lassign [crossing $upInput $upOutput $upName] crossing slope count
        set gain [expr {20.0 * log10(abs($slope))}]
        set hysteresis [wave::hysteresis $upInput $upOutput $downInput $downOutput]
        puts [format "rate %s crossing at %.4f mV, gain fitted over %d points, %d and %d sweep points" \
            $rate [expr {$crossing * 1e3}] $count [llength $upInput] [llength $downInput]]

        lappend figures gain_${rate}_db $gain hyst_${rate}_mv [expr {$hysteresis * 1e3}]
        if {$rate eq "5m"} {
            set offset [expr {$crossing * 1e3}]
        }
    }
    lappend figures offset_5m_mv $offset
    wave::report $figures
}

wave::run dc.tcl {
    if {[llength $argv] != 0} {
        wave::fail "dc.tcl takes no arguments"
    }
    dc::main
}

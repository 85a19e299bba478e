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

# Figures of one sweep pair: crossing, gain and hysteresis
proc dc::pair {dir rate case} {
    set upName dc_${rate}_${case}_up.dat
    set downName dc_${rate}_${case}_down.dat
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
    puts [format "rate %s, case %s: crossing at %.4f mV, gain fitted over %d points, %d and %d sweep points" \
        $rate $case [expr {$crossing * 1e3}] $count [llength $upInput] [llength $downInput]]
    return [list $crossing $gain $hysteresis]
}

# Each case's figures, then the worst gain and hysteresis over the cases and the first case's offset
proc dc::main {cases} {
    set dir [wave::env SIGNOFF_DIR]
    set figures {}
    set worst {}
    set offset ""
    foreach rate {5m 1m25} {
        set gains {}
        set hystereses {}
        foreach case $cases {
            lassign [pair $dir $rate $case] crossing gain hysteresis
            set hysteresis [expr {$hysteresis * 1e3}]
            lappend gains $gain
            lappend hystereses $hysteresis
            lappend figures gain_${rate}_${case}_db $gain hyst_${rate}_${case}_mv $hysteresis
            if {$rate eq "5m" && $offset eq ""} {
                set offset [expr {$crossing * 1e3}]
            }
        }
        lappend worst gain_${rate}_db [wave::worst min $gains] hyst_${rate}_mv [wave::worst max $hystereses]
    }
    lappend worst offset_5m_mv $offset
    wave::report [concat $figures $worst]
}

wave::run dc.tcl {
    if {[llength $argv] == 0} {
        wave::fail "usage: dc.tcl CASE ..., the first case giving the offset"
    }
    foreach case $argv {
        if {![regexp {^\w+$} $case]} {
            wave::fail "bad case name '$case'"
        }
    }
    if {[llength [lsort -unique $argv]] != [llength $argv]} {
        wave::fail "a case is named twice in '$argv'"
    }
    dc::main $argv
}

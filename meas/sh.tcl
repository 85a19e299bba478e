# Sample-and-hold transient figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval sh {
    variable fullScale 1.6
    variable commonMode 0.9
}

proc sh::nanoseconds {text what} {
    if {![wave::isnumber $text] || $text < 0} {
        wave::fail "$what must be a time in ns, not '$text'"
    }
    return [expr {$text * 1e-9}]
}

proc sh::percent {volts} {
    variable fullScale
    return [expr {abs($volts) / $fullScale * 100.0}]
}

# Read the waveforms and find the samples

proc sh::load {} {
    variable time
    variable threshold
    variable input
    variable held
    variable output
    variable ph2
    variable common
    variable idd
    variable ph1eFalls

    set dir [wave::env SIGNOFF_DIR]
    set vdd [wave::envnumber SIGNOFF_VDD]
    if {$vdd <= 0} {
        wave::fail "SIGNOFF_VDD must be positive, not $vdd"
    }
    set threshold [expr {$vdd / 2.0}]

    lassign [wave::load [file join $dir sh.dat] \
        {time src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd}] \
        time sourceP sourceN ph1e ph2e ph2 outP outN loadP loadN idd
    if {[llength $time] < 2} {
        wave::fail "sh.dat holds a single time point"
    }
    set previous [lindex $time 0]
    foreach now $time {
        if {$now < $previous} {
            wave::fail "time runs backwards at [expr {$now * 1e6}] us in sh.dat"
        }
        set previous $now
    }

    set input [lmap p $sourceP n $sourceN {expr {$p - $n}}]
    set held [lmap p $loadP n $loadN {expr {$p - $n}}]
    set output [lmap p $outP n $outN {expr {$p - $n}}]
    set common [lmap p $outP n $outN {expr {0.5 * ($p + $n)}}]
    set inputCommon [lmap p $sourceP n $sourceN {expr {0.5 * ($p + $n)}}]

    # Pair every PH1E fall with the first PH2E fall after it
    set ph1eFalls [wave::cross $time $ph1e $threshold fall]
    set ph2eFalls [wave::cross $time $ph2e $threshold fall]
    set ph2Falls [wave::cross $time $ph2 $threshold fall]
    set ph2Rises [wave::cross $time $ph2 $threshold rise]
    set samples {}
    set next 0
    foreach sampled $ph1eFalls following [lrange $ph1eFalls 1 end] {
        while {$next < [llength $ph2eFalls] && [lindex $ph2eFalls $next] <= $sampled} {
            incr next
        }
        set hold [lindex $ph2eFalls $next]

        # Read the load halfway to the PH2 fall: S2 opening kicks the outputs, and the parasitic
        # capacitance of the released plate turns that kick into a change of the load voltage
        set opened ""
        if {$hold ne ""} {
            set opened [firstAfter $ph2Falls $hold]
        }
        if {$opened eq ""} {
            if {$following eq ""} {
                puts [format "last sample at %.4f us has no held value before the end of the data, dropped" \
                    [expr {$sampled * 1e6}]]
                break
            }
            wave::fail [format "no held value for the sample at %.4f us" [expr {$sampled * 1e6}]]
        }
        set nextSample [firstAfter $ph1eFalls $hold]
        if {$nextSample ne "" && $opened > $nextSample} {
            wave::fail [format "no PH2 fall between the PH2E fall at %.4f us and the next PH1E fall" \
                [expr {$hold * 1e6}]]
        }
        set read [expr {0.5 * ($hold + $opened)}]
        set paired [expr {$following eq "" || $hold < $following}]
        dict set sample sampled $sampled
        dict set sample rise [firstAfter $ph2Rises $sampled]
        dict set sample hold $hold
        dict set sample opened $opened
        dict set sample paired $paired
        dict set sample input [wave::at $time $input $sampled]
        dict set sample inputCommon [wave::at $time $inputCommon $sampled]
        dict set sample held [wave::at $time $held $read]
        lappend samples $sample
    }
    return $samples
}

proc sh::firstAfter {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

proc sh::since {samples from} {
    set result {}
    foreach sample $samples {
        if {[dict get $sample sampled] >= $from} {
            lappend result $sample
        }
    }
    return $result
}

proc sh::requirePaired {samples} {
    foreach sample $samples {
        if {![dict get $sample paired]} {
            wave::fail [format "no PH2E fall between the PH1E fall at %.4f us and the next one" \
                [expr {[dict get $sample sampled] * 1e6}]]
        }
    }
}

# Error of a sample against a reference sample, V
proc sh::deviation {sample reference} {
    return [expr {([dict get $sample held] - [dict get $reference held]) \
        - ([dict get $sample input] - [dict get $reference input])}]
}

# PH2-high intervals as pairs of rise and fall times
proc sh::intervals {} {
    variable time
    variable ph2
    variable threshold
    set rises [wave::cross $time $ph2 $threshold rise]
    set falls [wave::cross $time $ph2 $threshold fall]
    set result {}
    set next 0
    foreach rise $rises {
        while {$next < [llength $falls] && [lindex $falls $next] <= $rise} {
            incr next
        }
        if {$next == [llength $falls]} {
            break
        }
        lappend result $rise [lindex $falls $next]
    }
    return $result
}

# Largest output common-mode error over the second half of a PH2-high interval, V
proc sh::commonError {rise fall} {
    variable time
    variable common
    variable commonMode
    return [wave::maxdev $time $common $commonMode [expr {0.5 * ($rise + $fall)}] $fall]
}

# Modes

proc sh::levels {samples} {
    set count [llength $samples]
    if {$count < 3} {
        wave::fail "$count samples after the start time, a staircase needs at least 3"
    }
    requirePaired $samples

    # Find mid-scale
    set mid [lindex $samples 0]
    set inputs {}
    foreach sample $samples {
        lappend inputs [dict get $sample input]
        if {abs([dict get $sample input]) < abs([dict get $mid input])} {
            set mid $sample
        }
    }
    if {abs([dict get $mid input]) > 1e-3} {
        wave::fail [format "no mid-scale level, the smallest input is %.6f V" [dict get $mid input]]
    }
    if {[tcl::mathfunc::max {*}$inputs] < 0.7 || [tcl::mathfunc::min {*}$inputs] > -0.7} {
        wave::fail "the levels do not reach beyond 0.7 V of either sign"
    }

    set errors {}
    set index 0
    foreach sample $samples {
        incr index
        set error [percent [deviation $sample $mid]]
        lappend errors $error
        puts [format "level %d input %.6f V held %.6f V error %.4f %%" $index \
            [dict get $sample input] [dict get $sample held] $error]
    }
    return [list err_max_pct [wave::worst max $errors]]
}

proc sh::steps {samples from} {
    variable time
    variable idd
    variable ph1eFalls
    set count [llength $samples]
    if {$count == 0 || $count % 4 != 0} {
        wave::fail "$count samples after the start time, not whole groups of four"
    }
    requirePaired $samples

    # Errors and offset per group
    set positive {}
    set negative {}
    set offset 0.0
    set group 0
    foreach {low high back mid} $samples {
        incr group
        set inputs [lmap sample [list $low $high $back $mid] {dict get $sample input}]
        lassign $inputs inLow inHigh inBack inMid
        if {!($inLow < -0.7 && $inHigh > 0.7 && $inBack < -0.7 && abs($inMid) < 1e-3)} {
            wave::fail "group $group inputs [lmap value $inputs {format %.4f $value}] V are not -FS, +FS, -FS, mid"
        }
        set errPos [percent [deviation $high $mid]]
        set errNeg [percent [deviation $back $mid]]
        set groupOffset [dict get $mid held]
        lappend positive $errPos
        lappend negative $errNeg
        if {$group == 1 || abs($groupOffset) > abs($offset)} {
            set offset $groupOffset
        }
        puts [format "group %d from %.4f us error positive %.4f %% negative %.4f %% offset %.3f mV" \
            $group [expr {[dict get $low sampled] * 1e6}] $errPos $errNeg [expr {$groupOffset * 1e3}]]
    }

    # Output common mode over every hold after the start time
    set commonErrors {}
    foreach {rise fall} [intervals] {
        if {$rise >= $from} {
            lappend commonErrors [commonError $rise $fall]
        }
    }
    if {[llength $commonErrors] == 0} {
        wave::fail "no complete PH2-high interval after the start time"
    }
    puts "[llength $commonErrors] hold intervals checked for common mode"

    # Supply current over whole periods
    set falls {}
    foreach sampled $ph1eFalls {
        if {$sampled >= $from} {
            lappend falls $sampled
        }
    }
    set first [lindex $falls 0]
    set last [lindex $falls end]
    set current [wave::mean $time $idd $first $last]
    puts [format "supply current averaged from %.4f us to %.4f us" [expr {$first * 1e6}] [expr {$last * 1e6}]]

    return [list \
        err_pos_pct [wave::worst max $positive] \
        err_neg_pct [wave::worst max $negative] \
        offset_mv [expr {$offset * 1e3}] \
        vcm_mv [expr {[wave::worst max $commonErrors] * 1e3}] \
        idd_ma [expr {$current * 1e3}] \
        groups $group]
}

proc sh::start {samples rampEnd} {
    variable fullScale
    set count [llength $samples]
    if {$count < 3} {
        wave::fail "$count samples after the supply ramp, at least 3 are needed"
    }
    set intervals [intervals]

    # Judge every sample against the last one
    set last [lindex $samples end]
    set reference [expr {[dict get $last held] - [dict get $last input]}]
    set oks {}
    set index 0
    foreach sample $samples {
        incr index
        set hold [dict get $sample hold]
        set deviation [expr {[dict get $sample held] - [dict get $sample input] - $reference}]
        set commonText "none"
        set ok [dict get $sample paired]
        set common ""
        foreach {rise fall} $intervals {
            if {$rise <= $hold && $hold <= $fall} {
                set common [commonError $rise $fall]
                break
            }
        }
        if {$common eq ""} {
            set ok 0
        } else {
            set commonText [format "%.1f mV" [expr {$common * 1e3}]]
            if {$common > 0.030} {
                set ok 0
            }
        }
        if {abs($deviation) > 0.001 * $fullScale} {
            set ok 0
        }
        lappend oks $ok
        puts [format "sample %d held at %.4f us error %.4f %% common mode %s %s" $index \
            [expr {$hold * 1e6}] [percent $deviation] $commonText [expr {$ok ? "ok" : "not ok"}]]
    }

    # Find the first sample of the final run of good ones
    set first $count
    while {$first > 0 && [lindex $oks $first-1]} {
        incr first -1
    }
    set run [expr {$count - $first}]
    if {$run < 3} {
        wave::fail "did not settle: only the last $run of $count samples are within 0.1 % and 30 mV"
    }
    set settled [dict get [lindex $samples $first] hold]
    return [list settle_us [expr {($settled - $rampEnd) * 1e6}]]
}

proc sh::main {arguments} {
    lassign $arguments mode fromText rampText
    if {$mode ni {levels steps start} || $fromText eq ""
            || [llength $arguments] > ($mode eq "start" ? 3 : 2)} {
        wave::fail "usage: sh.tcl levels|steps FROM_NS, or sh.tcl start FROM_NS RAMP_END_NS"
    }
    set from [nanoseconds $fromText FROM_NS]
    if {$mode eq "start"} {
        if {$rampText eq ""} {
            wave::fail "start needs RAMP_END_NS"
        }
        set rampEnd [nanoseconds $rampText RAMP_END_NS]
    }

    set samples [load]
    switch -- $mode {
        levels {
            set figures [levels [since $samples $from]]
        }
        steps {
            set figures [steps [since $samples $from] $from]
        }
        start {
            set figures [start [since $samples [expr {max($from, $rampEnd)}]] $rampEnd]
        }
    }
    wave::report $figures
}

# Run only as a script, not when sourced
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wave::run sh.tcl {
        sh::main $::argv
    }
}

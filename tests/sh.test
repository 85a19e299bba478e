# Sample-and-hold transient figures

package require tcltest
namespace import ::tcltest::*

set ns 1e-9

proc pwlEval {points times} {
    set values {}
    set index 0
    set last [expr {[llength $points] / 2 - 1}]
    foreach time $times {
        while {$index < $last && [lindex $points [expr {2 * $index + 2}]] <= $time} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$time <= $t0 || $t1 eq ""} {
            lappend values $v0
        } elseif {$time >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Append an edge of 0.2 ns centred on the given time
proc edge {list center from to} {
    upvar 1 $list points
    lappend points [expr {$center - 0.1e-9}] $from [expr {$center + 0.1e-9}] $to
}

# Write sh.dat for one clock period per sample. Each sample is a dict of input (V, differential),
# held (V, read halfway from the PH2E fall to the PH2 fall) and common (V, output common-mode error over the second half
# of PH2), with optional inputCommon, current (A), noPh2e, noPh2 and partial (data ends after PH1E falls).
# Every value that a wrong edge or window would pick up is a decoy that differs from the right one.
proc shWave {dir samples args} {
    global ns
    array set option {period 200e-9 vdd 1.7 base 0.55e-3 spike 2e-3 tail 20e-9 tailCurrent 3e-3 drop {}}
    array set option $args
    set period $option(period)
    set vdd $option(vdd)
    foreach name {ph1e ph2e ph2 srcDiff srcCommon loadDiff common vod idd} {
        set pwl($name) {}
    }

    set previousInput 0.0
    set previousCommon 0.9
    set previousBase $option(base)
    set index 0
    foreach sample $samples {
        set start [expr {$index * $period}]
        set half [expr {$start + $period / 2}]
        set stop [expr {$start + $period}]
        set input [dict get $sample input]
        set inputCommon [expr {[dict exists $sample inputCommon] ? [dict get $sample inputCommon] : 0.9}]
        set base [expr {[dict exists $sample current] ? [dict get $sample current] : $option(base)}]

        # Input shows a decoy until a quarter period, then the sampled value
        lappend pwl(srcDiff) [expr {$start + 0.1 * $ns}] $previousInput [expr {$start + 0.3 * $ns}] \
            [expr {$input + 0.1}] [expr {$start + $period / 4 - 0.1 * $ns}] [expr {$input + 0.1}] \
            [expr {$start + $period / 4 + 0.1 * $ns}] $input
        lappend pwl(srcCommon) [expr {$start + 0.1 * $ns}] $previousCommon [expr {$start + 0.3 * $ns}] $inputCommon
        set previousInput $input
        set previousCommon $inputCommon

        # Supply current with a 10 ns spike each period
        lappend pwl(idd) [expr {$start + 0.1 * $ns}] $previousBase [expr {$start + 0.3 * $ns}] $base
        edge pwl(idd) [expr {$start + 2 * $ns}] $base [expr {$base + $option(spike)}]
        edge pwl(idd) [expr {$start + 12 * $ns}] [expr {$base + $option(spike)}] $base
        set previousBase $base

        edge pwl(ph1e) [expr {$start + $ns}] 0 $vdd
        edge pwl(ph1e) [expr {$half - $ns}] $vdd 0
        if {[dict exists $sample partial]} {
            set end [expr {$half + 5 * $ns}]
            break
        }

        # PH2E falls 0.5 ns before PH2
        if {![dict exists $sample noPh2]} {
            edge pwl(ph2) [expr {$half + $ns}] 0 $vdd
            edge pwl(ph2) [expr {$stop - 1.5 * $ns}] $vdd 0
        }
        if {![dict exists $sample noPh2e]} {
            edge pwl(ph2e) [expr {$half + $ns}] 0 $vdd
            edge pwl(ph2e) [expr {$stop - 2 * $ns}] $vdd 0
        }

        # Load tracks 5 mV and 1 % off and settles across the PH2E edge. The PH2 edge kicks it by
        # 3 mV and 0.4 % and the reset follows, so a read at either edge or 1 ns after PH2E is off.
        set held [dict get $sample held]
        set tracking [expr {$held * 1.01 + 0.005}]
        set kicked [expr {$held * 1.004 + 0.003}]
        lappend pwl(loadDiff) [expr {$half + $ns}] 0.0 [expr {$half + 1.2 * $ns}] $tracking \
            [expr {$stop - 2.1 * $ns}] $tracking [expr {$stop - 1.9 * $ns}] $held \
            [expr {$stop - 1.6 * $ns}] $held [expr {$stop - 1.4 * $ns}] $kicked \
            [expr {$stop - 1.2 * $ns}] $kicked [expr {$stop - 1.0 * $ns}] 0.0

        # Common mode is 100 mV off in PH1, 60 mV off in the first half of PH2
        set common [dict get $sample common]
        set middle [expr {$start + 0.75 * $period}]
        lappend pwl(common) [expr {$half + $ns}] 0.1 [expr {$half + 1.2 * $ns}] 0.06 \
            [expr {$middle - 2 * $ns}] 0.06 [expr {$middle - $ns}] $common \
            [expr {$stop - 0.8 * $ns}] $common [expr {$stop - 0.6 * $ns}] 0.1
        lappend pwl(vod) [expr {$half + $ns}] 0.0 [expr {$half + 1.2 * $ns}] $held \
            [expr {$stop - 0.8 * $ns}] $held [expr {$stop - 0.6 * $ns}] 0.0

        incr index
        set end [expr {$index * $period + $option(tail)}]
    }

    # Current rises after the last period so that an average past it shows
    set tailStart [expr {$end - $option(tail)}]
    lappend pwl(idd) [expr {$tailStart + 0.1 * $ns}] $previousBase [expr {$tailStart + 0.3 * $ns}] $option(tailCurrent)

    # Sample every breakpoint and a 10 ns grid
    set times {}
    for {set time 0.0} {$time < $end} {set time [expr {$time + 10 * $ns}]} {
        lappend times $time
    }
    lappend times $end
    foreach name [array names pwl] {
        foreach {time value} $pwl($name) {
            if {$time >= 0 && $time <= $end} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {round($time * 1e14) / 1e14}}]]
    foreach name [array names pwl] {
        if {[llength $pwl($name)] == 0} {
            set pwl($name) {0 0.0}
        }
        set wave($name) [pwlEval $pwl($name) $times]
    }

    set columns(time) $times
    set columns(src_p) [lmap c $wave(srcCommon) d $wave(srcDiff) {expr {$c + $d / 2}}]
    set columns(src_n) [lmap c $wave(srcCommon) d $wave(srcDiff) {expr {$c - $d / 2}}]
    set columns(ph1e) $wave(ph1e)
    set columns(ph2e) $wave(ph2e)
    set columns(ph2) $wave(ph2)
    set columns(outp) [lmap c $wave(common) d $wave(vod) {expr {0.9 + $c + $d / 2}}]
    set columns(outn) [lmap c $wave(common) d $wave(vod) {expr {0.9 + $c - $d / 2}}]
    set columns(loadp) [lmap d $wave(loadDiff) {expr {0.9 + $d / 2}}]
    set columns(loadn) [lmap d $wave(loadDiff) {expr {0.9 - $d / 2}}]
    set columns(idd) $wave(idd)
    set names {}
    foreach name {time src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd} {
        if {$name ni $option(drop)} {
            lappend names $name
        }
    }
    writeData [file join $dir sh.dat] $names [lmap name $names {set columns($name)}]
}

proc runSh {dir args} {
    measure sh.tcl [signoffEnv $dir SIGNOFF_VDD 1.7] {*}$args
}

# Two warm-up periods that every mode must skip
set warmup [lrepeat 2 {input 0.3 held 0.2 common 0.08 current 5e-3}]

# Staircase with a pure gain error of 0.05 % and an offset of -0.6 mV
proc staircase {inputs gainError curvature} {
    lmap input $inputs {
        dict create input $input held [expr {$input * (1 - $gainError) + $curvature * $input ** 2 - 0.0006}] common 0.004
    }
}
set rising {-0.8 -0.6 -0.4 -0.2 0.0002 0.2 0.4 0.6 0.8}

# Levels

test sh-levels-1 {gain error of 0.05 % gives 0.025 % at -FS} -body {
    set dir [scratch sh-levels-1]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]]
    set result [runSh $dir levels 400]
    within [figure $result err_max_pct] [expr {0.0005 * 0.8002 / 1.6 * 100}] 5e-6
} -result ok

test sh-levels-2 {curvature, worst level first} -body {
    set dir [scratch sh-levels-2]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0.0004]]
    set result [runSh $dir levels 400]
    within [figure $result err_max_pct] [expr {(0.0005 * 0.8002 + 0.0004 * (0.64 - 0.0002 ** 2)) / 1.6 * 100}] 5e-6
} -result ok

test sh-levels-3 {curvature, worst level last} -body {
    set dir [scratch sh-levels-3]
    shWave $dir [concat $warmup [staircase [lreverse $rising] 0.0005 0.0004]]
    set result [runSh $dir levels 400]
    within [figure $result err_max_pct] [expr {(0.0005 * 0.8002 + 0.0004 * (0.64 - 0.0002 ** 2)) / 1.6 * 100}] 5e-6
} -result ok

test sh-levels-4 {an incomplete last sample is dropped} -body {
    set dir [scratch sh-levels-4]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0] {{input -0.8 partial 1}}]
    set result [runSh $dir levels 400]
    list [within [figure $result err_max_pct] [expr {0.0005 * 0.8002 / 1.6 * 100}] 5e-6] \
        [string match "*dropped*" [dict get $result out]]
} -result {ok 1}

test sh-levels-5 {no mid-scale level} -body {
    set dir [scratch sh-levels-5]
    shWave $dir [concat $warmup [staircase {-0.8 -0.4 0.002 0.4 0.8} 0.0005 0]]
    fails [runSh $dir levels 400] "no mid-scale level"
} -result fails

test sh-levels-6 {missing PH2E fall} -body {
    set dir [scratch sh-levels-6]
    set samples [staircase $rising 0.0005 0]
    lset samples 3 [dict replace [lindex $samples 3] noPh2e 1]
    shWave $dir [concat $warmup $samples]
    fails [runSh $dir levels 400] "no PH2E fall"
} -result fails

test sh-levels-13 {missing PH2 fall} -body {
    set dir [scratch sh-levels-13]
    set samples [staircase $rising 0.0005 0]
    lset samples 4 [dict replace [lindex $samples 4] noPh2 1]
    shWave $dir [concat $warmup $samples]
    fails [runSh $dir levels 400] "no PH2 fall"
} -result fails

test sh-levels-7 {missing column} -body {
    set dir [scratch sh-levels-7]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]] drop ph2e
    fails [runSh $dir levels 400] "no column ph2e"
} -result fails

test sh-levels-8 {no samples after the start time} -body {
    set dir [scratch sh-levels-8]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]]
    fails [runSh $dir levels 5000] "0 samples"
} -result fails

test sh-levels-9 {missing data file} -body {
    fails [runSh [scratch sh-levels-9] levels 400] "missing data file"
} -result fails

test sh-levels-10 {missing SIGNOFF_VDD} -body {
    set dir [scratch sh-levels-10]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]]
    fails [measure sh.tcl [signoffEnv $dir SIGNOFF_VDD ""] levels 400] "SIGNOFF_VDD"
} -result fails

test sh-levels-11 {garbled field in the data} -body {
    set dir [scratch sh-levels-11]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]]
    set path [file join $dir sh.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 200 [string map {e- x-} [lindex $lines 200]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fails [runSh $dir levels 400] "non-numeric field on line 201"
} -result fails

test sh-levels-12 {bad mode and missing start time} -body {
    set dir [scratch sh-levels-12]
    shWave $dir [concat $warmup [staircase $rising 0.0005 0]]
    list [fails [runSh $dir level 400] usage] [fails [runSh $dir levels] usage] \
        [fails [runSh $dir levels 4e2x] FROM_NS]
} -result {fails fails fails}

# Steps

# Groups of -FS, +FS, -FS, mid with their own offsets and errors (V); the first -FS is a decoy
proc group {inputCommon offset positive negative commons} {
    set samples {}
    foreach input {-0.8 0.8 -0.8 0.0002} extra [list 0.004 $positive $negative 0.0] common $commons {
        lappend samples [dict create input $input inputCommon $inputCommon \
            held [expr {$input + $offset + $extra}] common $common]
    }
    return $samples
}
set groups [list \
    [group 0.8 -0.0009 0.00064 0.00016 {0.005 -0.012 0.008 0.003}] \
    [group 0.9 0.0003 0.00032 -0.00024 {-0.017 0.010 0.002 0.004}] \
    [group 1.0 0.0002 -0.00016 -0.00048 {0.011 -0.006 0.001 0.009}]]

proc stepFigures {result} {
    list [within [figure $result err_pos_pct] 0.04 5e-6] \
        [within [figure $result err_neg_pct] 0.03 5e-6] \
        [within [figure $result offset_mv] -0.7 1e-4] \
        [within [figure $result vcm_mv] 17.0 1e-4] \
        [within [figure $result idd_ma] 0.65 1e-6] \
        [figure $result groups]
}

test sh-steps-1 {worst errors and offset in the first group} -body {
    set dir [scratch sh-steps-1]
    shWave $dir [concat $warmup {*}$groups]
    stepFigures [runSh $dir steps 400]
} -result {ok ok ok ok ok 3}

test sh-steps-2 {worst errors and offset in the last group} -body {
    set dir [scratch sh-steps-2]
    shWave $dir [concat $warmup {*}[lreverse $groups]]
    stepFigures [runSh $dir steps 400]
} -result {ok ok ok ok ok 3}

test sh-steps-3 {1.25 MS/s period} -body {
    set dir [scratch sh-steps-3]
    shWave $dir [concat $warmup {*}$groups] period 800e-9
    set result [runSh $dir steps 1600]
    # The 10 ns spike of 2 mA adds 0.025 mA over 800 ns
    list [within [figure $result err_pos_pct] 0.04 5e-6] [within [figure $result idd_ma] 0.575 1e-6]
} -result {ok ok}

test sh-steps-4 {+FS where -FS belongs} -body {
    set dir [scratch sh-steps-4]
    set samples [concat {*}$groups]
    set first [lindex $samples 4]
    lset samples 4 [lindex $samples 5]
    lset samples 5 $first
    shWave $dir [concat $warmup $samples]
    fails [runSh $dir steps 400] "group 2 inputs"
} -result fails

test sh-steps-5 {samples not in whole groups} -body {
    set dir [scratch sh-steps-5]
    shWave $dir [concat $warmup {*}$groups [lrange [lindex $groups 0] 0 0]]
    fails [runSh $dir steps 400] "13 samples"
} -result fails

test sh-steps-6 {missing supply current} -body {
    set dir [scratch sh-steps-6]
    shWave $dir [concat $warmup {*}$groups] drop idd
    fails [runSh $dir steps 400] "no column idd"
} -result fails

# Start-up

# Samples after a 1 us ramp: error against the last sample (V) and common-mode error (V) for each
proc startup {entries} {
    set samples [lrepeat 5 {input 0.0 held 0.3 common 0.2}]
    set sign 1
    foreach {error common} $entries {
        set input [expr {0.4 * $sign}]
        lappend samples [dict create input $input held [expr {$input - 0.0007 + $error}] common $common]
        set sign [expr {-$sign}]
    }
    return $samples
}

test sh-start-1 {settles at the first sample after the last common-mode miss} -body {
    set dir [scratch sh-start-1]
    shWave $dir [startup {0.040 0.100 0.005 0.040 0.0010 0.025 0.0012 0.035 0.0015 0.020
        -0.0015 0.010 0.0005 0.005 0.0003 0.003 -0.0002 0.002 0.0 0.001}]
    # Period 9 holds at 9 * 200 + 198 ns
    within [figure [runSh $dir start 0 1000] settle_us] 0.998 1e-9
} -result ok

test sh-start-2 {settles after the last error of more than 0.1 %} -body {
    set dir [scratch sh-start-2]
    shWave $dir [startup {0.040 0.100 0.005 0.040 0.0010 0.025 0.0012 0.020 0.0015 0.020
        -0.0017 0.010 0.0005 0.005 0.0003 0.003 -0.0002 0.002 0.0 0.001}]
    within [figure [runSh $dir start 0 1000] settle_us] 1.398 1e-9
} -result ok

test sh-start-3 {only the last two samples are good} -body {
    set dir [scratch sh-start-3]
    shWave $dir [startup {0.040 0.100 0.005 0.040 0.0010 0.025 0.0012 0.020 0.0015 0.020
        -0.0005 0.010 0.0005 0.005 0.002 0.003 -0.0002 0.002 0.0 0.001}]
    fails [runSh $dir start 0 1000] "did not settle"
} -result fails

test sh-start-4 {ramp end not given} -body {
    set dir [scratch sh-start-4]
    shWave $dir [startup {0.0 0.001 0.0 0.001 0.0 0.001}]
    fails [runSh $dir start 0] "RAMP_END_NS"
} -result fails

cleanupTests

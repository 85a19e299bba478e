# Split of the end-of-hold error

package require tcltest
namespace import ::tcltest::*

set ns 1e-9
set beta 0.878
set coupling 0.0093
set offset 0.0002
set gain 5000.0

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

# Held error of the fitted model, V
proc modelError {vid fold} {
    global beta coupling offset
    expr {$offset - $vid / $beta + $coupling * $fold}
}

# Write NAME.dat and NODES.dat with one period a sample. Each sample is a dict of input, common, vid,
# fold, pfStart and pf (V); slope gives Vid its pf part while pf settles, ramp the time it takes.
proc writeRun {dir name nodes samples period {ramp 0.5} {slope 0.0}} {
    global ns
    foreach signal {ph1e ph2e ph2 srcDiff srcCommon held vout vid fold pf} {
        set pwl($signal) {}
    }
    set index 0
    foreach sample $samples {
        set start [expr {$index * $period}]
        set half [expr {$start + $period / 2}]
        set stop [expr {$start + $period}]
        set rise [expr {$half + $ns}]
        set settled [expr {$rise + $ramp * $period / 2}]
        dict with sample {}
        set error [modelError $vid $fold]
        set vidStart [expr {$vid + $slope * ($pfStart - $pf)}]
        lappend pwl(ph1e) [expr {$start + 0.9 * $ns}] 0 [expr {$start + 1.1 * $ns}] 1.8 \
            [expr {$half - 1.1 * $ns}] 1.8 [expr {$half - 0.9 * $ns}] 0
        lappend pwl(ph2) [expr {$rise - 0.1 * $ns}] 0 [expr {$rise + 0.1 * $ns}] 1.8 \
            [expr {$stop - 1.6 * $ns}] 1.8 [expr {$stop - 1.4 * $ns}] 0
        lappend pwl(ph2e) [expr {$rise - 0.1 * $ns}] 0 [expr {$rise + 0.1 * $ns}] 1.8 \
            [expr {$stop - 2.1 * $ns}] 1.8 [expr {$stop - 1.9 * $ns}] 0
        lappend pwl(srcDiff) [expr {$start + 0.1 * $ns}] $input [expr {$stop - 0.1 * $ns}] $input
        lappend pwl(srcCommon) [expr {$start + 0.1 * $ns}] $common [expr {$stop - 0.1 * $ns}] $common
        foreach signal {held vout fold} value [list [expr {$input + $error}] [expr {$input + $error}] $fold] {
            lappend pwl($signal) [expr {$half - 0.1 * $ns}] 0.0 [expr {$half + 0.1 * $ns}] $value \
                [expr {$stop - 0.6 * $ns}] $value [expr {$stop - 0.4 * $ns}] 0.0
        }

        # Let pf and Vid settle from the hold start
        lappend pwl(vid) [expr {$half - 0.1 * $ns}] 0.0 [expr {$half + 0.1 * $ns}] $vidStart $rise $vidStart \
            $settled $vid [expr {$stop - 0.6 * $ns}] $vid [expr {$stop - 0.4 * $ns}] 0.0
        lappend pwl(pf) [expr {$start + 0.1 * $ns}] $pfStart $rise $pfStart $settled $pf [expr {$stop - 0.1 * $ns}] $pf
        incr index
    }
    set end [expr {$index * $period + 20 * $ns}]

    # Sample every breakpoint and a 10 ns grid
    set times {}
    for {set time 0.0} {$time < $end} {set time [expr {$time + 10 * $ns}]} {
        lappend times $time
    }
    foreach signal [array names pwl] {
        foreach {time value} $pwl($signal) {
            lappend times $time
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {round($time * 1e14) / 1e14}}]]
    foreach signal [array names pwl] {
        set wave($signal) [pwlEval $pwl($signal) $times]
    }
    writeData [file join $dir $name.dat] {time src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd} [list $times \
        [lmap c $wave(srcCommon) d $wave(srcDiff) {expr {$c + $d / 2}}] \
        [lmap c $wave(srcCommon) d $wave(srcDiff) {expr {$c - $d / 2}}] \
        $wave(ph1e) $wave(ph2e) $wave(ph2) \
        [lmap d $wave(vout) {expr {0.9 + $d / 2}}] [lmap d $wave(vout) {expr {0.9 - $d / 2}}] \
        [lmap d $wave(held) {expr {0.9 + $d / 2}}] [lmap d $wave(held) {expr {0.9 - $d / 2}}] \
        [lrepeat [llength $times] 3e-4]]
    writeData [file join $dir $nodes.dat] {time topp topn n3 n4 pfp pfn} [list $times \
        [lmap d $wave(vid) {expr {0.8 - $d / 2}}] [lmap d $wave(vid) {expr {0.8 + $d / 2}}] \
        [lmap d $wave(fold) {expr {1.3 + $d / 2}}] [lmap d $wave(fold) {expr {1.3 - $d / 2}}] \
        [lmap d $wave(pf) {expr {1.0 + $d / 2}}] [lmap d $wave(pf) {expr {1.0 - $d / 2}}]]
}

proc sample {input common vid fold pfStart pf} {
    dict create input $input common $common vid $vid fold $fold pfStart $pfStart pf $pf
}

# Groups of -FS, +FS, -FS, mid (Vid and fold in mV); +FS is the worst step of each group
proc group {common vidHigh foldHigh} {
    list [sample -0.8 $common -0.9e-3 0.040 -0.08 0.005] \
        [sample 0.8 $common $vidHigh $foldHigh -0.060 -0.010] \
        [sample -0.8 $common -0.7e-3 0.030 0.07 0.012] \
        [sample 0.0 $common -0.02e-3 0.025 -0.01 0.004]
}

# Long holds: -FS, +FS, -FS, mid, +FS/8 and -FS/8, with pf ending at 20 mV for +FS and 0 for mid
proc holds {} {
    global gain
    set small [expr {0.1 / $gain}]
    list [sample -0.8 1.0 -0.7e-3 0.03 0.0 -0.02] [sample 0.8 1.0 0.75e-3 -0.01 -0.08 0.02] \
        [sample -0.8 1.0 -0.7e-3 0.03 0.08 -0.02] [sample 0.0 1.0 0.0 0.02 -0.03 0.0] \
        [sample 0.1 1.0 $small 0.01 0.05 0.002] [sample -0.1 1.0 -$small 0.0 -0.05 -0.002]
}

# Steps with the worst at 0.9 V, and at 1.0 V, where the long holds are, in the first group
proc steps {dir order} {
    set warmup [lrepeat 2 [sample 0.0 0.9 0.0 0.0 0.0 0.0]]
    set groups [list [group 1.0 0.95e-3 -0.011] [group 0.9 1.5e-3 -0.02] [group 1.0 0.85e-3 -0.009]]
    if {$order eq "reversed"} {
        set groups [lreverse $groups]
    }
    writeRun $dir sh sh_split [concat $warmup {*}$groups] 200e-9
    writeRun $dir hold hold_split [concat [lrepeat 2 [sample 0.0 1.0 0.0 0.0 0.0 0.0]] [holds]] 2e-6 0.5 -0.01
}

proc runSplit {dir args} {
    measure ../checks/split.tcl [signoffEnv $dir] {*}$args
}

# Expected terms of the worst step at 1.0 V, % of 1.6 V
# The +FS sample starts its hold at -60 mV of pf, ends 30 mV below the +FS hold's 20 mV, so 0.375 of the
# way; memory is 0.375 of -60 mV less the mid-scale sample's 4 mV, both through the pf slope of -0.01.
proc expected {} {
    global beta coupling gain
    set small [expr {0.1 / $gain}]
    set heldGain [expr {(0.2 + [modelError $small 0.01] - [modelError -$small 0.0]) / (2 * $small)}]
    set error [expr {[modelError 0.95e-3 -0.011] - [modelError -0.02e-3 0.025]}]
    set linear [expr {-(0.8 + $error) / $heldGain / $beta}]
    set memory [expr {0.01 * (0.375 * -0.060 - 0.004) / $beta}]
    lmap value [list $error [expr {$coupling * (-0.011 - 0.025)}] $memory $linear] {expr {$value / 1.6 * 100}}
}

proc splitFigures {result} {
    global beta coupling
    lassign [expected] error couplingTerm memory linear
    list [within [figure $result split_beta] $beta 1e-4] [within [figure $result split_c] $coupling 1e-6] \
        [within [figure $result split_err_pct] $error 1e-6] [within [figure $result split_coupling_pct] $couplingTerm 1e-6] \
        [within [figure $result split_memory_pct] $memory 2e-5] [within [figure $result split_linear_pct] $linear 2e-5] \
        [within [figure $result split_residual_mv] 0 1e-4]
}

test split-1 {known beta, c and offset, worst step at 1.0 V in the first group} -body {
    set dir [scratch split-1]
    steps $dir forward
    splitFigures [runSplit $dir 350]
} -result {ok ok ok ok ok ok ok}

test split-2 {the same steps with the groups reversed} -body {
    set dir [scratch split-2]
    steps $dir reversed
    splitFigures [runSplit $dir 350]
} -result {ok ok ok ok ok ok ok}

test split-3 {missing long-hold nodes} -body {
    set dir [scratch split-3]
    steps $dir forward
    file delete [file join $dir hold_split.dat]
    fails [runSplit $dir 350] "missing data file"
} -result fails

test split-4 {garbled node file} -body {
    set dir [scratch split-4]
    steps $dir forward
    file copy -force [file join $::root tests cases split_garbled.dat] [file join $dir sh_split.dat]
    fails [runSplit $dir 350] "non-numeric field on line 3"
} -result fails

test split-5 {missing pf column} -body {
    set dir [scratch split-5]
    steps $dir forward
    file copy -force [file join $::root tests cases split_no_pfn.dat] [file join $dir sh_split.dat]
    fails [runSplit $dir 350] "no column pfn"
} -result fails

test split-6 {one group is too few for the fit} -body {
    set dir [scratch split-6]
    steps $dir forward
    fails [runSplit $dir 1950] "4 judged samples"
} -result fails

cleanupTests

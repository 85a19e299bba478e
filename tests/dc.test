# OTA DC sweep figures

package require tcltest
namespace import ::tcltest::*

# Input grid of 0.25 uV over +/-1 mV
proc grid {{step 0.25e-6}} {
    set count [expr {round(2e-3 / $step)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {-1e-3 + $index * $step}]
    }
    return $values
}

proc clamp {value} {
    expr {max(-0.9, min(0.9, $value))}
}

# Output of a sweep with gain G and offset, and folds that each jump by J at input a going up and at
# a - width going down; the branches of a fold run parallel, so the two directions differ by J there.
# Shift moves the down sweep along the input, and bias moves both outputs.
proc transfer {inputs direction gain offset folds {width 4e-6} {shift 0} {bias 0}} {
    set outputs {}
    foreach input $inputs {
        set x [expr {$direction eq "down" ? $input + $shift : $input}]
        set early [expr {$direction eq "down" ? $width : 0}]
        set output [expr {$gain * ($x - $offset) + $bias}]
        foreach {level jump} $folds {
            set edge [expr {$offset + $level / $gain - $early}]
            set output [expr {$output + $jump * (($x > $edge) - ($offset > $edge))}]
        }
        lappend outputs [clamp $output]
    }
    return $outputs
}

proc sweepFile {path inputs outputs args} {
    array set option {names {v-sweep outp outn} scale 1.0}
    array set option $args
    set columns {}
    foreach name $option(names) {
        switch -- $name {
            v-sweep {lappend columns [lmap x $inputs {expr {$x * $option(scale)}}]}
            vid {lappend columns $inputs}
            outp {lappend columns [lmap y $outputs {expr {0.9 + $y / 2}}]}
            outn {lappend columns [lmap y $outputs {expr {0.9 - $y / 2}}]}
        }
    }
    writeData $path $option(names) $columns
}

# 80 dB with folds of 100 mV near the top and 40 mV near the bottom at 5 MS/s;
# 76 dB with the down sweep shifted by 0.5 uV at 1.25 MS/s; one case named mid
set gain5m 1e4
set gain1m25 [expr {10 ** (76 / 20.0)}]
proc sweeps {dir args} {
    global gain5m gain1m25
    array set option [list folds {0.45 0.1 -0.5 0.04} bias 0 offset -0.3512e-3 step 0.25e-6 names {v-sweep outp outn} \
        scale 1.0 skip {} downRising 0 case mid gain5m $gain5m gain1m25 $gain1m25 shift1m25 0.5e-6]
    array set option $args
    set up [grid $option(step)]
    set down [expr {$option(downRising) ? $up : [lreverse $up]}]
    set case $option(case)
    set files [dict create \
        dc_5m_${case}_up.dat [list $up [transfer $up up $option(gain5m) $option(offset) $option(folds) 4e-6 0 $option(bias)]] \
        dc_5m_${case}_down.dat [list $down [transfer $down down $option(gain5m) $option(offset) $option(folds) 4e-6 0 $option(bias)]] \
        dc_1m25_${case}_up.dat [list $up [transfer $up up $option(gain1m25) 0.2e-3 {}]] \
        dc_1m25_${case}_down.dat [list $down [transfer $down down $option(gain1m25) 0.2e-3 {} 4e-6 $option(shift1m25)]]]
    dict for {name sweep} $files {
        if {$name ni $option(skip)} {
            sweepFile [file join $dir $name] {*}$sweep names $option(names) scale $option(scale)
        }
    }
}

proc dcFigures {result} {
    list [within [figure $result gain_5m_db] 80.0 1e-3] \
        [within [figure $result gain_1m25_db] 76.0 1e-3] \
        [within [figure $result hyst_5m_mv] 100.0 1e-4] \
        [within [figure $result hyst_1m25_mv] [expr {$::gain1m25 * 0.5e-6 * 1e3}] 1e-4] \
        [within [figure $result offset_5m_mv] -0.3512 1e-5]
}

test dc-1 {gain, folds, shifted sweep and a negative offset} -body {
    set dir [scratch dc-1]
    sweeps $dir
    dcFigures [measure dc.tcl [signoffEnv $dir] mid]
} -result {ok ok ok ok ok}

test dc-2 {larger fold at the bottom} -body {
    set dir [scratch dc-2]
    sweeps $dir folds {0.45 0.04 -0.5 0.1}
    dcFigures [measure dc.tcl [signoffEnv $dir] mid]
} -result {ok ok ok ok ok}

test dc-3 {vid column preferred over a scale of half of it} -body {
    set dir [scratch dc-3]
    sweeps $dir names {v-sweep vid outp outn} scale 0.5
    dcFigures [measure dc.tcl [signoffEnv $dir] mid]
} -result {ok ok ok ok ok}

test dc-4 {fold across zero leaves too few points to fit} -body {
    set dir [scratch dc-4]
    sweeps $dir folds {0 0.06} bias -0.03
    fails [measure dc.tcl [signoffEnv $dir] mid] "only 0 points of dc_5m_mid_up.dat"
} -result fails

test dc-5 {steps of 1 uV at 80 dB are too coarse to fit} -body {
    set dir [scratch dc-5]
    sweeps $dir step 1e-6
    fails [measure dc.tcl [signoffEnv $dir] mid] "points of dc_5m_mid_up.dat lie within 10 mV"
} -result fails

test dc-6 {output never crosses zero} -body {
    set dir [scratch dc-6]
    sweeps $dir offset 1.5e-3 folds {}
    fails [measure dc.tcl [signoffEnv $dir] mid] "never crosses 0"
} -result fails

test dc-7 {missing down sweep} -body {
    set dir [scratch dc-7]
    sweeps $dir skip dc_1m25_mid_down.dat
    fails [measure dc.tcl [signoffEnv $dir] mid] "missing data file"
} -result fails

test dc-8 {down sweep that rises} -body {
    set dir [scratch dc-8]
    sweeps $dir downRising 1
    fails [measure dc.tcl [signoffEnv $dir] mid] "does not fall"
} -result fails

test dc-9 {missing output column} -body {
    set dir [scratch dc-9]
    sweeps $dir names {v-sweep outp}
    fails [measure dc.tcl [signoffEnv $dir] mid] "no column outn"
} -result fails

test dc-10 {missing SIGNOFF_DIR} -body {
    fails [measure dc.tcl [signoffEnv ""] mid] "SIGNOFF_DIR"
} -result fails

# Case a as above; case b at 74 dB and 78 dB with a 40 mV fold, a 0.1 uV shift and an offset of +0.12 mV,
# so b has the lower gains and a the larger hysteresis at both rates
proc twoCases {dir} {
    sweeps $dir case a
    sweeps $dir case b folds {0.45 0.04} offset 0.12e-3 gain5m [expr {10 ** (74 / 20.0)}] \
        gain1m25 [expr {10 ** (78 / 20.0)}] shift1m25 0.1e-6
}

proc worstFigures {result} {
    list [within [figure $result gain_5m_db] 74.0 1e-3] \
        [within [figure $result gain_1m25_db] 76.0 1e-3] \
        [within [figure $result hyst_5m_mv] 100.0 1e-4] \
        [within [figure $result hyst_1m25_mv] [expr {$::gain1m25 * 0.5e-6 * 1e3}] 1e-4]
}

test dc-11 {worst of two cases, each figure from a different case} -body {
    set dir [scratch dc-11]
    twoCases $dir
    set result [measure dc.tcl [signoffEnv $dir] a b]
    concat [worstFigures $result] [within [figure $result offset_5m_mv] -0.3512 1e-5] \
        [within [figure $result gain_5m_a_db] 80.0 1e-3] [within [figure $result gain_5m_b_db] 74.0 1e-3] \
        [within [figure $result gain_1m25_b_db] 78.0 1e-3] [within [figure $result hyst_5m_b_mv] 40.0 1e-4] \
        [within [figure $result hyst_1m25_b_mv] [expr {10 ** (78 / 20.0) * 0.1e-6 * 1e3}] 1e-4]
} -result {ok ok ok ok ok ok ok ok ok ok}

test dc-12 {same worst with the cases in the other order, offset from the first case} -body {
    set dir [scratch dc-12]
    twoCases $dir
    set result [measure dc.tcl [signoffEnv $dir] b a]
    concat [worstFigures $result] [within [figure $result offset_5m_mv] 0.12 1e-5]
} -result {ok ok ok ok ok}

test dc-13 {one case of two missing a sweep} -body {
    set dir [scratch dc-13]
    twoCases $dir
    file delete [file join $dir dc_1m25_b_up.dat]
    fails [measure dc.tcl [signoffEnv $dir] a b] "missing data file"
} -result fails

test dc-14 {one case of two garbled} -body {
    set dir [scratch dc-14]
    twoCases $dir
    set channel [open [file join $dir dc_5m_b_down.dat] a]
    puts $channel "1.0e-3 0.9 garbled"
    close $channel
    fails [measure dc.tcl [signoffEnv $dir] a b] "non-numeric field"
} -result fails

test dc-15 {no case, a bad name or a repeated one} -body {
    set dir [scratch dc-15]
    twoCases $dir
    list [fails [measure dc.tcl [signoffEnv $dir]] usage] [fails [measure dc.tcl [signoffEnv $dir] a b-c] "bad case name"] \
        [fails [measure dc.tcl [signoffEnv $dir] a b a] "named twice"]
} -result {fails fails fails}

cleanupTests

# Real-number model against its equations

package require tcltest
namespace import ::tcltest::*

source [file join $::root model fit.tcl]

# Parameters of a model that holds its input exactly
proc idealParams {} {
    return {
        beta 1 cs 1e-12 r_source 0 ron_cm 0 track 95e-9 window 95e-9
        slew 1e12 tau1 1e-12 pf_amp 0 tau_pf 1e-6
        inj_offset 0 inj_gain 0 inj_square 0 noise_rms 0 vx {0.9 0.09}
        ron_level {0 1.8} ron_in {1e-3 1e-3}
        vod_grid {-1 0 1} vid_low {0 0 0} vid_mid {0 0 0} vid_high {0 0 0}
    }
}

# Compiled once for this file, into a folder emptied first
proc compiled {} {
    variable compiledModel
    if {![info exists compiledModel]} {
        set dir [scratch model-compiled]
        exec iverilog -g2012 -o $dir/model.vvp $::root/model/genfold_sh_model.sv \
            $::root/model/genfold_sh_model_tb.sv 2>@1
        set compiledModel $dir/model.vvp
    }
    return $compiledModel
}

# Run the model in a scratch folder; returns exit code and log
proc runModel {dir arguments} {
    set status [catch {exec sh -c "cd '$dir' && vvp -n [compiled] [join $arguments { }] > vvp.log 2>&1"}]
    return [list $status [readFile $dir/vvp.log]]
}

proc stimulus {dir pairs} {
    set channel [open $dir/stimulus.txt w]
    foreach {p n} $pairs {
        puts $channel "$p $n"
    }
    close $channel
}

# Held values of a steps run
proc heldValues {dir} {
    set values {}
    foreach line [split [readFile $dir/held.txt] \n] {
        if {![string match #* $line] && [llength $line] == 3} {
            lappend values [lindex $line 2]
        }
    }
    return $values
}

proc steps {name params pairs} {
    set dir [scratch $name]
    fit::writeParams $dir/params.txt $params
    stimulus $dir $pairs
    lassign [runModel $dir {+mode=steps +period=200 +stimulus=stimulus.txt +out=held.txt}] status log
    if {$status} {
        return -code error "model failed: $log"
    }
    return [heldValues $dir]
}

test model-ideal-1 {ideal parameters hold the input exactly} -body {
    lmap value [steps model-ideal-1 [idealParams] {0.9 0.9 0.5 1.3 1.3 0.5 0.75 1.05}] {format %.9f $value}
} -result {0.000000000 -0.800000000 0.800000000 -0.300000000}

test model-gain-1 {linear gain error, Vo = Vs / (1 + 1/(A beta))} -body {
    set params [dict merge [idealParams] {beta 0.5 vid_low {-0.001 0 0.001} vid_mid {-0.001 0 0.001} vid_high {-0.001 0 0.001}}]
    set held [steps model-gain-1 $params {0.9 0.9 1.3 0.5 0.5 1.3}]
    set expected [expr {0.8 / (1.0 + 1.0 / (1000 * 0.5))}]
    list [within [lindex $held 1] $expected 1e-9] [within [lindex $held 2] [expr {-$expected}] 1e-9]
} -result {ok ok}

test model-gain-2 {a gain that falls at the ends holds less at full scale than the linear one} -body {
    set params [dict merge [idealParams] {beta 0.5 vod_grid {-1 -0.5 0 0.5 1}
        vid_low {-0.004 -0.0005 0 0.0005 0.004} vid_mid {-0.004 -0.0005 0 0.0005 0.004}
        vid_high {-0.004 -0.0005 0 0.0005 0.004}}]
    set held [steps model-gain-2 $params {0.9 0.9 1.3 0.5 1.15 0.65}]
    # Vo solves Vo = Vs - Vid(Vo)/beta, with Vid interpolated between the table points
    set slope [expr {(0.004 - 0.0005) / 0.5}]
    set full [expr {(0.8 + 2.0 * ($slope * 0.5 - 0.0005)) / (1.0 + 2.0 * $slope)}]
    set half [expr {0.5 / (1.0 + 2.0 * 0.001)}]
    list [within [lindex $held 1] $full 1e-9] [within [lindex $held 2] $half 1e-9]
} -result {ok ok}

test model-slew-1 {slewing, then the main pole, over the window} -body {
    set params [dict merge [idealParams] {slew 1e7 tau1 5e-9 window 97.3e-9}]
    set held [steps model-slew-1 $params {0.9 0.9 1.3 0.5}]
    # slews to 0.8 - SR tau at 75 ns, then decays over the 22.3 ns left
    within [lindex $held 1] [expr {0.8 - 0.05 * exp(-22.3 / 5.0)}] 1e-9
} -result ok

test model-slew-2 {a window too short to slew through} -body {
    set params [dict merge [idealParams] {slew 1e7 tau1 5e-9 window 50e-9}]
    within [lindex [steps model-slew-2 $params {0.9 0.9 0.5 1.3}] 1] -0.5 1e-9
} -result ok

test model-tail-1 {the positive-feedback tail at the window end} -body {
    set params [dict merge [idealParams] {pf_amp 0.002 tau_pf 100e-9 window 95e-9}]
    within [lindex [steps model-tail-1 $params {0.9 0.9 1.3 0.5}] 1] [expr {0.8 * (1 - 0.002 * exp(-0.95))}] 1e-9
} -result ok

test model-injection-1 {offset, gain and square terms of the injection} -body {
    set params [dict merge [idealParams] {inj_offset 0.001 inj_gain -0.01 inj_square 0.002}]
    set held [steps model-injection-1 $params {0.9 0.9 1.3 0.5 0.5 1.3}]
    list [within [lindex $held 0] 0.001 1e-9] \
        [within [lindex $held 1] [expr {0.8 * 0.99 + 0.002 * 0.64 + 0.001}] 1e-9] \
        [within [lindex $held 2] [expr {-0.8 * 0.99 + 0.002 * 0.64 + 0.001}] 1e-9]
} -result {ok ok ok}

test model-track-1 {a slow switch leaves the previous held value in the sample} -body {
    # 10 kohm and 1 pF over a 20 ns track window keep exp(-2) of the previous value
    set params [dict merge [idealParams] {ron_in {1e4 1e4} track 20e-9}]
    set held [steps model-track-1 $params {0.9 0.9 1.3 0.5 0.9 0.9}]
    list [within [lindex $held 1] [expr {0.8 * (1 - exp(-2.0))}] 2e-4] \
        [within [lindex $held 2] [expr {[lindex $held 1] * exp(-2.0)}] 2e-4]
} -result {ok ok}

test model-tone-1 {ideal parameters give a clean spectrum} -body {
    set dir [scratch model-tone-1]
    fit::writeParams $dir/params.txt [idealParams]
    lassign [runModel $dir {+mode=tone +period=200 +samples=1024 +cycles=511 +amplitude=0.8 +out=tone.txt}] status log
    set output [exec tclsh $::root/meas/spectrum.tcl $dir/tone.txt 511 sfdr_db]
    regexp -line {^sfdr_db = (\S+)} $output -> sfdr
    expr {$sfdr > 150}
} -result 1

test model-tone-2 {a switch whose resistance rises at the top of the range distorts the tone} -body {
    set dir [scratch model-tone-2]
    fit::writeParams $dir/params.txt [dict merge [idealParams] {ron_level {0 1.0 1.1 1.8} ron_in {50 50 5e4 5e4}}]
    lassign [runModel $dir {+mode=tone +period=200 +samples=1024 +cycles=511 +amplitude=0.8 +out=tone.txt}] status log
    set output [exec tclsh $::root/meas/spectrum.tcl $dir/tone.txt 511 sfdr_db]
    regexp -line {^sfdr_db = (\S+)} $output -> sfdr
    expr {$sfdr < 50}
} -result 1

test model-noise-1 {the seeded noise has the given rms and repeats with its seed} -body {
    set dir [scratch model-noise-1]
    fit::writeParams $dir/params.txt [dict merge [idealParams] {noise_rms 0.001}]
    set records {}
    foreach run {1 2} {
        lassign [runModel $dir {+mode=tone +period=200 +samples=1024 +cycles=511 +amplitude=0 +out=tone.txt +noise=1 +seed=7}] status log
        lappend records [lmap line [split [readFile $dir/tone.txt] \n] {if {[string match #* $line]} continue; set line}]
    }
    set values [lindex $records 0]
    set rms [expr {sqrt([::tcl::mathop::+ {*}[lmap v $values {expr {$v * $v}}]] / [llength $values])}]
    list [within $rms 0.001 0.0001] [expr {[lindex $records 0] eq [lindex $records 1]}]
} -result {ok 1}

test model-params-1 {a missing parameter file fails} -body {
    set dir [scratch model-params-1]
    stimulus $dir {0.9 0.9}
    lassign [runModel $dir {+mode=steps +period=200 +stimulus=stimulus.txt +out=held.txt}] status log
    list $status [string match "*cannot open parameter file*" $log]
} -result {1 1}

test model-params-2 {a garbled parameter file fails} -body {
    set dir [scratch model-params-2]
    fit::writeParams $dir/params.txt [idealParams]
    set channel [open $dir/params.txt a]
    puts $channel "slew 2 1e9"
    close $channel
    stimulus $dir {0.9 0.9}
    lassign [runModel $dir {+mode=steps +period=200 +stimulus=stimulus.txt +out=held.txt}] status log
    list $status [string match "*fewer than 2 numbers*" $log]
} -result {1 1}

test model-params-3 {a parameter file without the slew rate fails} -body {
    set dir [scratch model-params-3]
    fit::writeParams $dir/params.txt [dict remove [idealParams] slew]
    stimulus $dir {0.9 0.9}
    lassign [runModel $dir {+mode=steps +period=200 +stimulus=stimulus.txt +out=held.txt}] status log
    list $status [string match "*lacks entries*" $log]
} -result {1 1}

cleanupTests

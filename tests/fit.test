# Model parameter fits and the model bench's readings

package require tcltest
namespace import ::tcltest::*

source [file join $::root model bench.tcl]

# Step from zero: slewing at rate, then a single pole tau into final
proc stepRecord {final rate tau {tailAmplitude 0} {tailTau 1}} {
    set sign [expr {$final < 0 ? -1.0 : 1.0}]
    set magnitude [expr {abs($final)}]
    set linear [expr {$magnitude - $rate * $tau}]
    set knee [expr {$linear / $rate}]
    set t {}
    set y {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        if {$time < $knee} {
            set value [expr {$rate * $time}]
        } else {
            set value [expr {$magnitude - $rate * $tau * exp(-($time - $knee) / $tau)}]
        }
        lappend t $time
        lappend y [expr {$sign * $value + $tailAmplitude * exp(-$time / $tailTau)}]
    }
    return [list $t $y]
}

test fit-slew-1 {slew rate of a rising step} -body {
    lassign [stepRecord 0.8 30e6 8e-9] t y
    within [expr {[fit::slew $t $y [lindex $y end]] / 1e6}] 30 0.3
} -result ok

test fit-slew-2 {twice the slew rate, falling step} -body {
    lassign [stepRecord -0.8 60e6 2e-9] t y
    within [expr {[fit::slew $t $y [lindex $y end]] / 1e6}] 60 0.6
} -result ok

test fit-slew-3 {a step that never reaches 70 % fails} -body {
    lassign [stepRecord 0.8 30e6 8e-9] t y
    list [catch {fit::slew $t [lmap v $y {expr {0.5 * $v}}] 0.8} message] $message
} -match glob -result {1 *20 % and 70 %*}

test fit-settling-1 {main pole of the linear settling} -body {
    lassign [stepRecord 0.8 30e6 8e-9] t y
    within [expr {[fit::settling $t $y [lindex $y end] 0.01 0.002] * 1e9}] 8 0.08
} -result ok

test fit-settling-2 {half the time constant on a falling step} -body {
    lassign [stepRecord -0.8 30e6 4e-9] t y
    within [expr {[fit::settling $t $y [lindex $y end] 0.01 0.002] * 1e9}] 4 0.04
} -result ok

test fit-settling-3 {an error that grows fails} -body {
    set t {}
    set y {}
    for {set k 0} {$k < 100} {incr k} {
        lappend t [expr {$k * 1e-9}]
        lappend y [expr {0.8 - 0.0001 * exp($k / 20.0)}]
    }
    list [catch {fit::settling $t $y 0.8 0.01 0.002} message] $message
} -match glob -result {1 *}

test fit-tail-1 {slow tail below the final value} -body {
    lassign [stepRecord 0.8 30e6 8e-9 -4e-4 120e-9] t y
    set residual [lmap v $y {expr {$v - 0.8}}]
    lassign [fit::tail $t $residual 150e-9 300e-9 [fit::logGrid 10e-9 2e-6 61]] a tau c
    list [within [expr {$a * 1e4}] -4 0.2] [within [expr {$tau * 1e9}] 120 10] [within [expr {$c * 1e6}] 0 2]
} -result {ok ok ok}

test fit-tail-2 {a tail of the other sign keeps its sign} -body {
    lassign [stepRecord 0.8 30e6 8e-9 4e-4 120e-9] t y
    set residual [lmap v $y {expr {$v - 0.8}}]
    lassign [fit::tail $t $residual 150e-9 300e-9 [fit::logGrid 10e-9 2e-6 61]] a tau c
    within [expr {$a * 1e4}] 4 0.2
} -result ok

test fit-tail-3 {too few points fail} -body {
    list [catch {fit::tail {0 1e-9 2e-9} {0 0 0} 0.5e-9 1.5e-9 {1e-9}} message] $message
} -match glob -result {1 *fewer than 4 points*}

# Transfer vod = 1.2 tanh(A vid / 1.2), swept in rising input
proc transfer {gain} {
    set vid {}
    set vod {}
    for {set k -300} {$k <= 300} {incr k} {
        set input [expr {$k * 2e-6}]
        lappend vid $input
        lappend vod [expr {1.2 * tanh($gain * $input / 1.2)}]
    }
    return [list $vid $vod]
}

test fit-inverse-1 {input needed for each output} -body {
    lassign [transfer 4000] vid vod
    set found [fit::inverse $vid $vod {-0.8 0 0.4 0.8}]
    set expected [lmap v {-0.8 0 0.4 0.8} {expr {1.2 / 4000 * 0.5 * log((1.2 + $v) / (1.2 - $v))}}]
    set result {}
    foreach f $found e $expected {
        lappend result [within [expr {$f * 1e6}] [expr {$e * 1e6}] 0.2]
    }
    set result
} -result {ok ok ok ok}

test fit-inverse-2 {a grid beyond the transfer fails} -body {
    lassign [transfer 4000] vid vod
    list [catch {fit::inverse $vid $vod {-1.3 0 1.3}} message] $message
} -match glob -result {1 *the transfer spans*}

test fit-inverse-3 {a transfer of the wrong sign fails} -body {
    lassign [transfer -4000] vid vod
    list [catch {fit::inverse $vid $vod {-0.8 0 0.8}} message] $message
} -match glob -result {1 *}

test fit-params-1 {parameters written and read back} -body {
    set dir [scratch fit-params-1]
    fit::writeParams $dir/p.txt {beta 0.89 vod_grid {-0.8 0 0.8}}
    fit::readParams $dir/p.txt
} -result {beta 0.89 vod_grid {-0.8 0 0.8}}

test fit-params-2 {a missing parameter file fails} -body {
    list [catch {fit::readParams [scratch fit-params-2]/none.txt} message] $message
} -match glob -result {1 *missing parameter file*}

test fit-params-3 {a garbled parameter line fails} -body {
    set dir [scratch fit-params-3]
    set channel [open $dir/p.txt w]
    puts $channel "beta 2 0.89"
    close $channel
    list [catch {fit::readParams $dir/p.txt} message] $message
} -match glob -result {1 *garbled*}

test fit-params-4 {a value that is no number is not written} -body {
    set dir [scratch fit-params-4]
    list [catch {fit::writeParams $dir/p.txt {beta nan}} message] $message
} -match glob -result {1 *no finite value*}

# Readings of the bench

test bench-agreement-1 {largest difference found last} -body {
    bench::agreement {0.08 0.07 0.05} {0.081 0.069 0.04}
} -result 0.010000000000000002

test bench-agreement-2 {largest difference found first, of either sign} -body {
    within [bench::agreement {0.04 0.07 0.08} {0.05 0.069 0.081}] 0.01 1e-12
} -result ok

test bench-agreement-3 {unequal lists fail} -body {
    list [catch {bench::agreement {0.08 0.07} {0.08}} message] $message
} -match glob -result {1 *2 model errors against 1*}

set groupLines {last sample at 4.1006 us has no held value before the end of the data, dropped
group 1 from 1.7006 us error positive 0.0776 % negative 0.0705 % offset 0.213 mV
group 2 from 2.5006 us error positive 0.0825 % negative 0.0748 % offset 0.248 mV
group 3 from 3.3006 us error positive 0.0901 % negative 0.0811 % offset 0.285 mV
12 hold intervals checked for common mode}

test bench-groups-1 {six errors in group order} -body {
    bench::parseGroups $groupLines
} -result {0.0776 0.0705 0.0825 0.0748 0.0901 0.0811}

test bench-groups-2 {a missing group fails} -body {
    list [catch {bench::parseGroups [join [lreplace [split $groupLines \n] 2 2] \n]} message] $message
} -match glob -result {1 *}

test bench-groups-3 {a garbled group line fails} -body {
    list [catch {bench::parseGroups [string map {0.0825 0.08x5} $groupLines]} message] $message
} -match glob -result {1 *unread group line*}

test bench-model-errors-1 {errors of the model's step run against each group's mid-scale} -body {
    set samples {}
    for {set k 0} {$k < 8} {incr k} {lappend samples {0 0.0001}}
    foreach gain {0.999 0.998 0.997} {
        lappend samples [list -0.8 [expr {-0.8 * $gain + 0.0001}]] [list 0.8 [expr {0.8 * $gain + 0.0001}]] \
            [list -0.8 [expr {-0.8 * $gain + 0.0001}]] {0 0.0001}
    }
    lmap value [bench::groupErrors $samples 8] {format %.4f $value}
} -result {0.0500 0.0500 0.1000 0.1000 0.1500 0.1500}

test bench-model-errors-2 {a run that ends inside a group fails} -body {
    set samples {}
    for {set k 0} {$k < 10} {incr k} {lappend samples {0 0}}
    list [catch {bench::groupErrors $samples 8} message] $message
} -match glob -result {1 *}

test bench-pattern-1 {step pattern read from the whole-circuit bench} -body {
    bench::stepPattern
} -result {lead 8 start 0.9 commons {0.8 0.9 1.0} fullScale 0.8}

test bench-pattern-2 {a step pattern the bench cannot read fails} -body {
    set dir [scratch bench-pattern-2]
    set channel [open $dir/steps.spice w]
    puts $channel ".param c1=0.8 c2=0.9 fs=0.8"
    close $channel
    list [catch {bench::stepPattern $dir/steps.spice} message] $message
} -match glob -result {1 *does not set the step pattern*}

test bench-pattern-3 {the model's stimulus follows the pattern} -body {
    set dir [scratch bench-pattern-3]
    bench::pattern $dir/p.txt {lead 2 start 0.9 commons {0.8 1.0} fullScale 0.8}
    split [string trim [readFile $dir/p.txt]] \n
} -result {{0.9 0.9} {0.9 0.9} {0.4 1.2000000000000002} {1.2000000000000002 0.4} {0.4 1.2000000000000002} {0.8 0.8} {0.6 1.4} {1.4 0.6} {0.6 1.4} {1.0 1.0}}

test bench-source-1 {source resistance read from the whole-circuit fixture} -body {
    bench::sourceResistance
} -result 100

test bench-source-2 {a fixture without rinp fails} -body {
    set dir [scratch bench-source-2]
    set channel [open $dir/fixture.spice w]
    puts $channel "rinn srcn inn 100"
    close $channel
    list [catch {bench::sourceResistance $dir/fixture.spice} message] $message
} -match glob -result {1 *no input source resistance*}

cleanupTests

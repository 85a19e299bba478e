# Held noise estimate

package require tcltest
namespace import ::tcltest::*

proc withLog {name log} {
    set dir [scratch $name]
    file copy [file join $::root tests cases $log] [file join $dir run.log]
    return $dir
}

# The sampled term printed on the info line, uV rms
proc sampled {result rate} {
    if {![regexp "noise $rate is an estimate \[^\n\]* sampled (\[0-9.\]+) uV rms" [dict get $result out] -> value]} {
        return -code error "no info line for $rate"
    }
    return $value
}

test noise-1 {2kT/(beta Cs) is about (111 uV)^2 at 125 C, beta 0.9 and 1 pF} -body {
    set result [measure noise.tcl [signoffEnv [withLog noise-1 noise_run.log] SIGNOFF_TEMP 125] 5m]
    set total [figure $result noise_5m_uv]
    list [within [expr {sqrt($total ** 2 - 170.0 ** 2)}] 111.0 [expr {0.005 * 111}]] \
        [within [sampled $result 5m] 111.0 [expr {0.005 * 111}]] \
        [within $total [expr {sqrt(170.0 ** 2 + 2 * 1.380649e-23 * 398.15 / 0.9e-12 * 1e12)}] 1e-3]
} -result {ok ok ok}

test noise-2 {27 C, beta 0.88 and 1.2 pF} -body {
    set result [measure noise.tcl [signoffEnv [withLog noise-2 noise_run.log] SIGNOFF_TEMP 27] 1m25]
    within [figure $result noise_1m25_uv] [expr {sqrt(120.5 ** 2 + 2 * 1.380649e-23 * 300.15 / (0.88 * 1.2e-12) * 1e12)}] 1e-3
} -result ok

test noise-3 {both rates in one run} -body {
    set result [measure noise.tcl [signoffEnv [withLog noise-3 noise_run.log] SIGNOFF_TEMP 27] 1m25 5m]
    list [within [figure $result noise_5m_uv] [expr {sqrt(170.0 ** 2 + 2 * 1.380649e-23 * 300.15 / 0.9e-12 * 1e12)}] 1e-3] \
        [within [figure $result noise_1m25_uv] [expr {sqrt(120.5 ** 2 + 2 * 1.380649e-23 * 300.15 / (0.88 * 1.2e-12) * 1e12)}] 1e-3]
} -result {ok ok}

test noise-4 {feedback factor above 1} -body {
    fails [measure noise.tcl [signoffEnv [withLog noise-4 noise_bad.log]] 5m] "noise_beta_5m must lie in"
} -result fails

test noise-5 {amplifier noise of zero} -body {
    fails [measure noise.tcl [signoffEnv [withLog noise-5 noise_bad.log]] 1m25] "noise_amp_1m25_uv must be positive"
} -result fails

test noise-6 {one bad rate prints no figure for the other} -body {
    fails [measure noise.tcl [signoffEnv [withLog noise-6 noise_bad.log]] 1m25 5m] "must be positive"
} -result fails

test noise-7 {figures missing from the log} -body {
    fails [measure noise.tcl [signoffEnv [withLog noise-7 worst_run.log]] 5m] "noise_amp_5m_uv is not in"
} -result fails

test noise-8 {missing temperature} -body {
    fails [measure noise.tcl [signoffEnv [withLog noise-8 noise_run.log] SIGNOFF_TEMP ""] 5m] "SIGNOFF_TEMP"
} -result fails

test noise-9 {bad rates} -body {
    set dir [withLog noise-9 noise_run.log]
    list [fails [measure noise.tcl [signoffEnv $dir] 2m5] "unknown rate"] \
        [fails [measure noise.tcl [signoffEnv $dir]] usage] \
        [fails [measure noise.tcl [signoffEnv $dir] 5m 5m] "given twice"]
} -result {fails fails fails}

cleanupTests

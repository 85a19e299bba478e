# Worst of several figures

package require tcltest
namespace import ::tcltest::*

# Scratch folder holding a copy of a case log as run.log
proc withLog {name log} {
    set dir [scratch $name]
    if {$log ne ""} {
        file copy [file join $::root tests cases $log] [file join $dir run.log]
    }
    return $dir
}

proc runWorst {dir args} {
    measure worst.tcl [signoffEnv $dir] {*}$args
}

test worst-1 {minimum found second} -body {
    figure [runWorst [withLog worst-1 worst_run.log] min:pm_deg:pm_5m_deg,pm_1m25_deg] pm_deg
} -result 58.7

test worst-2 {minimum found first} -body {
    figure [runWorst [withLog worst-2 worst_run.log] min:pm_deg:pm_1m25_deg,pm_5m_deg] pm_deg
} -result 58.7

test worst-3 {several specs, trailing text, tabs and a negative value} -body {
    set result [runWorst [withLog worst-3 worst_run.log] \
        max:loop_max:loop_mid_5m,loop_top_5m,loop_bot_5m min:loop_min:loop_mid_5m,loop_top_5m,loop_bot_5m \
        max:ugf:ugf_5m]
    list [figure $result loop_max] [figure $result loop_min] [figure $result ugf]
} -result {0.78 -0.5 48123000}

test worst-4 {maximum found first} -body {
    figure [runWorst [withLog worst-4 worst_run.log] max:loop_max:loop_top_5m,loop_mid_5m,loop_bot_5m] loop_max
} -result 0.78

test worst-5 {figure missing from the log} -body {
    fails [runWorst [withLog worst-5 worst_run.log] min:pm_deg:pm_5m_deg,pm_2m_deg] "pm_2m_deg is not in"
} -result fails

test worst-6 {a name is matched whole, not as a prefix} -body {
    fails [runWorst [withLog worst-6 worst_run.log] min:pm:pm_5m] "pm_5m is not in"
} -result fails

test worst-7 {figure printed twice} -body {
    fails [runWorst [withLog worst-7 worst_bad.log] min:pm_deg:pm_5m_deg] "appears 2 times"
} -result fails

test worst-8 {failed measurement} -body {
    fails [runWorst [withLog worst-8 worst_bad.log] min:pm_deg:pm_1m25_deg] "has no number: 'failed'"
} -result fails

test worst-9 {garbled numbers} -body {
    set dir [withLog worst-9 worst_bad.log]
    list [fails [runWorst $dir max:loop:loop_mid_5m] "has no number"] \
        [fails [runWorst $dir max:loop:loop_top_5m] "has no number"]
} -result {fails fails}

test worst-10 {bad specs} -body {
    set dir [withLog worst-10 worst_run.log]
    lmap spec {mean:pm:pm_5m_deg min:pm: min:pm min::pm_5m_deg min:pm:pm_5m_deg, min:pm:a:b} {
        fails [runWorst $dir $spec] "bad spec"
    }
} -result {fails fails fails fails fails fails}

test worst-11 {one bad spec among good ones prints no figure} -body {
    fails [runWorst [withLog worst-11 worst_run.log] min:pm_deg:pm_5m_deg max:loop:loop_absent] "loop_absent"
} -result fails

test worst-12 {missing log, arguments and environment} -body {
    set dir [withLog worst-12 ""]
    list [fails [runWorst $dir min:pm_deg:pm_5m_deg] "missing log"] [fails [runWorst $dir] usage] \
        [fails [measure worst.tcl [signoffEnv ""] min:pm_deg:pm_5m_deg] SIGNOFF_DIR]
} -result {fails fails fails}

cleanupTests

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

# Worst over the common-mode cases and swing ends, as the ota_pf and ota_dc posts take it
set loopCases loop_mid_5m_o900_i900,loop_mid_5m_o870_i810,loop_mid_5m_o870_i990,loop_mid_5m_o930_i810,loop_mid_5m_o930_i990
set baseCases base_5m_o900_i900_db,base_5m_o870_i810_db,base_5m_o870_i990_db,base_5m_o930_i810_db,base_5m_o930_i990_db
set tauNodes tau_pfp_mid_5m_o900_i900_ns,tau_pfn_mid_5m_o900_i900_ns,tau_pfp_top_5m_o900_i900_ns,tau_pfn_top_5m_o900_i900_ns,tau_pfp_bot_5m_o900_i900_ns,tau_pfn_bot_5m_o900_i900_ns
set headrooms m12_headroom_top_5m_mv,m13_headroom_top_5m_mv,m12_headroom_bot_5m_mv,m13_headroom_bot_5m_mv

test worst-13 {bench figures: loop, base gain, time constant and headroom} -body {
    set result [runWorst [withLog worst-13 pf_run.log] max:loop_mid_5m:$loopCases min:base_5m_db:$baseCases \
        max:tau_pf_5m_ns:$tauNodes min:m12_headroom_5m_mv:$headrooms]
    list [figure $result loop_mid_5m] [figure $result base_5m_db] [figure $result tau_pf_5m_ns] \
        [figure $result m12_headroom_5m_mv]
} -result {0.932096 33.0292 160.5 -35.193}

test worst-14 {bench figures in the reverse order} -body {
    set reverse [lmap names [list $loopCases $baseCases $tauNodes $headrooms] {join [lreverse [split $names ,]] ,}]
    lassign $reverse loops bases taus headroomsReversed
    set result [runWorst [withLog worst-14 pf_run.log] max:loop_mid_5m:$loops min:base_5m_db:$bases \
        max:tau_pf_5m_ns:$taus min:m12_headroom_5m_mv:$headroomsReversed]
    list [figure $result loop_mid_5m] [figure $result base_5m_db] [figure $result tau_pf_5m_ns] \
        [figure $result m12_headroom_5m_mv]
} -result {0.932096 33.0292 160.5 -35.193}

test worst-15 {a figure the bench did not give} -body {
    set dir [withLog worst-15 pf_not_given.log]
    list [fails [runWorst $dir max:loop_mid_5m:loop_mid_5m_o900_i900,loop_mid_5m_o870_i810] "loop_mid_5m_o870_i810 is not in"] \
        [fails [runWorst $dir max:tau_pf_5m_ns:tau_pfp_mid_5m_o900_i900_ns,tau_pfp_top_5m_o900_i900_ns] \
            "tau_pfp_top_5m_o900_i900_ns is not in"] \
        [fails [runWorst $dir min:m12_headroom_5m_mv:m12_headroom_top_5m_mv,m12_headroom_bot_5m_mv] \
            "m12_headroom_bot_5m_mv is not in"]
} -result {fails fails fails}

cleanupTests

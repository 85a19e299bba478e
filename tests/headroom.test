# Headroom worsts as the ota_dc post step takes them

package require tcltest
namespace import ::tcltest::*

# The worst.tcl specs of the ota_dc post step in the configuration, in their order
proc postSpecs {} {
    set text [readFile signoff/include/ota_dc.toml]
    if {![regexp {worst\.tcl((?:\s+\\?\s*(?:min|max):\S+)+)} $text -> specs]} {
        error "no worst.tcl specs in signoff/include/ota_dc.toml"
    }
    return [regexp -all -inline {(?:min|max):[^\s\\"]+} $specs]
}

# The same specs with each list of names reversed
proc reversedSpecs {} {
    lmap spec [postSpecs] {
        lassign [split $spec :] kind output names
        string cat $kind : $output : [join [lreverse [split $names ,]] ,]
    }
}

proc caseDir {name {drop ""}} {
    set dir [scratch $name]
    set lines [split [readFile [file join $::root tests cases headroom_run.log]] \n]
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -glob $lines "$drop =*"]
    }
    set channel [open [file join $dir run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $dir
}

proc headroomFigures {result} {
    lmap name {m12_headroom_5m_mv m12_headroom_1m25_mv m34_headroom_5m_mv m34_headroom_1m25_mv
            m78_headroom_5m_mv m78_headroom_1m25_mv} {
        figure $result $name
    }
}

# The case log holds M4 in triode at one end at 5 MS/s, and each worst at another place in its list
test headroom-1 {worst of each group from the configuration's specs} -body {
    headroomFigures [measure worst.tcl [signoffEnv [caseDir headroom-1]] {*}[postSpecs]]
} -result {500 518 -37.5 61.25 88.5 12}

test headroom-2 {same worsts with every list reversed} -body {
    headroomFigures [measure worst.tcl [signoffEnv [caseDir headroom-2]] {*}[reversedSpecs]]
} -result {500 518 -37.5 61.25 88.5 12}

test headroom-3 {each group covers both cascodes, both ends and both output common modes} -body {
    lmap spec [postSpecs] {
        lassign [split $spec :] kind output names
        if {![string match m??_headroom_* $output] || [string match m12_* $output]} continue
        list $output $kind [llength [lsort -unique [split $names ,]]]
    }
} -result {{m34_headroom_5m_mv min 8} {m34_headroom_1m25_mv min 8} {m78_headroom_5m_mv min 8} {m78_headroom_1m25_mv min 8}}

test headroom-4 {a swing end that gave no figure fails} -body {
    fails [measure worst.tcl [signoffEnv [caseDir headroom-4 m7_headroom_bot_o930_1m25_mv]] {*}[postSpecs]] \
        "m7_headroom_bot_o930_1m25_mv is not in"
} -result fails

cleanupTests

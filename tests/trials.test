# Headroom trial summaries

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks headroom.tcl]

proc trialLog {name lines} {
    set dir [scratch $name]
    set channel [open [file join $dir run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return [file join $dir run.log]
}

proc caseLines {} {
    split [string trim [readFile [file join $::root tests cases trial_run.log]]] \n
}

# Known answer: the worst of each figure, with M3 and M5 read at Vod < 0 and M4 and M6 at Vod > 0
test trials-known {worst room, loop gain and gain of each rate} -body {
    set result [summary [trialLog trials-known [caseLines]]]
    list [dict get $result 1 room4] [dict get $result 1 room5] [dict get $result 1 room7] \
        [dict get $result 1 loop] [dict get $result 1 mid] [format %.4f [dict get $result 1 gain]] \
        [dict get $result 1 tau] [dict get $result 0 room4] [dict get $result 0 room5] \
        [dict get $result 0 room7] [dict get $result 0 loop] [format %.4f [dict get $result 0 gain]]
} -result {-30 135 60 0.7 0.6 73.9588 70 40 105 50 0.9 72.0412}

# The cases in the other order give the same worsts
test trials-reversed {case order does not change the worsts} -body {
    set lines [caseLines]
    set blocks {}
    set block {}
    foreach line $lines {
        if {[string match "case *" $line] && [llength $block]} {lappend blocks $block; set block {}}
        lappend block $line
    }
    lappend blocks $block
    set result [summary [trialLog trials-reversed [concat {*}[lreverse $blocks]]]]
    list [dict get $result 1 room4] [dict get $result 1 room5] [dict get $result 1 room7] \
        [dict get $result 1 loop] [dict get $result 0 room4] [dict get $result 0 loop]
} -result {-30 135 60 0.7 40 0.9}

# A missing operating point must fail
test trials-missing {nine operating points fail} -body {
    set lines [lrange [caseLines] 0 end-8]
    catch {summary [trialLog trials-missing $lines]} message
    string match "*9 of 10 operating points*" $message
} -result 1

# A garbled loop gain must fail
test trials-garbled {unread loop gain fails} -body {
    set lines [lreplace [caseLines] 8 8 "loop nan("]
    catch {summary [trialLog trials-garbled $lines]} message
    string match "*unread loop gain*" $message
} -result 1

# A missing log must fail
test trials-nolog {missing log fails} -body {
    catch {summary [file join $::root tests cases no_such_run.log]} message
    string match "*no log*" $message
} -result 1

cleanupTests

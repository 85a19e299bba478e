# Worst of several figures

source [file join [file dirname [info script]] wave.tcl]

wave::run worst.tcl {
    if {[llength $argv] == 0} {
        wave::fail "usage: worst.tcl min|max:OUT:A,B,... ..."
    }
    set log [file join [wave::env SIGNOFF_DIR] run.log]

    set figures {}
    set outputs {}
    foreach spec $argv {
        set fields [split $spec :]
        lassign $fields kind output names
        set names [split $names ,]
        if {[llength $fields] != 3 || $kind ni {min max} || ![regexp {^\w+$} $output]
                || [llength $names] == 0 || "" in $names} {
            wave::fail "bad spec '$spec', expected min:OUT:A,B,... or max:OUT:A,B,..."
        }
        if {$output in $outputs} {
            wave::fail "figure $output is given twice"
        }
        lappend outputs $output

        set values [wave::logfigures $log $names]
        set worst [wave::worst $kind $values]
        puts "$output is the $kind of [join $names {, }]"
        lappend figures $output $worst
    }
    wave::report $figures
}

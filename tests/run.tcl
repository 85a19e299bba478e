# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Helpers shared by every test file
set support {
    package require tcltest
    tcltest::configure -verbose {pass skip error}

    # Record each test's outcome for the runner
    rename ::tcltest::test ::tcltest::testOriginal
    proc ::tcltest::test {name args} {
        variable numTests
        array set before [array get numTests]
        uplevel 1 [list ::tcltest::testOriginal $name {*}$args]
        foreach status {Failed Skipped Passed} {
            if {$numTests($status) > $before($status)} {
                record $name [string tolower $status]
                return
            }
        }
    }

    # Folder under build/ for one case, emptied first
    proc scratch {name} {
        set dir [file join $::root build tests $name]
        file delete -force $dir
        file mkdir $dir
        return $dir
    }

    # Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames
    proc writeData {path names columns} {
        set channel [open $path w]
        puts $channel " [join [lmap name $names {format %-15s $name}] { }] "
        set count [llength [lindex $columns 0]]
        for {set row 0} {$row < $count} {incr row} {
            set fields {}
            foreach column $columns {
                lappend fields [format %15.8e [lindex $column $row]]
            }
            puts $channel "[join $fields { }] "
        }
        close $channel
        return $path
    }

    # Environment of a post script; a name given with an empty value is left unset
    proc signoffEnv {dir args} {
        set environment [dict create SIGNOFF_DIR $dir SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]
        foreach {name value} $args {
            dict set environment $name $value
        }
        return $environment
    }

    # Run tclsh meas/SCRIPT from the project root and collect its exit code, output and figures
    proc measure {script environment args} {
        set saved [array get ::env SIGNOFF_*]
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        dict for {name value} $environment {
            if {$value ne ""} {
                set ::env($name) $value
            }
        }
        set outFile [file join $::root build tests stdout.txt]
        set errFile [file join $::root build tests stderr.txt]
        file mkdir [file dirname $outFile]
        set code 0
        if {[catch {exec [info nameofexecutable] meas/$script {*}$args > $outFile 2> $errFile} message options]} {
            set errorCode [dict get $options -errorcode]
            set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
        }
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved

        set result [dict create code $code out [readFile $outFile] err [readFile $errFile] figures {}]
        foreach line [split [dict get $result out] \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set result figures $name $value
            }
        }
        foreach {key mark} {out |  err !} {
            if {[dict get $result $key] ne ""} {
                foreach line [split [dict get $result $key] \n] {
                    puts "    $mark $line"
                }
            }
        }
        return $result
    }

    proc readFile {path} {
        set channel [open $path r]
        set text [string trimright [read $channel]]
        close $channel
        return $text
    }

    proc figure {result name} {
        if {[dict get $result code] != 0} {
            return -code error "script failed: [dict get $result err]"
        }
        if {![dict exists $result figures $name]} {
            return -code error "no figure $name"
        }
        return [dict get $result figures $name]
    }

    # "ok" when value lies within tolerance of expected
    proc within {value expected tolerance} {
        if {abs($value - $expected) <= $tolerance} {
            return ok
        }
        return "$value, expected $expected +/- $tolerance"
    }

    # "fails" when the script exited non-zero with the pattern on stderr and printed no figure
    proc fails {result pattern} {
        set problems {}
        if {[dict get $result code] == 0} {
            lappend problems "exit code 0"
        }
        if {[string first " = " [dict get $result out]] >= 0} {
            lappend problems "printed a figure"
        }
        if {![string match -nocase *$pattern* [dict get $result err]]} {
            lappend problems "stderr '[dict get $result err]' lacks '$pattern'"
        }
        if {[llength $problems] == 0} {
            return fails
        }
        return [join $problems "; "]
    }
}

# Known misses
set misses [dict create]
set missFile [file join $root tests misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

# Run each test file in its own interpreter
set outcomes {}
proc record {name status} {
    lappend ::outcomes $name $status
}
set started [clock milliseconds]
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    puts "== [file tail $file]"
    set child [interp create]
    $child alias record record
    $child eval [list set ::root $root]
    $child eval $support
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        record [file tail $file] failed
    }
    interp delete $child
}

# Sort the outcomes against the known misses
set passed 0
set failed 0
set skipped 0
set unexpected 0
set seen {}
foreach {name status} $outcomes {
    incr $status
    lappend seen $name
    set listed [dict exists $misses $name]
    if {$status eq "failed" && $listed} {
        puts "known miss: $name ([dict get $misses $name])"
    } elseif {$status eq "failed"} {
        puts "FAILED: $name"
        incr unexpected
    } elseif {$status eq "passed" && $listed} {
        puts "listed as a miss but passed: $name"
    }
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "listed as a miss but not run: $name"
    }
}
puts "run took [expr {([clock milliseconds] - $started) / 1000.0}] s"
puts "$passed passed, $failed failed[expr {$skipped > 0 ? ", $skipped skipped" : ""}]"
exit [expr {$unexpected > 0}]

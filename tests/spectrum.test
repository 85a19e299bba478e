# Spectrum and SFDR

package require tcltest
namespace import ::tcltest::*
source [file join $::root meas spectrum.tcl]

set fullScale 0.8

# Spur amplitude in V for a level below full scale in dB
proc below {decibels} {
    return [expr {$::fullScale * 10 ** (-$decibels / 20.0)}]
}

# Write a full-scale tone plus spurs given as bin and amplitude, one held value a line
proc tone {name spurs {cycles 511} {count 1024} {offset 0.0}} {
    set path [file join [scratch $name] record.txt]
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel "# $cycles cycles in $count samples, spurs $spurs"
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$offset + $::fullScale * sin(2 * $pi * $cycles * $index / $count + 0.4)}]
        foreach {bin amplitude} $spurs {
            set value [expr {$value + $amplitude * cos(2 * $pi * $bin * $index / $count)}]
        }
        puts $channel [format %.12g $value]
    }
    close $channel
    return $path
}

# Replace one held value of a record with a line of text
proc garble {path index text} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    lset lines $index $text
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc sfdr {path cycles args} {
    measure spectrum.tcl {} $path $cycles sfdr_db {*}$args
}

# Bin of the largest spur on the report line
proc spurBin {result} {
    if {![regexp {largest spur in bin (\d+)} [dict get $result out] -> bin]} {
        return -code error "no report of the largest spur"
    }
    return $bin
}

# Known answers

test spectrum-1 {spur 70 dB down at the aliased third harmonic} -body {
    set result [sfdr [tone spectrum-1 [list 509 [below 70]]] 511]
    list [within [figure $result sfdr_db] 70.0 0.5] [spurBin $result]
} -result {ok 509}

test spectrum-2 {spur 40 dB down} -body {
    set result [sfdr [tone spectrum-2 [list 509 [below 40]]] 511]
    list [within [figure $result sfdr_db] 40.0 0.5] [spurBin $result]
} -result {ok 509}

test spectrum-3 {doubled spur reads 6.02 dB less} -body {
    set single [figure [sfdr [tone spectrum-3a [list 509 [below 70]]] 511] sfdr_db]
    set double [figure [sfdr [tone spectrum-3b [list 509 [expr {2 * [below 70]}]]] 511] sfdr_db]
    within [expr {$single - $double}] 6.02 0.3
} -result ok

test spectrum-4 {larger spur at the lower bin} -body {
    set result [sfdr [tone spectrum-4 [list 3 [below 60] 509 [below 70]]] 511]
    list [within [figure $result sfdr_db] 60.0 0.5] [spurBin $result]
} -result {ok 3}

test spectrum-5 {larger spur at the higher bin} -body {
    set result [sfdr [tone spectrum-5 [list 3 [below 70] 509 [below 60]]] 511]
    list [within [figure $result sfdr_db] 60.0 0.5] [spurBin $result]
} -result {ok 509}

test spectrum-6 {sign-flipped spur reads the same positive SFDR} -body {
    set plain [figure [sfdr [tone spectrum-6a [list 509 [below 70]]] 511] sfdr_db]
    set result [sfdr [tone spectrum-6b [list 509 [expr {-[below 70]}]]] 511]
    set flipped [figure $result sfdr_db]
    list [within $flipped $plain 1e-6] [expr {$flipped > 0}] [string match "*= -*" [dict get $result out]]
} -result {ok 1 0}

test spectrum-7 {5 mV offset is not a spur} -body {
    set result [sfdr [tone spectrum-7 [list 509 [below 70]] 511 1024 0.005] 511]
    list [within [figure $result sfdr_db] 70.0 0.5] [spurBin $result]
} -result {ok 509}

test spectrum-8 {spur in the Nyquist bin} -body {
    set result [sfdr [tone spectrum-8 [list 512 [below 70]]] 511]
    list [within [figure $result sfdr_db] 70.0 0.5] [spurBin $result]
} -result {ok 512}

test spectrum-9 {spur in bin 1} -body {
    set result [sfdr [tone spectrum-9 [list 1 [below 70]]] 511]
    list [within [figure $result sfdr_db] 70.0 0.5] [spurBin $result]
} -result {ok 1}

test spectrum-10 {499 cycles in 1000 samples} -body {
    set result [sfdr [tone spectrum-10 [list 497 [below 70]] 499 1000] 499]
    list [within [figure $result sfdr_db] 70.0 0.5] [spurBin $result]
} -result {ok 497}

test spectrum-11 {amplitudes of a short record} -body {
    set samples {}
    for {set index 0} {$index < 8} {incr index} {
        lappend samples [expr {0.5 + cos(acos(-1.0) * $index / 4) + 0.25 * (-1) ** $index}]
    }
    lmap amplitude [spectrum::amplitudes $samples] {format %.9f $amplitude}
} -result {0.500000000 1.000000000 0.000000000 0.000000000 0.250000000}

# Spectrum file

proc rows {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return $lines
}

test spectrum-12 {fundamental at 0 dBFS and the spur at -70 dBFS} -body {
    set dir [scratch spectrum-12]
    set output [file join $dir spectrum.dat]
    set result [sfdr [tone spectrum-12 [list 509 [below 70]]] 511 --write $output --full-scale 0.8]
    figure $result sfdr_db
    set lines [rows $output]
    lassign [lindex $lines 512] toneBin frequency toneLevel
    lassign [lindex $lines 510] spurBin spurFrequency spurLevel
    list [lindex $lines 0] [llength $lines] $toneBin [within $frequency [expr {511 / 1024.0}] 1e-7] \
        [within $toneLevel 0.0 0.05] $spurBin [within $spurLevel -70.0 0.5]
} -result {{# bin frequency dbfs} 514 511 ok ok 509 ok}

test spectrum-13 {full scale of half the tone puts it at +6.02 dBFS} -body {
    set dir [scratch spectrum-13]
    set output [file join $dir spectrum.dat]
    figure [sfdr [tone spectrum-13 [list 509 [below 70]]] 511 --write $output --full-scale 0.4] sfdr_db
    within [lindex [lindex [rows $output] 512] 2] 6.02 0.05
} -result ok

# Records that must fail

test spectrum-14 {tone below the expected bin} -body {
    fails [sfdr [tone spectrum-14 [list 3 [below 70]] 509] 511] "tone found in bin 509, expected 511"
} -result fails

test spectrum-15 {tone above the expected bin} -body {
    fails [sfdr [tone spectrum-15 [list 3 [below 70]]] 509] "tone found in bin 511, expected 509"
} -result fails

test spectrum-16 {missing file} -body {
    fails [sfdr [file join [scratch spectrum-16] absent.txt] 511] "missing record"
} -result fails

test spectrum-17 {empty file and comments only} -body {
    set dir [scratch spectrum-17]
    close [open [file join $dir empty.txt] w]
    set channel [open [file join $dir comments.txt] w]
    puts $channel "# held values"
    close $channel
    list [fails [sfdr [file join $dir empty.txt] 511] "holds 0 samples"] \
        [fails [sfdr [file join $dir comments.txt] 511] "holds 0 samples"]
} -result {fails fails}

test spectrum-18 {line of text} -body {
    list [fails [sfdr [garble [tone spectrum-18a {}] 100 held] 511] "line 101 of * is not a finite number: 'held'"] \
        [fails [sfdr [garble [tone spectrum-18b {}] 100 0.12x] 511] "'0.12x'"] \
        [fails [sfdr [garble [tone spectrum-18c {}] 100 "0.1 0.2"] 511] "'0.1 0.2'"]
} -result {fails fails fails}

test spectrum-19 {nan and inf} -body {
    list [fails [sfdr [garble [tone spectrum-19a {}] 5 nan] 511] "'nan'"] \
        [fails [sfdr [garble [tone spectrum-19b {}] 5 -inf] 511] "'-inf'"] \
        [fails [sfdr [garble [tone spectrum-19c {}] 5 1e999] 511] "'1e999'"]
} -result {fails fails fails}

test spectrum-20 {too few samples for the cycles} -body {
    fails [sfdr [tone spectrum-20 {} 499 1000] 511] "511 cycles need more than 1022 samples"
} -result fails

test spectrum-21 {fewer than 64 samples} -body {
    fails [sfdr [tone spectrum-21 {} 5 32] 5] "at least 64"
} -result fails

test spectrum-22 {cycles sharing a factor with the count} -body {
    fails [sfdr [tone spectrum-22 {} 510] 510] "share the factor 2"
} -result fails

test spectrum-23 {bad arguments} -body {
    set path [tone spectrum-23 [list 509 [below 70]]]
    set output [file join [file dirname $path] spectrum.dat]
    list [fails [measure spectrum.tcl {} $path 511] usage] \
        [fails [sfdr $path 511.0] "CYCLES must be"] \
        [fails [sfdr $path 0] "CYCLES must be"] \
        [fails [measure spectrum.tcl {} $path 511 "sfdr db"] "NAME must be"] \
        [fails [sfdr $path 511 --write $output] "needs --full-scale"] \
        [fails [sfdr $path 511 --write $output --full-scale -0.8] "--full-scale must be"] \
        [fails [sfdr $path 511 --full-scale 0.8 --full-scale 0.4] "given twice"] \
        [fails [sfdr $path 511 --window hann] usage] \
        [fails [sfdr $path 511 --write] usage] \
        [file exists $output]
} -result {fails fails fails fails fails fails fails fails fails 0}

cleanupTests

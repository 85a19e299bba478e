# Spectrum of a held record

source [file join [file dirname [info script]] wave.tcl]

namespace eval spectrum {}

# Held values, one a line
proc spectrum::load {path} {
    if {![file isfile $path]} {
        wave::fail "missing record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set samples {}
    set index 0
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![wave::isnumber $line]} {
            wave::fail "line $index of $path is not a finite number: '$line'"
        }
        # Convert with scan because expr reads a leading zero as octal
        lappend samples [scan $line %g]
    }
    return $samples
}

proc spectrum::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# One-sided amplitude of bins 0 to N/2, V peak
proc spectrum::amplitudes {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos(2.0 * $pi * $index / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $index / $count)}]
    }

    # X(k) = sum of x(n) exp(-j 2 pi k n / N)
    set amplitudes {}
    for {set bin 0} {2 * $bin <= $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        set sides [expr {$bin == 0 || 2 * $bin == $count ? 1.0 : 2.0}]
        lappend amplitudes [expr {$sides * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# Clip empty bins at -300 dB so that every row of the spectrum plots
proc spectrum::decibels {ratio} {
    return [expr {20.0 * log10(max($ratio, 1e-15))}]
}

proc spectrum::write {path amplitudes count fullScale} {
    if {[catch {open $path w} channel]} {
        wave::fail "cannot write $path: $channel"
    }
    puts $channel "# bin frequency dbfs"
    set bin 0
    foreach amplitude $amplitudes {
        puts $channel [format "%d %.8f %.4f" $bin [expr {double($bin) / $count}] \
            [decibels [expr {$amplitude / $fullScale}]]]
        incr bin
    }
    close $channel
}

proc spectrum::main {arguments} {
    set usage "usage: spectrum.tcl FILE CYCLES NAME ?--write SPECTRUM.dat --full-scale VOLTS?"
    lassign $arguments path cyclesText name
    set options [lrange $arguments 3 end]
    if {[llength $arguments] < 3 || [llength $options] % 2 != 0} {
        wave::fail $usage
    }

    # Check the arguments
    if {![regexp {^[1-9][0-9]{0,8}$} $cyclesText]} {
        wave::fail "CYCLES must be a positive whole number, not '$cyclesText'"
    }
    scan $cyclesText %d cycles
    if {![regexp {^\w+$} $name]} {
        wave::fail "NAME must be a single word, not '$name'"
    }
    set output ""
    set fullScale ""
    foreach {option value} $options {
        switch -- $option {
            --write {
                if {$output ne ""} {
                    wave::fail "--write is given twice"
                }
                set output $value
            }
            --full-scale {
                if {$fullScale ne ""} {
                    wave::fail "--full-scale is given twice"
                }
                if {![wave::isnumber $value] || !($value > 0)} {
                    wave::fail "--full-scale must be a positive peak amplitude in V, not '$value'"
                }
                set fullScale [scan $value %g]
            }
            default {
                wave::fail $usage
            }
        }
    }
    if {$output ne "" && $fullScale eq ""} {
        wave::fail "--write needs --full-scale"
    }

    # Check the record is coherent
    set samples [load $path]
    set count [llength $samples]
    if {$count < 64} {
        wave::fail "$path holds $count samples, at least 64 are needed"
    }
    if {2 * $cycles >= $count} {
        wave::fail "$cycles cycles need more than [expr {2 * $cycles}] samples, $path holds $count"
    }
    set common [gcd $cycles $count]
    if {$common != 1} {
        wave::fail "$cycles cycles and $count samples share the factor $common"
    }
    puts "read $count samples from $path, $cycles cycles expected"

    # Find the largest spur in bins 1 to N/2
    set amplitudes [amplitudes $samples]
    set tone [lindex $amplitudes $cycles]
    set spurBin ""
    for {set bin 1} {$bin < [llength $amplitudes]} {incr bin} {
        if {$bin != $cycles && ($spurBin eq "" || [lindex $amplitudes $bin] > $spur)} {
            set spurBin $bin
            set spur [lindex $amplitudes $bin]
        }
    }
    if {$spur >= $tone} {
        wave::fail "tone found in bin $spurBin, expected $cycles"
    }
    if {$spur == 0} {
        wave::fail "every bin but the tone is empty, so the SFDR is unbounded"
    }
    set sfdr [expr {20.0 * log10($tone / $spur)}]

    puts [format "fundamental in bin %d, amplitude %.6g V, largest spur in bin %d at %.2f dBc" \
        $cycles $tone $spurBin [expr {-$sfdr}]]
    puts [format "offset %.4g mV in bin 0, not counted" [expr {[tcl::mathop::+ {*}$samples] / $count * 1e3}]]
    if {$fullScale ne ""} {
        puts [format "fundamental at %.3f dBFS for a full scale of %g V peak" \
            [decibels [expr {$tone / $fullScale}]] $fullScale]
    }
    if {$output ne ""} {
        write $output $amplitudes $count $fullScale
        puts "wrote bins 0 to [expr {[llength $amplitudes] - 1}] to $output"
    }
    wave::report [list $name $sfdr]
}

# Run only as a script, not when sourced
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    wave::run spectrum.tcl {
        spectrum::main $::argv
    }
}

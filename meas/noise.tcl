# Held noise estimate

source [file join [file dirname [info script]] wave.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

proc noise::main {rates} {
    variable boltzmann
    if {[llength $rates] == 0} {
        wave::fail "usage: noise.tcl RATE... (5m, 1m25)"
    }
    set log [file join [wave::env SIGNOFF_DIR] run.log]
    set kelvin [expr {[wave::envnumber SIGNOFF_TEMP] + 273.15}]
    if {$kelvin <= 0} {
        wave::fail "SIGNOFF_TEMP lies below absolute zero"
    }
    if {[llength [lsort -unique $rates]] != [llength $rates]} {
        wave::fail "a rate is given twice"
    }

    set figures {}
    foreach rate $rates {
        if {$rate ni {5m 1m25}} {
            wave::fail "unknown rate '$rate'"
        }
        lassign [wave::logfigures $log [list noise_amp_${rate}_uv noise_beta_${rate} noise_cs_${rate}_pf]] \
            amplifier beta capacitance
        if {!($amplifier > 0)} {
            wave::fail "noise_amp_${rate}_uv must be positive, not $amplifier"
        }
        if {!($beta > 0 && $beta <= 1)} {
            wave::fail "noise_beta_${rate} must lie in (0, 1], not $beta"
        }
        if {!($capacitance > 0)} {
            wave::fail "noise_cs_${rate}_pf must be positive, not $capacitance"
        }

        # Sampled term 2kT/(beta Cs) in uV^2
        set sampled [expr {2.0 * $boltzmann * $kelvin / ($beta * $capacitance * 1e-12) * 1e12}]
        set total [expr {sqrt($amplifier ** 2 + $sampled)}]
        puts [format "noise %s is an estimate from .noise plus kT/C: amplifier %.2f uV, sampled %.2f uV rms at %.2f K" \
            $rate $amplifier [expr {sqrt($sampled)}] $kelvin]
        lappend figures noise_${rate}_uv $total
    }
    wave::report $figures
}

wave::run noise.tcl {
    noise::main $argv
}

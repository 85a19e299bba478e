# Model bench: block decks, parameter fits, the whole circuit and the model

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fullScale 1.6
    variable rates {5m 1m25}
    variable period {5m 200 1m25 800}
    variable rateLevel {5m 1 1m25 0}
    variable grid {}
    variable levels {-0.8 0.8}
    variable leadPeriods 6
    variable toneSamples 1024
    variable toneCycles 511
}

# Deck text with the project's fixtures written in and the deck's own cell netlists left out,
# which the signoff netlist replaces
proc bench::expand {path} {
    variable root
    if {![file isfile $path]} {
        wave::fail "missing deck $path"
    }
    set channel [open $path]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> included]} {
            if {[string match */build/netlist/* $included]} {
                continue
            }
            if {[string match $root/benches/* $included] || [string match $root/spice/* $included]} {
                lappend out "* from [string range $included [string length $root/] end]"
                lappend out [expand $included]
                continue
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Run one deck in its own folder: title, corner header, cells, parameters, then the body
proc bench::simulate {name body {params {}}} {
    set dir [file join [wave::env SIGNOFF_DIR] $name]
    file mkdir $dir
    set deck "* model bench: $name at corner [wave::env SIGNOFF_CORNER]\n"
    append deck ".include [wave::env SIGNOFF_HEADER]\n.include [wave::env SIGNOFF_NETLIST]\n"
    foreach {key value} $params {
        append deck ".param $key=$value\n"
    }
    append deck $body\n
    if {![string match -nocase "*\n.end*" $deck]} {
        append deck ".end\n"
    }
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel

    puts "running $name"
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open [file join $dir run.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        wave::fail "ngspice failed on $name: $message (see $dir/run.log)"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small} $line]} {
            wave::fail "ngspice reported '[string trim $line]' on $name (see $dir/run.log)"
        }
    }
    return $dir
}

proc bench::columns {path names} {
    if {![file isfile $path]} {
        wave::fail "the deck wrote no $path"
    }
    return [wave::load $path $names]
}

# Run one of the project's measure scripts on a deck's folder, as signoff runs a post step
proc bench::measure {dir script args} {
    variable root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh $root/meas/$script {*}$args 2>@1} output]
    array set ::env $saved
    if {$status} {
        wave::fail "$script failed on $dir: $output"
    }
    return $output
}

# The whole circuit's step pattern and source resistance, read from the benches that set them

proc bench::readText {path} {
    if {![file isfile $path]} {
        wave::fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::stepPattern {{path ""}} {
    variable root
    if {$path eq ""} {
        set path $root/benches/sh_steps.spice
    }
    set text [readText $path]
    if {![regexp -line {^\.param c1=(\S+) c2=(\S+) c3=(\S+) fs=(\S+)$} $text -> c1 c2 c3 fs]
            || ![regexp -line {^\.param t0=\{(\d+)\*period-period/4\}$} $text -> lead]
            || ![regexp -line {^vsrcp srcp 0 pwl\(0 (\S+) } $text -> start]} {
        wave::fail "$path does not set the step pattern as the model bench reads it"
    }
    return [list lead $lead start $start commons [list $c1 $c2 $c3] fullScale $fs]
}

proc bench::sourceResistance {{path ""}} {
    variable root
    if {$path eq ""} {
        set path $root/benches/sh_fixture.spice
    }
    if {![regexp -line {^rinp srcp inp (\S+)$} [readText $path] -> ohms] || ![wave::isnumber $ohms]} {
        wave::fail "$path has no input source resistance rinp"
    }
    return $ohms
}

# Switch resistance against level

proc bench::ron {} {
    variable root
    set dir [simulate ron [expand $root/benches/model/ron.sp]]
    lassign [columns $dir/ron.dat {@scale ron_in ron_cm}] level ronIn ronCm
    foreach value [concat $ronIn $ronCm] {
        if {!($value > 0)} {
            wave::fail "a switch resistance is not positive: $value"
        }
    }
    set points {}
    set values {}
    foreach x $level y $ronIn {
        lappend points $x
        lappend values [expr {min($y, 1e9)}]
    }
    set mid [wave::at $level $ronCm 0.9]
    puts [format "S1 %.1f to %.1f ohm over %.2f to %.2f V, S3 %.1f ohm at 0.9 V" \
        [tcl::mathfunc::min {*}$ronIn] [tcl::mathfunc::max {*}$ronIn] [lindex $level 0] [lindex $level end] $mid]
    return [list ron_level $points ron_in $values ron_cm $mid]
}

# Clock generator windows

proc bench::clockWindows {rate} {
    variable root
    variable period
    set ns [dict get $period $rate]
    set dir [simulate clk_$rate [expand $root/benches/model/clk.sp] [list period ${ns}n]]
    lassign [wave::logfigures $dir/run.log {track_ns window_ns sample_delay_ns}] track window delay
    if {!($track > 0 && $window > 0 && $window < $ns / 2.0)} {
        wave::fail "clock windows out of range at $rate: track $track ns, hold $window ns"
    }
    puts [format "clock %s: track %.2f ns, hold window %.2f ns, PH1E %.2f ns after CLK" $rate $track $window $delay]
    return [list track [expr {$track * 1e-9}] window [expr {$window * 1e-9}]]
}

# Feedback factor, sampling capacitor and held noise, from the noise bench

proc bench::noise {} {
    variable root
    variable rates
    set dir [simulate noise [expand $root/benches/noise.sp]]
    set output [measure $dir noise.tcl {*}$rates]
    set channel [open $dir/noise.log w]
    puts $channel $output
    close $channel
    set result {}
    foreach rate $rates {
        lassign [wave::logfigures $dir/noise.log [list noise_${rate}_uv]] held
        lassign [wave::logfigures $dir/run.log [list noise_beta_$rate noise_cs_${rate}_pf]] beta cs
        puts [format "rate %s: beta %.4f, Cs %.4f pF, held noise %.1f uV rms (estimate)" $rate $beta $cs $held]
        dict set result $rate [list beta $beta cs [expr {$cs * 1e-12}] noise_rms [expr {$held * 1e-6}]]
    }
    return $result
}

# Open-loop transfer as input against output at three top-plate common modes

proc bench::transfer {} {
    variable root
    variable rates
    variable grid
    set dir [simulate dc [expand $root/benches/model/dc.sp]]
    set result {}
    foreach rate $rates {
        set entries [list vod_grid $grid vx {0.9 0.09}]
        foreach cm {810 900 990} key {vid_low vid_mid vid_high} {
            lassign [columns $dir/dc_${rate}_$cm.dat {vid vod}] vid vod
            lappend entries $key [fit::inverse $vid $vod $grid]
        }
        set mid [dict get $entries vid_mid]
        set end [lindex $mid end]
        puts [format "rate %s: Vid %.1f uV at Vod %.2f V, %.1f uV at 0 V" $rate [expr {$end * 1e6}] \
            [lindex $grid end] [expr {[wave::at $grid $mid 0.0] * 1e6}]]
        dict set result $rate $entries
    }
    return $result
}

# Phase sources and input for a run of mid-scale periods, then one step and a long hold

proc bench::pwl {name node start edges vdd} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach time $edges {
        lappend points [format %.6e $time] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [format %.6e [expr {$time + 0.3e-9}]] [expr {$level * $vdd}]
    }
    return "v$name ${node}s 0 pwl([join $points { }])\nr$name ${node}s $node 50\n"
}

proc bench::stepSources {periodSeconds count level cm hold} {
    set vdd [wave::envnumber SIGNOFF_VDD]
    set ph1 {}
    set ph1e {}
    set ph2 {}
    set ph2e {}
    set ph2l {}
    for {set k 0} {$k <= $count} {incr k} {
        set fall [expr {$k * $periodSeconds + $periodSeconds / 2.0}]
        lappend ph1e [expr {$fall - 0.5e-9}]
        lappend ph1 $fall
        lappend ph2 [expr {$fall + 1.5e-9}]
        lappend ph2e [expr {$fall + 1.5e-9}]
        lappend ph2l [expr {$fall + 1.8e-9}]
        if {$k < $count} {
            set rise [expr {($k + 1) * $periodSeconds}]
            lappend ph2l [expr {$rise - 1.2e-9}]
            lappend ph2e [expr {$rise - 2.4e-9}]
            lappend ph2 [expr {$rise - 1.5e-9}]
            lappend ph1 $rise
            lappend ph1e $rise
        }
    }
    set out ""
    foreach {name start edges} [list ph1 1 $ph1 ph1b 0 $ph1 ph1e 1 $ph1e ph1eb 0 $ph1e \
            ph2 0 $ph2 ph2b 1 $ph2 ph2e 0 $ph2e ph2eb 1 $ph2e ph2l 0 $ph2l ph2lb 1 $ph2l] {
        append out [pwl $name $name $start $edges $vdd]
    }
    set change [expr {$count * $periodSeconds - $periodSeconds / 4.0}]
    foreach node {srcp srcn} sign {1 -1} {
        set value [expr {$cm + $sign * $level / 2.0}]
        append out "v$node $node 0 pwl(0 $cm [format %.6e $change] $cm [format %.6e [expr {$change + 0.2e-9}]] $value)\n"
    }
    set start [expr {$count * $periodSeconds + $periodSeconds / 2.0 + 1.5e-9 + 0.15e-9}]
    return [list $out $start [expr {$start + $hold}]]
}

# Closed-loop step of the core in its hold configuration

proc bench::step {rate level window} {
    variable root
    variable period
    variable rateLevel
    variable leadPeriods
    set seconds [expr {[dict get $period $rate] * 1e-9}]
    lassign [stepSources $seconds $leadPeriods $level 0.9 [expr {3.0 * $window}]] sources start stop
    set body "$sources\n[expand $root/benches/model/step.spice]\n"
    append body ".ic v(cmc)=0.62\n"
    append body ".save v(outp) v(outn) v(lap) v(lbp) v(lan) v(lbn)\n"
    append body ".tran 0.1n [format %.6e $stop] 0 1n\n"
    append body ".control\nrun\nlet held = v(lap)-v(lbp)-v(lan)+v(lbn)\nlet vod = v(outp)-v(outn)\n"
    append body "set wr_singlescale\nset wr_vecnames\nwrdata step.dat held vod\n.endc\n.end\n"
    set tag [expr {$level < 0 ? "minus" : "plus"}]
    set dir [simulate step_${rate}_$tag $body [list rate [dict get $rateLevel $rate]]]
    lassign [columns $dir/step.dat {@scale held}] time held

    # mid-scale value read as the whole-circuit bench reads it, between the PH2E and PH2 falls of
    # the last lead-in hold, then the step from the last PH2 rise
    set mid [wave::at $time $held [expr {$start - $seconds / 2.0 - 3.6e-9}]]
    set t {}
    set y {}
    foreach now $time value $held {
        if {$now >= $start} {
            lappend t [expr {$now - $start}]
            lappend y $value
        }
    }
    return [list t $t y $y mid $mid]
}

proc bench::settlingFit {rate window} {
    variable levels
    set slews {}
    set taus {}
    set amplitudes {}
    set tails {}
    set steps {}
    foreach level $levels {
        set record [step $rate $level $window]
        set t [dict get $record t]
        set y [dict get $record y]
        set final [lindex $y end]
        set slew [fit::slew $t $y $final]
        set tau [fit::settling $t $y $final 0.01 0.002]

        # the tail is what is left once slewing and five main-pole time constants are over, and
        # not before a third of the window, by which any ringing has gone; at most 0.6 of the window
        set residual {}
        foreach time $t value $y {
            lappend residual [expr {$value - $final}]
        }
        set from [expr {min(max(abs($final) / $slew + 5.0 * $tau, $window / 3.0), 0.6 * $window)}]
        lassign [fit::tail $t $residual $from [lindex $t end] \
            [fit::logGrid [expr {max(3.0 * $tau, $window / 10.0)}] [expr {20.0 * $window}] 41]] a tauTail c
        lappend slews $slew
        lappend taus $tau
        lappend tails $tauTail
        lappend amplitudes [expr {-$a / ($final + $c)}]
        dict set steps $level [list held [wave::at $t $y $window] mid [dict get $record mid]]
        puts [format "rate %s step %+.1f V: SR %.1f V/us, tau %.2f ns, tail %.3g of the step at %.1f ns, held %.6f V at the window end" \
            $rate $level [expr {$slew * 1e-6}] [expr {$tau * 1e9}] [expr {-$a / ($final + $c)}] \
            [expr {$tauTail * 1e9}] [wave::at $t $y $window]]
    }
    set count [llength $levels]
    return [list slew [expr {[::tcl::mathop::+ {*}$slews] / $count}] \
        tau1 [expr {[::tcl::mathop::+ {*}$taus] / $count}] \
        pf_amp [expr {[::tcl::mathop::+ {*}$amplitudes] / $count}] \
        tau_pf [expr {[::tcl::mathop::+ {*}$tails] / $count}] \
        steps $steps]
}

# Held offset and the injection's gain and square terms: what the step deck holds at the window
# end beyond the model without them, through its three held values (mid-scale and the two steps)
proc bench::injection {rate entries steps} {
    variable period
    variable levels
    lassign $levels minus plus
    if {$minus != -$plus} {
        wave::fail "the injection fit needs steps of equal size and opposite sign, not $levels"
    }
    set dir [wave::env SIGNOFF_DIR]
    set trial $dir/params_${rate}_trial.txt
    fit::writeParams $trial [concat $entries {inj_offset 0 inj_gain 0 inj_square 0}]
    set stimulus $dir/calibration_$rate.txt
    set channel [open $stimulus w]
    foreach level [list 0 0 $minus 0 $plus 0] {
        puts $channel "[expr {0.9 + $level / 2.0}] [expr {0.9 - $level / 2.0}]"
    }
    close $channel
    set run [model calibration_$rate $trial [list +mode=steps +period=[dict get $period $rate] \
        +stimulus=$stimulus +out=held.txt +noise=0]]
    set held [lmap sample [heldSamples $run/held.txt] {lindex $sample 1}]

    set offset [expr {[dict get $steps $minus mid] - [lindex $held 1]}]
    set plusLeft [expr {[dict get $steps $plus held] - [lindex $held 4] - $offset}]
    set minusLeft [expr {[dict get $steps $minus held] - [lindex $held 2] - $offset}]
    set gain [expr {($plusLeft - $minusLeft) / (2.0 * $plus)}]
    set square [expr {($plusLeft + $minusLeft) / (2.0 * $plus * $plus)}]
    puts [format "rate %s: held offset %.3f mV, injection gain %.3g, square term %.3g /V" \
        $rate [expr {$offset * 1e3}] $gain $square]
    return [list inj_offset $offset inj_gain $gain inj_square $square]
}

# Model runs

proc bench::compile {} {
    variable root
    set dir [wave::env SIGNOFF_DIR]
    set status [catch {exec iverilog -g2012 -o $dir/model.vvp \
        $root/model/genfold_sh_model.sv $root/model/genfold_sh_model_tb.sv 2>@1} message]
    if {$status} {
        wave::fail "iverilog failed: $message"
    }
}

proc bench::model {name params arguments} {
    set dir [file join [wave::env SIGNOFF_DIR] $name]
    file mkdir $dir
    file copy -force $params $dir/params.txt
    set status [catch {exec sh -c "cd '$dir' && vvp -n ../model.vvp [join $arguments { }] > vvp.log 2>&1"} message]
    set channel [open $dir/vvp.log]
    set log [read $channel]
    close $channel
    if {$status || [regexp {FATAL|ERROR} $log]} {
        wave::fail "model run $name failed: [string trim $log]"
    }
    return $dir
}

# Held samples of a steps run, one "sample input held" line each
proc bench::heldSamples {path} {
    if {![file isfile $path]} {
        wave::fail "the model wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set samples {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        lassign $line index input held
        if {![wave::isnumber $input] || ![wave::isnumber $held]} {
            wave::fail "garbled model output line '$line' in $path"
        }
        lappend samples [list $input $held]
    }
    return $samples
}

# The whole circuit's step pattern as per-sample inputs: the lead-in at mid-scale, then -FS, +FS,
# -FS and mid-scale at each input common mode
proc bench::pattern {path steps} {
    set channel [open $path w]
    for {set k 0} {$k < [dict get $steps lead]} {incr k} {
        puts $channel "[dict get $steps start] [dict get $steps start]"
    }
    set half [expr {[dict get $steps fullScale] / 2.0}]
    foreach cm [dict get $steps commons] {
        foreach sign {-1 1 -1 0} {
            puts $channel "[expr {$cm + $sign * $half}] [expr {$cm - $sign * $half}]"
        }
    }
    close $channel
}

# End-of-hold errors of each group after the lead-in, positive and negative steps against
# mid-scale, % of 1.6 V
proc bench::groupErrors {samples lead} {
    variable fullScale
    set errors {}
    foreach {low high back mid} [lrange $samples $lead end] {
        if {$mid eq ""} {
            wave::fail "the model's step run ends inside a group"
        }
        lassign $mid inMid heldMid
        foreach sample [list $high $back] {
            lassign $sample input held
            lappend errors [expr {abs(($held - $heldMid) - ($input - $inMid)) / $fullScale * 100.0}]
        }
    }
    if {[llength $errors] != 6} {
        wave::fail "[llength $errors] step errors from the model, 6 expected"
    }
    return $errors
}

# Largest difference between the model's and the transistors' errors, step by step
proc bench::agreement {modelErrors transistorErrors} {
    if {[llength $modelErrors] != [llength $transistorErrors] || [llength $modelErrors] == 0} {
        wave::fail "[llength $modelErrors] model errors against [llength $transistorErrors] transistor errors"
    }
    set worst 0.0
    foreach modelError $modelErrors transistorError $transistorErrors {
        set worst [expr {max($worst, abs($modelError - $transistorError))}]
    }
    return $worst
}

# Errors of each group, positive then negative, from the lines that meas/sh.tcl prints
proc bench::parseGroups {output} {
    set errors {}
    set expected 1
    foreach line [split $output \n] {
        if {[string match "group *" $line]} {
            if {![regexp {^group (\d+) from \S+ us error positive (\S+) % negative (\S+) % offset \S+ mV$} \
                    $line -> group positive negative]
                    || $group != $expected || ![wave::isnumber $positive] || ![wave::isnumber $negative]} {
                wave::fail "unread group line '$line'"
            }
            lappend errors $positive $negative
            incr expected
        }
    }
    if {[llength $errors] != 6} {
        wave::fail "[llength $errors] step errors from the whole circuit, 6 expected"
    }
    return $errors
}

# Transistor errors from the whole-circuit bench, the same six in the same order
proc bench::whole {rate lead} {
    variable root
    variable period
    set dir [simulate sh_$rate [expand $root/benches/sh_$rate.sp]]
    return [parseGroups [measure $dir sh.tcl steps [expr {$lead * [dict get $period $rate]}]]]
}

proc bench::main {} {
    variable root
    variable rates
    variable grid
    variable period
    variable toneSamples
    variable toneCycles
    variable fullScale
    set dir [wave::env SIGNOFF_DIR]
    set peak [expr {$fullScale / 2.0}]
    set grid {}
    for {set k -17} {$k <= 17} {incr k} {
        lappend grid [expr {$k * 0.05}]
    }

    # block decks
    set switches [ron]
    set noise [noise]
    set transfers [transfer]
    compile
    set steps [stepPattern]
    pattern $dir/pattern.txt $steps
    set lead [dict get $steps lead]

    set figures {}
    foreach rate $rates {
        set ns [dict get $period $rate]
        set clock [clockWindows $rate]
        set window [dict get $clock window]
        set settle [settlingFit $rate $window]
        set entries [concat [list r_source [sourceResistance]] $switches $clock [dict get $noise $rate] \
            [dict get $transfers $rate]]
        foreach key {slew tau1 pf_amp tau_pf} {
            lappend entries $key [dict get $settle $key]
        }

        set params $dir/params_$rate.txt
        fit::writeParams $params [concat $entries [injection $rate $entries [dict get $settle steps]]]

        # the model and the transistors on the whole circuit's step pattern, noise off
        set run [model steps_$rate $params \
            [list +mode=steps +period=$ns +stimulus=$dir/pattern.txt +out=held.txt +noise=0]]
        set modelErrors [groupErrors [heldSamples $run/held.txt] $lead]
        set transistorErrors [whole $rate $lead]
        set names [concat {*}[lmap cm [dict get $steps commons] {list "-FS to +FS at $cm V" "+FS to -FS at $cm V"}]]
        foreach modelError $modelErrors transistorError $transistorErrors name $names {
            puts [format "rate %s, %s: model %.4f %%, transistors %.4f %%" $rate $name $modelError $transistorError]
        }
        lappend figures agree_${rate}_pct [agreement $modelErrors $transistorErrors]

        # full-scale coherent tone near Nyquist, noise on
        set seed [expr {[info exists ::env(SIGNOFF_SEED)] && [string is entier -strict $::env(SIGNOFF_SEED)] \
            ? $::env(SIGNOFF_SEED) : 1}]
        set run [model tone_$rate $params [list +mode=tone +period=$ns +samples=$toneSamples \
            +cycles=$toneCycles +amplitude=$peak +out=tone.txt +noise=1 +seed=[expr {$seed + 1}]]]
        set status [catch {exec tclsh $root/meas/spectrum.tcl $run/tone.txt $toneCycles sfdr \
            --write $dir/spectrum_$rate.dat --full-scale $peak 2>@1} output]
        if {$status} {
            wave::fail "spectrum failed at $rate: $output"
        }
        if {![regexp -line {^sfdr = (\S+)$} $output -> sfdr]} {
            wave::fail "no SFDR in the spectrum output at $rate"
        }
        foreach line [split $output \n] {
            if {![string match "sfdr = *" $line]} {
                puts "rate $rate tone: $line"
            }
        }
        lappend figures sfdr_${rate}_db $sfdr
    }
    puts "every figure above comes from the model or its block decks at corner [wave::env SIGNOFF_CORNER], except the transistor errors, which come from the whole circuit"
    wave::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::run bench.tcl {
        bench::main
    }
}

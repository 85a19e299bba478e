# Split of the end-of-hold error

source [file join [file dirname [info script]] .. meas sh.tcl]

namespace eval split {
    variable fullScale 1.6
    variable nodes {topp topn n3 n4 pfp pfn}
    # Levels of the long holds in split_record.spice, differential input in V
    variable holdLevels {-0.8 0.8 -0.8 0.0 0.1 -0.1}
    # Start of the pf node's regression after the hold begins; the main pole has settled by then
    variable settle 100e-9
    # Averaging windows for the core's nodes, ending before the PH2E fall: the steps' and the long holds'
    variable lead 0.5e-9
    variable stepWindow 5e-9
    variable holdWindow 200e-9
}

proc split::percent {volts} {
    variable fullScale
    return [expr {$volts / $fullScale * 100.0}]
}

# Read the samples and the core's nodes

# Samples of one run from a time on, with the core's nodes of its own file beside them
proc split::samples {dir dataName nodeName from} {
    variable nodes
    variable trace

    # Read the run with sh.tcl, which reads sh.dat of SIGNOFF_DIR, from a copy in a folder of its own
    set folder [file join $dir $dataName.sh]
    file delete -force $folder
    file mkdir $folder
    set dataPath [file join $dir $dataName.dat]
    if {![file isfile $dataPath]} {
        wave::fail "missing data file $dataPath"
    }
    file copy $dataPath [file join $folder sh.dat]
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    try {
        set samples [sh::load]
    } finally {
        set ::env(SIGNOFF_DIR) $saved
        file delete -force $folder
    }
    set time $sh::time

    # Check that the node file shares the time steps
    set nodePath [file join $dir $nodeName.dat]
    set columns [wave::load $nodePath [list time {*}$nodes]]
    set nodeTime [lindex $columns 0]
    if {[llength $nodeTime] != [llength $time]} {
        wave::fail "$nodePath has [llength $nodeTime] time points, $dataName.dat has [llength $time]"
    }
    foreach now $time other $nodeTime {
        if {abs($now - $other) > 1e-15 + 1e-9 * abs($now)} {
            wave::fail [format "$nodePath and $dataName.dat differ in time at %.6f us" [expr {$now * 1e6}]]
        }
    }
    lassign [lrange $columns 1 end] topP topN n3 n4 pfP pfN
    set trace($dataName) [list $time $sh::output \
        [lmap p $topP n $topN {expr {$n - $p}}] \
        [lmap a $n3 b $n4 {expr {$a - $b}}] \
        [lmap p $pfP n $pfN {expr {$p - $n}}]]

    set samples [sh::since $samples $from]
    sh::requirePaired $samples
    return $samples
}

# Add the core's nodes before each sample's capture, at its sampling and at its hold start
proc split::measure {samples dataName window} {
    variable trace
    variable lead
    lassign $trace($dataName) time output vid fold pf
    set result {}
    foreach sample $samples {
        set sampled [dict get $sample sampled]
        set rise [dict get $sample rise]
        if {$rise eq ""} {
            wave::fail [format "no PH2 rise after the sample at %.4f us" [expr {$sampled * 1e6}]]
        }

        # Average the nodes over a window that ends just before the PH2E fall
        # The next stage holds the output from there, and the PH2E edge then kicks the output and the
        # core's input by up to 0.3 mV before sh.tcl's read. The average smooths the integration's ripple.
        set end [expr {[dict get $sample hold] - $lead}]
        set start [expr {$end - $window}]
        if {$start <= $rise} {
            wave::fail [format "the hold of the sample at %.4f us is shorter than the averaging window" \
                [expr {$sampled * 1e6}]]
        }
        dict set sample end $end
        dict set sample error [expr {[dict get $sample held] - [dict get $sample input]}]
        dict set sample vout [wave::mean $time $output $start $end]
        dict set sample vid [wave::mean $time $vid $start $end]
        dict set sample fold [expr {[wave::mean $time $fold $start $end] - [wave::at $time $fold $sampled]}]
        dict set sample pf [wave::mean $time $pf $start $end]
        dict set sample pfStart [wave::at $time $pf $rise]
        lappend result $sample
    }
    return $result
}

# Least squares

# Solve the normal equations of y = b0 + b1 x1 + b2 x2 ..., with the regressors centred
proc split::fit {rows ys} {
    set count [llength $ys]
    set width [llength [lindex $rows 0]]
    if {$count < $width + 2} {
        wave::fail "$count samples for a fit of [expr {$width + 1}] terms, at least [expr {$width + 2}] are needed"
    }
    set means {}
    for {set j 0} {$j < $width} {incr j} {
        lappend means [expr {[::tcl::mathop::+ {*}[lmap row $rows {lindex $row $j}]] / double($count)}]
    }
    set yMean [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]

    # Build the centred normal equations
    set matrix [lrepeat $width [lrepeat [expr {$width + 1}] 0.0]]
    foreach row $rows y $ys {
        set centred [lmap x $row mean $means {expr {$x - $mean}}]
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $centred $i] * [lindex $centred $j]}]
            }
            lset matrix $i $width [expr {[lindex $matrix $i $width] + [lindex $centred $i] * ($y - $yMean)}]
        }
    }

    # Scale each regressor to unit spread, so that the pivot test does not depend on its units
    set scales {}
    for {set i 0} {$i < $width} {incr i} {
        set spread [lindex $matrix $i $i]
        if {!($spread > 0)} {
            wave::fail "regressor [expr {$i + 1}] of the fit does not vary over the samples"
        }
        lappend scales [expr {1.0 / sqrt($spread)}]
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] * [lindex $scales $i] * [lindex $scales $j]}]
        }
        lset matrix $i $width [expr {[lindex $matrix $i $width] * [lindex $scales $i]}]
    }

    # Eliminate with partial pivoting
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-9} {
            wave::fail "the fit is singular: the regressors move together over the samples"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $width]
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set slopes [lmap value $solution scale $scales {expr {$value * $scale}}]
    set offset $yMean
    foreach slope $slopes mean $means {
        set offset [expr {$offset - $slope * $mean}]
    }
    foreach value [list $offset {*}$slopes] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            wave::fail "the fit gives no finite coefficient"
        }
    }
    return [list $offset {*}$slopes]
}

# Slope of the core's input against the pf node over a long hold, from the settle time to the capture
proc split::pfSlope {sample} {
    variable settle
    variable trace
    lassign $trace(hold) time - vid - pf
    set from [expr {[dict get $sample rise] + $settle}]
    set to [dict get $sample end]
    set pfs {}
    set vids {}
    foreach now $time v $vid p $pf {
        if {$now >= $from && $now <= $to} {
            lappend pfs $p
            lappend vids $v
        }
    }
    if {[llength $pfs] < 10} {
        wave::fail [format "only %d points in the long hold from %.4f us, the pf slope needs 10" \
            [llength $pfs] [expr {$from * 1e6}]]
    }
    set span [expr {[tcl::mathfunc::max {*}$pfs] - [tcl::mathfunc::min {*}$pfs]}]
    if {$span < 1e-4} {
        wave::fail [format "the pf node moves %.4f mV in the long hold from %.4f us, too little for its slope" \
            [expr {$span * 1e3}] [expr {$from * 1e6}]]
    }
    return [wave::lsq $pfs $vids]
}

# The split

# Parts of one sample's core input before its capture, against the long hold of the same input
proc split::parts {sample long pfMid slope gain isMid} {
    set static [expr {[dict get $long vid] + ([dict get $sample vout] - [dict get $long vout]) / $gain}]
    set away [expr {[dict get $sample pf] - [dict get $long pf]}]
    if {$isMid} {
        set carried 1.0
    } else {
        set start [expr {[dict get $sample pfStart] - [dict get $long pf]}]
        if {abs($start) < 1e-6} {
            wave::fail "the pf node starts the hold at its static value, so its settling can't be split"
        }
        set carried [expr {([dict get $sample pfStart] - $pfMid) / $start}]
    }
    return [dict create \
        linear [expr {[dict get $sample vout] / $gain}] \
        static $static \
        memory [expr {$slope * $carried * $away}] \
        unsettled [expr {$slope * (1.0 - $carried) * $away}] \
        pfMemory [expr {$carried * $away}] \
        rest [expr {[dict get $sample vid] - $static - $slope * $away}]]
}

proc split::line {name volts} {
    puts [format "  %-44s %+8.4f %%  %+8.4f mV" $name [percent $volts] [expr {$volts * 1e3}]]
}

proc split::main {arguments} {
    variable holdLevels
    variable stepWindow
    variable holdWindow
    lassign $arguments fromText
    if {[llength $arguments] != 1} {
        wave::fail "usage: split.tcl FROM_NS"
    }
    set from [sh::nanoseconds $fromText FROM_NS]
    set dir [wave::env SIGNOFF_DIR]

    # Read the judged steps and the long holds
    set steps [measure [samples $dir sh sh_split $from] sh $stepWindow]
    set count [llength $steps]
    if {$count < 8 || $count % 4 != 0} {
        wave::fail "$count judged samples after the start time, the fit needs two or more whole groups of four"
    }
    puts "$count judged samples from [expr {$from * 1e6}] us"
    set holds [samples $dir hold hold_split 0]
    if {[llength $holds] < [llength $holdLevels]} {
        wave::fail "[llength $holds] samples in the long-hold run, it holds [llength $holdLevels] levels"
    }
    set holds [measure [lrange $holds end-[expr {[llength $holdLevels] - 1}] end] hold $holdWindow]
    foreach hold $holds level $holdLevels {
        if {abs([dict get $hold input] - $level) > 1e-3} {
            wave::fail [format "long hold of %.4f V where %.4f V belongs" [dict get $hold input] $level]
        }
    }
    lassign $holds - longHigh longLow longMid longUp longDown
    set holdCommon [dict get $longHigh inputCommon]
    puts [format "%d long holds at %.3f V input common mode" [llength $holds] $holdCommon]

    # Fit the held error on the core's input and the fold nodes
    set rows [lmap sample $steps {list [dict get $sample vid] [dict get $sample fold]}]
    set errors [lmap sample $steps {dict get $sample error}]
    lassign [fit $rows $errors] offset slope coupling
    if {!($slope < 0)} {
        wave::fail [format "the fit gives the core's input a slope of %.4f, not a negative one" $slope]
    }
    set beta [expr {-1.0 / $slope}]
    set residuals {}
    foreach sample $steps error $errors {
        lappend residuals [expr {$error - $offset - $slope * [dict get $sample vid] - $coupling * [dict get $sample fold]}]
    }
    set largest [wave::worst max [lmap value $residuals {expr {abs($value)}}]]
    set rms [expr {sqrt([::tcl::mathop::+ {*}[lmap value $residuals {expr {$value ** 2}}]] / [llength $residuals])}]
    puts [format "fit of err = offset - Vid/beta + c d(n3 - n4) on %d samples:" $count]
    puts [format "  beta %.4f, c %.5f, offset %.4f mV, residual largest %.4f mV, rms %.4f mV" \
        $beta $coupling [expr {$offset * 1e3}] [expr {$largest * 1e3}] [expr {$rms * 1e3}]]

    # Find the worst step, over all groups and at the long holds' common mode
    set worst {}
    set worstHere {}
    set group 0
    set index 0
    foreach {low high back mid} $steps {
        incr group
        foreach {sample name} [list $high "-FS to +FS" $back "+FS to -FS"] {
            set step [dict create group $group name $name sample $sample mid $mid \
                index [expr {$index + ($name eq "-FS to +FS" ? 1 : 2)}] midIndex [expr {$index + 3}] \
                error [sh::deviation $sample $mid] common [dict get $mid inputCommon]]
            if {$worst eq "" || abs([dict get $step error]) > abs([dict get $worst error])} {
                set worst $step
            }
            if {abs([dict get $step common] - $holdCommon) < 1e-3
                    && ($worstHere eq "" || abs([dict get $step error]) > abs([dict get $worstHere error]))} {
                set worstHere $step
            }
        }
        incr index 4
    }
    if {$worstHere eq ""} {
        wave::fail [format "no judged step at the long holds' input common mode of %.3f V" $holdCommon]
    }
    puts [format "worst step: %s at %.3f V input common mode, group %d, error %.4f %%" [dict get $worst name] \
        [dict get $worst common] [dict get $worst group] [percent [dict get $worst error]]]
    if {[dict get $worst index] != [dict get $worstHere index]} {
        puts [format "the split is of the worst step at %.3f V, the long holds' common mode" $holdCommon]
    }

    # Gain at mid-scale from the holds at +FS/8 and -FS/8
    set gain [expr {([dict get $longUp vout] - [dict get $longDown vout]) / ([dict get $longUp vid] - [dict get $longDown vid])}]
    if {!($gain > 0)} {
        wave::fail [format "the long holds at +/-FS/8 give a gain of %.4g" $gain]
    }

    # Split the core's input of the step and of its mid-scale reference
    set sample [dict get $worstHere sample]
    set mid [dict get $worstHere mid]
    set long [expr {[dict get $worstHere name] eq "-FS to +FS" ? $longHigh : $longLow}]
    set pfMid [dict get $longMid pf]
    set slopeStep [pfSlope $long]
    set slopeMid [pfSlope $longMid]
    set parts [parts $sample $long $pfMid $slopeStep $gain 0]
    set partsMid [parts $mid $longMid $pfMid $slopeMid $gain 1]
    foreach name {linear static memory unsettled rest} {
        set delta($name) [expr {[dict get $parts $name] - [dict get $partsMid $name]}]
    }
    set terms [list \
        "static, linear (mid-scale gain)" [expr {$slope * $delta(linear)}] \
        "static, compression" [expr {$slope * ($delta(static) - $delta(linear))}] \
        "pf node not settled at the capture" [expr {$slope * $delta(unsettled)}] \
        "pf memory of the previous sample" [expr {$slope * $delta(memory)}] \
        "fold-node coupling, c (n3 - n4)" [expr {$coupling * ([dict get $sample fold] - [dict get $mid fold])}] \
        "rest of -Vid/beta (slewing, main pole)" [expr {$slope * $delta(rest)}] \
        "fit residual (charge injection, other)" [expr {[lindex $residuals [dict get $worstHere index]] \
            - [lindex $residuals [dict get $worstHere midIndex]]}]]
    set total 0.0
    foreach {name value} $terms {
        set total [expr {$total + $value}]
    }
    set error [dict get $worstHere error]
    if {abs($total - $error) > 1e-9} {
        wave::fail [format "the terms add to %.6f mV, the error is %.6f mV" [expr {$total * 1e3}] [expr {$error * 1e3}]]
    }

    # Print the split
    puts ""
    puts "Definitions. err is the held value less the input, as sh.tcl reads it. Vid is v(topn) - v(topp),"
    puts "  the core's INP less INN, and d(n3 - n4) the change of the fold nodes from the PH1E fall; both are"
    puts "  averaged over the 5 ns that end 0.5 ns before the PH2E fall, where the next stage captures."
    puts "  Each term is its part of the step's error against its mid-scale reference, in the fitted model."
    puts "  Static: Vid at the end of a 1.2 us hold of the same input (mean of its last 200 ns), moved to the"
    puts "  step's output with the mid-scale gain; linear is the output over that gain, compression the rest."
    puts "  pf is v(pfp) - v(pfn). Its distance from the long hold's end, times the slope of Vid on pf over"
    puts "  that hold, is the pf part of Vid. It splits in the ratio of the distances at the PH2 rise: the"
    puts "  part by which the pf node starts away from the mid-scale hold's end is memory of the previous"
    puts "  sample, the part from the mid-scale value to the static one is not settled."
    puts "  The rest of Vid is slewing and the main pole; the fit residual holds charge injection and the rest."
    puts ""
    puts [format "Mid-scale gain %.1f dB; slope of Vid on pf %.5f (step's hold) and %.5f (mid-scale hold)" \
        [expr {20.0 * log10($gain)}] $slopeStep $slopeMid]
    puts [format "pf before the capture against the long hold's end: step %+.2f mV (memory %+.2f), mid-scale %+.2f mV (memory %+.2f)" \
        [expr {([dict get $sample pf] - [dict get $long pf]) * 1e3}] [expr {[dict get $parts pfMemory] * 1e3}] \
        [expr {([dict get $mid pf] - $pfMid) * 1e3}] [expr {[dict get $partsMid pfMemory] * 1e3}]]
    puts ""
    puts [format "Split of the %s step at %.3f V input common mode, group %d, in %% of 1.6 V and mV:" \
        [dict get $worstHere name] $holdCommon [dict get $worstHere group]]
    foreach {name value} $terms {
        line $name $value
    }
    line "end-of-hold error" $error
    puts ""

    wave::report [list \
        split_err_pct [percent $error] \
        split_beta $beta \
        split_c $coupling \
        split_residual_mv [expr {$largest * 1e3}] \
        split_gain_db [expr {20.0 * log10($gain)}] \
        split_linear_pct [percent [lindex $terms 1]] \
        split_compression_pct [percent [lindex $terms 3]] \
        split_unsettled_pct [percent [lindex $terms 5]] \
        split_memory_pct [percent [lindex $terms 7]] \
        split_coupling_pct [percent [lindex $terms 9]] \
        split_rest_pct [percent [lindex $terms 11]] \
        split_fit_pct [percent [lindex $terms 13]]]
}

wave::run split.tcl {
    split::main $::argv
}

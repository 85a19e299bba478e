# Tests of the curve data script

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratchRoot [file join $root build curves test]

# Folder of one case, emptied first, holding what signoff leaves beside every run
proc scratch {name {vdd 1.8} {extracted 1}} {
    set dir [file join $::scratchRoot $name]
    file delete -force $dir
    file mkdir $dir
    writeFile [file join $dir run.sp] "* run at tt, $vdd V, 27 C\n.param vdd=$vdd\n.end\n.param vdd=$vdd\n"
    set core [dict get {0 "* genfold_core" 1 "* genfold_core, extracted by Magic"
        project "* genfold_core, extracted by the project"} $extracted]
    writeFile [file join $dir cells.spice] "* The cells of bench test\n$core\n.subckt genfold_core VDD VSS\n.ends\n"
    return $dir
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# File of lines directly under the scratch folder
proc scratchFile {name lines} {
    file mkdir $::scratchRoot
    writeFile [file join $::scratchRoot $name] "[join $lines \n]\n"
}

# Columns as ngspice wrdata writes them with wr_singlescale and wr_vecnames
proc writeData {path names columns} {
    set lines [list " [join [lmap name $names {format %-17s $name}] { }]"]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        lappend lines " [join [lmap column $columns {format %.10e [lindex $column $row]}] { }]"
    }
    writeFile $path "[join $lines \n]\n"
}

# Run tools/curves.tcl and return its exit code, output and error output
proc curves {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] tools/curves.tcl {*}$args} output options]} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    foreach line [split $output \n] {
        puts "    | $line"
    }
    return [list $code $output]
}

# "fails" when the script exited non-zero with the pattern in its output
proc fails {result pattern} {
    lassign $result code output
    if {$code == 0} {
        return "exit code 0"
    }
    if {![string match -nocase *$pattern* $output]} {
        return "output lacks '$pattern'"
    }
    return fails
}

proc passes {result} {
    lassign $result code output
    expr {$code == 0 ? "passes" : "exit code $code"}
}

# Rows of a data file that the script wrote, past its two comment lines
proc rows {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    return $lines
}

proc column {path index} {
    lmap line [rows $path] {lindex $line $index}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, expected $expected +/- $tolerance"}
}

# Interpolate a column of a written file at x
proc valueAt {path xIndex yIndex x} {
    set xs [column $path $xIndex]
    set ys [column $path $yIndex]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x0 <= $x && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return "outside"
}

# sh.dat with one 200 ns period a sample on a 0.5 ns grid. PH1E falls at 98.75 ns, PH2 rises over
# RAMP ns from 100.5 ns and falls at 198.75 ns, and PH2E rises at 102.75 ns and falls at 197.75 ns.
# The input moves to the next sample's at 150 ns. The load reads held + 10 mV until 190 ns and then
# 5 mV per volt of input more than held until 198 ns, so that only a read halfway from the PH2E fall
# to the PH2 fall gives held. Vod rises to held with tau from PH2's crossing of half the supply.
proc shData {dir samples {vdd 1.8} {tau 5e-9} {ramp 0.5}} {
    set period 200e-9
    set count [llength $samples]
    set crossing [expr {100.5 + $ramp / 2.0}]
    foreach name {time srcP srcN ph1e ph2e ph2 outP outN loadP loadN idd} {
        set $name {}
    }
    set steps [expr {round($count * $period / 0.5e-9)}]
    for {set step 0} {$step < $steps} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set k [expr {int(floor($t / $period + 1e-9))}]
        set u [expr {($t - $k * $period) * 1e9}]
        set now [lindex $samples $k]
        set next [lindex $samples [expr {$u < 150 ? $k : min($k + 1, $count - 1)}]]
        set input [dict get $next input]
        set common [expr {[dict exists $next common] ? [dict get $next common] : 0.9}]
        set target [dict get $now held]
        set high [expr {$u >= 101 && $u < 199}]
        set decoy [expr {$u < 190 ? 0.01 : ($u < 198 ? 0.005 * [dict get $now input] : 0)}]
        set held [expr {$high ? $target + $decoy : 0}]
        set vod [expr {$u >= $crossing && $u < 199 ? $target * (1 - exp(-($u - $crossing) * 1e-9 / $tau)) : 0}]
        set phase [expr {$u < 100.5 || $u >= 199 ? 0 : min(1.0, ($u - 100.5) / $ramp)}]
        lappend time $t
        lappend srcP [expr {$common + $input / 2}]
        lappend srcN [expr {$common - $input / 2}]
        lappend ph1e [expr {$u >= 1 && $u < 99 ? $vdd : 0}]
        lappend ph2 [expr {$phase * $vdd}]
        lappend ph2e [expr {$u >= 103 && $u < 198 ? $vdd : 0}]
        lappend outP [expr {0.9 + $vod / 2}]
        lappend outN [expr {0.9 - $vod / 2}]
        lappend loadP [expr {$held / 2}]
        lappend loadN [expr {-$held / 2}]
        lappend idd 1e-4
    }
    writeData [file join $dir sh.dat] {time src_p src_n ph1e ph2e ph2 outp outn loadp loadn idd} \
        [list $time $srcP $srcN $ph1e $ph2e $ph2 $outP $outN $loadP $loadN $idd]
}

# A sample whose held value is its input with an error in % of 1.6 V and an offset of 0.2 mV
proc sample {input error {common 0.9}} {
    dict create input $input common $common held [expr {$input + 0.2e-3 + $error / 100.0 * 1.6}]
}

proc warmup {} {
    lrepeat 8 [sample 0 0]
}

# ---- staircase

set staircase {-0.8 0.03 -0.6 0.02 -0.4 -0.01 -0.2 0.005 0 0 0.2 -0.004 0.4 0.012 0.6 -0.02 0.8 -0.06}

proc levelsCase {name {printedErrors {}} {vdd 1.8} {extracted 1}} {
    global staircase
    set dir [scratch $name $vdd $extracted]
    set samples [warmup]
    set lines {}
    set index 0
    foreach {input error} $staircase {
        lappend samples [sample $input $error]
        incr index
        set printed [expr {[llength $printedErrors] ? [lindex $printedErrors $index-1] : abs($error)}]
        lappend lines [format "level %d input %.6f V held %.6f V error %.4f %%" $index $input \
            [dict get [lindex $samples end] held] $printed]
    }
    shData $dir $samples $vdd
    writeFile [file join $dir post.log] "[join $lines \n]\nerr_max_pct = 0.06\n"
    return $dir
}

test levels-signed "the staircase gives each level's signed error, both signs" -body {
    set dir [levelsCase levels]
    set out [file join $dir levels.dat]
    list [passes [curves levels $dir {} $out]] [column $out 0] \
        [lmap value [column $out 1] {format %.4f $value}]
} -result [list passes {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8} \
    {0.0300 0.0200 -0.0100 0.0050 0.0000 -0.0040 0.0120 -0.0200 -0.0600}]

test levels-low-supply "the phases are read at half of the run's own supply" -body {
    set dir [levelsCase levels_low {} 1.1]
    set out [file join $dir levels.dat]
    list [passes [curves levels $dir {} $out]] [format %.4f [lindex [column $out 1] end]]
} -result {passes -0.0600}

test levels-disagree "a level that post.log prints otherwise fails" -body {
    set dir [levelsCase levels_disagree {0.0300 0.0200 0.0100 0.0050 0.0000 0.0040 0.0120 0.0400 0.0600}]
    fails [curves levels $dir {} [file join $dir levels.dat]] "level 8"
} -result fails

test levels-project "a run on the merged extraction that the configuration names passes" -body {
    set dir [levelsCase levels_project {} 1.8 project]
    passes [curves levels $dir {} [file join $dir levels.dat]]
} -result passes

test levels-schematic "a run on the core's schematic fails" -body {
    set dir [levelsCase levels_schematic {} 1.8 0]
    fails [curves levels $dir {} [file join $dir levels.dat]] "extracted"
} -result fails

test levels-missing "a missing sh.dat fails" -body {
    set dir [levelsCase levels_missing]
    file delete [file join $dir sh.dat]
    fails [curves levels $dir {} [file join $dir levels.dat]] "missing data file"
} -result fails

test levels-garbled "a garbled sh.dat fails" -body {
    set dir [levelsCase levels_garbled]
    set channel [open [file join $dir sh.dat] a]
    puts $channel " 4.2e-06 0.9 0.9 x 0 0 0.9 0.9 0 0 1e-4"
    close $channel
    fails [curves levels $dir {} [file join $dir levels.dat]] "non-numeric"
} -result fails

# ---- settling of the step at 0.9 V, between decoy steps at 0.8 V and 1.0 V

proc settleCase {name {printed {0.0500 0.0300 0.0700}} {vdd 1.8} {ramp 0.5}} {
    set dir [scratch $name $vdd]
    set samples [warmup]
    set lines {}
    set group 0
    foreach common {0.8 0.9 1.0} positive {0.05 0.03 -0.07} {
        incr group
        set start [expr {([llength $samples] * 200 + 98.75) * 1e-3}]
        lappend samples [sample -0.8 0 $common] [sample 0.8 $positive $common] [sample -0.8 0.01 $common] \
            [sample 0 0 $common]
        lappend lines [format "group %d from %.4f us error positive %s %% negative 0.0100 %% offset 0.200 mV" \
            $group $start [lindex $printed $group-1]]
    }
    lappend samples [sample 0 0]
    shData $dir $samples $vdd 5e-9 $ramp
    writeFile [file join $dir post.log] "[join $lines \n]\nerr_pos_pct = 0.07\n"
    return $dir
}

test settle-known "the hold after -FS at 0.9 V starts at the PH2 rise and settles with its tau" -body {
    set dir [settleCase settle]
    set out [file join $dir settle.dat]
    set held [expr {0.8 + 0.2e-3 + 0.03 / 100.0 * 1.6}]
    list [passes [curves settle $dir {} $out]] \
        [within [valueAt $out 0 1 20.0] [expr {$held * (1 - exp(-4))}] 0.5e-3] \
        [within [valueAt $out 0 2 20.0] [expr {$held * exp(-4)}] 0.5e-3] \
        [within [lindex [column $out 0] end] 98.0 0.01]
} -result {passes ok ok ok}

test settle-supply "the PH2 rise is taken at half of the run's own supply on a slow edge" -body {
    set dir [settleCase settle_supply {0.0500 0.0300 0.0700} 1.2 10]
    set out [file join $dir settle.dat]
    set held [expr {0.8 + 0.2e-3 + 0.03 / 100.0 * 1.6}]
    list [passes [curves settle $dir {} $out]] [within [valueAt $out 0 2 20.0] [expr {$held * exp(-4)}] 0.5e-3] \
        [within [lindex [column $out 0] end] 93.25 0.01]
} -result {passes ok ok}

test settle-marks "the PH2E fall is given to the plot, 97 ns after the PH2 rise" -body {
    set dir [settleCase settle_marks]
    curves settle $dir {} [file join $dir settle.dat]
    set channel [open [file join $dir settle.gp] r]
    set text [read $channel]
    close $channel
    regexp {ph2e_fall_ns = (\S+)} $text -> fall
    within $fall 97.0 0.01
} -result ok

test settle-wrong-group "post.log's error of a decoy group in place of 0.9 V fails" -body {
    set dir [settleCase settle_wrong {0.0500 0.0500 0.0700}]
    fails [curves settle $dir {} [file join $dir settle.dat]] "post.log has 0.0500"
} -result fails

test settle-no-step "no step at 0.9 V fails" -body {
    set dir [scratch settle_none]
    shData $dir [concat [warmup] [list [sample -0.8 0 0.8] [sample 0.8 0 0.8] [sample -0.8 0 0.8] [sample 0 0]]]
    writeFile [file join $dir post.log] "group 1 from 1.6990 us error positive 0.0000 % negative 0.0000 % offset 0.200 mV\n"
    fails [curves settle $dir {} [file join $dir settle.dat]] "0 steps"
} -result fails

# ---- hold loop: 80 dB at 1 kHz falling 20 dB a decade, phase -135 deg at the crossing, 10 MHz

proc loopCase {name margin {rate 5m}} {
    set dir [scratch $name]
    set frequencies {}
    set gains {}
    set phases {}
    for {set step 0} {$step <= 280} {incr step} {
        set frequency [expr {1e3 * 10 ** ($step / 40.0)}]
        lappend frequencies $frequency
        lappend gains [expr {80 - 20 * log10($frequency / 1e3)}]
        lappend phases [expr {-90 - 45 * (log10($frequency) - 6)}]
    }
    writeData [file join $dir loop_$rate.dat] {frequency loop_db loop_deg} [list $frequencies $gains $phases]
    writeFile [file join $dir run.log] "pm_${rate}_deg = $margin\nugf_${rate}_mhz = 10\n"
    return $dir
}

test loop-known "the loop data keep frequency, gain and phase and agree with the margin" -body {
    set dir [loopCase loop 45]
    set out [file join $dir loop.dat]
    list [passes [curves loop $dir 5m $out]] [within [valueAt $out 0 1 1e5] 40 1e-6] \
        [within [valueAt $out 0 2 1e7] -135 1e-6]
} -result {passes ok ok}

test loop-disagree "a margin unlike run.log's fails" -body {
    set dir [loopCase loop_disagree 60]
    fails [curves loop $dir 5m [file join $dir loop.dat]] "run.log has 60"
} -result fails

test loop-rate "a rate with no data file fails" -body {
    set dir [loopCase loop_rate 45]
    fails [curves loop $dir 1m25 [file join $dir loop.dat]] "missing data file"
} -result fails

# ---- DC transfer: Vod = 1.2 tanh(g Vid / 1.2) with g at 76 dB

proc dcCase {name printed {swap 0} {rate 5m}} {
    set dir [scratch $name]
    set gain [expr {10 ** (76 / 20.0)}]
    set inputs {}
    set outPs {}
    set outNs {}
    for {set step -400} {$step <= 400} {incr step} {
        set input [expr {$step * 1e-6}]
        set vod [expr {1.2 * tanh($gain * $input / 1.2) * ($swap ? -1 : 1)}]
        lappend inputs $input
        lappend outPs [expr {0.9 + $vod / 2}]
        lappend outNs [expr {0.9 - $vod / 2}]
    }
    writeData [file join $dir dc_${rate}_o900_i900_up.dat] {v-sweep vid outp outn} \
        [list [lmap x $inputs {expr {$x * 300}}] $inputs $outPs $outNs]
    writeFile [file join $dir post.log] "gain_${rate}_o900_i900_db = $printed\n"
    return $dir
}

test dc-known "the slope is 76 dB at the crossing and 2.5 dB less at Vod = 0.6 V" -body {
    set dir [dcCase dc 76.0]
    set out [file join $dir dc.dat]
    list [passes [curves dc $dir 5m $out]] [within [valueAt $out 0 1 0.1] [expr {1.2 * tanh(0.631 / 1.2)}] 2e-3] \
        [within [valueAt $out 1 2 0.0] 76 0.01] [within [valueAt $out 1 2 0.6] [expr {76 + 20 * log10(0.75)}] 0.05]
} -result {passes ok ok ok}

test dc-disagree "a gain 6 dB from post.log's fails" -body {
    set dir [dcCase dc_disagree 70.0]
    fails [curves dc $dir 5m [file join $dir dc.dat]] "post.log fits 70.0"
} -result fails

test dc-swapped "swapped outputs fail" -body {
    set dir [dcCase dc_swapped 76.0 1]
    fails [curves dc $dir 5m [file join $dir dc.dat]] "does not rise"
} -result fails

# ---- L against Vod: 0.65 - 0.3 Vod^2, ota_pf's three points beside it

proc pfCase {name {printed {0.458 0.65 0.458}} {count 17} {drift 0} {rate 5m}} {
    set dir [scratch $name]
    set vods {}
    set lows {}
    set highs {}
    for {set index 0} {$index < $count} {incr index} {
        set vod [expr {-0.8 + 0.1 * $index}]
        set loop [expr {0.65 - 0.3 * $vod ** 2}]
        lappend vods [expr {$vod + 2e-6}]
        lappend lows [expr {$loop * (1 + ($index == 4 ? $drift : 0))}]
        lappend highs $loop
    }
    writeData [file join $dir curve_pf_$rate.dat] {vod loop_low loop_high} [list $vods $lows $highs]
    set reference [scratch ${name}_ota_pf]
    lassign $printed bottom mid top
    writeFile [file join $reference run.log] \
        "loop_bot_${rate}_o900_i900 = $bottom\nloop_mid_${rate}_o900_i900 = $mid\nloop_top_${rate}_o900_i900 = $top\n"
    return [list $dir $reference]
}

test pf-known "L follows Vod and matches ota_pf at mid-scale and both ends" -body {
    lassign [pfCase pf] dir reference
    set out [file join $dir pf.dat]
    list [passes [curves pf $dir 5m $out $reference]] [within [valueAt $out 0 1 0.5] 0.575 1e-4] \
        [within [valueAt $out 0 1 -0.5] 0.575 1e-4]
} -result {passes ok ok}

test pf-disagree "L at mid-scale unlike ota_pf's fails" -body {
    lassign [pfCase pf_disagree {0.458 0.66 0.458}] dir reference
    fails [curves pf $dir 5m [file join $dir pf.dat] $reference] "loop_mid_5m_o900_i900 is 0.66"
} -result fails

test pf-ends-swapped "L at the swing ends swapped against ota_pf fails" -body {
    lassign [pfCase pf_ends {0.458 0.65 0.5}] dir reference
    fails [curves pf $dir 5m [file join $dir pf.dat] $reference] "loop_top_5m_o900_i900"
} -result fails

test pf-drift "a point that moves by 2 % between 1 Hz and 10 Hz fails" -body {
    lassign [pfCase pf_drift {0.458 0.65 0.458} 17 0.02] dir reference
    fails [curves pf $dir 5m [file join $dir pf.dat] $reference] "at 1 Hz"
} -result fails

test pf-short "a sweep short of a point fails" -body {
    lassign [pfCase pf_short {0.458 0.65 0.458} 16] dir reference
    fails [curves pf $dir 5m [file join $dir pf.dat] $reference] "16 points"
} -result fails

# ---- noise: 10 nV/sqrt(Hz) from 1 Hz to 100 MHz is 100 uV rms

proc noiseCase {name printed {rate 5m}} {
    set dir [scratch $name]
    set frequencies {}
    for {set step 0} {$step <= 160} {incr step} {
        lappend frequencies [expr {10 ** ($step / 20.0)}]
    }
    writeData [file join $dir noise_$rate.dat] {frequency onoise_spectrum} \
        [list $frequencies [lrepeat [llength $frequencies] 10e-9]]
    writeFile [file join $dir run.log] "noise_amp_${rate}_uv = $printed\n"
    return $dir
}

test noise-known "the density is given in nV/sqrt(Hz) and its total agrees with run.log" -body {
    set dir [noiseCase noise 100]
    set out [file join $dir noise.dat]
    list [passes [curves noise $dir 5m $out]] [lsort -unique [column $out 1]]
} -result {passes 10}

test noise-disagree "a total half of run.log's fails" -body {
    set dir [noiseCase noise_disagree 200]
    fails [curves noise $dir 5m [file join $dir noise.dat]] "run.log has 200"
} -result fails

# ---- model spectra

test spectrum-good "a spectrum with its header, rising bins and fractions up to 0.5 passes" -body {
    passes [curves spectrum [scratchFile good.dat {"# bin frequency level" "0 0 -80" "1 0.25 -1.2" "2 0.5 -95"}]]
} -result passes

test spectrum-missing "a missing model spectrum fails" -body {
    file delete [file join $scratchRoot none.dat]
    fails [curves spectrum [file join $scratchRoot none.dat]] "missing file"
} -result fails

test spectrum-header "a spectrum without its '#' header fails" -body {
    fails [curves spectrum [scratchFile bare.dat {"0 0 -80" "1 0.25 -1.2"}]] "header"
} -result fails

test spectrum-garbled "a line of two fields fails" -body {
    fails [curves spectrum [scratchFile short.dat {"# bin frequency level" "0 0 -80" "1 0.25"}]] "line 3"
} -result fails

test spectrum-order "bins out of order fail" -body {
    fails [curves spectrum [scratchFile order.dat {"# bin frequency level" "1 0.25 -1" "0 0 -80"}]] "does not follow"
} -result fails

test spectrum-range "a frequency above half the sample rate fails" -body {
    fails [curves spectrum [scratchFile range.dat {"# bin frequency level" "0 0 -80" "1 0.75 -1"}]] "outside"
} -result fails

# ---- outcome of a signoff sim run

test ran-figures "a run that printed figures ran, though a row missed" -body {
    passes [curves ran [scratchFile figures.log {"ota_pf tt: loop_mid_5m=0.65, tau_pf_5m_ns=74.2 and 80 more"
        "row tau_pf_5m, missed on the schematic: 74.2 ns (at most 12) at tt" "Not a sign-off."}] ota_pf]
} -result passes

test ran-silent "a run that printed no figure ran" -body {
    passes [curves ran [scratchFile silent.log {"curve_pf tt: no line 'name = number' was printed"}] curve_pf]
} -result passes

test ran-fault "one failed run of two fails" -body {
    fails [curves ran [scratchFile fault.log {"noise tt temp=27: noise_amp_5m_uv=144.85, noise_5m_uv=174.99"
        "noise tt temp=125: ngspice: timestep too small; see run.log"}] noise] "noise tt temp=125 did not run"
} -result fails

test ran-absent "a log without the bench fails" -body {
    fails [curves ran [scratchFile absent.log {"sh_5m tt: err_pos_pct=0.02"}] sh_levels] "no outcome of sh_levels"
} -result fails

# ---- whole extraction

test extract-missing "a run that is not there fails" -body {
    file mkdir [file join $scratchRoot empty]
    fails [curves extract [file join $scratchRoot empty]] "missing run folder"
} -result fails

# Copy a case into a run folder of a whole set, adding its logs to those already there
proc merge {source target} {
    file mkdir $target
    foreach path [glob -directory $source *] {
        set destination [file join $target [file tail $path]]
        if {[file extension $path] eq ".log" && [file exists $destination]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set channel [open $destination a]
            puts -nonewline $channel $text
            close $channel
        } else {
            file copy -force $path $destination
        }
    }
}

test extract-whole "a whole set of runs is read in one pass, the second of each kind as the first" -body {
    set base [file join $scratchRoot whole]
    file delete -force $base
    foreach corner {tt ss_hot} {
        merge [levelsCase whole_levels_$corner] [file join $base ${corner}_sh_levels spec sh_levels $corner]
        merge [settleCase whole_settle_$corner] [file join $base ${corner}_sh_5m spec sh_5m $corner]
        foreach rate {5m 1m25} {
            merge [loopCase whole_loop_${corner}_$rate 45 $rate] [file join $base ${corner}_hold_pm spec hold_pm $corner]
            merge [dcCase whole_dc_${corner}_$rate 76.0 0 $rate] [file join $base ${corner}_ota_dc spec ota_dc $corner]
        }
    }
    foreach rate {5m 1m25} {
        lassign [pfCase whole_pf_$rate {0.458 0.65 0.458} 17 0 $rate] dir reference
        merge $dir [file join $base tt_curve_pf spec curve_pf tt]
        merge $reference [file join $base tt_ota_pf spec ota_pf tt]
        merge [noiseCase whole_noise_$rate 100 $rate] [file join $base tt_noise spec noise tt_temp_27]
    }
    merge [noiseCase whole_noise_tt_hot 100] [file join $base tt_noise spec noise tt_temp_125]
    merge [noiseCase whole_noise_ss_hot 100] [file join $base ss_hot_noise spec noise ss_hot_temp_125]

    set data [file join $base data]
    set held [expr {0.8 + 0.2e-3 + 0.03 / 100.0 * 1.6}]
    list [passes [curves extract $base]] [llength [glob -directory $data *.dat]] \
        [format %.4f [lindex [column [file join $data levels_ss_hot.dat] 1] end]] \
        [within [valueAt [file join $data settle_ss_hot.dat] 0 2 20.0] [expr {$held * exp(-4)}] 0.5e-3] \
        [within [valueAt [file join $data dc_1m25_ss_hot.dat] 1 2 0.0] 76 0.01]
} -result {passes 18 -0.0600 ok ok}

# Report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

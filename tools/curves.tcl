# Datasheet curve data

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas sh.tcl]

namespace eval curves {
    variable fullScale 1.6
    variable commonMode 0.9

    # Samples are taken from here on, as genfold.toml has meas/sh.tcl take them
    variable from 1600e-9

    # Runs of make curves: configuration, corner, bench
    variable runs {
        signoff/genfold.toml tt sh_levels
        signoff/genfold.toml ss_hot sh_levels
        signoff/genfold.toml tt sh_5m
        signoff/genfold.toml ss_hot sh_5m
        signoff/genfold.toml tt hold_pm
        signoff/genfold.toml ss_hot hold_pm
        signoff/genfold.toml tt ota_dc
        signoff/genfold.toml ss_hot ota_dc
        signoff/genfold.toml tt ota_pf
        signoff/genfold.toml tt noise
        signoff/genfold.toml ss_hot noise
        checks/curves.toml tt curve_pf
    }

    # Data files drawn from them: kind, corner, bench, the run's case folder, rate, file, and for L
    # the bench that it must agree with
    variable extracts {
        {levels tt sh_levels tt {} levels_tt.dat}
        {levels ss_hot sh_levels ss_hot {} levels_ss_hot.dat}
        {settle tt sh_5m tt {} settle_tt.dat}
        {settle ss_hot sh_5m ss_hot {} settle_ss_hot.dat}
        {loop tt hold_pm tt 5m loop_5m_tt.dat}
        {loop ss_hot hold_pm ss_hot 5m loop_5m_ss_hot.dat}
        {loop tt hold_pm tt 1m25 loop_1m25_tt.dat}
        {loop ss_hot hold_pm ss_hot 1m25 loop_1m25_ss_hot.dat}
        {dc tt ota_dc tt 5m dc_5m_tt.dat}
        {dc ss_hot ota_dc ss_hot 5m dc_5m_ss_hot.dat}
        {dc tt ota_dc tt 1m25 dc_1m25_tt.dat}
        {dc ss_hot ota_dc ss_hot 1m25 dc_1m25_ss_hot.dat}
        {pf tt curve_pf tt 5m pf_5m_tt.dat ota_pf}
        {pf tt curve_pf tt 1m25 pf_1m25_tt.dat ota_pf}
        {noise tt noise tt_temp_27 5m noise_5m_tt_27.dat}
        {noise tt noise tt_temp_125 5m noise_5m_tt_125.dat}
        {noise ss_hot noise ss_hot_temp_125 5m noise_5m_ss_hot_125.dat}
        {noise tt noise tt_temp_27 1m25 noise_1m25_tt_27.dat}
    }
}

proc curves::percent {volts} {
    variable fullScale
    return [expr {$volts / $fullScale * 100.0}]
}

proc curves::readText {path} {
    if {![file isfile $path]} {
        wave::fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write columns under a comment that names the source, then a comment of column names
proc curves::write {path source names columns} {
    set count [llength [lindex $columns 0]]
    if {$count == 0} {
        wave::fail "no rows for $path"
    }
    foreach name $names column $columns {
        if {[llength $column] != $count} {
            wave::fail "column $name of $path has [llength $column] rows, not $count"
        }
        foreach value $column {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                wave::fail "column $name of $path holds '$value'"
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by tools/curves.tcl from $source"
    puts $channel "# [join $names { }]"
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap column $columns {format %.9g [lindex $column $row]}] " "]
    }
    close $channel
    puts [format "wrote %s, %d rows" $path $count]
}

# Supply of a run from the .param lines that signoff writes into its deck
proc curves::supply {dir} {
    set path [file join $dir run.sp]
    set values [lsort -unique [lmap {line value} [regexp -all -inline -line {^\.param vdd=(\S+)$} [readText $path]] {set value}]]
    if {[llength $values] != 1 || ![wave::isnumber [lindex $values 0]] || !([lindex $values 0] > 0)} {
        wave::fail "no single positive supply in the .param vdd lines of $path"
    }
    return [lindex $values 0]
}

# Every curve is labelled as drawn from the extracted core, so a run on its schematic must stop here.
# signoff heads the core "extracted by Magic" for its own extraction and "extracted by the project"
# for the merged one that the configurations name.
proc curves::requireExtracted {dir} {
    set cells [readText [file join $dir cells.spice]]
    if {![regexp -line {^\* genfold_core, extracted by (Magic|the project)$} $cells]} {
        wave::fail "[file join $dir cells.spice] does not hold the extracted genfold_core"
    }
}

# Lines of a log that match a pattern, each as the list of its captures
proc curves::matches {path pattern} {
    set result {}
    foreach line [split [readText $path] \n] {
        set captures [lrange [regexp -inline $pattern $line] 1 end]
        if {[llength $captures] > 0} {
            lappend result $captures
        }
    }
    return $result
}

# Samples of a sh.dat, read by meas/sh.tcl itself, with the run's supply as its threshold
proc curves::loadHold {dir} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) [supply $dir]
    set status [catch {sh::load} samples options]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    if {$status} {
        return -options $options $samples
    }
    sh::requirePaired $samples
    foreach sample $samples {
        set rise [dict get $sample rise]
        if {$rise eq "" || $rise > [dict get $sample hold]} {
            wave::fail [format "no PH2 rise between the PH1E fall at %.4f us and its hold" \
                [expr {[dict get $sample sampled] * 1e6}]]
        }
    }
    return [list $samples $sh::time $sh::output]
}

# Signed error of a sample against a reference sample, % of full scale
proc curves::heldError {sample reference} {
    percent [expr {([dict get $sample held] - [dict get $reference held]) \
        - ([dict get $sample input] - [dict get $reference input])}]
}

# Kinds of curve data

# Signed held error of the staircase against its input, checked against the levels that post.log prints
proc curves::levels {dir rate out} {
    variable from
    lassign [loadHold $dir] samples
    set samples [sh::since $samples $from]
    set printed [matches [file join $dir post.log] \
        {^level (\d+) input (\S+) V held (\S+) V error (\S+) %$}]
    if {[llength $printed] < 3 || [llength $printed] != [llength $samples]} {
        wave::fail "post.log prints [llength $printed] levels, sh.dat gives [llength $samples]"
    }

    # Find mid-scale
    set mid [lindex $samples 0]
    foreach sample $samples {
        if {abs([dict get $sample input]) < abs([dict get $mid input])} {
            set mid $sample
        }
    }
    if {abs([dict get $mid input]) > 1e-3} {
        wave::fail "no mid-scale level in [file join $dir sh.dat]"
    }

    set inputs {}
    set errors {}
    foreach sample $samples line $printed {
        lassign $line index input held printedError
        set error [heldError $sample $mid]
        if {abs($input - [dict get $sample input]) > 1e-6 || abs(abs($error) - $printedError) > 1.5e-4} {
            wave::fail [format "level %d reads input %.6f V, error %.4f %% here, post.log has %s V, %s %%" \
                $index [dict get $sample input] $error $input $printedError]
        }
        lappend inputs [dict get $sample input]
        lappend errors $error
    }
    write $out [file join $dir sh.dat] {input_v error_pct} [list $inputs $errors]
}

# Output of the -FS to +FS hold at input common mode 0.9 V, from the PH2 rise to the PH2 fall
proc curves::settle {dir rate out} {
    variable commonMode
    variable from
    lassign [loadHold $dir] samples time output
    set samples [sh::since $samples $from]

    # Find the step: a +FS sample after a -FS one, both at the centre common mode
    set found {}
    foreach before [lrange $samples 0 end-1] sample [lrange $samples 1 end] {
        if {[dict get $before input] < -0.7 && [dict get $sample input] > 0.7
                && abs([dict get $before inputCommon] - $commonMode) < 0.02
                && abs([dict get $sample inputCommon] - $commonMode) < 0.02} {
            lappend found $before $sample
        }
    }
    if {[llength $found] != 2} {
        wave::fail "[expr {[llength $found] / 2}] steps from -FS to +FS at 0.9 V in [file join $dir sh.dat], not one"
    }
    lassign $found low high
    set index [lsearch -exact $samples $high]
    set back [lindex $samples $index+1]
    set mid [lindex $samples $index+2]
    if {$mid eq "" || [dict get $back input] > -0.7 || abs([dict get $mid input]) > 1e-3} {
        wave::fail "the step at 0.9 V is not followed by -FS and mid-scale"
    }

    # Check the sample against the group that post.log prints, found by its first sample's time in us
    set error [heldError $high $mid]
    set start [expr {[dict get $low sampled] * 1e6}]
    set printed {}
    foreach line [matches [file join $dir post.log] \
            {^group \d+ from (\S+) us error positive (\S+) % negative \S+ % offset \S+ mV$}] {
        lassign $line groupStart positive
        if {abs($groupStart - $start) < 1.5e-4} {
            lappend printed $positive
        }
    }
    if {[llength $printed] != 1} {
        wave::fail [format "post.log prints no single group from %.4f us" $start]
    }
    if {abs(abs($error) - [lindex $printed 0]) > 1.5e-4} {
        wave::fail [format "the step's error is %.4f %% here, post.log has %s %%" $error [lindex $printed 0]]
    }

    # Distance from the held value 1 ns before PH2E falls
    # The falling PH2E kicks Vod by a few hundred uV within 0.1 ns of its crossing, so the value at
    # the crossing would show that kick as a floor under the whole settling curve.
    set rise [dict get $high rise]
    set hold [dict get $high hold]
    set final [wave::at $time $output [expr {$hold - 1e-9}]]
    set times {}
    set outputs {}
    set distances {}
    foreach {now value} [wave::window $time $output $rise [dict get $high opened]] {
        lappend times [expr {($now - $rise) * 1e9}]
        lappend outputs $value
        lappend distances [expr {abs($value - $final)}]
    }
    write $out [file join $dir sh.dat] {time_ns vod_v distance_v} [list $times $outputs $distances]
    puts [format "PH2 rises at %.4f us, PH2E falls %.2f ns later, the held error is %.4f %%" \
        [expr {$rise * 1e6}] [expr {($hold - $rise) * 1e9}] $error]

    # Give the PH2E fall to the plot
    set marks [file rootname $out].gp
    set channel [open $marks w]
    puts $channel "# written by tools/curves.tcl from [file join $dir sh.dat]"
    puts $channel [format "ph2e_fall_ns = %.4f" [expr {($hold - $rise) * 1e9}]]
    close $channel
}

# Loop gain of the hold configuration, checked against the phase margin that run.log prints
proc curves::loop {dir rate out} {
    set path [file join $dir loop_$rate.dat]
    lassign [wave::load $path {frequency loop_db loop_deg}] frequency gain phase
    if {[llength $frequency] < 2 || ![wave::rising $frequency]} {
        wave::fail "the frequency of $path does not rise"
    }
    set crossings [wave::cross $frequency $gain 0.0 fall]
    if {[llength $crossings] == 0} {
        wave::fail "the loop gain in $path never falls through 0 dB"
    }
    set margin [expr {180.0 + [wave::at $frequency $phase [lindex $crossings 0]]}]
    lassign [wave::logfigures [file join $dir run.log] [list pm_${rate}_deg]] printed
    if {abs($margin - $printed) > 0.2} {
        wave::fail [format "phase margin %.2f deg from %s, run.log has %s deg" $margin $path $printed]
    }
    puts [format "phase margin %.2f deg at the crossing of 0 dB, run.log has %s deg" $margin $printed]
    write $out $path {frequency_hz gain_db phase_deg} [list $frequency $gain $phase]
}

# Open-loop transfer of the centre case, with the slope at every point, checked against the fitted gain
proc curves::dc {dir rate out} {
    set path [file join $dir dc_${rate}_o900_i900_up.dat]
    lassign [wave::load $path {vid outp outn}] input outP outN
    if {[llength $input] < 3 || ![wave::rising $input]} {
        wave::fail "the input of $path does not rise"
    }
    set output [lmap p $outP n $outN {expr {$p - $n}}]

    # Slope over the two neighbours of each point, and of the end points over the one beside them
    set gains {}
    set last [expr {[llength $input] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set low [expr {max(0, $index - 1)}]
        set high [expr {min($last, $index + 1)}]
        set slope [expr {([lindex $output $high] - [lindex $output $low]) \
            / ([lindex $input $high] - [lindex $input $low])}]
        if {$slope <= 0} {
            wave::fail [format "the output of %s does not rise at %.4f mV" $path [expr {[lindex $input $index] * 1e3}]]
        }
        lappend gains [expr {20.0 * log10($slope)}]
    }

    set crossings [wave::cross $input $output 0.0 both]
    if {[llength $crossings] != 1} {
        wave::fail "the output of $path crosses 0 [llength $crossings] times"
    }
    set gain [wave::at $input $gains [lindex $crossings 0]]
    lassign [wave::logfigures [file join $dir post.log] [list gain_${rate}_o900_i900_db]] printed
    if {abs($gain - $printed) > 1.0} {
        wave::fail [format "gain %.2f dB at the crossing of %s, post.log fits %s dB" $gain $path $printed]
    }
    puts [format "gain %.2f dB at the crossing, post.log fits %s dB" $gain $printed]
    set inputs [lmap value $input {expr {$value * 1e3}}]
    write $out $path {vid_mv vod_v gain_db} [list $inputs $output $gains]
}

# Loop gain L against Vod from curve_pf, each point steady between 1 Hz and 10 Hz and on its target,
# and equal to what ota_pf prints for the centre case at mid-scale and at both swing ends
proc curves::pf {dir rate out reference} {
    set path [file join $dir curve_pf_$rate.dat]
    lassign [wave::load $path {vod loop_low loop_high}] vod low high
    if {[llength $vod] != 17} {
        wave::fail "$path holds [llength $vod] points, the deck sets 17"
    }
    set index 0
    foreach value $vod lowValue $low highValue $high {
        set target [expr {-0.8 + 0.1 * $index}]
        if {abs($value - $target) > 1e-3} {
            wave::fail [format "Vod %.4f V in %s misses its target %.1f V" $value $path $target]
        }
        if {!($highValue > 0) || abs($lowValue / $highValue - 1) > 0.01} {
            wave::fail [format "L at Vod %.1f V in %s is %s at 1 Hz and %s at 10 Hz" $target $path $lowValue $highValue]
        }
        incr index
    }

    set log [file join $reference run.log]
    set names [lmap point {bot mid top} {string cat loop_ $point _ $rate _o900_i900}]
    foreach name $names printed [wave::logfigures $log $names] index {0 8 16} {
        if {abs([lindex $high $index] - $printed) > 1e-5} {
            wave::fail [format "L at Vod %.1f V is %s in %s, %s is %s in %s" \
                [lindex $vod $index] [lindex $high $index] $path $name $printed $log]
        }
    }
    write $out $path {vod_v loop} [list $vod $high]
}

# Output noise density, checked against the total that run.log prints
proc curves::noise {dir rate out} {
    set path [file join $dir noise_$rate.dat]
    lassign [wave::load $path {frequency onoise_spectrum}] frequency density
    if {[llength $frequency] < 2 || ![wave::rising $frequency]} {
        wave::fail "the frequency of $path does not rise"
    }
    set power 0.0
    foreach f0 [lrange $frequency 0 end-1] f1 [lrange $frequency 1 end] \
            d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] {
        if {$d0 < 0} {
            wave::fail "negative noise density in $path"
        }
        set power [expr {$power + 0.5 * ($d0 ** 2 + $d1 ** 2) * ($f1 - $f0)}]
    }
    set total [expr {sqrt($power) * 1e6}]
    lassign [wave::logfigures [file join $dir run.log] [list noise_amp_${rate}_uv]] printed
    if {abs($total / $printed - 1) > 0.02} {
        wave::fail [format "%.2f uV rms over %s, run.log has %s uV" $total $path $printed]
    }
    puts [format "%.2f uV rms integrated, run.log has %s uV" $total $printed]
    set densities [lmap value $density {expr {$value * 1e9}}]
    write $out $path {frequency_hz density_nv} [list $frequency $densities]
}

# A run of signoff sim that completed: its rows may miss, but every run of the bench printed figures
# or nothing, where a run that failed prints its fault in their place
proc curves::ran {log bench} {
    set summaries [matches $log "^[string map {. \\.} $bench] (\[^:\]+): (.*)\$"]
    if {[llength $summaries] == 0} {
        wave::fail "$log gives no outcome of $bench"
    }
    foreach summary $summaries {
        lassign $summary point words
        if {$words ne "no line 'name = number' was printed"
                && ![regexp {^\S+=\S+(, \S+=\S+)*( and \d+ more)?$} $words]} {
            wave::fail "$bench $point did not run: $words"
        }
    }
    set missed [matches $log {^row (\S+), missed}]
    if {[llength $missed] > 0} {
        puts "$bench ran, and its rows [join [lsort -unique [concat {*}$missed]] {, }] missed"
    }
}

# A model spectrum: a '#' header line, then bin, frequency over the sample rate and level in dBFS
proc curves::spectrum {path} {
    set lines [split [string trimright [readText $path]] \n]
    if {[string index [lindex $lines 0] 0] ne "#"} {
        wave::fail "$path does not begin with a '#' header line"
    }
    set previous -1
    set count 0
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![wave::isnumber [lindex $fields 0]] || ![wave::isnumber [lindex $fields 1]]
                || ![wave::isnumber [lindex $fields 2]]} {
            wave::fail "line $index of $path is not bin, frequency, level"
        }
        lassign $fields bin fraction level
        if {![string is entier -strict $bin] || $bin <= $previous} {
            wave::fail "bin '$bin' on line $index of $path does not follow bin $previous"
        }
        if {$fraction < 0 || $fraction > 0.5} {
            wave::fail "frequency $fraction on line $index of $path lies outside 0 to 0.5 of the sample rate"
        }
        set previous $bin
        incr count
    }
    if {$count < 2} {
        wave::fail "$path holds $count bins"
    }
    puts "checked $path, $count bins"
}

# Commands

# Run folder of one case of a bench under the folder of make curves
proc curves::folder {base corner bench case} {
    set dir [file join $base ${corner}_$bench spec $bench $case]
    if {![file isdirectory $dir]} {
        wave::fail "missing run folder $dir"
    }
    return $dir
}

proc curves::extract {base} {
    variable extracts
    foreach entry $extracts {
        lassign $entry kind corner bench case rate file reference
        set dir [folder $base $corner $bench $case]
        set others [lmap name $reference {folder $base $corner $name $case}]
        puts "$kind from $dir"
        requireExtracted $dir
        $kind $dir $rate [file join $base data $file] {*}$others
    }
}

wave::run curves.tcl {
    set arguments $argv
    set kind [lindex $arguments 0]
    switch -- $kind {
        runs {
            foreach {config corner bench} $curves::runs {
                puts "$config $corner $bench"
            }
        }
        extract {
            if {[llength $arguments] != 2} {
                wave::fail "usage: curves.tcl extract FOLDER"
            }
            curves::extract [lindex $arguments 1]
        }
        ran {
            if {[llength $arguments] != 3} {
                wave::fail "usage: curves.tcl ran LOG BENCH"
            }
            curves::ran {*}[lrange $arguments 1 end]
        }
        levels - settle - loop - dc - noise - pf {
            set count [expr {$kind eq "pf" ? 5 : 4}]
            if {[llength $arguments] != $count} {
                wave::fail "usage: curves.tcl $kind RUN_FOLDER RATE OUT[expr {$kind eq "pf" ? " OTA_PF_RUN_FOLDER" : ""}]"
            }
            set dir [lindex $arguments 1]
            curves::requireExtracted $dir
            curves::$kind {*}[lrange $arguments 1 end]
        }
        spectrum {
            if {[llength $arguments] < 2} {
                wave::fail "usage: curves.tcl spectrum FILE..."
            }
            foreach path [lrange $arguments 1 end] {
                curves::spectrum $path
            }
        }
        default {
            wave::fail "usage: curves.tcl runs | ran LOG BENCH | extract FOLDER | KIND RUN_FOLDER RATE OUT | spectrum FILE..."
        }
    }
}

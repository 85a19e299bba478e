#!/usr/bin/env tclsh
# Headroom trials of the OTA
#
# Usage: tclsh checks/headroom.tcl [TRIAL ...]
# Writes each named trial's core and bias netlists (all trials without arguments), runs the headroom
# bench of checks/headroom.toml on them at its corners, and prints per trial the worst estimated gain,
# the loop gain L at mid-scale and at the swing ends, the pf node's time constant, and the smallest
# Vsd - Vdsat of M4 (M3), M5 (M6) and M7 (M8) at the swing ends. Outside CI: make headroom.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    error "headroom.tcl: $message"
}

# Trials: core changes, bias changes and the length of a resistor shared by the tops of R14 and R15
# (0 for none). The bias keeps its copies of M14, R14, M3 and M5 in step with the core.
set trials [dict create]
proc trial {name core bias {common 0}} {
    dict set ::trials $name [dict create core $core bias $bias common $common]
}
proc diode {w l r} {
    list [list core M14 W $w] [list core M15 W $w] [list core M14 L $l] [list core M15 L $l] \
        [list core R14 L $r] [list core R15 L $r] [list bias MX14 W $w] [list bias MX14 L $l] [list bias RX14 L $r]
}
proc longM3 {} {
    list {core M3 W 240} {core M4 W 240} {core M3 L 2} {core M4 L 2} {core M3 nf 48} {core M4 nf 48} \
        {bias MPC3 W 32} {bias MPC3 L 2} {bias MPC3 nf 8} {bias MCR3 W 80} {bias MCR3 L 2} {bias MCR3 nf 16}
}
proc longM5 {} {
    list {core M5 W 900} {core M6 W 900} {core M5 L 3} {core M6 L 3} {core M5 nf 96} {core M6 nf 96} \
        {bias MPB W 60} {bias MPB L 3} {bias MPB nf 12} {bias MCR5 W 300} {bias MCR5 L 3} {bias MCR5 nf 32}
}
proc changes {args} {
    set core {}
    set bias {}
    foreach change [concat {*}$args] {
        lassign $change cell device param value
        lappend $cell [list $device $param $value]
    }
    list $core $bias
}

# today's sizing
trial present {} {}

# first attempt: M14 at about four times M3's density, the drop shared by a common resistor
foreach {name r common} {shared_30_20 30 20 shared_45_10 45 10 shared_60_0 60 0} {
    trial $name {*}[changes [diode 0.8 1 $r]] $common
}

# second attempt: as the first, with M3 and M4 twice as long for a higher output resistance
foreach {name w r common} {longm3_12_2_60 1.2 2 60 longm3_12_10_60 1.2 10 60} {
    trial $name {*}[changes [diode $w 1 $r] [longM3]] $common
}

# third attempt: a diode of lower density with R14 lengthened to hold its impedance, and M5 at 3 um
foreach {name l r} {diode_3_85 3 85 diode_25_100 2.5 100 diode_2_115 2 115} {
    trial $name {*}[changes [diode 1.5 $l $r]] 0
}
trial longm5 {*}[changes [longM5]] 0
trial longm5_shared_45_40 {*}[changes [diode 0.8 1 40] [longM5]] 40

# trials from the review: half the sense current with a short R14, wider diodes, a longer CMFB sink
proc sense {w12 lxs r} {
    list [list core M12 W $w12] [list core M13 W $w12] [list core R14 L $r] [list core R15 L $r] \
        [list bias MXS L $lxs] [list bias RX14 L $r]
}
foreach {name w12 lxs r} {half_r10 0.75 2.4 10 half_r30 0.75 2.4 30} {
    trial $name {*}[changes [sense $w12 $lxs $r]] 0
}
foreach {name w l r} {wide_8_1_190 8 1 190 wide_4_1_170 4 1 170} {
    trial $name {*}[changes [diode $w $l $r]] 0
}
proc sink {w l} {
    list [list core M9b W $w] [list core M10b W $w] [list core M9b L $l] [list core M10b L $l] \
        [list bias MCR9B W [expr {$w / 3.0}]] [list bias MCR9B L $l]
}
proc shortR14 {r} {
    list [list core R14 L $r] [list core R15 L $r] [list bias RX14 L $r]
}
trial r5_sink2 {*}[changes [shortR14 5] [sink 48 2]] 0
trial r5_sink3 {*}[changes [shortR14 5] [sink 72 3]] 0

# Read a netlist as lines
proc readLines {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path; run make netlists first"}
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Write a variant netlist with tools/variant.tcl, keeping the cell names
proc variant {input output changes} {
    if {[llength $changes] == 0} {
        file copy -force $input $output
        return
    }
    set arguments [lmap change $changes {lassign $change device param value; string cat $device : $param = $value}]
    if {[catch {exec tclsh tools/variant.tcl $input $output "" {*}$arguments} message]} {fail $message}
}

# Move the tops of R14 and R15 (and of the bias copy) onto a shared resistor
proc shareTop {lines resistor top length} {
    set out {}
    foreach line $lines {
        if {[regexp "^X($resistor) (\\S+) VDD (.*)$" $line -> name node rest]} {
            set line "X$name $node $top $rest"
            lappend out $line
            if {$name in {R15 RX14}} {
                lappend out "X${name}C $top VDD VSS sky130_fd_pr__res_high_po_0p35 L=$length mult=1 m=1"
            }
            continue
        }
        lappend out $line
    }
    return $out
}

proc writeLines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Summary of one run: worst rooms, largest L and the estimated gain per rate
proc summary {path} {
    if {[catch {open $path} channel]} {fail "no log $path"}
    set text [read $channel]
    close $channel
    set result [dict create]
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            case {lassign $fields - rate vod; set rooms [dict create]}
            room {dict set rooms [lindex $fields 1] [lindex $fields 2]}
            loop {
                set loop [lindex $fields 1]
                if {![string is double -strict $loop]} {fail "$path: unread loop gain '$loop'"}
                incr count
                if {$vod > 0.5} {
                    set high m4; set source m6; set low m7
                } elseif {$vod < -0.5} {
                    set high m3; set source m5; set low m8
                } else {
                    set high m4; set source m5; set low m7
                    dict set result $rate mid $loop
                }
                foreach {key device} [list room4 $high room5 $source room7 $low] {
                    set value [dict get $rooms $device]
                    if {![dict exists $result $rate $key] || $value < [dict get $result $rate $key]} {
                        dict set result $rate $key $value
                    }
                }
                if {![dict exists $result $rate loop] || $loop > [dict get $result $rate loop]} {
                    dict set result $rate loop $loop
                }
            }
            base {dict set result $rate base [lindex $fields 1]}
            tau {dict set result $rate tau [lindex $fields 1]}
        }
    }
    if {$count != 10} {fail "$path: $count of 10 operating points"}
    dict for {rate values} $result {
        # no gain where the loop latches at mid-scale
        set mid [dict get $values mid]
        set gain [expr {$mid < 1 ? [dict get $values base] - 20 * log10(1 - $mid) : -999}]
        dict set result $rate gain $gain
    }
    return $result
}

# The script runs its trials only when called, not when a test sources it for its procedures
if {![info exists ::argv0] || [info script] ne $::argv0} return

if {[catch {
# corners of checks/headroom.toml
set cornerCount [regexp -all {\[\[corner\]\]} [join [readLines checks/headroom.toml] \n]]

# Write each trial's netlists and run the bench at every corner
set names [expr {[llength $argv] ? $argv : [dict keys $trials]}]
foreach name $names {
    if {![dict exists $trials $name]} {fail "no trial $name"}
    set spec [dict get $trials $name]
    set dir build/trials/$name
    file delete -force $dir
    file mkdir $dir
    variant build/netlist/genfold_core.spice $dir/genfold_core.spice [dict get $spec core]
    variant build/netlist/genfold_bias.spice $dir/genfold_bias.spice [dict get $spec bias]
    set common [dict get $spec common]
    if {$common > 0} {
        writeLines $dir/genfold_core.spice [shareTop [readLines $dir/genfold_core.spice] {R1[45]} pft $common]
        writeLines $dir/genfold_bias.spice [shareTop [readLines $dir/genfold_bias.spice] RX14 xrt [expr {2 * $common}]]
    }

    # signoff sim exits 1 where no row is met, so its run logs decide whether the trial ran
    puts "running $name"
    catch {exec signoff sim checks/headroom.toml headroom --schematic -D trial=$name -j 6 --out $dir/runs \
        > $dir/sim.log 2>@1}
}

puts [format "%-22s %6s %6s %6s %6s %6s %6s  %s" trial gain L_mid L_max tau_pf room4 room5 "room7 (dB, ns, mV; worst corner and rate)"]
foreach name $names {
    set worst [dict create gain {1e9 ""} mid {1e9 ""} loop {-1e9 ""} tau {-1e9 ""} room4 {1e9 ""} room5 {1e9 ""} room7 {1e9 ""}]
    set logs [glob -nocomplain build/trials/$name/runs/spec/headroom/*/run.log]
    if {[llength $logs] != $cornerCount} {fail "$name: [llength $logs] of $cornerCount corners ran, see build/trials/$name/sim.log"}
    foreach log [lsort $logs] {
        set corner [file tail [file dirname $log]]
        dict for {rate values} [summary $log] {
            set where "$corner/[expr {$rate ? {5m} : {1m25}}]"
            dict for {key value} $values {
                if {$key eq "base"} continue
                if {![string is double -strict $value]} {fail "$name at $where: $key is '$value'"}
                set old [lindex [dict get $worst $key] 0]
                if {($key in {loop tau} && $value > $old) || ($key ni {loop tau} && $value < $old)} {
                    dict set worst $key [list $value $where]
                }
            }
        }
    }
    # -999 dB marks a loop that latched at mid-scale
    set keys {gain mid loop tau room4 room5 room7}
    puts [format "%-22s %6.1f %6.3f %6.3f %6.1f %6.0f %6.0f %6.0f" $name {*}[lmap key $keys {lindex [dict get $worst $key] 0}]]
    puts [format "%-22s %s" "" [join [lmap key $keys {lindex [dict get $worst $key] 1}] " "]]
}
} message]} {
    puts stderr $message
    exit 1
}

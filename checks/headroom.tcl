#!/usr/bin/env tclsh
# Headroom trials of the OTA
#
# Usage: tclsh checks/headroom.tcl [TRIAL ...]
# Runs the named trials (all of them without arguments) on the schematic core and bias at the corners
# below, and prints per trial the smallest Vsd - Vdsat of M4 (M3), M5 (M6) and M7 (M8) at the swing
# ends, the largest loop gain L and the estimated DC gain. Outside CI: make headroom.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "headroom.tcl: $message"
    exit 1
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

# corners: name, process, supply, temperature, resistor and capacitor corner
set corners {
    tt tt 1.8 27 typical
    ss_cold ss 1.7 -40 high
    ss_hot ss 1.7 125 high
    ff_cold ff 1.9 -40 low
    ff_hot ff 1.9 125 low
    ff_hot_lowv ff 1.7 125 low
    sf_cold sf 1.7 -40 high
    sf_hot sf 1.9 125 low
    fs_cold fs 1.7 -40 high
    fs_hot fs 1.9 125 low
    ff_hot_lowv_rh ff 1.7 125 high
    ss_hot_rl ss 1.7 125 low
    ss_hot_highv ss 1.9 125 high
    sf_hot_lowv sf 1.7 125 low
    fs_hot_lowv fs 1.7 125 low
    fs_hot_lowv_rh fs 1.7 125 high
}

# Read a netlist as lines
proc readLines {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path; run make netlists first"}
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Set instance parameters, each change a device, a parameter and a value
proc setParams {lines changes} {
    set out {}
    set done {}
    foreach line $lines {
        if {[regexp {^X(\S+) } $line -> device]} {
            foreach change $changes {
                lassign $change name param value
                if {$name ne $device} continue
                if {![regsub "( $param=)\\S+" $line "\\1$value" line]} {fail "X$device has no $param"}
                lappend done $change
            }
        }
        lappend out $line
    }
    foreach change $changes {
        if {$change ni $done} {fail "no instance X[lindex $change 0]"}
    }
    return $out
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

# Deck: core and bias at hold, pf joins closed at DC and broken at AC, servos on CMC and Vod
proc deck {dir process vdd temp rescap} {
    set kit $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined
    set params [expr {$rescap eq "typical" ? "nom" : $rescap}]
    set lines [list "* headroom trial at $process, $vdd V, $temp C" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$params parameters_cap_$params models_global \
                      models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$file.spice"
    }
    lappend lines ".include $kit/corners/$process.spice" ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/res_${rescap}__cap_${rescap}.spice" ".include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice" \
        ".temp $temp" ".param vdd=$vdd" ".include core.spice" ".include bias.spice"
    foreach line [readLines benches/core_fixture.spice] {
        if {![string match .include* $line]} {lappend lines $line}
    }
    lappend lines {
xc vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpf pfp pfn cgp cgn vcm vcmb ph1 ph1b ph2 ph2b genfold_core
ljoinp pfp cgn 1G
ljoinn pfn cgp 1G
cinjp cgn injp 1
cinjn cgp injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
iinjp 0 pfp dc 0 ac 0
iinjn 0 pfn dc 0 ac 0
cacp outp 0 1e-18
cacn outn 0 1e-18
vocm ocmt 0 dc 0.9
esense ocm 0 value={(v(outp)+v(outn))/2-v(ocmt)}
ecmc cme 0 value={0.9+0.9*tanh(1000*v(ocm)/0.9)}
lcmc cme cmc 1G
ccmc cmc 0 1
vtarget target 0 dc 0
eservo sx 0 value={0.05*tanh(1000*(v(target)-v(outp)+v(outn)))}
lservo sx vd 1G
cservo vd vin 1
vin vin 0 dc 0 ac 0
vic inc 0 0.9
eip inp inc vd 0 0.5
ein inn inc vd 0 -0.5
.control}
    foreach level {1 0} {
        lappend lines "alter erate gain=$level"
        foreach {target cm} {0 0.9 0.8 0.93 0.8 0.87 -0.8 0.93 -0.8 0.87} {
            lappend lines "alter vtarget dc=$target" "alter vocm dc=$cm" "op" "let vod=v(outp)-v(outn)" \
                "echo case $level \$&vod"
            foreach {device model} {m3 pfet_01v8_lvt m4 pfet_01v8_lvt m5 pfet_01v8 m6 pfet_01v8 m7 nfet_01v8 m8 nfet_01v8} {
                set probe "@m.xc.xota.x$device.msky130_fd_pr__$model"
                lappend lines "let room=(abs($probe\[vds\])-abs($probe\[vdsat\]))*1000" "echo room $device \$&room"
            }
            lappend lines "ac dec 1 10 10" "let ratio=real((v(pfp)-v(pfn))/(v(cgn)-v(cgp)))" "echo loop \$&ratio"
            if {$target == 0} {
                lappend lines "alter vinjp ac=0" "alter vinjn ac=0" "alter vin ac=1" "ac dec 1 10 10" \
                    "let base=db(v(outp)-v(outn))" "echo base \$&base" "alter vinjp ac=0.5" "alter vinjn ac=-0.5" "alter vin ac=0"

                # pf node time constant at mid-scale, measured as ota_pf does
                lappend lines "alter cacp 1" "alter cacn 1" "alter iinjp ac=1e-6" "alter iinjn ac=-1e-6" "ac dec 1 10k 100k" \
                    "let gate=imag(-vinjp#branch/v(cgn))/(2*pi*frequency)" "let sense=1e-6/v(pfp)" \
                    "let tau=(gate\[1\]+imag(sense\[1\])/(2*pi*frequency\[1\]))/real(sense\[1\])*1e9" "echo tau \$&tau" \
                    "alter iinjp ac=0" "alter iinjn ac=0" "alter cacp 1e-18" "alter cacn 1e-18"
            }
        }
    }
    lappend lines ".endc" ".end"
    writeLines $dir/run.sp $lines
    writeLines $dir/.spiceinit {"set ngbehavior=hsa" "set num_threads=1"}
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

# Write every deck, run them six at a time, then summarise
set names [expr {[llength $argv] ? $argv : [dict keys $trials]}]
set core [readLines build/netlist/genfold_core.spice]
set bias [readLines build/netlist/genfold_bias.spice]
set jobs {}
foreach name $names {
    if {![dict exists $trials $name]} {fail "no trial $name"}
    set spec [dict get $trials $name]
    set coreLines [setParams $core [dict get $spec core]]
    set biasLines [setParams $bias [dict get $spec bias]]
    set common [dict get $spec common]
    if {$common > 0} {
        set coreLines [shareTop $coreLines {R1[45]} pft $common]
        set biasLines [shareTop $biasLines RX14 xrt [expr {2 * $common}]]
    }
    foreach {corner process vdd temp rescap} $corners {
        set dir build/trials/$name/$corner
        file mkdir $dir
        writeLines $dir/core.spice $coreLines
        writeLines $dir/bias.spice $biasLines
        deck $dir $process $vdd $temp $rescap
        lappend jobs $dir
    }
}
puts "running [llength $jobs] operating-point decks"
exec xargs -P 6 -n 1 sh -c {cd "$0" && ngspice -b run.sp > run.log 2>&1} << [join $jobs \n]

puts [format "%-22s %6s %6s %6s %6s %6s %6s  %s" trial gain L_mid L_max tau_pf room4 room5 "room7 (dB, ns, mV; worst corner and rate)"]
foreach name $names {
    set worst [dict create gain {1e9 ""} mid {1e9 ""} loop {-1e9 ""} tau {-1e9 ""} room4 {1e9 ""} room5 {1e9 ""} room7 {1e9 ""}]
    foreach {corner process vdd temp rescap} $corners {
        dict for {rate values} [summary build/trials/$name/$corner/run.log] {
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

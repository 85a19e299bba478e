# Bench copies of core devices against the descriptions

package require tcltest
namespace import ::tcltest::*

# Model and sizes of one fet line of a block description, as model W L nf
proc described {path device} {
    foreach line [split [readFile $path] \n] {
        if {[regexp "^fet $device (\\S+) \\{\[^\}\]*\\} \\{(\[^\}\]*)\\}" $line -> model params]} {
            set nf 1
            if {[dict exists $params nf]} {set nf [dict get $params nf]}
            return [list sky130_fd_pr__$model [expr {double([dict get $params W])}] \
                [expr {double([dict get $params L])}] $nf]
        }
    }
    error "no fet $device in $path"
}

# Model and sizes of the transistor inside one subcircuit of a bench, as model W L nf
proc copied {path subckt} {
    set inside 0
    foreach line [split [readFile $path] \n] {
        if {[regexp "^\\.subckt $subckt " $line]} {set inside 1; continue}
        if {$inside && [regexp {^xm \S+ \S+ \S+ \S+ (\S+) L=(\S+) W=(\S+) nf=(\S+)} $line -> model l w nf]} {
            return [list $model [expr {double($w)}] [expr {double($l)}] $nf]
        }
        if {$inside && [string match .ends* $line]} {break}
    }
    error "no transistor in $subckt of $path"
}

# ota_dc reads the Vdsat of M12, M5, M3 and M7 from copies, which must keep the drawn sizes
test copies-m12 {sense copy matches M12} -body {
    expr {[copied benches/ota_dc.sp sense_copy] eq [described xschem/src/genfold_ota.tcl M12]}
} -result 1

test copies-m13 {M13 matches M12, which the sense copy stands for} -body {
    expr {[described xschem/src/genfold_ota.tcl M13] eq [described xschem/src/genfold_ota.tcl M12]}
} -result 1

test copies-m5 {source copy matches M5} -body {
    expr {[copied benches/ota_dc.sp source_copy] eq [described xschem/src/genfold_ota.tcl M5]}
} -result 1

test copies-m3 {PMOS cascode copy matches M3} -body {
    expr {[copied benches/ota_dc.sp cascode_p_copy] eq [described xschem/src/genfold_ota.tcl M3]}
} -result 1

test copies-m4 {M4 matches M3, which the PMOS cascode copy stands for} -body {
    expr {[described xschem/src/genfold_ota.tcl M4] eq [described xschem/src/genfold_ota.tcl M3]}
} -result 1

test copies-m7 {NMOS cascode copy matches M7} -body {
    expr {[copied benches/ota_dc.sp cascode_n_copy] eq [described xschem/src/genfold_ota.tcl M7]}
} -result 1

test copies-m8 {M8 matches M7, which the NMOS cascode copy stands for} -body {
    expr {[described xschem/src/genfold_ota.tcl M8] eq [described xschem/src/genfold_ota.tcl M7]}
} -result 1

# A copy of another device or size must compare unequal, so that a slip in either shows
test copies-differ {copies of different devices differ} -body {
    list [expr {[copied benches/ota_dc.sp cascode_p_copy] eq [described xschem/src/genfold_ota.tcl M5]}] \
        [expr {[copied benches/ota_dc.sp cascode_n_copy] eq [described xschem/src/genfold_ota.tcl M12]}]
} -result {0 0}

# A device missing from the description must fail, not compare equal
test copies-missing {missing device fails} -body {
    catch {described xschem/src/genfold_ota.tcl M99} message
    string match "no fet M99*" $message
} -result 1

test copies-missing-copy {missing bench copy fails} -body {
    catch {copied benches/ota_dc.sp no_such_copy} message
    string match "no transistor in no_such_copy*" $message
} -result 1

cleanupTests

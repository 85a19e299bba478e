# Core netlist variants

package require tcltest
namespace import ::tcltest::*

proc writeVariant {args} {
    exec [info nameofexecutable] tools/variant.tcl {*}$args
}

# Renamed cells and the one changed length, nothing else
test variant-known {cells renamed, one parameter set} -body {
    set dir [scratch variant-known]
    writeVariant tests/cases/variant_core.spice $dir/out.spice _v R1:L=140
    set text [readFile $dir/out.spice]
    list [regexp {\.subckt top_v A B} $text] [regexp {\.subckt sub_v A B C} $text] \
        [regexp {XSUB A B mid sub_v} $text] [regexp {XR1 A mid VSS \S+ L=140 } $text] \
        [regexp {XM1 A B C C \S+ L=2 W=1.5} $text] [regexp {L=70} $text]
} -result {1 1 1 1 1 0}

# A scaled parameter, doubled from its own value
test variant-scaled {parameter scaled by a factor} -body {
    set dir [scratch variant-scaled]
    writeVariant tests/cases/variant_core.spice $dir/out.spice _v R1:L*2 M1:W*0.5
    set text [readFile $dir/out.spice]
    list [regexp {XR1 A mid VSS \S+ L=140 } $text] [regexp {XM1 A B C C \S+ L=2 W=0.75 } $text]
} -result {1 1}

# An empty suffix keeps the cell names
test variant-samenames {empty suffix keeps the names} -body {
    set dir [scratch variant-samenames]
    writeVariant tests/cases/variant_core.spice $dir/out.spice "" R1:L=140
    set text [readFile $dir/out.spice]
    list [regexp {\.subckt top A B} $text] [regexp {XSUB A B mid sub\M} $text] [regexp {XR1 A mid VSS \S+ L=140 } $text]
} -result {1 1 1}

# A bad suffix must fail
test variant-badsuffix {suffix with a dot fails} -body {
    set dir [scratch variant-badsuffix]
    catch {writeVariant tests/cases/variant_core.spice $dir/out.spice _v.1 R1:L=140} message
    string match "*bad suffix*" $message
} -result 1

# A device that is not in the netlist must fail
test variant-nodevice {unknown device fails} -body {
    set dir [scratch variant-nodevice]
    list [catch {writeVariant tests/cases/variant_core.spice $dir/out.spice _v R2:L=140}] \
        [file exists $dir/out.spice]
} -result {1 0}

# A parameter the instance does not have must fail
test variant-noparam {unknown parameter fails} -body {
    set dir [scratch variant-noparam]
    catch {writeVariant tests/cases/variant_core.spice $dir/out.spice _v M1:Q=2} message
    string match "*has no parameter Q*" $message
} -result 1

# A missing netlist must fail
test variant-noinput {missing input fails} -body {
    set dir [scratch variant-noinput]
    catch {writeVariant tests/cases/nothing.spice $dir/out.spice _v R1:L=1} message
    string match "*cannot read*" $message
} -result 1

cleanupTests

# Schematics against their block descriptions

package require tcltest
namespace import ::tcltest::*

proc writeSchematics {source dir} {
    exec [info nameofexecutable] tools/schgen.tcl $source $dir
}

proc sameFile {a b} {
    expr {[readFile $a] eq [readFile $b]}
}

# Each committed schematic and symbol must be what the writer makes of its description
foreach source [lsort [glob xschem/src/*.tcl]] {
    set block [file rootname [file tail $source]]
    test schematics-$block "$block is up to date with its description" -body {
        set dir [scratch schematics-$block]
        writeSchematics $source $dir
        list [sameFile $dir/$block.sch xschem/$block.sch] [sameFile $dir/$block.sym xschem/$block.sym]
    } -result {1 1}
}

# A device pin that the symbol does not have must stop the writer
test schematics-badpin {unknown pin fails} -body {
    set dir [scratch schematics-badpin]
    set channel [open $dir/bad.tcl w]
    puts $channel "block bad {A B}"
    puts $channel "fet M1 nfet_01v8 {A B A} {W 1 L 1} \"three pins\""
    close $channel
    catch {writeSchematics $dir/bad.tcl $dir} message
    string match "*has no net*" $message
} -result 1

# A description without a block line must fail
test schematics-noblock {missing block line fails} -body {
    set dir [scratch schematics-noblock]
    set channel [open $dir/empty.tcl w]
    puts $channel "note \"nothing else\""
    close $channel
    list [catch {writeSchematics $dir/empty.tcl $dir}] [file exists $dir/.sch]
} -result {1 0}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout iwafe_core.tcl]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set leaves {iwafe_bias iwafe_lna iwafe_mixer iwafe_ifbuf}

proc scratch_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base iwafe_core_layout_[pid]_[clock clicks]]
    file mkdir [file join $folder build layout]
    return $folder
}

# Runs a layout script from a scratch project root, as make does, and
# returns Magic's output. Magic exits 0 even when the script stops, so
# the caller judges the run by what was printed and written.
proc draw {folder layout_script} {
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $::magicrc $layout_script </dev/null 2>@1} output
    cd $here
    return $output
}

proc gds_size {folder} {
    set gds [file join $folder build layout iwafe_core.gds]
    expr {[file exists $gds] ? [file size $gds] : 0}
}

# The leaves are drawn once from their own scripts, and each case works on
# a copy of them
set leaf_folder [scratch_folder]
foreach leaf $leaves {
    draw $leaf_folder [file join $root layout $leaf.tcl]
}

proc core_folder {} {
    set folder [scratch_folder]
    foreach file [glob [file join $::leaf_folder build layout *.mag]] {
        file copy $file [file join $folder build layout]
    }
    return $folder
}

test layout-core-1.1 {the script writes a non-empty GDS and its .mag from the four leaves} -setup {
    set folder [core_folder]
} -body {
    set output [draw $folder $script]
    list [expr {[gds_size $folder] > 0}] \
        [file exists [file join $folder build layout iwafe_core.mag]] \
        [regexp -line {^Error} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test layout-core-1.2 {the written GDS carries EXTBlock over the resistors} -setup {
    set folder [core_folder]
    draw $folder $script
} -body {
    exec $env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("iwafe_core")
print(top.begin_shapes_rec(layout.layer(111, 0)).at_end() is False)
} [file join $folder build layout iwafe_core.gds]
} -cleanup {
    file delete -force $folder
} -result True

test layout-core-1.3 {a missing leaf stops the script before any GDS} -setup {
    set folder [core_folder]
    file delete [file join $folder build layout iwafe_mixer.mag]
} -body {
    set output [draw $folder $script]
    list [gds_size $folder] [regexp -line {^Error: iwafe_mixer: no build/layout/iwafe_mixer.mag$} $output]
} -cleanup {
    file delete -force $folder
} -result {0 1}

file delete -force $leaf_folder
cleanupTests

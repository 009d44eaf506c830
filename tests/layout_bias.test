package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout iwafe_bias.tcl]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base iwafe_bias_layout_[pid]_[clock clicks]]
    file mkdir [file join $folder build layout]
    file copy [file join $::root layout extblock.tcl] [file join $::root layout shapes.tcl] $folder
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
    set gds [file join $folder build layout iwafe_bias.gds]
    expr {[file exists $gds] ? [file size $gds] : 0}
}

test layout-bias-1.1 {the script writes a non-empty GDS and its .mag} -setup {
    set folder [scratch_folder]
} -body {
    set output [draw $folder $script]
    list [expr {[gds_size $folder] > 0}] \
        [file exists [file join $folder build layout iwafe_bias.mag]] \
        [regexp -line {^Error} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test layout-bias-1.2 {a width the generator must change stops the script before any GDS} -setup {
    set folder [scratch_folder]
    set garbled [file join $folder garbled.tcl]
    set text [read_file $script]
    set count [regsub {(mos Mrg nmos \S+ \S+) 4 } $text {\1 0.1 } text]
    write_file $garbled $text
} -body {
    set output [draw $folder $garbled]
    list $count [gds_size $folder] [regexp -line {^Error: Mrg: w drawn \S+, asked 0.1$} $output]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

cleanupTests

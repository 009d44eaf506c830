package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells schematic.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fresh_schematic {cell} {
    global root
    namespace eval ::schematic {
        set ports {}
        set devices {}
    }
    set path [file join [temporaryDirectory] $cell.sch]
    schematic::main [file join $root cells $cell.cell] $path
    set text [read_file $path]
    file delete $path
    return $text
}

foreach cell {iwafe_mixer} {
    test cells-1.$cell "the committed $cell.sch is what its device list writes" -body {
        string equal [fresh_schematic $cell] [read_file [file join $root cells $cell.sch]]
    } -result 1
}

test cells-2.1 {the kit's junction areas for an even finger count} -body {
    lmap value [schematic::junctions 20u 4] {format %.4g $value}
} -result {5.3e-12 3.8e-12 3.212e-05 2.152e-05}

test cells-2.2 {the kit's junction areas for an odd finger count} -body {
    lmap value [schematic::junctions 4u 1] {format %.4g $value}
} -result {1.36e-12 1.36e-12 8.68e-06 8.68e-06}

test cells-2.3 {a size without a number fails} -body {
    schematic::number 20x
} -returnCodes error -result {not a number: 20x}

test cells-2.4 {a transistor with three nets fails} -body {
    nmos Mbad {d g s} 1u 0.13u 1 "three nets"
} -returnCodes error -result {Mbad needs drain, gate, source and bulk}

cleanupTests

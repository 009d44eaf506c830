package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.tcl]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base iwafe_rules_[pid]_[clock clicks]]
file mkdir $folder

# GDS writer

proc record {type kind {payload ""}} {
    return "[binary format Scc [expr {4 + [string length $payload]}] $type $kind]$payload"
}

proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2 ** 56))}]
    return "[binary format c $exponent][string range [binary format W $mantissa] 1 end]"
}

proc name {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}

proc nm {um} {
    expr {round($um * 1000.0)}
}

proc points {coordinates} {
    set values {}
    foreach value $coordinates {
        lappend values [nm $value]
    }
    binary format I* $values
}

proc layer_records {layer} {
    set numbers {
        activ {1 0} gatpoly {5 0} psd {14 0} nwell {31 0} ind {27 0}
        metal1 {8 0} metal2 {10 0} metal4 {50 0} topmetal2 {134 0}
    }
    lassign [dict get $numbers $layer] number datatype
    return "[record 13 2 [binary format S $number]][record 14 2 [binary format S $datatype]]"
}

# Elements in um: rect LAYER x1 y1 x2 y2, polygon LAYER x y ..., path LAYER
# width x y ..., sref CELL x y ?angle? ?reflect?, aref CELL columns rows x y dx dy
proc element {item} {
    set arguments [lassign $item kind]
    switch -- $kind {
        rect {
            lassign $arguments layer x1 y1 x2 y2
            return [element [list polygon $layer $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
        }
        polygon {
            set coordinates [lassign $arguments layer]
            lappend coordinates {*}[lrange $coordinates 0 1]
            set body "[layer_records $layer][record 16 3 [points $coordinates]]"
            return "[record 8 0]$body[record 17 0]"
        }
        path {
            set coordinates [lassign $arguments layer width]
            set body "[layer_records $layer][record 33 2 [binary format S 0]]"
            append body "[record 15 3 [binary format I [nm $width]]][record 16 3 [points $coordinates]]"
            return "[record 9 0]$body[record 17 0]"
        }
        sref {
            lassign $arguments cell x y angle reflect
            set body [record 18 6 [name $cell]]
            if {$reflect ne "" || $angle ne ""} {
                set flags [expr {$reflect eq "reflect" ? 0x8000 : 0}]
                append body [record 26 1 [binary format S $flags]]
                if {$angle ne ""} {
                    append body [record 28 5 [real8 $angle]]
                }
            }
            append body [record 16 3 [points [list $x $y]]]
            return "[record 10 0]$body[record 17 0]"
        }
        aref {
            lassign $arguments cell columns rows x y dx dy
            set corners [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]
            set body "[record 18 6 [name $cell]][record 19 2 [binary format SS $columns $rows]]"
            append body [record 16 3 [points $corners]]
            return "[record 11 0]$body[record 17 0]"
        }
    }
    error "unknown element $kind"
}

# Writes cells {NAME {ELEMENT ...} ...} to a file in the scratch folder
proc write_gds {file cells} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set text "[record 0 2 [binary format S 600]][record 1 2 $date][record 2 6 [name test]]"
    append text [record 3 5 "[real8 1e-3][real8 1e-9]"]
    foreach {cell elements} $cells {
        append text "[record 5 2 $date][record 6 6 [name $cell]]"
        foreach item $elements {
            append text [element $item]
        }
        append text [record 7 0]
    }
    append text [record 4 0]
    set path [file join $::folder $file]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A tie and a Metal1 pad far from everything, so that every layout holds
# the layers that the script requires
set far_corner {
    {rect activ -500 -500 -499 -499}
    {rect psd -500.1 -500.1 -498.9 -498.9}
    {rect metal1 -500 -500 -499.8 -499.8}
}

proc tie {x1 y1 x2 y2} {
    list [list rect activ $x1 $y1 $x2 $y2] \
        [list rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]
}

proc layout {file elements {others {}}} {
    write_gds $file [list top [concat $::far_corner $elements] {*}$others]
}

# Runs the script and returns its figures as a dict, or raises its message
proc figures {path args} {
    set output [exec tclsh $::script $path {*}$args 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {path name} {
    set values [figures $path]
    if {![dict exists $values $name]} {
        return none
    }
    dict get $values $name
}

# LU.b figures are upper bounds at most 0.01 um above the distance
proc near {value expected} {
    expr {$value >= $expected && $value <= $expected + 0.0101}
}

# LU.b

test lu_b-1.1 {N+ strip in line with a tie: its far end sets the distance} -body {
    set path [layout lu_line.gds [list {rect activ 0 0 2 1} {*}[tie 12 0 13 1]]]
    near [figure $path lu_b_um] 12.0
} -result 1

test lu_b-1.2 {a tie off the diagonal is measured in a straight line} -body {
    set path [layout lu_diagonal.gds [list {rect activ 0 0 1 1} {*}[tie 4 5 5 6]]]
    near [figure $path lu_b_um] [expr {hypot(4.0, 5.0)}]
} -result 1

test lu_b-1.3 {twice the distance reads twice as far} -body {
    set short [figure [layout lu_short.gds [list {rect activ 0 0 1 1} {*}[tie 6 0 7 1]]] lu_b_um]
    set long [figure [layout lu_long.gds [list {rect activ 0 0 1 1} {*}[tie 12 0 13 1]]] lu_b_um]
    list [near $short 6.0] [near $long 12.0]
} -result {1 1}

test lu_b-1.4 {19.9 um meets the 20 um bound, 20.1 um misses it} -body {
    set met [figure [layout lu_met.gds [list {rect activ 0 0 1 1} {*}[tie 19.9 0 20.9 1]]] lu_b_um]
    set missed [figure [layout lu_missed.gds [list {rect activ 0 0 1 1} {*}[tie 20.1 0 21.1 1]]] lu_b_um]
    list [expr {$met <= 20.0}] [expr {$missed <= 20.0}]
} -result {1 0}

test lu_b-1.5 {the farther of two N+ areas, in both orders} -body {
    set near_area [list {rect activ 0 0 1 1} {*}[tie 5 0 6 1]]
    set far_area [list {rect activ 0 100 1 101} {*}[tie 15 100 16 101]]
    set forward [figure [layout lu_forward.gds [concat $near_area $far_area]] lu_b_um]
    set reversed [figure [layout lu_reversed.gds [concat $far_area $near_area]] lu_b_um]
    list [near $forward 15.0] [near $reversed 15.0]
} -result {1 1}

test lu_b-1.6 {the middle of a long N+ area between two ties} -body {
    set path [layout lu_middle.gds [list {rect activ 0 0 30 1} {*}[tie -1 0 -0.5 1] {*}[tie 30.5 0 31 1]]]
    near [figure $path lu_b_um] 15.5
} -result 1

test lu_b-1.7 {pSD inside an n-well is no tie, and N+ inside one is not counted} -body {
    set path [layout lu_well.gds [list {rect activ 0 0 1 1} {*}[tie 3 0 4 1] {*}[tie 9 0 10 1] \
        {rect nwell 2 -1 5 2} {rect activ 40 0 41 1} {rect nwell 39 -1 42 2}]]
    list [near [figure $path lu_b_um] 9.0] [figure $path lu_b_nplus_areas]
} -result {1 1}

test lu_b-1.8 {a tie in a subcell placed with a translation} -body {
    set path [layout lu_sref.gds {{rect activ 0 0 1 1} {sref tap 14 0}} [list tap [tie 0 0 1 1]]]
    near [figure $path lu_b_um] 14.0
} -result 1

test lu_b-1.9 {a tie in a subcell mirrored and turned by 90 degrees} -body {
    # The subcell's tie at (2 5)-(3 6) lands at (15 2)-(16 3). Without the
    # mirror it would land at (4 2)-(5 3).
    set path [layout lu_turned.gds {{rect activ 0 2 1 3} {sref tap 10 0 90 reflect}} \
        [list tap [tie 2 5 3 6]]]
    near [figure $path lu_b_um] 15.0
} -result 1

test lu_b-1.10 {ties in an array: the last column is the nearest} -body {
    set path [layout lu_aref.gds {{rect activ 30 0 31 1} {aref tap 3 2 0 0 5 5}} [list tap [tie 0 0 1 1]]]
    near [figure $path lu_b_um] 20.0
} -result 1

test lu_b-2.1 {N+ area with no tie at all fails} -body {
    set path [write_gds lu_untied.gds {top {
        {rect activ 0 0 1 1} {rect activ 3 0 4 1} {rect psd 2.9 -0.1 4.1 1.1} {rect nwell 2 -1 5 2}
        {rect metal1 0 0 0.2 0.2}
    }}]
    figures $path
} -returnCodes error -match glob -result {*no substrate tie*}

# Wide-metal spaces

proc metal_figures {file elements {layer metal1} {case wide} {others {}}} {
    set values [figures [layout $file $elements $others]]
    set result {}
    foreach figure {lines violations space_um} {
        set name ${layer}_${case}_$figure
        if {[dict exists $values $name]} {
            lappend result [dict get $values $name]
        } else {
            lappend result none
        }
    }
    return $result
}

test metal-1.1 {0.23 um beside a 0.5 um Metal1 line over 2 um is met} -body {
    metal_figures metal_met.gds {{rect metal1 0 0 0.5 2} {rect metal1 0.73 0 0.93 2}}
} -result {1 0 0.2300}

test metal-1.2 {0.21 um beside a 0.5 um Metal1 line over 2 um is a violation} -body {
    metal_figures metal_missed.gds {{rect metal1 0 0 0.5 2} {rect metal1 0.71 0 0.91 2}}
} -result {1 1 0.2100}

test metal-1.3 {lines of exactly 0.3 um at 0.2 um are not wide} -body {
    metal_figures metal_narrow.gds {{rect metal1 0 0 0.3 5} {rect metal1 0.5 0 0.8 5}}
} -result {0 0 none}

test metal-1.4 {a wide line with a run of 0.8 um is no violation} -body {
    metal_figures metal_short_run.gds {{rect metal1 0 0 0.5 0.8} {rect metal1 0.7 -2 0.9 3}}
} -result {1 0 none}

test metal-1.5 {two touching 0.2 um strips make one 0.4 um line} -body {
    metal_figures metal_merged.gds {{rect metal1 0 0 0.2 2} {rect metal1 0.2 0 0.4 2} {rect metal1 0.61 0 0.81 2}}
} -result {1 1 0.2100}

test metal-1.6 {spaces across y, from a horizontal line} -body {
    metal_figures metal_across_y.gds {{rect metal1 0 0 3 0.5} {rect metal1 0 -0.41 3 -0.2}}
} -result {1 1 0.2000}

test metal-1.7 {the least of unequal spaces, in both orders} -body {
    set line {rect metal1 0 0 0.5 2}
    set left {rect metal1 -0.5 0 -0.3 2}
    set right {rect metal1 0.75 0 0.95 2}
    list [lindex [metal_figures metal_forward.gds [list $line $left $right]] 2] \
        [lindex [metal_figures metal_reversed.gds [list $right $left $line]] 2]
} -result {0.2500 0.2500}

test metal-1.8 {a neighbour shadowed by a nearer one over the run} -body {
    # The far strip at 0.5 um sees the line only past the near strip's end
    metal_figures metal_shadow.gds {{rect metal1 0 0 0.5 4} {rect metal1 0.72 0 0.92 3.5} {rect metal1 1.0 0 1.2 4}}
} -result {1 0 0.2200}

test metal-1.9 {a line in a subcell, turned by 90 degrees} -body {
    # Unturned, the line would overlap the neighbour
    metal_figures metal_sref.gds {{sref line 0 0 90} {rect metal1 0.21 0 0.41 2}} metal1 wide \
        {line {{rect metal1 0 0 2 0.5}}}
} -result {1 1 0.2100}

test metal-1.10 {the notch of a U-shaped line is a space} -body {
    metal_figures metal_notch.gds {{polygon metal1 0 0 1.2 0 1.2 3 0.71 3 0.71 0.5 0.5 0.5 0.5 3 0 3}}
} -result {1 1 0.2100}

test metal-1.11 {a Metal1 path of width 0.5 um is a wide line} -body {
    metal_figures metal_path.gds {{path metal1 0.5 0.25 0 0.25 2} {rect metal1 0.7 0 0.9 2}}
} -result {1 1 0.2000}

test metal-1.12 {two wide lines at 0.2 um are one place, not two} -body {
    metal_figures metal_pair.gds {{rect metal1 0 0 0.5 2} {rect metal1 0.7 0 1.2 2}}
} -result {2 1 0.2000}

test metal-1.13 {narrow neighbours at 0.2 um on both sides are two places} -body {
    metal_figures metal_sides.gds {{rect metal1 0 0 0.5 2} {rect metal1 0.7 0 0.9 2} {rect metal1 -0.4 0 -0.2 2}}
} -result {1 2 0.2000}

test metal-2.1 {0.23 um passes on Metal1 and fails on Metal4} -body {
    list [lindex [metal_figures metal4_met.gds {{rect metal1 0 0 0.5 2} {rect metal1 0.73 0 0.93 2}}] 1] \
        [lindex [metal_figures metal4_missed.gds {{rect metal4 0 0 0.5 2} {rect metal4 0.73 0 0.93 2}} metal4] 1]
} -result {0 1}

test metal-2.2 {Metal2 0.39 um wide is not wide, 0.4 um is} -body {
    list [metal_figures metal2_edge.gds {{rect metal2 0 0 0.39 2} {rect metal2 0.6 0 0.8 2}} metal2] \
        [metal_figures metal2_wide.gds {{rect metal2 0 0 0.4 2} {rect metal2 0.61 0 0.81 2}} metal2]
} -result {{0 0 none} {1 1 0.2100}}

test metal-3.1 {0.5 um beside an 11 um Metal2 block over 12 um misses the 0.6 um case} -body {
    list [metal_figures metal2_10um_missed.gds {{rect metal2 0 0 11 12} {rect metal2 11.5 0 11.7 12}} metal2 10um] \
        [metal_figures metal2_10um_missed.gds {{rect metal2 0 0 11 12} {rect metal2 11.5 0 11.7 12}} metal2 wide]
} -result {{1 1 0.5000} {1 0 0.5000}}

test metal-3.2 {0.65 um beside the same block meets it} -body {
    metal_figures metal2_10um_met.gds {{rect metal2 0 0 11 12} {rect metal2 11.65 0 11.85 12}} metal2 10um
} -result {1 0 0.6500}

test metal-3.3 {a run of 9.5 um beside the block is no violation} -body {
    metal_figures metal2_10um_short.gds {{rect metal2 0 0 11 12} {rect metal2 11.5 0 11.7 9.5}} metal2 10um
} -result {1 0 none}

test metal-3.4 {a 10 um wide block is not wider than 10 um} -body {
    metal_figures metal2_10um_edge.gds {{rect metal2 0 0 10 12} {rect metal2 10.5 0 10.7 12}} metal2 10um
} -result {0 0 none}

test metal-4.1 {TopMetal2 at 4.9 um beside a 6 um line over 60 um misses, at 5.1 um meets} -body {
    list [metal_figures tm2_missed.gds {{rect topmetal2 0 0 6 60} {rect topmetal2 10.9 0 12.9 60}} topmetal2] \
        [metal_figures tm2_met.gds {{rect topmetal2 0 0 6 60} {rect topmetal2 11.1 0 13.1 60}} topmetal2]
} -result {{1 1 4.9000} {1 0 5.1000}}

test metal-4.2 {TopMetal2 with a run of 45 um is no violation} -body {
    metal_figures tm2_short.gds {{rect topmetal2 0 0 6 45} {rect topmetal2 10 -10 12 60}} topmetal2
} -result {1 0 none}

test metal-4.3 {TopMetal2 inside IND makes no wide line} -body {
    metal_figures tm2_inductor.gds {{rect topmetal2 0 0 6 60} {rect topmetal2 10.9 0 12.9 60} {rect ind -1 -1 7 61}} topmetal2
} -result {0 0 none}

# Reading

set good [layout good.gds {{rect activ 0 0 1 1} {rect metal1 0 0 0.5 2}}]
set channel [open $good rb]
set good_bytes [read $channel]
close $channel

proc write_bytes {file bytes} {
    set path [file join $::folder $file]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

test read-1.1 {the good file reads} -body {
    dict exists [figures $good] lu_b_um
} -result 1

test read-2.1 {a missing file fails} -body {
    figures [file join $folder absent.gds]
} -returnCodes error -match glob -result {*no such GDS file*}

test read-2.2 {a text file fails} -body {
    figures [write_bytes garbled.gds "lu_b_um = 1.0\nthis is no stream\n"]
} -returnCodes error -match glob -result {rules: *}

test read-2.3 {a file cut in half fails} -body {
    figures [write_bytes half.gds [string range $good_bytes 0 [expr {[string length $good_bytes] / 2 - 1}]]]
} -returnCodes error -match glob -result {*truncated*}

test read-2.4 {a file cut at a record boundary before ENDLIB fails} -body {
    figures [write_bytes no_end.gds [string range $good_bytes 0 end-4]]
} -returnCodes error -match glob -result {*without ENDLIB*}

test read-2.5 {an unknown record type fails} -body {
    set header_end 6
    set bytes "[string range $good_bytes 0 [expr {$header_end - 1}]][record 99 0][string range $good_bytes $header_end end]"
    figures [write_bytes unknown.gds $bytes]
} -returnCodes error -match glob -result {*unknown record type 99*}

test read-2.6 {bytes flipped inside a record header fail} -body {
    set bytes "[string range $good_bytes 0 5][binary format Su 3][string range $good_bytes 8 end]"
    figures [write_bytes flipped.gds $bytes]
} -returnCodes error -match glob -result {rules: *}

test read-2.7 {a layout without pSD fails} -body {
    figures [write_gds no_psd.gds {top {{rect activ 0 0 1 1} {rect metal1 0 0 1 1}}}]
} -returnCodes error -match glob -result {*nothing on layer psd*}

test read-2.8 {a layout without Metal1 fails} -body {
    figures [write_gds no_metal1.gds [list top [tie 0 0 1 1]]]
} -returnCodes error -match glob -result {*nothing on layer metal1*}

test read-2.9 {a slanted Metal1 edge fails} -body {
    figures [layout slanted.gds {{polygon metal1 0 0 2 0 2 2 1 3}}]
} -returnCodes error -match glob -result {*not Manhattan*}

test read-2.10 {a reference to a cell that is not in the file fails} -body {
    figures [layout missing_cell.gds {{sref nowhere 0 0}}]
} -returnCodes error -match glob -result {*does not hold*}

# One NMOS of two fingers
set transistor [list {rect activ 0 0 2 1} {rect gatpoly 0.5 -0.2 0.7 1.2} {rect gatpoly 1.3 -0.2 1.5 1.2} \
    {*}[tie 4 0 5 1]]
set netlist_text {* two fingers
.subckt top d g s b
X1 d g s b sg13_lv_nmos w=1u l=0.2u
+ ng=1
X2 d g s b sg13_lv_nmos
+ w=1u l=0.2u
C1 d s 1f
.ends
}

proc write_text {file text} {
    set path [file join $::folder $file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test netlist-1.1 {two fingers in the GDS and two transistors in the netlist agree} -body {
    set values [figures [layout netlist.gds $transistor] -netlist [write_text fingers.spice $netlist_text]]
    near [dict get $values lu_b_um] 4.0
} -result 1

test netlist-2.1 {a third transistor in the netlist fails} -body {
    set text [string map [list ".ends" "X3 d g s b sg13_lv_pmos w=1u l=0.2u\n.ends"] $netlist_text]
    figures [layout netlist.gds $transistor] -netlist [write_text three.spice $text]
} -returnCodes error -match glob -result {*2 gate areas*3 transistors*}

test netlist-2.2 {a netlist without the cell fails} -body {
    set text [string map {".subckt top" ".subckt other"} $netlist_text]
    figures [layout netlist.gds $transistor] -netlist [write_text other.spice $text]
} -returnCodes error -match glob -result {*no subcircuit top*}

test netlist-2.3 {a missing netlist fails} -body {
    figures [layout netlist.gds $transistor] -netlist [file join $folder absent.spice]
} -returnCodes error -match glob -result {*no such netlist*}

test read-2.11 {no figure is printed when reading fails} -body {
    catch {exec tclsh $script [file join $folder half.gds]} output
    regexp {= } $output
} -result 0

file delete -force $folder
cleanupTests

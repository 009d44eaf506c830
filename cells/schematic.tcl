#!/usr/bin/env tclsh
# Types out an xschem schematic from a leaf cell's device list (cells/NAME.cell).
#
#   tclsh cells/schematic.tcl cells/iwafe_mixer.cell cells/iwafe_mixer.sch
#
# Each device is placed on a grid with a net label on every pin and its reason as text below it.

namespace eval schematic {
    variable ports {}
    variable devices {}
    variable grid_x 480
    variable grid_y 240
    variable columns 6

    # Kit junction geometry, as sg13g2_moslv_mod.lib computes it when as=0
    variable z1 0.34e-6
    variable z2 0.38e-6
    variable wmin 0.15e-6
}

proc schematic::number {word} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+0-9.eE]+)([fpnumk]?)$} $word -> mantissa suffix]} {
        error "not a number: $word"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * $scale($suffix)}]
}

proc schematic::junctions {w ng} {
    variable z1
    variable z2
    variable wmin
    set finger [expr {max([number $w] / $ng, $wmin)}]
    if {$ng % 2} {
        set area [expr {$finger * ($z1 + ($ng - 1) / 2.0 * $z2)}]
        set perimeter [expr {2 * ($finger * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
        return [list $area $area $perimeter $perimeter]
    }
    set source_area [expr {$finger * (2 * $z1 + max(0, ($ng - 2) / 2.0) * $z2)}]
    set drain_area [expr {$finger * $z2 / 2 * $ng}]
    set source_perimeter [expr {2 * ($finger * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}]
    set drain_perimeter [expr {($finger + $z2) * $ng}]
    return [list $source_area $drain_area $source_perimeter $drain_perimeter]
}

# Cell description commands

proc ports {args} {
    set schematic::ports $args
}

proc nmos {name nets w l ng reason} {
    schematic::mos nmos $name $nets $w $l $ng $reason
}

proc pmos {name nets w l ng reason} {
    schematic::mos pmos $name $nets $w $l $ng $reason
}

proc rppd {name nets w l reason} {
    lassign $nets plus minus body
    lappend schematic::devices [list rppd $name [list $plus $minus] \
        "w=$w l=$l model=rppd body=$body spiceprefix=X b=0 m=1" $reason]
}

proc cmim {name nets w l reason} {
    lappend schematic::devices [list cap_cmim $name $nets \
        "w=$w l=$l model=cap_cmim spiceprefix=X m=1" $reason]
}

proc wire {name nets farads reason} {
    lappend schematic::devices [list cap_cpara $name $nets \
        "model=cparasitic C=$farads spiceprefix=X" $reason]
}

proc schematic::mos {type name nets w l ng reason} {
    variable devices
    if {[llength $nets] != 4} {
        error "$name needs drain, gate, source and bulk"
    }
    lassign [junctions $w $ng] as ad ps pd
    set format "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
    set values [format "as=%.4g ad=%.4g ps=%.4g pd=%.4g" $as $ad $ps $pd]
    lappend devices [list sg13_lv_$type $name $nets \
        "l=$l w=$w ng=$ng m=1 model=sg13_lv_$type spiceprefix=X\nformat=\"$format\"\n$values" $reason]
}

# Drawing

proc schematic::pins {symbol} {
    switch -- $symbol {
        sg13_lv_nmos {return {{20 -30 1} {-20 0 0} {20 30 1} {20 0 1}}}
        sg13_lv_pmos {return {{20 30 1} {-20 0 0} {20 -30 1} {20 0 1}}}
        default {return {{0 -30 0} {0 30 0}}}
    }
}

proc schematic::label {x y flip net count} {
    return [format "C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}" $x $y $flip $count $net]
}

proc schematic::write {path} {
    variable ports
    variable devices
    variable grid_x
    variable grid_y
    variable columns
    set lines [list "v {xschem version=3.4.8RC file_version=1.3}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines [format "T {%s} %d %d 0 0 0.3 0.3 {}" \
        "Written by cells/schematic.tcl from [file tail [file rootname $path]].cell" -600 -300]
    set count 0
    set y 0
    foreach entry $ports {
        lassign [split $entry :] port direction
        set symbol [dict get {in ipin.sym out opin.sym io iopin.sym} [expr {$direction eq "" ? "in" : $direction}]]
        lappend lines [format "C {%s} %d %d 0 0 {name=p%d lab=%s}" $symbol -400 $y [incr count] $port]
        incr y 40
    }
    set index 0
    foreach device $devices {
        lassign $device symbol name nets values reason
        set x [expr {($index % $columns) * $grid_x}]
        set y [expr {($index / $columns) * $grid_y}]
        incr index
        lappend lines [format "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s}" $symbol $x $y $name $values]
        foreach pin [pins $symbol] net $nets {
            if {$net eq ""} {
                continue
            }
            lassign $pin dx dy flip
            lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $flip $net [incr count]]
        }
        lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {}" $reason [expr {$x - 60}] [expr {$y + 50}]]
    }
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}

proc schematic::main {cell_file sch_file} {
    source $cell_file
    write $sch_file
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh cells/schematic.tcl CELL_FILE SCH_FILE"
        exit 2
    }
    schematic::main {*}$argv
}

# Layout of iwafe_bias, run from the project root by make build/layout/iwafe_bias.gds

source [file join [file dirname [file normalize [info script]]] extblock.tcl]
source [file join [file dirname [file normalize [info script]]] shapes.tcl]

drc off
cellname create iwafe_bias
load iwafe_bias

set width 210
set height 76

# One generated device with its lower left corner at x y. The generator may
# round a size, so we read back what it drew and stop on any difference.
# Rows of MOS devices also depend on the drawn finger pitch.
proc place {name device x y asked} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$asked guard 0
    set drawn [cellname list property [instance list celldef $name] parameters]
    foreach key {w l nf} {
        if {[dict exists $asked $key] && [dict get $drawn $key] != [dict get $asked $key]} {
            fail "$name: $key drawn [dict get $drawn $key], asked [dict get $asked $key]"
        }
    }
    select cell $name
    move to ${x}um ${y}um
    lassign [box values] x1 y1 x2 y2
    set ::box($name) [list $x1 $y1 $x2 $y2]
    if {[dict exists $asked nf]} {
        set edge [expr {$device eq "sg13_lv_pmos" ? 0.46 : 0.15}]
        set pitch [expr {[dict get $asked l] + 0.38}]
        set expected [expr {2 * $edge + [dict get $asked nf] * $pitch}]
        if {abs($x2 - $x1 - $expected) > 0.001} {
            fail "$name: drawn [expr {$x2 - $x1}] um wide, expected $expected"
        }
        set ::strip($name) [list [expr {$x1 + $edge}] $pitch [dict get $asked nf]]
    }
}

proc mos {name type x y w l nf bar} {
    set top [expr {$bar eq "top"}]
    place $name sg13_lv_$type $x $y \
        [list w $w l $l nf $nf conn_gates 1 viagate 0 topc $top botc [expr {!$top}] doports 0]
}

# Centre of contact strip k, and the device's box
proc sx {name k} {
    lassign $::strip($name) first pitch
    expr {$first + $k * $pitch}
}
proc last {name} {sx $name [lindex $::strip($name) 2]}
proc bottom {name} {lindex $::box($name) 1}
proc top {name} {lindex $::box($name) 3}
proc left {name} {lindex $::box($name) 0}
proc right {name} {lindex $::box($name) 2}

# Gate bar centre: 0.15 um inside the box on the side the bar is drawn
proc bar_y {name} {
    if {[dict get [cellname list property [instance list celldef $name] parameters] topc]} {
        expr {[top $name] - 0.15}
    } else {
        expr {[bottom $name] + 0.15}
    }
}

# Via2 on a contact strip (or an M2 pad) from y, with its M3 landing
proc strip_via {x y} {
    rect via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.8}]
}

proc pad_via {x y {levels 2}} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$levels == 2} {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal1 from a gate bar out to y, 0.6 um wide
proc riser {name x y} {
    rect m1 [expr {$x - 0.3}] [expr {min($y, [bar_y $name])}] [expr {$x + 0.3}] [expr {max($y, [bar_y $name])}]
}

# M3 to M4 at the centre of a 1 um square
proc via3 {x y} {
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# M4 jumper between two M3 points on one x
proc jumper {x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    rect m4 [expr {$x - 0.5}] [expr {min($y1, $y2)}] [expr {$x + 0.5}] [expr {max($y1, $y2)}]
}

# M2 from a strip out of its device to y
proc extend {name k y} {
    set x [sx $name $k]
    set inner [expr {$y < [bottom $name] ? [bottom $name] + 0.5 : [top $name] - 0.5}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $inner)}] [expr {$x + 0.1}] [expr {max($y, $inner)}]
}

# Contact strip joined on Metal1 to the gate bar: diodes, and dummies
# whose every terminal then sits on one net
proc tie {name k} {
    set x [sx $name $k]
    set y [expr {[bar_y $name] > [top $name] - 1 ? [top $name] - 1 : [bottom $name] + 1}]
    rect m1 [expr {$x - 0.15}] [expr {min($y, [bar_y $name])}] [expr {$x + 0.15}] [expr {max($y, [bar_y $name])}]
}

# Gate bars of a row joined on Metal1
proc join_bars {first final} {
    set y [bar_y $first]
    rect m1 [sx $first 0] [expr {$y - 0.1}] [last $final] [expr {$y + 0.1}]
}

proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# PMOS mirror, gate pb: one row, bar below, sources up to vdd on the even strips.
# The row starts at 25.52 so that Mpv and every device right of it sits over
# its fixed routes below.
set mirror_y 66.94
set x 25.52
foreach {name w nf} {DmL 5 2 Mpg 5 20 Mpv 5 12 Mp0 5 12 Mpm 5 12 Mps 5 12 Mpq 5 12 DmR 5 2} {
    mos $name pmos $x $mirror_y $w 1 $nf bottom
    set x [right $name]
}

# Cascodes, gate pc: one row under Mpm and Mps, bar above, dummies at
# the ends. Mpc0 shares the bar.
set cascode_y 60.0
mos Mpc0 pmos 70.0 [expr {$cascode_y + 1}] 4 1 2 top
set cascode_width [expr {0.92 + 12 * 0.88}]
set dummy_width [expr {0.92 + 2 * 0.88}]
foreach {name above} {Mpmc Mpm Mpsc Mps} {
    set x [expr {([left $above] + [right $above] - $cascode_width) / 2}]
    mos $name pmos $x $cascode_y 5 0.5 12 top
}
mos DcL pmos [expr {[left Mpmc] - 0.5 - $dummy_width}] $cascode_y 5 0.5 2 top
mos DcR pmos [expr {[right Mpsc] + 0.5}] $cascode_y 5 0.5 2 top

# NMOS copies of iref, gate bar above, sources down to vss
set nmos_y 3.5
set x 60.0
foreach name {DnL Mn0 Mn1 Mn2 Mnl DnR} {
    mos $name nmos $x $nmos_y 5 1 2 top
    set x [expr {[right $name] + 0.6}]
}

# Replicas: the LNA's on the left edge, the mixer's and buffer's on the right
mos Mrg nmos 6.0 50.0 4 0.13 1 top
place Rgf rppd 10.0 51.0 {w 0.5 l 2 bar 0}
place Rlo rppd 156.0 51.8 {w 1 l 4.5 bar 0}
mos Mrm nmos 160.0 48.5 7 0.13 1 top
mos Mrs nmos 164.0 48.5 5 0.5 1 top
mos Mrq nmos 168.0 48.5 5 0.26 1 top
place Rq rppd 171.0 48.5 {w 1 l 10 bar 0}
mos Mrc nmos 175.0 48.5 7 0.13 1 top
place Rc rppd 178.0 48.5 {w 1 l 18 bar 0}

# Bypass capacitors in one row over vss, in port order
set cap_y 12.0
foreach name {Cbg Cbc Cbm Cbl Cbq Cbs} index {0 1 2 3 4 5} {
    place $name cap_cmim [expr {6.0 + 33.2 * $index}] $cap_y {w 30 l 30}
}

# Supply rails, ties and the shared n-well
rails $width $height
set ring_top 73.0
foreach {x1 y1 x2 y2} [list \
        0.2 0.5 [expr {$width - 0.2}] 1.5 \
        0.2 47.0 [expr {$width - 0.2}] 48.0 \
        0.2 0.5 1.2 $ring_top \
        [expr {$width - 1.2}] 0.5 [expr {$width - 0.2}] $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
rect m2 [expr {$width - 1.2}] 0.5 [expr {$width - 0.2}] $ring_top
rect via1 [expr {$width - 1.0}] 2.5 [expr {$width - 0.4}] [expr {$ring_top - 0.3}]
rect nwell 25.0 59.5 149.3 $height
rect nsd 25.5 74.4 148.8 75.6
rect nsc 25.6 74.5 148.7 75.5

# Mirror sources and dummies to vdd
foreach name {Mpg Mpv Mp0 Mpm Mps Mpq} nf {20 12 12 12 12 12} {
    for {set k 0} {$k <= $nf} {incr k 2} {extend $name $k 74.5}
}
foreach name {DmL DmR} {
    foreach k {0 1 2} {extend $name $k 74.5}
}
join_bars Mpg Mpq
tie DmL 0
tie DmR 0

# Mirror drains: straps over the reference and the plain copies, plates
# down to the cascode sources for the cascoded ones
set drain_y [expr {$mirror_y + 0.8}]
set source_y [expr {$cascode_y + 4.3}]
foreach name {Mpg Mpv Mp0 Mpq} nf {20 12 12 12} {
    rect m3 [expr {[sx $name 1] - 0.5}] [expr {$drain_y - 0.1}] [expr {[sx $name [expr {$nf - 1}]] + 0.5}] [expr {$drain_y + 0.9}]
    for {set k 1} {$k < $nf} {incr k 2} {strip_via [sx $name $k] $drain_y}
}
foreach mirror {Mpm Mps} cascode {Mpmc Mpsc} net {pm ps} {
    set x1 [expr {[sx $mirror 1] - 0.5}]
    set x2 [expr {[sx $mirror 11] + 0.5}]
    if {$mirror eq "Mpm"} {set x1 [expr {[sx DcL 0] - 0.5}]}
    if {$mirror eq "Mps"} {set x2 [expr {[sx DcR 2] + 0.5}]}
    rect m3 $x1 [expr {$source_y - 0.1}] $x2 [expr {$drain_y + 0.9}]
    label_net $net m3 $x1 [expr {$source_y - 0.1}] $x2 [expr {$drain_y + 0.9}]
    for {set k 1} {$k < 12} {incr k 2} {strip_via [sx $mirror $k] $drain_y}
    for {set k 0} {$k <= 12} {incr k 2} {strip_via [sx $cascode $k] $source_y}
}
foreach k {0 1 2} {
    strip_via [sx DcL $k] $source_y
    strip_via [sx DcR $k] $source_y
}
join_bars Mpmc Mpsc
tie DcL 0
tie DcR 0

# Channel under the cascodes: one Metal3 track a net, out to the right edge
array set track {vmir 58.0 vsf 56.5 pb 55.0 vcg 53.5 vq 52.0 vlo 50.5}
proc track {net x1 x2} {
    rect m3 $x1 $::track($net) $x2 [expr {$::track($net) + 1}]
}
proc track_y {net} {expr {$::track($net) + 0.5}}
track vmir 84.5 $width
track vsf [expr {[sx Mpsc 1] - 0.5}] $width
track pb 59.8 [expr {[sx Mp0 1] + 0.5}]
track vcg 52.2 $width
track vq 135.0 $width
track vlo 75.2 $width
foreach cascode {Mpmc Mpsc} net {vmir vsf} {
    for {set k 1} {$k < 12} {incr k 2} {
        extend $cascode $k [expr {$track($net) + 0.1}]
        strip_via [sx $cascode $k] [expr {$track($net) + 0.1}]
    }
}
label_net pb m3 59.8 $track(pb) 62.0 [expr {$track(pb) + 1}]

# pb: mirror gate bar, Mp0 drain and Mn1 drain to the track
set pad_y [expr {$mirror_y - 0.5}]
riser Mpv 60.3 $pad_y
pad_via 60.3 $pad_y
jumper 60.3 $pad_y [track_y pb]
rect m3 [expr {[sx Mp0 1] - 0.5}] $track(pb) [expr {[sx Mp0 1] + 0.5}] [expr {$drain_y + 0.9}]

# pc: Mpc0 is a diode, its gate bridged over the dummy to the cascode bar
# on Metal2, and Mn2 drain comes up to it
tie Mpc0 1
set pad_y [expr {[top Mpmc] + 0.6}]
riser Mpc0 [sx Mn2 1] $pad_y
pad_via [sx Mn2 1] $pad_y
riser Mpmc [sx Mpmc 0] $pad_y
pad_via [sx Mpmc 0] $pad_y 1
rect m2 [sx Mn2 1] [expr {$pad_y - 0.3}] [sx Mpmc 0] [expr {$pad_y + 0.3}]
label_net pc m3 [expr {[sx Mn2 1] - 0.5}] [expr {$pad_y - 0.5}] [expr {[sx Mn2 1] + 0.5}] [expr {$pad_y + 0.5}]

# Mpc0 sources up to vdd on Metal4
set strap_y [expr {[bottom Mpc0] + 0.6}]
rect m3 [expr {[sx Mpc0 0] - 0.5}] [expr {$strap_y - 0.1}] [expr {[sx Mpc0 2] + 0.5}] [expr {$strap_y + 0.9}]
foreach k {0 2} {strip_via [sx Mpc0 $k] $strap_y}
jumper 70.5 [expr {$strap_y + 0.4}] [expr {$height - 1}]
rect via2 70.1 [expr {$height - 1.4}] 70.9 [expr {$height - 0.6}]

# NMOS row: iref bar, sources to vss, Mn0 a diode, dummies on vss
join_bars Mn0 Mnl
tie DnL 0
tie DnR 0
foreach name {DnL Mn0 Mn1 Mn2 Mnl DnR} {
    foreach k {0 2} {extend $name $k 1.0}
}
foreach name {DnL DnR} {extend $name 1 1.0}
tie Mn0 1
set drain_y [expr {$nmos_y + 1.5}]
foreach name {Mn1 Mn2 Mnl} net {pb pc vlo} {
    strip_via [sx $name 1] $drain_y
    set target [expr {$net eq "pc" ? [top Mpmc] + 0.6 : [track_y $net]}]
    jumper [sx $name 1] [expr {$drain_y + 0.4}] $target
}

# iref from the left edge onto the bar over Mn0
set iref_y [expr {[bar_y Mn0] + 0.8}]
riser Mn0 [sx Mn0 1] $iref_y
pad_via [sx Mn0 1] $iref_y
rect m3 0 [expr {$iref_y - 0.5}] [expr {[sx Mn0 1] + 0.5}] [expr {$iref_y + 0.5}]
pin iref m3 0 [expr {$iref_y - 0.5}] 1 [expr {$iref_y + 0.5}]

# Plain copies down to their nets
set drain_y [expr {$mirror_y + 1.3}]
jumper 66.0 $drain_y [track_y vcg]
jumper 136.0 $drain_y [track_y vq]
set rg_y 55.5
set rg_x [expr {[sx Mpg 1] + 0.5}]
jumper $rg_x $drain_y $rg_y
rect m3 5.5 [expr {$rg_y - 0.5}] [expr {$rg_x + 0.5}] [expr {$rg_y + 0.5}]
label_net rg m3 5.5 [expr {$rg_y - 0.5}] 26.5 [expr {$rg_y + 0.5}]

# LNA replica and Rgf
tie Mrg 0
riser Mrg [sx Mrg 0] $rg_y
pad_via [sx Mrg 0] $rg_y
extend Mrg 1 47.2
rect via1 [expr {[sx Mrg 1] - 0.1}] 47.3 [expr {[sx Mrg 1] + 0.1}] 47.7
set vg_y 49.5
set x [expr {([left Rgf] + [right Rgf]) / 2}]
rect m2 [expr {$x - 0.3}] [expr {[top Rgf] - 0.3}] [expr {$x + 0.3}] $rg_y
pad_via $x $rg_y
rect m2 [expr {$x - 0.3}] $vg_y [expr {$x + 0.3}] [expr {[bottom Rgf] + 0.3}]
pad_via $x $vg_y
rect m3 0 [expr {$vg_y - 0.5}] 22.0 [expr {$vg_y + 0.5}]
pin vg m3 0 [expr {$vg_y - 0.5}] 1 [expr {$vg_y + 0.5}]

# Right-edge replicas onto their tracks
foreach name {Mrm Mrs Mrq Mrc} {tie $name 0}
foreach name {Mrm Mrs} net {vmir vsf} {
    riser $name [sx $name 0] [track_y $net]
    pad_via [sx $name 0] [track_y $net]
    extend $name 1 47.2
    rect via1 [expr {[sx $name 1] - 0.1}] 47.3 [expr {[sx $name 1] + 0.1}] 47.7
}
foreach name {Mrq Mrc} net {vq vcg} resistor {Rq Rc} source {sq sc} {
    strip_via [sx $name 0] [expr {$track($net) + 0.1}]
    set x [expr {([left $resistor] + [right $resistor]) / 2}]
    extend $name 1 48.2
    rect m2 [expr {[sx $name 1] - 0.1}] 48.2 [expr {$x + 0.43}] 48.8
    label_net $source m2 [expr {$x - 0.4}] 48.2 [expr {$x + 0.4}] 48.8
    rect m2 [expr {$x - 0.43}] [expr {[top $resistor] - 0.35}] $width [expr {[top $resistor] + 0.1}]
}
set x [expr {([left Rlo] + [right Rlo]) / 2}]
rect m2 [expr {$x - 0.3}] [track_y vlo] [expr {$x + 0.3}] [expr {[bottom Rlo] + 0.3}]
pad_via $x [track_y vlo]
rect m2 [expr {$x - 0.43}] [expr {[top Rlo] - 0.35}] [expr {$x + 0.43}] [expr {$height - 1}]

# Capacitors: bottom plates down to vss, top plates up to their nets
foreach name {Cbg Cbc Cbm Cbl Cbq Cbs} net {vg vcg vmir vlo vq vsf} {
    set x [left $name]
    rect metal5 [expr {$x + 1}] 0.2 [expr {$x + 5}] [expr {$cap_y + 1}]
    stack 2 5 [expr {$x + 1}] 0.2 [expr {$x + 5}] 1.8
    rect metal6 [expr {$x + 12}] [expr {[top $name] - 2}] [expr {$x + 16}] 46.4
    stack 3 6 [expr {$x + 12}] 44.4 [expr {$x + 16}] 46.4
    if {$net eq "vg"} {
        rect m3 [expr {$x + 12}] 44.4 [expr {$x + 13}] [expr {$vg_y + 0.5}]
    } else {
        jumper [expr {$x + 13}] 45.4 [track_y $net]
    }
}

# Signal ports on the right edge
foreach net {vcg vmir vlo vq vsf} {
    pin $net m3 [expr {$width - 1}] $track($net) $width [expr {$track($net) + 1}]
}

# Magic names a saved cell after the path it is given, so we write from
# inside the output folder, generated devices included, and step back out
set devices {}
foreach use [cellname list children iwafe_bias] {lappend devices $use}
cd build/layout
writeall force iwafe_bias {*}$devices
gds write iwafe_bias.gds

add_extblock iwafe_bias.gds
cd ../..
quit -noprompt

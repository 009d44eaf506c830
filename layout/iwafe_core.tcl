# Layout of iwafe_core, run from the project root after the four leaves (make layouts)

source [file join [file dirname [file normalize [info script]]] extblock.tcl]
source [file join [file dirname [file normalize [info script]]] shapes.tcl]

drc off
cellname create iwafe_core
load iwafe_core

proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# One leaf from build/layout with its lower left corner at x y. Every wire
# below lands on the leaves' port stubs, so a leaf of another size stops
# the script.
proc place {leaf name x y size {flip 0}} {
    box values 0 0 0 0
    set use [getcell $leaf]
    if {$use eq ""} {fail "$leaf: no build/layout/$leaf.mag"}
    select cell $use
    identify $name
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - [lindex $size 0]) > 0.001 || abs($y2 - $y1 - [lindex $size 1]) > 0.001} {
        fail "$leaf: drawn [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, expected [join $size { x }]"
    }
    if {$flip} {upsidedown}
    move to ${x}um ${y}um
}

# Leaves are read from the output folder, so that the saved core lists them
# with no path, and the script steps back out at the end
cd build/layout

# Floorplan
# The LNA is flipped so that vg and its vdd rail face the bias block below it,
# and it sits 2.85 um above the mixer so that lna_out meets rf in a straight line
set margin 8
set gap_y 83
set mixer_x 167
set buffer_x 324
set width 358
set height 183
set lna_y [expr {$gap_y + 2.85}]
set buffer_y [expr {$gap_y + 73.15}]
set mixer_right [expr {$mixer_x + 148}]
set lna_right [expr {$margin + 140}]
set buffer_right [expr {$buffer_x + 28.5}]

place iwafe_bias xbias $margin 2 {210 76}
place iwafe_lna xlna $margin $lna_y {140 86} 1
place iwafe_mixer xmix $mixer_x $gap_y {148 100}
place iwafe_ifbuf xbuf $buffer_x $buffer_y {28.5 26.5}

# Leaf coordinates to core coordinates
proc lna {y} {expr {$::lna_y + 86 - $y}}
proc mix {y} {expr {$::gap_y + $y}}
proc bias {y} {expr {2 + $y}}
proc buf {y} {expr {$::buffer_y + $y}}

# vss: bottom strap and straps up both edges, on Metal2 only so that no
# vias of ours fall on the leaves' own via arrays
rect metal2 0 0 $width 4
rect metal2 0 0 4 [lna 0]
rect metal2 0 [lna 3] $margin [lna 0]
rect metal2 [expr {$width - 4}] 0 $width [buf 2]
rect metal2 $mixer_right [mix 0] $width [mix 3]
rect metal2 $buffer_right [buf 0] $width [buf 2]

# vdd: the bias and LNA rails joined at the left edge and by a strap in the
# LNA-mixer channel, which carries vdd up to the mixer and buffer rails
set vdd_x1 [expr {$lna_right + 1.5}]
set vdd_x2 [expr {$vdd_x1 + 4}]
rect metal2 $margin [bias 74] [expr {$margin + 3}] [lna 83]
rect metal2 [expr {$lna_right - 1}] [lna 86] $vdd_x2 [lna 83]
rect metal2 $vdd_x1 [bias 74] $vdd_x2 $height
rect metal2 $vdd_x1 [mix 97] [expr {$mixer_x + 1}] $height
rect metal2 [expr {$mixer_right - 1}] [buf 24.5] [expr {$buffer_x + 1}] [buf 26.5]

# vcas: tied to vdd on the channel strap
rect metal3 [expr {$lna_right - 1}] [lna 60] $vdd_x1 [lna 58.3]
stack 2 3 $vdd_x1 [lna 60] $vdd_x2 [lna 58.3]

# lna_out: straight across the channel into rf
rect metal3 [expr {$lna_right - 1}] [lna 75.65] [expr {$mixer_x + 1}] [lna 74.05]

# Coil ports: LNA stubs across to risers on Metal4, up to the top edge
set x $vdd_x1
foreach {net y1 y2 riser} {source 61 65.2 4 d1 65.55 67.15 2 s2 72.1 73.7 2 lna_out 74.05 75.65 2} {
    if {$net ne "lna_out"} {
        rect metal3 [expr {$lna_right - 1}] [lna $y2] [expr {$x + $riser}] [lna $y1]
    }
    stack 3 4 $x [lna $y2] [expr {$x + $riser}] [lna $y1]
    rect metal4 $x [lna $y2] [expr {$x + $riser}] $height
    pin $net metal4 $x [expr {$height - 2}] [expr {$x + $riser}] $height
    set x [expr {$x + $riser + 0.8}]
}

# vcg and vmir: from the bias block's right edge up into the gap under the
# mixer, left along it and up the channel to the mixer's left edge
set x_left [expr {$x + 0.2}]
set x_right [expr {$margin + 211.2}]
foreach {net track gap_track stub stub_top} {vcg 53.5 79 19.5 21 vmir 58 80.8 46.2 47.4} {
    rect metal3 [expr {$margin + 209.5}] [bias $track] [expr {$x_right + 1}] [bias [expr {$track + 1}]]
    stack 3 4 $x_right [bias $track] [expr {$x_right + 1}] [bias [expr {$track + 1}]]
    rect metal4 $x_right [bias $track] [expr {$x_right + 1}] [expr {$gap_track + 1}]
    stack 3 4 $x_right $gap_track [expr {$x_right + 1}] [expr {$gap_track + 1}]
    rect metal3 $x_left $gap_track [expr {$x_right + 1}] [expr {$gap_track + 1}]
    stack 3 4 $x_left $gap_track [expr {$x_left + 1}] [expr {$gap_track + 1}]
    rect metal4 $x_left $gap_track [expr {$x_left + 1}] [mix $stub_top]
    stack 3 4 $x_left [mix $stub] [expr {$x_left + 1}] [mix $stub_top]
    rect metal3 $x_left [mix $stub] [expr {$mixer_x + 1}] [mix $stub_top]
    set middle [expr {($x_left + $x_right) / 2}]
    label_net $net metal3 $middle $gap_track [expr {$middle + 1}] [expr {$gap_track + 1}]
    set x_left [expr {$x_left + 1.8}]
    set x_right [expr {$x_right + 1.8}]
}

# vq, vlo and vsf: along under the mixer to risers between the mixer and
# the buffer. vlo rises on past lop, so that lop and lon each cross it once.
set x [expr {$mixer_right + 1.2}]
foreach {net track stub stub_top top} [list \
        vq 52 [mix 18.4] [mix 19.7] [mix 19.7] \
        vlo 50.5 [mix 57.6] [mix 58.8] [mix 64] \
        vsf 56.5 [buf 7.9] [buf 8.9] [buf 8.9]] {
    if {$net eq "vsf"} {set x [expr {$x + 1.8}]}
    rect metal3 [expr {$margin + 209.5}] [bias $track] [expr {$x + 1}] [bias [expr {$track + 1}]]
    stack 3 4 $x [bias $track] [expr {$x + 1}] [bias [expr {$track + 1}]]
    rect metal4 $x [bias $track] [expr {$x + 1}] $top
    stack 3 4 $x $stub [expr {$x + 1}] $stub_top
    if {$net eq "vsf"} {
        rect metal3 $x $stub [expr {$buffer_x + 1}] $stub_top
    } else {
        rect metal3 [expr {$mixer_right - 1}] $stub [expr {$x + 1}] $stub_top
    }
    label_net $net metal4 $x [expr {$stub - 3}] [expr {$x + 1}] [expr {$stub - 2}]
    set x [expr {$x + 1.8}]
}

# mixp and mixn: mirror images about the line between them, one jog each,
# so the two are of equal length
set jog [expr {$mixer_right + 4.8}]
foreach {net out_y in_y} {mixp 85 11.15 mixn 81 9.55} {
    rect metal3 [expr {$mixer_right - 1}] [mix $out_y] [expr {$jog + 1}] [mix [expr {$out_y + 2}]]
    rect metal3 $jog [buf $in_y] [expr {$buffer_x + 1}] [buf [expr {$in_y + 1}]]
    label_net $net metal3 [expr {$mixer_right + 1}] [mix $out_y] [expr {$mixer_right + 2}] [mix [expr {$out_y + 2}]]
}

# lop and lon: straight out to the right edge, mirror images about the
# mixer's LO channel
foreach {net y} {lop 61 lon 37} {
    rect metal3 [expr {$mixer_right - 1}] [mix $y] [expr {$width - 2}] [mix [expr {$y + 2}]]
    pin $net metal3 [expr {$width - 2}] [mix $y] $width [mix [expr {$y + 2}]]
}

# ifp and ifn
foreach {net y} {ifp 14 ifn 18} {
    rect metal3 [expr {$buffer_right - 1}] [buf $y] [expr {$width - 2}] [buf [expr {$y + 1}]]
    pin $net metal3 [expr {$width - 2}] [buf $y] $width [buf [expr {$y + 1}]]
}

# vg: from the bias block's left edge up the margin to the LNA
set x [expr {$margin - 2.5}]
rect metal3 $x [bias 49] [expr {$margin + 1}] [bias 50]
stack 3 4 $x [bias 49] [expr {$x + 1}] [bias 50]
rect metal4 $x [bias 49] [expr {$x + 1}] [lna 71.7]
stack 3 4 $x [lna 72.85] [expr {$x + 1}] [lna 71.7]
rect metal3 $x [lna 72.85] [expr {$margin + 2.6}] [lna 71.7]
label_net vg metal4 $x [bias 60] [expr {$x + 1}] [bias 61]

# Left edge ports
rect metal3 0 [bias 9.2] [expr {$margin + 1}] [bias 10.2]
pin iref metal3 0 [bias 9.2] 2 [bias 10.2]
rect metal3 0 [lna 37] [expr {$margin + 3.1}] [lna 35]
pin gate metal3 0 [lna 37] 2 [lna 35]

# Supply ports
pin vss metal2 0 0 4 4
pin vdd metal2 $vdd_x1 [expr {$height - 3}] $vdd_x2 $height

save iwafe_core
gds write iwafe_core

add_extblock iwafe_core.gds
cd ../..
quit -noprompt

# Layout of iwafe_ifbuf, run from the project root by make build/layout/iwafe_ifbuf.gds

source [file join [file dirname [file normalize [info script]]] shapes.tcl]

drc off
cellname create iwafe_ifbuf
load iwafe_ifbuf

# Generator geometry at l = 0.5 um, from the row's lower left: finger pitch,
# first contact centre, first gate centre and gate pad centre from the edge
set pitch 0.88
set contact0 0.15
set gate0 0.59
set pad 0.15

proc contact_x {x i} {expr {$x + $::contact0 + $i * $::pitch}}
proc gate_x {x j} {expr {$x + $::gate0 + $j * $::pitch}}

# One row of fingers from the kit's generator. The generator may round a size,
# so we read back what it drew and stop on any difference. The pitch is
# checked too, since every wire below is placed from it.
proc row {name x y w l fingers top bottom} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $fingers \
        guard 0 topc $top botc $bottom doports 0
    set drawn [cellname list property [instance list celldef $name] parameters]
    foreach {key asked} [list w $w l $l nf $fingers] {
        if {[dict get $drawn $key] != $asked} {
            error "$name: $key drawn [dict get $drawn $key], asked $asked"
        }
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set expected [expr {2 * $::contact0 + $fingers * $::pitch}]
    if {abs($x2 - $x1 - $expected) > 0.001} {
        error "$name: row is [expr {$x2 - $x1}] um wide, expected $expected"
    }
}

proc strip_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.9}]
}

proc pad_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The generator's Metal2 gate pad is under the minimum area (M2.d), so every
# pad gets a longer one reaching away from the channel
proc pad_m2 {x y1 y2} {
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# A dummy gate joined on Metal1 to the contact beside it
proc tie_dummy {gate contact pad_y strip_y} {
    rect m1 [expr {min($gate, $contact) - 0.15}] [expr {$pad_y - 0.105}] \
        [expr {max($gate, $contact) + 0.15}] [expr {$pad_y + 0.105}]
    rect m1 [expr {$contact - 0.15}] [expr {min($pad_y, $strip_y)}] \
        [expr {$contact + 0.15}] [expr {max($pad_y, $strip_y)}]
}

set width 28.5
set height 26.5

# Devices
# Follower row: Msp (A) and Msn (B) in units of two 10 um fingers around a
# source, every other contact on vdd. Sink row: Mkp (A) and Mkn (B), 5 um
# fingers, sources on vss, each drain contact taking the fingers either side.
# Both rows have a dummy finger at each end.
set follower_x 3.0
set follower_y 11.5
set follower_units {A B B A A B B A A B}
row followers $follower_x $follower_y 10 0.5 22 0 1

set sink_x 7.4
set sink_y 3.0
set sink_drains {A B A B A B}
row sinks $sink_x $sink_y 5 0.5 12 1 0

# Supply rails
rails $width $height

# Substrate tie ring
set ring_top [expr {$height - 2.9}]
foreach {x1 y1 x2 y2} [list \
        0.2 0.5 [expr {$width - 0.2}] 1.5 \
        0.2 [expr {$ring_top - 1}] [expr {$width - 0.2}] $ring_top \
        0.2 0.5 1.2 $ring_top \
        [expr {$width - 1.2}] 0.5 [expr {$width - 0.2}] $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Follower drains and end contacts up to vdd
set strip_top [expr {$follower_y + 10.34}]
foreach i {0 1 3 5 7 9 11 13 15 17 19 21 22} {
    set x [contact_x $follower_x $i]
    rect m2 [expr {$x - 0.1}] $strip_top [expr {$x + 0.1}] [expr {$height - 1}]
}

# Follower sources
set outp_y [expr {$follower_y + 2.5}]
set outn_y [expr {$follower_y + 6.5}]
set strap_x [expr {[contact_x $follower_x 2] - 0.5}]
rect m3 $strap_x $outp_y $width [expr {$outp_y + 1}]
rect m3 $strap_x $outn_y $width [expr {$outn_y + 1}]
foreach unit $follower_units k {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {$unit eq "A" ? $outp_y : $outn_y}]
    strip_via [contact_x $follower_x [expr {2 * $k + 2}]] $y
}

# Follower gates
# inp takes its pads on a Metal3 bus laid over them, inn a bus below
# reached by Metal2 tails
set pad_y [expr {$follower_y + $pad}]
set inp_y [expr {$pad_y - 0.5}]
set inn_y [expr {$pad_y - 2.1}]
set bus_end [expr {[gate_x $follower_x 20] + 0.5}]
rect m3 0 $inp_y $bus_end [expr {$inp_y + 1}]
rect m3 0 $inn_y $bus_end [expr {$inn_y + 1}]
foreach j {0 21} {
    pad_m2 [gate_x $follower_x $j] [expr {$pad_y - 0.45}] [expr {$pad_y + 0.145}]
}
foreach unit $follower_units k {0 1 2 3 4 5 6 7 8 9} {
    foreach j [list [expr {2 * $k + 1}] [expr {2 * $k + 2}]] {
        set x [gate_x $follower_x $j]
        if {$unit eq "A"} {
            pad_m2 $x [expr {$pad_y - 0.45}] [expr {$pad_y + 0.145}]
            pad_via $x $pad_y
        } else {
            pad_m2 $x [expr {$inn_y + 0.2}] [expr {$pad_y + 0.145}]
            pad_via $x [expr {$inn_y + 0.5}]
        }
    }
}

# Sink sources down to vss
set sink_bottom [expr {$sink_y + 0.25}]
for {set i 2} {$i <= 10} {incr i 2} {
    set x [contact_x $sink_x $i]
    rect m1 [expr {$x - 0.15}] 1 [expr {$x + 0.15}] $sink_bottom
    rect m2 [expr {$x - 0.1}] 1 [expr {$x + 0.1}] $sink_bottom
}

# Sink drains
# Each output has a strap of its own over the sink row, taken up on Metal4 at
# the right to the follower strap of the same name
set sink_outp_y [expr {$sink_y + 0.7}]
set sink_outn_y [expr {$sink_y + 3.5}]
set outp_x 24.0
set outn_x 25.6
rect m3 [contact_x $sink_x 0] $sink_outp_y [expr {$outp_x + 1}] [expr {$sink_outp_y + 1}]
rect m3 [contact_x $sink_x 0] $sink_outn_y [expr {$outn_x + 1}] [expr {$sink_outn_y + 1}]
foreach drain $sink_drains i {1 3 5 7 9 11} {
    strip_via [contact_x $sink_x $i] [expr {$drain eq "A" ? $sink_outp_y : $sink_outn_y}]
}
rect m4 $outp_x $sink_outp_y [expr {$outp_x + 1}] [expr {$outp_y + 1}]
rect m4 $outn_x $sink_outn_y [expr {$outn_x + 1}] [expr {$outn_y + 1}]
foreach {x y} [list $outp_x $sink_outp_y $outp_x $outp_y $outn_x $sink_outn_y $outn_x $outn_y] {
    rect via3 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 0.9}]
}

# Sink gates
set sink_pad_y [expr {$sink_y + 5.55 - $pad}]
set vsf_y [expr {$sink_pad_y - 0.5}]
rect m3 0 $vsf_y [expr {[gate_x $sink_x 10] + 0.5}] [expr {$vsf_y + 1}]
for {set j 0} {$j <= 11} {incr j} {
    set x [gate_x $sink_x $j]
    pad_m2 $x [expr {$sink_pad_y - 0.145}] [expr {$sink_pad_y + 0.45}]
    if {$j >= 1 && $j <= 10} {pad_via $x $sink_pad_y}
}

# Dummies
# Gate and both contacts of each dummy sit on one net (vdd in the follower
# row, the drain beside it in the sink row), so LVS drops it as shorted
tie_dummy [gate_x $follower_x 0] [contact_x $follower_x 0] $pad_y [expr {$follower_y + 0.44}]
tie_dummy [gate_x $follower_x 21] [contact_x $follower_x 22] $pad_y [expr {$follower_y + 0.44}]
tie_dummy [gate_x $sink_x 0] [contact_x $sink_x 0] $sink_pad_y [expr {$sink_y + 5.11}]
tie_dummy [gate_x $sink_x 11] [contact_x $sink_x 12] $sink_pad_y [expr {$sink_y + 5.11}]
foreach {outer inner} {0 1 12 11} {
    set x1 [expr {min([contact_x $sink_x $outer], [contact_x $sink_x $inner]) - 0.15}]
    set x2 [expr {max([contact_x $sink_x $outer], [contact_x $sink_x $inner]) + 0.15}]
    rect m1 $x1 [expr {$sink_y - 0.4}] $x2 [expr {$sink_y - 0.1}]
    foreach i [list $outer $inner] {
        set x [contact_x $sink_x $i]
        rect m1 [expr {$x - 0.15}] [expr {$sink_y - 0.4}] [expr {$x + 0.15}] $sink_bottom
    }
}

# Signal ports
pin inp m3 0 $inp_y 1 [expr {$inp_y + 1}]
pin inn m3 0 $inn_y 1 [expr {$inn_y + 1}]
pin vsf m3 0 $vsf_y 1 [expr {$vsf_y + 1}]
pin outp m3 [expr {$width - 1}] $outp_y $width [expr {$outp_y + 1}]
pin outn m3 [expr {$width - 1}] $outn_y $width [expr {$outn_y + 1}]

# Magic names a saved cell after the path it is given, so we write from
# inside the output folder, generated rows included, and step back out
set rows [list [instance list celldef followers] [instance list celldef sinks]]
cd build/layout
writeall force iwafe_ifbuf {*}$rows
gds write iwafe_ifbuf.gds
cd ../..
quit -noprompt

# iwafe_mixer layout: Magic batch script, run from the project root (make build/layout/iwafe_mixer.gds)

set width 148
set height 100

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
source [file join [file dirname [file normalize [info script]]] extblock.tcl]

# NMOS rows: gates joined by the generator, Metal2 on every source and drain strip
proc mos {name x y w l fingers} {
    set pitch [expr {$l + 0.38}]
    generate $name sg13_lv_nmos $x $y [list [expr {$pitch * $fingers + 0.3}] [expr {$w + 0.74}]] \
        w $w l $l nf $fingers guard 0 conn_gates 1 viagate 0
}

# Centre of source/drain strip i of a row placed at x
proc strip {x l i} {
    expr {$x + 0.15 + $i * ($l + 0.38)}
}

# Via2 from strip i onto a Metal3 strap between y1 and y2
proc tap_strip {x l i y1 y2} {
    set xc [strip $x $l $i]
    rect via2 [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
}

# Both gate bars of a row widened and tied at the left end
proc gate_bars {x y w width} {
    set top [expr {$y + $w + 0.74}]
    rect metal1 [expr {$x - 0.6}] [expr {$y + 0.045}] [expr {$x + $width}] [expr {$y + 0.255}]
    rect metal1 [expr {$x - 0.6}] [expr {$top - 0.255}] [expr {$x + $width}] [expr {$top - 0.045}]
    rect metal1 [expr {$x - 0.6}] [expr {$y + 0.045}] [expr {$x - 0.3}] [expr {$top - 0.045}]
}

# Substrate tie strip
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

cellname rename (UNNAMED) iwafe_mixer
load iwafe_mixer

# Supply rails and the substrate tie ring
stack 1 2 0 0 $width 3
stack 1 2 0 [expr {$height - 3}] $width $height
ptap 0 1 $width 2
ptap 0 1 1 [expr {$height - 4}]
ptap [expr {$width - 1}] 1 $width [expr {$height - 4}]
ptap 0 [expr {$height - 5}] $width [expr {$height - 4}]
pin vss metal2 0 0 3 3
pin vdd metal2 0 [expr {$height - 3}] 3 $height

# Capacitors: Cta and Ctb are drawn whole above the generator's 30 um limit
generate Cc cap_cmim 3 4 {21.2 21.2} w 20 l 20
generate Cm cap_cmim 3 30 {21.2 21.2} w 20 l 20
generate Cta cap_cmim 44 4 {37.2 37.2} w 36 l 36 wmax 36 lmax 36
generate Ctb cap_cmim 44 44 {37.2 37.2} w 36 l 36 wmax 36 lmax 36
generate Cln cap_cmim 120 27.3 {21.2 21.2} w 20 l 20
generate Clp cap_cmim 120 51.5 {21.2 21.2} w 20 l 20
generate Cif cap_cmim 92 62 {26.2 26.2} w 25 l 25

# Resistors
generate Rm rppd 28.5 26 {0.5 20.86} w 0.5 l 20 bar 0 guard 0
generate Rpa rppd 40 86 {2 7.86} w 2 l 7 bar 0 guard 0
generate Rpb rppd 46 86 {2 7.86} w 2 l 7 bar 0 guard 0
generate Rsa rppd 84 5 {12 10.86} w 12 l 10 bar 0 guard 0
generate Rsb rppd 102 5 {12 10.86} w 12 l 10 bar 0 guard 0
generate Rln rppd 115 42.14 {0.5 5.86} w 0.5 l 5 bar 0 guard 0
generate Rlp rppd 115 52 {0.5 5.86} w 0.5 l 5 bar 0 guard 0
generate Rldp rppd 94 90 {2 4.06} w 2 l 3.2 bar 0 guard 0
generate Rldn rppd 100 90 {2 4.06} w 2 l 3.2 bar 0 guard 0

# Input stage
# M1m and M2m share one 20-finger row with sources on the even strips. The drain
# strips go A B B A A B B A A B (A: M1m, drain x; B: M2m, drain nb).
mos M12 28 5 7 0.13 20
mos M5 30.55 16 7 0.13 10
gate_bars 28 5 7 10.5
gate_bars 30.55 16 7 5.4
ptap 28 13.6 38.5 14.6

# Input-stage tie to the vss rail
rect metal1 38.5 13.6 40 14.6
rect via1 39.06 13.66 39.94 14.54
rect metal2 39 2.5 40 14.6

for {set i 0} {$i <= 20} {incr i 2} {
    set xc [strip 28 0.13 $i]
    rect metal2 [expr {$xc - 0.1}] 2.5 [expr {$xc + 0.1}] 5.6
}
rect metal3 25 6.0 38.5 8.4
rect metal3 28 9.4 43.0 11.8
foreach drain {A B B A A B B A A B} k {0 1 2 3 4 5 6 7 8 9} {
    if {$drain eq "A"} {
        tap_strip 28 0.13 [expr {2 * $k + 1}] 6.0 8.4
    } else {
        tap_strip 28 0.13 [expr {2 * $k + 1}] 9.4 11.8
    }
}

# M5: sources (x) on the lower strap, drains (na) on the upper one
rect metal3 30.55 16.8 38.0 19.0
rect metal3 30.55 20.8 41.5 23.0
for {set i 0} {$i <= 10} {incr i} {
    if {$i % 2 == 0} {
        tap_strip 30.55 0.13 $i 16.8 19.0
    } else {
        tap_strip 30.55 0.13 $i 20.8 23.0
    }
}

# x: Cc bottom plate, Cm top plate, M1m drains and M5 sources
rect metal5 24.0 6.0 27.0 8.4
stack 3 5 25.0 6.0 27.0 8.4
rect metal5 19 24 23 28.3
stack 5 6 19 26.3 23 28.3
rect metal6 19 26.3 23 32
stack 3 4 36.5 6.5 37.5 8.0
stack 3 4 36.5 17.0 37.5 18.8
rect metal4 36.5 6.5 37.5 18.8

# gm: Cm bottom plate to both gate bars of the M12 row and to Rm
rect metal5 24.0 30 27 32.5
stack 1 5 25 30 27 32
rect metal1 25.3 12.485 25.7 30.2
rect metal1 25.3 12.485 27.5 12.695
rect metal1 25.3 26.0 28.9 26.3
rect metal2 28.57 25.7 28.93 26.3

# vmir: top of Rm to the left edge
rect metal2 28.57 46.5 28.93 47.1
rect via2 28.65 46.61 28.85 46.81
rect metal3 0 46.2 29 47.4
pin vmir metal3 0 46.2 2.4 47.4

# vcg: M5 gates to the left edge
stack 1 3 28.9 19.5 30.3 21.0
rect metal3 0 19.5 30.3 21.0
pin vcg metal3 0 19.5 2.4 21.0

# rf: top plate of Cc
stack 3 6 0.4 13 2.4 15
rect metal6 0.4 13 8 15
pin rf metal3 0 13 2.4 15

# na: M5 drains to the top plate of Cta and up to Rpa
stack 3 6 39.5 20.8 41.5 22.8
rect metal6 39.5 20.8 47 22.8
rect metal4 39.5 20.8 40.5 86.6
stack 3 4 39.5 85.7 40.5 86.6
rect metal3 39.5 85.7 41.6 86.6
rect via2 40.9 86.09 41.1 86.29

# nb: M2m drains to the top plate of Ctb and up to Rpb
stack 3 4 42.2 9.6 43.0 11.6
rect metal4 42.2 9.6 43.0 86.6
stack 4 6 41.6 60 43.6 62
rect metal6 41.6 60 47 62
stack 3 4 42.2 85.7 43.0 86.6
rect metal3 42.2 85.7 47.5 86.6
rect via2 46.9 86.09 47.1 86.29

# Rp returns and loads up to vdd
foreach x {41 47 95 101} {
    rect metal2 [expr {$x - 0.9}] [expr {$x < 90 ? 93.5 : 93.7}] [expr {$x + 0.9}] 97.5
}

# Tail sinks: sources (sa, sb) on the lower strap, drains (ta, tb) on the upper one
mos Mqa 86.01 19 5 0.26 12
mos Mqb 104.01 19 5 0.26 12
gate_bars 86.01 19 5 7.98
gate_bars 104.01 19 5 7.98
rect metal1 93.99 19.045 104.01 19.255
ptap 86 25.3 112 26.0

# Sink tie to the vss rail, between the two sinks
rect via1 98.56 25.36 99.44 25.94
rect metal2 98.5 2.5 99.5 26.0

foreach x {86.01 104.01} {
    rect metal3 $x 19.6 [expr {$x + 7.98}] 21.4
    rect metal3 $x 22.2 [expr {$x + 7.98}] 24.0
    for {set i 0} {$i <= 12} {incr i} {
        if {$i % 2 == 0} {
            tap_strip $x 0.26 $i 19.6 21.4
        } else {
            tap_strip $x 0.26 $i 22.2 24.0
        }
    }
}

# sa, sb: sink sources to the top of Rsa and Rsb, whose bottoms go to vss
foreach x {90 108} {
    rect metal3 [expr {$x - 2}] 15.3 [expr {$x + 2}] 20.0
    rect via2 [expr {$x - 1.8}] 15.58 [expr {$x + 1.8}] 15.78
    rect metal2 [expr {$x - 5.9}] 2.5 [expr {$x + 5.9}] 5.3
}

# vq: sink gates to the right edge
stack 1 3 112.5 18.4 113.9 19.7
rect metal1 111.99 19.045 113.9 19.255
rect metal3 112.5 18.4 $width 19.7
pin vq metal3 [expr {$width - 2.4}] 18.4 $width 19.7

# Gilbert quad
# Each device is split into two 3-finger halves. Pair A (tail ta) is the upper
# row, Mq1 Mq2 Mq2 Mq1; pair B (tail tb) the lower row, Mq3 Mq4 Mq4 Mq3, so that
# glp and gln each reach two outer halves in one row and two inner halves in the
# other. Dummies end both rows, tied with their gates to the substrate ties.
set quad_units {94.52 97.55 100.58 103.61}
set dummies {92 106.64}
set rows {
    A 51.5 {glp gln gln glp} {outp outn outn outp}
    B 42.76 {gln glp glp gln} {outp outn outn outp}
}
foreach {pair y gates drains} $rows {
    foreach x $quad_units k {1 2 3 4} {
        mos Mq$pair$k $x $y 5 0.13 3
    }
    foreach x $dummies k {0 5} {
        mos Mq$pair$k $x $y 5 0.13 2
        rect metal1 $x [expr {$y + 0.045}] [expr {$x + 1.32}] [expr {$y + 5.695}]
    }
    rect metal1 90.6 [expr {$y + 2.5}] 92.2 [expr {$y + 3.2}]
    rect metal1 107.8 [expr {$y + 2.5}] 109.4 [expr {$y + 3.2}]
    ptap 90.6 $y 91.4 [expr {$y + 5.74}]
    ptap 108.6 $y 109.4 [expr {$y + 5.74}]
}

# Quad ties down to the sink tie
# The row-end ties are joined across the LO channel on Metal1, which both LO
# tracks cross once at the right end, so glp and gln keep equal loads. The
# Metal2 risers stop below the lower row's straps.
foreach x {90.6 108.6} {
    rect metal1 $x 48.5 [expr {$x + 0.8}] 51.5
    rect via1 [expr {$x + 0.06}] 25.36 [expr {$x + 0.74}] 25.94
    rect via1 [expr {$x + 0.06}] 42.86 [expr {$x + 0.74}] 43.3
    rect metal2 $x 25.3 [expr {$x + 0.8}] 43.36
}

# Quad straps on Metal3: the tail nearest the LO channel, then outp, then outn.
# outp leaves both rows at the left end and outn at the right end.
set straps {
    A {{ta 52.1 53.3 86.5 107.96} {outp 53.7 54.9 89.5 107.96} {outn 55.3 56.5 92 110}}
    B {{tb 46.7 47.9 88 107.96} {outp 45.1 46.3 89.5 107.96} {outn 43.5 44.7 92 110}}
}
foreach {pair row} $straps {
    foreach strap $row {
        lassign $strap net y1 y2 x1 x2
        rect metal3 $x1 $y1 $x2 $y2
    }
}
foreach {pair y gates drains} $rows {
    set row [dict get $straps $pair]
    foreach x $quad_units drain $drains k {1 2 3 4} {
        # Left halves take sources on strips 0 and 2, right halves are mirrored
        set sources [expr {$k <= 2 ? {0 2} : {1 3}}]
        set drain_strips [expr {$k <= 2 ? {1 3} : {0 2}}]
        foreach i $sources {tap_strip $x 0.13 $i {*}[lrange [lindex $row 0] 1 2]}
        set strap [lindex $row [expr {$drain eq "outp" ? 1 : 2}]]
        foreach i $drain_strips {tap_strip $x 0.13 $i {*}[lrange $strap 1 2]}
    }
}

# LO channel between the rows: glp on the upper track, gln on the lower one.
# Each net takes two halves from the near side and two across the other track.
# Stubs that cross the channel are set off the centre of their half, one row
# to each side, so that they pass each other.
set glp_track {50.3 50.8}
set gln_track {49.2 49.7}
foreach track [list $glp_track $gln_track] {
    rect metal2 94.5 [lindex $track 0] 120.5 [lindex $track 1]
}
foreach {pair y gates drains} $rows {
    foreach x $quad_units gate $gates k {1 2 3 4} {
        set xc [expr {$x + 0.915}]
        set far [expr {($pair eq "A") == ($gate eq "gln")}]
        if {$far} {
            set side [expr {($pair eq "A") == ($k <= 2) ? -1 : 1}]
            set xc [expr {$xc + $side * 0.35}]
        }
        lassign [set ${gate}_track] t1 t2
        if {$pair eq "A"} {
            rect metal1 [expr {$xc - 0.15}] $t1 [expr {$xc + 0.15}] [expr {$y + 0.255}]
        } else {
            rect metal1 [expr {$xc - 0.15}] [expr {$y + 5.485}] [expr {$xc + 0.15}] $t2
        }
        rect via1 [expr {$xc - 0.13}] [expr {$t1 + 0.12}] [expr {$xc + 0.13}] [expr {$t2 - 0.12}]
    }
}
stack 2 5 118 50.3 120.5 52.3
stack 2 5 118 47.7 120.5 49.7

# vlo through Rlp and Rln, mirrored about the LO channel
rect metal2 115.07 50.5 115.43 52.2
rect metal2 115.07 47.8 115.43 49.5
rect metal2 115.07 57.5 115.43 58.1
rect metal2 115.07 41.9 115.43 42.5
foreach y {57.71 42.29} {
    rect via2 115.15 [expr {$y - 0.1}] 115.35 [expr {$y + 0.1}]
    rect metal3 113.8 [expr {$y - 0.5}] 115.6 [expr {$y + 0.5}]
    stack 3 4 113.8 [expr {$y - 0.5}] 114.8 [expr {$y + 0.5}]
}
rect metal4 113.8 41.79 114.8 58.8
rect metal3 113.8 57.6 $width 58.8
pin vlo metal3 [expr {$width - 2.4}] 57.6 $width 58.8

# lop and lon: top plates of Clp and Cln to the right edge
foreach {name y} {lop 61 lon 37} {
    stack 3 6 142 $y 144 [expr {$y + 2}]
    rect metal6 139 $y 144 [expr {$y + 2}]
    rect metal3 142 $y $width [expr {$y + 2}]
    pin $name metal3 [expr {$width - 2.4}] $y $width [expr {$y + 2}]
}

# ta: Cta bottom plate to the upper quad row and Mqa's drains
rect metal5 81 20 83.5 24
stack 3 5 81.5 22.2 83.5 24.0
rect metal3 81.5 22.2 86.01 24.0
stack 3 4 86.5 22.2 87.5 24.0
stack 3 4 86.5 52.1 87.5 53.3
rect metal4 86.5 22.2 87.5 53.3

# tb: Ctb bottom plate to the lower quad row and Mqb's drains
rect metal5 81 59 83.5 62
stack 3 5 81.5 60 83.5 61.2
rect metal3 81.5 60 89 61.2
stack 3 4 88 60 89 61.2
stack 3 4 88 46.7 89 47.9
stack 3 4 88 26.1 89 27.1
rect metal4 88 26.1 89 61.2
rect metal3 88 26.1 108 27.1
stack 3 4 107 26.1 108 27.1
stack 3 4 107 22.2 108 24.0
rect metal4 107 22.2 108 27.1

# outp: both rows' outp straps, the top plate of Cif, Rldp and the right edge
stack 3 4 89.5 53.7 90.5 54.9
stack 3 4 89.5 45.1 90.5 46.3
rect metal4 89.5 45.1 90.5 87
stack 4 6 88.5 70 90.5 72
rect metal6 88.5 70 95 72
stack 3 4 89.5 85 90.5 87
rect metal3 89.5 85 $width 87
rect metal3 94.5 85 95.5 90.4
rect via2 94.9 90.09 95.1 90.29
pin outp metal3 [expr {$width - 2.4}] 85 $width 87

# outn: both rows' outn straps, the bottom plate of Cif, Rldn and the right edge
stack 3 4 109 55.3 110 56.5
stack 3 4 109 43.5 110 44.7
rect metal4 109 43.5 110 83
stack 3 4 109 81 110 83
rect metal3 100.5 81 $width 83
rect metal5 117 81 119.7 83
stack 3 5 117.7 81 119.7 83
stack 3 4 100.5 81 101.5 83
rect metal4 100.5 81 101.5 90.5
stack 3 4 100.5 89.7 101.5 90.5
rect metal3 100.5 89.7 101.6 90.5
rect via2 100.9 90.09 101.1 90.29
pin outn metal3 [expr {$width - 2.4}] 81 $width 83

# Internal nets named on metal, so that benches can probe them after extraction
foreach {name layer x1 y1 x2 y2} {
    x metal3 26 6.5 26.5 7.9
    gm metal1 25.3 20 25.7 21
    na metal4 39.5 50 40.5 51
    nb metal4 42.2 50 43 51
    ta metal4 86.5 35 87.5 36
    tb metal4 88 35 89 36
    sa metal3 89 17 91 18
    sb metal3 107 17 109 18
    glp metal2 112 50.3 113 50.8
    gln metal2 112 49.2 113 49.7
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

select top cell
cd build/layout
writeall force
gds write iwafe_mixer

add_extblock iwafe_mixer.gds
cd ../..
quit -noprompt

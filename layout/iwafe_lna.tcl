# iwafe_lna layout: Magic batch script, run from the project root (make build/layout/iwafe_lna.gds)

set width 140
set height 86

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
source [file join [file dirname [file normalize [info script]]] extblock.tcl]

cellname rename (UNNAMED) iwafe_lna
load iwafe_lna

# Supply rails and the substrate tie ring
stack 1 2 0 0 $width 3
stack 1 2 0 [expr {$height - 3}] $width $height
foreach {x1 y1 x2 y2} [list 0 1 $width 2  0 1 1 [expr {$height - 4}] \
        [expr {$width - 1}] 1 $width [expr {$height - 4}]  0 [expr {$height - 5}] $width [expr {$height - 4}]] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
pin vss metal2 0 0 3 3
pin vdd metal2 0 [expr {$height - 3}] 3 $height

# Passives. The generator caps a MIM side at 30 um, the kit's rules do not,
# so Cblk and Cbyp are drawn whole with a wider limit.
generate Cblk cap_cmim 3 4.5 {64.2 64.2} w 63 l 63 wmax 75 lmax 75
generate Cbyp cap_cmim 70 4.5 {53.2 53.2} w 52 l 52 wmax 75 lmax 75
generate Cex cap_cmim 70.4 61 {18.2 18.2} w 17 l 17
generate Cd1 cap_cmim 121.8 61 {9.2 9.2} w 8 l 8
generate Cs2 cap_cmim 121.8 70.7 {9.2 9.2} w 8 l 8
generate Rd rppd 135.22 74.32 {2 3.46} w 2 l 2.6 bar 0 guard 0
box 0 0 0 0
magic::gencell sg13g2::rppd Rg w 0.5 l 19.2 bar 0 guard 0
select cell Rg
if {[lrange [box size] 0 1] ne {0.5 20.06}} {error "Rg drawn [box size]"}
rotate 90
move to 5.02um 72.02um

# Cascode rows: four instances of 12 fingers each, M1 below, M2 above
set x0 91.5
set pitch 7.02
set xe [expr {$x0 + 3 * $pitch + 6.42}]
set rows {M1 63 M2 71.5}
foreach {device y} $rows {
    for {set k 0} {$k < 4} {incr k} {
        generate ${device}_$k sg13_lv_nmos [expr {$x0 + $k * $pitch}] $y {6.42 4.74} \
            w 4 l 0.13 nf 12 conn_gates 1
    }
}

# Each row: gate bars joined along the row and at both ends, sources
# (even strips) on the lower Metal3 strap, drains on the upper one
foreach {device y} $rows {
    foreach bar {0.045 4.485} {
        rect metal1 [expr {$x0 - 0.55}] [expr {$y + $bar}] [expr {$xe + 0.55}] [expr {$y + $bar + 0.21}]
    }
    rect metal1 [expr {$x0 - 0.55}] [expr {$y + 0.045}] [expr {$x0 - 0.2}] [expr {$y + 4.695}]
    rect metal1 [expr {$xe + 0.2}] [expr {$y + 0.045}] [expr {$xe + 0.55}] [expr {$y + 4.695}]
    rect metal3 $x0 [expr {$y + 0.6}] $xe [expr {$y + 2.2}]
    rect metal3 $x0 [expr {$y + 2.55}] $xe [expr {$y + 4.15}]
    for {set k 0} {$k < 4} {incr k} {
        for {set strip 0} {$strip <= 12} {incr strip} {
            set xs [expr {$x0 + $k * $pitch + 0.05 + 0.51 * $strip}]
            if {$strip % 2 == 0} {
                rect via2 $xs [expr {$y + 0.7}] [expr {$xs + 0.2}] [expr {$y + 2.1}]
            } else {
                rect via2 $xs [expr {$y + 2.65}] [expr {$xs + 0.2}] [expr {$y + 4.05}]
            }
        }
    }
}

# gate: port to the bottom plate of Cblk
rect metal5 1.4 35 3.2 37
stack 3 5 1.5 35.2 3.1 36.8
pin gate metal3 0 35 3.1 37

# vg through Rg to the top plate of Cblk (g1)
rect metal2 1.5 71.9 5.4 72.65
rect via2 1.6 71.95 2.4 72.6
pin vg metal3 0 71.7 2.6 72.85
rect metal2 24.7 71.9 29.0 72.65
stack 2 6 27.2 70.0 29.0 72.65
rect metal6 27 67 29.2 72.65

# g1: Cblk and Cex top plates joined, then down to the M1 gates
rect metal6 66 62 71.6 67.5
rect metal6 87 65.55 90.95 67.69
stack 1 6 89.2 65.55 90.95 67.69

# source: M1 sources, the bottom plate of Cex, and the port
rect metal3 78 63.6 $xe 65.2
stack 3 5 78.5 63.7 86.5 65.1
rect metal3 $xe 61.0 $width 65.2
pin source metal3 [expr {$width - 1.2}] 61.0 $width 65.2

# d1: M1 drains to Cd1 and the port
rect metal3 $xe 65.55 $width 67.15
rect metal6 129 65.3 133.6 67.4
stack 3 6 131.6 65.55 133.6 67.15
pin d1 metal3 [expr {$width - 1.2}] 65.55 $width 67.15

# s2: M2 sources to Cs2 and the port
rect metal3 $xe 72.1 $width 73.7
rect metal6 129 71.9 133.6 73.9
stack 3 6 131.6 72.1 133.6 73.7
pin s2 metal3 [expr {$width - 1.2}] 72.1 $width 73.7

# out: M2 drains to Rd and the port, Rd to vdd
rect metal3 $xe 74.05 $width 75.65
rect via2 135.3 74.33 137.1 74.69
rect metal2 135.29 77.4 137.15 [expr {$height - 1}]
pin out metal3 [expr {$width - 1.2}] 74.05 $width 75.65

# vcas: M2 gates between the rows, down on Metal4 to Cbyp and the port
rect metal1 [expr {$xe + 0.2}] 68.3 [expr {$xe + 0.55}] 71.6
stack 1 4 [expr {$xe + 0.2}] 68.3 [expr {$xe + 2.2}] 70.9
rect metal4 [expr {$xe + 0.2}] 58.3 [expr {$xe + 2.2}] 70.9
stack 3 6 [expr {$xe + 0.2}] 58.3 [expr {$xe + 2.2}] 60.0
rect metal6 [expr {$xe + 0.2}] 56 [expr {$xe + 2.2}] 60.0
rect metal3 [expr {$xe + 0.2}] 58.3 $width 60.0
pin vcas metal3 [expr {$width - 1.2}] 58.3 $width 60.0

# vss: bottom plates of Cbyp, Cd1 and Cs2
rect metal5 71 1 122 4.6
stack 1 5 71 1 122 2.6
rect metal5 122 70.1 130.8 70.8
rect metal5 122 79.8 130.8 [expr {$height - 4}]
stack 1 5 122 [expr {$height - 5}] 130.8 [expr {$height - 4}]

select top cell
cd build/layout
writeall force
gds write iwafe_lna

add_extblock iwafe_lna.gds
cd ../..
quit -noprompt

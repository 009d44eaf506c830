# Drawing procs shared by the layout scripts

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias from metal$low up to metal$high on one rectangle (metal6 is TopMetal1),
# inset so that each metal encloses its cuts
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
        set inset [expr {$level == 5 ? 0.42 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Magic exits 0 after a Tcl error, so a failed check prints a line that the
# tests look for and quits before any GDS is written
proc fail {message} {
    puts "Error: $message"
    quit -noprompt
}

# vss along the bottom and vdd along the top, 2 um of Metal1 and Metal2, labelled as ports
proc rails {width height} {
    foreach {name y1 y2} [list vss 0 2 vdd [expr {$height - 2}] $height] {
        rect m1 0 $y1 $width $y2
        rect m2 0 $y1 $width $y2
        rect via1 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
        box values 0um ${y1}um ${width}um ${y2}um
        label $name c m2
        port make
    }
}

# Place a generated device with its lower left corner at x y, then check its drawn size
proc generate {name device x y size args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set drawn [lrange [box size] 0 1]
    foreach got $drawn want $size {
        if {abs($got - $want) > 0.005} {
            error "$name drawn $drawn, expected $size"
        }
    }
    move to ${x}um ${y}um
}

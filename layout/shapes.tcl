# Drawing procs shared by the LNA and mixer layout scripts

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

# Place a generated device with its lower left corner at x y, then check its drawn size
proc place {name device x y size args} {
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

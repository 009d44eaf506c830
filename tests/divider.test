package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sweep_divider.tcl]

# Quad gates of both mixers at half the clock, Q behind I by q_lag degrees,
# with a share of the clock itself on the I gates
proc gate_table {clock amplitude q_lag {clock_share 0.0}} {
    set pi [expr {acos(-1.0)}]
    set lo [expr {$clock / 2.0}]
    set table [dict create time {}]
    foreach name {v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)} {
        dict set table $name {}
    }
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {21e-9 + $n * 2e-12}]
        set i [expr {0.5 * $amplitude * cos(2 * $pi * $lo * $t) + $clock_share * cos(2 * $pi * $clock * $t)}]
        set q [expr {0.5 * $amplitude * cos(2 * $pi * $lo * $t - $q_lag * $pi / 180.0)}]
        dict lappend table time $t
        dict lappend table v(xmix.xmixi.glp) [expr {0.8 + $i}]
        dict lappend table v(xmix.xmixi.gln) [expr {0.8 - $i}]
        dict lappend table v(xmix.xmixq.glp) [expr {0.8 + $q}]
        dict lappend table v(xmix.xmixq.gln) [expr {0.8 - $q}]
    }
    return $table
}

test divider-1.1 {0 dBm at 4.74 GHz is 0.36 V a side, as benches/lo2.spice drives it} -body {
    format %.3f [divider::amplitude 0 4.74e9]
} -result 0.359

test divider-1.2 {6 dB more is twice the amplitude} -body {
    format %.3f [expr {[divider::amplitude 6 4.74e9] / [divider::amplitude 0 4.74e9]}]
} -result 1.995

test divider-2.1 {a divided LO of 0.6 V in quadrature reads 0.6 V, pure, with no phase error} -body {
    set point [divider::measure_point [gate_table 4.74e9 0.6 90.0] 4.74e9]
    format "%.3f %.3f %.3f %.2f" [dict get $point lo_i] [dict get $point lo_q] \
        [dict get $point purity] [dict get $point phase_error]
} -result {0.600 0.600 1.000 0.00}

test divider-2.2 {Q 93 degrees behind errs by 3 degrees; Q ahead errs by 180} -body {
    list [format %.1f [dict get [divider::measure_point [gate_table 4.96e9 0.6 93.0] 4.96e9] phase_error]] \
        [format %.1f [dict get [divider::measure_point [gate_table 4.96e9 0.6 -90.0] 4.96e9] phase_error]]
} -result {3.0 180.0}

test divider-2.3 {the clock's own tone at equal power halves the purity} -body {
    set point [divider::measure_point [gate_table 4.70e9 0.6 90.0 0.3] 4.70e9]
    format %.2f [dict get $point purity]
} -result 0.50

test divider-2.4 {gates that do not move fail} -body {
    divider::measure_point [gate_table 4.74e9 0.0 90.0] 4.74e9
} -returnCodes error -match glob -result {*do not move*}

test divider-2.5 {a table without the Q gates fails} -body {
    divider::measure_point [dict remove [gate_table 4.74e9 0.6 90.0] v(xmix.xmixq.gln)] 4.74e9
} -returnCodes error -match glob -result {*xmixq.gln*}

test divider-3.1 {misses: impure is not dividing, a low swing and a phase error are named} -body {
    list [divider::misses {purity 0.5 lo_i 0.6 lo_q 0.6 phase_error 0.0}] \
        [divider::misses {purity 0.99 lo_i 0.6 lo_q 0.40 phase_error 4.0}] \
        [divider::misses {purity 0.99 lo_i 0.6 lo_q 0.6 phase_error 0.1}]
} -result {{{not dividing}} {{LO below 0.45 V} {phase error over 3.0 degrees}} {}}

test divider-4.1 {the summary takes the least swing and the worst error, in either order} -body {
    set rows {
        {4.70 0 0.36 0.60 0.61 0.99 0.50 ok}
        {4.74 0 0.36 0.55 0.52 0.99 1.50 ok}
        {4.96 6 0.72 "" "" "" "" {run failed}}
        {4.80 -6 0.18 0.10 0.10 0.40 90.00 {not dividing}}
    }
    list [divider::summarise $rows] [lindex [divider::summarise [lreverse $rows]] 2]
} -result {{4 2 0.5200 1.50 {4.96 GHz at 6 dBm: run failed; 4.80 GHz at -6 dBm: not dividing}} 0.5200}

test divider-4.2 {no dividing point is said so} -body {
    lindex [divider::summarise {{4.70 0 0.36 0.1 0.1 0.3 10.0 {not dividing}}}] end
} -result {no point divides; 4.70 GHz at 0 dBm: not dividing}

cleanupTests

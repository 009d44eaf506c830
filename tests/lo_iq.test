package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lo_iq.tcl]

# Quad gates from a supply ramp: the LO grows as 1 - exp(-(t - delay) / tau)
# from the delay on, Q behind I by q_lag degrees, each gate a side of it
proc ramp_table {amplitude tau q_lag {q_delay 0.0} {delay 2e-9}} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2 * $pi * 2.37e9}]
    set table [dict create time {}]
    foreach name {v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)} {
        dict set table $name {}
    }
    for {set n 0} {$n <= 22500} {incr n} {
        set t [expr {$n * 4e-12}]
        foreach path {i q} lag [list 0.0 $q_lag] extra [list 0.0 $q_delay] {
            set start [expr {$delay + $extra}]
            set grown [expr {$t < $start ? 0.0 : 1.0 - exp(-($t - $start) / $tau)}]
            set side($path) [expr {0.25 * $amplitude * $grown * cos($w * $t - $lag * $pi / 180.0)}]
        }
        dict lappend table time $t
        dict lappend table v(xmix.xmixi.glp) [expr {0.8 + $side(i)}]
        dict lappend table v(xmix.xmixi.gln) [expr {0.8 - $side(i)}]
        dict lappend table v(xmix.xmixq.glp) [expr {0.8 + $side(q)}]
        dict lappend table v(xmix.xmixq.gln) [expr {0.8 - $side(q)}]
    }
    return $table
}

test lo_iq-1.1 {quadrature and swing of a settled LO} -body {
    set figures [lo_iq::figures [ramp_table 1.0 1e-9 90.0] 90e-9]
    format "%.2f %.3f %.3f" [dict get $figures gate_phase_error_deg] [dict get $figures lo_i_v] \
        [dict get $figures lo_swing_v]
} -result {0.00 0.500 0.500}

test lo_iq-1.2 {Q 92.5 degrees behind errs by 2.5; Q ahead errs by 180} -body {
    list [format %.1f [dict get [lo_iq::figures [ramp_table 1.0 1e-9 92.5] 90e-9] gate_phase_error_deg]] \
        [format %.1f [dict get [lo_iq::figures [ramp_table 1.0 1e-9 -90.0] 90e-9] gate_phase_error_deg]]
} -result {2.5 180.0}

test lo_iq-2.1 {90% after 2 ns of delay and 2.3 time constants of 10 ns, less the ramp} -body {
    # 2 + 10 ln 10 = 25.0 ns, then up to a window of 4 LO periods (1.7 ns) late, less 1 ns
    set startup [dict get [lo_iq::figures [ramp_table 1.0 10e-9 90.0] 90e-9 1] startup_ns]
    expr {$startup > 24.0 && $startup < 25.8}
} -result 1

test lo_iq-2.2 {twice the time constant nearly doubles it, against a final LO still 1.5% short} -body {
    # 2 + 20 ln(1 / (1 - 0.9 x 0.985)) = 45.5 ns, less the ramp, up to a window late
    set startup [dict get [lo_iq::figures [ramp_table 1.0 20e-9 90.0] 90e-9 1] startup_ns]
    expr {$startup > 44.4 && $startup < 46.2}
} -result 1

test lo_iq-2.3 {the later path sets the start-up, whichever it is} -body {
    set late_q [dict get [lo_iq::figures [ramp_table 1.0 5e-9 90.0 20e-9] 90e-9 1] startup_ns]
    set early_q [dict get [lo_iq::figures [ramp_table 1.0 5e-9 90.0 -1e-9] 90e-9 1] startup_ns]
    list [expr {$late_q > 32.5 && $late_q < 34.2}] [expr {$early_q > 12.5 && $early_q < 14.2}]
} -result {1 1}

test lo_iq-3.1 {an LO that has not grown fails} -body {
    lo_iq::figures [ramp_table 0.0 1e-9 90.0] 90e-9
} -returnCodes error -match glob -result {*final LO of path i*}

test lo_iq-3.2 {a table without the Q gates fails} -body {
    lo_iq::figures [dict remove [ramp_table 1.0 1e-9 90.0] v(xmix.xmixq.glp)] 90e-9
} -returnCodes error -match glob -result {*xmixq.glp*}

test lo_iq-3.3 {an envelope that falls back below 90% does not count as settled} -body {
    lo_iq::settled_from {1e-9 0.1 2e-9 0.95 3e-9 0.5 4e-9 0.95 5e-9 1.0} 0.9
} -result 4e-9

test lo_iq-1.3 {the short bench's figures carry no start-up} -body {
    dict exists [lo_iq::figures [ramp_table 1.0 1e-9 90.0] 20e-9] startup_ns
} -result 0

test lo_iq-3.4 {an envelope that never settles fails} -body {
    lo_iq::settled_from {1e-9 0.1 2e-9 0.95 3e-9 0.5} 0.9
} -returnCodes error -match glob -result {*never stays*}

cleanupTests

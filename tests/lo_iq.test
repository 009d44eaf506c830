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

# Settled quad gates and clock: I and Q with their own differential
# amplitudes, Q 90 degrees behind, and a trapezoid clock at twice the LO that
# is high for the share duty of its period, with 25 ps edges
proc gate_table {amplitude_i amplitude_q {duty 0.5}} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2 * $pi * 2.37e9}]
    set period [expr {1.0 / 4.74e9}]
    set edge 25e-12
    set table [dict create time {}]
    foreach name {v(xmix.xmixi.glp) v(xmix.xmixi.gln) v(xmix.xmixq.glp) v(xmix.xmixq.gln)
        v(xmix.xdiv.ckp) v(xmix.xdiv.ckn)} {
        dict set table $name {}
    }
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {$n * 4e-12}]
        set side_i [expr {$amplitude_i * cos($w * $t)}]
        set side_q [expr {$amplitude_q * cos($w * $t - $pi / 2)}]

        # Clock: rises through zero at the period's start, falls at duty
        set phase [expr {fmod($t, $period)}]
        set high [expr {$duty * $period}]
        if {$phase < $edge / 2} {
            set clock [expr {0.3 * $phase / ($edge / 2)}]
        } elseif {$phase < $high - $edge / 2} {
            set clock 0.3
        } elseif {$phase < $high + $edge / 2} {
            set clock [expr {0.3 - 0.6 * ($phase - $high + $edge / 2) / $edge}]
        } elseif {$phase < $period - $edge / 2} {
            set clock -0.3
        } else {
            set clock [expr {-0.3 + 0.3 * ($phase - $period + $edge / 2) / ($edge / 2)}]
        }
        dict lappend table time $t
        dict lappend table v(xmix.xmixi.glp) [expr {0.8 + $side_i / 2}]
        dict lappend table v(xmix.xmixi.gln) [expr {0.8 - $side_i / 2}]
        dict lappend table v(xmix.xmixq.glp) [expr {0.8 + $side_q / 2}]
        dict lappend table v(xmix.xmixq.gln) [expr {0.8 - $side_q / 2}]
        dict lappend table v(xmix.xdiv.ckp) [expr {0.6 + $clock / 2}]
        dict lappend table v(xmix.xdiv.ckn) [expr {0.6 - $clock / 2}]
    }
    return $table
}

test lo_iq-4.1 {slope at the crossing of a 0.5 V differential LO is 2 pi f times 0.5 V} -body {
    # 7.446 V/ns, read on 4 ps segments
    set slope [dict get [lo_iq::figures [gate_table 0.5 0.5] 20e-9] lo_slope_v_per_ns]
    expr {abs($slope - 7.446) < 0.02}
} -result 1

test lo_iq-4.2 {the lesser slope is the pair's, on either path} -body {
    list [format %.2f [dict get [lo_iq::figures [gate_table 0.5 0.25] 20e-9] lo_slope_v_per_ns]] \
        [format %.2f [dict get [lo_iq::figures [gate_table 0.25 0.5] 20e-9] lo_slope_v_per_ns]]
} -result {3.72 3.72}

test lo_iq-4.3 {a clock high for 51% of its period errs by +1%, one high for 49% by -1%} -body {
    list [format %.3f [lo_iq::clock_duty [gate_table 0.5 0.5 0.51] 20e-9]] \
        [format %.3f [lo_iq::clock_duty [gate_table 0.5 0.5 0.49] 20e-9]]
} -result {1.000 -1.000}

test lo_iq-4.4 {a table without the clock fails} -body {
    lo_iq::clock_duty [dict remove [gate_table 0.5 0.5] v(xmix.xdiv.ckn)] 20e-9
} -returnCodes error -match glob -result {*xdiv.ckn*}

test lo_iq-4.5 {a clock that never crosses zero fails} -body {
    set table [gate_table 0.5 0.5]
    dict set table v(xmix.xdiv.ckn) [lrepeat [llength [dict get $table time]] -1.0]
    lo_iq::clock_duty $table 20e-9
} -returnCodes error -match glob -result {*no whole period*}

cleanupTests

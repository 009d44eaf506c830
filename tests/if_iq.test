package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches if_iq.tcl]

# The IF bench's table: I and Q differential IFs of their own amplitudes, Q
# ahead of I by q_degrees, over 48.4 ns. With drift_tau set, Q's phase
# starts drift_degrees further on and settles with that time constant.
proc if_table {amplitude_i amplitude_q q_degrees {drift_degrees 0.0} {drift_tau 1e-9}} {
    set pi [expr {acos(-1.0)}]
    set rad [expr {$pi / 180.0}]
    set table [dict create time {} v(ifip) {} v(ifin) {} v(ifqp) {} v(ifqn) {}]
    for {set n 0} {$n <= 6050} {incr n} {
        set t [expr {$n * 8e-12}]
        set w [expr {2 * $pi * 30e6 * $t + 0.7}]
        set q_phase [expr {($q_degrees + $drift_degrees * exp(-$t / $drift_tau)) * $rad}]
        set i_half [expr {0.5 * $amplitude_i * cos($w)}]
        set q_half [expr {0.5 * $amplitude_q * cos($w + $q_phase)}]
        dict lappend table time $t
        dict lappend table v(ifip) [expr {0.55 + 0.004 + $i_half}]
        dict lappend table v(ifin) [expr {0.55 - $i_half}]
        dict lappend table v(ifqp) [expr {0.55 + $q_half}]
        dict lappend table v(ifqn) [expr {0.55 - 0.003 - $q_half}]
    }
    return $table
}

proc if_figure {name args} {
    format %.3f [dict get [if_iq::figures [if_table {*}$args]] $name]
}

test if_iq-1.1 {Q 92 degrees ahead errs by 2, 88 degrees ahead by 2 too} -body {
    list [if_figure phase_error_deg 0.01 0.01 92.0] [if_figure phase_error_deg 0.01 0.01 88.0]
} -result {2.000 2.000}

test if_iq-1.2 {Q behind I is 180 degrees out} -body {
    if_figure phase_error_deg 0.01 0.01 -90.0
} -result 180.000

test if_iq-1.3 {the imbalance is the same either way round} -body {
    list [if_figure imbalance_db 0.012 0.01 90.0] [if_figure imbalance_db 0.01 0.012 90.0]
} -result {1.584 1.584}

test if_iq-1.4 {image rejection of 2 degrees with no imbalance is 35.16 dB} -body {
    if_figure image_rejection_db 0.01 0.01 92.0
} -result 35.162

test if_iq-1.5 {amplitudes are differential, in mV} -body {
    list [if_figure if_i_mv 0.012 0.01 90.0] [if_figure if_q_mv 0.012 0.01 90.0]
} -result {12.000 10.000}

test if_iq-2.1 {a settled pair does not hang on the window} -body {
    if_figure window_shift_deg 0.01 0.01 91.0
} -result 0.000

test if_iq-2.2 {a Q phase still settling shows between the windows} -body {
    # 10 degrees decaying with 3 ns: 0.10 degrees at 11 ns against 0.01 at 15 ns, averaged over each window
    set shift [dict get [if_iq::figures [if_table 0.01 0.01 90.0 10.0 3e-9]] window_shift_deg]
    expr {$shift > 0.005 && $shift < 0.1}
} -result 1

test if_iq-3.1 {a path without IF fails} -body {
    if_iq::figures [if_table 0.01 0.0 90.0]
} -returnCodes error -match glob -result {*IF of path q*}

test if_iq-3.2 {a table without the Q outputs fails} -body {
    if_iq::figures [dict remove [if_table 0.01 0.01 90.0] v(ifqn)]
} -returnCodes error -match glob -result {*ifqn*}

test if_iq-3.3 {a table that ends before the window fails} -body {
    set table [if_table 0.01 0.01 90.0]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 4000]
    }
    if_iq::figures $table
} -returnCodes error -match glob -result {*outside the data*}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches conv_iq.tcl]
source [file join $root benches comp_iq.tcl]

# A table of the pair's transient, as measure::read_table gives it
# Phases in degrees; the I and Q IFs and quad gates are split over their pairs.
proc pair_table {if_i if_q q_if_degrees {gate_q_degrees -90.0} {gate_side 0.3} {columns {}}} {
    set pi [expr {acos(-1.0)}]
    set rad [expr {$pi / 180.0}]
    set table [dict create]
    set names {time v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)
        v(xfe.xcore.xmix.xmixi.glp) v(xfe.xcore.xmix.xmixi.gln)
        v(xfe.xcore.xmix.xmixq.glp) v(xfe.xcore.xmix.xmixq.gln)}
    if {$columns ne ""} {
        set names $columns
    }
    foreach name $names {
        dict set table $name {}
    }
    for {set n 0} {$n <= 4300} {incr n} {
        set t [expr {14.5e-9 + $n * 8e-12}]
        set w_if [expr {2 * $pi * 30e6 * $t}]
        set w_lo [expr {2 * $pi * 2.37e9 * $t}]
        set i_half [expr {0.5 * $if_i * cos($w_if + 0.4)}]
        set q_half [expr {0.5 * $if_q * cos($w_if + 0.4 + $q_if_degrees * $rad)}]
        set gi [expr {$gate_side * cos($w_lo)}]
        set gq [expr {$gate_side * cos($w_lo + $gate_q_degrees * $rad)}]
        set row [dict create time $t v(rf) [expr {1e-3 * sin(2 * $pi * 2.40e9 * $t)}] \
            v(ifip) [expr {0.5 + $i_half}] v(ifin) [expr {0.5 - $i_half}] \
            v(ifqp) [expr {0.5 + $q_half}] v(ifqn) [expr {0.5 - $q_half}] \
            v(xfe.xcore.xmix.xmixi.glp) [expr {0.8 + $gi}] v(xfe.xcore.xmix.xmixi.gln) [expr {0.8 - $gi}] \
            v(xfe.xcore.xmix.xmixq.glp) [expr {0.8 + $gq}] v(xfe.xcore.xmix.xmixq.gln) [expr {0.8 - $gq}]]
        foreach name $names {
            dict lappend table $name [dict get $row $name]
        }
    }
    return $table
}

proc iq_figures {args} {
    conv_iq::figures [conv_iq::measure_window [pair_table {*}$args] 15e-9 1]
}

test conv_iq-1.1 {gains of 20 and 17 dB, the lesser is the pair's} -body {
    set figures [iq_figures 10e-3 [expr {10e-3 * pow(10, -3 / 20.0)}] 90.0]
    format "%.1f %.1f %.1f %.2f" [dict get $figures gain_i_db] [dict get $figures gain_q_db] \
        [dict get $figures gain_db] [dict get $figures imbalance_db]
} -result {20.0 17.0 17.0 3.00}

test conv_iq-1.2 {the lesser gain on the I path is taken too} -body {
    set figures [iq_figures [expr {10e-3 * pow(10, -3 / 20.0)}] 10e-3 90.0]
    format "%.1f %.2f" [dict get $figures gain_db] [dict get $figures imbalance_db]
} -result {17.0 3.00}

test conv_iq-1.3 {Q 88 degrees ahead at the IF errs by 2 degrees} -body {
    set figures [iq_figures 10e-3 10e-3 88.0]
    format "%.1f" [dict get $figures phase_error_deg]
} -result {2.0}

test conv_iq-1.4 {Q behind I at the IF is 180 degrees out} -body {
    set figures [iq_figures 10e-3 10e-3 -90.0]
    format "%.1f" [dict get $figures phase_error_deg]
} -result {180.0}

test conv_iq-1.5 {image rejection follows gain and phase error} -body {
    set figures [iq_figures 10e-3 [expr {10e-3 * pow(10, -0.3 / 20.0)}] 88.0]
    format "%.1f" [dict get $figures image_rejection_db]
} -result {32.2}

test conv_iq-2.1 {0.3 V on each quad gate reads 0.6 V between them, not 0.3 V} -body {
    set figures [iq_figures 10e-3 10e-3 90.0 -90.0 0.3]
    format "%.2f %.2f %.2f" [dict get $figures lo_swing_i_v] [dict get $figures lo_swing_q_v] \
        [dict get $figures lo_swing_v]
} -result {0.60 0.60 0.60}

test conv_iq-2.3 {the lesser LO swing is the pair's, on either path} -body {
    set table [pair_table 10e-3 10e-3 90.0 -90.0 0.3]
    set times [dict get $table time]
    foreach name {v(xfe.xcore.xmix.xmixq.glp) v(xfe.xcore.xmix.xmixq.gln)} {
        dict set table $name [lmap v [dict get $table $name] {expr {0.8 + ($v - 0.8) * 0.5}}]
    }
    set low_q [dict get [conv_iq::figures [conv_iq::measure_window $table 15e-9 1]] lo_swing_v]
    set table [pair_table 10e-3 10e-3 90.0 -90.0 0.3]
    foreach name {v(xfe.xcore.xmix.xmixi.glp) v(xfe.xcore.xmix.xmixi.gln)} {
        dict set table $name [lmap v [dict get $table $name] {expr {0.8 + ($v - 0.8) * 0.5}}]
    }
    set low_i [dict get [conv_iq::figures [conv_iq::measure_window $table 15e-9 1]] lo_swing_v]
    format "%.2f %.2f" $low_q $low_i
} -result {0.30 0.30}

test conv_iq-2.2 {a Q gate 92 degrees behind errs by 2 degrees, one ahead by 180} -body {
    list [format "%.1f" [dict get [iq_figures 10e-3 10e-3 90.0 -92.0] gate_phase_error_deg]] \
        [format "%.1f" [dict get [iq_figures 10e-3 10e-3 90.0 90.0] gate_phase_error_deg]]
} -result {2.0 180.0}

test conv_iq-3.1 {a table without the Q gates fails} -body {
    conv_iq::measure_window [pair_table 10e-3 10e-3 90.0 -90.0 0.3 \
        {time v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xfe.xcore.xmix.xmixi.glp) v(xfe.xcore.xmix.xmixi.gln)}] 15e-9 1
} -returnCodes error -match glob -result {*xmixq*}

test conv_iq-3.2 {a window that is no whole IF period fails} -body {
    conv_iq::measure_window [pair_table 10e-3 10e-3 90.0] 15e-9 0.5
} -returnCodes error -match glob -result {*whole*}

test conv_iq-4.1 {a steady LO has not moved across the window} -body {
    expr {[conv_iq::lo_settling_db [pair_table 10e-3 10e-3 90.0] 15e-9 1] < 0.01}
} -result 1

test conv_iq-4.2 {an LO growing by a tenth across the window shows as 0.62 dB, on the Q path as well} -body {
    set table [pair_table 10e-3 10e-3 90.0]
    set times [dict get $table time]
    foreach name {v(xfe.xcore.xmix.xmixq.glp) v(xfe.xcore.xmix.xmixq.gln)} {
        dict set table $name [lmap t $times v [dict get $table $name] {
            expr {0.8 + ($v - 0.8) * (1.0 + 0.1 * ($t - 15e-9) / 33.333e-9)}
        }]
    }
    format %.2f [conv_iq::lo_settling_db $table 15e-9 1]
} -result 0.62

# Compression of both paths, through files as the deck writes them

proc comp_file {if_i if_q} {
    set table [pair_table $if_i $if_q 90.0 -90.0 0.3 {time v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn)}]
    set channel [file tempfile path iwafe_comp_iq]
    set names [dict keys $table]
    puts $channel " [join $names { }]"
    set count [llength [dict get $table time]]
    for {set n 0} {$n < $count} {incr n} {
        puts $channel [join [lmap name $names {format %.10e [lindex [dict get $table $name] $n]}] { }]
    }
    close $channel
    return $path
}

test comp_iq-1.1 {each path's gain comes back from its file} -setup {
    set path [comp_file 10e-3 5e-3]
} -body {
    set gains [comp_iq::gains $path 15e-9 1]
    format "%.1f %.1f" [dict get $gains i] [dict get $gains q]
} -cleanup {
    file delete $path
} -result {20.0 14.0}

test comp_iq-1.2 {a file with one path missing fails} -setup {
    set path [comp_file 10e-3 5e-3]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {v(ifqp) v(other)} $text]
    close $channel
} -body {
    comp_iq::gains $path 15e-9 1
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*ifqp*}

cleanupTests

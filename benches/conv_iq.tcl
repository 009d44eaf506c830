# I and Q conversion gain, quadrature, image rejection and LO swing from one transient of the pair
source [file join [file dirname [info script]] conv.tcl]

namespace eval conv_iq {
    variable lo_freq 2.37e9
    variable paths {i {v(ifip) v(ifin)} q {v(ifqp) v(ifqn)}}
    variable gates {
        i {v(xfe.xcore.xmix.xmixi.glp) v(xfe.xcore.xmix.xmixi.gln)}
        q {v(xfe.xcore.xmix.xmixq.glp) v(xfe.xcore.xmix.xmixq.gln)}
    }
}

# Gains, phases and LO swings of both paths over one window, as a dict
# The IF of each path over the RF pin tone, and the fundamental of each
# differential quad gate voltage, glp against gln. That is the figure the LO
# sweep gives as lo_pin_v, and the one the plan's LO window is set in.
proc conv_iq::measure_window {table t0 periods} {
    variable lo_freq
    variable paths
    variable gates
    set t1 [expr {$t0 + $periods / 30e6}]
    set rf [measure::tone [dict get $table time] [dict get $table v(rf)] 2.40e9 $t0 $t1]
    set result [dict create rf $rf]
    foreach path {i q} {
        lassign [differential_phasor $table {*}[dict get $paths $path] 30e6 $t0 $t1] amplitude phase
        dict set result gain_$path [expr {$amplitude / $rf}]
        dict set result phase_$path $phase
        lassign [differential_phasor $table {*}[dict get $gates $path] $lo_freq $t0 $t1] lo lo_phase
        dict set result lo_$path $lo
        dict set result lo_phase_$path $lo_phase
    }
    return $result
}

# Change of the LO at the quad gates across the window, in dB: the
# fundamental over its first 20 LO periods against its last 20, the worse of
# I and Q. A divider still starting or coupling caps still charging show here.
proc conv_iq::lo_settling_db {table t0 periods} {
    variable lo_freq
    variable gates
    set t1 [expr {$t0 + $periods / 30e6}]
    set span [expr {20.0 / $lo_freq}]
    set changes {}
    foreach path {i q} {
        set first [lindex [differential_phasor $table {*}[dict get $gates $path] $lo_freq $t0 [expr {$t0 + $span}]] 0]
        set last [lindex [differential_phasor $table {*}[dict get $gates $path] $lo_freq [expr {$t1 - $span}] $t1] 0]
        lappend changes [expr {abs([measure::db [expr {$last / $first}]])}]
    }
    return [measure::worst $changes max]
}

# The pair's figures from the window's measurements
# With the RF above the LO, the Q LO lagging I by 90 degrees puts the Q IF
# 90 degrees ahead of the I IF.
proc conv_iq::figures {window} {
    set gain_i [dict get $window gain_i]
    set gain_q [dict get $window gain_q]
    set error [measure::quadrature_error [dict get $window phase_q] [dict get $window phase_i]]
    set gate_error [measure::quadrature_error [dict get $window lo_phase_i] [dict get $window lo_phase_q]]
    set ratio [expr {$gain_i / $gain_q}]
    return [dict create \
        gain_i_db [measure::db $gain_i] \
        gain_q_db [measure::db $gain_q] \
        gain_db [measure::db [measure::worst [list $gain_i $gain_q] min]] \
        imbalance_db [expr {abs([measure::db $ratio])}] \
        phase_error_deg [expr {abs($error)}] \
        image_rejection_db [measure::image_rejection $ratio $error] \
        lo_swing_i_v [dict get $window lo_i] \
        lo_swing_q_v [dict get $window lo_q] \
        lo_swing_v [measure::worst [list [dict get $window lo_i] [dict get $window lo_q]] min] \
        gate_phase_error_deg [expr {abs($gate_error)}]]
}

if {[info script] eq $::argv0} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) conv_iq.dat]]
    set window [conv_iq::measure_window $table {*}$conv_window]
    measure::report rf_pin_mv [expr {[dict get $window rf] * 1e3}]
    dict for {name value} [conv_iq::figures $window] {
        measure::report $name $value
    }
    measure::report lo_settling_db [conv_iq::lo_settling_db $table {*}$conv_window]
}

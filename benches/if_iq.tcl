# IF quadrature of the pair from the bench without the LNA: phase error, imbalance and image rejection
source [file join [file dirname [info script]] conv.tcl]

namespace eval if_iq {
    variable paths {i {v(ifip) v(ifin)} q {v(ifqp) v(ifqn)}}

    # One whole IF period after 15 ns of settling, and a second window 4 ns earlier
    # whose phase error shows how far the result still hangs on the window's start
    variable window 15e-9
    variable early_window 11e-9
}

# Phase error, imbalance and image rejection over one IF period from t0, as a dict
# With the RF above the LO, Q's LO lagging I's puts the Q IF 90 degrees ahead.
proc if_iq::window {table t0} {
    variable paths
    set t1 [expr {$t0 + 1 / 30e6}]
    foreach path {i q} {
        lassign [differential_phasor $table {*}[dict get $paths $path] 30e6 $t0 $t1] amplitude($path) phase($path)
        if {$amplitude($path) < 1e-6} {
            error "IF of path $path is below 1 uV: [format %.3g $amplitude($path)] V"
        }
    }
    set error [measure::quadrature_error $phase(q) $phase(i)]
    set ratio [expr {$amplitude(i) / $amplitude(q)}]
    return [dict create \
        if_i_mv [expr {$amplitude(i) * 1e3}] \
        if_q_mv [expr {$amplitude(q) * 1e3}] \
        error_deg $error \
        phase_error_deg [expr {abs($error)}] \
        imbalance_db [expr {abs([measure::db $ratio])}] \
        image_rejection_db [measure::image_rejection $ratio $error]]
}

proc if_iq::figures {table} {
    variable window
    variable early_window
    set result [window $table $window]
    set early [window $table $early_window]
    dict set result window_shift_deg \
        [expr {abs([dict get $result error_deg] - [dict get $early error_deg])}]
    dict unset result error_deg
    return $result
}

if {[info script] eq $::argv0} {
    set figures [if_iq::figures [measure::read_table [file join $env(SIGNOFF_DIR) if_iq.dat]]]
    dict for {name value} $figures {
        measure::report $name $value
    }
}

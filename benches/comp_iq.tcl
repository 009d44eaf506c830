# Gain change of each path of the pair between the -50 and -33 dBm transients, the worse of the two
source [file join [file dirname [info script]] conv.tcl]

namespace eval comp_iq {
    variable paths {i {v(ifip) v(ifin)} q {v(ifqp) v(ifqn)}}
}

# Gain of each path over the RF pin tone in one file, as a dict
proc comp_iq::gains {path t0 periods} {
    variable paths
    set table [measure::read_table $path]
    set t1 [expr {$t0 + $periods / 30e6}]
    set rf [measure::tone [dict get $table time] [dict get $table v(rf)] 2.40e9 $t0 $t1]
    set gains [dict create]
    foreach name {i q} {
        set amplitude [lindex [differential_phasor $table {*}[dict get $paths $name] 30e6 $t0 $t1] 0]
        dict set gains $name [measure::db [expr {$amplitude / $rf}]]
    }
    return $gains
}

if {[info script] eq $::argv0} {
    set folder $env(SIGNOFF_DIR)
    set low [comp_iq::gains [file join $folder comp_iq_50.dat] {*}$conv_window]
    set high [comp_iq::gains [file join $folder comp_iq_33.dat] {*}$conv_window]
    set changes {}
    foreach name {i q} {
        measure::report gain_low_${name}_db [dict get $low $name]
        measure::report gain_high_${name}_db [dict get $high $name]
        lappend changes [measure::gain_change [dict get $low $name] [dict get $high $name]]
    }
    measure::report gain_change_db [measure::worst $changes max]
}

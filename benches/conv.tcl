# Conversion gain from a transient: IF at 30 MHz over the RF pin at 2.40 GHz, over one window
source [file join [file dirname [info script]] .. tcl measure.tcl]

# Window after 15 ns of settling: one whole IF period, 79 LO and 80 RF periods
set conv_window {15e-9 1}

# Phasor of a differential pair of columns at one frequency
proc differential_phasor {table positive negative freq t0 t1} {
    set difference [lmap p [dict get $table $positive] n [dict get $table $negative] {expr {$p - $n}}]
    return [measure::phasor [dict get $table time] $difference $freq $t0 $t1]
}

proc conversion_gain {path t0 periods {rf_column v(rf)}} {
    set table [measure::read_table $path]
    set t1 [expr {$t0 + $periods / 30e6}]
    set if_amplitude [lindex [differential_phasor $table v(ifp) v(ifn) 30e6 $t0 $t1] 0]
    set rf_amplitude [measure::tone [dict get $table time] [dict get $table $rf_column] 2.40e9 $t0 $t1]
    return [list $rf_amplitude $if_amplitude [measure::db [expr {$if_amplitude / $rf_amplitude}]]]
}

if {[info script] eq $::argv0} {
    lassign [conversion_gain [file join $env(SIGNOFF_DIR) conv.dat] {*}$conv_window] rf if gain
    measure::report rf_pin_mv [expr {$rf * 1e3}]
    measure::report if_mv [expr {$if * 1e3}]
    measure::report gain_db $gain
}

# Front-end noise figure to the IF from the nf_if held-state table and conversion transient
source [file join [file dirname [info script]] conv.tcl]

namespace eval nf_if {
    variable source_ohms 50.0
}

# Conversion gain, source EMF at 2.40 GHz to the differential IF at 30 MHz
proc nf_if::conversion_gain {path t0 periods} {
    lassign [::conversion_gain $path $t0 $periods v(rf_source)] emf_amplitude if_amplitude
    return [expr {$if_amplitude / $emf_amplitude}]
}

# One held state, noise powers per hertz referred to the source EMF
# direct_share is the part of the whole IF noise, source included, that
# arrives without conversion.
proc nf_if::state_noise {signal image direct ratio gain} {
    variable source_ohms
    set signal [measure::positive $signal "signal input noise"]
    set image [measure::positive $image "image input noise"]
    set direct [measure::positive $direct "direct IF noise"]
    set ratio [measure::positive $ratio "image ratio"]
    set gain [measure::positive $gain "conversion gain"]

    set source [expr {4.0 * $measure::boltzmann * 290.0 * $source_ohms}]
    set pre [expr {$source * (1.0 + $ratio ** 2) + $signal ** 2 + ($ratio * $image) ** 2}]
    set direct_referred [expr {($direct / $gain) ** 2}]
    set total [expr {$pre + $direct_referred}]
    return [dict create \
        ssb [expr {$total / $source}] \
        dsb [expr {$total / $source / (1.0 + $ratio ** 2)}] \
        pre [expr {$pre / $source}] \
        direct_share [expr {$direct_referred / $total}]]
}

# Both held states, averaged
# The LO spends half of each period in either state, so the noise factors are
# averaged rather than the worse one taken.
proc nf_if::estimate {held_path conv_path} {
    set held [measure::read_table $held_path]
    foreach column {inoise_signal inoise_image onoise_direct image_ratio} {
        if {![dict exists $held $column]} {
            error "$held_path: no column $column"
        }
    }
    set states [llength [dict get $held inoise_signal]]
    if {$states != 2} {
        error "$held_path: $states held states, 2 expected"
    }

    set gain [conversion_gain $conv_path 30e-9 2]
    set result [dict create gain $gain]
    foreach key {ssb dsb pre direct_share ratio} {
        dict set result $key 0.0
    }
    set index 0
    foreach signal [dict get $held inoise_signal] image [dict get $held inoise_image] \
            direct [dict get $held onoise_direct] ratio [dict get $held image_ratio] {
        incr index
        set state [state_noise $signal $image $direct $ratio $gain]
        dict set result ssb_state$index [dict get $state ssb]
        dict for {key value} $state {
            dict set result $key [expr {[dict get $result $key] + $value / $states}]
        }
        dict set result ratio [expr {[dict get $result ratio] + $ratio / $states}]
    }
    return $result
}

proc nf_if::factor_db {factor} {
    return [expr {10.0 * log10([measure::positive $factor "noise factor"])}]
}

if {[info script] eq $::argv0} {
    set result [nf_if::estimate \
        [file join $env(SIGNOFF_DIR) nf_if_held.dat] \
        [file join $env(SIGNOFF_DIR) nf_if_conv.dat]]
    measure::report nf_ssb_db [nf_if::factor_db [dict get $result ssb]]
    measure::report nf_dsb_db [nf_if::factor_db [dict get $result dsb]]
    measure::report nf_ssb_state1_db [nf_if::factor_db [dict get $result ssb_state1]]
    measure::report nf_ssb_state2_db [nf_if::factor_db [dict get $result ssb_state2]]
    measure::report nf_pre_db [nf_if::factor_db [dict get $result pre]]
    measure::report direct_share [dict get $result direct_share]
    measure::report image_ratio [dict get $result ratio]
    measure::report conv_gain_emf_db [measure::db [dict get $result gain]]
}

# Front-end noise figure to the IF from the nf_if held-state noise tables and conversion transient
source [file join [file dirname [info script]] conv.tcl]

namespace eval nf_if {
    variable source_ohms 50.0

    # Groups for the breakdown, first match wins. Extraction renames the
    # devices, so there only the blocks are told apart, and it adds elements
    # at a leaf's own level (xfe.xcore.xbias itself).
    variable groups {
        tail_sinks {xfe.xcore.xmix.xmqa xfe.xcore.xmix.xmqb xfe.xcore.xmix.xrsa xfe.xcore.xmix.xrsb}
        loads {xfe.xcore.xmix.xrldp xfe.xcore.xmix.xrldn}
        returns {xfe.xcore.xmix.xrpa xfe.xcore.xmix.xrpb}
        mixer_input {xfe.xcore.xmix.xm5 xfe.xcore.xmix.xm1m xfe.xcore.xmix.xm2m xfe.xcore.xmix.xrm}
        quad {xfe.xcore.xmix.xmq1 xfe.xcore.xmix.xmq2 xfe.xcore.xmix.xmq3 xfe.xcore.xmix.xmq4}
        mixer_other {xfe.xcore.xmix xfe.xcore.xmix.*}
        followers {xfe.xcore.xbuf xfe.xcore.xbuf.*}
        lna {xfe.xcore.xlna xfe.xcore.xlna.* xfe.xlg xfe.xls xfe.xlin xfe.xld}
        bias {xfe.xcore.xbias xfe.xcore.xbias.*}
        probes {xsat_*}
    }
}

proc nf_if::matches {instance patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $instance]} {
            return 1
        }
    }
    return 0
}

# Name of the first entry of a table of name and patterns that an instance matches
proc nf_if::classify {instance table} {
    dict for {name patterns} $table {
        if {[matches $instance $patterns]} {
            return $name
        }
    }
    error "noise generator of $instance belongs to no group"
}

proc nf_if::group {instance} {
    variable groups
    return [classify $instance $groups]
}

# Adds value to the entry name of a dict held by the caller, from zero
proc nf_if::accumulate {dict_name name value} {
    upvar 1 $dict_name table
    if {[dict exists $table $name]} {
        set value [expr {$value + [dict get $table $name]}]
    }
    dict set table $name $value
}

# Instance of a generator vector, e.g. onoise_n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos_idid
proc nf_if::instance {vector} {
    if {![regexp {^onoise_[a-z]+\.(.+)\.[^.]+$} $vector -> instance]} {
        error "not a noise generator: $vector"
    }
    return $instance
}

# One noise spectrum table, wrdata of the whole spectrum plot
# The kit's OSDI devices also carry a line for the whole device, which is
# wrong, so a vector is dropped where others extend its name by _SOURCE and
# only the named sources are added in squares.
proc nf_if::read_spectrum {path} {
    set columns [measure::read_columns $path {[fio]*}]
    set names [dict keys $columns]
    foreach needed {frequency inoise_spectrum onoise_spectrum} {
        if {$needed ni $names} {
            error "$path: no column $needed"
        }
    }
    set vectors {}
    foreach {name values} $columns {
        if {[string match onoise_?*.* $name]} {
            lappend vectors $name
        }
    }
    if {[llength $vectors] == 0} {
        error "$path: no noise generators (noise needs a pts_per_summary argument)"
    }
    set parents [dict create]
    foreach name $vectors {
        set stem $name
        while {[regexp {^(.+)_[^_.]+$} $stem -> stem]} {
            dict set parents $stem 1
        }
    }

    set points [llength [dict get $columns frequency]]
    set powers [dict create]
    foreach {name values} $columns {
        if {![string match onoise_?*.* $name] || [dict exists $parents $name]} {
            continue
        }
        set instance [instance $name]
        if {![dict exists $powers $instance]} {
            dict set powers $instance [lrepeat $points 0.0]
        }
        set sums {}
        foreach sum [dict get $powers $instance] value $values {
            lappend sums [expr {$sum + $value ** 2}]
        }
        dict set powers $instance $sums
    }

    # The named sources must make up the total
    set totals [dict get $columns onoise_spectrum]
    for {set point 0} {$point < $points} {incr point} {
        set sum 0.0
        dict for {instance values} $powers {
            set sum [expr {$sum + [lindex $values $point]}]
        }
        set total [measure::positive [lindex $totals $point] "total output noise"]
        if {abs($sum / $total ** 2 - 1.0) > 0.01} {
            error "$path: generators add to [format %.4g [expr {sqrt($sum)}]] V/rtHz, total is $total"
        }
    }
    return [dict create \
        frequency [dict get $columns frequency] \
        gain [lmap out $totals in [dict get $columns inoise_spectrum] {
            expr {$out / [measure::positive $in "input noise"]}
        }] \
        powers $powers]
}

proc nf_if::point {spectrum frequency} {
    set index 0
    foreach value [dict get $spectrum frequency] {
        if {abs($value / $frequency - 1.0) < 1e-6} {
            return $index
        }
        incr index
    }
    error "no point at $frequency Hz"
}

# Noise power per hertz of each instance at one point of a spectrum
proc nf_if::powers_at {spectrum frequency} {
    set index [point $spectrum $frequency]
    set result [dict create]
    dict for {instance values} [dict get $spectrum powers] {
        dict set result $instance [lindex $values $index]
    }
    return $result
}

# One held LO state against the state with every switch off, powers per
# hertz referred to the source EMF by the signal gain, by band and instance
# The off state's RF density is that of the loads and followers, which the
# LO does not convert, so it is taken off; its IF density is what reaches the
# IF directly.
proc nf_if::bands {rf off_rf off_if gain} {
    set gain [measure::positive $gain "conversion gain"]
    set signal_gain [lindex [dict get $rf gain] [point $rf 2.40e9]]
    set ratio [expr {[lindex [dict get $rf gain] [point $rf 2.34e9]] / $signal_gain}]

    set result [dict create gain $gain ratio $ratio signal {} image {} direct {}]
    foreach {band spectrum frequency sign scale} [list \
            signal $rf 2.40e9 1.0 $signal_gain image $rf 2.34e9 1.0 $signal_gain \
            signal $off_rf 2.40e9 -1.0 $signal_gain image $off_rf 2.34e9 -1.0 $signal_gain \
            direct $off_if 30e6 1.0 $gain] {
        set referred [dict get $result $band]
        dict for {instance power} [powers_at $spectrum $frequency] {
            accumulate referred $instance [expr {$sign * $power / $scale ** 2}]
        }
        dict set result $band $referred
    }
    return $result
}

# One held state's noise factors, every band of each instance added
proc nf_if::state_noise {rf off_rf off_if gain} {
    variable source_ohms
    set bands [bands $rf $off_rf $off_if $gain]
    set ratio [dict get $bands ratio]

    set referred [dict create]
    foreach band {signal image direct} {
        dict for {instance power} [dict get $bands $band] {
            accumulate referred $instance $power
        }
    }

    set source [expr {4.0 * $measure::boltzmann * 290.0 * $source_ohms}]
    set added 0.0
    dict for {instance power} $referred {
        set added [expr {$added + $power}]
    }
    set added [measure::positive $added "added noise"]
    set total [expr {$source * (1.0 + $ratio ** 2) + $added}]
    return [dict create \
        ssb [expr {$total / $source}] \
        dsb [expr {$total / $source / (1.0 + $ratio ** 2)}] \
        ratio $ratio \
        added $added \
        referred $referred]
}

# Both held states, averaged
# The LO spends half of each period in either state, so the noise factors are
# averaged rather than the worse one taken. The conversion gain from the
# source EMF to the IF comes from the bench's own transient unless given.
proc nf_if::estimate {folder {gain ""}} {
    if {$gain eq ""} {
        set gain [lindex [::conversion_gain [file join $folder nf_if_conv.dat] {*}$::conv_window v(rf_source)] 2]
        set gain [expr {10.0 ** ($gain / 20.0)}]
    }
    set gain [measure::positive $gain "conversion gain"]
    set off_rf [read_spectrum [file join $folder nf_if_rf_3]]
    set off_if [read_spectrum [file join $folder nf_if_if_3]]
    set result [dict create gain $gain ssb 0.0 dsb 0.0 ratio 0.0]
    set shares [dict create]
    foreach state {1 2} {
        set rf [read_spectrum [file join $folder nf_if_rf_$state]]
        set noise [state_noise $rf $off_rf $off_if $gain]
        dict set result ssb_state$state [dict get $noise ssb]
        foreach key {ssb dsb ratio} {
            dict set result $key [expr {[dict get $result $key] + [dict get $noise $key] / 2.0}]
        }
        dict for {instance power} [dict get $noise referred] {
            accumulate shares [group $instance] [expr {$power / [dict get $noise added] / 2.0}]
        }
    }
    dict set result shares $shares
    return $result
}

proc nf_if::factor_db {factor} {
    return [expr {10.0 * log10([measure::positive $factor "noise factor"])}]
}

if {[info script] eq $::argv0} {
    set result [nf_if::estimate $env(SIGNOFF_DIR)]
    measure::report nf_ssb_db [nf_if::factor_db [dict get $result ssb]]
    measure::report nf_dsb_db [nf_if::factor_db [dict get $result dsb]]
    measure::report nf_ssb_state1_db [nf_if::factor_db [dict get $result ssb_state1]]
    measure::report nf_ssb_state2_db [nf_if::factor_db [dict get $result ssb_state2]]
    measure::report image_ratio [dict get $result ratio]
    measure::report conv_gain_emf_db [measure::db [dict get $result gain]]
    dict for {group share} [dict get $result shares] {
        measure::report share_$group $share
    }
}

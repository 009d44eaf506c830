# Noise figure of the I/Q pair after ideal combining, from the nf_if_iq held-state tables and conversion transient
source [file join [file dirname [file normalize [info script]]] nf_if.tcl]

namespace eval nf_if_iq {
    # Noise common to both paths, or one path's own, first match wins
    variable roles {
        path_i {xfe.xcore.xmix.xmixi xfe.xcore.xmix.xmixi.* xfe.xcore.xbufi xfe.xcore.xbufi.*}
        path_q {xfe.xcore.xmix.xmixq xfe.xcore.xmix.xmixq.* xfe.xcore.xbufq xfe.xcore.xbufq.*}
        common {
            xfe.xlg xfe.xls xfe.xlin xfe.xld xfe.xcore.xlna xfe.xcore.xlna.*
            xfe.xcore.xbias xfe.xcore.xbias.* xfe.xcore.xmix.xdiv xfe.xcore.xmix.xdiv.*
        }
    }

    # Groups for the breakdown, both paths together, first match wins
    # A drawn mixer's devices are renamed by extraction and fall in mixer_other.
    variable groups {
        lna {xfe.xlg xfe.xls xfe.xlin xfe.xld xfe.xcore.xlna xfe.xcore.xlna.*}
        bias {xfe.xcore.xbias xfe.xcore.xbias.*}
        divider {xfe.xcore.xmix.xdiv xfe.xcore.xmix.xdiv.*}
        mixer_input {xfe.xcore.xmix.xmix?.xm5 xfe.xcore.xmix.xmix?.xm1m xfe.xcore.xmix.xmix?.xm2m xfe.xcore.xmix.xmix?.xrm}
        returns {xfe.xcore.xmix.xmix?.xrpa xfe.xcore.xmix.xmix?.xrpb}
        sinks {xfe.xcore.xmix.xmix?.xmqa xfe.xcore.xmix.xmix?.xmqb xfe.xcore.xmix.xmix?.xrsa xfe.xcore.xmix.xmix?.xrsb}
        quad {xfe.xcore.xmix.xmix?.xmq? xfe.xcore.xmix.xmix?.xrlp xfe.xcore.xmix.xmix?.xrln}
        loads {xfe.xcore.xmix.xmix?.xrldp xfe.xcore.xmix.xmix?.xrldn}
        mixer_other {xfe.xcore.xmix.xmix? xfe.xcore.xmix.xmix?.*}
        followers {xfe.xcore.xbuf? xfe.xcore.xbuf?.*}
    }

    # Window of the conversion transient: one whole IF period after 5 ns
    variable window {5e-9 1}
}

proc nf_if_iq::role {instance} {
    variable roles
    return [nf_if::classify $instance $roles]
}

proc nf_if_iq::group {instance} {
    variable groups
    return [nf_if::classify $instance $groups]
}

# Both paths' conversion gains from the source EMF to the IF, and the phase of
# Q against I less 90 degrees
# At the IF, Q leads I, since the RF lies above the LO and the bench's Q LO lags.
proc nf_if_iq::conversion {path} {
    variable window
    set table [measure::read_table $path]
    foreach needed {time v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)} {
        if {![dict exists $table $needed]} {
            error "$path: no column $needed"
        }
    }
    lassign $window t0 periods
    set t1 [expr {$t0 + $periods / 30e6}]
    set times [dict get $table time]
    set rf [measure::tone $times [dict get $table v(rf_source)] 2.40e9 $t0 $t1]
    foreach name {i q} {
        set differential [lmap p [dict get $table v(if${name}p)] n [dict get $table v(if${name}n)] {expr {$p - $n}}]
        lassign [measure::phasor $times $differential 30e6 $t0 $t1] amplitude phase($name)
        set gain($name) [expr {$amplitude / [measure::positive $rf "RF amplitude"]}]
    }
    return [dict create gain_i $gain(i) gain_q $gain(q) \
        error [measure::quadrature_error $phase(q) $phase(i)]]
}

# Share of the image band that ideal combining lets through, from the two
# paths' gain ratio and their quadrature error
# measure::image_rejection refuses perfect quadrature, and near it its image
# term cancels to nothing, so the image term is written here as a sum of
# squares that stays positive.
proc nf_if_iq::image_leak {gain_ratio error_degrees} {
    set ratio [measure::positive $gain_ratio "gain ratio"]
    set half [expr {[measure::number $error_degrees "quadrature error"] * acos(-1.0) / 360.0}]
    set image [expr {(1.0 - $ratio) ** 2 + 4.0 * $ratio * sin($half) ** 2}]
    set wanted [expr {(1.0 + $ratio) ** 2 - 4.0 * $ratio * sin($half) ** 2}]
    if {$wanted <= 0.0} {
        error "quadrature error $error_degrees degrees leaves no wanted sideband"
    }
    return [expr {$image / $wanted}]
}

# Amplitudes of one generator in two paths, added like the signal
# A negative power, which the off state's subtraction can leave, keeps its sign.
proc nf_if_iq::coherent {weight_i power_i weight_q power_q} {
    set sum 0.0
    foreach weight [list $weight_i $weight_q] power [list $power_i $power_q] {
        set amplitude [expr {sqrt(abs($power))}]
        if {$power < 0.0} {
            set amplitude [expr {-$amplitude}]
        }
        set sum [expr {$sum + $weight * $amplitude}]
    }
    return [expr {$sum * abs($sum)}]
}

# Each path's tables must be its own: its own generators carry more noise at
# its output than the other path's do
proc nf_if_iq::check_path {bands name} {
    set other [expr {$name eq "i" ? "q" : "i"}]
    foreach band {signal direct} {
        set own 0.0
        set foreign 0.0
        dict for {instance power} [dict get $bands $band] {
            switch -- [role $instance] \
                path_$name {set own [expr {$own + $power}]} \
                path_$other {set foreign [expr {$foreign + $power}]}
        }
        if {$own <= $foreign} {
            error "path [string toupper $name]: path [string toupper $other]'s generators dominate its $band noise (swapped tables?)"
        }
    }
}

# One held state of both paths, combined
# The common generators add like the signal in the signal band and are
# rejected like the image in the image band. A path's own generators, and
# whatever reaches either IF without conversion, add in power. Powers are
# referred to the source EMF by the combined signal gain.
proc nf_if_iq::combine {bands_i bands_q leak} {
    variable ::nf_if::source_ohms
    check_path $bands_i i
    check_path $bands_q q
    set leak [measure::number $leak "image leak"]
    if {$leak < 0.0 || $leak >= 1.0} {
        error "image leak $leak is outside \[0, 1)"
    }

    set gain_i [dict get $bands_i gain]
    set gain_q [dict get $bands_q gain]
    set weight_i [expr {$gain_i / ($gain_i + $gain_q)}]
    set weight_q [expr {$gain_q / ($gain_i + $gain_q)}]

    foreach band {signal image direct} {
        set instances [lsort [dict keys [dict get $bands_i $band]]]
        if {$instances ne [lsort [dict keys [dict get $bands_q $band]]]} {
            error "the two paths' $band tables hold different generators"
        }
    }

    set referred [dict create]
    dict for {instance signal_i} [dict get $bands_i signal] {
        set signal_q [dict get $bands_q signal $instance]
        set image_i [dict get $bands_i image $instance]
        set image_q [dict get $bands_q image $instance]
        set direct [expr {$weight_i ** 2 * [dict get $bands_i direct $instance]
            + $weight_q ** 2 * [dict get $bands_q direct $instance]}]
        if {[role $instance] eq "common"} {
            set converted [expr {[coherent $weight_i $signal_i $weight_q $signal_q]
                + $leak * [coherent $weight_i $image_i $weight_q $image_q]}]
        } else {
            set converted [expr {$weight_i ** 2 * ($signal_i + $image_i)
                + $weight_q ** 2 * ($signal_q + $image_q)}]
        }
        dict set referred $instance [expr {$converted + $direct}]
    }

    set source [expr {4.0 * $measure::boltzmann * 290.0 * $source_ohms}]
    set image_source [expr {($weight_i * [dict get $bands_i ratio]
        + $weight_q * [dict get $bands_q ratio]) ** 2 * $leak}]
    set added 0.0
    dict for {instance power} $referred {
        set added [expr {$added + $power}]
    }
    set added [measure::positive $added "added noise"]
    return [dict create \
        factor [expr {1.0 + $image_source + $added / $source}] \
        added $added \
        referred $referred]
}

# The four held states, averaged, since a quadrature LO spends a quarter
# period in each
proc nf_if_iq::estimate {folder} {
    set conversion [conversion [file join $folder nf_if_iq_conv.dat]]
    set gain(i) [dict get $conversion gain_i]
    set gain(q) [dict get $conversion gain_q]
    set leak [image_leak [expr {$gain(q) / $gain(i)}] [dict get $conversion error]]

    foreach name {i q} {
        set off_rf($name) [nf_if::read_spectrum [file join $folder nf_if_iq_rf_0_$name]]
        set off_if($name) [nf_if::read_spectrum [file join $folder nf_if_iq_if_0_$name]]
    }

    set states {1 2 3 4}
    set result [dict create factor 0.0 ssb_i 0.0 ssb_q 0.0 leak $leak \
        gain_i $gain(i) gain_q $gain(q) error [dict get $conversion error]]
    set shares [dict create]
    foreach state $states {
        foreach name {i q} {
            set rf [nf_if::read_spectrum [file join $folder nf_if_iq_rf_${state}_$name]]
            set bands($name) [nf_if::bands $rf $off_rf($name) $off_if($name) $gain($name)]
            set single [nf_if::state_noise $rf $off_rf($name) $off_if($name) $gain($name)]
            dict set result ssb_$name [expr {[dict get $result ssb_$name]
                + [dict get $single ssb] / [llength $states]}]
        }
        set combined [combine $bands(i) $bands(q) $leak]
        dict set result factor [expr {[dict get $result factor]
            + [dict get $combined factor] / [llength $states]}]

        dict for {instance power} [dict get $combined referred] {
            set role [role $instance]
            set share [expr {$power / [dict get $combined added] / [llength $states]}]
            foreach name [list $role [group $instance]] {
                nf_if::accumulate shares $name $share
            }
        }
    }
    dict set result shares $shares
    return $result
}

if {[info script] eq $::argv0} {
    set result [nf_if_iq::estimate $env(SIGNOFF_DIR)]
    measure::report nf_iq_db [nf_if::factor_db [dict get $result factor]]
    measure::report nf_ssb_i_db [nf_if::factor_db [dict get $result ssb_i]]
    measure::report nf_ssb_q_db [nf_if::factor_db [dict get $result ssb_q]]
    measure::report conv_gain_i_emf_db [measure::db [dict get $result gain_i]]
    measure::report conv_gain_q_emf_db [measure::db [dict get $result gain_q]]
    measure::report quadrature_error_deg [dict get $result error]
    if {[dict get $result leak] > 0.0} {
        measure::report image_rejection_db [expr {-10.0 * log10([dict get $result leak])}]
    }
    dict for {name share} [dict get $result shares] {
        measure::report share_$name $share
    }
}

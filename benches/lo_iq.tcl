# Quadrature, LO swing and start-up at the quad gates, from the short bench and its supply ramp
source [file join [file dirname [info script]] .. tcl measure.tcl]

namespace eval lo_iq {
    variable lo_freq 2.37e9
    variable ramp_end 1e-9
    variable final_periods 20
    variable envelope_periods 4
    variable gates {
        i {v(xmix.xmixi.glp) v(xmix.xmixi.gln)}
        q {v(xmix.xmixq.glp) v(xmix.xmixq.gln)}
    }
    variable clock {v(xmix.xdiv.ckp) v(xmix.xdiv.ckn)}
}

proc lo_iq::differential {table path} {
    variable gates
    lassign [dict get $gates $path] positive negative
    return [lmap p [dict get $table $positive] n [dict get $table $negative] {expr {$p - $n}}]
}

# LO fundamental over windows of a few whole periods, one period apart, from
# the start of the run; a list of window end times and amplitudes
proc lo_iq::envelope {times values t_last} {
    variable lo_freq
    variable envelope_periods
    set period [expr {1.0 / $lo_freq}]
    set span [expr {$envelope_periods * $period}]
    set samples [expr {64 * $envelope_periods}]
    set result {}
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n * $period + $span <= $t_last + 1e-15} {incr n} {
        set t0 [expr {$n * $period}]
        set t1 [expr {$t0 + $span}]

        # Each window reads only its own stretch of the run, a point either side
        set first [expr {max([lsearch -sorted -real -bisect $times $t0], 0)}]
        set final [expr {min([lsearch -sorted -real -bisect $times $t1] + 1, $last)}]
        lappend result $t1 [measure::tone [lrange $times $first $final] [lrange $values $first $final] \
            $lo_freq $t0 $t1 $samples]
    }
    return $result
}

# End of the first window after which the envelope stays at or above the level
proc lo_iq::settled_from {envelope level} {
    set from ""
    foreach {t amplitude} $envelope {
        if {$amplitude < $level} {
            set from ""
        } elseif {$from eq ""} {
            set from $t
        }
    }
    if {$from eq ""} {
        error "the LO never stays at [format %.3g $level] V or more"
    }
    return $from
}

# Figures of one run's gates table, as a dict: the quadrature and swing over
# the last LO periods before end, and with startup set, the start-up from the
# end of the supply ramp
proc lo_iq::figures {table end {startup 0}} {
    variable lo_freq
    variable ramp_end
    variable final_periods
    set times [dict get $table time]
    set t_final [expr {$end - $final_periods / $lo_freq}]
    set result [dict create]
    set startups {}
    set swings {}
    set slopes {}
    foreach path {i q} {
        set values [differential $table $path]
        lassign [measure::phasor $times $values $lo_freq $t_final $end] final phase
        measure::positive $final "final LO of path $path"
        dict set result phase_$path $phase
        dict set result lo_${path}_v $final
        lappend swings $final
        lappend slopes [measure::crossing_slope $times $values $t_final $end]
        if {$startup} {
            set envelope [envelope $times $values $t_final]
            lappend startups [expr {[settled_from $envelope [expr {0.9 * $final}]] - $ramp_end}]
        }
    }
    dict set result lo_swing_v [measure::worst $swings min]
    dict set result lo_slope_v_per_ns [expr {[measure::worst $slopes min] * 1e-9}]
    if {$startup} {
        dict set result startup_ns [expr {[measure::worst $startups max] * 1e9}]
    }
    dict set result gate_phase_error_deg \
        [expr {abs([measure::quadrature_error [dict get $result phase_i] [dict get $result phase_q]])}]
    return $result
}

# Duty error of the clock at the divider's clock devices, in percent, over
# the same last LO periods
proc lo_iq::clock_duty {table end} {
    variable clock
    variable lo_freq
    variable final_periods
    lassign $clock positive negative
    set values [lmap p [dict get $table $positive] n [dict get $table $negative] {expr {$p - $n}}]
    return [measure::duty_error [dict get $table time] $values \
        [expr {$end - $final_periods / $lo_freq}] $end]
}

# tclsh benches/lo_iq.tcl reads the short bench's run (20 ns), and with the
# argument startup, the start-up bench's (90 ns)
if {[info script] eq $::argv0} {
    if {$argv eq "startup"} {
        set figures [lo_iq::figures [measure::read_table [file join $env(SIGNOFF_DIR) startup_iq.dat]] 90e-9 1]
        set names {startup_ns gate_phase_error_deg lo_swing_v}
    } elseif {$argv eq ""} {
        set table [measure::read_table [file join $env(SIGNOFF_DIR) lo_iq.dat]]
        set figures [lo_iq::figures $table 20e-9]
        dict set figures clock_duty_error_pct [expr {abs([lo_iq::clock_duty $table 20e-9])}]
        set names {gate_phase_error_deg lo_swing_v lo_i_v lo_q_v lo_slope_v_per_ns clock_duty_error_pct}
    } else {
        error "usage: tclsh benches/lo_iq.tcl ?startup?"
    }
    foreach name $names {
        measure::report $name [dict get $figures $name]
    }
}

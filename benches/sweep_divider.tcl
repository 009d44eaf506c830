# Divider range: the clock from 4.70 to 4.96 GHz and -6 to +6 dBm, one ngspice run a point
source [file join [file dirname [info script]] sweep_common.tcl]

namespace eval divider {
    variable template [file join $sweep::root benches sweep_divider.sp]
    variable frequencies {4.70e9 4.74e9 4.80e9 4.86e9 4.92e9 4.96e9}
    variable levels {-6 -3 0 3 6}
    variable edge 25e-12
    variable end 30e-9
    variable periods 20

    # A point divides when this share of the quad gates' AC power, or more, is at half the clock
    variable purity_limit 0.9
    variable swing_limit 0.45
    variable phase_limit 3.0

    variable gates {
        i {v(xmix.xmixi.glp) v(xmix.xmixi.gln)}
        q {v(xmix.xmixq.glp) v(xmix.xmixq.gln)}
    }
    variable columns {clock_ghz clock_dbm alo_v lo_i_v lo_q_v purity phase_error_deg status}
    variable summary_columns {points dividing least_lo_v worst_phase_error_deg status}
    variable notes [list \
        "Clock power is the available power of the clock fundamental from the 100 ohm differential source, and alo is the trapezoid EMF on each side (25 ps edges)." \
        "lo_i_v and lo_q_v are the LO fundamental at half the clock between the quad gates glp and gln, over the last 20 LO periods of a 30 ns run with the bias at its operating point." \
        "purity is the lesser share of the quad gates' AC power at half the clock. A point divides when it is at least 0.9." \
        "status is ok, or the misses of the point: not dividing, an LO below 0.45 V, or a phase error over 3 degrees."]
}

# Clock power convention, as the LO sweep's: the available power of the
# fundamental of the differential EMF into its matched 100 ohm. A trapezoid of
# +-alo with edges of 25 ps has a fundamental of (4/pi) alo sin(x)/x, x = pi edge f.
proc divider::fundamental_share {frequency} {
    variable edge
    set x [expr {acos(-1.0) * $edge * [measure::positive $frequency frequency]}]
    return [expr {4.0 / acos(-1.0) * sin($x) / $x}]
}

proc divider::amplitude {dbm frequency} {
    set dbm [measure::number $dbm "clock power"]
    set differential [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    return [expr {$differential / 2.0 / [fundamental_share $frequency]}]
}

# Share of a waveform's AC power (mean removed) in one tone, over whole periods
proc divider::purity {times values frequency t0 t1} {
    set amplitude [measure::tone $times $values $frequency $t0 $t1]
    set samples [measure::resample $times $values [expr {($t1 - $t0) / 4096}] $t0 $t1]
    set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
    set power 0.0
    foreach x $samples {
        set power [expr {$power + ($x - $mean) ** 2}]
    }
    set power [expr {$power / [llength $samples]}]
    if {$power <= 0.0} {
        error "the quad gates do not move"
    }
    return [expr {$amplitude ** 2 / 2.0 / $power}]
}

# LO swings, purity and phase error of one point's gates table, as a dict
proc divider::measure_point {table clock} {
    variable gates
    variable end
    variable periods
    set lo [expr {[measure::positive $clock clock] / 2.0}]
    set t1 $end
    set t0 [expr {$end - $periods / $lo}]
    set result [dict create]
    set shares {}
    foreach path {i q} {
        lassign [dict get $gates $path] positive negative
        set difference [lmap p [dict get $table $positive] n [dict get $table $negative] {expr {$p - $n}}]
        lassign [measure::phasor [dict get $table time] $difference $lo $t0 $t1] amplitude phase
        dict set result lo_$path $amplitude
        dict set result phase_$path $phase
        lappend shares [purity [dict get $table time] $difference $lo $t0 $t1]
    }
    dict set result purity [measure::worst $shares min]
    dict set result phase_error [expr {abs([measure::quadrature_error [dict get $result phase_i] [dict get $result phase_q]])}]
    return $result
}

proc divider::misses {point} {
    variable purity_limit
    variable swing_limit
    variable phase_limit
    if {[dict get $point purity] < $purity_limit} {
        return [list "not dividing"]
    }
    set misses {}
    if {[measure::worst [list [dict get $point lo_i] [dict get $point lo_q]] min] < $swing_limit} {
        lappend misses "LO below $swing_limit V"
    }
    if {[dict get $point phase_error] > $phase_limit} {
        lappend misses "phase error over $phase_limit degrees"
    }
    return $misses
}

proc divider::summarise {rows} {
    set dividing 0
    set swings {}
    set errors {}
    set misses {}
    foreach row $rows {
        lassign $row ghz dbm alo lo_i lo_q purity error status
        if {$status eq "run failed" || [string match "*not dividing*" $status]} {
            lappend misses "$ghz GHz at $dbm dBm: $status"
            continue
        }
        incr dividing
        lappend swings $lo_i $lo_q
        lappend errors $error
        if {$status ne "ok"} {
            lappend misses "$ghz GHz at $dbm dBm: $status"
        }
    }
    if {$dividing == 0} {
        return [list [llength $rows] 0 "" "" [sweep::status [linsert $misses 0 "no point divides"]]]
    }
    return [list [llength $rows] $dividing [sweep::fixed [measure::worst $swings min] 4] \
        [sweep::fixed [measure::worst $errors max] 2] [sweep::status $misses]]
}

proc divider::run {} {
    variable template
    variable frequencies
    variable levels
    variable columns
    variable summary_columns
    set includes [sweep::start]

    set rows {}
    set failed 0
    set index 0
    foreach clock $frequencies {
        foreach dbm $levels {
            incr index
            set alo [amplitude $dbm $clock]
            set ghz [format %.2f [expr {$clock / 1e9}]]
            set name divider_$index
            set title "iwafe_iq divider range, clock $ghz GHz at $dbm dBm (alo [format %.4f $alo] V)"
            set deck [sweep::point_deck $template $title [list flo2 $clock alo2 [format %.6f $alo]] $includes]
            set failure [sweep::simulate $name $deck sweep_divider.dat]
            if {$failure eq ""} {
                file rename -force sweep_divider.dat $name.dat
                if {[catch {measure_point [measure::read_table $name.dat] $clock} point]} {
                    set failure "measurement: $point"
                }
            }
            if {$failure ne ""} {
                puts "clock $ghz GHz at $dbm dBm: run failed, $failure"
                lappend rows [list $ghz $dbm [format %.4f $alo] "" "" "" "" "run failed"]
                incr failed
                continue
            }
            lappend rows [list $ghz $dbm [format %.4f $alo] [sweep::fixed [dict get $point lo_i] 4] \
                [sweep::fixed [dict get $point lo_q] 4] [sweep::fixed [dict get $point purity] 4] \
                [sweep::fixed [dict get $point phase_error] 2] [sweep::status [misses $point]]]
        }
    }
    sweep::write_results $columns $rows $summary_columns [summarise $rows]
    return $failed
}

if {[info script] eq $::argv0} {
    exit [expr {[divider::run] > 0}]
}

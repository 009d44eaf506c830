# Conversion gain at -50 dBm against LO power, one transient per LO level
source [file join [file dirname [info script]] sweep_common.tcl]

namespace eval lo_sweep {
    variable template [file join $sweep::root benches sweep_conv.sp]
    variable levels {-10 -8 -6 -4 -2 0 2 4 6}
    variable nominal 0.37
    variable edge 50e-12
    variable frequency 2.37e9

    variable columns {lo_dbm alo_v lo_pin_v rf_pin_mv if_mv gain_db settle_db status}
    variable summary_columns {gain_nominal_db peak_gain_db peak_lo_dbm within_1db_from_dbm within_1db_to_dbm status}
    variable notes [list \
        "LO power is the available power of the LO fundamental from the 100 ohm differential source, and alo is the trapezoid EMF on each side." \
        "lo_pin_v is the peak LO fundamental between lop and lon. The row at +0.25 dBm is the nominal drive of 0.37 V." \
        "RF is at -50 dBm. Gain is from the RF pin to the differential IF over the last of two IF periods after 15 ns." \
        "settle_db is the change of the IF tone from the period before, and a point is not settled above $sweep::settle_limit_db dB."]
}

# LO power convention
#
# We count LO power as the available power of the fundamental of the
# differential EMF into its matched 100 ohm. Each side of the drive is a
# trapezoid of +-alo with edges of 50 ps from one level to the other, so its
# fundamental is (4/pi) alo sin(x)/x peak with x = pi edge flo (0.977 at
# 2.37 GHz). The two sides add to twice that across 100 ohm, and
# P = (2 a1)^2 / (8 * 100 ohm). The drive's nominal alo of 0.37 V is +0.25 dBm
# on this scale, and 0 dBm is 0.359 V. The LO input is AC coupled into the quad
# gates, so the power delivered is far below the available power.

proc lo_sweep::fundamental_share {} {
    variable edge
    variable frequency
    set x [expr {acos(-1.0) * $edge * $frequency}]
    return [expr {4.0 / acos(-1.0) * sin($x) / $x}]
}

proc lo_sweep::power_dbm {alo} {
    set alo [measure::positive $alo "LO amplitude"]
    set differential [expr {2.0 * [fundamental_share] * $alo}]
    return [expr {10.0 * log10($differential ** 2 / (8.0 * 100.0) / 1e-3)}]
}

proc lo_sweep::amplitude {dbm} {
    set dbm [measure::number $dbm "LO power"]
    set differential [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    return [expr {$differential / 2.0 / [fundamental_share]}]
}

# LO fundamental between lop and lon over the last IF period (79 LO periods)
proc lo_sweep::lo_pin_amplitude {path t0} {
    set table [measure::read_table $path]
    set lo [lmap p [dict get $table v(lop)] n [dict get $table v(lon)] {expr {$p - $n}}]
    set period [expr {1.0 / 30e6}]
    return [measure::tone [dict get $table time] $lo 2.37e9 [expr {$t0 + $period}] [expr {$t0 + 2 * $period}]]
}

# Summary: gain at the nominal LO, the peak, and the range of LO power over
# which the gain stays within 1 dB of the peak, from the settled points only
proc lo_sweep::summarise {rows} {
    variable nominal
    set powers {}
    set gains {}
    set nominal_gain ""
    foreach row $rows {
        lassign $row dbm alo lo_pin rf if gain settle status
        if {$status ne "ok"} {
            continue
        }
        lappend powers $dbm
        lappend gains $gain
        if {abs($alo - $nominal) < 1e-6} {
            set nominal_gain $gain
        }
    }
    set misses {}
    if {$nominal_gain eq ""} {
        lappend misses "no settled point at the nominal LO"
    }
    if {[llength $gains] < 2} {
        lappend misses "fewer than 2 settled points"
        return [list $nominal_gain "" "" "" "" [sweep::status $misses]]
    }
    set peak [measure::worst $gains max]
    set peak_dbm [lindex $powers [lsearch -exact -real $gains $peak]]
    set level [expr {$peak - 1.0}]

    # Each end of the range is searched from the end of the sweep inwards
    set from ""
    if {[lindex $gains 0] >= $level} {
        lappend misses "within 1 dB of the peak down to [lindex $powers 0] dBm"
    } else {
        set from [sweep::fixed [measure::crossing $powers $gains $level] 2]
    }
    set to ""
    if {[lindex $gains end] >= $level} {
        lappend misses "within 1 dB of the peak up to [lindex $powers end] dBm"
    } else {
        set to [sweep::fixed [measure::crossing [lreverse $powers] [lreverse $gains] $level] 2]
    }
    return [list $nominal_gain [sweep::fixed $peak] $peak_dbm $from $to [sweep::status $misses]]
}

proc lo_sweep::run {} {
    variable template
    variable levels
    variable nominal
    variable columns
    variable summary_columns
    set includes [sweep::start]

    # LO levels, with the nominal drive among them
    set points {}
    foreach dbm $levels {
        lappend points [list [sweep::fixed $dbm 2] [amplitude $dbm]]
    }
    lappend points [list [sweep::fixed [power_dbm $nominal] 2] $nominal]
    set points [lsort -real -index 0 $points]

    set rows {}
    set failed 0
    set index 0
    foreach point $points {
        lassign $point dbm alo
        incr index
        set name lo_$index
        set title "iwafe LO sweep, LO at $dbm dBm (alo [format %.4f $alo] V), RF at -50 dBm"
        set deck [sweep::point_deck $template $title [list prf -50 alo [format %.6f $alo]] $includes]
        set failure [sweep::simulate $name $deck sweep_conv.dat]
        if {$failure eq ""} {
            file rename -force sweep_conv.dat $name.dat
            if {[catch {
                set result [sweep::single_tone $name.dat 15e-9]
                set lo_pin [lo_pin_amplitude $name.dat 15e-9]
            } message]} {
                set failure "measurement: $message"
            }
        }
        if {$failure ne ""} {
            puts "LO $dbm dBm: run failed, $failure"
            lappend rows [list $dbm [format %.4f $alo] "" "" "" "" "" "run failed"]
            incr failed
            continue
        }
        set misses {}
        if {![dict get $result settled]} {
            lappend misses "not settled"
        }
        lappend rows [list $dbm [format %.4f $alo] [sweep::fixed $lo_pin 4] \
            [sweep::fixed [expr {[dict get $result rf_pin_v] * 1e3}] 4] \
            [sweep::fixed [expr {[dict get $result if_v] * 1e3}] 3] \
            [sweep::fixed [dict get $result gain_db]] [sweep::fixed [dict get $result settle_db] 4] \
            [sweep::status $misses]]
    }
    sweep::write_results $columns $rows $summary_columns [summarise $rows]
    return $failed
}

if {[info script] eq $::argv0} {
    exit [expr {[lo_sweep::run] > 0}]
}

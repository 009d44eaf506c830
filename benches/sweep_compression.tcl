# Conversion gain against RF power from -50 dBm up to the 1 dB compression point
source [file join [file dirname [info script]] sweep_common.tcl]

namespace eval compression {
    variable template [file join $sweep::root benches sweep_conv.sp]

    # The search climbs this list and stops at the first level whose gain has
    # fallen 1 dB below the -50 dBm gain, then adds one level halfway back to
    # the level before. So it runs at most one more point than the list holds.
    variable levels {-50 -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10}

    variable columns {prf_dbm pin_dbm rf_pin_mv if_mv gain_db change_db settle_db status}
    variable summary_columns {gain_50_db p1db_dbm gain_at_p1db_db status}
    variable notes [list \
        "RF power is the available power from 50 ohm, and pin_dbm is the 2.40 GHz tone at the rf pin in 50 ohm." \
        "Gain is from the RF pin to the differential IF over the last of two IF periods after 15 ns, and change_db is its fall from the gain at -50 dBm." \
        "settle_db is the change of the IF tone from the period before, and a point is not settled above $sweep::settle_limit_db dB." \
        "The 1 dB point is interpolated linearly in dB between the settled points on either side of the 1 dB fall."]
}

# The next level to run, or the empty string when the search is over. points
# holds {level gain} pairs run so far, in order, with an empty gain for a
# failed run.
proc compression::next_level {points} {
    variable levels
    if {[llength $points] == 0} {
        return [lindex $levels 0]
    }
    set reference [lindex $points 0 1]
    if {$reference eq ""} {
        return ""
    }
    set run [lmap pair $points {lindex $pair 0}]

    # Once a gain has fallen 1 dB: one level halfway back to the level before, then stop
    set below ""
    foreach pair $points {
        lassign $pair level gain
        if {$gain eq ""} {
            continue
        }
        if {$gain <= $reference - 1.0} {
            if {$below eq ""} {
                return ""
            }
            set halfway [expr {($below + $level) / 2.0}]
            if {[lsearch -exact -real $run $halfway] >= 0} {
                return ""
            }
            return $halfway
        }
        set below $level
    }

    set index [lsearch -exact -real $levels [lindex $run end]]
    if {$index < 0 || $index + 1 >= [llength $levels]} {
        return ""
    }
    return [lindex $levels [expr {$index + 1}]]
}

# 1 dB point from the settled rows, sorted by level
proc compression::summarise {rows} {
    set levels {}
    set gains {}
    set rows [lsort -real -index 0 $rows]
    foreach row $rows {
        lassign $row level pin rf if gain change settle status
        if {$status eq "ok"} {
            lappend levels $level
            lappend gains $gain
        }
    }
    set first [lindex $rows 0]
    if {[lindex $first end] ne "ok"} {
        return [list "" "" "" "no settled gain at -50 dBm"]
    }
    set reference [lindex $first 4]
    if {[catch {measure::compression_point $levels $gains 1.0} point]} {
        return [list $reference "" "" "1 dB point not found: $point"]
    }
    return [list $reference [sweep::fixed $point 2] [sweep::fixed [expr {$reference - 1.0}]] ok]
}

proc compression::run {} {
    variable template
    variable columns
    variable summary_columns
    set includes [sweep::start]

    set points {}
    set rows {}
    set failed 0
    while {[set level [next_level $points]] ne ""} {
        set level [sweep::fixed $level 1]
        set name comp_[string map {- m . p} $level]
        set title "iwafe compression search, RF at $level dBm"
        set deck [sweep::point_deck $template $title [list prf $level] $includes]
        set failure [sweep::simulate $name $deck sweep_conv.dat]
        if {$failure eq ""} {
            file rename -force sweep_conv.dat $name.dat
            if {[catch {sweep::single_tone $name.dat 15e-9} result]} {
                set failure "measurement: $result"
            }
        }
        if {$failure ne ""} {
            puts "RF $level dBm: run failed, $failure"
            lappend points [list $level ""]
            lappend rows [list $level "" "" "" "" "" "" "run failed"]
            incr failed
            continue
        }

        set gain [dict get $result gain_db]
        lappend points [list $level $gain]
        set reference [lindex $points 0 1]
        set misses {}
        if {![dict get $result settled]} {
            lappend misses "not settled"
        }
        set rf [dict get $result rf_pin_v]
        lappend rows [list $level [sweep::fixed [measure::dbm $rf] 2] [sweep::fixed [expr {$rf * 1e3}] 4] \
            [sweep::fixed [expr {[dict get $result if_v] * 1e3}] 3] [sweep::fixed $gain] \
            [sweep::fixed [expr {$reference - $gain}]] [sweep::fixed [dict get $result settle_db] 4] \
            [sweep::status $misses]]
    }
    set rows [lsort -real -index 0 $rows]
    sweep::write_results $columns $rows $summary_columns [summarise $rows]
    return $failed
}

if {[info script] eq $::argv0} {
    exit [expr {[compression::run] > 0}]
}

# Two-tone intercept of the front end: IM3 against input level, IIP3 from the line fits
source [file join [file dirname [info script]] sweep_common.tcl]

namespace eval two_tone {
    variable template [file join $sweep::root benches sweep_two_tone.sp]
    variable levels {-40 -36 -32 -28 -24}

    # Window of the deck, and the one 20 ns earlier for the settling check
    variable window {60e-9 160e-9}
    variable early_window {40e-9 140e-9}

    # A level is not settled when a tone or product moves by more than this
    # many dB between the two windows
    variable settle_limit_db 0.1

    variable columns {prf_dbm pin_dbm fund_30_dbv fund_40_dbv im3_20_dbv im3_50_dbv slope_20 slope_50 settle_db status}
    variable summary_columns {iip3_dbm iip3_20_dbm iip3_50_dbm iip3_pin_dbm fund_slope im3_slope_20 im3_slope_50 levels status}
    variable notes [list \
        "The tones at 2.40 and 2.41 GHz each have the available power prf_dbm from 50 ohm, and the LO at 2.37 GHz has its nominal drive." \
        "pin_dbm is the 2.40 GHz tone at the rf pin in 50 ohm. The IF columns are peak amplitudes of the differential IF in dBV from 60 to 160 ns." \
        "slope_20 and slope_50 are the IM3 slopes in dB/dB from the neighbouring levels. Outside 3 +/- 0.3 a level is a miss and is left out of the fits." \
        "settle_db is the largest change of the four IF tones when the window starts 20 ns earlier, and a level is not settled above $settle_limit_db dB."]
}

# IF tones and pin levels of one run, over one window
proc two_tone::tones {path t0 t1} {
    set table [measure::read_table $path]
    set times [dict get $table time]
    set differential [lmap p [dict get $table v(ifp)] n [dict get $table v(ifn)] {expr {$p - $n}}]
    set result [dict create]
    foreach {name freq} {fund_30 30e6 fund_40 40e6 im3_20 20e6 im3_50 50e6} {
        dict set result $name [measure::db [measure::tone $times $differential $freq $t0 $t1]]
    }
    dict set result pin [measure::dbm [measure::tone $times [dict get $table v(rf)] 2.40e9 $t0 $t1]]
    return $result
}

proc two_tone::settle_db {late early} {
    set change 0.0
    foreach name {fund_30 fund_40 im3_20 im3_50} {
        set change [expr {max($change, abs([dict get $late $name] - [dict get $early $name]))}]
    }
    return $change
}

# Rows are {prf pin fund_30 fund_40 im3_20 im3_50 settle misses}, the numbers
# empty for a failed run. Slopes are taken over the levels that ran, and the
# misses become the status.
proc two_tone::rows {points} {
    set measured [lsearch -all -inline -not -exact -index 1 $points ""]
    set slopes_20 {}
    set slopes_50 {}
    if {[llength $measured] >= 2} {
        set x [lmap point $measured {lindex $point 0}]
        set slopes_20 [measure::local_slopes $x [lmap point $measured {lindex $point 4}]]
        set slopes_50 [measure::local_slopes $x [lmap point $measured {lindex $point 5}]]
    }
    set rows {}
    set index 0
    foreach point $points {
        lassign $point prf pin fund_30 fund_40 im3_20 im3_50 settle misses
        if {$pin eq ""} {
            lappend rows [list $prf "" "" "" "" "" "" "" "" [sweep::status $misses]]
            continue
        }
        set slope_20 ""
        set slope_50 ""
        if {[llength $slopes_20] > 0} {
            set slope_20 [lindex $slopes_20 $index]
            set slope_50 [lindex $slopes_50 $index]
            if {![measure::slope_within $slope_20 3.0 0.3] || ![measure::slope_within $slope_50 3.0 0.3]} {
                lappend misses "slope outside 3 +/- 0.3"
            }
            set slope_20 [sweep::fixed $slope_20 2]
            set slope_50 [sweep::fixed $slope_50 2]
        } else {
            lappend misses "no slope with one level"
        }
        incr index
        lappend rows [list $prf [sweep::fixed $pin 2] [sweep::fixed $fund_30] [sweep::fixed $fund_40] \
            [sweep::fixed $im3_20] [sweep::fixed $im3_50] $slope_20 $slope_50 [sweep::fixed $settle 3] \
            [sweep::status $misses]]
    }
    return $rows
}

# IIP3 from the fits over the levels without a miss, at least three of them.
# Each side (IM3 at 20 MHz against the 30 MHz tone, 50 MHz against 40 MHz)
# gives its own, and the figure is the lower. The same side is also fitted
# against the tone's level at the pin.
proc two_tone::summarise {rows} {
    set good [lsearch -all -inline -exact -index end $rows ok]
    set count [llength $good]
    if {$count < 3} {
        return [list "" "" "" "" "" "" "" $count "$count levels on the slope-3 part, 3 needed"]
    }
    set levels [lmap row $good {lindex $row 0}]
    set pins [lmap row $good {lindex $row 1}]
    foreach side {20 50} fund {2 3} im3 {4 5} {
        set fund_values [lmap row $good {lindex $row $fund}]
        set im3_values [lmap row $good {lindex $row $im3}]
        set fit($side) [measure::intercept $levels $fund_values $im3_values]
        set pin_fit($side) [measure::intercept $pins $fund_values $im3_values]
    }
    set lower [expr {[dict get $fit(20) iip3] <= [dict get $fit(50) iip3] ? 20 : 50}]
    return [list [sweep::fixed [dict get $fit($lower) iip3] 2] \
        [sweep::fixed [dict get $fit(20) iip3] 2] [sweep::fixed [dict get $fit(50) iip3] 2] \
        [sweep::fixed [dict get $pin_fit($lower) iip3] 2] [sweep::fixed [dict get $fit($lower) slope_fund]] \
        [sweep::fixed [dict get $fit(20) slope_im3]] [sweep::fixed [dict get $fit(50) slope_im3]] $count ok]
}

proc two_tone::run {} {
    variable template
    variable levels
    variable window
    variable early_window
    variable settle_limit_db
    variable columns
    variable summary_columns
    set includes [sweep::start]

    set points {}
    set failed 0
    foreach level $levels {
        set name two_tone_[string map {- m} $level]
        set title "iwafe two tones at 2.40 and 2.41 GHz, $level dBm each"
        set deck [sweep::point_deck $template $title [list prf $level] $includes]
        set failure [sweep::simulate $name $deck sweep_two_tone.dat]
        if {$failure eq ""} {
            file rename -force sweep_two_tone.dat $name.dat
            if {[catch {
                set late [tones $name.dat {*}$window]
                set early [tones $name.dat {*}$early_window]
            } message]} {
                set failure "measurement: $message"
            }
        }
        if {$failure ne ""} {
            puts "two tones at $level dBm: run failed, $failure"
            lappend points [list $level "" "" "" "" "" "" {{run failed}}]
            incr failed
            continue
        }
        set settle [settle_db $late $early]
        set misses {}
        if {$settle > $settle_limit_db} {
            lappend misses "not settled"
        }
        lappend points [list $level [dict get $late pin] [dict get $late fund_30] [dict get $late fund_40] \
            [dict get $late im3_20] [dict get $late im3_50] $settle $misses]
    }
    set rows [rows $points]
    sweep::write_results $columns $rows $summary_columns [summarise $rows] end-2
    return $failed
}

if {[info script] eq $::argv0} {
    exit [expr {[two_tone::run] > 0}]
}

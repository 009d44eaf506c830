package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sweep_collect.tcl]

proc temporary_file {text} {
    set channel [file tempfile path iwafe_sweep]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Single-tone waveform over two IF periods from 15 ns, the IF growing by
# growth (a ratio) from the first period to the second
proc two_period_file {if_amplitude growth} {
    set pi [expr {acos(-1.0)}]
    set channel [file tempfile path iwafe_sweep]
    puts $channel " time v(rf) v(ifp) v(ifn)"
    set step 4.1e-12
    set period [expr {1 / 30e6}]
    for {set n 0} {$n < 16400} {incr n} {
        set t [expr {14.9e-9 + $n * $step}]
        set scale [expr {$t < 15e-9 + $period ? 1.0 : $growth}]
        set rf [expr {1e-3 * sin(2 * $pi * 2.40e9 * $t)}]
        set half [expr {0.5 * $scale * $if_amplitude * sin(2 * $pi * 30e6 * $t + 0.4)}]
        puts $channel [format "%.10e %.10e %.10e %.10e" $t $rf [expr {0.5 + $half}] [expr {0.5 - $half}]]
    }
    close $channel
    return $path
}

# Crossing and compression point

test crossing-1.1 {a falling curve crosses halfway between points} -body {
    measure::crossing {-30 -20 -10} {18.0 17.6 16.6} 17.1
} -result -15.0

test crossing-1.2 {a rising curve, as gain against LO power} -body {
    measure::crossing {-10 -8 -6} {10.0 14.0 16.0} 15.0
} -result -7.0

test crossing-1.3 {the first crossing in list order is taken} -body {
    measure::crossing {0 1 2 3} {0.0 2.0 0.0 2.0} 1.0
} -result 0.5

test crossing-1.4 {a point on the level is returned as it is} -body {
    measure::crossing {0 1 2} {3.0 2.0 1.0} 2.0
} -result 1.0

test crossing-2.1 {a curve that never reaches the level fails} -body {
    measure::crossing {0 1 2} {3.0 2.5 2.2} 2.0
} -returnCodes error -match glob -result {*never reaches*}

test crossing-2.2 {a garbled value fails} -body {
    measure::crossing {0 1 2} {3.0 x 1.0} 2.0
} -returnCodes error -match glob -result {*not a finite number*}

test compression-1.1 {the 1 dB point between the levels on either side} -body {
    format %.2f [measure::compression_point {-50 -30 -20 -10} {18.0 17.8 17.2 16.2}]
} -result -18.00

test compression-1.2 {a 2 dB drop lies higher than a 1 dB drop} -body {
    format %.2f [measure::compression_point {-50 -30 -20 -10} {18.0 17.8 17.2 15.2} 2.0]
} -result -14.00

test compression-2.1 {a gain that falls less than 1 dB fails} -body {
    measure::compression_point {-50 -30 -20} {18.0 17.8 17.5}
} -returnCodes error -match glob -result {*less than 1.0 dB up to -20.0 dBm}

test compression-2.2 {levels out of order fail} -body {
    measure::compression_point {-50 -20 -30} {18.0 17.0 16.0}
} -returnCodes error -match glob -result {*do not increase*}

# Slopes

test slopes-1.1 {a line of slope 3 reads 3 at every level} -body {
    lmap slope [measure::local_slopes {-40 -36 -32 -28} {-90 -78 -66 -54}] {format %.2f $slope}
} -result {3.00 3.00 3.00 3.00}

test slopes-1.2 {neighbours set the slope, one-sided at the ends} -body {
    measure::local_slopes {1 2 3 4} {1 4 9 16}
} -result {3.0 4.0 6.0 7.0}

test slopes-2.1 {two points at the same level fail} -body {
    measure::local_slopes {1 1 2} {1 2 3}
} -returnCodes error -match glob -result {*share*}

test slope_within-1.1 {inside and outside 3 +/- 0.3 on both sides} -body {
    lmap slope {3.0 3.29 3.31 2.71 2.69 1.0} {measure::slope_within $slope 3.0 0.3}
} -result {1 1 0 1 0 0}

# LO power convention

test lo-1.1 {the nominal 0.37 V is +0.25 dBm} -body {
    format %.2f [lo_sweep::power_dbm 0.37]
} -result 0.25

test lo-1.2 {0 dBm is 0.359 V, and 6 dB more doubles it} -body {
    list [format %.4f [lo_sweep::amplitude 0]] \
        [format %.3f [expr {[lo_sweep::amplitude 6.0206] / [lo_sweep::amplitude 0]}]]
} -result {0.3595 2.000}

test lo-1.3 {power and amplitude are inverse} -body {
    format %.6f [lo_sweep::power_dbm [lo_sweep::amplitude -7.5]]
} -result -7.500000

test lo-2.1 {a zero amplitude fails} -body {
    lo_sweep::power_dbm 0
} -returnCodes error -match glob -result {*above zero*}

# Rows: lo_dbm alo_v lo_pin_v rf_pin_mv if_mv gain_db settle_db status
proc lo_row {dbm alo gain {status ok}} {
    list $dbm $alo 0.9 2.0 16.0 $gain 0.001 $status
}

test lo_summary-1.1 {peak, nominal and the LO range within 1 dB of the peak} -body {
    lo_sweep::summarise [list [lo_row -10 0.11 12.0] [lo_row -8 0.14 16.0] [lo_row -6 0.18 17.5] \
        [lo_row 0.25 0.37 18.4] [lo_row 2 0.45 18.0] [lo_row 4 0.57 16.4]]
} -result {18.4 18.400 0.25 -6.13 2.75 ok}

test lo_summary-1.2 {the range is found from either end, not from the peak} -body {
    lrange [lo_sweep::summarise [list [lo_row -10 0.11 17.0] [lo_row -8 0.14 19.0] [lo_row -6 0.18 17.0] \
        [lo_row -4 0.23 18.6] [lo_row 0.25 0.37 18.5] [lo_row 2 0.45 17.0]]] 3 4
} -result {-9.00 0.83}

test lo_summary-1.3 {a failed point is left out, and the nominal missing is a miss} -body {
    lo_sweep::summarise [list [lo_row -10 0.11 12.0] [lo_row -8 0.14 "" {run failed}] \
        [lo_row -6 0.18 16.0] [lo_row 2 0.45 18.0]]
} -result {{} 18.000 2 -2.00 {} {no settled point at the nominal LO; within 1 dB of the peak up to 2 dBm}}

test lo_summary-1.4 {a gain within 1 dB at the lowest LO is a miss} -body {
    lindex [lo_sweep::summarise [list [lo_row -10 0.11 17.5] [lo_row 0.25 0.37 18.0] [lo_row 2 0.45 16.0]]] end
} -result {within 1 dB of the peak down to -10 dBm}

# Compression search

test search-1.1 {climbs the list, then one level halfway back, then stops} -body {
    set points {}
    set gains {-50 18.4 -40 18.35 -34 18.2 -30 18.0 -28 17.8 -26 17.3 -27 17.5}
    set order {}
    while {[set level [compression::next_level $points]] ne ""} {
        lappend order $level
        lappend points [list $level [dict get $gains [expr {int($level)}]]]
    }
    set order
} -result {-50 -40 -34 -30 -28 -26 -27.0}

test search-1.2 {a failed level is passed over} -body {
    compression::next_level {{-50 18.4} {-40 {}}}
} -result -34

test search-1.3 {no gain at -50 dBm stops the search} -body {
    compression::next_level {{-50 {}}}
} -result {}

test search-1.4 {the search ends with the list} -body {
    set points [lmap level $compression::levels {list $level 18.0}]
    compression::next_level $points
} -result {}

# Rows: prf pin rf if gain change settle status
test compression_summary-1.1 {failed and unsettled points are kept out of the interpolation} -body {
    compression::summarise [list \
        {-50.0 -50.1 2.0 16.6 18.400 0.000 0.001 ok} \
        {-30.0 -30.1 20.0 160.0 18.000 0.400 0.001 ok} \
        {-25.0 {} {} {} {} {} {} {run failed}} \
        {-22.0 -22.1 50.0 400.0 16.000 2.400 0.200 {not settled}} \
        {-20.0 -20.1 63.0 480.0 17.000 1.400 0.001 ok}]
} -result {18.400 -24.00 17.400 ok}

test compression_summary-1.2 {no settled -50 dBm point, no 1 dB point} -body {
    lindex [compression::summarise [list {-50.0 {} {} {} {} {} {} {run failed}} \
        {-30.0 -30.1 20.0 160.0 18.000 0.400 0.001 ok}]] end
} -result {no settled gain at -50 dBm}

# Two tones

# Levels {prf pin fund_30 fund_40 im3_20 im3_50 settle misses} with IIP3 at
# -11.5 dBm on the 20 MHz side and -11 dBm on the 50 MHz side
proc two_tone_points {{bend -24}} {
    set points {}
    foreach level {-40 -36 -32 -28 -24} {
        set fund [expr {$level + 8.0}]
        set im3_20 [expr {3.0 * $level + 2.0 * 11.5 + 8.0}]
        set im3_50 [expr {3.0 * $level + 2.0 * 11.0 + 8.0}]
        if {$level == $bend} {
            set im3_20 [expr {$im3_20 - 4.0}]
        }
        lappend points [list $level [expr {$level - 0.2}] $fund $fund $im3_20 $im3_50 0.01 {}]
    }
    return $points
}

test two_tone-1.1 {slope 3 levels are ok, a bent one and its neighbour are misses} -body {
    lmap row [two_tone::rows [two_tone_points]] {list [lindex $row 6] [lindex $row end]}
} -result {{3.00 ok} {3.00 ok} {3.00 ok} {2.50 {slope outside 3 +/- 0.3}} {2.00 {slope outside 3 +/- 0.3}}}

test two_tone-1.2 {IIP3 from the fits over the good levels, the lower side first} -body {
    two_tone::summarise [two_tone::rows [two_tone_points]]
} -result {-11.50 -11.50 -11.00 -11.70 1.000 3.000 3.000 3 ok}

test two_tone-1.3 {a failed level stays in as failed, without numbers} -body {
    set points [two_tone_points none]
    lset points 2 [list -32 "" "" "" "" "" "" {{run failed}}]
    lindex [two_tone::rows $points] 2
} -result {-32 {} {} {} {} {} {} {} {} {run failed}}

test two_tone-1.4 {fewer than three good levels give no IIP3} -body {
    set points [lrange [two_tone_points] 2 end]
    two_tone::summarise [two_tone::rows $points]
} -result {{} {} {} {} {} {} {} 1 {1 levels on the slope-3 part, 3 needed}}

test two_tone-1.5 {an IM3 of slope 2 is a miss at every level} -body {
    set points {}
    foreach level {-40 -36 -32} {
        lappend points [list $level $level -30.0 -30.0 [expr {2.0 * $level}] [expr {2.0 * $level}] 0.0 {}]
    }
    lsort -unique [lmap row [two_tone::rows $points] {lindex $row end}]
} -result {{slope outside 3 +/- 0.3}}

test two_tone-1.6 {the settling check takes the largest change of any tone} -body {
    format %.3f [two_tone::settle_db {fund_30 -28.0 fund_40 -28.1 im3_20 -77.0 im3_50 -76.2} \
        {fund_30 -28.01 fund_40 -28.1 im3_20 -77.3 im3_50 -76.0}]
} -result 0.300

# Single tone over two IF periods

test single_tone-1.1 {a steady IF is settled, with its gain} -setup {
    set path [two_period_file 10e-3 1.0]
} -body {
    set result [sweep::single_tone $path 15e-9]
    list [format %.2f [dict get $result gain_db]] [format %.3f [dict get $result settle_db]] [dict get $result settled]
} -cleanup {
    file delete $path
} -result {20.00 0.000 1}

test single_tone-1.2 {an IF 1% up in the last period is not settled} -setup {
    set path [two_period_file 10e-3 1.01]
} -body {
    set result [sweep::single_tone $path 15e-9]
    list [format %.3f [dict get $result settle_db]] [dict get $result settled]
} -cleanup {
    file delete $path
} -result {0.086 0}

test single_tone-2.1 {a run cut short fails} -setup {
    set path [two_period_file 10e-3 1.0]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 10000] \n]
    close $channel
} -body {
    sweep::single_tone $path 15e-9
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*outside the data*}

# Decks and runs

test deck-1.1 {parameters open the control block, project includes become absolute} -setup {
    set path [temporary_file "* bench\n.include netlist/iwafe.spice\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"]
} -body {
    set deck [split [sweep::point_deck $path "point at -30 dBm" {prf -30 alo 0.2} {/a/header.spice /a/cells.spice}] \n]
    list [lindex $deck 0] [lindex $deck 1] [lindex $deck 3] [lrange $deck 5 9]
} -cleanup {
    file delete $path
} -result [list {* point at -30 dBm} {.include /a/header.spice} ".include [file join $root netlist iwafe.spice]" \
    {.control {alterparam prf = -30.0} {alterparam alo = 0.2} reset {tran 1n 10n}}]

test deck-2.1 {a template without a control block fails} -setup {
    set path [temporary_file "* bench\nr1 a 0 1k\n.end\n"]
} -body {
    sweep::point_deck $path title {prf -30}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*0 control blocks*}

test deck-2.2 {a garbled parameter value fails} -setup {
    set path [temporary_file "* bench\n.control\n.endc\n.end\n"]
} -body {
    sweep::point_deck $path title {prf -3O}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a finite number*}

test simulate-1.1 {a good run writes its table} -setup {
    set folder [file join [temporaryDirectory] sweep_simulate_good]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    set failure [sweep::simulate good "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_vecnames\ndc v1 0 1 0.5\nwrdata good.dat v(b)\n.endc\n.end\n" good.dat]
    list $failure [lindex [measure::read_columns good.dat] 3 end]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{} 0.5}

test simulate-1.2 {an error in the log marks the point failed} -setup {
    set folder [file join [temporaryDirectory] sweep_simulate_bad]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    sweep::simulate bad "* no such vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata bad.dat v(nowhere)\n.endc\n.end\n" bad.dat
} -cleanup {
    cd $here
    file delete -force $folder
} -match glob -result {ngspice: *rror*}

# Tables

test table-1.1 {written and read back, comments skipped} -setup {
    set path [file join [temporaryDirectory] sweep_table.csv]
} -body {
    sweep::write_table $path {level gain status} {{-50 18.4 ok} {-40 {} {run failed}}} {{Generated.}}
    sweep::read_table $path
} -cleanup {
    file delete $path
} -result {{level gain status} {{-50 18.4 ok} {-40 {} {run failed}}}}

test table-2.1 {a field with a comma is refused} -body {
    sweep::write_table [file join [temporaryDirectory] sweep_table.csv] {a b} {{1 2,3}}
} -returnCodes error -match glob -result {*comma*}

test table-2.2 {a short row is refused on reading} -setup {
    set path [temporary_file "a,b,c\n1,2\n"]
} -body {
    sweep::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*2 fields*}

test collect-1.1 {a corner that left no table is one failed row} -body {
    collect::corner_rows [file join [temporaryDirectory] no_such_points.csv] {level gain status} slow
} -output {*} -match glob -result {{slow {} {} {run failed}}}

test corner-1.1 {the corner as its header sets it up} -setup {
    set path [temporary_file [join {
        "* slow"
        ".lib /kit/cornerMOSlv.lib mos_ss"
        ".lib /kit/cornerRES.lib res_bcs"
        ".lib /kit/cornerCAP.lib cap_wcs"
        ".temp 85"
        ".param vdd=1.08"
    } \n]\n]
} -body {
    sweep::corner_text slow $path
} -cleanup {
    file delete $path
} -result {slow (ss, 1.08 V, 85 C, res bcs, cap wcs)}

test corner-2.1 {a header without a temperature fails} -setup {
    set path [temporary_file "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"]
} -body {
    sweep::corner_text tt $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*temp*}

# Band

test band-1.1 {noise figure of a source-noise-sized inoise is 3 dB} -body {
    format %.2f [band::noise_figure_db [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]]
} -result 3.01

test band-2.1 {a table on another frequency grid fails} -setup {
    set path [temporary_file " frequency s11_db\n 2.3e9 -20\n 2.4e9 -25\n"]
} -body {
    band::column $path s11_db
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*2 frequencies, not 31*}

test results-1.1 {a run's points and summary are written and its figures printed} -setup {
    set saved [pwd]
    set folder [file join [tcltest::temporaryDirectory] sweep_results]
    file mkdir $folder
    cd $folder
} -body {
    sweep::write_results {prf_dbm gain_db status} {{-50 18.37 ok} {-40 18.36 ok}} \
        {p1db_dbm gain_db status} {-19.97 {} ok}
    list [lindex [sweep::read_table points.csv] 1] [lindex [sweep::read_table summary.csv] 1]
} -cleanup {
    cd $saved
    file delete -force $folder
} -result {{{-50 18.37 ok} {-40 18.36 ok}} {{-19.97 {} ok}}} -output "p1db_dbm = -19.97\nsummary: ok\n"

test results-1.2 {the last figure can be set further from the end} -setup {
    set saved [pwd]
    set folder [file join [tcltest::temporaryDirectory] sweep_results]
    file mkdir $folder
    cd $folder
} -body {
    sweep::write_results {level status} {{-40 ok}} {iip3_dbm levels status} {-11.71 3 ok} end-2
} -cleanup {
    cd $saved
    file delete -force $folder
} -output "iip3_dbm = -11.71\nsummary: ok\n"

cleanupTests

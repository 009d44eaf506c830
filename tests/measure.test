package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

# Synthetic waveforms

proc sines {times offset components} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        set v $offset
        foreach {amplitude freq} $components {
            set v [expr {$v + $amplitude * sin(2.0 * $pi * $freq * $t + 0.3)}]
        }
        lappend values $v
    }
    return $values
}

proc uniform_times {t_end step} {
    set times {}
    set count [expr {round($t_end / $step)}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend times [expr {$n * $step}]
    }
    return $times
}

# Steps of 1 to 5 ps, around the 4.17 ps step limit of the conversion transient
proc ragged_times {t_end seed} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $t_end} {
        set t [expr {min($t + 1e-12 + 4e-12 * rand(), $t_end)}]
        lappend times $t
    }
    return $times
}

proc write_wrdata {times columns} {
    set channel [file tempfile path iwafe_wave]
    puts $channel " time            [join [dict keys $columns] {  }]"
    set index 0
    foreach t $times {
        set row [format "% .8e" $t]
        foreach name [dict keys $columns] {
            append row [format "  % .8e" [lindex [dict get $columns $name] $index]]
        }
        puts $channel $row
        incr index
    }
    close $channel
    return $path
}

set if_freq 30e6
set rf_freq 2.40e9
set window [expr {2.0 / $if_freq}]
set t0 10e-9
set t1 [expr {$t0 + $window}]

# Two IF periods, a 2.40 GHz tone and an offset, on an uneven grid
set ragged [ragged_times 80e-9 11]
set wave_file [write_wrdata $ragged \
    [dict create v(ifp)-v(ifn) [sines $ragged 0.35 [list 7.5e-3 $if_freq 20e-3 $rf_freq]]]]

# Tone amplitude

test tone-1.1 {IF tone beside an RF tone and an offset, through a wrdata file} -body {
    set table [measure::read_table $wave_file]
    set amplitude [measure::tone [dict get $table time] [dict get $table v(ifp)-v(ifn)] \
        $if_freq $t0 $t1]
    expr {abs($amplitude / 7.5e-3 - 1.0) < 1e-3}
} -result 1

test tone-1.2 {RF tone in the same window} -body {
    set table [measure::read_table $wave_file]
    set amplitude [measure::tone [dict get $table time] [dict get $table v(ifp)-v(ifn)] \
        $rf_freq $t0 $t1]
    expr {abs($amplitude / 20e-3 - 1.0) < 1e-3}
} -result 1

set grid [uniform_times 80e-9 10e-12]

test tone-1.3 {a sine of amplitude A reads as A} -body {
    set amplitude [measure::tone $grid [sines $grid 0.0 [list 5e-3 $if_freq]] $if_freq $t0 $t1]
    expr {abs($amplitude / 5e-3 - 1.0) < 0.01}
} -result 1

test tone-1.4 {a sine of amplitude 2A does not read as A} -body {
    set amplitude [measure::tone $grid [sines $grid 0.0 [list 10e-3 $if_freq]] $if_freq $t0 $t1]
    list [expr {abs($amplitude / 5e-3 - 1.0) < 0.01}] [expr {abs($amplitude / 10e-3 - 1.0) < 0.01}]
} -result {0 1}

test tone-1.5 {an absent tone reads near zero} -body {
    set amplitude [measure::tone $grid [sines $grid 0.2 [list 5e-3 $if_freq]] 60e6 $t0 $t1]
    expr {$amplitude < 1e-6}
} -result 1

test tone-2.1 {a window of 2.5 periods is refused} -body {
    measure::tone $grid [sines $grid 0.0 [list 5e-3 $if_freq]] $if_freq $t0 \
        [expr {$t0 + 2.5 / $if_freq}]
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.2 {a window 1e-4 off a whole period count is refused} -body {
    measure::tone $grid [sines $grid 0.0 [list 5e-3 $if_freq]] $if_freq $t0 \
        [expr {$t0 + $window * (1.0 + 1e-4)}]
} -returnCodes error -match glob -result {*not a whole number*}

test tone-2.3 {a window beyond the data is refused} -body {
    measure::tone $grid [sines $grid 0.0 [list 5e-3 $if_freq]] $if_freq 70e-9 \
        [expr {70e-9 + $window}]
} -returnCodes error -match glob -result {*outside the data*}

test tone-2.4 {fewer than 8 samples a period are refused} -body {
    measure::tone $grid [sines $grid 0.0 [list 5e-3 $if_freq]] $rf_freq $t0 $t1 1024
} -returnCodes error -match glob -result {*fewer than 8*}

# Phase of a tone

proc cosine {times amplitude freq degrees} {
    set pi [expr {acos(-1.0)}]
    lmap t $times {expr {$amplitude * cos(2.0 * $pi * $freq * $t + $degrees * $pi / 180.0)}}
}

test phasor-1.1 {a cosine 30 degrees ahead reads 30 degrees at a window that starts at zero} -body {
    lassign [measure::phasor $grid [cosine $grid 4e-3 $if_freq 30.0] $if_freq 0.0 $window] amplitude degrees
    list [expr {abs($amplitude / 4e-3 - 1.0) < 0.01}] [expr {abs($degrees - 30.0) < 0.2}]
} -result {1 1}

test phasor-1.2 {a sine lags its cosine by 90 degrees} -body {
    set shifted [lmap t $grid {expr {sin(2.0 * acos(-1.0) * $if_freq * $t)}}]
    lassign [measure::phasor $grid $shifted $if_freq 0.0 $window] amplitude degrees
    expr {abs($degrees + 90.0) < 0.2}
} -result 1

test phasor-1.3 {the phase follows the window's start} -body {
    lassign [measure::phasor $grid [cosine $grid 4e-3 $if_freq 0.0] $if_freq $t0 $t1] amplitude degrees
    expr {abs($degrees - [measure::wrap_degrees [expr {360.0 * $if_freq * $t0}]]) < 0.2}
} -result 1

test phasor-1.4 {a 2.37 GHz LO on a ragged grid, 120 degrees behind} -body {
    set lo [cosine $ragged 0.5 2.37e9 -120.0]
    lassign [measure::phasor $ragged $lo 2.37e9 0.0 [expr {100 / 2.37e9}]] amplitude degrees
    list [expr {abs($amplitude / 0.5 - 1.0) < 0.01}] [expr {abs($degrees + 120.0) < 0.5}]
} -result {1 1}

test wrap-1.1 {angles fold into (-180, 180]} -body {
    lmap a {0 180 -180 190 -190 540 -721.5} {measure::wrap_degrees $a}
} -result {0.0 180.0 180.0 -170.0 170.0 180.0 -1.5}

test wrap-1.2 {a garbled angle is refused} -body {
    measure::wrap_degrees 12deg
} -returnCodes error -match glob -result {*angle*}

test quadrature-1.1 {Q 90 degrees behind I is no error} -body {
    measure::quadrature_error 10.0 -80.0
} -result 0.0

test quadrature-1.2 {Q 92 degrees behind and 88 behind err in opposite senses} -body {
    list [measure::quadrature_error 10.0 -82.0] [measure::quadrature_error 10.0 -78.0]
} -result {2.0 -2.0}

test quadrature-1.3 {Q ahead of I by 90 degrees is 180 degrees out} -body {
    measure::quadrature_error 10.0 100.0
} -result 180.0

test quadrature-1.4 {the order of the phases matters} -body {
    list [measure::quadrature_error -80.0 10.0] [measure::quadrature_error 10.0 -80.0]
} -result {180.0 0.0}

test image-1.1 {2 degrees and 0.3 dB give about 32 dB} -body {
    set ratio [expr {pow(10.0, 0.3 / 20.0)}]
    format %.1f [measure::image_rejection $ratio 2.0]
} -result 32.2

test image-1.2 {a gain error of a factor 2 rejects under 10 dB} -body {
    expr {[measure::image_rejection 2.0 0.0] < 10.0}
} -result 1

test image-1.3 {the ratio and its inverse reject alike} -body {
    expr {abs([measure::image_rejection 1.1 1.0] - [measure::image_rejection [expr {1 / 1.1}] 1.0]) < 1e-9}
} -result 1

test image-1.4 {perfect quadrature is refused} -body {
    measure::image_rejection 1.0 0.0
} -returnCodes error -match glob -result {*no finite image rejection*}

# Resampling

test resample-1.1 {a ramp lands on its own values, the window end excluded} -body {
    set samples [measure::resample {0 1 3 4} {0 10 30 40} 0.5 1 3]
    list [llength $samples] $samples
} -result {4 {10.0 15.0 20.0 25.0}}

test resample-1.2 {times that step back are refused} -body {
    measure::resample {0 2 1 3} {0 1 2 3} 0.5 0 3
} -returnCodes error -match glob -result {*do not increase*}

test resample-1.3 {a window that starts before the data is refused} -body {
    measure::resample {0 1 2 3} {0 1 2 3} 0.5 -1 2
} -returnCodes error -match glob -result {*outside the data*}

# Decibels and power

test db-1.1 {a ratio below 1 is negative, above 1 positive} -body {
    list [format %.4f [measure::db 0.5]] [format %.4f [measure::db 2]]
} -result {-6.0206 6.0206}

test db-1.2 {a zero ratio is refused} -body {
    measure::db 0
} -returnCodes error -match glob -result {*above zero*}

test dbm-1.1 {1 mV peak in 50 ohm is -50 dBm} -body {
    format %.4f [measure::dbm 1e-3]
} -result -50.0000

test dbm-1.2 {-33 dBm and back} -body {
    set amplitude [measure::amplitude_from_dbm -33]
    list [format %.4e $amplitude] [format %.4f [measure::dbm $amplitude]]
} -result {7.0795e-03 -33.0000}

test dbm-1.3 {the resistance is honoured} -body {
    format %.4f [measure::dbm 1e-3 100]
} -result -53.0103

# Intercept and compression

test iip3-1.1 {one level} -body {
    measure::iip3 -50 -30 -110
} -result -10.0

test iip3-1.2 {fundamental and IM3 swapped give a lower figure} -body {
    expr {[measure::iip3 -50 -110 -30] < [measure::iip3 -50 -30 -110]}
} -result 1

test intercept-1.1 {slopes 1 and 3 over three levels} -body {
    set levels {-40 -30 -20}
    set fund {}
    set im3 {}
    foreach level $levels {
        lappend fund [expr {$level + 10}]
        lappend im3 [expr {3 * $level + 40}]
    }
    set fit [measure::intercept $levels $fund $im3]
    lmap key {slope_fund slope_im3 iip3} {format %.6f [dict get $fit $key]}
} -result {1.000000 3.000000 -15.000000}

test intercept-1.2 {an IM3 of slope 2 is told apart} -body {
    set fit [measure::intercept {-40 -30 -20} {-30 -20 -10} {-40 -20 0}]
    list [expr {abs([dict get $fit slope_im3] - 3.0) > 0.5}] \
        [format %.6f [dict get $fit iip3]]
} -result {1 -30.000000}

test intercept-1.3 {two levels are enough} -body {
    format %.6f [dict get [measure::intercept {-40 -30} {-30 -20} {-80 -50}] iip3]
} -result -15.000000

test intercept-2.1 {one level is refused} -body {
    measure::intercept {-40} {-30} {-80}
} -returnCodes error -match glob -result {*at least 2*}

test intercept-2.2 {lists of unequal length are refused} -body {
    measure::intercept {-40 -30 -20} {-30 -20} {-80 -50 -20}
} -returnCodes error -match glob -result {*differ in length*}

test intercept-2.3 {parallel lines are refused} -body {
    measure::intercept {-40 -30} {-30 -20} {-80 -70}
} -returnCodes error -match glob -result {*parallel*}

test gain_change-1.1 {either order gives the same positive step} -body {
    list [format %.3f [measure::gain_change 18.6 17.9]] [format %.3f [measure::gain_change 17.9 18.6]]
} -result {0.700 0.700}

# Worst case

test worst-1.1 {largest for a max limit, forwards and reversed} -body {
    list [measure::worst {3 -1 7 2} max] [measure::worst {2 7 -1 3} max] \
        [measure::worst {7 1} max] [measure::worst {1 7} max]
} -result {7.0 7.0 7.0 7.0}

test worst-1.2 {smallest for a min limit, forwards and reversed} -body {
    list [measure::worst {3 -1 7 2} min] [measure::worst {2 7 -1 3} min] \
        [measure::worst {-1 1} min] [measure::worst {1 -1} min]
} -result {-1.0 -1.0 -1.0 -1.0}

test worst-2.1 {an empty list is refused} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {*empty*}

test worst-2.2 {a word in the list is refused} -body {
    measure::worst {1 abc 3} min
} -returnCodes error -match glob -result {*not a finite number*}

test worst-2.3 {an unknown sense is refused} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {*max or min*}

# Noise factor

test noise_factor-1.1 {source noise doubled is 3 dB} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    format %.6f [measure::noise_factor $density 50]
} -result 2.000000

test noise_factor-1.2 {the reference temperature is honoured} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    format %.6f [measure::noise_factor $density 50 145]
} -result 3.000000

# Tables

test read_table-1.1 {names with operators, values as doubles} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [dict keys $table] [dict get $table inoise_spectrum]
} -result {{time v(ifp)-v(ifn) inoise_spectrum} {2.5e-9 -2.5e-9 7.5e-10}}

test read_table-2.1 {a missing file is refused} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no such table*}

test read_table-2.2 {an empty file is refused} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*empty*}

test read_table-2.3 {a row one field short is refused} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*:3: 2 fields, header has 3}

test read_table-2.4 {a garbled number is refused} -body {
    measure::read_table [file join $cases table_garbled_number.txt]
} -returnCodes error -match glob -result {*:3: not a finite number: "1.2.3"}

test read_table-2.5 {nan is refused} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*:2: not a finite number: "nan"}

test read_table-2.6 {a single data row is refused} -body {
    measure::read_table [file join $cases table_one_row.txt]
} -returnCodes error -match glob -result {*at least 2*}

# Reporting

test report-1.1 {one line, six digits} -body {
    measure::report conversion_gain_db 18.6612345
} -output "conversion_gain_db = 18.6612\n"

test report-2.1 {a non-finite value is refused} -body {
    measure::report conversion_gain_db nan
} -returnCodes error -match glob -result {*not a finite number*}

test report-2.2 {an overflowing value is refused} -body {
    measure::report conversion_gain_db 1e999
} -returnCodes error -match glob -result {*out of range*}

file delete $wave_file
cleanupTests

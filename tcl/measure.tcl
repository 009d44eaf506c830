# Measurements on ngspice wrdata output, for bench post scripts

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # 4096 points give 8 or more samples per 2.40 GHz period in windows up to
    # 213 ns, and keep the LO harmonics of a 100 ns window below the fold.
    variable default_samples 4096
}

# Argument checks

proc measure::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern [string trim $value]]} {
        error "$what is not a finite number: \"$value\""
    }
    set result [expr {double($value)}]
    if {![regexp $number_pattern $result]} {
        error "$what is out of range: \"$value\""
    }
    return $result
}

proc measure::positive {value what} {
    set result [number $value $what]
    if {$result <= 0.0} {
        error "$what must be above zero, got $value"
    }
    return $result
}

proc measure::numbers {values what} {
    if {[catch {llength $values} count] || $count == 0} {
        error "$what is empty or not a list"
    }
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

# Reading wrdata tables

# Header words that do not match starts continue the name before them, for
# vector names that hold spaces (ngspice's noise generators).
proc measure::read_columns {path {starts *}} {
    variable number_pattern
    if {![file isfile $path]} {
        error "no such table: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "empty table: $path"
    }
    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        if {[string match $starts $word] || [llength $names] == 0} {
            if {[regexp $number_pattern $word]} {
                error "$path: header is missing (first line is data), set wr_vecnames"
            }
            lappend names $word
        } else {
            lset names end "[lindex $names end] $word"
        }
    }
    if {[llength $names] < 2} {
        error "$path: header holds fewer than two vectors"
    }

    # Columns
    set width [llength $names]
    for {set column 0} {$column < $width} {incr column} {
        set columns($column) {}
    }
    set rows 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "$path:$line_number: blank line inside the data (more than one block)"
        }
        if {[llength $fields] != $width} {
            error "$path:$line_number: [llength $fields] fields, header has $width"
        }
        set column 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path:$line_number: not a finite number: \"$field\""
            }
            set value [expr {double($field)}]
            if {![regexp $number_pattern $value]} {
                error "$path:$line_number: out of range: \"$field\""
            }
            lappend columns($column) $value
            incr column
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 are needed"
    }

    set result {}
    set column 0
    foreach name $names {
        lappend result $name $columns($column)
        incr column
    }
    return $result
}

# A name twice means complex data or a missing wr_singlescale
proc measure::read_table {path} {
    set table [dict create]
    foreach {name values} [read_columns $path] {
        if {[dict exists $table $name]} {
            error "$path: vector \"$name\" appears twice (complex data or no wr_singlescale)"
        }
        dict set table $name $values
    }
    return $table
}

# Uniform resampling

# Two sample lists of one waveform, checked as numbers and for equal length
proc measure::series {times values} {
    set times [numbers $times times]
    set values [numbers $values values]
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times], [llength $values])"
    }
    return [list $times $values]
}

proc measure::resample {times values step t0 t1} {
    lassign [series $times $values] times values
    set step [positive $step step]
    set t0 [number $t0 t0]
    set t1 [number $t1 t1]
    set count [llength $times]
    if {$count < 2} {
        error "fewer than two points to interpolate"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "times do not increase at index $i"
        }
    }
    if {$t1 <= $t0} {
        error "window end $t1 is not after its start $t0"
    }

    # A small slack lets a window end on the last printed time point.
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {$t0 < [lindex $times 0] - $slack || $t1 > [lindex $times end] + $slack} {
        error "window \[$t0, $t1\] lies outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set points [expr {round(($t1 - $t0) / $step)}]
    if {$points < 1} {
        error "step $step is longer than the window"
    }

    set result {}
    set index 1
    set last [expr {$count - 1}]
    for {set n 0} {$n < $points} {incr n} {
        set t [expr {$t0 + $n * $step}]
        while {$index < $last && [lindex $times $index] < $t} {
            incr index
        }
        set ta [lindex $times [expr {$index - 1}]]
        set tb [lindex $times $index]
        set va [lindex $values [expr {$index - 1}]]
        set vb [lindex $values $index]
        set fraction [expr {($t - $ta) / ($tb - $ta)}]
        if {$fraction < 0.0} {
            set fraction 0.0
        } elseif {$fraction > 1.0} {
            set fraction 1.0
        }
        lappend result [expr {$va + $fraction * ($vb - $va)}]
    }
    return $result
}

# Tone amplitude at one bin

proc measure::tone {times values freq t0 t1 {samples ""}} {
    return [lindex [phasor $times $values $freq $t0 $t1 $samples] 0]
}

# Amplitude and phase of one tone, the phase in degrees against a cosine
# that peaks at the window's start, in (-180, 180]
proc measure::phasor {times values freq t0 t1 {samples ""}} {
    variable default_samples
    set freq [positive $freq frequency]
    set t0 [number $t0 t0]
    set t1 [number $t1 t1]
    if {$t1 <= $t0} {
        error "window end $t1 is not after its start $t0"
    }
    if {$samples eq ""} {
        set samples $default_samples
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be an integer of at least 2, got \"$samples\""
    }

    set window [expr {$t1 - $t0}]
    set periods [expr {$window * $freq}]
    set bin [expr {round($periods)}]
    if {$bin < 1 || abs($periods - $bin) > 1e-6 * $periods} {
        error "window of [format %.6g $window] s holds [format %.9g $periods] periods of $freq Hz, not a whole number"
    }
    if {$samples < 8 * $bin} {
        error "$samples samples give fewer than 8 per period of $freq Hz over the window"
    }

    set data [resample $times $values [expr {$window / $samples}] $t0 $t1]
    set real 0.0
    set imaginary 0.0
    set n 0
    set omega [expr {2.0 * acos(-1.0) * $bin / $samples}]
    foreach x $data {
        set phase [expr {$omega * $n}]
        set real [expr {$real + $x * cos($phase)}]
        set imaginary [expr {$imaginary - $x * sin($phase)}]
        incr n
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $samples}]
    set degrees [wrap_degrees [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]]
    return [list $amplitude $degrees]
}

# An angle in degrees folded into (-180, 180]
proc measure::wrap_degrees {degrees} {
    set degrees [number $degrees angle]
    set folded [expr {fmod($degrees, 360.0)}]
    if {$folded > 180.0} {
        set folded [expr {$folded - 360.0}]
    } elseif {$folded <= -180.0} {
        set folded [expr {$folded + 360.0}]
    }
    return $folded
}

# Quadrature error in degrees: how far the phase of lagging falls short of
# (or past) 90 degrees behind leading, folded into (-180, 180]
proc measure::quadrature_error {leading_degrees lagging_degrees} {
    set leading [number $leading_degrees "leading phase"]
    set lagging [number $lagging_degrees "lagging phase"]
    return [wrap_degrees [expr {$leading - $lagging - 90.0}]]
}

# Image rejection in dB of ideal I/Q combining, from the gain ratio of the
# two paths and their quadrature error in degrees
proc measure::image_rejection {gain_ratio error_degrees} {
    set ratio [positive $gain_ratio "gain ratio"]
    set theta [expr {[number $error_degrees "quadrature error"] * acos(-1.0) / 180.0}]
    set spread [expr {4.0 * $ratio * sin($theta / 2.0) ** 2}]
    set wanted [expr {(1.0 + $ratio) ** 2 - $spread}]
    set image [expr {(1.0 - $ratio) ** 2 + $spread}]
    if {$image <= 0.0} {
        error "perfect quadrature has no finite image rejection"
    }
    return [expr {10.0 * log10($wanted / $image)}]
}

# Decibels and power

proc measure::db {ratio} {
    set ratio [positive $ratio ratio]
    return [expr {20.0 * log10($ratio)}]
}

proc measure::dbm {amplitude {ohms 50.0}} {
    set amplitude [positive $amplitude amplitude]
    set ohms [positive $ohms resistance]
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohms) / 1e-3)}]
}

proc measure::amplitude_from_dbm {dbm {ohms 50.0}} {
    set dbm [number $dbm power]
    set ohms [positive $ohms resistance]
    return [expr {sqrt(2.0 * $ohms * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Intercept and compression

proc measure::iip3 {pin_dbm fund_dbm im3_dbm} {
    set pin_dbm [number $pin_dbm "input level"]
    set fund_dbm [number $fund_dbm "fundamental"]
    set im3_dbm [number $im3_dbm "IM3 product"]
    return [expr {$pin_dbm + ($fund_dbm - $im3_dbm) / 2.0}]
}

proc measure::line_fit {x y} {
    set count [llength $x]
    set mean_x 0.0
    set mean_y 0.0
    foreach xi $x yi $y {
        set mean_x [expr {$mean_x + $xi / $count}]
        set mean_y [expr {$mean_y + $yi / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach xi $x yi $y {
        set sxx [expr {$sxx + ($xi - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($xi - $mean_x) * ($yi - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "input levels are all equal, no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

proc measure::intercept {levels fund im3} {
    set levels [numbers $levels "input levels"]
    set fund [numbers $fund "fundamental levels"]
    set im3 [numbers $im3 "IM3 levels"]
    set count [llength $levels]
    if {$count < 2} {
        error "at least 2 input levels are needed, got $count"
    }
    if {[llength $fund] != $count || [llength $im3] != $count} {
        error "lists differ in length ($count levels, [llength $fund] fundamental, [llength $im3] IM3)"
    }
    lassign [line_fit $levels $fund] slope_fund offset_fund
    lassign [line_fit $levels $im3] slope_im3 offset_im3
    if {abs($slope_im3 - $slope_fund) < 1e-9} {
        error "fundamental and IM3 lines are parallel (slope $slope_fund), no intercept"
    }
    set iip3 [expr {($offset_fund - $offset_im3) / ($slope_im3 - $slope_fund)}]
    return [dict create slope_fund $slope_fund slope_im3 $slope_im3 iip3 $iip3]
}

proc measure::gain_change {gain_low gain_high} {
    set gain_low [number $gain_low "gain at the low level"]
    set gain_high [number $gain_high "gain at the high level"]
    return [expr {abs($gain_high - $gain_low)}]
}

# Friis sums

proc measure::pair {stage what} {
    if {[catch {llength $stage} length] || $length != 2} {
        error "$what stage \"$stage\" is not a pair"
    }
    return $stage
}

proc measure::friis_nf {stages} {
    if {[catch {llength $stages} count] || $count == 0} {
        error "no stages for the noise sum"
    }
    set total 0.0
    set gain 1.0
    set index 0
    foreach stage $stages {
        lassign [pair $stage noise] factor stage_gain
        set factor [number $factor "noise factor of stage [expr {$index + 1}]"]
        set stage_gain [positive $stage_gain "gain of stage [expr {$index + 1}]"]
        if {$factor < 1.0} {
            error "noise factor of stage [expr {$index + 1}] is below 1 ($factor)"
        }
        if {$index == 0} {
            set total $factor
        } else {
            set total [expr {$total + ($factor - 1.0) / $gain}]
        }
        set gain [expr {$gain * $stage_gain}]
        incr index
    }
    return $total
}

proc measure::friis_iip3 {stages} {
    if {[catch {llength $stages} count] || $count == 0} {
        error "no stages for the intercept sum"
    }
    set sum 0.0
    set index 0
    foreach stage $stages {
        incr index
        lassign [pair $stage intercept] a3 gain
        set a3 [positive $a3 "intercept of stage $index"]
        set gain [positive $gain "gain to the input of stage $index"]
        set sum [expr {$sum + ($gain / $a3) ** 2}]
    }
    return [expr {1.0 / sqrt($sum)}]
}

# Worst case and noise factor

proc measure::worst {values sense} {
    set values [numbers $values values]
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "sense must be max or min, got \"$sense\"" }
    }
}

proc measure::noise_factor {inoise_density ohms {t0 290.0}} {
    variable boltzmann
    set inoise_density [number $inoise_density "input noise density"]
    set ohms [positive $ohms "source resistance"]
    set t0 [positive $t0 "reference temperature"]
    if {$inoise_density < 0.0} {
        error "input noise density is negative ($inoise_density)"
    }
    return [expr {1.0 + $inoise_density ** 2 / (4.0 * $boltzmann * $t0 * $ohms)}]
}

# Handing a figure to signoff

proc measure::report {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "figure name \"$name\" is not a plain identifier"
    }
    set value [number $value "figure $name"]
    puts "$name = [format %.6g $value]"
}

# Sweeps

# First x, in list order, where y reaches level, interpolated on the straight line between points
proc measure::crossing {x y level} {
    set x [numbers $x "x values"]
    set y [numbers $y "y values"]
    set level [number $level level]
    set count [llength $x]
    if {$count != [llength $y]} {
        error "x and y differ in length ($count, [llength $y])"
    }
    if {$count < 2} {
        error "at least 2 points are needed, got $count"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set x0 [lindex $x $i]
        set x1 [lindex $x [expr {$i + 1}]]
        set d0 [expr {[lindex $y $i] - $level}]
        set d1 [expr {[lindex $y [expr {$i + 1}]] - $level}]
        if {$d0 == 0.0} {
            return $x0
        }
        if {$d1 == 0.0 || ($d0 < 0.0) != ($d1 < 0.0)} {
            return [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
        }
    }
    error "y never reaches $level between x = [lindex $x 0] and [lindex $x end]"
}

# Every crossing of zero inside [t0, t1], as a list of time, slope and sense
# (1 rising, -1 falling), each interpolated on its own segment
proc measure::zero_crossings {times values t0 t1} {
    lassign [series $times $values] times values
    set t0 [number $t0 t0]
    set t1 [number $t1 t1]
    set count [llength $times]
    if {$t1 <= $t0} {
        error "window end $t1 is not after its start $t0"
    }
    set result {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times [expr {$i + 1}]]
        set va [lindex $values $i]
        set vb [lindex $values [expr {$i + 1}]]
        if {$tb <= $ta} {
            error "times do not increase at index [expr {$i + 1}]"
        }
        if {($va < 0.0) == ($vb < 0.0)} {
            continue
        }
        set t [expr {$ta + ($tb - $ta) * $va / ($va - $vb)}]
        if {$t < $t0 || $t > $t1} {
            continue
        }
        lappend result $t [expr {($vb - $va) / ($tb - $ta)}] [expr {$vb > $va ? 1 : -1}]
    }
    return $result
}

# Mean magnitude of the slope at the crossings of zero in a window
proc measure::crossing_slope {times values t0 t1} {
    set slopes {}
    foreach {t slope sense} [zero_crossings $times $values $t0 $t1] {
        lappend slopes [expr {abs($slope)}]
    }
    if {[llength $slopes] < 2} {
        error "fewer than two crossings of zero in the window"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# Duty error in percent of a differential clock: its mean high time over its
# mean period, less one half, from the whole periods that the window holds
proc measure::duty_error {times values t0 t1} {
    set rising {}
    set falling {}
    foreach {t slope sense} [zero_crossings $times $values $t0 $t1] {
        if {$sense > 0} {
            lappend rising $t
        } elseif {[llength $rising] > 0} {
            lappend falling $t
        }
    }
    set periods [expr {min([llength $rising] - 1, [llength $falling])}]
    if {$periods < 1} {
        error "no whole period of the clock in the window"
    }
    set high 0.0
    for {set k 0} {$k < $periods} {incr k} {
        set high [expr {$high + [lindex $falling $k] - [lindex $rising $k]}]
    }
    set period [expr {([lindex $rising $periods] - [lindex $rising 0]) / $periods}]
    return [expr {100.0 * ($high / $periods / $period - 0.5)}]
}

# Input level where the gain has fallen by drop dB from its value at the first (lowest) level
proc measure::compression_point {levels gains {drop 1.0}} {
    set levels [numbers $levels "input levels"]
    set gains [numbers $gains gains]
    set drop [positive $drop drop]
    set count [llength $levels]
    if {$count < 2} {
        error "at least 2 levels are needed, got $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $levels $i] <= [lindex $levels [expr {$i - 1}]]} {
            error "input levels do not increase at index $i"
        }
    }
    set target [expr {[lindex $gains 0] - $drop}]
    if {[catch {crossing $levels $gains $target} point]} {
        error "gain falls by less than $drop dB up to [lindex $levels end] dBm"
    }
    return $point
}

# Slope at each point, from its two neighbours (one-sided at the ends)
proc measure::local_slopes {x y} {
    set x [numbers $x "x values"]
    set y [numbers $y "y values"]
    set count [llength $x]
    if {$count != [llength $y]} {
        error "x and y differ in length ($count, [llength $y])"
    }
    if {$count < 2} {
        error "at least 2 points are needed, got $count"
    }
    set last [expr {$count - 1}]
    set slopes {}
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {max($i - 1, 0)}]
        set b [expr {min($i + 1, $last)}]
        set run [expr {[lindex $x $b] - [lindex $x $a]}]
        if {$run == 0.0} {
            error "two points share x = [lindex $x $a]"
        }
        lappend slopes [expr {([lindex $y $b] - [lindex $y $a]) / $run}]
    }
    return $slopes
}

proc measure::slope_within {slope target tolerance} {
    set slope [number $slope slope]
    set target [number $target "target slope"]
    set tolerance [positive $tolerance tolerance]
    return [expr {abs($slope - $target) <= $tolerance}]
}

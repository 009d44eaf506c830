# Draws the sweep results in doc/data into small PNGs in doc/ through gnuplot
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sweep_common.tcl]

namespace eval plots {
    variable data [file join $::root doc data]
    variable output [file join $::root doc]
    variable colours {tt #1f5fa8 slow #c0392b cold #16a085 fast #8e44ad}
    variable terminal {set terminal pngcairo size 640,420 font "sans,10"}
}

# A table as a list of dicts, one a row
proc plots::table {name} {
    variable data
    set path [file join $data $name]
    if {![file isfile $path]} {
        error "$path is missing: run its make target first"
    }
    lassign [sweep::read_table $path] columns rows
    return [lmap row $rows {
        set entry [dict create]
        foreach column $columns value $row {
            dict set entry $column $value
        }
        set entry
    }]
}

proc plots::corners {rows} {
    set result {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {$corner ni $result} {
            lappend result $corner
        }
    }
    return $result
}

proc plots::colour {corner} {
    variable colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return #555555
}

# Points of one corner with every field given, as a gnuplot data block: those
# of one status, or with status misses, those that carry numbers but are misses
proc plots::block {name rows corner fields {status ok}} {
    set text "\$$name << EOD\n"
    set count 0
    foreach row $rows {
        if {[dict get $row corner] ne $corner} {
            continue
        }
        set row_status [dict get $row status]
        if {$status eq "misses" ? $row_status eq "ok" : ($status ne "" && $row_status ne $status)} {
            continue
        }
        set values [lmap field $fields {dict get $row $field}]
        if {"" in $values} {
            continue
        }
        append text "[join $values { }]\n"
        incr count
    }
    append text "EOD\n"
    return [list $text $count]
}

proc plots::draw {name script} {
    variable output
    variable terminal
    set path [file join $output $name]
    exec gnuplot << "$terminal\nset output '$path'\n$script\nunset output\n"
    if {![file isfile $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    if {[file size $path] > 100000} {
        error "$path is [file size $path] bytes, over 100 kB"
    }
    puts "doc/$name: [file size $path] bytes"
}

proc plots::series {rows fields style} {
    set blocks ""
    set plots {}
    foreach corner [corners $rows] {
        set tag [string map {- _} $corner]
        lassign [block ${tag}_ok $rows $corner $fields] text count
        append blocks $text
        if {$count > 0} {
            lappend plots "\$${tag}_ok using 1:2 with $style lc rgb '[colour $corner]' title '$corner'"
        }
        lassign [block ${tag}_miss $rows $corner $fields misses] text count
        append blocks $text
        if {$count > 0} {
            lappend plots "\$${tag}_miss using 1:2 with points pt 6 ps 1.5 lc rgb '[colour $corner]' title '$corner, miss'"
        }
    }
    return [list $blocks $plots]
}

# Gain against RF power, 1 dB points marked

proc plots::compression {} {
    set rows [table compression.csv]
    set summary [table compression_summary.csv]
    lassign [series $rows {prf_dbm gain_db} "linespoints pt 7 ps 0.8"] blocks plots
    set labels ""
    foreach row $summary {
        if {[dict get $row status] ne "ok"} {
            continue
        }
        set corner [dict get $row corner]
        set x [dict get $row p1db_dbm]
        set y [dict get $row gain_at_p1db_db]
        append blocks "\$p1db_[string map {- _} $corner] << EOD\n$x $y\nEOD\n"
        lappend plots "\$p1db_[string map {- _} $corner] using 1:2 with points pt 2 ps 2.5 lw 2 lc rgb '[colour $corner]' title '$corner 1 dB point, $x dBm'"
    }
    draw compression.png "$blocks
set title 'Conversion gain against RF power, extracted leaves, [join [corners $rows] { and }]'
set xlabel 'RF power, available from 50 ohm (dBm)'
set ylabel 'Conversion gain, RF pin to IF (dB)'
set grid
set key bottom left
plot [join $plots {, }]"
}

# Fundamental and IM3 against input, with the fitted lines and the intercept

proc plots::two_tone {} {
    set rows [table two_tone.csv]
    set summary [table two_tone_summary.csv]
    set blocks ""
    set plots {}
    foreach corner [corners $rows] {
        set tag [string map {- _} $corner]
        set colour [colour $corner]
        set entry ""
        foreach row $summary {
            if {[dict get $row corner] eq $corner} {
                set entry $row
            }
        }

        # The side that sets the corner's IIP3
        set side 20
        set fund fund_30_dbv
        if {$entry ne "" && [dict get $entry iip3_dbm] ne "" && [dict get $entry iip3_dbm] == [dict get $entry iip3_50_dbm]} {
            set side 50
            set fund fund_40_dbv
        }
        set fields [list prf_dbm $fund im3_${side}_dbv]
        set tone [expr {$side == 20 ? 30 : 40}]

        lassign [block ${tag}_ok $rows $corner $fields] text count
        append blocks $text
        if {$count > 0} {
            lappend plots "\$${tag}_ok using 1:2 with points pt 7 lc rgb '$colour' title '$corner fundamental, $tone MHz'"
            lappend plots "\$${tag}_ok using 1:3 with points pt 5 lc rgb '$colour' title '$corner IM3, $side MHz'"
        }
        lassign [block ${tag}_miss $rows $corner $fields misses] text count
        append blocks $text
        if {$count > 0} {
            lappend plots "\$${tag}_miss using 1:2 with points pt 6 lc rgb '$colour' title '$corner, misses'"
            lappend plots "\$${tag}_miss using 1:3 with points pt 4 lc rgb '$colour' notitle"
        }
        if {$entry eq "" || [dict get $entry status] ne "ok"} {
            continue
        }

        # Lines fitted over the levels without a miss, drawn from the lowest level to the intercept
        set good {}
        set levels {}
        foreach row $rows {
            if {[dict get $row corner] ne $corner} {
                continue
            }
            if {[dict get $row prf_dbm] ne ""} {
                lappend levels [dict get $row prf_dbm]
            }
            if {[dict get $row status] eq "ok"} {
                lappend good $row
            }
        }
        set x [lmap row $good {dict get $row prf_dbm}]
        lassign [measure::line_fit $x [lmap row $good {dict get $row $fund}]] slope_fund offset_fund
        lassign [measure::line_fit $x [lmap row $good {dict get $row im3_${side}_dbv}]] slope_im3 offset_im3
        set iip3 [dict get $entry iip3_dbm]
        set start [measure::worst $levels min]
        set y_iip3 [expr {$offset_fund + $slope_fund * $iip3}]
        append blocks "\$${tag}_lines << EOD\n$start [expr {$offset_fund + $slope_fund * $start}]\
            [expr {$offset_im3 + $slope_im3 * $start}]\n$iip3 $y_iip3 $y_iip3\nEOD\n"
        append blocks "\$${tag}_iip3 << EOD\n$iip3 $y_iip3\nEOD\n"
        lappend plots "\$${tag}_lines using 1:2 with lines dt 2 lc rgb '$colour' notitle"
        lappend plots "\$${tag}_lines using 1:3 with lines dt 2 lc rgb '$colour' notitle"
        lappend plots "\$${tag}_iip3 using 1:2 with points pt 2 ps 2.5 lw 2 lc rgb '$colour' title '$corner IIP3, $iip3 dBm'"
    }
    draw two_tone.png "$blocks
set title 'Two tones at 2.40 and 2.41 GHz, extracted leaves, [join [corners $rows] { and }]'
set xlabel 'Power per tone, available from 50 ohm (dBm)'
set ylabel 'Differential IF amplitude (dBV)'
set grid
set key bottom right font ',9'
plot [join $plots {, }]"
}

# Gain against LO power

proc plots::lo_sweep {} {
    set rows [table lo_sweep.csv]
    lassign [series $rows {lo_dbm gain_db} "linespoints pt 7 ps 0.8"] blocks plots
    draw lo_sweep.png "$blocks
set title 'Conversion gain against LO power at -50 dBm RF, extracted leaves, [join [corners $rows] { and }]'
set xlabel 'LO power, available fundamental from 100 ohm differential (dBm)'
set ylabel 'Conversion gain, RF pin to IF (dB)'
set grid
set arrow from 0.25, graph 0 to 0.25, graph 1 nohead dt 3 lc rgb '#777777'
set label 'nominal drive' at 0.45, graph 0.05 tc rgb '#555555'
set key bottom center
plot [join $plots {, }]"
}

# S11 and noise figure against frequency, the band shaded

proc plots::band {} {
    set rows [table band.csv]
    set corners [corners $rows]
    lassign [series $rows {freq_ghz s11_db} "linespoints pt 7 ps 0.5"] s11_blocks s11_plots
    set nf_blocks ""
    set nf_plots {}
    foreach corner $corners {
        set tag nf_[string map {- _} $corner]
        lassign [block $tag $rows $corner {freq_ghz nf_db}] text count
        append nf_blocks $text
        if {$count > 0} {
            lappend nf_plots "\$$tag using 1:2 with linespoints pt 7 ps 0.5 lc rgb '[colour $corner]' title '$corner'"
        }
    }
    set band "set object 1 rect from 2.40, graph 0 to 2.48, graph 1 fc rgb '#eeeeee' fs solid noborder behind"
    draw band.png "$s11_blocks$nf_blocks
set multiplot layout 2,1 title 'Input match and LNA noise figure, extracted leaves, [join $corners { and }]'
$band
set grid
set key top right
set xrange \[2.3:2.6\]
set format x ''
set ylabel 'S11 (dB)'
set lmargin 10
set bmargin 1
plot [join $s11_plots {, }]
set format x '%.2f'
set xlabel 'Frequency (GHz)'
set ylabel 'LNA noise figure (dB)'
set bmargin 3
set tmargin 1
plot [join $nf_plots {, }]
unset multiplot"
}

if {[info script] eq $::argv0} {
    set names {compression two_tone lo_sweep band}
    if {[llength $argv] > 0} {
        set names $argv
    }
    foreach name $names {
        plots::$name
    }
}

# S11 and the LNA noise figure from 2.3 to 2.6 GHz
source [file join [file dirname [info script]] sweep_common.tcl]

namespace eval band {
    variable s11_template [file join $sweep::root benches sweep_band_s11.sp]
    variable nf_template [file join $sweep::root benches sweep_band_nf.sp]

    # The decks' frequency grid: 31 points, 10 MHz apart
    variable frequencies {}
    for {set i 0} {$i <= 30} {incr i} {
        lappend frequencies [expr {2.3e9 + $i * 10e6}]
    }

    variable columns {freq_ghz s11_db nf_db nf_state1_db nf_state2_db status}
    variable summary_columns {}
    variable notes {
        "s11_db is 20 log10 |2 v(rf)/Vs - 1| from .ac, with the LO ports terminated in 50 ohm."
        "nf_db is the higher of the two held LO states, from .noise to lna_out with the mixer attached and a noiseless source resistor (F = 1 + inoise^2/(4 k T0 50 ohm), T0 = 290 K)."
    }
}

# One column of a wrdata table against the deck's frequencies
proc band::column {path name} {
    variable frequencies
    set table [measure::read_table $path]
    set scale [dict get $table frequency]
    if {[llength $scale] != [llength $frequencies]} {
        error "$path holds [llength $scale] frequencies, not [llength $frequencies]"
    }
    foreach f $scale expected $frequencies {
        if {abs($f - $expected) > 1.0} {
            error "$path: frequency $f where $expected was expected"
        }
    }
    if {![dict exists $table $name]} {
        error "$path has no column $name"
    }
    return [dict get $table $name]
}

proc band::noise_figure_db {inoise} {
    return [expr {10.0 * log10([measure::noise_factor $inoise 50.0])}]
}

proc band::rows {s11 noise_1 noise_2} {
    variable frequencies
    set rows {}
    foreach f $frequencies s $s11 n1 $noise_1 n2 $noise_2 {
        set nf1 [noise_figure_db $n1]
        set nf2 [noise_figure_db $n2]
        lappend rows [list [format %.2f [expr {$f / 1e9}]] [sweep::fixed $s 2] \
            [sweep::fixed [expr {max($nf1, $nf2)}]] [sweep::fixed $nf1] [sweep::fixed $nf2] ok]
    }
    return $rows
}

proc band::failed_rows {} {
    variable frequencies
    return [lmap f $frequencies {list [format %.2f [expr {$f / 1e9}]] "" "" "" "" "run failed"}]
}

proc band::run {} {
    variable s11_template
    variable nf_template
    variable columns
    set includes [sweep::start]

    set failure [sweep::simulate band_s11 \
        [sweep::point_deck $s11_template "iwafe S11 from 2.3 to 2.6 GHz" {} $includes] sweep_band_s11.dat]
    if {$failure eq ""} {
        set failure [sweep::simulate band_nf \
            [sweep::point_deck $nf_template "iwafe LNA noise figure from 2.3 to 2.6 GHz" {} $includes] \
            {sweep_band_noise_1.dat sweep_band_noise_2.dat}]
    }
    if {$failure eq "" && [catch {
        rows [column sweep_band_s11.dat s11_db] [column sweep_band_noise_1.dat inoise_spectrum] \
            [column sweep_band_noise_2.dat inoise_spectrum]
    } rows]} {
        set failure "measurement: $rows"
    }
    if {$failure ne ""} {
        puts "band: run failed, $failure"
        sweep::write_table points.csv $columns [failed_rows]
        return 1
    }
    sweep::write_table points.csv $columns $rows

    foreach row $rows {
        lassign $row f s11 nf
        if {$f in {2.40 2.48}} {
            set label [string map {. _} $f]
            measure::report s11_${label}_db $s11
            measure::report nf_${label}_db $nf
        }
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [band::run]
}

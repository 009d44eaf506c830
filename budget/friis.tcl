#!/usr/bin/env tclsh
# Hand budget of gain, noise figure and IIP3, run before any circuit exists

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

namespace eval friis {
    # G_m of 52 mS is where F_mix was worked out. At 55 mS, the value the
    # intercept margin uses, the gain formula gives 19.1 dB rather than 18.5 dB.
    # The slow G_m is the tt one lowered by the 2.5 dB gain drop to slow.
    variable plan {
        tt {
            G_m     0.052
            T_X     0.9
            k_sw    0.9
            R_L     450.0
            A_sf    0.71
            gm_mix  0.014
            gamma   1.0
            Rs      50.0
            F_coils 0.09
            F_M1    0.5
            F_rest  0.1
            A3_lna  0.056
            I3_mix  0.003
        }
        slow {
            G_m     0.039
            F_M1    0.85
        }
    }

    variable terms {
        G_m     "G_m (mS)"           1e3  %.1f
        T_X     "T_X"                1    %.2f
        k_sw    "k_sw"               1    %.2f
        R_L     "R_L (ohm)"          1    %.0f
        A_sf    "A_sf"               1    %.2f
        gm_mix  "gm1m + gm5 (mS)"    1e3  %.1f
        gamma   "gamma"              1    %.2f
        Rs      "Rs (ohm)"           1    %.0f
        F_coils "F_coils"            1    %.2f
        F_M1    "F_M1"               1    %.2f
        F_rest  "F_rest"             1    %.2f
        A3_lna  "A3,LNA (mV)"        1e3  %.1f
        I3_mix  "I3,mix (mA)"        1e3  %.2f
        F_mixer "F mixer and IF, DSB" 1   %.2f
    }
}

proc friis::corner {name} {
    variable plan
    set values [dict get $plan tt]
    if {$name ne "tt"} {
        set values [dict merge $values [dict get $plan $name]]
    }
    return $values
}

# Budget from one set of terms

proc friis::budget {values} {
    set needed {G_m T_X k_sw R_L A_sf gm_mix gamma Rs F_coils F_M1 F_rest A3_lna I3_mix}
    foreach key [dict keys $values] {
        if {$key ni $needed && $key ne "F_mixer"} {
            error "unknown budget term \"$key\""
        }
    }
    foreach key $needed {
        if {![dict exists $values $key]} {
            error "budget term \"$key\" is missing"
        }
        set $key [measure::number [dict get $values $key] $key]
    }
    foreach key {G_m T_X k_sw R_L A_sf gm_mix Rs A3_lna I3_mix} {
        measure::positive [set $key] $key
    }
    foreach key {gamma F_coils F_M1 F_rest} {
        if {[set $key] < 0.0} {
            error "budget term $key is negative"
        }
    }

    # Conversion gain
    set pi [expr {acos(-1.0)}]
    set gain [expr {$G_m * $T_X * (2.0 / $pi) * $k_sw * $R_L * $A_sf}]

    # The mixer input sees the LNA through G_lna, so F_mix = gamma / G_lna.
    set g_lna [expr {($G_m / 2.0) ** 2 * $Rs / $gm_mix}]
    set f_lna [expr {1.0 + $F_coils + $F_M1 + $F_rest}]
    set factor [measure::friis_nf [list [list $f_lna $g_lna] [list [expr {1.0 + $gamma}] 1.0]]]

    # Cascade intercept at the rf pin
    set a3 [measure::friis_iip3 [list [list $A3_lna 1.0] [list $I3_mix $G_m]]]

    set result [dict create \
        gain_db [measure::db $gain] \
        nf_db [expr {10.0 * log10($factor)}] \
        iip3_dbm [measure::dbm $a3 50.0] \
        g_lna $g_lna \
        f_mix [expr {$gamma / $g_lna}] \
        a3_volts $a3]

    # Mixer and IF, counted single-sideband
    if {[dict exists $values F_mixer]} {
        set mixer [measure::number [dict get $values F_mixer] F_mixer]
        if {$mixer < 1.0} {
            error "mixer noise factor is below 1 ($mixer)"
        }
        set frontend [measure::friis_nf [list [list $f_lna $g_lna] [list [expr {2.0 * $mixer}] 1.0]]]
        dict set result nf_frontend_db [expr {10.0 * log10($frontend)}]
    }
    return $result
}

# Table

# One table line for each key that the typical column holds
proc friis::rows {layout tt slow} {
    foreach {key label scale format} $layout {
        if {![dict exists $tt $key]} {
            continue
        }
        row $label {*}[lmap column [list $tt $slow] {format $format [expr {[dict get $column $key] * $scale}]}]
    }
}

proc friis::row {label tt slow} {
    puts [format "%-30s %10s %10s" $label $tt $slow]
}

proc friis::main {arguments} {
    variable terms
    set usage "usage: friis.tcl ?--mixer-noise F?"
    set mixer ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --mixer-noise {
                if {[llength $arguments] == 0} {
                    error "--mixer-noise needs a value\n$usage"
                }
                set arguments [lassign $arguments mixer]
                measure::number $mixer "mixer noise factor"
            }
            default {
                error "unknown option \"$option\"\n$usage"
            }
        }
    }

    foreach name {tt slow} {
        set values($name) [corner $name]
        if {$mixer ne ""} {
            dict set values($name) F_mixer $mixer
        }
        set result($name) [budget $values($name)]
    }

    row term tt slow
    row [string repeat - 30] [string repeat - 10] [string repeat - 10]
    rows $terms $values(tt) $values(slow)
    row [string repeat - 30] [string repeat - 10] [string repeat - 10]

    set outputs {
        gain_db        "conversion gain (dB)"  1   %.2f
        g_lna          "G_LNA to mixer input"  1   %.2f
        f_mix          "F_mix"                 1   %.3f
        nf_db          "NF to lna_out (dB)"    1   %.2f
        nf_frontend_db "NF with mixer, SSB (dB)" 1 %.2f
        a3_volts       "A3 at rf pin (mV)"     1e3 %.1f
        iip3_dbm       "IIP3 at rf pin (dBm)"  1   %.2f
    }
    rows $outputs $result(tt) $result(slow)
}

# --mixer-noise F takes the double-sideband noise factor of the mixer and IF
# buffer referred to the mixer input, doubles it for the image noise (+3 dB)
# and adds (2F - 1)/G_LNA to the LNA's noise factor in place of F_mix.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {friis::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

# Verilog-A model bench: block runs on the transistors set the model's parameters at this corner, then the model runs
source [file join [file dirname [file normalize [info script]]] nf_if.tcl]
source [file join [file dirname [file normalize [info script]]] sweep_common.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable two_pi [expr {2.0 * acos(-1.0)}]

    # Two-tone levels per tone, dBm available, all on the slope-3 part
    variable tone_levels {-40 -35 -30}

    # Drive level of the second block run, dBm available at the RF source;
    # the first is the noise bench's conversion transient at -50 dBm
    variable drive_high -30

    # IF load of the benches, 2 kohm across 2 pF
    variable load_ohms 2000.0
    variable load_farads 2e-12
}

# Complex numbers as {real imaginary}

proc model::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cinv {a} {
    lassign $a ar ai
    set square [expr {$ar * $ar + $ai * $ai}]
    if {$square == 0.0} {
        error "inverse of zero"
    }
    return [list [expr {$ar / $square}] [expr {-$ai / $square}]]
}

proc model::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Gain and cubic term from two drive levels
# A memoryless y = a1 (x + k3 x^3) has a fundamental gain a1 (1 + 3/4 k3 A^2)
# at amplitude A, so two amplitudes and their gains give a1 and k3.
proc model::cubic_fit {amplitude_low gain_low amplitude_high gain_high} {
    set low [measure::positive $amplitude_low "low amplitude"]
    set high [measure::positive $amplitude_high "high amplitude"]
    set g_low [measure::positive $gain_low "low-level gain"]
    set g_high [measure::positive $gain_high "high-level gain"]
    if {$high <= $low} {
        error "the high amplitude $high is not above the low one $low"
    }
    set a1 [expr {($g_low * $high ** 2 - $g_high * $low ** 2) / ($high ** 2 - $low ** 2)}]
    if {$a1 <= 0.0} {
        error "the small-signal gain comes out at $a1, not above zero"
    }
    set k3 [expr {($g_high - $g_low) / (0.75 * $a1 * ($high ** 2 - $low ** 2))}]
    return [list $a1 $k3]
}

# Input amplitude of the intercept, sqrt(4 / (3 |k3|)); none for a linear stage
proc model::intercept_amplitude {k3} {
    set k3 [measure::number $k3 "cubic term"]
    if {$k3 == 0.0} {
        error "a linear stage has no intercept"
    }
    return [expr {sqrt(4.0 / (3.0 * abs($k3)))}]
}

# Series R, L and C fitted to input impedances over a band
# R is the mean resistance, and X = w L - 1 / (w C) is a least-squares line
# in w and -1/w.
proc model::series_rlc {frequencies resistances reactances} {
    variable two_pi
    set frequencies [measure::numbers $frequencies frequencies]
    set resistances [measure::numbers $resistances resistances]
    set reactances [measure::numbers $reactances reactances]
    set count [llength $frequencies]
    if {$count < 2 || [llength $resistances] != $count || [llength $reactances] != $count} {
        error "need two or more points with a resistance and a reactance each"
    }
    set r 0.0
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set say 0.0
    set sby 0.0
    foreach f $frequencies resistance $resistances x $reactances {
        set w [expr {$two_pi * [measure::positive $f frequency]}]
        set a $w
        set b [expr {-1.0 / $w}]
        set r [expr {$r + $resistance / $count}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $x}]
        set sby [expr {$sby + $b * $x}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {abs($determinant) < 1e-12 * $saa * $sbb} {
        error "the frequencies are too close to fit L and C apart"
    }
    set l [expr {($say * $sbb - $sby * $sab) / $determinant}]
    set inverse_c [expr {($saa * $sby - $sab * $say) / $determinant}]
    if {$r <= 0.0 || $l <= 0.0 || $inverse_c <= 0.0} {
        error "the input is no series R, L and C (R $r, L $l, 1/C $inverse_c)"
    }
    return [list $r $l [expr {1.0 / $inverse_c}]]
}

# The LO of benches/lo.spice: frequency, amplitude a side and edge
proc model::lo_drive {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set drive [dict create]
    foreach name {flo edge alo} {
        if {![regexp "\[ \t\]$name=(\[0-9.eE+-\]+)(p|n)?\[ \t\n\]" $text -> value scale]} {
            error "$path: no value for $name"
        }
        set value [measure::positive $value $name]
        switch -- $scale {
            p { set value [expr {$value * 1e-12}] }
            n { set value [expr {$value * 1e-9}] }
        }
        dict set drive $name $value
    }
    return $drive
}

# Differential LO at the model's ports: the trapezoid of benches/lo.spice on
# both sides, open circuit, since the model draws no LO current
proc model::lo_wave {drive t} {
    set period [expr {1.0 / [dict get $drive flo]}]
    set edge [dict get $drive edge]
    set swing [expr {2.0 * [dict get $drive alo]}]
    set t [expr {fmod($t, $period)}]
    set half [expr {$period / 2.0}]
    if {$t < $edge / 2.0} {
        return [expr {$swing * $t / ($edge / 2.0)}]
    } elseif {$t < $half - $edge / 2.0} {
        return $swing
    } elseif {$t < $half + $edge / 2.0} {
        return [expr {$swing * (1.0 - 2.0 * ($t - $half + $edge / 2.0) / $edge)}]
    } elseif {$t < $period - $edge / 2.0} {
        return [expr {-$swing}]
    }
    return [expr {-$swing * (1.0 - ($t - $period + $edge / 2.0) / ($edge / 2.0))}]
}

# Share of the RF current amplitude that tanh(v_lo / v_sw) puts at the IF:
# half the LO-frequency term of the switching function
proc model::switching_factor {drive v_sw {points 4000}} {
    variable two_pi
    set v_sw [measure::positive $v_sw "switching width"]
    set period [expr {1.0 / [dict get $drive flo]}]
    set sine 0.0
    set cosine 0.0
    for {set n 0} {$n < $points} {incr n} {
        set t [expr {($n + 0.5) * $period / $points}]
        set s [expr {tanh([lo_wave $drive $t] / $v_sw)}]
        set sine [expr {$sine + $s * sin($two_pi * $t / $period)}]
        set cosine [expr {$cosine + $s * cos($two_pi * $t / $period)}]
    }
    return [expr {hypot($sine, $cosine) / $points}]
}

# The front end with an ammeter at the mixer input
# Derived from the hand-written netlists at run time, so it follows them.
proc model::probed_front_end {} {
    variable root
    set channel [open [file join $root netlist iwafe_core.spice] r]
    set core [read $channel]
    close $channel
    set channel [open [file join $root netlist iwafe.spice] r]
    set top [read $channel]
    close $channel

    set lines {}
    set found 0
    foreach line [split $core \n] {
        if {[regexp {^xmix\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 3] ne "lna_out"} {
                error "xmix does not take its RF input from lna_out: $line"
            }
            lappend lines "vmix lna_out mix_in 0"
            lappend lines [join [lreplace $words 3 3 mix_in]]
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "netlist/iwafe_core.spice has $found xmix lines, not one"
    }
    set text "* Generated by benches/model.tcl: the front end with an ammeter at the mixer input\n"
    append text ".include [file join $root netlist coil.spice]\n"
    append text [join $lines \n] \n
    foreach line [split $top \n] {
        if {![regexp -nocase {^\.include} $line]} {
            append text $line \n
        }
    }
    return $text
}

# One line of a bench replaced, which must be there exactly once
proc model::substitute {text old new} {
    set count [llength [lsearch -all -exact [split $text \n] $old]]
    if {$count != 1} {
        error "\"$old\" is in the bench $count times, not once"
    }
    return [string map [list "\n$old\n" "\n$new\n"] "\n$text\n"]
}

# One deck: title, the includes (the corner's header and cells), then the body
proc model::deck {title body {includes {}}} {
    set text "* $title\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    return "$text$body"
}

# Runs a deck in the current folder, where it must write its outputs; returns the log
proc model::simulate {name text {outputs {}}} {
    set failure [sweep::simulate $name $text $outputs]
    if {$failure ne ""} {
        error "$name: $failure"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    return $log
}

# Scalars printed as "name = value" in a log
proc model::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no value printed for $name"
    }
    return [measure::number $value $name]
}

# Tone amplitude of one column at one frequency, over whole periods
proc model::amplitude {table column frequency t0 t1} {
    return [measure::tone [dict get $table time] [dict get $table $column] $frequency $t0 $t1]
}

proc model::if_amplitude {table frequency t0 t1} {
    set differential [lmap p [dict get $table v(ifp)] n [dict get $table v(ifn)] {expr {$p - $n}}]
    return [measure::tone [dict get $table time] $differential $frequency $t0 $t1]
}

# Block runs on the transistors
proc model::transistor_runs {folder includes} {
    variable root
    variable drive_high

    set channel [open [file join $folder probed.spice] w]
    puts -nonewline $channel [probed_front_end]
    close $channel

    set text [deck "iwafe model parameters from block runs on the transistors" [subst -nocommands {
.include probed.spice
.param prf=$drive_high rf_on=1
.include benches/drive.spice
.include benches/saturation.spice

* Current injections for the mixer load and the IF output, off until used
iinj_x xfe.xcore.mixp xfe.xcore.mixn dc 0 ac 0
iinj_o ifp ifn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* LO at its crossing: switching width of a quad device and IF common mode
op
let quad_width = 2 * @n.xsat_mq1.xm.nsg13_lv_nmos[ids] / @n.xsat_mq1.xm.nsg13_lv_nmos[gm]
let if_common = (v(ifp) + v(ifn)) / 2
print quad_width if_common

* Input impedance over the band
alter vrf acmag=1
ac lin 9 2.40e9 2.48e9
let zin = 50 * v(rf) / (v(rf_source) - v(rf))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata zin.dat zin_re zin_im
alter vrf acmag=0

* LO divider from the sources to the quad gates
alter vlop acmag=0.5
alter vlon acmag=0.5
alter vlon acphase=180
ac lin 1 2.37e9 2.37e9
let lo_divider = abs(v(xfe.xcore.xmix.glp) - v(xfe.xcore.xmix.gln))
print lo_divider
alter vlop acmag=0
alter vlon acmag=0

* Mixer load and followers at the IF, one ampere across the quad outputs
alter iinj_x acmag=1
ac lin 1 30e6 30e6
let zx = v(xfe.xcore.mixn) - v(xfe.xcore.mixp)
let hx = (v(ifp) - v(ifn)) / (v(xfe.xcore.mixp) - v(xfe.xcore.mixn))
let zx_re = real(zx)
let zx_im = imag(zx)
let hx_re = real(hx)
let hx_im = imag(hx)
print zx_re zx_im hx_re hx_im
alter iinj_x acmag=0

* IF output impedance beside the load
alter iinj_o acmag=1
ac lin 1 30e6 30e6
let zo = v(ifn) - v(ifp)
let zo_re = real(zo)
let zo_im = imag(zo)
print zo_re zo_im
alter iinj_o acmag=0

* The high drive level, 15 ns settling and one IF period
option gear reltol=1e-4
shell rm -f drive_high.dat
tran 4.17p 48.4n 14.5n 8.33p
wrdata drive_high.dat v(rf) i(v.xfe.xcore.vmix) v(ifp) v(ifn)
.endc
.end
}] $includes]
    set log [simulate blocks $text {zin.dat drive_high.dat}]

    # Noise to the IF from the front end's own estimate (benches/nf_if.sp), on
    # the probed front end, whose conversion transient is the low drive level
    set channel [open [file join $root benches nf_if.sp] r]
    set body [read $channel]
    close $channel
    set body [substitute $body {.include netlist/iwafe.spice} {.include probed.spice}]
    set body [substitute $body {save v(rf_source) v(ifp) v(ifn)} \
        {save v(rf_source) v(rf) i(v.xfe.xcore.vmix) v(ifp) v(ifn)}]
    set body [substitute $body {wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)} \
        {wrdata nf_if_conv.dat v(rf_source) v(rf) i(v.xfe.xcore.vmix) v(ifp) v(ifn)}]
    simulate nf_if [deck "iwafe front-end noise for the model" $body $includes] nf_if_conv.dat
    return $log
}

# Parameters from the block runs
proc model::parameters {folder log} {
    variable boltzmann
    variable two_pi
    variable root
    variable load_ohms
    variable load_farads
    set t0 [lindex $::conv_window 0]
    set t1 [expr {$t0 + [lindex $::conv_window 1] / 30e6}]
    set p [dict create]

    # Input network
    set table [measure::read_table [file join $folder zin.dat]]
    lassign [series_rlc [dict get $table frequency] [dict get $table zin_re] [dict get $table zin_im]] r l c
    dict set p r_in $r
    dict set p l_in $l
    dict set p c_in $c

    # LNA and mixer from the two drive levels
    set levels {}
    foreach name {nf_if_conv drive_high} {
        set table [measure::read_table [file join $folder $name.dat]]
        set v_rf [amplitude $table v(rf) 2.40e9 $t0 $t1]
        set i_mix [amplitude $table i(v.xfe.xcore.vmix) 2.40e9 $t0 $t1]
        set v_if [if_amplitude $table 30e6 $t0 $t1]
        lappend levels [list $v_rf $i_mix $v_if]
    }
    lassign $levels low high
    lassign $low v_low i_low if_low
    lassign $high v_high i_high if_high
    lassign [cubic_fit $v_low [expr {$i_low / $v_low}] $v_high [expr {$i_high / $v_high}]] g_m k3_lna
    lassign [cubic_fit $i_low [expr {$if_low / $i_low}] $i_high [expr {$if_high / $i_high}]] z_conv k3_mix
    dict set p g_m $g_m
    dict set p k3_lna $k3_lna
    dict set p k3_mix $k3_mix
    dict set p transistor_gain_db [measure::db [expr {$if_low / $v_low}]]
    dict set p transistor_rf_mv [expr {$v_low * 1e3}]

    # Load across the quad outputs, r || c, from its admittance at the IF
    set w_if [expr {$two_pi * 30e6}]
    set z_x [list [printed $log zx_re] [printed $log zx_im]]
    lassign [cinv $z_x] g_x b_x
    dict set p r_load [expr {1.0 / [measure::positive $g_x "load conductance"]}]
    dict set p c_load [expr {[measure::positive $b_x "load susceptance"] / $w_if}]

    # Followers: open-circuit gain and output resistance from the loaded ones
    set y_load [list [expr {1.0 / $load_ohms}] [expr {$w_if * $load_farads}]]
    set z_measured [list [printed $log zo_re] [printed $log zo_im]]
    set y_out [cadd [cinv $z_measured] [cmul {-1.0 0.0} $y_load]]
    set z_out [cinv $y_out]
    set h_loaded [list [printed $log hx_re] [printed $log hx_im]]
    set h_open [cmul $h_loaded [cmul [cadd $z_out [cinv $y_load]] $y_load]]
    dict set p a_out [cabs $h_open]
    dict set p r_out [expr {[measure::positive [lindex $z_out 0] "output resistance"] / 2.0}]
    dict set p v_cm [printed $log if_common]

    # Switching width at the ports and the share of RF current the quad steers
    set drive [lo_drive [file join $root benches lo.spice]]
    set divider [measure::positive [printed $log lo_divider] "LO divider"]
    set v_sw [expr {[measure::positive [printed $log quad_width] "quad switching width"] / $divider}]
    set k_sw [switching_factor $drive $v_sw]
    dict set p v_sw $v_sw
    dict set p lo_divider $divider
    dict set p k_sw $k_sw
    dict set p g_mix [expr {$z_conv / ($k_sw * [cabs $z_x] * [cabs $h_loaded])}]
    dict set p mixer_ohms $z_conv

    # White input noise from the single-sideband noise figure to the IF
    set noise [nf_if::estimate $folder]
    set factor [dict get $noise ssb]
    dict set p nf_ssb_db [nf_if::factor_db $factor]
    dict set p vn_in [expr {sqrt(4.0 * $boltzmann * 290.0 * 50.0 * ($factor - 1.0))}]
    return $p
}

# Model runs: gain at -50 dBm, then two tones at each level, cascade and LNA alone
proc model::model_runs {folder p} {
    variable tone_levels
    set card {}
    foreach name {r_in l_in c_in vn_in g_m k3_lna g_mix v_sw r_load c_load a_out r_out v_cm} {
        append card " $name=[format %.8g [dict get $p $name]]"
    }
    set k3mix [format %.8g [dict get $p k3_mix]]
    set runs {}
    foreach mix {cascade lna} {
        if {$mix eq "lna"} {
            append runs "\n* The LNA alone: the mixer's cubic term removed\nalterparam k3mix=0\n"
        }
        foreach level $tone_levels {
            append runs "
alterparam prf=$level
alterparam two=1
reset
shell rm -f model_two_${level}_$mix.dat
tran 1p 115.5n 14.5n 2p
wrdata model_two_${level}_$mix.dat v(ifp) v(ifn)
destroy all
"
        }
    }

    set text [deck "iwafe Verilog-A model runs" [subst -nocommands {
.param prf=-50 two=0 k3mix=$k3mix
.param ars={sqrt(8*50*1e-3*pow(10, prf/10))}

vrf rf_source mid sin(0 {ars} 2.40e9)
vrf2 mid 0 sin(0 {two*ars} 2.41e9)
rrf rf_source rf 50

.include benches/lo.spice

nfe rf lop lon ifp ifn 0 front_end
.model front_end iwafe$card k3_mix={k3mix}

rif ifp ifn 2k
cif ifp ifn 2p

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 abstol=1e-15 vntol=1e-9

shell rm -f model_conv.dat
tran 4.17p 48.4n 14.5n 8.33p
wrdata model_conv.dat v(rf) v(ifp) v(ifn)
destroy all

$runs
.endc
.end
}]]
    simulate model $text model_conv.dat
}

# Intercept from the lower and upper IM3 products, the worse of the two
proc model::two_tone {folder mix} {
    variable tone_levels
    set levels {}
    set lower {}
    set upper {}
    set fund_lower {}
    set fund_upper {}
    foreach level $tone_levels {
        set table [measure::read_table [file join $folder model_two_${level}_$mix.dat]]
        lappend levels $level
        foreach {list frequency} {fund_lower 30e6 fund_upper 40e6 lower 20e6 upper 50e6} {
            lappend $list [measure::db [if_amplitude $table $frequency 15e-9 115e-9]]
        }
    }
    set low [measure::intercept $levels $fund_lower $lower]
    set high [measure::intercept $levels $fund_upper $upper]
    set iip3 [expr {min([dict get $low iip3], [dict get $high iip3])}]
    set slope [expr {([dict get $low slope_im3] + [dict get $high slope_im3]) / 2.0}]
    return [list $iip3 $slope]
}

proc model::main {} {
    set includes [sweep::start]
    set folder [pwd]
    set log [transistor_runs $folder $includes]
    set p [parameters $folder $log]

    set channel [open [file join $folder parameters.txt] w]
    dict for {name value} $p {
        puts $channel "$name [format %.6g $value]"
    }
    close $channel

    model_runs $folder $p
    set t0 [lindex $::conv_window 0]
    lassign [conversion_gain [file join $folder model_conv.dat] $t0 [lindex $::conv_window 1]] rf if gain
    lassign [two_tone $folder cascade] iip3 slope
    lassign [two_tone $folder lna] lna_iip3 lna_slope

    measure::report transistor_gain_db [dict get $p transistor_gain_db]
    measure::report gain_db $gain
    measure::report gain_error_db [expr {abs($gain - [dict get $p transistor_gain_db])}]
    measure::report iip3_dbm $iip3
    measure::report im3_slope $slope
    measure::report lna_iip3_dbm $lna_iip3
    measure::report lna_im3_slope $lna_slope
    measure::report g_m_ms [expr {[dict get $p g_m] * 1e3}]
    measure::report g_mix [dict get $p g_mix]
    measure::report mixer_ohms [dict get $p mixer_ohms]
    measure::report v_sw_mv [expr {[dict get $p v_sw] * 1e3}]
    measure::report nf_ssb_db [dict get $p nf_ssb_db]
    foreach {name figure} {k3_lna a3_lna_mv k3_mix i3_mix_ma} {
        if {[dict get $p $name] != 0.0} {
            measure::report $figure [expr {[intercept_amplitude [dict get $p $name]] * 1e3}]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch model::main message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}

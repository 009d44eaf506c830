# Verilog-A model bench: block runs on the transistors set the model's parameters at this corner, then the model runs against the whole front end
source [file join [file dirname [file normalize [info script]]] nf_if.tcl]
source [file join [file dirname [file normalize [info script]]] sweep_common.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable two_pi [expr {2.0 * acos(-1.0)}]

    # Two-tone levels per tone, dBm available, all on the slope-3 part
    variable tone_levels {-40 -35 -30}

    # Drive levels of the block runs, dBm available at the RF source; the
    # mixer's runs take the mixer currents that the LNA's give at these levels
    variable drive_low -50
    variable drive_high -30

    # LNA runs with the quad held: 5 ns of settling, then 10 periods at 2.40 GHz.
    # At -30 dBm the mixer input stage rectifies, and its bias drifts with a
    # time constant near 15 ns, which raises the LNA's gain by about 0.1% more
    # by 20 ns. The window is kept early, so the expansion that would offset the
    # mixer's compression is left out and the cascade intercept errs low.
    variable lna_window {5e-9 10}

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

# Complex values from a log or a caller, both parts finite
proc model::complex {value what} {
    if {[catch {llength $value} count] || $count != 2} {
        error "$what is not a complex value {real imaginary}: \"$value\""
    }
    return [list [measure::number [lindex $value 0] "$what, real part"] \
        [measure::number [lindex $value 1] "$what, imaginary part"]]
}

# A source impedance realised as a Norton source at one frequency: R in
# parallel with an L where the source is inductive, or with a C
proc model::norton {z frequency} {
    variable two_pi
    set z [complex $z "source impedance"]
    set w [expr {$two_pi * [measure::positive $frequency frequency]}]
    lassign [cinv $z] g b
    if {$g <= 0.0} {
        error "the source impedance [format {%.4g%+.4gj} {*}$z] ohm has no positive resistance"
    }
    if {$b < 0.0} {
        return [list [expr {1.0 / $g}] l [expr {-1.0 / ($w * $b)}]]
    }
    return [list [expr {1.0 / $g}] c [expr {$b / $w}]]
}

# Norton current that drives a given current into a load: i |Zs + Zl| / |Zs|
proc model::norton_current {current z_source z_load} {
    set current [measure::positive $current "load current"]
    set z_source [complex $z_source "source impedance"]
    set z_load [complex $z_load "load impedance"]
    set source [measure::positive [cabs $z_source] "source impedance magnitude"]
    return [expr {$current * [cabs [cadd $z_source $z_load]] / $source}]
}

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The front end with an ammeter at the mixer input
# Derived from the hand-written netlists at run time, so it follows them.
proc model::probed_front_end {} {
    variable root
    set core [read_text [file join $root netlist iwafe_core.spice]]
    set top [read_text [file join $root netlist iwafe.spice]]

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

# The core without its LNA, for the mixer's block runs
# The wire loads on the LNA's nets go with the LNA, whose output impedance
# counts them. A level named like the top is kept around the core, so that
# inner nets are named as in the whole front end (xfe.xcore.xmix.glp).
proc model::mixer_side {} {
    variable root
    set lines [split [read_text [file join $root netlist iwafe_core.spice]] \n]
    set lna [lsearch -all -inline -regexp $lines {^xlna\s}]
    if {[llength $lna] != 1} {
        error "netlist/iwafe_core.spice has [llength $lna] xlna lines, not one"
    }
    set lna_nets [lrange [regexp -all -inline {\S+} [lindex $lna 0]] 1 end-1]

    # Nets of the other leaves
    set used [dict create]
    foreach line $lines {
        if {[regexp {^x} $line] && ![regexp {^(xlna|xwire_)} $line]} {
            foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
                dict set used $net 1
            }
        }
    }

    set body {}
    set ports {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^\.subckt\s+iwafe_core\s} $line]} {
            foreach net [lrange $words 2 end] {
                if {[dict exists $used $net]} {
                    lappend ports $net
                }
            }
            lappend body ".subckt iwafe_core_mixer [join $ports]"
        } elseif {[regexp {^\.ends} $line]} {
            lappend body ".ends iwafe_core_mixer"
        } elseif {[regexp {^xlna\s} $line]} {
            continue
        } elseif {[regexp {^xwire_} $line] && [lindex $words 1] in $lna_nets} {
            continue
        } else {
            lappend body $line
        }
    }
    if {$ports ne {vdd vss iref lna_out lop lon ifp ifn}} {
        error "the core less its LNA has the ports \"$ports\", not vdd vss iref lna_out lop lon ifp ifn"
    }

    set text "* Generated by benches/model.tcl: the core without its LNA\n"
    append text [join $body \n] \n
    append text ".subckt iwafe_mixer_side vdd vss iref lna_out lop lon ifp ifn\n"
    append text "xcore vdd vss iref lna_out lop lon ifp ifn iwafe_core_mixer\n"
    append text ".ends iwafe_mixer_side\n"
    return $text
}

# benches/saturation.spice with only the named probes
proc model::probes {names} {
    variable root
    set kept {}
    set found {}
    foreach line [split [read_text [file join $root benches saturation.spice]] \n] {
        # The probe subcircuits come in their own file, copied in whole
        if {[regexp {^\.include\s+probes\.spice\s*$} $line]} {
            lappend kept [string trimright [read_text [file join $root benches probes.spice]] \n]
            continue
        }
        if {[regexp {^(xsat_\S+)} $line -> name]} {
            if {$name ni $names} {
                continue
            }
            lappend found $name
        }
        lappend kept $line
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $found $name]] != 1} {
            error "benches/saturation.spice does not hold the probe $name once"
        }
    }
    return "[join $kept \n]\n"
}

# The lines of a bench from first to last taken out, each there exactly once
proc model::cut {text first last} {
    set lines [split $text \n]
    foreach line [list $first $last] {
        set count [llength [lsearch -all -exact $lines $line]]
        if {$count != 1} {
            error "\"$line\" is in the bench $count times, not once"
        }
    }
    set from [lsearch -exact $lines $first]
    set to [lsearch -exact $lines $last]
    if {$to < $from} {
        error "\"$last\" comes before \"$first\" in the bench"
    }
    return [join [lreplace $lines $from $to] \n]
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

# LNA block runs: the front end with the quad held, glp high, by sources on
# the quad gate nets as in the LNA noise bench. The LNA output impedance is
# the injected ampere's voltage over the share that does not enter the mixer.
proc model::lna_runs {folder includes} {
    variable drive_low
    variable drive_high
    variable lna_window
    lassign $lna_window t0 periods
    set start [expr {$t0 - 0.5e-9}]
    set stop [expr {$t0 + $periods / 2.40e9 + 0.05e-9}]

    set channel [open [file join $folder probed.spice] w]
    puts -nonewline $channel [probed_front_end]
    close $channel

    set text [deck "iwafe LNA block runs, mixer attached and its quad held" [subst -nocommands {
.include probed.spice
.param prf=$drive_low hold=0.42
.param ars={sqrt(8*50*1e-3*pow(10, prf/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vrf rf_source 0 dc 0 ac 0 sin(0 {ars} 2.40e9)
rrf rf_source rf 50

vlop lop_source 0 0
vlon lon_source 0 0
rlop lop_source lop 50
rlon lon_source lon 50

xfe vdd 0 iref rf lop lon ifp ifn iwafe

rif ifp ifn 2k
cif ifp ifn 2p

bhold_p xfe.xcore.xmix.glp 0 v = v(xfe.xcore.vlo) + {hold}
bhold_n xfe.xcore.xmix.gln 0 v = v(xfe.xcore.vlo) - {hold}

iinj_l 0 xfe.lna_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Input impedance over the band
alter vrf acmag=1
ac lin 9 2.40e9 2.48e9
let zin = 50 * v(rf) / (v(rf_source) - v(rf))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata zin.dat zin_re zin_im
alter vrf acmag=0

* LNA output and mixer input impedances at lna_out
alter iinj_l acmag=1
ac lin 1 2.40e9 2.40e9
let z_lna = v(xfe.lna_out) / (1 - i(v.xfe.xcore.vmix))
let z_mix = v(xfe.lna_out) / i(v.xfe.xcore.vmix)
let z_lna_re = real(z_lna)
let z_lna_im = imag(z_lna)
let z_mix_re = real(z_mix)
let z_mix_im = imag(z_mix)
print z_lna_re z_lna_im z_mix_re z_mix_im
alter iinj_l acmag=0

* Two drive levels
save v(rf_source) v(rf) i(v.xfe.xcore.vmix)
option gear
shell rm -f lna_low.dat lna_high.dat
tran 4.17p $stop $start 8.33p
wrdata lna_low.dat v(rf_source) v(rf) i(v.xfe.xcore.vmix)
alterparam prf=$drive_high
reset
option gear
tran 4.17p $stop $start 8.33p
wrdata lna_high.dat v(rf_source) v(rf) i(v.xfe.xcore.vmix)
.endc
.end
}] $includes]
    return [simulate lna $text {zin.dat lna_low.dat lna_high.dat}]
}

# Mixer block runs: the mixer and followers with the LO running, fed from a
# Norton source with the LNA's output impedance at 2.40 GHz and returned to
# vdd as Ld is, at the mixer currents of the LNA runs
proc model::mixer_runs {folder includes lna} {
    set channel [open [file join $folder mixer_side.spice] w]
    puts -nonewline $channel [mixer_side]
    close $channel

    set z_lna [list [dict get $lna z_lna_re] [dict get $lna z_lna_im]]
    set z_mix [list [dict get $lna z_mix_re] [dict get $lna z_mix_im]]
    lassign [norton $z_lna 2.40e9] r kind value
    set element [dict get {l "lnor norton vdd" c "cnor norton vdd"} $kind]
    set low [norton_current [dict get $lna i_mix_low] $z_lna $z_mix]
    set high [norton_current [dict get $lna i_mix_high] $z_lna $z_mix]
    set probe [probes xsat_mq1]
    set r [format %.8g $r]
    set value [format %.8g $value]
    set low [format %.8g $low]
    set high [format %.8g $high]

    set text [deck "iwafe mixer block runs from a source like the LNA" [subst -nocommands {
.include mixer_side.spice
.param inorton=$low

vdd vdd 0 {vdd}
iref vdd iref 50u

inor vdd norton dc 0 sin(0 {inorton} 2.40e9)
rnor norton vdd $r
$element $value
vmix norton mix_in 0

.include benches/lo.spice

xfe vdd 0 iref mix_in lop lon ifp ifn iwafe_mixer_side

rif ifp ifn 2k
cif ifp ifn 2p

$probe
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

* Two drive levels, 15 ns settling and one IF period
save i(vmix) v(ifp) v(ifn)
option gear
shell rm -f mixer_low.dat mixer_high.dat
tran 4.17p 48.4n 14.5n 8.33p
wrdata mixer_low.dat i(vmix) v(ifp) v(ifn)
alterparam inorton=$high
reset
option gear
tran 4.17p 48.4n 14.5n 8.33p
wrdata mixer_high.dat i(vmix) v(ifp) v(ifn)
.endc
.end
}] $includes]
    set log [simulate mixer $text {mixer_low.dat mixer_high.dat}]
    return [list $log [dict create norton_ohms $r norton_kind $kind norton_value $value \
        norton_low $low norton_high $high]]
}

# The whole front end at -50 dBm, as the conv bench builds it, for the comparison alone
proc model::front_end_run {folder includes} {
    variable root
    set text [sweep::point_deck [file join $root benches conv.sp] \
        "iwafe front end at -50 dBm against the model" {} $includes]
    simulate front_end $text conv.dat
}

# The front end's held-state noise runs, without the noise bench's own
# conversion transient, whose gain comes from the block runs here
proc model::noise_runs {folder includes} {
    variable root
    set text [sweep::point_deck [file join $root benches nf_if.sp] \
        "iwafe front-end noise for the model" {} $includes]
    set text [cut $text {* Conversion gain, LO running} {wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)}]
    simulate nf_if $text {nf_if_rf_1 nf_if_rf_2 nf_if_rf_3 nf_if_if_3}
}

# LNA parameters: input network, and the transconductance from the pin to the
# mixer input with its cubic term
proc model::lna_parameters {folder log} {
    variable lna_window
    lassign $lna_window t0 periods
    set t1 [expr {$t0 + $periods / 2.40e9}]
    set p [dict create]

    set table [measure::read_table [file join $folder zin.dat]]
    lassign [series_rlc [dict get $table frequency] [dict get $table zin_re] [dict get $table zin_im]] r l c
    dict set p r_in $r
    dict set p l_in $l
    dict set p c_in $c

    set levels {}
    foreach name {lna_low lna_high} {
        set table [measure::read_table [file join $folder $name.dat]]
        set emf [amplitude $table v(rf_source) 2.40e9 $t0 $t1]
        set v_rf [amplitude $table v(rf) 2.40e9 $t0 $t1]
        set i_mix [amplitude $table i(v.xfe.xcore.vmix) 2.40e9 $t0 $t1]
        lappend levels [list $emf $v_rf $i_mix]
    }
    lassign $levels low high
    lassign $low e_low v_low i_low
    lassign $high e_high v_high i_high
    lassign [cubic_fit $v_low [expr {$i_low / $v_low}] $v_high [expr {$i_high / $v_high}]] g_m k3_lna
    dict set p g_m $g_m
    dict set p k3_lna $k3_lna
    dict set p pin_share [expr {$v_low / $e_low}]
    dict set p i_mix_low $i_low
    dict set p i_mix_high $i_high
    foreach name {z_lna_re z_lna_im z_mix_re z_mix_im} {
        dict set p $name [printed $log $name]
    }
    return $p
}

# Mixer parameters: transimpedance to the IF with its cubic term, the load
# across the quad outputs, the followers and the switching
proc model::mixer_parameters {folder log} {
    variable two_pi
    variable root
    variable load_ohms
    variable load_farads
    set t0 [lindex $::conv_window 0]
    set t1 [expr {$t0 + [lindex $::conv_window 1] / 30e6}]
    set p [dict create]

    set levels {}
    foreach name {mixer_low mixer_high} {
        set table [measure::read_table [file join $folder $name.dat]]
        set i_mix [amplitude $table i(vmix) 2.40e9 $t0 $t1]
        set v_if [if_amplitude $table 30e6 $t0 $t1]
        lappend levels [list $i_mix $v_if]
    }
    lassign $levels low high
    lassign $low i_low if_low
    lassign $high i_high if_high
    lassign [cubic_fit $i_low [expr {$if_low / $i_low}] $i_high [expr {$if_high / $i_high}]] z_conv k3_mix
    dict set p k3_mix $k3_mix
    dict set p mixer_ohms $z_conv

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
    return $p
}

# White input noise from the single-sideband noise figure to the IF, with
# the conversion gain from the source EMF that the block runs give
proc model::noise_parameters {folder p} {
    variable boltzmann
    set gain [expr {[dict get $p pin_share] * [dict get $p g_m] * [dict get $p mixer_ohms]}]
    set noise [nf_if::estimate $folder $gain]
    set factor [dict get $noise ssb]
    return [dict create \
        nf_ssb_db [nf_if::factor_db $factor] \
        vn_in [expr {sqrt(4.0 * $boltzmann * 290.0 * 50.0 * ($factor - 1.0))}]]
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

    # Block runs
    set lna [lna_parameters $folder [lna_runs $folder $includes]]
    lassign [mixer_runs $folder $includes $lna] log source
    set p [dict merge $lna [mixer_parameters $folder $log] $source]
    noise_runs $folder $includes
    set p [dict merge $p [noise_parameters $folder $p]]

    set channel [open [file join $folder parameters.txt] w]
    dict for {name value} $p {
        if {[string is double -strict $value]} {
            set value [format %.6g $value]
        }
        puts $channel "$name $value"
    }
    close $channel

    # The model, and the whole front end that no parameter came from
    model_runs $folder $p
    front_end_run $folder $includes
    set t0 [lindex $::conv_window 0]
    set periods [lindex $::conv_window 1]
    lassign [conversion_gain [file join $folder conv.dat] $t0 $periods] rf_pin if_out transistor_gain
    lassign [conversion_gain [file join $folder model_conv.dat] $t0 $periods] rf if gain
    lassign [two_tone $folder cascade] iip3 slope
    lassign [two_tone $folder lna] lna_iip3 lna_slope

    measure::report transistor_gain_db $transistor_gain
    measure::report gain_db $gain
    measure::report gain_error_db [expr {abs($gain - $transistor_gain)}]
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
    measure::report lna_out_re_ohms [dict get $p z_lna_re]
    measure::report lna_out_im_ohms [dict get $p z_lna_im]
}

if {[info script] eq $::argv0} {
    if {[catch model::main message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

# Fundamental gain of a1 (x + k3 x^3) at amplitude A
proc cubic_gain {a1 k3 amplitude} {
    expr {$a1 * (1.0 + 0.75 * $k3 * $amplitude ** 2)}
}

# Series R, L, C impedances at a list of frequencies
proc series_points {r l c frequencies} {
    set pi2 [expr {2.0 * acos(-1.0)}]
    set resistances {}
    set reactances {}
    foreach f $frequencies {
        set w [expr {$pi2 * $f}]
        lappend resistances $r
        lappend reactances [expr {$w * $l - 1.0 / ($w * $c)}]
    }
    return [list $resistances $reactances]
}

set band {2.40e9 2.42e9 2.44e9 2.46e9 2.48e9}

test cubic-1.1 {gain and a compressive cubic term come back from two levels} -body {
    set low [cubic_gain 0.052 -300.0 7e-3]
    set high [cubic_gain 0.052 -300.0 22e-3]
    lassign [model::cubic_fit 7e-3 $low 22e-3 $high] a1 k3
    format "%.4f %.1f" $a1 $k3
} -result {0.0520 -300.0}

test cubic-1.2 {an expanding stage keeps its sign} -body {
    lassign [model::cubic_fit 1e-3 [cubic_gain 2.0 50.0 1e-3] 1e-2 [cubic_gain 2.0 50.0 1e-2]] a1 k3
    format "%.3f %.2f" $a1 $k3
} -result {2.000 50.00}

test cubic-1.3 {a factor of 2 in the cubic term moves the intercept by 3 dB} -body {
    set one [model::intercept_amplitude -300.0]
    set two [model::intercept_amplitude -600.0]
    format "%.2f" [expr {20.0 * log10($one / $two)}]
} -result {3.01}

test cubic-1.4 {the intercept amplitude of k3 = -4/3 is 1} -body {
    format "%.6f" [model::intercept_amplitude [expr {-4.0 / 3.0}]]
} -result {1.000000}

test cubic-1.5 {levels given the wrong way round are refused} -body {
    model::cubic_fit 2e-2 1.0 1e-2 1.0
} -returnCodes error -match glob -result {the high amplitude*}

test cubic-1.6 {a linear stage has no intercept} -body {
    model::intercept_amplitude 0
} -returnCodes error -result {a linear stage has no intercept}

test cubic-1.7 {a garbled gain is refused} -body {
    model::cubic_fit 1e-3 nan 1e-2 1.0
} -returnCodes error -match glob -result {*not a finite number*}

test rlc-1.1 {series R, L and C come back from the band} -body {
    lassign [series_points 47.0 6.2e-9 0.71e-12 $band] resistances reactances
    lassign [model::series_rlc $band $resistances $reactances] r l c
    format "%.2f %.3f %.4f" $r [expr {$l * 1e9}] [expr {$c * 1e12}]
} -result {47.00 6.200 0.7100}

test rlc-1.2 {twice the inductance is told apart} -body {
    lassign [series_points 47.0 12.4e-9 0.71e-12 $band] resistances reactances
    lassign [model::series_rlc $band $resistances $reactances] r l c
    format "%.3f" [expr {$l * 1e9}]
} -result {12.400}

test rlc-1.3 {a capacitive-only input is no series R, L and C} -body {
    lassign [series_points 47.0 1e-15 0.71e-12 $band] resistances reactances
    set reactances [lmap x $reactances {expr {$x * 0.5 - 2000.0}}]
    model::series_rlc $band $resistances $reactances
} -returnCodes error -match glob -result {the input is no series R, L and C*}

test rlc-1.4 {one frequency is not enough} -body {
    model::series_rlc {2.44e9} {47} {1}
} -returnCodes error -match glob -result {need two or more points*}

test lo-1.1 {the LO drive is read from its bench file} -body {
    set drive [model::lo_drive [file join $root benches lo.spice]]
    format "%.4g %.4g %.4g" [dict get $drive flo] [dict get $drive edge] [dict get $drive alo]
} -result {2.37e+09 5e-11 0.37}

test lo-1.2 {a drive file without the amplitude fails} -setup {
    set channel [file tempfile path iwafe_lo]
    puts $channel ".param flo=2.37e9\n.param edge=50p\n"
    close $channel
} -body {
    model::lo_drive $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no value for alo}

test lo-1.3 {a hard-switched quad gives 2/pi whatever the edges} -body {
    set drive [dict create flo 2.37e9 edge 50e-12 alo 0.37]
    format "%.4f" [model::switching_factor $drive 1e-5]
} -result {0.6366}

test lo-1.4 {a wide switching width is linear in the LO} -body {
    set drive [dict create flo 2.37e9 edge 50e-12 alo 0.37]
    set x [expr {acos(-1.0) * 50e-12 * 2.37e9}]
    set expected [expr {0.5 * 2.0 * 0.37 * 4.0 / acos(-1.0) * sin($x) / $x / 100.0}]
    format "%.5f %.5f" [model::switching_factor $drive 100.0] $expected
} -result {0.00460 0.00460}

test probe-1.1 {the probed front end puts an ammeter ahead of the mixer} -body {
    set text [model::probed_front_end]
    list [regexp -line {^vmix lna_out mix_in 0$} $text] \
        [regexp -line {^xmix vdd vss mix_in lop lon } $text] \
        [regexp -line {^\.subckt iwafe vdd} $text] \
        [regexp -line {^\.include .*iwafe_core} $text]
} -result {1 1 1 0}

test probe-1.2 {a core without its mixer line fails} -setup {
    set saved $model::root
    set model::root [file join [tcltest::temporaryDirectory] fake_root]
    file mkdir [file join $model::root netlist]
    foreach name {iwafe_core iwafe} {
        set channel [open [file join $model::root netlist $name.spice] w]
        puts $channel ".subckt $name a b\nr1 a b 1k\n.ends"
        close $channel
    }
} -body {
    model::probed_front_end
} -cleanup {
    set model::root $saved
    file delete -force [file join [tcltest::temporaryDirectory] fake_root]
} -returnCodes error -result {netlist/iwafe_core.spice has 0 xmix lines, not one}

test cut-1.1 {lines from the first to the last are taken out, both included} -body {
    model::cut "* deck\nr1 a b 1k\n* gain\ntran 1p 1n\nwrdata x.dat v(a)\n.endc" {* gain} {wrdata x.dat v(a)}
} -result "* deck\nr1 a b 1k\n.endc"

test cut-1.2 {a first line that is not in the bench fails} -body {
    model::cut "* deck\nwrdata x.dat v(a)" {* gain} {wrdata x.dat v(a)}
} -returnCodes error -result {"* gain" is in the bench 0 times, not once}

test cut-1.3 {a last line twice in the bench fails} -body {
    model::cut "* gain\nwrdata x\nwrdata x" {* gain} {wrdata x}
} -returnCodes error -result {"wrdata x" is in the bench 2 times, not once}

test cut-1.4 {a last line ahead of the first fails} -body {
    model::cut "wrdata x\n* gain" {* gain} {wrdata x}
} -returnCodes error -result {"wrdata x" comes before "* gain" in the bench}

test cut-1.5 {the noise bench still has its conversion transient between the two lines the model bench cuts at} -body {
    set body [model::read_text [file join $root benches nf_if.sp]]
    set body [model::cut $body {* Conversion gain, LO running} {wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)}]
    list [regexp -line {^\s*tran } $body] [regexp -line {^\s*noise } $body] [regexp -line {^\.endc$} $body]
} -result {0 1 1}

# Norton sources

test norton-1.1 {an inductive source comes back as R in parallel with L} -body {
    # 200 ohm in parallel with 10 nH at 2.40 GHz, as a series impedance
    set w [expr {2.0 * acos(-1.0) * 2.40e9}]
    set z [model::cinv [list [expr {1.0 / 200.0}] [expr {-1.0 / ($w * 10e-9)}]]]
    lassign [model::norton $z 2.40e9] r kind value
    format "%.3f %s %.4f" $r $kind [expr {$value * 1e9}]
} -result {200.000 l 10.0000}

test norton-1.2 {a capacitive source comes back as R in parallel with C} -body {
    set w [expr {2.0 * acos(-1.0) * 2.40e9}]
    set z [model::cinv [list [expr {1.0 / 300.0}] [expr {$w * 0.5e-12}]]]
    lassign [model::norton $z 2.40e9] r kind value
    format "%.3f %s %.4f" $r $kind [expr {$value * 1e12}]
} -result {300.000 c 0.5000}

test norton-1.3 {the sign of the reactance picks the element} -body {
    list [lindex [model::norton {58.8 110.5} 2.40e9] 1] [lindex [model::norton {58.8 -110.5} 2.40e9] 1]
} -result {l c}

test norton-1.4 {the LNA output impedance of the tt block run gives 266 ohm and 9.4 nH} -body {
    lassign [model::norton {58.8485 110.487} 2.40e9] r kind value
    format "%.1f %s %.3f" $r $kind [expr {$value * 1e9}]
} -result {266.3 l 9.405}

test norton-1.5 {a source with negative resistance is refused} -body {
    model::norton {-20.0 50.0} 2.40e9
} -returnCodes error -match glob -result {*has no positive resistance}

test norton-1.6 {a garbled impedance is refused} -body {
    model::norton {58.8 nan} 2.40e9
} -returnCodes error -match glob -result {*not a finite number*}

test norton-1.7 {an impedance without its imaginary part is refused} -body {
    model::norton {58.8} 2.40e9
} -returnCodes error -match glob -result {source impedance is not a complex value*}

test norton-2.1 {the Norton current carries the load current through the divider} -body {
    # 3 + 4j against 3 - 4j: |6| / |5|
    format "%.6f" [model::norton_current 1e-3 {3.0 4.0} {3.0 -4.0}]
} -result {0.001200}

test norton-2.2 {a load of the source's own impedance doubles the current} -body {
    format "%.6f" [model::norton_current 1e-3 {50.0 20.0} {50.0 20.0}]
} -result {0.002000}

test norton-2.3 {a source of zero impedance is refused} -body {
    model::norton_current 1e-3 {0.0 0.0} {50.0 0.0}
} -returnCodes error -match glob -result {source impedance magnitude must be above zero*}

test norton-2.4 {a missing load current is refused} -body {
    model::norton_current {} {50.0 0.0} {50.0 0.0}
} -returnCodes error -match glob -result {load current is not a finite number*}

# The mixer side of the core and the probes

test mixer_side-1.1 {the core loses its LNA and the wire loads on the LNA's nets} -body {
    set text [model::mixer_side]
    list [regexp -line {^xlna\s} $text] \
        [regexp -line {^xwire_(gate|source|d1|s2|lna_out)\s} $text] \
        [regexp -line {^xwire_mixp mixp vss } $text] \
        [regexp -line {^xmix vdd vss lna_out lop lon } $text] \
        [regexp -line {^\.subckt iwafe_core_mixer vdd vss iref lna_out lop lon ifp ifn$} $text] \
        [regexp -line {^xcore vdd vss iref lna_out lop lon ifp ifn iwafe_core_mixer$} $text] \
        [llength [regexp -all -line -inline {^\.ends} $text]]
} -result {0 0 1 1 1 1 2}

test mixer_side-1.2 {a core without its LNA line fails} -setup {
    set saved $model::root
    set model::root [file join [tcltest::temporaryDirectory] fake_root]
    file mkdir [file join $model::root netlist]
    set channel [open [file join $model::root netlist iwafe_core.spice] w]
    puts $channel ".subckt iwafe_core vdd vss lna_out\nxmix vdd vss lna_out iwafe_mixer\n.ends"
    close $channel
} -body {
    model::mixer_side
} -cleanup {
    set model::root $saved
    file delete -force [file join [tcltest::temporaryDirectory] fake_root]
} -returnCodes error -result {netlist/iwafe_core.spice has 0 xlna lines, not one}

test mixer_side-1.3 {a core whose mixer leaves a port unused fails} -setup {
    set saved $model::root
    set model::root [file join [tcltest::temporaryDirectory] fake_root]
    file mkdir [file join $model::root netlist]
    set channel [open [file join $model::root netlist iwafe_core.spice] w]
    puts $channel [join {
        ".subckt iwafe_core vdd vss iref gate lna_out lop lon ifp ifn"
        "xbias vdd vss iref vg iwafe_bias"
        "xlna vdd vss gate lna_out vg iwafe_lna"
        "xmix vdd vss lna_out lop mixp mixn iwafe_mixer"
        "xbuf vdd vss mixp mixn ifp ifn iwafe_ifbuf"
        ".ends"
    } \n]
    close $channel
} -body {
    model::mixer_side
} -cleanup {
    set model::root $saved
    file delete -force [file join [tcltest::temporaryDirectory] fake_root]
} -returnCodes error -match glob -result {the core less its LNA has the ports "vdd vss iref lna_out lop ifp ifn"*}

test probes-1.1 {only the named probe is kept, with the probe subcircuits} -body {
    set text [model::probes xsat_mq1]
    list [llength [regexp -all -line -inline {^xsat_} $text]] \
        [regexp -line {^xsat_mq1 xfe\.xcore\.mixp } $text] \
        [regexp -line {^\.subckt nsat } $text]
} -result {1 1 1}

test probes-1.2 {a probe that is not in the file fails} -body {
    model::probes {xsat_mq1 xsat_mq9}
} -returnCodes error -result {benches/saturation.spice does not hold the probe xsat_mq9 once}

# Parameters from block runs, on waveforms written by the test

# A wrdata table of sines: each column is {name amplitude frequency phase}
# and an optional offset, over a window from t0 to t1 at a fixed step
proc sine_table {path t0 t1 step columns} {
    set pi2 [expr {2.0 * acos(-1.0)}]
    set channel [open $path w]
    puts $channel " time [join [lmap column $columns {lindex $column 0}] { }]"
    set count [expr {int(round(($t1 - $t0) / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$t0 + $n * $step}]
        set row [list [format %.10e $t]]
        foreach column $columns {
            lassign $column name amplitude frequency phase offset
            if {$offset eq ""} {
                set offset 0.0
            }
            lappend row [format %.10e [expr {$offset + $amplitude * sin($pi2 * $frequency * $t + $phase)}]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

# LNA runs: pin at half the EMF, the mixer current from a1 (v + k3 v^3)
proc lna_case {folder g_m k3} {
    lassign $model::lna_window t0 periods
    set t1 [expr {$t0 + $periods / 2.40e9}]
    foreach {name pin} {lna_low 1e-3 lna_high 30e-3} {
        set current [expr {$g_m * $pin * (1.0 + 0.75 * $k3 * $pin ** 2)}]
        sine_table [file join $folder $name.dat] [expr {$t0 - 0.1e-9}] [expr {$t1 + 0.05e-9}] 1e-12 [list \
            [list v(rf_source) [expr {2.0 * $pin}] 2.40e9 0.0] \
            [list v(rf) $pin 2.40e9 0.3] \
            [list i(v.xfe.xcore.vmix) $current 2.40e9 -1.2]]
    }
    lassign [series_points 47.0 6.2e-9 0.71e-12 $::band] resistances reactances
    set channel [open [file join $folder zin.dat] w]
    puts $channel " frequency zin_re zin_im"
    foreach f $::band r $resistances x $reactances {
        puts $channel "$f $r $x"
    }
    close $channel
}

set lna_log "z_lna_re = 5.8848e+01\nz_lna_im = 1.1048e+02\nz_mix_re = 7.0642e+01\nz_mix_im = -1.3250e+02\n"

test lna-1.1 {transconductance, a compressive cubic term and the input network come back} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_lna]
    file mkdir $folder
    lna_case $folder 0.065 -100.0
} -body {
    set p [model::lna_parameters $folder $lna_log]
    format "%.3f %.1f %.3f %.2f %.3f %.4f %.1f" [expr {[dict get $p g_m] * 1e3}] [dict get $p k3_lna] \
        [dict get $p pin_share] [dict get $p r_in] [expr {[dict get $p l_in] * 1e9}] \
        [expr {[dict get $p c_in] * 1e12}] [dict get $p z_mix_im]
} -cleanup {
    file delete -force $folder
} -result {65.000 -100.0 0.500 47.00 6.200 0.7100 -132.5}

test lna-1.2 {an expanding LNA keeps its sign, and twice the transconductance reads twice} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_lna]
    file mkdir $folder
    lna_case $folder 0.130 50.0
} -body {
    set p [model::lna_parameters $folder $lna_log]
    format "%.3f %.1f" [expr {[dict get $p g_m] * 1e3}] [dict get $p k3_lna]
} -cleanup {
    file delete -force $folder
} -result {130.000 50.0}

test lna-1.3 {a missing high-level table fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_lna]
    file mkdir $folder
    lna_case $folder 0.065 -100.0
    file delete [file join $folder lna_high.dat]
} -body {
    model::lna_parameters $folder $lna_log
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no such table:*lna_high.dat}

test lna-1.4 {an output impedance that was not printed fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_lna]
    file mkdir $folder
    lna_case $folder 0.065 -100.0
} -body {
    model::lna_parameters $folder "z_lna_re = 58.8\nz_mix_re = 70.6\nz_mix_im = -132.5\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no value printed for z_lna_im}

# Mixer runs: the IF from z (i + k3 i^3), split over ifp and ifn about 0.54 V
proc mixer_case {folder z_conv k3} {
    set t0 [lindex $::conv_window 0]
    set t1 [expr {$t0 + [lindex $::conv_window 1] / 30e6}]
    foreach {name current} {mixer_low 64e-6 mixer_high 640e-6} {
        set half [expr {0.5 * $z_conv * $current * (1.0 + 0.75 * $k3 * $current ** 2)}]
        sine_table [file join $folder $name.dat] [expr {$t0 - 0.5e-9}] [expr {$t1 + 0.05e-9}] 2e-12 [list \
            [list i(vmix) $current 2.40e9 0.7] \
            [list v(ifp) $half 30e6 0.2 0.54] \
            [list v(ifn) [expr {-$half}] 30e6 0.2 0.54]]
    }
}

# The load across the quad outputs is 700 ohm with 1 pF at 30 MHz, the
# followers 0.8 of it, 200 ohm a side behind 2 kohm and 2 pF
proc mixer_log {} {
    set w [expr {2.0 * acos(-1.0) * 30e6}]
    lassign [model::cinv [list [expr {1.0 / 700.0}] [expr {$w * 1e-12}]]] zx_re zx_im
    set y_out [list [expr {1.0 / 400.0 + 1.0 / 2000.0}] [expr {$w * 2e-12}]]
    lassign [model::cinv $y_out] zo_re zo_im
    set h [model::cmul {0.8 0.0} [model::cmul [model::cinv $y_out] {2.5e-3 0.0}]]
    set text ""
    foreach {name value} [list quad_width 0.16 if_common 0.54 lo_divider 0.85 \
            zx_re $zx_re zx_im $zx_im hx_re [lindex $h 0] hx_im [lindex $h 1] zo_re $zo_re zo_im $zo_im] {
        append text "$name = [format %.10e $value]\n"
    }
    return $text
}

test mixer-1.1 {transimpedance, cubic term, load and followers come back} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_mixer]
    file mkdir $folder
    mixer_case $folder 127.0 -5e4
} -body {
    set p [model::mixer_parameters $folder [mixer_log]]
    format "%.1f %.3g %.1f %.3f %.4f %.1f %.3f %.2f" [dict get $p mixer_ohms] [dict get $p k3_mix] \
        [dict get $p r_load] [expr {[dict get $p c_load] * 1e12}] [dict get $p a_out] \
        [dict get $p r_out] [dict get $p v_cm] [expr {[dict get $p v_sw] * 1e3}]
} -cleanup {
    file delete -force $folder
} -result {127.0 -5e+04 700.0 1.000 0.8000 200.0 0.540 188.24}

test mixer-1.2 {the steered share is the transimpedance over the switching, load and follower terms} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_mixer]
    file mkdir $folder
    mixer_case $folder 254.0 -5e4
} -body {
    set log [mixer_log]
    set p [model::mixer_parameters $folder $log]
    set z_x [model::cabs [list [model::printed $log zx_re] [model::printed $log zx_im]]]
    set h [model::cabs [list [model::printed $log hx_re] [model::printed $log hx_im]]]
    format "%.1f %.3f" [dict get $p mixer_ohms] \
        [expr {[dict get $p g_mix] * [dict get $p k_sw] * $z_x * $h / 254.0}]
} -cleanup {
    file delete -force $folder
} -result {254.0 1.000}

test mixer-1.3 {an expanding mixer keeps its sign} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_mixer]
    file mkdir $folder
    mixer_case $folder 127.0 2e4
} -body {
    format "%.3g" [dict get [model::mixer_parameters $folder [mixer_log]] k3_mix]
} -cleanup {
    file delete -force $folder
} -result {2e+04}

test mixer-1.4 {a garbled switching width fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_mixer]
    file mkdir $folder
    mixer_case $folder 127.0 -5e4
} -body {
    model::mixer_parameters $folder [string map {"quad_width = 1.6" "quad_width = nan1.6"} [mixer_log]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {quad_width is not a finite number*}

test mixer-1.5 {a mixer table without the IF fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_mixer]
    file mkdir $folder
    mixer_case $folder 127.0 -5e4
    set channel [open [file join $folder mixer_low.dat] w]
    puts $channel " time i(vmix)\n1.5e-08 0.0\n4.9e-08 0.0"
    close $channel
} -body {
    model::mixer_parameters $folder [mixer_log]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*v(ifp)*}

test printed-1.1 {a printed scalar is read back} -body {
    model::printed "x = 1\nquad_width = 1.5960950794e-01\n" quad_width
} -result {0.15960950794}

test printed-1.2 {a scalar that was not printed fails} -body {
    model::printed "quad_width = 0.16\n" lo_divider
} -returnCodes error -result {no value printed for lo_divider}

test simulate-1.1 {a deck that asks for a missing vector fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_sim]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    model::simulate bad "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {bad: *}

test simulate-1.2 {a good deck passes and its log is returned} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_sim]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    model::printed [model::simulate good "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet half = v(a) / 2\nprint half\n.endc\n.end\n"] half
} -cleanup {
    cd $here
    file delete -force $folder
} -result {0.5}

test simulate-1.3 {an output the deck does not write fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] model_sim]
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    model::simulate quiet "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" quiet.dat
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {quiet: ngspice wrote no quiet.dat}

cleanupTests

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

test substitute-1.1 {one line of a bench is replaced whole} -body {
    model::substitute "* deck\n.include netlist/iwafe.spice\nr1 a b 1k" {.include netlist/iwafe.spice} {.include probed.spice}
} -result "\n* deck\n.include probed.spice\nr1 a b 1k\n"

test substitute-1.2 {a line that is not in the bench fails} -body {
    model::substitute "* deck\nr1 a b 1k" {.include netlist/iwafe.spice} {.include probed.spice}
} -returnCodes error -result {".include netlist/iwafe.spice" is in the bench 0 times, not once}

test substitute-1.3 {a line twice in the bench fails} -body {
    model::substitute "save v(a)\nsave v(a)" {save v(a)} {save v(b)}
} -returnCodes error -result {"save v(a)" is in the bench 2 times, not once}

test substitute-1.4 {the noise bench still has the three lines the model bench replaces} -body {
    set channel [open [file join $root benches nf_if.sp] r]
    set body [read $channel]
    close $channel
    set body [model::substitute $body {.include netlist/iwafe.spice} {.include probed.spice}]
    set body [model::substitute $body {save v(rf_source) v(ifp) v(ifn)} {save v(rf)}]
    set body [model::substitute $body {wrdata nf_if_conv.dat v(rf_source) v(ifp) v(ifn)} {wrdata x}]
    regexp -line {^\.include probed\.spice$} $body
} -result 1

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

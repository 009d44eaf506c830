package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches conv.tcl]
source [file join $root benches nf_if.tcl]

# A conv-style waveform file: RF pin sine, and the IF split over ifp and ifn
proc conv_file {rf_amplitude if_amplitude {columns {v(rf) v(ifp) v(ifn)}}} {
    set pi [expr {acos(-1.0)}]
    set channel [file tempfile path iwafe_conv]
    puts $channel " time [join $columns { }]"
    set step 4.1e-12
    for {set n 0} {$n < 24000} {incr n} {
        set t [expr {29.5e-9 + $n * $step}]
        set rf [expr {$rf_amplitude * sin(2 * $pi * 2.40e9 * $t)}]
        set half [expr {0.5 * $if_amplitude * sin(2 * $pi * 30e6 * $t + 0.4)}]
        puts $channel [format "%.10e %.10e %.10e %.10e" $t $rf [expr {0.55 + $half}] [expr {0.55 - $half}]]
    }
    close $channel
    return $path
}

test conv-1.1 {a gain of 20 dB comes back from a known IF and RF} -setup {
    set path [conv_file 1e-3 10e-3]
} -body {
    lassign [conversion_gain $path 30e-9 2] rf if gain
    format "%.3f %.3f %.2f" [expr {$rf * 1e3}] [expr {$if * 1e3}] $gain
} -cleanup {
    file delete $path
} -result {1.000 10.000 20.00}

test conv-1.2 {twice the IF reads 6 dB more, not the same} -setup {
    set path [conv_file 1e-3 20e-3]
} -body {
    format "%.2f" [lindex [conversion_gain $path 30e-9 2] 2]
} -cleanup {
    file delete $path
} -result {26.02}

test conv-1.3 {a window of one and a half IF periods is refused} -setup {
    set path [conv_file 1e-3 10e-3]
} -body {
    conversion_gain $path 30e-9 1.5
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*whole*}

test conv-1.4 {a file without the IF columns fails} -setup {
    set path [conv_file 1e-3 10e-3 {v(rf) v(outp) v(outn)}]
} -body {
    conversion_gain $path 30e-9 2
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*ifp*}

test conv-1.5 {a missing file fails} -body {
    conversion_gain [file join $root tests cases no_such_conv.dat] 30e-9 2
} -returnCodes error -match glob -result {*}

# Held-state noise estimate
set source_noise [expr {sqrt(4.0 * $measure::boltzmann * 290.0 * 50.0)}]

test nf_if-1.1 {a noiseless front end with the image at full gain reads 3 dB SSB and 0 dB DSB} -body {
    set tiny 1e-30
    set state [nf_if::state_noise $tiny $tiny $tiny 1.0 10.0]
    format "%.4f %.4f" [dict get $state ssb] [dict get $state dsb]
} -result {2.0000 1.0000}

test nf_if-1.2 {direct IF noise equal to the source noise times the gain adds exactly one} -body {
    set tiny 1e-30
    set gain 5.0
    set state [nf_if::state_noise $tiny $tiny [expr {$source_noise * $gain}] 1e-6 $gain]
    format "%.4f" [dict get $state ssb]
} -result {2.0000}

test nf_if-1.3 {signal noise counts once and image noise counts r squared} -body {
    set tiny 1e-30
    set state [nf_if::state_noise $source_noise [expr {2 * $source_noise}] $tiny 0.5 1.0]
    # 1 + 0.25 for the source, 1 for the signal band, 0.25 * 4 for the image band
    format "%.4f" [dict get $state ssb]
} -result {3.2500}

test nf_if-1.4 {a negative density is refused} -body {
    nf_if::state_noise -1e-9 1e-9 1e-9 1.0 1.0
} -returnCodes error -match glob -result {*}

cleanupTests

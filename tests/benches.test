package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches conv.tcl]
source [file join $root benches nf_if.tcl]
source [file join $root benches margins.tcl]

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

# A noise spectrum as the deck writes it: a whole-device line beside its
# named sources (flicker twice), a plain resistor, and a name with spaces
proc spectrum_file {{total_offset 0.0} {total_name onoise_spectrum}} {
    set channel [file tempfile path iwafe_noise]
    puts $channel [join [subst {
        frequency frequency inoise_spectrum
        onoise_n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos
        onoise_n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos_idid
        onoise_n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos_flicker
        onoise_n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos_flicker
        onoise_r.xfe.xlg.r1
        onoise_n.xfe.xcore.xmix.xrldp.nr1
        {onoise_n.xfe.xcore.xmix.xrldp.nr1_end 1 parasitic shot noise}
        $total_name
    }]]
    # mqa: 3 and 4 in squares, 5; r1 12; total 13 and gain 2, then all doubled
    foreach {frequency scale} {2.34e9 1.0 2.40e9 2.0} {
        set values [list $frequency $frequency [expr {6.5 * $scale}] [expr {9.0 * $scale}] \
            [expr {3.0 * $scale}] 0.0 [expr {4.0 * $scale}] [expr {12.0 * $scale}] 7.0 0.0 \
            [expr {13.0 * $scale + $total_offset}]]
        puts $channel [join $values " "]
    }
    close $channel
    return $path
}

test nf_if-1.1 {named sources add in squares, whole-device lines are dropped} -setup {
    set path [spectrum_file]
} -body {
    set spectrum [nf_if::read_spectrum $path]
    list [dict get $spectrum gain] \
        [dict get $spectrum powers xfe.xcore.xmix.xmqa] \
        [dict get $spectrum powers xfe.xlg] \
        [dict get $spectrum powers xfe.xcore.xmix.xrldp]
} -cleanup {
    file delete $path
} -result {{2.0 2.0} {25.0 100.0} {144.0 576.0} {0.0 0.0}}

test nf_if-1.2 {generators that do not make up the total are refused} -setup {
    set path [spectrum_file 1.0]
} -body {
    nf_if::read_spectrum $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*generators add to*}

test nf_if-1.3 {a table without the total is refused} -setup {
    set path [spectrum_file 0.0 onoise_sum]
} -body {
    nf_if::read_spectrum $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no column onoise_spectrum*}

test nf_if-1.4 {an element that extraction puts at a leaf's own level joins that leaf's group} -body {
    list [nf_if::group xfe.xcore.xbias] [nf_if::group xfe.xcore.xmix.x12] [nf_if::group xfe.xcore.xmix.xmqa]
} -result {bias mixer_other tail_sinks}

test nf_if-1.5 {an instance outside every group is refused} -body {
    nf_if::group xstray
} -returnCodes error -match glob -result {*belongs to no group*}

# Spectra built directly: gains at 2.34 and 2.40 GHz, powers by instance
set source_power [expr {4.0 * $measure::boltzmann * 290.0 * 50.0}]
proc spectrum {frequencies gains powers} {
    dict create frequency $frequencies gain $gains powers $powers
}
proc rf_spectrum {image_gain powers} {
    spectrum {2.34e9 2.40e9} [list $image_gain 10.0] $powers
}
set tiny {a {1e-40 1e-40}}
set quiet_if [spectrum {30e6 31e6} {1.0 1.0} $tiny]

test nf_if-2.1 {a noiseless front end with the image at full gain reads 3 dB SSB and 0 dB DSB} -body {
    set noise [nf_if::state_noise [rf_spectrum 10.0 $tiny] [rf_spectrum 10.0 $tiny] $quiet_if 5.0]
    format "%.4f %.4f" [dict get $noise ssb] [dict get $noise dsb]
} -result {2.0000 1.0000}

test nf_if-2.2 {noise ahead of the switches counts in both bands, referred by the signal gain} -body {
    # source noise times the gain in the signal band, four times that in the image band
    set signal [expr {$source_power * 100.0}]
    set noise [nf_if::state_noise [rf_spectrum 5.0 [list a [list [expr {4.0 * $signal}] $signal]]] \
        [rf_spectrum 5.0 $tiny] $quiet_if 5.0]
    # 1.25 for the source in both bands, 1 for the signal band, 4 for the image band
    format "%.4f %.4f" [dict get $noise ssb] [dict get $noise ratio]
} -result {6.2500 0.5000}

test nf_if-2.3 {a load's RF noise cancels against the off state and its IF noise counts once} -body {
    set load [list load [list [expr {$source_power * 50.0}] [expr {$source_power * 80.0}]]]
    set off_if [spectrum {30e6 31e6} {1.0 1.0} [list load [list [expr {$source_power * 9.0}] 0.0]]]
    set noise [nf_if::state_noise [rf_spectrum 10.0 $load] [rf_spectrum 10.0 $load] $off_if 3.0]
    format "%.4f" [dict get $noise ssb]
} -result {3.0000}

test nf_if-2.4 {a spectrum without the signal frequency is refused} -body {
    nf_if::state_noise [spectrum {2.34e9 2.41e9} {10.0 10.0} $tiny] [rf_spectrum 10.0 $tiny] $quiet_if 5.0
} -returnCodes error -match glob -result {no point at*}

test nf_if-2.5 {a negative conversion gain is refused} -body {
    nf_if::state_noise [rf_spectrum 10.0 $tiny] [rf_spectrum 10.0 $tiny] $quiet_if -5.0
} -returnCodes error -match glob -result {*}

# The whole estimate from a folder of spectra, with the conversion gain given
# Every held state reads like the off state, so only the IF noise is added:
# nine times the source's, referred by the gain. SSB is then 2 + 9 / G^2.
proc noise_folder {} {
    set folder [file join [tcltest::temporaryDirectory] nf_if_folder]
    file mkdir $folder
    foreach state {1 2 3} {
        set path [spectrum_file]
        file rename -force $path [file join $folder nf_if_rf_$state]
    }
    set density [expr {sqrt(9.0 * $::source_power)}]
    set channel [open [file join $folder nf_if_if_3] w]
    puts $channel " frequency frequency inoise_spectrum onoise_r.xfe.xcore.xbuf.r1 onoise_spectrum"
    foreach frequency {30e6 31e6} {
        puts $channel "$frequency $frequency 1.0 $density $density"
    }
    close $channel
    return $folder
}

test nf_if-3.1 {a given conversion gain refers the IF noise} -setup {
    set folder [noise_folder]
} -body {
    format "%.4f" [dict get [nf_if::estimate $folder 3.0] ssb]
} -cleanup {
    file delete -force $folder
} -result {3.0000}

test nf_if-3.2 {half the gain reads four times the IF noise} -setup {
    set folder [noise_folder]
} -body {
    format "%.4f" [dict get [nf_if::estimate $folder 1.5] ssb]
} -cleanup {
    file delete -force $folder
} -result {6.0000}

test nf_if-3.3 {a negative given gain is refused} -setup {
    set folder [noise_folder]
} -body {
    nf_if::estimate $folder -3.0
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {conversion gain must be above zero*}

test nf_if-3.4 {without a given gain the bench's own transient must be there} -setup {
    set folder [noise_folder]
} -body {
    nf_if::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no such table:*nf_if_conv.dat}

# Saturation margins
proc margins_file {text} {
    set channel [file tempfile path iwafe_margins]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test margins-1.1 {a negative margin is the least, after a positive one} -setup {
    set path [margins_file "mp0_margin_v = 7.91e-02\nmp0c_margin_v = -2.07e-02\nmq1_margin_v = 2.0e-01\n"]
} -body {
    margins::least [margins::table $path]
} -cleanup {
    file delete $path
} -result {-0.0207 mp0c}

test margins-1.2 {a negative margin is the least, before a positive one} -setup {
    set path [margins_file "mp0c_margin_v = -2.07e-02\nmp0_margin_v = 7.91e-02\n"]
} -body {
    margins::least [margins::table $path]
} -cleanup {
    file delete $path
} -result {-0.0207 mp0c}

test margins-1.3 {the smaller of two positive margins, in either order} -body {
    list [margins::least {a_margin_v 0.08 b_margin_v 0.05}] [margins::least {b_margin_v 0.05 a_margin_v 0.08}]
} -result {{0.05 b} {0.05 b}}

test margins-2.1 {a garbled line fails} -setup {
    set path [margins_file "mp0_margin_v = 7.91e-02\nmp0c_margin_v = nan\n"]
} -body {
    margins::table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a finite number*}

test margins-2.2 {a line that is not a margin fails} -setup {
    set path [margins_file "mp0_margin_v = 7.91e-02\nError: no such vector\n"]
} -body {
    margins::table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a margin line*}

test margins-2.3 {an empty table fails} -setup {
    set path [margins_file "\n"]
} -body {
    margins::table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no margins*}

test margins-2.4 {a missing table fails} -body {
    margins::table [file join $root tests cases no_such_margins.txt]
} -returnCodes error -match glob -result {no margins table*}

cleanupTests

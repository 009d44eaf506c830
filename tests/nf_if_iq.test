package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches nf_if_iq.tcl]

# Powers are in units of the source's own noise, referred to its EMF
set source_power [expr {4.0 * $measure::boltzmann * 290.0 * 50.0}]

# Generators of the tests: one ahead of the split, each path's mixer and follower
set lna xfe.xcore.xlna.x1
set mixer_i xfe.xcore.xmix.xmixi.xm5
set mixer_q xfe.xcore.xmix.xmixq.xm5
set follower_i xfe.xcore.xbufi.x1
set follower_q xfe.xcore.xbufq.x1

# Bands of one path (i or q) as nf_if::bands returns them, from referred
# powers in source units, the image band as the signal band unless given
# A path's loads and followers always reach its IF, so a trace of its own
# follower stands in the direct band unless that band is given.
proc bands {name gain powers {image {}} {direct {}} {ratio 1.0}} {
    global source_power lna mixer_i mixer_q follower_i follower_q
    if {$image eq ""} {
        set image $powers
    }
    if {$direct eq ""} {
        set direct [list [set follower_$name] 1e-6]
    }
    set result [dict create gain $gain ratio $ratio]
    foreach band {signal image direct} given [list $powers $image $direct] {
        set table [dict create]
        foreach instance [list $lna $mixer_i $mixer_q $follower_i $follower_q] {
            set value 0.0
            if {[dict exists $given $instance]} {
                set value [dict get $given $instance]
            }
            dict set table $instance [expr {$value * $source_power}]
        }
        dict set result $band $table
    }
    return $result
}

proc factor {bands_i bands_q {leak 0.0}} {
    format %.4f [dict get [nf_if_iq::combine $bands_i $bands_q $leak] factor]
}

# Every path must carry its own noise, or check_path refuses it as swapped
set own_i [list $mixer_i 1e-6 $follower_i 1e-6]
set own_q [list $mixer_q 1e-6 $follower_q 1e-6]

test combine-1.1 {noise ahead of the split counts as in one path, its image band rejected} -body {
    # added in power, both bands of the LNA would read 1 + (1 + 3) / 2
    factor [bands i 4.0 [concat $own_i [list $lna 1.0]] [concat $own_i [list $lna 3.0]]] \
        [bands q 4.0 [concat $own_q [list $lna 1.0]] [concat $own_q [list $lna 3.0]]]
} -result 2.0000

test combine-1.2 {common noise adds like the signal, so unequal gains leave it as in one path} -body {
    # added in power it would read 1 + 5/9
    factor [bands i 6.0 [concat $own_i [list $lna 1.0]]] [bands q 3.0 [concat $own_q [list $lna 1.0]]]
} -result 2.0000

test combine-1.3 {each path's own noise counts half, neither whole nor a quarter} -body {
    factor [bands i 4.0 [list $mixer_i 1.0 $follower_i 1e-6]] [bands q 4.0 [list $mixer_q 1.0 $follower_q 1e-6]]
} -result 2.0000

test combine-1.4 {own noise that reaches the other path counts there too, in power} -body {
    # mixer I: 2 at I, 2 at Q, so (2 + 2) / 4 in each band; mixer Q: 4 at Q, so 4 / 4 in each band
    factor [bands i 4.0 [list $mixer_i 2.0 $follower_i 1e-6]] \
        [bands q 4.0 [list $mixer_i 2.0 $mixer_q 4.0 $follower_q 1e-6]]
} -result 5.0000

test combine-1.5 {noise reaching the IF unconverted adds in power} -body {
    factor [bands i 4.0 $own_i {} [list $follower_i 3.0]] [bands q 4.0 $own_q {} [list $follower_q 5.0]]
} -result 3.0000

test combine-1.6 {the stronger path weighs more in power} -body {
    # weights 2/3 and 1/3: own noise 9 in each path gives 4 + 1
    factor [bands i 6.0 [list $mixer_i 4.5 $follower_i 1e-6]] [bands q 3.0 [list $mixer_q 4.5 $follower_q 1e-6]]
} -result 6.0000

test combine-1.7 {a finite image rejection lets the common image noise and the source's through} -body {
    # source image 1 and LNA image 3, both let through at 10%
    factor [bands i 4.0 [concat $own_i [list $lna 3.0]] [concat $own_i [list $lna 3.0]]] \
        [bands q 4.0 [concat $own_q [list $lna 3.0]] [concat $own_q [list $lna 3.0]]] 0.1
} -result 4.4000

test combine-1.8 {a negative common share, left by the off state, keeps its sign} -body {
    factor [bands i 4.0 [concat $own_i [list $lna -0.25 $mixer_i 1.0]]] \
        [bands q 4.0 [concat $own_q [list $lna -0.25 $mixer_q 1.0]]]
} -result 1.7500

test combine-2.1 {one path's tables given as the other's are caught} -body {
    nf_if_iq::combine [bands q 4.0 $own_q] [bands q 4.0 $own_q] 0.0
} -returnCodes error -match glob -result {path I: path Q's generators dominate*}

test combine-2.2 {paths with different generators are refused} -body {
    set other [bands q 4.0 $own_q]
    dict set other signal xfe.xcore.xlna.x2 0.0
    nf_if_iq::combine [bands i 4.0 $own_i] $other 0.0
} -returnCodes error -match glob -result {*different generators*}

test combine-2.3 {an image leak of 1 or more is refused} -body {
    nf_if_iq::combine [bands i 4.0 $own_i] [bands q 4.0 $own_q] 1.0
} -returnCodes error -match glob -result {*outside*}

test combine-2.4 {no added noise at all is refused} -body {
    nf_if_iq::combine [bands i 4.0 [list $mixer_i 1.0 $follower_i 1.0 $lna -3.0]] \
        [bands q 4.0 [list $mixer_q 1.0 $follower_q 1.0 $lna -3.0]] 0.0
} -returnCodes error -match glob -result {added noise must be above zero*}

# Image rejection

test leak-1.1 {perfect quadrature lets nothing through} -body {
    nf_if_iq::image_leak 1.0 0.0
} -result 0.0

test leak-1.2 {2 degrees and 0.3 dB let about 32 dB less through} -body {
    format %.1f [expr {-10.0 * log10([nf_if_iq::image_leak [expr {pow(10.0, 0.3 / 20.0)}] 2.0])}]
} -result 32.2

test leak-1.3 {a garbled error is refused} -body {
    nf_if_iq::image_leak 1.0 2deg
} -returnCodes error -match glob -result {*not a finite number*}

# Roles and groups

test role-1.1 {the bias and divider are common, the mixers and followers their path's own} -body {
    lmap instance {xfe.xld xfe.xcore.xbias.x62 xfe.xcore.xmix.xdiv.x1 xfe.xcore.xmix.xmixq.xmq1 xfe.xcore.xbufi} {
        nf_if_iq::role $instance
    }
} -result {common common common path_q path_i}

test role-1.2 {a sink is not taken for a quad device} -body {
    lmap instance {xfe.xcore.xmix.xmixi.xmqa xfe.xcore.xmix.xmixq.xmq3 xfe.xcore.xmix.xmixi.x12} {
        nf_if_iq::group $instance
    }
} -result {sinks quad mixer_other}

test role-1.3 {a generator outside the front end is refused} -body {
    nf_if_iq::role xsat_m1
} -returnCodes error -match glob -result {*belongs to no group*}

# Whole estimate from a folder of tables

# A wrdata noise table: amplitudes by instance, at two frequencies alike
proc noise_table {path frequencies gain amplitudes} {
    set names [list frequency frequency inoise_spectrum]
    set values {}
    set sum 0.0
    foreach {instance amplitude} $amplitudes {
        lappend names onoise_r.$instance.r1
        lappend values $amplitude
        set sum [expr {$sum + $amplitude ** 2}]
    }
    lappend names onoise_spectrum
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach frequency $frequencies {
        set total [expr {sqrt($sum)}]
        puts $channel [join [concat $frequency $frequency [expr {$total / $gain}] $values $total] " "]
    }
    close $channel
}

# A conversion transient: the RF EMF and both IFs, Q 90 degrees ahead of I
proc conversion_table {path gain_i gain_q {q_degrees 90.0}} {
    set pi [expr {acos(-1.0)}]
    set shift [expr {$q_degrees * $pi / 180.0}]
    set channel [open $path w]
    puts $channel " time v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)"
    for {set n 0} {$n < 9000} {incr n} {
        set t [expr {4.5e-9 + $n * 4.1e-12}]
        set rf [expr {1e-3 * sin(2 * $pi * 2.40e9 * $t)}]
        set i [expr {0.5e-3 * $gain_i * cos(2 * $pi * 30e6 * $t + 0.4)}]
        set q [expr {0.5e-3 * $gain_q * cos(2 * $pi * 30e6 * $t + 0.4 + $shift)}]
        puts $channel [format "%.10e %.10e %.10e %.10e %.10e %.10e" \
            $t $rf [expr {0.5 + $i}] [expr {0.5 - $i}] [expr {0.5 + $q}] [expr {0.5 - $q}]]
    }
    close $channel
}

# Source units as amplitudes at an output of gain g
proc amplitude {units gain} {
    global source_power
    return [expr {sqrt($units * $source_power) * $gain}]
}

# LNA 1 at both outputs; each mixer 2 at its own; each follower 4 at its own IF
# and 0.5 at RF in every state, which the off state takes away again
proc estimate_folder {} {
    global lna mixer_i mixer_q follower_i follower_q
    close [file tempfile folder nf_if_iq_case]
    file delete $folder
    file mkdir $folder
    set rf_gain 10.0
    set conversion 4.0
    foreach {own other follower other_follower name} [list $mixer_i $mixer_q $follower_i $follower_q i \
            $mixer_q $mixer_i $follower_q $follower_i q] {
        foreach state {1 2 3 4} {
            noise_table [file join $folder nf_if_iq_rf_${state}_$name] {2.34e9 2.40e9} $rf_gain \
                [list $lna [amplitude 1.0 $rf_gain] $own [amplitude 2.0 $rf_gain] $other 0.0 \
                    $follower [amplitude 0.5 $rf_gain] $other_follower 0.0]
        }
        noise_table [file join $folder nf_if_iq_rf_0_$name] {2.34e9 2.40e9} 1e-3 \
            [list $lna 0.0 $own 0.0 $other 0.0 $follower [amplitude 0.5 $rf_gain] $other_follower 0.0]
        noise_table [file join $folder nf_if_iq_if_0_$name] {30e6 31e6} 1e-3 \
            [list $lna 0.0 $own 0.0 $other 0.0 $follower [amplitude 4.0 $conversion] $other_follower 0.0]
    }
    conversion_table [file join $folder nf_if_iq_conv.dat] $conversion $conversion
    return $folder
}

test estimate-1.1 {a known pair: 6 after combining, 12 for one path alone} -setup {
    set folder [estimate_folder]
} -body {
    set result [nf_if_iq::estimate $folder]
    list [format %.2f [dict get $result factor]] [format %.2f [dict get $result ssb_i]] \
        [format %.2f [dict get $result ssb_q]] [format %.2f [dict get $result gain_i]] \
        [format %.2f [expr {abs([dict get $result error])}]] [format %.2f [dict get $result shares common]]
} -cleanup {
    file delete -force $folder
} -result {6.00 12.00 12.00 4.00 0.00 0.20}

test estimate-1.2 {twice the conversion gain quarters the IF noise} -setup {
    set folder [estimate_folder]
    conversion_table [file join $folder nf_if_iq_conv.dat] 8.0 8.0
} -body {
    format %.2f [dict get [nf_if_iq::estimate $folder] factor]
} -cleanup {
    file delete -force $folder
} -result 4.50

test estimate-2.1 {I and Q tables swapped in one state are caught} -setup {
    set folder [estimate_folder]
    set base [file join $folder nf_if_iq_rf_3]
    file rename ${base}_i ${base}_x
    file rename ${base}_q ${base}_i
    file rename ${base}_x ${base}_q
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*swapped tables*}

test estimate-2.2 {Q behind I rather than ahead puts the signal in the image band and is refused} -setup {
    set folder [estimate_folder]
    conversion_table [file join $folder nf_if_iq_conv.dat] 4.0 4.1 -90.0
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {image leak * is outside*}

test estimate-2.3 {a missing table fails} -setup {
    set folder [estimate_folder]
    file delete [file join $folder nf_if_iq_rf_4_q]
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no such table*nf_if_iq_rf_4_q}

test estimate-2.4 {a garbled table fails} -setup {
    set folder [estimate_folder]
    set path [file join $folder nf_if_iq_if_0_i]
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    lset lines 1 [string map {e- e-e-} [lindex $lines 1]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not a finite number*}

test estimate-2.5 {a conversion transient without the Q outputs fails} -setup {
    set folder [estimate_folder]
    set channel [open [file join $folder nf_if_iq_conv.dat] w]
    puts $channel " time v(rf_source) v(ifip) v(ifin)"
    puts $channel "0 0 0.5 0.5\n1e-9 0 0.5 0.5"
    close $channel
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no column v(ifqp)*}

test estimate-2.6 {a missing conversion transient fails} -setup {
    set folder [estimate_folder]
    file delete [file join $folder nf_if_iq_conv.dat]
} -body {
    nf_if_iq::estimate $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no such table*}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root budget friis.tcl]
source $script

# Friis sums

test friis_nf-1.1 {two stages} -body {
    format %.6f [measure::friis_nf {{2 10} {11 1}}]
} -result 3.000000

test friis_nf-1.2 {the same stages swapped} -body {
    format %.6f [measure::friis_nf {{11 10} {2 1}}]
} -result 11.100000

test friis_nf-2.1 {a noise factor below 1 is refused} -body {
    measure::friis_nf {{0.5 10} {2 1}}
} -returnCodes error -match glob -result {*below 1*}

test friis_nf-2.2 {a zero gain is refused} -body {
    measure::friis_nf {{2 0} {2 1}}
} -returnCodes error -match glob -result {*above zero*}

test friis_iip3-1.1 {two equal stages give 1/sqrt(2) of each} -body {
    format %.6f [expr {[measure::friis_iip3 {{0.056 1} {0.056 1}}] / 0.056}]
} -result 0.707107

test friis_iip3-1.2 {gain ahead of the second stage counts against it} -body {
    format %.6f [measure::friis_iip3 {{1 1} {1 2}}]
} -result 0.447214

test friis_iip3-2.1 {a zero intercept is refused} -body {
    measure::friis_iip3 {{0.056 1} {0 1}}
} -returnCodes error -match glob -result {*above zero*}

# Budget

# These compare with the hand figures in iwafe architecture, Budgets at typical
# (18.5 dB gain and 3.4 dB NF at tt, 16 dB and 4.2 dB at slow), not with a simulation.
test budget-1.1 {tt lands near the hand figures} -body {
    set result [friis::budget [friis::corner tt]]
    list [expr {abs([dict get $result gain_db] - 18.5) < 0.5}] \
        [expr {abs([dict get $result nf_db] - 3.4) < 0.5}] \
        [expr {[dict get $result iip3_dbm] > -22.0}]
} -result {1 1 1}

test budget-1.2 {slow lands near the hand figures} -body {
    set result [friis::budget [friis::corner slow]]
    list [expr {abs([dict get $result gain_db] - 16.0) < 0.5}] \
        [expr {abs([dict get $result nf_db] - 4.2) < 0.5}]
} -result {1 1}

test budget-1.3 {I3,mix of 1.6 mA at 55 mS puts the cascade near 25 mV} -body {
    set values [dict merge [friis::corner tt] {G_m 0.055 I3_mix 1.6e-3}]
    set result [friis::budget $values]
    list [expr {abs([dict get $result a3_volts] / 25e-3 - 1.0) < 0.05}] \
        [expr {abs([dict get $result iip3_dbm] + 22.0) < 0.5}]
} -result {1 1}

test budget-1.4 {twice R_L is 6.02 dB more gain} -body {
    set values [friis::corner tt]
    set low [dict get [friis::budget $values] gain_db]
    dict set values R_L [expr {2.0 * [dict get $values R_L]}]
    format %.4f [expr {[dict get [friis::budget $values] gain_db] - $low}]
} -result 6.0206

test budget-1.5 {F_mix is gamma (gm1m + gm5) / ((G_m/2)^2 Rs)} -body {
    set values [dict merge [friis::corner tt] {G_m 0.052 gm_mix 0.014 gamma 1.0 Rs 50.0}]
    format %.4f [dict get [friis::budget $values] f_mix]
} -result 0.4142

test budget-1.6 {a noiseless DSB mixer still adds the image} -body {
    set values [friis::corner tt]
    dict set values F_mixer 1.0
    set result [friis::budget $values]
    set f_lna [expr {1.0 + [dict get $values F_coils] + [dict get $values F_M1] + [dict get $values F_rest]}]
    set expected [expr {10.0 * log10($f_lna + 1.0 / [dict get $result g_lna])}]
    format %.6f [expr {[dict get $result nf_frontend_db] - $expected}]
} -result 0.000000

test budget-2.1 {a missing term is refused} -body {
    friis::budget [dict remove [friis::corner tt] A_sf]
} -returnCodes error -match glob -result {*"A_sf" is missing}

test budget-2.2 {a misspelt term is refused} -body {
    friis::budget [dict merge [friis::corner tt] {Gm 0.05}]
} -returnCodes error -match glob -result {*unknown budget term "Gm"}

# Script

test script-1.1 {prints the table} -body {
    set output [exec [info nameofexecutable] $script]
    list [regexp {conversion gain \(dB\) +18\.66 +16\.16} $output] \
        [regexp {NF to lna_out \(dB\) +3\.23 +4\.43} $output]
} -result {1 1}

test script-1.2 {--mixer-noise adds a front-end row} -body {
    set output [exec [info nameofexecutable] $script --mixer-noise 2]
    regexp {NF with mixer, SSB \(dB\) +4\.67 +6\.28} $output
} -result 1

test script-2.1 {an unknown option exits non-zero} -body {
    exec [info nameofexecutable] $script --mixer 2
} -returnCodes error -match glob -result {*unknown option*}

test script-2.2 {a garbled mixer noise exits non-zero} -body {
    exec [info nameofexecutable] $script --mixer-noise 1.2.3
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

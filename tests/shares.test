package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches shares.tcl]
source [file join $root benches shares_collect.tcl]

set cells [join {
    ".subckt iwafe_bias vdd vss vsf"
    "XMn1 vsf vsf vss vss sg13_lv_nmos w=2u l=0.5u"
    ".ends"
    ".subckt iwafe_div vdd vss mp mn"
    "XRf vsf vsfl vss rppd w=0.5u l=19u"
    "XMd1 mp sp tm vss sg13_lv_nmos w=6u l=0.13u"
    "XMtm tm ckp vss vss sg13_lv_nmos w=24u l=0.13u"
    "XCwmp mp vss cap_cpara C=10f model=cparasitic"
    ".ends"
    ".subckt iwafe_iqmix vdd vss x gm"
    "XM1m x gm vss vss sg13_lv_nmos w=35u l=0.13u"
    ".ends"
} \n]

# The device lines of a masked netlist that keep their mismatch
proc kept {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)} $line -> name] && ![string match {* mm_ok=0} $line]} {
            lappend names $name
        }
    }
    return $names
}

test shares-1.1 {every device but the bias cell's keeps its mismatch} -body {
    kept [shares::masked $cells all]
} -result {Rf Md1 Mtm Cwmp M1m}

test shares-1.2 {one group keeps only its own devices and the wire loads} -body {
    kept [shares::masked $cells latches]
} -result {Md1 Mtm Cwmp}

test shares-1.3 {none masks every device} -body {
    kept [shares::masked $cells none]
} -result {Cwmp}

test shares-1.4 {a device in no group stops the run} -body {
    shares::masked [string map {XMd1 XMd9} $cells] all
} -returnCodes error -result {device Md9 of iwafe_div is in no group}

test shares-1.5 {an unknown group stops the run} -body {
    shares::masked $cells buffers
} -returnCodes error -result {no device group "buffers"}

test shares-2.1 {mean and sample sigma} -body {
    lmap value [shares_collect::mean_sigma {1.0 2.0 3.0}] {format %.3f $value}
} -result {2.000 1.000}

test shares-2.2 {one sample has no sigma} -body {
    shares_collect::mean_sigma {1.0}
} -returnCodes error -result {fewer than two samples}

test shares-2.3 {a log without one group's figure is refused} -body {
    shares_collect::sample [file join $root tests cases shares_log_missing.txt]
} -returnCodes error -match glob -result {*has no figure for group quads}

test shares-2.4 {a whole log reads as signed figures} -body {
    dict get [shares_collect::sample [file join $root tests cases shares_log_good.txt]] drivers
} -result -1.25

cleanupTests

# Shares of the pair's IF phase error under mismatch, group by group, outside CI (make shares)
#
# Each sample runs the IF quadrature bench with every device's mismatch, with
# none (the fixed part), and once for each group with the mismatch of that group
# alone (mm_ok=0 on every other device). The bias cell, common to both paths,
# keeps its nominal values. A masked device draws no number, so the groups'
# draws differ from the whole run's: their sigmas add in squares, their values
# sample by sample do not.
source [file join [file dirname [info script]] sweep_common.tcl]
source [file join [file dirname [info script]] if_iq.tcl]

namespace eval shares {
    variable template [file join $sweep::root benches if_iq.sp]

    # Device groups by cell; every device of these cells must be in one
    variable groups {
        clock {iwafe_div {Rf Cf Mref Mpref Mcr Mpb Mcb Mcs Mleak Mpc Mrc Cck Ccp Ccn Rcp Rcn}}
        latches {iwafe_div {Rm1 Rm2 Md1 Md2 Mh1 Mh2 Mhm Mtm Rs1 Rs2 Sd1 Sd2 Sh1 Sh2 Mhs Mts}}
        drivers {iwafe_div {Mpi Mrn Cti Mbb Mrp Cbb
            Cp_ip Cn_ip Rp_ip Rn_ip Mfp_ip Mfn_ip Mmp_ip Mmn_ip Mdp_ip Mdn_ip
            Cp_in Cn_in Rp_in Rn_in Mfp_in Mfn_in Mmp_in Mmn_in Mdp_in Mdn_in
            Cp_qp Cn_qp Rp_qp Rn_qp Mfp_qp Mfn_qp Mmp_qp Mmn_qp Mdp_qp Mdn_qp
            Cp_qn Cn_qn Rp_qn Rn_qn Mfp_qn Mfn_qn Mmp_qn Mmn_qn Mdp_qn Mdn_qn}}
        quads {iwafe_iqmix {Cta Ctb Clp Cln Rlp Rln Mq1 Mq2 Mq3 Mq4 Mqa Mqb Rsa Rsb}}
        inputs {iwafe_iqmix {Cc M5 M1m Cm Rm M2m Rpa Rpb}}
        if {iwafe_iqmix {Rldp Rldn Cif} iwafe_ifbuf {Msp Mkp Msn Mkn}}
    }
    variable matched_cells {iwafe_div iwafe_iqmix iwafe_ifbuf iwafe_bias}
}

# The cells netlist with mismatch left on only for the devices of one group
# ("all" keeps every device's, "none" no device's)
proc shares::masked {text group} {
    variable groups
    variable matched_cells
    set keep {}
    if {$group ne "all" && $group ne "none"} {
        if {![dict exists $groups $group]} {
            error "no device group \"$group\""
        }
        dict for {cell names} [dict get $groups $group] {
            foreach name $names {
                lappend keep $cell.[string tolower $name]
            }
        }
    }
    set known {}
    dict for {name members} $groups {
        dict for {cell names} $members {
            foreach device $names {
                lappend known $cell.[string tolower $device]
            }
        }
    }

    set cell ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell in $matched_cells && [regexp -nocase {^x(\S+)\s} $line -> device]
                  && ![regexp -nocase {cparasitic} $line]} {
            set key $cell.[string tolower $device]
            if {$cell ne "iwafe_bias" && $key ni $known} {
                error "device $device of $cell is in no group"
            }
            set on [expr {$group eq "all" ? $cell ne "iwafe_bias" : $key in $keep}]
            if {!$on} {
                append line " mm_ok=0"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc shares::run {} {
    variable template
    variable groups
    lassign [sweep::start] header netlist
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set failed 0
    foreach group [list all none {*}[dict keys $groups]] {
        set cells cells_$group.spice
        set channel [open $cells w]
        puts $channel [masked $text $group]
        close $channel
        set deck [sweep::point_deck $template "iwafe_iq IF quadrature, mismatch of $group" {} \
            [list $header [file normalize $cells]]]
        set failure [sweep::simulate shares_$group $deck if_iq.dat]
        if {$failure eq ""} {
            file rename -force if_iq.dat shares_$group.dat
            if {[catch {if_iq::window [measure::read_table shares_$group.dat] $if_iq::window} figures]} {
                set failure "measurement: $figures"
            }
        }
        if {$failure ne ""} {
            puts "group $group: run failed, $failure"
            incr failed
            continue
        }
        measure::report error_${group}_deg [dict get $figures error_deg]
    }
    return $failed
}

if {[info script] eq $::argv0} {
    exit [expr {[shares::run] > 0}]
}

# Gain change between the -50 and -33 dBm transients of the comp bench
source [file join [file dirname [info script]] conv.tcl]

set folder $env(SIGNOFF_DIR)
lassign [conversion_gain [file join $folder comp_50.dat] {*}$conv_window] rf_low if_low gain_low
lassign [conversion_gain [file join $folder comp_33.dat] {*}$conv_window] rf_high if_high gain_high
measure::report gain_low_db $gain_low
measure::report gain_high_db $gain_high
measure::report rf_pin_high_mv [expr {$rf_high * 1e3}]
measure::report gain_change_db [measure::gain_change $gain_low $gain_high]

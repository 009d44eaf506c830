# Least saturation margin from the margins bench's table (lines "name = value")
source [file join [file dirname [info script]] .. tcl measure.tcl]

namespace eval margins {}

proc margins::table {path} {
    if {![file isfile $path]} {
        error "no margins table: $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set margins [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+_margin_v)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: not a margin line: \"$line\""
        }
        dict set margins $name [measure::number $value $name]
    }
    if {[dict size $margins] == 0} {
        error "$path: no margins"
    }
    return $margins
}

# The least margin and the device that has it
proc margins::least {margins} {
    set worst [measure::worst [dict values $margins] min]
    dict for {name value} $margins {
        if {$value == $worst} {
            return [list $value [string range $name 0 end-9]]
        }
    }
}

if {[info script] eq $::argv0} {
    set margins [margins::table [file join $env(SIGNOFF_DIR) margins.txt]]
    dict for {name value} $margins {
        measure::report $name $value
    }
    lassign [margins::least $margins] least device
    puts "least margin in $device"
    measure::report bias_margin_v $least
}

# Sweep points on the front end: decks from a bench template, ngspice runs and the points tables
source [file join [file dirname [info script]] conv.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A point is settled when its IF tone in the last IF period is within this
    # many dB of the period before
    variable settle_limit_db 0.05
}

# Point decks

# The template's title is replaced, the corner's header and cells are included
# after it, project includes are made absolute, and the point's parameters are
# set with alterparam where the control block starts.
proc sweep::point_deck {template title parameters {includes {}}} {
    variable root
    if {![file isfile $template]} {
        error "no deck template: $template"
    }
    set channel [open $template r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list "* $title"]
    foreach path $includes {
        lappend deck ".include $path"
    }
    set control 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend deck $line
        if {[string trim $line] eq ".control"} {
            incr control
            foreach {name value} $parameters {
                if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
                    error "parameter name \"$name\" is not a plain identifier"
                }
                lappend deck "alterparam $name = [measure::number $value $name]"
            }
            if {[llength $parameters] > 0} {
                lappend deck reset
            }
        }
    }
    if {$control != 1} {
        error "$template holds $control control blocks, not one"
    }
    return "[join $deck \n]\n"
}

# Runs one deck in the current folder. Returns the empty string, or why the
# run failed: ngspice's exit, an error, abort or missing vector in its log, or
# an output that was not written.
proc sweep::simulate {name text outputs} {
    foreach path [list $name.log {*}$outputs] {
        file delete $path
    }
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel

    if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
        return "ngspice exited with an error"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {error|aborted|timestep too small|singular matrix|no such vector|is not available} $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    foreach path $outputs {
        if {![file isfile $path] || [file size $path] == 0} {
            return "ngspice wrote no $path"
        }
    }
    return ""
}

# Start of a command bench: into the corner's folder. Returns the corner's
# own header and cells, as signoff hands them to a command bench.
proc sweep::start {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: run this through signoff sim"
        }
    }
    cd $env(SIGNOFF_DIR)
    return [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
}

# The corner as the header that signoff wrote for it sets it up
proc sweep::corner_text {name header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set patterns {
        process {cornerMOSlv\.lib\s+mos_(\w+)}
        vdd {\n\.param\s+vdd=(\S+)}
        temp {\n\.temp\s+(\S+)}
        res {cornerRES\.lib\s+res_(\w+)}
        cap {cornerCAP\.lib\s+cap_(\w+)}
    }
    foreach {key pattern} $patterns {
        if {![regexp $pattern $text -> value($key)]} {
            error "$header does not set $key"
        }
    }
    return "$name ($value(process), $value(vdd) V, $value(temp) C, res $value(res), cap $value(cap))"
}

# Single-tone conversion over two IF periods

# Gain and pin level from the last IF period, settling from the period before
proc sweep::single_tone {path t0} {
    variable settle_limit_db
    set period [expr {1.0 / 30e6}]
    lassign [conversion_gain $path $t0 1] rf_before if_before gain_before
    lassign [conversion_gain $path [expr {$t0 + $period}] 1] rf if gain
    set settle [measure::db [expr {$if / $if_before}]]
    return [dict create rf_pin_v $rf if_v $if gain_db $gain settle_db $settle \
        settled [expr {abs($settle) <= $settle_limit_db}]]
}

# Points tables

# A plain CSV: comment lines, a header of names and one row per point. Numbers
# are written as they are given, and a missing one as an empty field.
proc sweep::write_table {path columns rows {comments {}}} {
    set width [llength $columns]
    set lines [lmap line $comments {string cat "# " $line}]
    lappend lines [join $columns ,]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "row \"$row\" has [llength $row] fields, the header $width"
        }
        foreach field $row {
            if {[string first , $field] >= 0 || [string first \n $field] >= 0} {
                error "field \"$field\" holds a comma or a line break"
            }
        }
        lappend lines [join $row ,]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc sweep::read_table {path} {
    if {![file isfile $path]} {
        error "no such table: $path"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $channel]] \n] "#*"]
    close $channel
    set columns [split [lindex $lines 0] ,]
    if {[llength $columns] < 2} {
        error "$path: no header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [split $line ,]
        if {[llength $row] != [llength $columns]} {
            error "$path: row \"$line\" has [llength $row] fields, the header [llength $columns]"
        }
        lappend rows $row
    }
    return [list $columns $rows]
}

proc sweep::fixed {value {digits 3}} {
    return [format %.${digits}f [measure::number $value value]]
}

# Misses of one point, joined, or ok
proc sweep::status {misses} {
    if {[llength $misses] == 0} {
        return ok
    }
    return [join $misses "; "]
}

# A run's points and summary in its folder, and the summary's figures printed;
# the last columns of the summary (status, and more where given) are no figures
proc sweep::write_results {columns rows summary_columns summary {last_figure end-1}} {
    write_table points.csv $columns $rows
    write_table summary.csv $summary_columns [list $summary]
    foreach name [lrange $summary_columns 0 $last_figure] value [lrange $summary 0 $last_figure] {
        if {$value ne ""} {
            measure::report $name $value
        }
    }
    puts "summary: [lindex $summary end]"
}

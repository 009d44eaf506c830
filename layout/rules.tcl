# LU.b and the wide-metal spaces of SG13G2, measured on a written GDS

namespace eval rules {
    # Spaces, widths and runs are exact in database units. LU.b comes from a
    # branch and bound on boxes of N+ area, and its figure is an upper bound
    # at most lu_b_tolerance (um) above the true distance, so the search can
    # only turn a pass just under 20 um into a miss, never the reverse.
    variable lu_b_tolerance 0.01
    variable space_search 10.0
    variable bin_size 5.0

    # Layer numbers from the kit's sg13g2.lyp
    variable layers {
        activ       {1 0}
        gatpoly     {5 0}
        nsd_block   {7 21}
        psd         {14 0}
        nwell       {31 0}
        pwell_block {46 21}
        ind         {27 0}
        metal1      {8 0}
        metal2      {10 0}
        metal3      {30 0}
        metal4      {50 0}
        metal5      {67 0}
        topmetal2   {134 0}
    }
    variable required {activ psd metal1}

    # Layer, case, width above, run above, least space (um)
    variable metal_rules {
        metal1    wide 0.3  1.0  0.22
        metal1    10um 10.0 10.0 0.6
        metal2    wide 0.39 1.0  0.24
        metal2    10um 10.0 10.0 0.6
        metal3    wide 0.39 1.0  0.24
        metal3    10um 10.0 10.0 0.6
        metal4    wide 0.39 1.0  0.24
        metal4    10um 10.0 10.0 0.6
        metal5    wide 0.39 1.0  0.24
        metal5    10um 10.0 10.0 0.6
        topmetal2 wide 5.0  50.0 5.0
    }
}

proc rules::fail {message} {
    puts stderr "rules: $message"
    exit 1
}

# GDS stream

proc rules::real8 {bytes} {
    binary scan $bytes cu8 values
    set first [lindex $values 0]
    set mantissa 0.0
    foreach byte [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256.0 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * 16.0 ** (($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

proc rules::text {bytes} {
    string trimright [encoding convertfrom ascii $bytes] \0
}

# Manhattan polygon to rectangles, by horizontal slabs
proc rules::polygon_rects {points where} {
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        fail "$where: polygon with $count points"
    }
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set xa [lindex $points [expr {2 * $i}]]
        set ya [lindex $points [expr {2 * $i + 1}]]
        set xb [lindex $points [expr {2 * $j}]]
        set yb [lindex $points [expr {2 * $j + 1}]]
        if {$xa != $xb && $ya != $yb} {
            fail "$where: edge ($xa $ya)-($xb $yb) is not Manhattan"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set crossings {}
        foreach edge $verticals {
            lassign $edge x y1 y2
            if {$y1 <= $low && $y2 >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        foreach {x1 x2} $crossings {
            if {$x1 < $x2} {
                lappend rects $x1 $low $x2 $high
            }
        }
    }
    return $rects
}

# Manhattan path to rectangles, one per segment, joints filled square
proc rules::path_rects {points width pathtype begin_extension end_extension where} {
    if {$pathtype == 1} {
        fail "$where: round-ended path"
    }
    set half [expr {abs($width) / 2.0}]
    switch -- $pathtype {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {set begin $begin_extension; set end $end_extension}
        default {fail "$where: path type $pathtype"}
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            fail "$where: path segment ($xa $ya)-($xb $yb) is not Manhattan"
        }
        set start [expr {$i == 0 ? $begin : $half}]
        set stop [expr {$i == $count - 2 ? $end : $half}]
        if {$xa == $xb} {
            set sign [expr {$yb >= $ya ? 1 : -1}]
            set y1 [expr {$ya - $sign * $start}]
            set y2 [expr {$yb + $sign * $stop}]
            lappend rects [expr {$xa - $half}] [expr {min($y1, $y2)}] \
                [expr {$xa + $half}] [expr {max($y1, $y2)}]
        } else {
            set sign [expr {$xb >= $xa ? 1 : -1}]
            set x1 [expr {$xa - $sign * $start}]
            set x2 [expr {$xb + $sign * $stop}]
            lappend rects [expr {min($x1, $x2)}] [expr {$ya - $half}] \
                [expr {max($x1, $x2)}] [expr {$ya + $half}]
        }
    }
    return $rects
}

# Reads the stream into rules::shapes(CELL,LAYER) and rules::references(CELL).
# Only the layers named in rules::layers are kept.
proc rules::read_gds {path} {
    variable layers
    variable shapes
    variable references
    variable cells
    variable um_per_unit

    if {![file isfile $path]} {
        fail "no such GDS file: $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    set wanted {}
    dict for {name pair} $layers {
        dict set wanted [join $pair /] $name
    }

    # Record type, expected data type (-1 for any)
    set known {
        0 2  1 2  2 6  3 5  4 0  5 2  6 6  7 0  8 0  9 0  10 0  11 0  12 0
        13 2  14 2  15 3  16 3  17 0  18 6  19 2  20 0  21 0  22 2  23 1
        24 -1  25 6  26 1  27 5  28 5  29 -1  30 -1  31 6  32 6  33 2  34 2
        35 6  36 -1  37 -1  38 1  39 -1  40 -1  41 -1  42 2  43 2  44 6  45 0
        46 2  47 3  48 3  49 3  50 2  51 3  52 -1  53 -1  54 2  55 6  56 0
        57 2  58 6  59 2
    }
    set element_starts {8 9 10 11 12 21 45}

    array unset shapes
    array unset references
    set cells {}
    set um_per_unit 0.0
    set position 0
    set index 0
    set cell ""
    set element ""
    set ended 0

    while {$position < $size} {
        if {$position + 4 > $size} {
            fail "$path: truncated record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            fail "$path: record of $length bytes at byte $position"
        }
        if {$position + $length > $size} {
            fail "$path: truncated at byte $size, a record of $length bytes starts at $position"
        }
        if {![dict exists $known $type]} {
            fail "$path: unknown record type $type at byte $position"
        }
        set expected [dict get $known $type]
        if {$expected >= 0 && $kind != $expected} {
            fail "$path: record type $type with data type $kind at byte $position"
        }
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set where "$path byte $position"
        incr position $length

        if {$index == 0 && $type != 0} {
            fail "$path: no GDS header"
        }
        incr index

        if {$type in $element_starts} {
            if {$cell in {"" "\0"} || $element ne ""} {
                fail "$where: element out of place"
            }
            set element $type
            set layer ""
            set datatype ""
            set points {}
            set name ""
            set reflect 0
            set magnification 1.0
            set angle 0.0
            set columns 1
            set rows 1
            set width 0
            set pathtype 0
            set begin_extension 0
            set end_extension 0
            continue
        }

        switch -- $type {
            3 {
                if {$length != 20} {fail "$where: UNITS of $length bytes"}
                set meters [real8 [string range $payload 8 15]]
                if {!($meters > 0.0)} {fail "$where: database unit $meters m"}
                set um_per_unit [expr {$meters * 1e6}]
            }
            4 {
                if {$cell ne ""} {fail "$where: ENDLIB inside $cell"}
                set ended 1
                break
            }
            5 {
                if {$cell ne ""} {fail "$where: BGNSTR inside $cell"}
                set cell "\0"
            }
            6 {
                if {$cell ne "\0"} {fail "$where: STRNAME out of place"}
                set cell [text $payload]
                if {$cell eq "" || $cell in $cells} {
                    fail "$where: structure name \"$cell\" empty or repeated"
                }
                lappend cells $cell
                set references($cell) {}
            }
            7 {
                if {$cell eq "" || $element ne ""} {fail "$where: ENDSTR out of place"}
                set cell ""
            }
            13 {binary scan $payload S layer}
            14 - 46 {binary scan $payload S datatype}
            15 {binary scan $payload I width}
            16 {
                if {($length - 4) % 8} {fail "$where: XY of $length bytes"}
                set key "$layer/$datatype"
                if {$element in {8 9 45} && ![dict exists $wanted $key]} {
                    continue
                }
                binary scan $payload I* points
            }
            18 {set name [text $payload]}
            19 {binary scan $payload SS columns rows}
            26 {
                binary scan $payload Su flags
                set reflect [expr {($flags & 0x8000) != 0}]
                if {$flags & 0x0006} {fail "$where: absolute magnification or angle"}
            }
            27 {set magnification [real8 $payload]}
            28 {set angle [real8 $payload]}
            33 {binary scan $payload S pathtype}
            48 {binary scan $payload I begin_extension}
            49 {binary scan $payload I end_extension}
            17 {
                if {$element eq ""} {fail "$where: ENDEL out of place"}
                finish_element $element $cell $layer $datatype $points $name $reflect \
                    $magnification $angle $columns $rows $width $pathtype \
                    $begin_extension $end_extension $wanted $where
                set element ""
            }
        }
    }

    if {!$ended} {
        fail "$path: ends without ENDLIB (truncated)"
    }
    if {[string trim [string range $data $position end] \0] ne ""} {
        fail "$path: data after ENDLIB"
    }
    if {$um_per_unit <= 0.0} {
        fail "$path: no UNITS record"
    }
    if {![llength $cells]} {
        fail "$path: no structures"
    }
}

proc rules::finish_element {element cell layer datatype points name reflect magnification angle
        columns rows width pathtype begin_extension end_extension wanted where} {
    variable shapes
    variable references

    switch -- $element {
        8 - 45 - 9 {
            set key "$layer/$datatype"
            if {$layer eq "" || $datatype eq ""} {fail "$where: shape without layer"}
            if {![dict exists $wanted $key]} return
            if {![llength $points]} {fail "$where: shape without XY"}
            set layer_name [dict get $wanted $key]
            if {$element == 9} {
                set rects [path_rects $points $width $pathtype $begin_extension $end_extension $where]
            } else {
                if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
                    set points [lrange $points 0 end-2]
                }
                set rects [polygon_rects $points $where]
            }
            lappend shapes($cell,$layer_name) {*}$rects
        }
        10 - 11 {
            if {$name eq ""} {fail "$where: reference without SNAME"}
            set turns [expr {$angle / 90.0}]
            if {abs($turns - round($turns)) > 1e-9} {
                fail "$where: $name placed at $angle degrees"
            }
            set turns [expr {round($turns) % 4}]
            if {$element == 10} {
                if {[llength $points] != 2} {fail "$where: SREF with [llength $points] coordinates"}
                lappend references($cell) [list $name $reflect $magnification $turns {*}$points]
            } else {
                if {[llength $points] != 6 || $columns < 1 || $rows < 1} {
                    fail "$where: AREF of $columns x $rows with [llength $points] coordinates"
                }
                lassign $points x0 y0 xc yc xr yr
                for {set c 0} {$c < $columns} {incr c} {
                    for {set r 0} {$r < $rows} {incr r} {
                        set x [expr {$x0 + ($xc - $x0) * $c / double($columns) + ($xr - $x0) * $r / double($rows)}]
                        set y [expr {$y0 + ($yc - $y0) * $c / double($columns) + ($yr - $y0) * $r / double($rows)}]
                        lappend references($cell) [list $name $reflect $magnification $turns $x $y]
                    }
                }
            }
        }
    }
}

# Flattening

proc rules::transform {rects reflect magnification turns dx dy} {
    set result {}
    foreach {x1 y1 x2 y2} $rects {
        set corners {}
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            if {$reflect} {set y [expr {-$y}]}
            set x [expr {$x * $magnification}]
            set y [expr {$y * $magnification}]
            switch -- $turns {
                0 {set u $x; set v $y}
                1 {set u [expr {-$y}]; set v $x}
                2 {set u [expr {-$x}]; set v [expr {-$y}]}
                3 {set u $y; set v [expr {-$x}]}
            }
            lappend corners [expr {$u + $dx}] [expr {$v + $dy}]
        }
        lassign $corners ua va ub vb
        lappend result [expr {min($ua, $ub)}] [expr {min($va, $vb)}] \
            [expr {max($ua, $ub)}] [expr {max($va, $vb)}]
    }
    return $result
}

proc rules::flatten {cell layer {stack {}}} {
    variable shapes
    variable references
    variable flat
    if {[info exists flat($cell,$layer)]} {
        return $flat($cell,$layer)
    }
    if {$cell in $stack} {
        fail "cell $cell places itself"
    }
    if {![info exists references($cell)]} {
        fail "[lindex $stack end] places $cell, which the file does not hold"
    }
    set rects {}
    if {[info exists shapes($cell,$layer)]} {
        set rects $shapes($cell,$layer)
    }
    foreach reference $references($cell) {
        lassign $reference name reflect magnification turns dx dy
        set child [flatten $name $layer [concat $stack [list $cell]]]
        lappend rects {*}[transform $child $reflect $magnification $turns $dx $dy]
    }
    set flat($cell,$layer) $rects
    return $rects
}

proc rules::top_cell {requested} {
    variable cells
    variable references
    if {$requested ne ""} {
        if {$requested ni $cells} {
            fail "no cell $requested in the file"
        }
        return $requested
    }
    set placed {}
    foreach cell $cells {
        foreach reference $references($cell) {
            dict set placed [lindex $reference 0] 1
        }
    }
    set tops {}
    foreach cell $cells {
        if {![dict exists $placed $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] != 1} {
        fail "top cell not clear ([join $tops {, }]), name it after the file"
    }
    return [lindex $tops 0]
}

# Intervals, as sorted flat lists {a b a b ...}

proc rules::merge_intervals {pairs} {
    set result {}
    set started 0
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair a b
        if {$started && $a <= $end} {
            if {$b > $end} {set end $b}
        } else {
            if {$started} {lappend result $start $end}
            set start $a
            set end $b
            set started 1
        }
    }
    if {$started} {lappend result $start $end}
    return $result
}

proc rules::interval_and {a b} {
    set result {}
    set i 0
    set j 0
    set count_a [llength $a]
    set count_b [llength $b]
    while {$i < $count_a && $j < $count_b} {
        set a_high [lindex $a $i+1]
        set b_high [lindex $b $j+1]
        set low [expr {max([lindex $a $i], [lindex $b $j])}]
        set high [expr {min($a_high, $b_high)}]
        if {$low < $high} {lappend result $low $high}
        if {$a_high < $b_high} {incr i 2} else {incr j 2}
    }
    return $result
}

proc rules::interval_minus {a b} {
    set result {}
    set j 0
    set count_b [llength $b]
    foreach {start end} $a {
        while {$j < $count_b && [lindex $b $j+1] <= $start} {incr j 2}
        set cursor $start
        for {set k $j} {$k < $count_b && [lindex $b $k] < $end} {incr k 2} {
            set low [lindex $b $k]
            set high [lindex $b $k+1]
            if {$low > $cursor} {lappend result $cursor $low}
            if {$high > $cursor} {set cursor $high}
            if {$cursor >= $end} break
        }
        if {$cursor < $end} {lappend result $cursor $end}
    }
    return $result
}

proc rules::interval_or {a b} {
    set pairs {}
    foreach {low high} [concat $a $b] {
        lappend pairs [list $low $high]
    }
    merge_intervals $pairs
}

# Rectangle sets, as flat lists {x1 y1 x2 y2 ...}

# Vertical slabs {xa xb intervals} of (a op b), one for each pair of
# neighbouring x coordinates
proc rules::sweep {op a {b {}}} {
    set xs {}
    set events {}
    foreach set {0 1} rects [list $a $b] {
        foreach {x1 y1 x2 y2} $rects {
            if {$x1 < $x2 && $y1 < $y2} {
                lappend xs $x1 $x2
                lappend events [list $x1 $set $y1 $x2 $y2]
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set events [lsort -real -index 0 $events]
    set count [llength $events]
    set next 0
    set active {}
    set slabs {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs $i+1]
        while {$next < $count && [lindex $events $next 0] <= $xa} {
            lappend active [lindex $events $next]
            incr next
        }
        set kept {}
        set pairs(0) {}
        set pairs(1) {}
        foreach item $active {
            lassign $item x1 set y1 x2 y2
            if {$x2 > $xa} {
                lappend kept $item
                lappend pairs($set) [list $y1 $y2]
            }
        }
        set active $kept
        set first [merge_intervals $pairs(0)]
        switch -- $op {
            or {set intervals [merge_intervals [concat $pairs(0) $pairs(1)]]}
            and {set intervals [interval_and $first [merge_intervals $pairs(1)]]}
            minus {set intervals [interval_minus $first [merge_intervals $pairs(1)]]}
        }
        lappend slabs [list $xa $xb $intervals]
    }
    return $slabs
}

# Slabs to rectangles, joining equal intervals of neighbouring slabs
proc rules::slab_rects {slabs} {
    set rects {}
    set open {}
    set last_x ""
    foreach slab $slabs {
        lassign $slab xa xb intervals
        set current {}
        foreach {low high} $intervals {
            dict set current "$low $high" 1
        }
        dict for {key start} $open {
            if {![dict exists $current $key]} {
                lappend rects $start {*}[lrange $key 0 0] $xa {*}[lrange $key 1 1]
                dict unset open $key
            }
        }
        dict for {key flag} $current {
            if {![dict exists $open $key]} {
                dict set open $key $xa
            }
        }
        set last_x $xb
    }
    dict for {key start} $open {
        lappend rects $start [lindex $key 0] $last_x [lindex $key 1]
    }
    return $rects
}

proc rules::boolean {op a {b {}}} {
    slab_rects [sweep $op $a $b]
}

# Edges of the union at each x: those with metal on their left (facing +x)
# and those with metal on their right, as {x low high}
proc rules::vertical_edges {slabs} {
    set facing_right {}
    set facing_left {}
    set before {}
    set previous_end ""
    foreach slab [concat $slabs [list [list {} {} {}]]] {
        lassign $slab xa xb intervals
        if {$xa eq ""} {set xa $previous_end}
        foreach {low high} [interval_minus $before $intervals] {
            lappend facing_right [list $xa $low $high]
        }
        foreach {low high} [interval_minus $intervals $before] {
            lappend facing_left [list $xa $low $high]
        }
        set before $intervals
        set previous_end $xb
    }
    list $facing_right $facing_left
}

proc rules::transpose {rects} {
    set result {}
    foreach {x1 y1 x2 y2} $rects {
        lappend result $y1 $x1 $y2 $x2
    }
    return $result
}

proc rules::mirror {rects} {
    set result {}
    foreach {x1 y1 x2 y2} $rects {
        lappend result [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
    return $result
}

proc rules::grow {rects amount} {
    set result {}
    foreach {x1 y1 x2 y2} $rects {
        lappend result [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
            [expr {$x2 + $amount}] [expr {$y2 + $amount}]
    }
    return $result
}

# Groups of rectangles that overlap or touch, found through a grid of bins
proc rules::groups {rects} {
    variable bin_size
    variable um_per_unit
    set count [expr {[llength $rects] / 4}]
    if {$count == 0} {return {}}
    set bin [expr {$bin_size / $um_per_unit}]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set bins [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $rects [expr {4 * $i}] [expr {4 * $i + 3}]] x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / $bin))}]} {$bx <= int(floor($x2 / $bin))} {incr bx} {
            for {set by [expr {int(floor($y1 / $bin))}]} {$by <= int(floor($y2 / $bin))} {incr by} {
                dict lappend bins "$bx $by" $i
            }
        }
    }
    dict for {key members} $bins {
        set length [llength $members]
        for {set m 0} {$m < $length} {incr m} {
            set i [lindex $members $m]
            lassign [lrange $rects [expr {4 * $i}] [expr {4 * $i + 3}]] ax1 ay1 ax2 ay2
            for {set n [expr {$m + 1}]} {$n < $length} {incr n} {
                set j [lindex $members $n]
                lassign [lrange $rects [expr {4 * $j}] [expr {4 * $j + 3}]] bx1 by1 bx2 by2
                if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                    set root_i $i
                    while {$parent($root_i) != $root_i} {set root_i $parent($root_i)}
                    set root_j $j
                    while {$parent($root_j) != $root_j} {set root_j $parent($root_j)}
                    if {$root_i != $root_j} {set parent($root_j) $root_i}
                }
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        dict lappend result $root {*}[lrange $rects [expr {4 * $i}] [expr {4 * $i + 3}]]
    }
    dict values $result
}

proc rules::bounds {rects} {
    lassign $rects left bottom right top
    foreach {x1 y1 x2 y2} $rects {
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    list $left $bottom $right $top
}

# Wide-metal spaces

# Parts of the metal wider than width in both directions: the opening by a
# square of that side. A line of exactly that width erodes to nothing.
proc rules::wide_part {metal width} {
    set radius [expr {$width / 2.0}]
    set result {}
    foreach group [groups [boolean or $metal]] {
        lassign [bounds $group] left bottom right top
        if {$right - $left <= $width || $top - $bottom <= $width} continue
        set frame [list [expr {$left - 1}] [expr {$bottom - 1}] [expr {$right + 1}] [expr {$top + 1}]]
        set outside [grow [boolean minus $frame $group] $radius]
        set core [boolean minus $frame $outside]
        lappend result {*}[boolean or [grow $core $radius]]
    }
    boolean or $result
}

# Gaps from every edge of the wide part that faces +x to the nearest metal
# edges facing back, within search. Each gap is {space run x1 y1 x2 y2}
# over a stretch of the edge that no nearer metal shadows. Where narrower
# metal leaves the wide part's edge, the gap is measured through it, so a
# via stub on the side of a line does not cut its run in two.
proc rules::gaps_right {metal wide search} {
    lassign [vertical_edges [sweep or $metal]] unused metal_left
    lassign [vertical_edges [sweep or $wide]] wide_right unused
    set metal_left [lsort -real -index 0 $metal_left]
    set xs {}
    foreach edge $metal_left {
        lappend xs [lindex $edge 0]
    }
    set count [llength $metal_left]
    set gaps {}
    foreach edge $wide_right {
        lassign $edge xe low high
        set covered {}
        for {set k [expr {[lsearch -sorted -real -bisect $xs $xe] + 1}]} {$k < $count} {incr k} {
            lassign [lindex $metal_left $k] xf f_low f_high
            if {$xf - $xe > $search} break
            set overlap [interval_and [list $low $high] [list $f_low $f_high]]
            if {![llength $overlap]} continue
            foreach {a b} [interval_minus $overlap $covered] {
                lappend gaps [list [expr {$xf - $xe}] [expr {$b - $a}] $xe $a $xf $b]
            }
            set covered [interval_or $covered $overlap]
            if {$covered eq [list $low $high]} break
        }
    }
    return $gaps
}

# Gaps on all four sides, with their boxes back in layout coordinates
proc rules::gaps {metal wide search} {
    set result {}
    foreach turn {none mirror transpose both} {
        set m $metal
        set w $wide
        if {$turn in {transpose both}} {
            set m [transpose $m]
            set w [transpose $w]
        }
        if {$turn in {mirror both}} {
            set m [mirror $m]
            set w [mirror $w]
        }
        foreach gap [gaps_right $m $w $search] {
            lassign $gap space run x1 y1 x2 y2
            set box [list $x1 $y1 $x2 $y2]
            if {$turn in {mirror both}} {set box [mirror $box]}
            if {$turn in {transpose both}} {set box [transpose $box]}
            lappend result [list $space $run {*}$box]
        }
    }
    return $result
}

# LU.b

# Largest distance from any point of nplus to the nearest tie, by branch and
# bound: a box is split until its upper bound (the least over ties of the
# distance to its farthest corner) lies within tolerance of the distance at
# its centre, or below the best distance found so far.
proc rules::farthest {nplus ties tolerance} {
    set boxes {}
    foreach {x1 y1 x2 y2} $nplus {
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    set best 0.0
    set best_at {}
    set bound 0.0
    set bound_at {}
    while {[llength $boxes]} {
        lassign [lindex $boxes end] x1 y1 x2 y2
        set boxes [lreplace $boxes[set boxes {}] end end]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set near Inf
        set far Inf
        foreach {tx1 ty1 tx2 ty2} $ties {
            set dx [expr {max($tx1 - $cx, $cx - $tx2, 0)}]
            set dy [expr {max($ty1 - $cy, $cy - $ty2, 0)}]
            set d [expr {$dx * $dx + $dy * $dy}]
            if {$d < $near} {set near $d}
            set fx [expr {max($tx1 - $x1, $x2 - $tx2, 0)}]
            set fy [expr {max($ty1 - $y1, $y2 - $ty2, 0)}]
            set f [expr {$fx * $fx + $fy * $fy}]
            if {$f < $far} {set far $f}
        }
        set near [expr {sqrt($near)}]
        set far [expr {sqrt($far)}]
        if {$near > $best} {
            set best $near
            set best_at [list $cx $cy]
        }
        if {$far <= $best} continue
        if {$far - $near <= $tolerance} {
            if {$far > $bound} {
                set bound $far
                set bound_at [list $cx $cy]
            }
            continue
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend boxes [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend boxes [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    if {$bound > $best} {
        return [list $bound {*}$bound_at]
    }
    list $best {*}$best_at
}

# Netlist

# signoff extracts one transistor a finger, so the cell's subcircuit must
# hold as many as the GDS has gate areas. This ties the figures to the
# circuit that the netlist describes.
proc rules::netlist_transistors {path cell} {
    if {![file isfile $path]} {
        fail "no such netlist: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set count 0
    foreach line [split $text \n] {
        set words [split [string tolower [string trim $line]]]
        set words [lsearch -all -inline -not -exact $words ""]
        switch -- [lindex $words 0] {
            .subckt {
                if {[lindex $words 1] eq [string tolower $cell]} {
                    set inside 1
                    set found 1
                }
                continue
            }
            .ends {
                set inside 0
                continue
            }
        }
        if {!$inside || ![string match {[xm]*} [lindex $words 0]]} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {[regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            incr count
        }
    }
    if {!$found} {
        fail "$path holds no subcircuit $cell"
    }
    return $count
}

# Main

proc rules::layer {cell name} {
    flatten $cell $name
}

proc rules::um {value} {
    variable um_per_unit
    format %.4f [expr {$value * $um_per_unit}]
}

# Rounded up, so that an upper bound stays one
proc rules::um_up {value} {
    variable um_per_unit
    format %.4f [expr {ceil($value * $um_per_unit * 1e4) / 1e4}]
}

proc rules::run {path requested netlist} {
    variable layers
    variable required
    variable metal_rules
    variable um_per_unit
    variable lu_b_tolerance
    variable space_search

    # Nothing is printed until every step has run
    set report {}
    read_gds $path
    set cell [top_cell $requested]
    foreach name $required {
        if {![llength [layer $cell $name]]} {
            fail "$path: cell $cell has nothing on layer $name ([join [dict get $layers $name] /])"
        }
    }

    if {$netlist ne ""} {
        set transistors [netlist_transistors $netlist $cell]
        set gates [llength [groups [boolean and [layer $cell gatpoly] [layer $cell activ]]]]
        if {$gates != $transistors} {
            fail "$path holds $gates gate areas, but $cell in $netlist has $transistors transistors"
        }
    }

    # LU.b
    set pwell_out [concat [layer $cell nwell] [layer $cell pwell_block]]
    set nplus [boolean minus [layer $cell activ] \
        [concat [layer $cell psd] [layer $cell nsd_block] $pwell_out]]
    set ties [boolean minus [boolean and [layer $cell activ] [layer $cell psd]] $pwell_out]
    set areas [llength [groups $nplus]]
    lappend report "lu_b_nplus_areas = $areas"
    if {$areas} {
        if {![llength $ties]} {
            fail "$cell has N+ area outside an n-well and no substrate tie"
        }
        set tolerance [expr {$lu_b_tolerance / $um_per_unit}]
        lassign [farthest $nplus $ties $tolerance] distance x y
        lappend report "lu_b_um = [um_up $distance]"
        lappend report "lu_b farthest N+ point near ([um $x], [um $y]) um"
    }

    # Wide-metal spaces
    set search [expr {$space_search / $um_per_unit}]
    foreach {name case width run space} $metal_rules {
        set width [expr {round($width / $um_per_unit)}]
        set run [expr {round($run / $um_per_unit)}]
        set space [expr {round($space / $um_per_unit)}]
        set metal [layer $cell $name]
        set source $metal

        # The kit leaves TopMetal2 inside IND out of its wide lines
        if {$name eq "topmetal2"} {
            set source [boolean minus $metal [layer $cell ind]]
        }
        set wide [wide_part $source $width]
        set lines [llength [groups $wide]]
        set least ""
        set markers {}
        if {$lines} {
            foreach gap [gaps $metal $wide $search] {
                lassign $gap gap_space gap_run x1 y1 x2 y2
                if {$gap_run <= $run} continue
                if {$least eq "" || $gap_space < $least} {set least $gap_space}
                if {$gap_space < $space} {
                    lappend markers $x1 $y1 $x2 $y2
                }
            }
        }
        set places [groups $markers]
        lappend report "${name}_${case}_lines = $lines"
        lappend report "${name}_${case}_violations = [llength $places]"
        if {$least ne ""} {
            lappend report "${name}_${case}_space_um = [um $least]"
        }
        foreach place [lrange $places 0 9] {
            lassign [bounds $place] x1 y1 x2 y2
            lappend report "${name}_${case} space [um [expr {min($x2 - $x1, $y2 - $y1)}]] um at\
                ([um $x1] [um $y1]) to ([um $x2] [um $y2])"
        }
    }

    puts [join $report \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist ""
    set position [lsearch -exact $argv -netlist]
    if {$position >= 0} {
        set netlist [lindex $argv $position+1]
        set argv [lreplace $argv $position $position+1]
    }
    if {[llength $argv] < 1 || [llength $argv] > 2 || ($position >= 0 && $netlist eq "")} {
        rules::fail "usage: tclsh layout/rules.tcl FILE.gds ?CELL? ?-netlist SPICE?"
    }
    rules::run [lindex $argv 0] [lindex $argv 1] $netlist
}

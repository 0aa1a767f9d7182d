# Table lookup and point placement

namespace eval thrupad {
    # rows of an IBIS I-V table
    variable iv_rows 100
}

# Linear lookup on sorted {x y} pairs, holding the end values outside
proc thrupad::interp {points x} {
    set count [llength $points]
    if {$count == 0} {
        error "lookup in an empty table"
    }
    lassign [lindex $points 0] x0 y0
    if {$x <= $x0} {
        return $y0
    }
    lassign [lindex $points end] xn yn
    if {$x >= $xn} {
        return $yn
    }

    # bisect for the interval that holds x
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] xa ya
    lassign [lindex $points $high] xb yb
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# Worst normalised error of the chord from index a to b over the samples
# between, the worst over every curve of ys_list (one curve per corner)
proc thrupad::chord_error {xs ys_list a b floor} {
    set xa [lindex $xs $a]
    set span [expr {double([lindex $xs $b] - $xa)}]
    set worst 0.0
    set where -1
    foreach ys $ys_list {
        set ya [lindex $ys $a]
        set slope [expr {([lindex $ys $b] - $ya) / $span}]
        for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
            set y [lindex $ys $i]
            set scale [expr {max(abs($y), $floor)}]
            set error [expr {abs($ya + $slope * ([lindex $xs $i] - $xa) - $y) / $scale}]
            if {$error > $worst} {
                set worst $error
                set where $i
            }
        }
    }
    return [list $worst $where]
}

# Indices of at most rows of the dense samples, chosen once for every curve
# of ys_list: each split goes where the worst curve misses its chord most, so
# points gather where any corner bends. A table that would need more rows
# than its cap fails when strict is set.
proc thrupad::place_indices {xs ys_list tolerance floor rows {strict 1} {where place_points}} {
    set count [llength $xs]
    if {![llength $ys_list]} {
        error "$where: no curve to place points on"
    }
    foreach ys $ys_list {
        if {$count != [llength $ys]} {
            error "place_points: [llength $xs] voltages against [llength $ys] currents"
        }
    }
    if {$count < 2} {
        error "place_points: at least two samples are needed, got $count"
    }
    if {$rows < 2} {
        error "place_points: a table needs at least two rows"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "place_points: voltages do not rise at sample $i"
        }
    }

    set last [expr {$count - 1}]
    set chosen [list 0 $last]
    set segments [list [list 0 $last {*}[chord_error $xs $ys_list 0 $last $floor]]]
    while 1 {
        set worst 0.0
        set pick -1
        set index 0
        foreach segment $segments {
            if {[lindex $segment 2] > $worst} {
                set worst [lindex $segment 2]
                set pick $index
            }
            incr index
        }
        if {$pick < 0 || $worst <= $tolerance} {
            break
        }
        if {[llength $chosen] >= $rows} {
            if {$strict} {
                error "$where: needs more than $rows rows to stay within [format %g [expr {100 * $tolerance}]] %                    (still [format %.3g [expr {100 * $worst}]] % off at $rows)"
            }
            break
        }
        lassign [lindex $segments $pick] a b - middle
        set segments [lreplace $segments $pick $pick \
            [list $a $middle {*}[chord_error $xs $ys_list $a $middle $floor]] \
            [list $middle $b {*}[chord_error $xs $ys_list $middle $b $floor]]]
        lappend chosen $middle
    }
    return [lsort -integer $chosen]
}

# Pick at most rows of the dense samples of one curve, stopping at the cap
proc thrupad::place_points {xs ys tolerance floor rows} {
    set points {}
    foreach i [place_indices $xs [list $ys] $tolerance $floor $rows 0] {
        lappend points [list [lindex $xs $i] [lindex $ys $i]]
    }
    return $points
}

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

# Worst normalised error of the chord from index a to b over the samples between
proc thrupad::chord_error {xs ys a b floor} {
    set xa [lindex $xs $a]
    set ya [lindex $ys $a]
    set slope [expr {([lindex $ys $b] - $ya) / double([lindex $xs $b] - $xa)}]
    set worst 0.0
    set where -1
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set y [lindex $ys $i]
        set scale [expr {max(abs($y), $floor)}]
        set error [expr {abs($ya + $slope * ([lindex $xs $i] - $xa) - $y) / $scale}]
        if {$error > $worst} {
            set worst $error
            set where $i
        }
    }
    return [list $worst $where]
}

# Pick at most rows of the dense samples, adding each time the sample that
# the chords miss most, so that points gather where the curve bends
proc thrupad::place_points {xs ys tolerance floor rows} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "place_points: [llength $xs] voltages against [llength $ys] currents"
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

    set chosen [list 0 [expr {$count - 1}]]
    set segments [list [list 0 [expr {$count - 1}] {*}[chord_error $xs $ys 0 [expr {$count - 1}] $floor]]]
    while {[llength $chosen] < $rows} {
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
        lassign [lindex $segments $pick] a b - middle
        set segments [lreplace $segments $pick $pick \
            [list $a $middle {*}[chord_error $xs $ys $a $middle $floor]] \
            [list $middle $b {*}[chord_error $xs $ys $middle $b $floor]]]
        lappend chosen $middle
    }

    set points {}
    foreach i [lsort -integer $chosen] {
        lappend points [list [lindex $xs $i] [lindex $ys $i]]
    }
    return $points
}

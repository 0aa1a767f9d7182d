# Waveform shape for the surrogate

namespace eval thrupad {
    # largest turn back of an edge after its dip, in shares of the swing
    variable wave_reversal_limit 5e-4

    # edge levels, in shares of the edge's own extent from its dip to its end
    variable wave_levels {
        0.0 0.005 0.01
        0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2
        0.22 0.24 0.26 0.28 0.3 0.32 0.34 0.36 0.38 0.4
        0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6
        0.62 0.64 0.66 0.68 0.7 0.72 0.74 0.76 0.78 0.8
        0.82 0.84 0.86 0.88 0.9 0.92 0.94 0.96 0.98
        0.99 0.995 0.999 1.0
    }

    # steps of the part before the dip
    variable wave_pre_steps 50
}

# Shares of the swing from v_first towards v_top
proc thrupad::wave_shares {values first top} {
    set swing [expr {double($top - $first)}]
    lmap value $values {expr {($value - $first) / $swing}}
}

# Table end, 10 % crossing and main dip of one transient
proc thrupad::wave_split {times values where} {
    # check the samples
    set count [llength $times]
    if {$count != [llength $values]} {
        error "$where: $count times against [llength $values] values"
    }
    if {$count < 2} {
        error "$where: at least two samples are needed, got $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} {
            error "$where: times do not rise at sample $i"
        }
    }

    # find the end and the level there; a pad that does not switch fails here
    set end [waveform_end $where $times $values]
    set first [lindex $values 0]
    set top [interp [pairs $times $values] $end]
    set shares [wave_shares $values $first $top]

    # find the 10 % crossing
    if {[catch {first_crossing $times $shares 0.1} t10]} {
        error "$where: the pad never reaches 10 % of its swing"
    }

    # take the least share before t10, the last one among equals
    set dip 0
    set least [lindex $shares 0]
    for {set i 1} {$i < $count && [lindex $times $i] < $t10} {incr i} {
        if {[lindex $shares $i] <= $least} {
            set least [lindex $shares $i]
            set dip $i
        }
    }

    return [dict create first $first top $top end_time $end t10 $t10 \
        dip_index $dip dip_time [lindex $times $dip] dip_share $least]
}

# Shape of one transient: the part before the dip at fixed shares of the dip
# time, and the times of the edge levels from the dip to the end
proc thrupad::wave_shape {times values where} {
    variable wave_reversal_limit
    variable wave_levels
    variable wave_pre_steps
    set split [wave_split $times $values $where]
    foreach key {first top end_time dip_index dip_time dip_share} {
        set $key [dict get $split $key]
    }
    set shares [wave_shares $values $first $top]
    set count [llength $times]

    # check the edge for turns back
    set worst 0.0
    set worst_time $dip_time
    set running $dip_share
    for {set i $dip_index} {$i < $count && [lindex $times $i] <= $end_time} {incr i} {
        set share [lindex $shares $i]
        set running [expr {max($running, $share)}]
        if {$running - $share > $worst} {
            set worst [expr {$running - $share}]
            set worst_time [lindex $times $i]
        }
    }
    if {$worst > $wave_reversal_limit} {
        error "$where: the edge turns back by [format %.3g [expr {100 * $worst}]] % of its swing at\
            [format %.1f [expr {1e12 * $worst_time}]] ps, more than the\
            [format %g [expr {100 * $wave_reversal_limit}]] % allowed"
    }

    # sample the part before the dip
    set before [pairs [lrange $times 0 $dip_index] [lrange $shares 0 $dip_index]]
    set pre {}
    for {set k 0} {$k <= $wave_pre_steps} {incr k} {
        lappend pre [interp $before [expr {$dip_time * $k / double($wave_pre_steps)}]]
    }

    # cross the inner levels with the running maximum; each lies below the
    # share of 1 at the end time, so each is crossed by then
    set extent [expr {1.0 - $dip_share}]
    set targets [lmap level [lrange $wave_levels 1 end-1] {expr {$dip_share + $level * $extent}}]
    set edge [list $dip_time]
    set running $dip_share
    set previous $dip_time
    set next 0
    for {set i [expr {$dip_index + 1}]} {$i < $count && $next < [llength $targets]} {incr i} {
        set time [lindex $times $i]
        set higher [expr {max($running, [lindex $shares $i])}]
        while {$next < [llength $targets] && $higher >= [lindex $targets $next]} {
            set target [lindex $targets $next]
            lappend edge [expr {$previous + ($time - $previous) * ($target - $running) / ($higher - $running)}]
            incr next
        }
        set running $higher
        set previous $time
    }
    lappend edge $end_time

    return [dict create dip_time $dip_time dip_share $dip_share pre $pre edge $edge end_time $end_time]
}

# Check the keys and counts of a shape
proc thrupad::wave_check {shape where} {
    variable wave_levels
    variable wave_pre_steps
    if {[catch {dict size $shape}]} {
        error "$where: the shape is not a dict"
    }
    foreach key {dip_time dip_share pre edge end_time} {
        if {![dict exists $shape $key]} {
            error "$where: the shape has no $key"
        }
    }
    foreach {key wanted} [list pre [expr {$wave_pre_steps + 1}] edge [llength $wave_levels]] {
        set found [llength [dict get $shape $key]]
        if {$found != $wanted} {
            error "$where: the shape has $found $key entries, not $wanted"
        }
    }
}

# Points of a shape as {time voltage} pairs, with times made strictly rising
proc thrupad::wave_points {shape v_first v_top} {
    variable wave_levels
    variable wave_pre_steps
    wave_check $shape thrupad::wave_points
    set swing [expr {double($v_top - $v_first)}]
    set dip_time [dict get $shape dip_time]
    set dip_share [dict get $shape dip_share]

    # list the part before the dip, then the edge above its dip
    set candidates {}
    set k 0
    foreach share [dict get $shape pre] {
        lappend candidates [list [expr {$dip_time * $k / double($wave_pre_steps)}] \
            [expr {$v_first + $share * $swing}]]
        incr k
    }
    foreach level [lrange $wave_levels 1 end] time [lrange [dict get $shape edge] 1 end] {
        set share [expr {$dip_share + $level * (1.0 - $dip_share)}]
        lappend candidates [list $time [expr {$v_first + $share * $swing}]]
    }

    # drop points that are not later than the last one kept, since fitted
    # times of close levels can cross
    set points [list [lindex $candidates 0]]
    set last [lindex $candidates 0 0]
    foreach point [lrange $candidates 1 end] {
        if {[lindex $point 0] > $last} {
            lappend points $point
            set last [lindex $point 0]
        }
    }
    return $points
}

# Waveform table of a shape, thinned with the extraction's placer
proc thrupad::wave_table {shape v_first v_top where} {
    variable vt_tolerance
    variable vt_rows
    set points [wave_points $shape $v_first $v_top]
    set times [lmap point $points {lindex $point 0}]
    set shares [wave_shares [lmap point $points {lindex $point 1}] $v_first $v_top]
    set indices [place_indices $times [list $shares] $vt_tolerance 1.0 $vt_rows 1 $where]
    lmap i $indices {lindex $points $i}
}

# Every number of a shape in a fixed order, one fitted series each
proc thrupad::wave_values {shape} {
    wave_check $shape thrupad::wave_values
    list {*}[lmap key {dip_time dip_share end_time} {dict get $shape $key}] \
        {*}[dict get $shape pre] {*}[dict get $shape edge]
}

# Indices of the times among the values of wave_values: the dip's time, the
# end and every crossing time of the edge
proc thrupad::wave_time_indices {} {
    variable wave_levels
    variable wave_pre_steps
    set first [expr {3 + $wave_pre_steps + 1}]
    set indices {0 2}
    for {set k 0} {$k < [llength $wave_levels]} {incr k} {
        lappend indices [expr {$first + $k}]
    }
    return $indices
}

# Shape of a flat list from wave_values
proc thrupad::wave_from_values {values} {
    variable wave_levels
    variable wave_pre_steps
    set pre_count [expr {$wave_pre_steps + 1}]
    set wanted [expr {3 + $pre_count + [llength $wave_levels]}]
    if {[llength $values] != $wanted} {
        error "thrupad::wave_from_values: [llength $values] values, not $wanted"
    }
    lassign $values dip_time dip_share end_time
    set pre [lrange $values 3 [expr {2 + $pre_count}]]
    set edge [lrange $values [expr {3 + $pre_count}] end]
    dict create dip_time $dip_time dip_share $dip_share pre $pre edge $edge end_time $end_time
}

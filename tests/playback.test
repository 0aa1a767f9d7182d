# Playback of the behavioural buffer
source [file join [file dirname [info script]] common.tcl]

# hand drivers: straight tables of 20 ohm down and 25 ohm up over -3.3 V to 6.6 V
set pulldown_ohm 20.0
set pullup_ohm 25.0
set hand_c_comp 5e-12
set hand_vcc 3.3

# Raised cosine from 0 at t0 to 1 at t1
proc smooth_step {time t0 t1} {
    if {$time <= $t0} {
        return 0.0
    }
    if {$time >= $t1} {
        return 1.0
    }
    expr {0.5 - 0.5 * cos(acos(-1.0) * ($time - $t0) / ($t1 - $t0))}
}

# Coefficient of a spec {start {t0 t1 change} ...} at a time
proc coefficient {spec time} {
    set value [lindex $spec 0]
    foreach change [lrange $spec 1 end] {
        lassign $change t0 t1 delta
        set value [expr {$value + $delta * [smooth_step $time $t0 $t1]}]
    }
    return $value
}

# Pad dV/dt of the hand drivers into 50 ohm to v_fixture
proc pad_slope {voltage v_fixture up down} {
    global pulldown_ohm pullup_ohm hand_c_comp hand_vcc
    set driver [expr {-$up * ($hand_vcc - $voltage) / $pullup_ohm + $down * $voltage / $pulldown_ohm}]
    expr {(($v_fixture - $voltage) / 50.0 - $driver) / $hand_c_comp}
}

# Waveform table of the hand drivers under known coefficients into 50 ohm to v_fixture.
# The pad is integrated by RK4 in 1 ps steps over 3 ns from its held state, a row every 10 ps.
proc hand_table {ku kd v_fixture} {
    global pulldown_ohm pullup_ohm hand_vcc
    set up [coefficient $ku 0.0]
    set down [coefficient $kd 0.0]
    set voltage [expr {($v_fixture / 50.0 + $up * $hand_vcc / $pullup_ohm)
        / (1 / 50.0 + $up / $pullup_ohm + $down / $pulldown_ohm)}]
    set step 1e-12
    set points {}
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {$i * $step}]
        if {$i % 10 == 0} {
            lappend points [list $time $voltage]
        }
        set half [expr {$time + 0.5 * $step}]
        set next [expr {$time + $step}]
        set k1 [pad_slope $voltage $v_fixture [coefficient $ku $time] [coefficient $kd $time]]
        set k2 [pad_slope [expr {$voltage + 0.5 * $step * $k1}] $v_fixture [coefficient $ku $half] [coefficient $kd $half]]
        set k3 [pad_slope [expr {$voltage + 0.5 * $step * $k2}] $v_fixture [coefficient $ku $half] [coefficient $kd $half]]
        set k4 [pad_slope [expr {$voltage + $step * $k3}] $v_fixture [coefficient $ku $next] [coefficient $kd $next]]
        set voltage [expr {$voltage + $step / 6.0 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
    }
    return [dict create r_fixture 50.0 v_fixture $v_fixture points $points]
}

# known coefficients of plain edges
set rising_ku {0.0 {0.2e-9 1.2e-9 1.0}}
set rising_kd {1.0 {0.1e-9 0.9e-9 -1.0}}
set falling_ku {1.0 {0.1e-9 0.9e-9 -1.0}}
set falling_kd {0.0 {0.2e-9 1.2e-9 1.0}}

# Waveform pair of one edge, made once per pair of specs
proc hand_pair {ku kd} {
    set key [list $ku $kd]
    if {![info exists ::hand_pairs($key)]} {
        set ::hand_pairs($key) [list [hand_table $ku $kd 0.0] [hand_table $ku $kd $::hand_vcc]]
    }
    return $::hand_pairs($key)
}

# Output model of the hand drivers without clamps, with the given edges {edge {ku kd} ...}
proc hand_model {edges} {
    global pulldown_ohm pullup_ohm hand_c_comp hand_vcc
    set axis {-3.3 0.0 3.3 6.6}
    set model [dict create cell hand_pad model_type Output \
        corners [dict create typ [dict create vio $hand_vcc temp 25]] \
        c_comp [list typ $hand_c_comp] \
        pulldown [list typ [lmap x $axis {list $x [expr {$x / $pulldown_ohm}]}]] \
        pullup [list typ [lmap x $axis {list $x [expr {-$x / $pullup_ohm}]}]]]
    dict for {edge specs} $edges {
        dict set model $edge typ [hand_pair {*}$specs]
    }
    return $model
}

proc plain_model {} {
    hand_model [list rising [list $::rising_ku $::rising_kd] falling [list $::falling_ku $::falling_kd]]
}

# Index of the grid time nearest a time
proc nearest {times time} {
    set best 0
    set index 0
    foreach value $times {
        if {abs($value - $time) < abs([lindex $times $best] - $time)} {
            set best $index
        }
        incr index
    }
    return $best
}

# Solved coefficients against the known ones at a few times, as rounded differences
proc solve_errors {model edge ku kd} {
    lassign [thrupad::switching $model typ $edge] times up down
    lmap time {0.3e-9 0.5e-9 0.7e-9 1.0e-9} {
        set index [nearest $times $time]
        set grid_time [lindex $times $index]
        list [format %.3f [expr {abs([lindex $up $index] - [coefficient $ku $grid_time])}]] \
            [format %.3f [expr {abs([lindex $down $index] - [coefficient $kd $grid_time])}]]
    }
}

# Two decimal places, without the sign of a rounded zero
proc two_places {value} {
    string map {-0.00 0.00} [format %.2f $value]
}

# Smallest and largest solved value of one coefficient, 1 for Ku and 2 for Kd
proc solved_range {model edge column} {
    set values [lindex [thrupad::switching $model typ $edge] $column]
    list [two_places [tcl::mathfunc::min {*}$values]] [two_places [tcl::mathfunc::max {*}$values]]
}

# guard points of the B-source tables

# Value of a table continued linearly past its ends, as pwl() would without guards
proc extrapolated {points x} {
    if {$x < [lindex $points 0 0]} {
        lassign [lrange $points 0 1] a b
    } elseif {$x > [lindex $points end 0]} {
        lassign [lrange $points end-1 end] a b
    } else {
        return [thrupad::interp $points $x]
    }
    lassign $a xa ya
    lassign $b xb yb
    expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}
}

# Current into the pad of the buffer at time 0, each table looked up by a command
proc buffer_current {model up down voltage lookup} {
    set vcc [dict get $model corners typ vio]
    set current 0.0
    foreach key {pullup pulldown gnd_clamp power_clamp} scale [list $up $down 1.0 1.0] {
        set x [thrupad::table_axis $key $vcc $voltage]
        set current [expr {$current + $scale * [{*}$lookup [dict get $model $key typ] $x]}]
    }
    return $current
}

# The clamps carry no current from -0.4 V to 4 V on their axes, so the hand waveforms,
# which stay between the rails, solve as without them. Every table spans -3.3 V to 6.6 V
# on its own axis, so below -3.3 V and above 6.6 V on the pad each one is past an end.
test guard-points-hold {past every table end the rising and falling buffers carry the end currents, not the continued end segments} -body {
    set model [plain_model]
    dict set model gnd_clamp typ {{-3.3 -0.3} {-1.0 -0.05} {-0.4 0.0} {4.0 0.0} {6.6 0.01}}
    dict set model power_clamp typ {{-3.3 0.3} {-1.0 0.05} {-0.4 0.0} {4.0 0.0} {6.6 -0.01}}
    set folder [scratch playback_guard]

    # write both buffers on one swept pad
    set lines [list "* guard points of the hand buffer"]
    foreach edge {rising falling} {
        lappend lines [thrupad::buffer_subckt $model typ $edge hand_$edge {iovss iovdd pad}]
    }
    lappend lines "VIOVDD iovdd 0 $hand_vcc" "VPAD pad 0 0" \
        "VRISING pad pad_rising 0" "VFALLING pad pad_falling 0" \
        "XRISING 0 iovdd pad_rising hand_rising" "XFALLING 0 iovdd pad_falling hand_falling" \
        ".control" "set wr_singlescale" "set wr_vecnames" "dc VPAD -15 15 0.5" \
        "wrdata sweep.txt i(vrising) i(vfalling)" ".endc" ".end"
    write_text [file join $folder sweep.sp] [join $lines \n]\n

    # sweep the pad
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    exec sh -c "cd '$folder' && ngspice -b sweep.sp >sweep.log 2>&1"
    set data [thrupad::read_wrdata [file join $folder sweep.txt]]
    lassign [dict get $data columns] sweep rising falling

    # compare each buffer with the held and the continued tables at its first Ku and Kd
    set worst 0.0
    set closest Inf
    foreach edge {rising falling} currents [list $rising $falling] {
        lassign [thrupad::switching $model typ $edge] times ku kd
        set up [lindex $ku 0]
        set down [lindex $kd 0]
        foreach voltage {-15.0 -10.0 -5.0 8.0 10.0 15.0} {
            set current [lindex $currents [lsearch -exact -real $sweep $voltage]]
            set held [buffer_current $model $up $down $voltage thrupad::interp]
            set continued [buffer_current $model $up $down $voltage extrapolated]
            set worst [expr {max($worst, abs($current - $held))}]
            set closest [expr {min($closest, abs($continued - $held))}]
        }
    }
    list [expr {$worst < 1e-6}] [expr {$closest > 10e-3}]
} -result {1 1}

# switching coefficients of a hand-made pair

test solve-hand-rising {the solved rising Ku and Kd follow the known ones within 0.001} -body {
    solve_errors [plain_model] rising $rising_ku $rising_kd
} -result {{0.000 0.000} {0.000 0.000} {0.000 0.000} {0.000 0.000}}

test solve-hand-falling {the solved falling Ku and Kd follow the known ones within 0.001} -body {
    solve_errors [plain_model] falling $falling_ku $falling_kd
} -result {{0.000 0.000} {0.000 0.000} {0.000 0.000} {0.000 0.000}}

# Without the C_comp current the coefficients move by about 0.15 in mid-edge, far past 0.001.
test solve-needs-c-comp {the same pair solved with C_comp left out of the model misses the known coefficients by more than 0.05} -body {
    set model [plain_model]
    dict set model c_comp typ 0.0
    set errors [concat {*}[solve_errors $model rising $rising_ku $rising_kd]]
    expr {[tcl::mathfunc::max {*}$errors] > 0.05}
} -result 1

test solve-swapped-edges {the rising pair under the falling keyword fails at the held states} -body {
    set model [hand_model [list falling [list $rising_ku $rising_kd]]]
    thrupad::switching $model typ falling
} -returnCodes error -match glob -result {hand_pad falling edge: Ku is * at the start of the edge, more than 0.2 from the held state's 1, so the tables do not belong to a falling edge}

test solve-unknown-edge {an edge other than rising and falling fails} -body {
    thrupad::switching [plain_model] typ sideways
} -returnCodes error -result {hand_pad: unknown edge 'sideways' (known: rising, falling)}

# Static balance of both fixtures at the first row of an edge, solved by Cramer's rule
proc held_solution {model edge} {
    set rows {}
    foreach table [dict get $model $edge typ] {
        lassign [lindex [dict get $table points] 0] time voltage
        set right [expr {([dict get $table v_fixture] - $voltage) / [dict get $table r_fixture]}]
        lappend rows [list [thrupad::interp [dict get $model pullup typ] [expr {3.3 - $voltage}]] \
            [thrupad::interp [dict get $model pulldown typ] $voltage] $right]
    }
    lassign $rows first second
    lassign $first a11 a12 b1
    lassign $second a21 a22 b2
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    list [expr {($b1 * $a22 - $b2 * $a12) / $determinant}] [expr {($a11 * $b2 - $a21 * $b1) / $determinant}]
}

# The committed Out16mA rising table to 3.3 V falls 0.37 mV over its first 40 ps, so a slope
# taken there would move the first coefficients by the C_comp current of that segment.
test solve-held-start {the first coefficients of both Out16mA edges balance the fixtures with no C_comp current} -body {
    set model [case_model]
    set result {}
    foreach edge {rising falling} {
        lassign [thrupad::switching $model typ $edge] times ku kd
        lassign [held_solution $model $edge] up down
        lappend result [expr {abs([lindex $ku 0] - $up) < 1e-9 && abs([lindex $kd 0] - $down) < 1e-9}]
    }
    set result
} -result {1 1}

# value band of the coefficients

test ku-peak-inside {a Ku overshoot to 1.19 solves} -body {
    set ku {0.0 {0.2e-9 1.0e-9 1.19} {1.3e-9 1.9e-9 -0.19}}
    solved_range [hand_model [list rising [list $ku $rising_kd]]] rising 1
} -result {0.00 1.19}

test ku-peak-past {a Ku overshoot to 1.21 fails at the time it passes 1.2} -body {
    set ku {0.0 {0.2e-9 1.0e-9 1.21} {1.3e-9 1.9e-9 -0.21}}
    thrupad::switching [hand_model [list rising [list $ku $rising_kd]]] typ rising
} -returnCodes error -match glob -result {hand_pad rising edge at 9?? ps: Ku is 1.2*, outside -0.2 to 1.2}

test kd-dip-inside {a Kd undershoot to -0.19 solves} -body {
    set kd {1.0 {0.1e-9 0.8e-9 -1.19} {1.1e-9 1.6e-9 0.19}}
    solved_range [hand_model [list rising [list $rising_ku $kd]]] rising 2
} -result {-0.19 1.00}

test kd-dip-past {a Kd undershoot to -0.21 fails} -body {
    set kd {1.0 {0.1e-9 0.8e-9 -1.21} {1.1e-9 1.6e-9 0.21}}
    thrupad::switching [hand_model [list rising [list $rising_ku $kd]]] typ rising
} -returnCodes error -match glob -result {hand_pad rising edge at * ps: Kd is -0.2*, outside -0.2 to 1.2}

# band about the held states at the ends of the edge

test end-band-inside {Ku ending at 0.81, Kd starting at 0.81 and Kd ending at 0.19 of a rising edge all solve} -body {
    set cases [list \
        [list {0.0 {0.2e-9 1.2e-9 0.81}} $rising_kd] \
        [list $rising_ku {0.81 {0.1e-9 0.9e-9 -0.81}}] \
        [list $rising_ku {1.0 {0.1e-9 0.9e-9 -0.81}}]]
    lmap specs $cases {
        lassign [thrupad::switching [hand_model [list rising $specs]] typ rising] times ku kd
        lmap value [list [lindex $ku 0] [lindex $kd 0] [lindex $ku end] [lindex $kd end]] {two_places $value}
    }
} -result {{0.00 1.00 0.81 0.00} {0.00 0.81 1.00 0.00} {0.00 1.00 1.00 0.19}}

test end-band-ku-end-past {a rising Ku ending at 0.79 fails} -body {
    thrupad::switching [hand_model [list rising [list {0.0 {0.2e-9 1.2e-9 0.79}} $rising_kd]]] typ rising
} -returnCodes error -match glob -result {hand_pad rising edge: Ku is 0.79* at the end of the edge, more than 0.2 from the held state's 1, so the tables do not belong to a rising edge}

test end-band-kd-start-past {a rising Kd starting at 0.79 fails} -body {
    thrupad::switching [hand_model [list rising [list $rising_ku {0.79 {0.1e-9 0.9e-9 -0.79}}]]] typ rising
} -returnCodes error -match glob -result {hand_pad rising edge: Kd is 0.79* at the start of the edge, more than 0.2 from the held state's 1, so the tables do not belong to a rising edge}

test end-band-kd-end-past {a rising Kd ending at 0.21 fails} -body {
    thrupad::switching [hand_model [list rising [list $rising_ku {1.0 {0.1e-9 0.9e-9 -0.79}}]]] typ rising
} -returnCodes error -match glob -result {hand_pad rising edge: Kd is 0.21* at the end of the edge, more than 0.2 from the held state's 0, so the tables do not belong to a rising edge}

# condition number by hand

test condition-diagonal {a diagonal matrix is scaled to the identity and gives 1} -body {
    format %.6f [thrupad::condition_number 2.0 0.0 0.0 0.001]
} -result 1.000000

# Columns scaled by 2 and 0.5 give [[1, 0.5], [0.5, 1]], symmetric with
# eigenvalues 1.5 and 0.5, so the condition number is 1.5 / 0.5 = 3.
test condition-known {a 2 by 2 matrix that scales to [[1, 0.5], [0.5, 1]] gives 3} -body {
    format %.6f [thrupad::condition_number 2.0 0.25 1.0 0.5]
} -result 3.000000

# Columns scaled by 4 and 2 give the same [[1, 0.5], [0.5, 1]] as above.
test condition-integer-entries {the same matrix given as integers, [[4, 1], [2, 2]], also gives 3} -body {
    format %.6f [thrupad::condition_number 4 1 2 2]
} -result 3.000000

# [[1, a], [a, 1]] has eigenvalues 1 + a and 1 - a: a = 0.98 gives 1.98 / 0.02 = 99
# and a = 0.9804 gives 1.9804 / 0.0196 = 101.04.
test condition-near-limit {matrices of condition 99 and 101.04 on either side of the limit of 100} -body {
    lmap a {0.98 0.9804} {format %.2f [thrupad::condition_number 1.0 $a $a 1.0]}
} -result {99.00 101.04}

test condition-singular {a singular matrix and one with a zero column give Inf} -body {
    list [thrupad::condition_number 1.0 2.0 2.0 4.0] [thrupad::condition_number 0.0 1.0 0.0 2.0]
} -result {Inf Inf}

# condition limit of the solve

test condition-limit-inside {a limit just above the worst condition of the hand rising edge solves} -setup {
    set saved $thrupad::condition_limit
} -body {
    set model [plain_model]
    set worst [lindex [thrupad::switching $model typ rising] 3]
    set thrupad::condition_limit [expr {1.001 * $worst}]
    llength [lindex [thrupad::switching $model typ rising] 0]
} -cleanup {
    set thrupad::condition_limit $saved
} -result 601

test condition-limit-past {a limit just below the worst condition of the hand rising edge fails} -setup {
    set saved $thrupad::condition_limit
} -body {
    set model [plain_model]
    set worst [lindex [thrupad::switching $model typ rising] 3]
    set thrupad::condition_limit [expr {0.999 * $worst}]
    thrupad::switching $model typ rising
} -cleanup {
    set thrupad::condition_limit $saved
} -returnCodes error -match glob -result {hand_pad rising edge at * ps: the switching coefficients are badly conditioned (condition number *, limit *)}

# The falling edge starts at 2.2 V into ground and 3.3 V into Vcc. Moving the second to
# 2.21 V makes the rows [-0.044, 0.11] and [-0.0436, 0.1105] nearly proportional.
test condition-trip {a falling Vf = Vcc table that starts 10 mV above the Vf = 0 table fails at its first time} -body {
    set model [plain_model]
    lassign [dict get $model falling typ] low high
    set points [dict get $high points]
    lset points 0 1 [expr {[lindex [dict get $low points] 0 1] + 0.01}]
    dict set high points $points
    dict set model falling typ [list $low $high]
    thrupad::switching $model typ falling
} -returnCodes error -result {hand_pad falling edge at 0 ps: the switching coefficients are badly conditioned (condition number 292.7, limit 100)}

# Condition number of [[p, q], [q, r]] = A'A of the column-scaled matrix, from its eigenvalues
proc condition_by_hand {a11 a12 a21 a22} {
    set first [expr {max(abs($a11), abs($a21))}]
    set second [expr {max(abs($a12), abs($a22))}]
    set p [expr {($a11 * $a11 + $a21 * $a21) / ($first * $first)}]
    set q [expr {($a11 * $a12 + $a21 * $a22) / ($first * $second)}]
    set r [expr {($a12 * $a12 + $a22 * $a22) / ($second * $second)}]
    set spread [expr {sqrt(0.25 * ($p - $r) ** 2 + $q * $q)}]
    expr {sqrt((0.5 * ($p + $r) + $spread) / (0.5 * ($p + $r) - $spread))}
}

# Worst condition of an edge against the largest by hand over its grid, and the part
# of the edge where the largest lies
proc worst_by_hand {model edge} {
    lassign [thrupad::switching $model typ $edge] times ku kd worst
    lassign [dict get $model $edge typ] low high
    set conditions [lmap time $times {
        set first [thrupad::interp [dict get $low points] $time]
        set second [thrupad::interp [dict get $high points] $time]
        condition_by_hand \
            [expr {-($::hand_vcc - $first) / $::pullup_ohm}] [expr {$first / $::pulldown_ohm}] \
            [expr {-($::hand_vcc - $second) / $::pullup_ohm}] [expr {$second / $::pulldown_ohm}]
    }]
    set largest [tcl::mathfunc::max {*}$conditions]
    set part [expr {[lsearch -exact $conditions $largest] < [llength $times] / 2 ? "first half" : "second half"}]
    list [expr {abs($worst - $largest) < 1e-9 * $largest}] $part
}

test worst-condition-both-orders {the worst condition is the largest over the grid whether it comes early or late} -body {
    set late [hand_model {rising {{0.0 {1.8e-9 2.8e-9 1.0}} {1.0 {1.7e-9 2.5e-9 -1.0}}}}]
    list [worst_by_hand [plain_model] rising] [worst_by_hand $late rising]
} -result {{1 {first half}} {1 {second half}}}

# edge timing on hand waveforms

# Input crosses 0.6 V at 25 ps; the pad moves 2 V from 100 ps to 300 ps, so it passes
# 50 % at 200 ps (delay 175 ps) and 20 % to 80 % from 140 ps to 260 ps (120 ps).
set timing_times {0 25e-12 50e-12 100e-12 300e-12 500e-12}

proc timing_ps {figures} {
    list [format %.3f [expr {1e12 * [dict get $figures delay]}]] \
        [format %.3f [expr {1e12 * [dict get $figures edge_time]}]] \
        [dict get $figures start] [dict get $figures end]
}

test edge-timing-rising {a rising pad 0 V to 2 V gives a delay of 175 ps and 120 ps from 20 % to 80 %} -body {
    timing_ps [thrupad::edge_timing $timing_times {0.0 0.0 0.0 0.0 2.0 2.0} {0.0 0.6 1.2 1.2 1.2 1.2} 1.2 hand]
} -result {175.000 120.000 0.0 2.0}

test edge-timing-falling {a falling pad 3.3 V to 1.3 V gives the same figures} -body {
    timing_ps [thrupad::edge_timing $timing_times {3.3 3.3 3.3 3.3 1.3 1.3} {1.2 0.6 0.0 0.0 0.0 0.0} 1.2 hand]
} -result {175.000 120.000 3.3 1.3}

test edge-timing-against-rising {a pad that falls while its input rises fails, although its own swing times as the falling case} -body {
    thrupad::edge_timing $timing_times {3.3 3.3 3.3 3.3 1.3 1.3} {0.0 0.6 1.2 1.2 1.2 1.2} 1.2 hand
} -returnCodes error -result {hand: the pad falls from 3.3 V to 1.3 V while its input rises}

test edge-timing-against-falling {a pad that rises while its input falls fails} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 0.0 2.0 2.0} {1.2 0.6 0.0 0.0 0.0 0.0} 1.2 hand
} -returnCodes error -result {hand: the pad rises from 0 V to 2 V while its input falls}

test edge-timing-no-inputs {missing input voltages fail with the three lengths} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 0.0 2.0 2.0} {} 1.2 hand
} -returnCodes error -result {hand: 6 times, 6 pad and 0 input voltages}

test edge-timing-short-pads {one pad voltage too few fails} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 2.0 2.0} {0.0 0.6 1.2 1.2 1.2 1.2} 1.2 hand
} -returnCodes error -result {hand: 6 times, 5 pad and 6 input voltages}

test edge-timing-flat-pad {a pad that moves 0.5 mV did not switch} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 0.0 0.0005 0.0005} {0.0 0.6 1.2 1.2 1.2 1.2} 1.2 hand
} -returnCodes error -result {hand: the pad moves 0.5 mV, so it did not switch}

test edge-timing-short-input {an input that moves 1 V against a 1.2 V core fails} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 0.0 2.0 2.0} {0.0 0.5 1.0 1.0 1.0 1.0} 1.2 hand
} -returnCodes error -result {hand: the input moves from 0.0 V to 1.0 V, not by 1.2 V}

test edge-timing-garbled {a pad voltage that is no number fails} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 x 2.0 2.0} {0.0 0.6 1.2 1.2 1.2 1.2} 1.2 hand
} -returnCodes error -result {hand: 'x' among the pads is not a finite number}

test edge-timing-garbled-late-input {an input voltage that is no number after its own 50 % point fails} -body {
    thrupad::edge_timing $timing_times {0.0 0.0 0.0 1.0 2.0 2.0} {0.0 0.6 1.2 1.2 y 1.2} 1.2 hand
} -returnCodes error -result {hand: 'y' among the inputs is not a finite number}

# timing error

test timing-error-past {10.1 % above and below the transistor figure both give 10.1 %} -body {
    lmap buffer {110.1e-12 89.9e-12} {format %.2f [thrupad::timing_error $buffer 100e-12 hand]}
} -result {10.10 10.10}

test timing-error-transistor-base {the error is a share of the transistor figure, so the figures swapped give 9.17 %} -body {
    format %.2f [thrupad::timing_error 100e-12 110.1e-12 hand]
} -result 9.17

test timing-error-zero {a transistor figure of zero fails} -body {
    thrupad::timing_error 100e-12 0 hand
} -returnCodes error -result {hand: the transistor figure 0 s is not positive}

test timing-error-garbled {a figure that is no number fails} -body {
    thrupad::timing_error 12ps 100e-12 hand
} -returnCodes error -result {hand: '12ps' against '100e-12' is not a pair of finite numbers}

test timing-error-nan {a NaN figure fails and names where} -body {
    thrupad::timing_error NaN 100e-12 hand
} -returnCodes error -result {hand: 'NaN' against '100e-12' is not a pair of finite numbers}

test timing-error-inf {an infinite buffer figure fails} -body {
    thrupad::timing_error Inf 100e-12 hand
} -returnCodes error -result {hand: 'Inf' against '100e-12' is not a pair of finite numbers}

# worst of a playback result

proc errors_result {rising_delay rising_edge falling_delay falling_edge} {
    dict create \
        rising [dict create delay_pct $rising_delay edge_time_pct $rising_edge] \
        falling [dict create delay_pct $falling_delay edge_time_pct $falling_edge]
}

test playback-worst-rising {the rising edge time is the worst} -body {
    thrupad::playback_worst [errors_result 1.0 7.5 2.0 3.0]
} -result {7.5 {rising edge_time}}

test playback-worst-falling {the same values with the edges exchanged pick the falling edge} -body {
    thrupad::playback_worst [errors_result 2.0 3.0 1.0 7.5]
} -result {7.5 {falling edge_time}}

test playback-worst-delay-order {a delay above the edge time of the same edge, in both orders} -body {
    list [thrupad::playback_worst [errors_result 4.0 3.9 0.1 0.2]] \
        [thrupad::playback_worst [errors_result 0.1 0.2 3.9 4.0]]
} -result {{4.0 {rising delay}} {4.0 {falling edge_time}}}

test playback-worst-missing {a result without a falling edge time fails} -body {
    thrupad::playback_worst [dict remove [errors_result 1 2 3 4] falling]
} -returnCodes error -result {the playback result has no delay error for the falling edge}

test playback-worst-garbled {a NaN error fails} -body {
    thrupad::playback_worst [errors_result 1 NaN 3 4]
} -returnCodes error -result {the edge_time error of the rising edge is 'NaN', not a finite number}

# SPICE numbers and loads

test spice-number-good {plain numbers and scale suffixes} -body {
    lmap text {5p 1k 2.2meg 2.2MEG 50 1m .5 -3 1e-3k} {thrupad::spice_number $text hand}
} -result {5e-12 1000.0 2200000.0 2200000.0 50.0 0.001 0.5 -3.0 1.0}

test spice-number-garbled {a unit after the suffix, an unknown suffix, an empty text and two points fail} -body {
    lmap text {5pF 5x {} 1..2 ohm} {
        catch {thrupad::spice_number $text hand} message
        set message
    }
} -result {{hand: '5pF' is not a number} {hand: '5x' is not a number} {hand: '' is not a number} {hand: '1..2' is not a number} {hand: 'ohm' is not a number}}

test load-good {resistor, resistor to a voltage with a capacitor, capacitor alone} -body {
    lmap load {{Rf 50} {Rf 1k Vf 1.65 Cf 5p} {Cf 10p} {Rf 2.2meg Vf -1}} {thrupad::load_settings $load}
} -result {{Rf 50.0 Vf 0.0 Cf 0.0} {Rf 1000.0 Vf 1.65 Cf 5e-12} {Rf {} Vf 0.0 Cf 1e-11} {Rf 2200000.0 Vf -1.0 Cf 0.0}}

test load-text {the load text and netlist lines of a resistor to 1.65 V with 5 pF} -body {
    set settings [thrupad::load_settings {Rf 50 Vf 1.65 Cf 5p}]
    list [thrupad::load_text $settings] [thrupad::load_lines $settings]
} -result {{50 ohm to 1.65 V with 5 pF to ground} {RLOAD pad fix 50
VLOAD fix 0 1.65
CLOAD pad 0 5e-12}}

test load-garbled {loads without Rf and Cf, with an unknown key, a garbled value, a negative part, Vf alone or no dict fail} -body {
    lmap load {{Vf 1} {Rf 50 Lf 1n} {Rf 50x} {Rf -50} {Cf -5p} {Cf 0} {Vf 1 Cf 5p} {Rf 50 Vf} {}} {
        catch {thrupad::load_settings $load} message
        set message
    }
} -result {{load 'Vf 1' has neither Rf nor Cf} {load 'Rf 50 Lf 1n': unknown key 'Lf' (known: Rf, Vf, Cf)} {load Rf: '50x' is not a number} {load 'Rf -50': Rf is not positive} {load 'Cf -5p': Cf is not positive} {load 'Cf 0': Cf is not positive} {load 'Vf 1 Cf 5p' has Vf without Rf} {load 'Rf 50 Vf' is not a dict of Rf, Vf and Cf} {load '' is not a dict of Rf, Vf and Cf}}

# stop times on the print grid

test whole-steps-on-step {a stop time on a print step stays} -body {
    thrupad::whole_steps 6.787e-9 1e-12
} -result 6.787e-09

test whole-steps-between {stop times half a step above and 0.01 step below a print step go up to the next step} -body {
    list [thrupad::whole_steps 6.7875e-9 1e-12] [thrupad::whole_steps 6.78699e-9 1e-12]
} -result {6.788e-09 6.787e-09}

# The proc takes 1e-6 of a step off before rounding up, so a time that much above a step
# counts as on it. That is the limit, and 2e-6 of a step is past it.
test whole-steps-tolerance {stop times 1e-6 of a step above a step stay, 2e-6 and 0.01 of a step above go up} -body {
    lmap time {6.787000001e-9 6.787000002e-9 6.78701e-9} {thrupad::whole_steps $time 1e-12}
} -result {6.787e-09 6.788e-09 6.788e-09}

test whole-steps-garbled {a time or a step that is no plain number fails} -body {
    lmap {time step} {abc 1e-12 6.787n 1e-12 6.787e-9 abc {} 1e-12} {
        list [catch {thrupad::whole_steps $time $step} message] $message
    }
} -result {{1 {can't use non-numeric string as operand of "/"}} {1 {can't use non-numeric string as operand of "/"}} {1 {can't use non-numeric string as operand of "/"}} {1 {can't use empty string as operand of "/"}}}

# playback refusals, before any run

# IBIS file of the hand-made Out16mA model and an Input pad with clamps alone
proc refusal_file {} {
    set input [dict create cell sg13g2_IOPadIn model_type Input \
        corners [dict create typ [dict create vio 3.3 temp 25]] c_comp {typ 1e-12} \
        gnd_clamp {typ {{-3.3 -0.3} {-0.5 0.0} {3.3 0.0}}} \
        power_clamp {typ {{-3.3 0.3} {-0.5 0.0} {3.3 0.0}}} vinl {typ 0.58} vinh {typ 0.59}]
    set path [file join [scratch playback_refusals] refusals.ibs]
    thrupad::write_ibs_file [list [vt_model] $input] $path ihp-sg13g2
    return $path
}

test playback-missing-model {a cell that the file does not hold fails and lists the models it holds} -setup {
    test_kit
} -body {
    thrupad::playback [refusal_file] -cell sg13g2_IOPadTriOut4mA -fixture {Rf 50}
} -returnCodes error -match glob -result {*/refusals.ibs holds no model sg13g2_IOPadTriOut4mA: its models are sg13g2_IOPadOut16mA, sg13g2_IOPadIn}

test playback-input-model {an Input model does not drive and fails} -setup {
    test_kit
} -body {
    thrupad::playback [refusal_file] -cell sg13g2_IOPadIn -fixture {Rf 50}
} -returnCodes error -result {sg13g2_IOPadIn is Model_type Input, which does not drive}

test playback-no-load-part {a load with neither Rf nor Cf fails} -setup {
    test_kit
} -body {
    thrupad::playback [refusal_file] -cell sg13g2_IOPadOut16mA -fixture {Vf 1.65}
} -returnCodes error -result {load 'Vf 1.65' has neither Rf nor Cf}

test playback-no-cell {a playback without -cell fails} -body {
    thrupad::playback [refusal_file] -fixture {Rf 50}
} -returnCodes error -result {thrupad::playback: -cell is required}

# playback against the transistor pads

# IBIS file of the 16 mA Output and the 4 mA 3-state pad, written once per run of this file
proc shared_file {} {
    if {![info exists ::shared_path]} {
        test_kit
        set path [file join [scratch playback_pads] pads.ibs]
        set ::shared_path [thrupad::write_ibs -cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA} -out $path -jobs 2]
    }
    return $::shared_path
}

# IBIS file of the 30 mA Output pad, written once per run of this file
proc out30_file {} {
    if {![info exists ::out30_path]} {
        test_kit
        set path [file join [scratch playback_out30] out30.ibs]
        set ::out30_path [thrupad::write_ibs -cells sg13g2_IOPadOut30mA -out $path -jobs 2]
    }
    return $::out30_path
}

# Written file that holds a cell
proc cell_file {cell} {
    expr {$cell eq "sg13g2_IOPadOut30mA" ? [out30_file] : [shared_file]}
}

# Playback of one cell into one load at a corner, run once per run of this file
proc shared_playback {cell load {corner typ}} {
    set key [list $cell $load $corner]
    if {![info exists ::playbacks($key)]} {
        set ::playbacks($key) [thrupad::playback [cell_file $cell] -cell $cell -fixture $load \
            -corner $corner -jobs 2]
    }
    return $::playbacks($key)
}

# Timing errors of a playback above a limit in percent, as {edge figure percent}
proc errors_over {result limit} {
    set over {}
    foreach edge {rising falling} {
        foreach name {delay_pct edge_time_pct} {
            set pct [dict get $result $edge $name]
            if {$pct > $limit} {
                lappend over [list $edge $name [format %.1f $pct]]
            }
        }
    }
    return $over
}

# Keys of a result, and its worst against the largest of its four figures
proc result_shape {result} {
    set figures [concat {*}[lmap edge {rising falling} {
        list [dict get $result $edge delay_pct] [dict get $result $edge edge_time_pct]
    }]]
    list [dict keys $result] [dict get $result load] \
        [dict keys [dict get $result rising]] [dict keys [dict get $result falling]] \
        [expr {[dict get $result worst_pct] == [tcl::mathfunc::max {*}$figures]}]
}

test playback-out16-50-ohm {Out16mA into 50 ohm to ground: both edges within 10 % in delay and 20-80 % time} -body {
    set result [shared_playback sg13g2_IOPadOut16mA {Vf 0 Rf 50}]
    list [errors_over $result 10.0] {*}[result_shape $result]
} -result {{} {cell corner load point rising falling worst_pct worst} {50 ohm to 0 V} {buffer transistor delay_pct edge_time_pct} {buffer transistor delay_pct edge_time_pct} 1}

test playback-tri4-50-ohm {TriOut4mA into 50 ohm to ground: both edges within 10 % in delay and 20-80 % time} -body {
    set result [shared_playback sg13g2_IOPadTriOut4mA {Vf 0 Rf 50}]
    list [errors_over $result 10.0] {*}[result_shape $result]
} -result {{} {cell corner load point rising falling worst_pct worst} {50 ohm to 0 V} {buffer transistor delay_pct edge_time_pct} {buffer transistor delay_pct edge_time_pct} 1}

test playback-unknown-cell-in-file {a cell missing from the written pads file fails and lists both models} -body {
    thrupad::playback [shared_file] -cell sg13g2_IOPadOut4mA -fixture {Rf 50}
} -returnCodes error -match glob -result {*/pads.ibs holds no model sg13g2_IOPadOut4mA: its models are sg13g2_IOPadOut16mA, sg13g2_IOPadTriOut4mA}

# Pad voltage where the held pullup meets a resistor to ground: -Ipu(vcc - V) = V / resistance,
# solved on each pair of table rows
proc pullup_load_line {points vcc resistance} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ia
        lassign $b xb ib
        set balance_a [expr {-$ia - ($vcc - $xa) / $resistance}]
        set balance_b [expr {-$ib - ($vcc - $xb) / $resistance}]
        if {$balance_a * $balance_b <= 0 && $balance_a != $balance_b} {
            set x [expr {$xa + ($xb - $xa) * $balance_a / ($balance_a - $balance_b)}]
            return [expr {$vcc - $x}]
        }
    }
    error "the pullup never meets the $resistance ohm line"
}

# The written Out16mA [Pullup] has no clamps beside it, since an Output pad's clamp
# currents are in its driver tables. The 50 ohm line I = (3.3 - x) / 50 crosses it
# between the rows x = 2.32 V, 15.3293 mA and x = 2.8 V, 15.7337 mA, of slope
# 0.4044 mA / 0.48 V = 0.84250 mA/V (rows placed for typ, min and max together):
#   15.3293 mA + 0.84250 mA/V (x - 2.32 V) = (3.3 V - x) / 50 ohm
#   x (20 + 0.84250) mA/V = 66 mA - 15.3293 mA + 1.95460 mA = 52.6253 mA
#   x = 2.5249 V, so the pad settles at 3.3 - 2.5249 = 0.775 V.
test handcheck-out16-high {the buffer's settled high into 50 ohm to ground meets the load line of the written [Pullup] within 1 % of the swing} -body {
    set model [dict get [thrupad::read_ibs [shared_file]] models sg13g2_IOPadOut16mA]
    set crossing [pullup_load_line [dict get $model pullup typ] 3.3 50.0]
    set buffer [dict get [shared_playback sg13g2_IOPadOut16mA {Vf 0 Rf 50}] rising buffer]
    set swing [expr {[dict get $buffer end] - [dict get $buffer start]}]
    list [format %.3f $crossing] [expr {abs([dict get $buffer end] - $crossing) < 0.01 * $swing}]
} -result {0.775 1}

# mid-rail terminations, listed as misses

test mid-rail-50-ohm {Out16mA into 50 ohm to 1.65 V: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut16mA {Rf 50 Vf 1.65}] 10.0
} -result {}

test mid-rail-100-ohm {Out16mA into 100 ohm to 1.65 V: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut16mA {Rf 100 Vf 1.65}] 10.0
} -result {}

# 50 ohm to ground with 5 pF, the max cases listed as misses

test mixed-load-out16-typ {Out16mA at typ into 50 ohm to ground with 5 pF: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut16mA {Vf 0 Rf 50 Cf 5p} typ] 10.0
} -result {}

test mixed-load-out16-max {Out16mA at max into 50 ohm to ground with 5 pF: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut16mA {Vf 0 Rf 50 Cf 5p} max] 10.0
} -result {}

test mixed-load-out30-max {Out30mA at max into 50 ohm to ground with 5 pF: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut30mA {Vf 0 Rf 50 Cf 5p} max] 10.0
} -result {}

# walk-through in a new tclsh

# The new tclsh shares this file's cache, so the extraction and the playback runs of
# the tests above are taken from it.
test walk-through-playback {write_ibs and the playback line of the walk-through print two playback lines and exit 0} -body {
    set folder [scratch playback_walkthrough]
    set script [list \
        "lappend auto_path [list $test_root]" \
        "package require thrupad" \
        "set thrupad::build_root [list $thrupad::build_root]" \
        "cd [list $folder]" \
        "thrupad::kit ihp-sg13g2" \
        "thrupad::write_ibs -cells sg13g2_IOPadOut16mA -out pads.ibs" \
        "thrupad::playback pads.ibs -cell sg13g2_IOPadOut16mA -fixture {Vf 0 Rf 50}"]
    write_text [file join $folder walkthrough.tcl] [join $script \n]\n
    set status [catch {exec [info nameofexecutable] [file join $folder walkthrough.tcl] 2>@1} output]
    list $status [llength [regexp -all -inline -line {^thrupad: playback .*$} $output]]
} -result {0 2}


# settling of a playback run

# wrdata file of a pad that steps 1 V at 1 ns and moves once more, by 2 mV (0.2 % of
# the swing), at the given time, in a 12 ns window
proc settle_file {name late} {
    set lines {"time v(pad) v(c2p)"}
    for {set i 0} {$i <= 1200} {incr i} {
        set time [expr {$i * 1e-11}]
        set pad [expr {$time < 1e-9 ? 0.0 : 1.0}]
        if {$time < $late && $time >= 1e-9} {
            set pad 1.002
        }
        lappend lines [format "%.6e %.6e %.6e" $time $pad [expr {$time < 25e-12 ? 0.0 : 1.2}]]
    }
    write_text [file join [scratch settle_$name] playback.txt] "[join $lines \n]\n"
}

# The window is 12 ns, so the pad must settle by 12 / 1.2 = 10 ns.
test settle-inside {a pad last outside 0.1 % of its swing at 9.98 ns has settled} -body {
    lassign [thrupad::playback_run [settle_file inside 9.985e-9] hand] times pads inputs settled
    format %.2f [expr {1e9 * $settled}]
} -result 9.98

test settle-past {a pad last outside 0.1 % of its swing at 10.01 ns has not} -body {
    thrupad::playback_run [settle_file past 10.015e-9] hand
} -returnCodes error -match glob -result {hand: the pad settles within 0.1 % of its swing only at 1.001e-08 s of the 1.2e-08 s window (*)}

test settle-missing {a missing run file fails with its path} -body {
    thrupad::playback_run [file join [scratch settle_missing] playback.txt] hand
} -returnCodes error -match glob -result {ngspice output */playback.txt does not exist}


# transistor window of an unseen load

# The Out16mA model of the shared file with each waveform table started where the pad has
# moved by 1 % of its swing, so that the buffer settles about one delay early
proc trimmed_file {} {
    set model [dict get [thrupad::read_ibs [shared_file]] models sg13g2_IOPadOut16mA]
    foreach edge {rising falling} {
        set tables {}
        foreach table [dict get $model $edge typ] {
            set points [dict get $table points]
            set first [lindex $points 0 1]
            set swing [expr {abs([lindex $points end 1] - $first)}]
            set start 0
            while {abs([lindex $points $start+1 1] - $first) < 0.01 * $swing} {
                incr start
            }
            set offset [lindex $points $start 0]
            dict set table points [lmap point [lrange $points $start end] {
                list [expr {[lindex $point 0] - $offset}] [lindex $point 1]
            }]
            lappend tables $table
        }
        dict set model $edge typ $tables
    }
    set path [file join [scratch playback_trimmed] trimmed.ibs]
    thrupad::write_ibs_file [list $model] $path ihp-sg13g2
    return $path
}

# Rising into 33 ohm the trimmed buffer settles 1.93 ns after the edge and the pad 2.58 ns,
# so the first transistor window of 2.90 ns keeps less than its last sixth flat.
test window-doubles {a buffer that settles early gives the transistor pad a longer window, and the same pad figures} -body {
    set trimmed [thrupad::playback [trimmed_file] -cell sg13g2_IOPadOut16mA -fixture {Rf 33} -jobs 2]
    set true [shared_playback sg13g2_IOPadOut16mA {Rf 33}]
    set result {}
    foreach edge {rising falling} {
        foreach name {delay edge_time} {
            set difference [expr {abs([dict get $trimmed $edge transistor $name] - [dict get $true $edge transistor $name])}]
            lappend result [expr {$difference < 0.5e-12}]
        }
    }
    lappend result [expr {[dict get $trimmed worst_pct] > 10}]
} -result {1 1 1 1 1}

# light capacitive load

# The kit reference bench found the 30 mA pads' buffers far from the pad at the kit's
# lightest loads. Out30mA into 1 pF is the worst of the pads seen there.
test light-load-out30 {Out30mA into 1 pF to ground: both edges within 10 % in delay and 20-80 % time} -body {
    errors_over [shared_playback sg13g2_IOPadOut30mA {Cf 1p}] 10.0
} -result {}

cleanupTests

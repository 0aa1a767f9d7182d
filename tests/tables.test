# Table lookup, point placement and clamp subtraction
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench iv.tcl]

# lookup on a table whose values all differ
set table {{0.0 1.0} {1.0 3.0} {2.0 4.0} {4.0 10.0}}

test interp-off-grid {lookup between points is linear} -body {
    list [thrupad::interp $table 0.5] [thrupad::interp $table 1.25]
} -result {2.0 3.25}

test interp-last-interval {lookup in the last interval uses the last two points} -body {
    thrupad::interp $table 3.0
} -result 7.0

test interp-on-grid {lookup on a point returns its value} -body {
    list [thrupad::interp $table 0.0] [thrupad::interp $table 2.0] [thrupad::interp $table 4.0]
} -result {1.0 4.0 10.0}

test interp-hold-ends {lookup outside the table holds the end values} -body {
    list [thrupad::interp $table -3.0] [thrupad::interp $table 9.0]
} -result {1.0 10.0}

test interp-empty {lookup in an empty table fails} -body {
    thrupad::interp {} 1.0
} -returnCodes error -result {lookup in an empty table}

# dense samples of a current that is flat up to a knee at 1 V
proc knee_samples {} {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 400} {incr i} {
        set v [expr {-1.0 + $i * 0.01}]
        lappend xs $v
        lappend ys [expr {$v < 1.0 ? 0.0 : 0.01 * ($v - 1.0)}]
    }
    return [list $xs $ys]
}

test place-knee {a point is placed on the knee of a hand-made current} -body {
    lassign [knee_samples] xs ys
    lmap point [thrupad::place_points $xs $ys 0.0025 2e-3 100] {
        lmap value $point {format %.6g $value}
    }
} -result {{-1 0} {1 0} {3 0.02}}

test place-cap {a current that bends everywhere stops at the row limit} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 990} {incr i} {
        set v [expr {-3.3 + $i * 0.01}]
        lappend xs $v
        lappend ys [expr {0.01 * sin(8.0 * $v)}]
    }
    llength [thrupad::place_points $xs $ys 0.0025 2e-3 100]
} -result 100

test place-dense-where-bent {points gather where the current bends} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 990} {incr i} {
        set v [expr {-3.3 + $i * 0.01}]
        lappend xs $v
        lappend ys [expr {0.02 * tanh(4.0 * ($v - 1.0))}]
    }
    set points [thrupad::place_points $xs $ys 0.0025 2e-3 100]
    set near 0
    set far 0
    foreach point $points {
        set v [lindex $point 0]
        if {abs($v - 1.0) < 0.5} { incr near }
        if {$v > 3.0} { incr far }
    }
    list [expr {[llength $points] <= 100}] [expr {$near > 3 * max($far, 1)}]
} -result {1 1}

test place-tolerance {the chosen points meet the tolerance at every sample} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 990} {incr i} {
        set v [expr {-3.3 + $i * 0.01}]
        lappend xs $v
        lappend ys [expr {0.02 * tanh(4.0 * ($v - 1.0)) + 1e-3 * $v * $v}]
    }
    set points [thrupad::place_points $xs $ys 0.0025 2e-3 100]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs([thrupad::interp $points $x] - $y) / max(abs($y), 2e-3))}]
    }
    expr {$worst <= 0.0025}
} -result 1

test place-unsorted {voltages that do not rise fail} -body {
    thrupad::place_points {0 2 1} {0 0 0} 0.01 2e-3 100
} -returnCodes error -result {place_points: voltages do not rise at sample 2}

test place-mismatch {unequal sample lists fail} -body {
    thrupad::place_points {0 1 2} {0 0} 0.01 2e-3 100
} -returnCodes error -result {place_points: 3 voltages against 2 currents}

# hand-made three-state sweeps with Vcc = 1 V
proc hand_sweeps {} {
    set voltages {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend voltages [expr {-1.0 + $i * 0.01}]
    }
    foreach v $voltages {
        set clamp [expr {1e-6 * $v + ($v < -0.5 ? 0.005 * ($v + 0.5) : 0.0) + ($v > 1.5 ? 0.004 * ($v - 1.5) : 0.0)}]
        lappend off $clamp
        lappend low [expr {$clamp + 0.01 * min($v, 0.5)}]
        lappend high [expr {$clamp - 0.008 * min(1.0 - $v, 0.6)}]
    }
    return [dict create off [list $voltages $off] low [list $voltages $low] high [list $voltages $high]]
}

# axes of the hand sweeps, -Vcc to 2 Vcc at Vcc = 1 V
set hand_axes {pulldown {-1 2} pullup {-1 2} gnd_clamp {-1 1} power_clamp {-1 0}}

test clamp-split {the clamps split at Vcc and the power clamp starts from zero} -body {
    set tables [thrupad::iv_tables 3-state [hand_sweeps] 1.0 $::hand_axes]
    set ground [dict get $tables gnd_clamp]
    set power [dict get $tables power_clamp]
    list [format %.3g [lindex $ground 0 0]] [format %.3g [lindex $ground end 0]] \
        [format %.3g [lindex $ground end 1]] \
        [format %.3g [lindex $power 0 0]] [format %.3g [lindex $power end 0]] \
        [format %.3g [lindex $power end 1]] \
        [format %.4g [thrupad::interp $power -1.0]]
} -result {-1 1 1e-06 -1 0 0 0.002001}

test clamp-subtracted {the driving tables hold the state current less the off current} -body {
    set tables [thrupad::iv_tables 3-state [hand_sweeps] 1.0 $::hand_axes]
    list [format %.4g [thrupad::interp [dict get $tables pulldown] 0.25]] \
        [format %.4g [thrupad::interp [dict get $tables pulldown] -0.8]] \
        [format %.4g [thrupad::interp [dict get $tables pullup] 0.3]] \
        [format %.4g [thrupad::interp [dict get $tables pullup] 1.5]]
} -result {0.0025 -0.008 -0.0024 -0.0048}

test clamp-sum {the simulator's sum gives back every state's current} -body {
    set sweeps [hand_sweeps]
    set model [dict create cell hand model_type 3-state]
    dict for {name points} [thrupad::iv_tables 3-state $sweeps 1.0 $::hand_axes] {
        dict set model $name typ $points
    }
    set worst 0.0
    foreach state {off low high} {
        lassign [dict get $sweeps $state] voltages currents
        foreach v $voltages i $currents {
            set pct [iv::error_pct [iv::model_current $model typ $state $v 1.0] $i]
            set worst [expr {max($worst, $pct)}]
        }
    }
    expr {$worst < 0.5}
} -result 1

test clamp-output-type {an Output pad keeps its clamps in the driving tables} -body {
    set sweeps [hand_sweeps]
    dict unset sweeps off
    set tables [thrupad::iv_tables Output $sweeps 1.0 $::hand_axes]
    list [lsort [dict keys $tables]] \
        [format %.4g [thrupad::interp [dict get $tables pulldown] -0.8]]
} -result {{pulldown pullup} -0.009501}

test clamp-grids {states swept on different grids fail} -body {
    set sweeps [hand_sweeps]
    dict set sweeps low [list {0 1} {0 0}]
    thrupad::iv_tables 3-state $sweeps 1.0 $::hand_axes
} -returnCodes error -result {iv_tables: state low was swept on another voltage grid}

cleanupTests

# Surrogate design and fits

source [file join [file dirname [info script]] common.tcl]

test design-six-points {the six-point design is the box corners, then Halton indices 2 and 3} -body {
    thrupad::design_points 6
} -result {{3.0 -40} {3.6 -40} {3.0 125} {3.6 125} {3.15 70.0} {3.45 -21.6667}}

test design-rounding-halves-up {Halton index 6 gives 3.225 V, which rounds up to 3.23 V, and index 7 3.53 V} -body {
    lmap point [lrange [thrupad::design_points 10] 8 9] {lindex $point 0}
} -result {3.23 3.53}

test design-every-count {every accepted count has a full design and leave-one-out subsets with condition at most 1000} -body {
    set result {}
    for {set samples 6} {$samples <= 12} {incr samples} {
        lassign [thrupad::check_design [thrupad::design_points $samples] [thrupad::design_terms $samples] test] full worst
        lappend result [expr {$full <= 1000 && $worst <= 1000}]
    }
    list $result [format %.0f [lindex [thrupad::check_design [thrupad::design_points 6] [thrupad::design_terms 6] test] 1]]
} -result {{1 1 1 1 1 1 1} 201}

test design-count-outside {5 and 13 samples are refused} -body {
    list [catch {thrupad::design_points 5} a] [catch {thrupad::design_points 13} b] $a
} -result {1 1 {-samples '5' is not a count from 6 to 12}}

test design-index-one-singular {from Halton index 1 the six-point design has a singular leave-one-out subset} -body {
    set points {{3.0 -40} {3.6 -40} {3.0 125} {3.6 125} {3.3 15} {3.15 70}}
    catch {thrupad::check_design $points [thrupad::design_terms 6] test} message
    string match "*condition number*above 1000*" $message
} -result 1

test loo-second-calculation {leave-one-out predictions equal explicit refits without each point} -body {
    set points [thrupad::design_points 7]
    set terms [thrupad::design_terms 7]
    set values [lmap point $points {lassign $point v t; expr {exp($v - 3.3) + 1e-4 * $t * $t + 0.01 * sin($t / 20.0)}}]
    set solver [thrupad::fit_solver $points $terms]
    set loo [thrupad::loo_values $solver $values [thrupad::fit_coefficients $solver $values]]
    set worst 0.0
    for {set i 0} {$i < 7} {incr i} {
        set subset [thrupad::fit_solver [lreplace $points $i $i] $terms]
        set coefficients [thrupad::fit_coefficients $subset [lreplace $values $i $i]]
        set refit [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point {*}[lindex $points $i]]] $coefficients]
        set worst [expr {max($worst, abs($refit - [lindex $loo $i]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test fit-in-span-off-grid {a function in the span of the terms with unequal corners is reproduced off the training grid, first and last interval} -body {
    set points [thrupad::design_points 6]
    set terms [thrupad::design_terms 6]
    proc span_value {vio temp} {
        lassign [thrupad::scaled_point $vio $temp] v t
        expr {1.0 + 0.3 * $v - 0.2 * $t + 0.15 * $v * $t + 0.05 * $t * $t}
    }
    set solver [thrupad::fit_solver $points $terms]
    set coefficients [thrupad::fit_coefficients $solver [lmap point $points {span_value {*}$point}]]
    set worst 0.0
    foreach vio {3.05 3.55} {
        foreach temp {-30 118} {
            set fitted [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point $vio $temp]] $coefficients]
            set worst [expr {max($worst, abs($fitted - [span_value $vio $temp]))}]
        }
    }
    list [expr {$worst < 1e-12}] [llength [lsort -unique [lmap point [lrange $points 0 3] {span_value {*}$point}]]]
} -result {1 4}

# A current-like function with a mobility-like temperature factor lies
# outside the span of the terms; its worst error at the nine held-out points
# was 1.50 % at N = 6 and 2.45 % at N = 7 when this test was written.
test fit-outside-span-bound {a smooth function outside the span is reproduced at the held-out points within 3 % for every count} -body {
    proc smooth_value {vio temp} {
        expr {12e-3 * pow(($vio - 0.7) / 2.6, 1.4) * pow(($temp + 273.15) / 298.15, -1.2)}
    }
    set result {}
    set figures {}
    for {set samples 6} {$samples <= 12} {incr samples} {
        set points [thrupad::design_points $samples]
        set terms [thrupad::design_terms $samples]
        set solver [thrupad::fit_solver $points $terms]
        set coefficients [thrupad::fit_coefficients $solver [lmap point $points {smooth_value {*}$point}]]
        set worst 0.0
        foreach vio [dict get $thrupad::held_out vio] {
            foreach temp [dict get $thrupad::held_out temp] {
                set fitted [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point $vio $temp]] $coefficients]
                set exact [smooth_value $vio $temp]
                set worst [expr {max($worst, 100.0 * abs($fitted - $exact) / $exact)}]
            }
        }
        lappend result [expr {$worst <= 3.0}]
        lappend figures [format %.2f $worst]
    }
    list $result [lindex $figures 0] [lindex $figures 1]
} -result {{1 1 1 1 1 1 1} 1.50 2.45}

test held-out-grid {no held-out point is a training point for any count, and the grid equals the configuration's at lists} -body {
    set clashes 0
    for {set samples 6} {$samples <= 12} {incr samples} {
        foreach point [thrupad::design_points $samples] {
            lassign $point vio temp
            foreach held_vio [dict get $thrupad::held_out vio] {
                foreach held_temp [dict get $thrupad::held_out temp] {
                    if {abs($vio - $held_vio) < 1e-9 && abs($temp - $held_temp) < 1e-9} {
                        incr clashes
                    }
                }
            }
        }
    }
    set text [thrupad::read_file [file join $::test_root signoff thrupad.toml]]
    set lists [regexp -all -inline {at = \{iovdd = \[([^]]*)\], temp = \[([^]]*)\]\}} $text]
    set rows {}
    foreach {- supplies temps} $lists {
        lappend rows [list [string map {, ""} $supplies] [string map {, ""} $temps]]
    }
    set package [list [dict get $thrupad::held_out vio] [dict get $thrupad::held_out temp]]
    list $clashes [llength $rows] [expr {[lsort -unique $rows] eq [list $package]}] $package
} -result {0 5 1 {{3.05 3.15 3.55} {-30 85 118}}}

test point-flags-edge {125 C is not flagged and 125.1 C is, -40 C is not and -40.1 C is} -body {
    lmap temp {125 125.1 -40 -40.1} {llength [thrupad::point_flags $temp]}
} -result {0 1 0 1}

test sweep-range-wide {an own point above 3.6 V sweeps to 2 Vcc and one below 3.0 V keeps -4.2 V to 7.2 V} -body {
    list [thrupad::sweep_range 4.0] [thrupad::sweep_range 3.3] [thrupad::sweep_range 2.5] [thrupad::sweep_range 5.0]
} -result {{-4.2 8.0} {-4.2 7.2} {-4.2 7.2} {-5.0 10.0}}

test series-transform-round-trip {clamp currents go through arsinh of I over 1 uA and back, other tables as they are} -body {
    set currents {-0.05 -2e-6 0.0 3e-7 0.02}
    set back [thrupad::series_back 1e-6 [thrupad::series_forward 1e-6 $currents]]
    set worst 0.0
    foreach value $currents other $back {
        set worst [expr {max($worst, abs($value - $other) / max(abs($value), 1e-12))}]
    }
    list [expr {$worst < 1e-12}] [format %.4f [lindex [thrupad::series_forward 1e-6 {0.001}] 0]] \
        [thrupad::series_scale gnd_clamp] [thrupad::series_scale pulldown] [thrupad::series_forward {} {0.5}]
} -result {1 7.6009 1e-6 {} 0.5}

test series-gnd-clamp-held {the ground clamp series holds the off current at Vcc above Vcc, as extraction does} -body {
    set currents {}
    foreach voltage [thrupad::series_grid -3.6 7.3] {
        dict set currents off [thrupad::grid_key $voltage] [expr {$voltage > 3.0 ? 1e-3 * ($voltage - 3.0) : -1e-6}]
    }
    dict set currents off [thrupad::grid_key 3.0] 2e-9
    set values [thrupad::series_values {gnd_clamp gnd_clamp own -3.6 3.6} $currents 3.0 made]
    list [lindex $values 0] [lindex $values end] [llength $values]
} -result {-1e-6 2e-9 721}

cleanupTests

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

test design-wave-terms {the waveform terms of every accepted count give a full design and leave-one-out subsets with condition at most 1000} -body {
    set result {}
    set worst {}
    for {set samples 6} {$samples <= 12} {incr samples} {
        lassign [thrupad::check_design [thrupad::design_points $samples] [thrupad::wave_terms $samples] test] full loo
        lappend result [expr {$full <= 1000 && $loo <= 1000}]
        lappend worst [format %.0f $loo]
    }
    list $result [thrupad::wave_terms 9] [thrupad::wave_terms 10] [lindex $worst 4]
} -result {{1 1 1 1 1 1 1} {1 v t vt t2 v2} {1 v t vt t2 v2 vt2 t3} 54}

# Largest sum of the absolute weights that a fit of the design of N samples
# gives the samples at a point of the held-out grids: the factor by which
# independent noise of the samples can reach a prediction
proc noise_gain {samples terms} {
    set points [thrupad::design_points $samples]
    set solver [thrupad::fit_solver $points $terms]
    set worst 0.0
    foreach point [thrupad::score_points] {
        set row [thrupad::term_row $terms {*}[thrupad::scaled_point {*}$point]]
        set sum 0.0
        for {set i 0} {$i < $samples} {incr i} {
            set unit [lrepeat $samples 0.0]
            lset unit $i 1.0
            set sum [expr {$sum + abs([thrupad::dot $row [thrupad::fit_coefficients $solver $unit]])}]
        }
        set worst [expr {max($worst, $sum)}]
    }
    return $worst
}

test wave-terms-noise-gain {the waveform terms of every count pass a sample's noise to a held-out point at most 6 times; v t squared and t cubed at nine samples would pass it 25.6 times} -body {
    set gains {}
    for {set samples 6} {$samples <= 12} {incr samples} {
        lappend gains [expr {[noise_gain $samples [thrupad::wave_terms $samples]] <= 6.0}]
    }
    list $gains [format %.1f [noise_gain 9 {1 v t vt t2 v2 vt2 t3}]]
} -result {{1 1 1 1 1 1 1} 25.6}

# A function in the span of the waveform terms, with unequal values at the
# four box corners
proc wave_span_value {vio temp} {
    lassign [thrupad::scaled_point $vio $temp] v t
    expr {2.0 + 0.4 * $v - 0.3 * $t + 0.2 * $v * $t + 0.1 * $t * $t - 0.05 * $v * $v + 0.15 * $v * $t * $t - 0.08 * $t ** 3}
}

test wave-terms-in-span-off-grid {the waveform terms at ten samples reproduce a function in their span off the training grid, first and last interval of both axes} -body {
    set points [thrupad::design_points 10]
    set terms [thrupad::wave_terms 10]
    set solver [thrupad::fit_solver $points $terms]
    set coefficients [thrupad::fit_coefficients $solver [lmap point $points {wave_span_value {*}$point}]]
    set worst 0.0
    foreach vio {3.02 3.58} {
        foreach temp {-35 120} {
            set fitted [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point $vio $temp]] $coefficients]
            set worst [expr {max($worst, abs($fitted - [wave_span_value $vio $temp]))}]
        }
    }
    list [expr {$worst < 1e-12}] [llength [lsort -unique [lmap point [lrange $points 0 3] {wave_span_value {*}$point}]]]
} -result {1 4}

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
# outside the span of the terms. Its worst error at the 33 points of the two
# held-out grids is 1.87 % at N = 6 and 3.63 %, 3.24 % and 3.53 % at N = 7 to
# 9, all at 3.6 V and 25 C, where v squared rests on one to three interior
# supplies; the nine points of the first grid gave 1.50 % and 2.45 %.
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
        foreach point [thrupad::score_points] {
            lassign $point vio temp
            set fitted [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point $vio $temp]] $coefficients]
            set exact [smooth_value $vio $temp]
            set worst [expr {max($worst, 100.0 * abs($fitted - $exact) / $exact)}]
        }
        lappend result [expr {$worst <= 3.0}]
        lappend figures [format %.2f $worst]
    }
    puts "surrogate.test: smooth function worst per count 6 to 12: [join $figures {, }] %"
    list $result [lindex $figures 0] [lindex $figures 1]
} -result {{1 1 1 1 1 1 1} 1.87 3.63}

# At lists of the configuration's surrogate rows as bench -> list of {supplies temps}
proc configured_grids {path} {
    set grids {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} [thrupad::read_file $path]] \x01] 1 end] {
        if {![regexp {figure = "(surrogate_[a-z]+)\.} $block -> bench]} {
            continue
        }
        if {![regexp {at = \{iovdd = \[([^]]*)\], temp = \[([^]]*)\]\}} $block -> supplies temps]} {
            error "a $bench row has no at list of iovdd and temp"
        }
        dict lappend grids $bench [list [string map {, ""} $supplies] [string map {, ""} $temps]]
    }
    return $grids
}

test held-out-grid {no held-out point is a training point for any count, and each bench's grid equals its rows' at lists} -body {
    set clashes 0
    for {set samples 6} {$samples <= 12} {incr samples} {
        foreach point [thrupad::design_points $samples] {
            lassign $point vio temp
            foreach held [thrupad::score_points] {
                lassign $held held_vio held_temp
                if {abs($vio - $held_vio) < 1e-9 && abs($temp - $held_temp) < 1e-9} {
                    incr clashes
                }
            }
        }
    }
    set grids [configured_grids [file join $::test_root signoff thrupad.toml]]
    set same {}
    dict for {bench lists} $grids {
        set package [list [dict get $thrupad::held_out $bench vio] [dict get $thrupad::held_out $bench temp]]
        lappend same $bench [llength $lists] [expr {[lsort -unique $lists] eq [list $package]}]
    }
    list $clashes $same
} -result {0 {surrogate_iv 1 1 surrogate_dc 2 1 surrogate_tr 2 1}}

test held-out-grid-sizes {the I-V and DC grids have 30 points and the transient grid 12, each with both supply edges and 3.3 V, 25 C} -body {
    lmap bench {surrogate_iv surrogate_dc surrogate_tr} {
        set points [thrupad::grid_points $bench]
        list [llength $points] [expr {{3.3 25} in $points}] \
            [llength [lsearch -all -index 0 $points 3.0]] [llength [lsearch -all -index 0 $points 3.6]]
    }
} -result {{30 1 6 6} {30 1 6 6} {12 1 4 4}}

test score-points-union {the default points of score are the union of the grids, each point once} -body {
    set union [lsort -unique [concat [thrupad::grid_points surrogate_iv] [thrupad::grid_points surrogate_dc] \
        [thrupad::grid_points surrogate_tr]]]
    list [llength [thrupad::score_points]] [expr {[lsort [thrupad::score_points]] eq $union}]
} -result {33 1}

test grid-unknown-bench {a grid of an unknown bench fails with the known ones} -body {
    thrupad::grid_points surrogate
} -returnCodes error -result {no held-out grid of bench 'surrogate' (known: surrogate_iv, surrogate_dc, surrogate_tr)}

test point-flags-edge {125 C is not flagged and 125.1 C is, -40 C is not and -40.1 C is} -body {
    lmap temp {125 125.1 -40 -40.1} {llength [thrupad::point_flags $temp]}
} -result {0 1 0 1}

test sweep-range-wide {an own point above 3.6 V sweeps to 2 Vcc and one below 3.0 V keeps -4.2 V to 7.2 V} -body {
    list [thrupad::sweep_range 4.0] [thrupad::sweep_range 3.3] [thrupad::sweep_range 2.5] [thrupad::sweep_range 5.0]
} -result {{-4.2 8.0} {-4.2 7.2} {-4.2 7.2} {-5.0 10.0}}

test term-row-monomials {terms are 1 and monomials in v and t with their powers} -body {
    thrupad::term_row {1 v t vt t2 v2 v2t t3} 0.5 -2.0
} -result {1.0 0.5 -2.0 -1.0 4.0 0.25 -0.5 -8.0}

test term-row-garbled {a term that is no monomial in v and t fails} -body {
    lmap term {x tv {} v0} {catch {thrupad::term_row [list $term] 0.5 0.5}}
} -result {1 1 1 1}

test series-terms-by-type {the clamps of a pad with an off state are fitted in temperature alone, every other series on the design terms} -body {
    list [thrupad::series_terms 3-state gnd_clamp 6] [thrupad::series_terms I/O power_clamp 7] \
        [thrupad::series_terms Input power_clamp 8] [thrupad::series_terms 3-state pulldown 7] \
        [thrupad::series_terms Output pulldown 6]
} -result {{1 t t2} {1 t t2 t3} {1 t t2 t3 t4} {1 v t vt t2 v2} {1 v t vt t2}}

test rail-design-every-count {the temperature-alone terms give every accepted count a full design and leave-one-out subsets with condition at most 1000} -body {
    set result {}
    set worst 0.0
    for {set samples 6} {$samples <= 12} {incr samples} {
        lassign [thrupad::check_design [thrupad::design_points $samples] [thrupad::rail_terms $samples] test] full loo
        lappend result [expr {$full <= 1000 && $loo <= 1000}]
        set worst [expr {max($worst, $loo)}]
    }
    list $result [format %.1f $worst]
} -result {{1 1 1 1 1 1 1} 87.8}

test rail-design-temperatures {the full design holds one temperature more than the rail terms need, and every leave-one-out subset at least as many} -body {
    set result {}
    for {set samples 6} {$samples <= 12} {incr samples} {
        set points [thrupad::design_points $samples]
        set terms [llength [thrupad::rail_terms $samples]]
        set full [llength [lsort -unique -real [lmap point $points {lindex $point 1}]]]
        set least $full
        for {set drop 0} {$drop < $samples} {incr drop} {
            set subset [lreplace $points $drop $drop]
            set least [expr {min($least, [llength [lsort -unique -real [lmap point $subset {lindex $point 1}]]])}]
        }
        lappend result [list [expr {$full - $terms}] [expr {$least - $terms}]]
    }
    set result
} -result {{1 0} {1 0} {1 0} {2 1} {3 2} {4 3} {5 4}}

# Made currents of three samples on a grid of two coordinates: the box
# corners at -40 C take a and b at the second coordinate, 10 mA and 1 uA
# elsewhere, and the third sample shares no temperature
proc spread_case {a b} {
    set points {{3.0 -40} {3.6 -40} {3.3 25}}
    set currents [list [list 1e-6 $a] [list 1e-6 $b] {5e-6 7e-3}]
    thrupad::check_rail_spread $points $currents {-1.0 -0.5} made
}

test rail-spread-inside {10 mA against 10.0099 mA, 0.099 % apart, pass in both orders} -body {
    list [spread_case 10e-3 10.0099e-3] [spread_case 10.0099e-3 10e-3]
} -result {1 1}

test rail-spread-past {10 mA against 10.0101 mA, 0.101 % apart, fail in both orders with the coordinate and the supplies} -body {
    list [catch {spread_case 10e-3 10.0101e-3} first] [catch {spread_case 10.0101e-3 10e-3} second] \
        [string match "made at -0.5 V differs by 0.101 % of max(|I|, 2 mA) between 3 V and 3.6 V at -40 C*" $first]
} -result {1 1 1}

test rail-spread-floor {below 2 mA the floor counts, so 1 uA against 2.9 uA passes and 1 uA against 3.1 uA fails} -body {
    list [spread_case 1e-6 2.9e-6] [catch {spread_case 1e-6 3.1e-6}]
} -result {1 1}

test rail-spread-no-pair {samples that share no temperature cannot show supply independence and fail} -body {
    thrupad::check_rail_spread {{3.0 -40} {3.6 125}} {{1e-3} {1e-3}} {-1.0} made
} -returnCodes error -match glob -result {made: no two training points share a temperature*}

# A fit in temperature alone has no supply axis, so its values at the box
# corners of one temperature are equal by design; the two-axis case with
# unequal corners is fit-in-span-off-grid.
test rail-fit-off-grid {a quartic in temperature is reproduced off the design, in its last interval and at both supply edges} -body {
    set points [thrupad::design_points 8]
    set terms [thrupad::rail_terms 8]
    proc rail_value {vio temp} {
        lassign [thrupad::scaled_point $vio $temp] v t
        expr {1.0 + 0.3 * $t - 0.2 * $t * $t + 0.1 * $t ** 3 + 0.05 * $t ** 4}
    }
    set solver [thrupad::fit_solver $points $terms]
    set coefficients [thrupad::fit_coefficients $solver [lmap point $points {rail_value {*}$point}]]
    set worst 0.0
    foreach vio {3.0 3.05 3.6} {
        foreach temp {-30 0 118} {
            set fitted [thrupad::dot [thrupad::term_row $terms {*}[thrupad::scaled_point $vio $temp]] $coefficients]
            set worst [expr {max($worst, abs($fitted - [rail_value $vio $temp]))}]
        }
    }
    set last [lsort -real [lsort -unique [lmap point $points {lindex $point 1}]]]
    list [expr {$worst < 1e-12}] [lrange $last end-1 end]
} -result {1 {88.3333 125}}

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

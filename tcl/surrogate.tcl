# Surrogate over pad supply and temperature

namespace eval thrupad {
    # training box, in volts and degrees C, and the accepted sample counts
    variable train_box {vio {3.0 3.6} temp {-40 125}}
    variable sample_counts {6 12}
    # train's default, the least count with the waveform terms that the min
    # corner needs; all ten pads meet with it at typ, min and max (doc/surrogate.rst, Sample counts)
    variable default_samples 10

    # largest condition number of a design matrix in scaled variables
    variable design_condition_limit 1000.0

    # held-out grids of the surrogate benches, every supply at every
    # temperature; all hold the supply edges and the nominal point, and none
    # lists -40 C or 125 C, so no box corner is in them. The I-V row has a
    # bench of its own on the DC grid, so that a fault caught by that row
    # runs no C_comp or threshold measurement again.
    variable held_out {
        surrogate_iv {vio {3.0 3.1 3.3 3.5 3.6} temp {-30 0 25 55 85 110}}
        surrogate_dc {vio {3.0 3.1 3.3 3.5 3.6} temp {-30 0 25 55 85 110}}
        surrogate_tr {vio {3.0 3.3 3.6} temp {-30 25 85 118}}
    }

    # I-V fit grids, 10 mV apart. Each training sample sweeps from -4.2 V to
    # its own supply plus far_reach, so that a far-rail frame holds the height
    # above the rail that a 3.0 V column on an axis to 7.2 V asks for.
    variable fit_step 0.01
    variable train_low -4.2
    variable far_reach 4.2

    # The clamp tables of a pad with an off state hang on one rail each and,
    # in their own frames, do not depend on the pad supply (0.0008 % of
    # max(|I|, 2 mA) at most over the held-out grid on every such pad), so
    # they are fitted in temperature alone. Training checks that by the box
    # corners of equal temperature, in percent of max(|I|, 2 mA).
    variable rail_tables {gnd_clamp power_clamp}
    variable rail_spread_limit 0.1

    # version tag of the fit file
    variable fit_format thrupad-fit-5
}

# Points of one held-out grid as {vio temp}
proc thrupad::grid_points {bench} {
    variable held_out
    if {![dict exists $held_out $bench]} {
        error "no held-out grid of bench '$bench' (known: [join [dict keys $held_out] {, }])"
    }
    set points {}
    foreach vio [dict get $held_out $bench vio] {
        foreach temp [dict get $held_out $bench temp] {
            lappend points [list $vio $temp]
        }
    }
    return $points
}

# Default points of the scoring: the union of the held-out grids, in order
proc thrupad::score_points {} {
    variable held_out
    set points {}
    foreach bench [dict keys $held_out] {
        foreach point [grid_points $bench] {
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return $points
}

# Radical inverse of an index in a base, as {numerator denominator}
proc thrupad::radical_inverse {index base} {
    set numerator 0
    set denominator 1
    while {$index > 0} {
        set numerator [expr {$numerator * $base + $index % $base}]
        set denominator [expr {$denominator * $base}]
        set index [expr {$index / $base}]
    }
    return [list $numerator $denominator]
}

# Check a sample count against the accepted range
proc thrupad::check_samples {samples} {
    variable sample_counts
    lassign $sample_counts low high
    if {![string is integer -strict $samples] || $samples < $low || $samples > $high} {
        error "-samples '$samples' is not a count from $low to $high"
    }
}

# Training design of N points as {vio temp}: the box's four corners, then the
# Halton sequence in bases 2 and 3 from index 2. Supplies are rounded to
# 10 mV in whole millivolts with halves up, since a rounding of the
# floating-point value differs between languages at 3.225 V.
proc thrupad::design_points {samples} {
    variable train_box
    check_samples $samples
    lassign [dict get $train_box vio] vlow vhigh
    lassign [dict get $train_box temp] tlow thigh
    set points [list [list $vlow $tlow] [list $vhigh $tlow] [list $vlow $thigh] [list $vhigh $thigh]]
    set base_mv [expr {int(round(1000 * $vlow))}]
    set span_mv [expr {int(round(1000 * ($vhigh - $vlow)))}]
    for {set index 2} {[llength $points] < $samples} {incr index} {
        lassign [radical_inverse $index 2] numerator denominator
        set steps [expr {($span_mv * $numerator + 5 * $denominator) / (10 * $denominator)}]
        set vio [expr {($base_mv + 10 * $steps) / 1000.0}]
        lassign [radical_inverse $index 3] numerator denominator
        set temp [format %.4f [expr {$tlow + ($thigh - $tlow) * double($numerator) / $denominator}]]
        lappend points [list $vio [expr {double($temp)}]]
    }
    return $points
}

# Terms of the fit for a sample count: 1, v, t, v t and t squared, and v
# squared from 7 samples, so that one degree of freedom is left
proc thrupad::design_terms {samples} {
    check_samples $samples
    if {$samples >= 7} {
        return {1 v t vt t2 v2}
    }
    return {1 v t vt t2}
}

# Terms of the waveform fits: those of the design, and from 10 samples v t
# squared and t cubed as well, because the delay's bend in temperature grows
# with the supply. At 9 samples the eight terms would multiply a sample's
# noise by up to 25.6 at 3.6 V and 25 C, against 3.4 at 10.
proc thrupad::wave_terms {samples} {
    set terms [design_terms $samples]
    if {$samples >= 10} {
        lappend terms vt2 t3
    }
    return $terms
}

# Terms of a series fitted in temperature alone: a quadratic, a cubic from 7
# samples and a quartic from 8. At 6 to 8 samples the design holds one
# temperature more than the terms need, so a leave-one-out subset that drops
# an interior sample is solved exactly; from 9 samples it keeps one more
proc thrupad::rail_terms {samples} {
    check_samples $samples
    if {$samples >= 8} {
        return {1 t t2 t3 t4}
    }
    if {$samples >= 7} {
        return {1 t t2 t3}
    }
    return {1 t t2}
}

# Whether a table of a model type is fitted in temperature alone: the clamp
# tables of a pad with an off state
proc thrupad::rail_series {model_type table} {
    variable rail_tables
    expr {$model_type ne "Output" && $table in $rail_tables}
}

# Terms of one fit series of a model type
proc thrupad::series_terms {model_type table samples} {
    if {[rail_series $model_type $table]} {
        return [rail_terms $samples]
    }
    return [design_terms $samples]
}

# Supply and temperature scaled to -1 and +1 over the box
proc thrupad::scaled_point {vio temp} {
    variable train_box
    lassign [dict get $train_box vio] vlow vhigh
    lassign [dict get $train_box temp] tlow thigh
    return [list \
        [expr {(2.0 * $vio - $vlow - $vhigh) / ($vhigh - $vlow)}] \
        [expr {(2.0 * $temp - $tlow - $thigh) / ($thigh - $tlow)}]]
}

# Values of the terms at a scaled point. A term is 1 or a monomial in v and
# t with optional powers (v, t2, vt, v2t, t3).
proc thrupad::term_row {terms v t} {
    set row {}
    foreach term $terms {
        if {$term eq "1"} {
            lappend row 1.0
            continue
        }
        if {$term eq "" || ![regexp {^(v([1-9]?))?(t([1-9]?))?$} $term -> vpart vpower tpart tpower]} {
            error "unknown fit term '$term'"
        }
        set value 1.0
        foreach part [list $vpart $tpart] power [list $vpower $tpower] x [list $v $t] {
            if {$part ne ""} {
                set value [expr {$value * $x ** ($power eq "" ? 1 : $power)}]
            }
        }
        lappend row $value
    }
    return $row
}

# Design matrix of points in scaled variables
proc thrupad::design_matrix {points terms} {
    lmap point $points {term_row $terms {*}[scaled_point {*}$point]}
}

# Condition number of a matrix from its singular values; a rank-deficient one
# gives Inf
proc thrupad::design_condition {matrix} {
    package require math::linearalgebra
    if {[llength $matrix] < [llength [lindex $matrix 0]]} {
        return Inf
    }
    lassign [math::linearalgebra::determineSVD $matrix] - values
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    if {$smallest <= 1e-12 * $largest} {
        return Inf
    }
    return [expr {$largest / $smallest}]
}

# Condition numbers of a design and of each of its leave-one-out subsets as
# {full worst}; a rank-deficient or badly conditioned one is an error
proc thrupad::check_design {points terms where} {
    variable design_condition_limit
    set matrix [design_matrix $points $terms]
    set full [design_condition $matrix]
    if {$full > $design_condition_limit} {
        error "$where: the design of [llength $points] points has condition number\
            [format %.4g $full] with terms [join $terms {, }], above $design_condition_limit"
    }
    set worst 0.0
    for {set index 0} {$index < [llength $points]} {incr index} {
        set condition [design_condition [lreplace $matrix $index $index]]
        if {$condition > $design_condition_limit} {
            error "$where: without point [lindex $points $index] the design has condition number\
                [format %.4g $condition], above $design_condition_limit"
        }
        set worst [expr {max($worst, $condition)}]
    }
    return [list $full $worst]
}

# Least-squares solver of a design: the pseudo-inverse P (terms by points), so
# that the coefficients of values y are P y, and the leverage of each point
proc thrupad::fit_solver {points terms} {
    package require math::linearalgebra
    set matrix [design_matrix $points $terms]
    lassign [math::linearalgebra::determineSVD $matrix] left values right
    set inverse {}
    foreach row $right {
        set line {}
        for {set column 0} {$column < [llength $points]} {incr column} {
            set sum 0.0
            foreach v $row s $values u [lindex $left $column] {
                set sum [expr {$sum + $v * $u / $s}]
            }
            lappend line $sum
        }
        lappend inverse $line
    }
    set leverage [lmap u $left {
        set sum 0.0
        foreach value $u {
            set sum [expr {$sum + $value * $value}]
        }
        set sum
    }]
    return [dict create matrix $matrix inverse $inverse leverage $leverage]
}

# Coefficients of one fit point from its sample values
proc thrupad::fit_coefficients {solver values} {
    lmap row [dict get $solver inverse] {
        set sum 0.0
        foreach p $row y $values {
            set sum [expr {$sum + $p * $y}]
        }
        set sum
    }
}

proc thrupad::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Leave-one-out predictions of one fit point at each sample, from the
# residuals of the full fit over one minus each point's leverage
proc thrupad::loo_values {solver values coefficients} {
    lmap row [dict get $solver matrix] y $values h [dict get $solver leverage] {
        set residual [expr {$y - [dot $row $coefficients]}]
        expr {$y - $residual / (1.0 - $h)}
    }
}

# Fit of every entry of the samples' rows, one entry at a time: {coefficients
# loo}, with the coefficients per entry and the leave-one-out values per sample
proc thrupad::fit_rows {solver rows} {
    set coefficients {}
    set loo [lrepeat [llength $rows] {}]
    for {set k 0} {$k < [llength [lindex $rows 0]]} {incr k} {
        set values [lmap row $rows {lindex $row $k}]
        set entry [fit_coefficients $solver $values]
        lappend coefficients $entry
        set index 0
        foreach value [loo_values $solver $values $entry] {
            lset loo $index end+1 $value
            incr index
        }
    }
    return [list $coefficients $loo]
}

# Fit series of a model type as {name table frame low high}. Each I-V table
# is fitted on its own axis. An Output pad's driving tables keep the clamp
# currents, whose knees sit at a fixed distance from their own rail, so their
# points beyond the far rail are fitted in that rail's frame: above the supply
# for [Pulldown] (pad voltage minus Vcc) and below ground for [Pullup] (pad
# voltage).
proc thrupad::fit_series {model_type} {
    variable far_reach
    switch -- $model_type {
        Output {
            return [list \
                {pulldown pulldown own -3.6 3.6} \
                [list pulldown_far pulldown above_supply 0.0 $far_reach] \
                {pullup pullup own -3.6 3.6} \
                [list pullup_far pullup below_ground [expr {-$far_reach}] 0.0]]
        }
        3-state - I/O {
            return {
                {pulldown pulldown own -3.6 7.2}
                {pullup pullup own -3.6 7.2}
                {gnd_clamp gnd_clamp own -3.6 3.6}
                {power_clamp power_clamp own -3.6 0.0}
            }
        }
        Input {
            return {
                {gnd_clamp gnd_clamp own -3.6 3.6}
                {power_clamp power_clamp own -3.6 0.0}
            }
        }
    }
    error "unknown model type '$model_type'"
}

# Coordinates of a fit series' grid
proc thrupad::series_grid {low high} {
    variable fit_step
    set count [expr {int(round(($high - $low) / $fit_step))}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {round(($low + $k * $fit_step) * 1e6) / 1e6}]
    }
    return $grid
}

# Pad voltage of a series coordinate at a supply
proc thrupad::series_pad_voltage {table frame coordinate vio} {
    switch -- $frame {
        own {
            if {$table in {pullup power_clamp}} {
                return [expr {$vio - $coordinate}]
            }
            return $coordinate
        }
        above_supply { return [expr {$vio + $coordinate}] }
        below_ground { return $coordinate }
    }
    error "unknown fit frame '$frame'"
}

# Values of one fit series in one training sample. currents maps each state
# to grid key -> current into the pad. The ground clamp is the off current at
# its pad voltage, which the prediction holds above its supply, and the
# driving tables of a pad with an off state have it taken out.
proc thrupad::series_values {series currents vio where} {
    lassign $series name table frame low high
    set state [dict get {pulldown low pullup high gnd_clamp off power_clamp off} $table]
    set off [dict exists $currents off]
    if {$table eq "power_clamp"} {
        set key [grid_key $vio]
        if {![dict exists $currents off $key]} {
            error "$where: the sweep does not reach its supply of [format %g $vio] V"
        }
        set at_vcc [dict get $currents off $key]
    }
    set values {}
    foreach coordinate [series_grid $low $high] {
        set voltage [series_pad_voltage $table $frame $coordinate $vio]
        set key [grid_key $voltage]

        # the ground clamp holds its Vcc value above Vcc, as extraction takes it
        if {$table eq "gnd_clamp" && $voltage > $vio + 1e-9} {
            set key [grid_key $vio]
        }
        if {![dict exists $currents $state $key]} {
            error "$where: the sweep does not reach [format %g $voltage] V, which the $name fit needs"
        }
        set current [dict get $currents $state $key]
        if {$table eq "power_clamp"} {
            set current [expr {$current - $at_vcc}]
        } elseif {$table in {pulldown pullup} && $off} {
            set current [expr {$current - [dict get $currents off $key]}]
        }
        lappend values $current
    }
    return $values
}

# Value of a fitted series at a coordinate, linear between grid points
proc thrupad::series_at {grid values coordinate where} {
    variable fit_step
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$coordinate < $low - 1e-9 || $coordinate > $high + 1e-9} {
        error "$where: [format %g $coordinate] V lies outside the fit grid of [format %g $low] V to [format %g $high] V"
    }
    set position [expr {($coordinate - $low) / $fit_step}]
    set index [expr {min(max(int(floor($position + 1e-9)), 0), [llength $grid] - 2)}]
    set share [expr {max(0.0, min(1.0, $position - $index))}]
    set a [lindex $values $index]
    set b [lindex $values $index+1]
    return [expr {$a + ($b - $a) * $share}]
}

# Dense I-V tables at a supply from the values of every fit series on its
# grid (name -> values), on the axes that an extraction at that supply uses
proc thrupad::assemble_iv {model_type series_values vio where} {
    set grids {}
    set frames {}
    foreach series [fit_series $model_type] {
        lassign $series name table frame low high
        dict set grids $name [series_grid $low $high]
        dict lappend frames $table $name
    }
    set axes [point_axes $vio]
    set dense {}
    dict for {table names} $frames {
        lassign [dict get $axes $table] low high
        set xs {}
        set ys {}
        foreach x [series_grid $low $high] {
            set name $table
            set coordinate $x
            if {$table eq "gnd_clamp"} {
                set coordinate [expr {min($x, $vio)}]
            } elseif {[llength $names] > 1 && $x > $vio + 1e-9} {

                # beyond the far rail, in that rail's frame
                set name ${table}_far
                set coordinate [expr {$table eq "pulldown" ? $x - $vio : $vio - $x}]
            }
            lappend xs $x
            lappend ys [series_at [dict get $grids $name] [dict get $series_values $name] $coordinate "$where $name"]
        }
        dict set dense $table [list $xs $ys]
    }
    return $dense
}

# Worst error of dense I-V tables against reference ones in percent over
# max(|I|, 2 mA), within the IBIS range of a supply: table -> {pct x}
proc thrupad::iv_table_errors {dense reference vio} {
    set errors {}
    dict for {table pair} $reference {
        lassign $pair xs ys
        lassign [dict get $dense $table] fitted_xs fitted_ys
        if {$fitted_xs ne $xs} {
            error "\[$table\] was predicted on another axis than its reference"
        }
        set worst {0.0 {}}
        foreach entry [iv_point_errors $table $xs $ys $fitted_ys $vio] {
            if {[lindex $entry 0] > [lindex $worst 0]} {
                set worst $entry
            }
        }
        dict set errors $table $worst
    }
    return $errors
}

# Error of fitted currents against reference ones at every axis point within
# the IBIS range of a supply, in percent over max(|I|, 2 mA): a list of {pct x}
proc thrupad::iv_point_errors {table xs ys fitted_ys vio} {
    variable iv_floor
    set high [expr {$table eq "power_clamp" ? 0.0 : ($table eq "gnd_clamp" ? $vio : 2.0 * $vio)}]
    set errors {}
    foreach x $xs y $ys fitted $fitted_ys {
        if {$x < -$vio - 1e-9 || $x > $high + 1e-9} {
            continue
        }
        lappend errors [list [expr {100.0 * abs($fitted - $y) / max(abs($y), $iv_floor)}] $x]
    }
    return $errors
}

# Sweep range of a training sample: -4.2 V to its supply plus 4.2 V
proc thrupad::training_range {vio} {
    variable train_low
    variable far_reach
    variable iv_step
    set high [expr {$iv_step * round(($vio + $far_reach) / $iv_step)}]
    return [list $train_low [expr {round($high * 1e6) / 1e6}]]
}

# Training session of one cell and corner: one deck whose control script sets
# each point's supply and temperature and runs every table set there. The DC
# and AC parts of every point run ahead of the first transient, because after
# a transient the off sweep of an InOut pad can converge to a second solution.
proc thrupad::training_session {kit cell corner points} {
    variable table_sets
    set pad [pad $kit $cell]
    set values [corner $corner]
    set vcore [dict get $values vdd]
    set parts {}
    set outputs {}
    foreach group {{iv ccomp thresholds} vt} {
        set index 0
        foreach point $points {
            lassign $point vio temp
            set suffix _p$index
            lappend parts "* point $index: [format %g $vio] V, [format %g $temp] C" \
                "alter VIOVDD dc=[format %.6g $vio]" "option temp=[format %.6g $temp]"

            # the receiver part saves p2c alone, so each point saves the pad again
            if {$group ne "vt"} {
                lappend parts "delete all" "save i(vpad) v(pad)"
            }
            foreach table $table_sets {
                if {$table ni $group} {
                    continue
                }
                if {$table eq "iv"} {
                    lassign [iv_sweeps $pad $vcore $vio [training_range $vio] $suffix] lines files
                } else {
                    lassign [${table}_sweeps $pad $vcore $vio $suffix] lines files
                }
                lappend parts $lines
                set outputs [dict merge $outputs $files]
            }
            incr index
        }
    }
    lassign [lindex $points 0] vio temp
    return [session $kit "$cell $corner training [llength $points] points" pad \
        [pad_values $kit $cell $corner "$corner, training over [llength $points] points" \
            [dict replace $values vio $vio temp $temp] $parts] \
        $outputs [overlay_library $kit]]
}

# Measured samples of a finished training session: per point a dict of its
# supply, temperature, state currents by grid key, dense I-V tables on the
# extraction axes, and C_comp, Vinl and Vinh where the pad has them
proc thrupad::training_samples {kit cell corner points folder} {
    variable driver_states
    set pad [pad $kit $cell]
    set type [dict get $pad type]
    set samples {}
    set index 0
    foreach point $points {
        lassign $point vio temp
        set suffix _p$index
        set where "$cell $corner training point $index ([format %g $vio] V, [format %g $temp] C)"
        set sweeps {}
        set currents {}
        foreach state [dict keys [dict get $driver_states $type]] {
            set sweep [iv_state $folder $state $vio [training_range $vio] $suffix]
            dict set sweeps $state $sweep
            foreach voltage [lindex $sweep 0] current [lindex $sweep 1] {
                dict set currents $state [grid_key $voltage] $current
            }
        }
        set sample [dict create vio $vio temp $temp where $where currents $currents \
            dense [iv_dense $type $sweeps $vio [point_axes $vio]] \
            c_comp [ccomp_value $folder [ccomp_states $pad] $suffix]]
        if {$type in {Input I/O}} {
            lassign [receiver_thresholds $folder $cell $corner $suffix] vinl vinh
            dict set sample vinl $vinl
            dict set sample vinh $vinh
        }
        if {$type ne "Input"} {
            lassign [sample_waves $folder $vio $suffix $where] waves ramp
            dict set sample waves $waves
            dict set sample ramp $ramp
        }
        lappend samples $sample
        incr index
    }
    return $samples
}

# Check that a series fitted in temperature alone does not depend on the
# supply: at every grid coordinate, the samples of equal temperature and
# unequal supply must agree within the rail spread limit of max(|I|, 2 mA)
proc thrupad::check_rail_spread {points currents grid where} {
    variable rail_spread_limit
    variable iv_floor
    set pairs 0
    for {set i 0} {$i < [llength $points]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $points]} {incr j} {
            lassign [lindex $points $i] vio_a temp_a
            lassign [lindex $points $j] vio_b temp_b
            if {abs($temp_a - $temp_b) > 1e-9 || abs($vio_a - $vio_b) < 1e-9} {
                continue
            }
            incr pairs
            foreach x $grid a [lindex $currents $i] b [lindex $currents $j] {
                set spread [expr {100.0 * abs($a - $b) / max(abs($a), abs($b), $iv_floor)}]
                if {$spread > $rail_spread_limit} {
                    error "$where at [format %g $x] V differs by [format %.3g $spread] % of max(|I|, 2 mA)\
                        between [format %g $vio_a] V and [format %g $vio_b] V at [format %g $temp_a] C,\
                        more than the [format %g $rail_spread_limit] % that a fit in temperature alone allows"
                }
            }
        }
    }
    if {!$pairs} {
        error "$where: no two training points share a temperature, so the supply independence of a fit\
            in temperature alone cannot be checked"
    }
    return $pairs
}

# Fit of one cell from its training samples, and the leave-one-out error of
# each table type: {fit loo}
proc thrupad::fit_samples {kit cell corner points samples} {
    set type [dict get [pad $kit $cell] type]
    set terms [design_terms [llength $points]]
    lassign [check_design $points $terms "$cell $corner"] condition_full condition_loo
    set solvers [dict create $terms [fit_solver $points $terms]]
    set solver [dict get $solvers $terms]

    # I-V series, fitted point by point, each with the solver of its terms
    set series_fits {}
    set loo_series {}
    foreach series [fit_series $type] {
        lassign $series name table frame low high
        set series_terms [series_terms $type $table [llength $points]]
        if {![dict exists $solvers $series_terms]} {
            lassign [check_design $points $series_terms "$cell $corner $name"] full worst
            set condition_loo [expr {max($condition_loo, $worst)}]
            dict set solvers $series_terms [fit_solver $points $series_terms]
        }
        set currents [lmap sample $samples {series_values $series [dict get $sample currents] \
            [dict get $sample vio] [dict get $sample where]}]
        if {[rail_series $type $table]} {
            check_rail_spread $points $currents [series_grid $low $high] "$cell $corner \[[iv_keyword $table]\]"
        }
        lassign [fit_rows [dict get $solvers $series_terms] $currents] coefficients loo
        dict set series_fits $name [dict create table $table frame $frame low $low high $high \
            terms $series_terms coefficients $coefficients]
        dict set loo_series $name $loo
    }

    # single values
    set value_fits {}
    set loo_values {}
    foreach key {c_comp vinl vinh} {
        if {![dict exists [lindex $samples 0] $key]} {
            continue
        }
        set values [lmap sample $samples {dict get $sample $key}]
        set coefficients [fit_coefficients $solver $values]
        dict set value_fits $key $coefficients
        dict set loo_values $key [loo_values $solver $values $coefficients]
    }

    # leave-one-out error of each table type, the worst over the samples
    set loo {}
    set index 0
    foreach sample $samples {
        set vio [dict get $sample vio]
        set values {}
        dict for {name columns} $loo_series {
            dict set values $name [lindex $columns $index]
        }
        set dense [assemble_iv $type $values $vio [dict get $sample where]]
        dict for {table worst} [iv_table_errors $dense [dict get $sample dense] $vio] {
            set pct [lindex $worst 0]
            if {![dict exists $loo $table] || $pct > [dict get $loo $table value]} {
                dict set loo $table [dict create value $pct unit % vio $vio temp [dict get $sample temp] \
                    at [lindex $worst 1]]
            }
        }
        dict for {key columns} $loo_values {
            set measured [dict get $sample $key]
            set predicted [lindex $columns $index]
            if {$key eq "c_comp"} {
                set error [expr {100.0 * abs($predicted - $measured) / $measured}]
                set unit %
            } else {
                set error [expr {1e3 * abs($predicted - $measured)}]
                set unit mV
            }
            if {![dict exists $loo $key] || $error > [dict get $loo $key value]} {
                dict set loo $key [dict create value $error unit $unit vio $vio temp [dict get $sample temp]]
            }
        }
        incr index
    }

    # waveforms of a driving pad
    set wave_fits {}
    set wave_terms [wave_terms [llength $points]]
    if {[dict exists [lindex $samples 0] waves]} {
        if {![dict exists $solvers $wave_terms]} {
            lassign [check_design $points $wave_terms "$cell $corner waveforms"] full worst
            set condition_loo [expr {max($condition_loo, $worst)}]
            dict set solvers $wave_terms [fit_solver $points $wave_terms]
        }
        lassign [fit_waves [dict get $solvers $wave_terms] $samples] wave_fits wave_loo
        set loo [dict merge $loo $wave_loo]
    }

    variable train_box
    variable fit_format
    set fit [dict create \
        format $fit_format \
        cell $cell \
        corner $corner \
        corner_values [corner $corner] \
        model_type $type \
        kit_key [kit_key $kit] \
        box $train_box \
        points $points \
        terms $terms \
        wave_terms $wave_terms \
        condition [list $condition_full $condition_loo] \
        series $series_fits \
        values $value_fits \
        waves $wave_fits \
        loo $loo]
    return [list $fit $loo]
}

# Fit file of a cell and corner
proc thrupad::fit_path {cell corner} {
    build_dir surrogate $cell $corner.fit
}

# Own time of the session with a label in the last pool, empty for a cache hit
proc thrupad::session_seconds {label} {
    variable session_times
    set seconds {}
    foreach entry $session_times {
        if {[lindex $entry 0] eq $label} {
            set seconds [lindex $entry 1]
        }
    }
    return $seconds
}

# Train cells at one corner in one session pool: cell -> train result
proc thrupad::train_cells {kit cells corner samples jobs} {
    dict get [train_corners $kit $cells [list $corner] $samples $jobs] $corner
}

# Train cells at several corners in one session pool, so that every corner's
# sessions share the cores: corner -> cell -> train result
proc thrupad::train_corners {kit cells corners samples jobs} {
    foreach corner $corners {
        corner $corner
    }
    set points [design_points $samples]
    check_design $points [design_terms $samples] "design of $samples points"
    # longest expected session first
    set pairs [session_order $kit $cells $corners {iv ccomp thresholds vt}]
    set sessions [lmap pair $pairs {training_session $kit {*}$pair $points}]
    set folders [run_sessions $sessions $jobs]

    set results {}
    foreach pair $pairs folder $folders session $sessions {
        lassign $pair cell corner
        set measured [training_samples $kit $cell $corner $points $folder]
        lassign [fit_samples $kit $cell $corner $points $measured] fit loo
        set path [fit_path $cell $corner]
        file mkdir [file dirname $path]
        write_file $path "# thru-pad surrogate fit of $cell at $corner, written by thrupad::train\n$fit\n"
        dict set results $corner $cell [dict create path $path points $points loo $loo \
            condition [dict get $fit condition] session_seconds [session_seconds [dict get $session label]]]
        progress "$cell $corner trained on $samples points: [loo_text $loo]"
    }

    # in the order asked for
    set ordered_results {}
    foreach corner $corners {
        foreach cell $cells {
            dict set ordered_results $corner $cell [dict get $results $corner $cell]
        }
    }
    return $ordered_results
}

# Leave-one-out errors as text
proc thrupad::loo_text {loo} {
    set parts {}
    dict for {key entry} $loo {
        lappend parts "$key [format %.3g [dict get $entry value]] [dict get $entry unit]"
    }
    return "leave-one-out [join $parts {, }]"
}

# Read and check a fit file against the loaded kit
proc thrupad::read_fit {kit cell corner} {
    variable fit_format
    variable default_samples
    set path [fit_path $cell $corner]
    set command "thrupad::train -cell $cell -corner $corner -samples $default_samples"
    if {![file exists $path]} {
        error "no surrogate fit of $cell at $corner ($path does not exist): run $command first"
    }
    set text [encoding convertfrom utf-8 [read_file $path]]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}] || ![dict exists $body format] || [dict get $body format] ne $fit_format} {
        error "surrogate fit $path does not parse as a $fit_format dict: run $command again"
    }
    foreach key {cell corner corner_values model_type kit_key box points terms wave_terms series values waves} {
        if {![dict exists $body $key]} {
            error "surrogate fit $path does not parse: it has no $key"
        }
    }
    if {[dict get $body cell] ne $cell || [dict get $body corner] ne $corner} {
        error "surrogate fit $path holds [dict get $body cell] at [dict get $body corner], not $cell at $corner"
    }
    set count [llength [dict get $body terms]]
    if {[llength [dict get $body points]] < $count + 1} {
        error "surrogate fit $path does not parse: [llength [dict get $body points]] points for $count terms"
    }
    set expected [lmap series [fit_series [dict get $body model_type]] {lindex $series 0}]
    if {[lsort [dict keys [dict get $body series]]] ne [lsort $expected]} {
        error "surrogate fit $path does not parse: series [dict keys [dict get $body series]],\
            expected [join $expected {, }]"
    }
    dict for {name series} [dict get $body series] {
        if {![dict exists $series terms] || [catch {term_row [dict get $series terms] 0.5 0.5}]} {
            error "surrogate fit $path does not parse: series $name has no terms"
        }
        set series_count [llength [dict get $series terms]]
        set grid [series_grid [dict get $series low] [dict get $series high]]
        set coefficients [dict get $series coefficients]
        if {[llength $coefficients] != [llength $grid]} {
            error "surrogate fit $path does not parse: series $name has [llength $coefficients]\
                points on a grid of [llength $grid]"
        }
        foreach row $coefficients {
            if {[llength $row] != $series_count} {
                error "surrogate fit $path does not parse: series $name has a point with\
                    [llength $row] coefficients for $series_count terms"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "surrogate fit $path does not parse: '$value' in series $name is not a number"
                }
            }
        }
    }
    dict for {key row} [dict get $body values] {
        if {[llength $row] != $count || [lsearch -not -regexp $row {^[-+0-9.eE]+$}] >= 0} {
            error "surrogate fit $path does not parse: the $key fit is not $count numbers"
        }
    }
    set wave_count [wave_value_count]
    if {[catch {term_row [dict get $body wave_terms] 0.5 0.5}]} {
        error "surrogate fit $path does not parse: its waveform terms are not terms"
    }
    set wave_term_count [llength [dict get $body wave_terms]]
    if {[llength [dict get $body points]] < $wave_term_count + 1} {
        error "surrogate fit $path does not parse: [llength [dict get $body points]] points for\
            $wave_term_count waveform terms"
    }
    set expected [expr {[dict get $body model_type] eq "Input" ? 0 : 2 * [dict size [vt_fixtures 0]]}]
    if {[dict size [dict get $body waves]] != $expected} {
        error "surrogate fit $path does not parse: [dict size [dict get $body waves]] waveform fits, expected $expected"
    }
    dict for {key wave} [dict get $body waves] {
        foreach part {fixture r_fixture coefficients} {
            if {![dict exists $wave $part]} {
                error "surrogate fit $path does not parse: waveform $key has no $part"
            }
        }
        set coefficients [dict get $wave coefficients]
        if {[llength $coefficients] != $wave_count} {
            error "surrogate fit $path does not parse: waveform $key has [llength $coefficients]\
                values, expected $wave_count"
        }
        foreach row $coefficients {
            if {[llength $row] != $wave_term_count || [lsearch -not -regexp $row {^[-+0-9.eE]+$}] >= 0} {
                error "surrogate fit $path does not parse: a value of waveform $key is not $wave_term_count numbers"
            }
        }
    }
    if {[dict get $body corner_values] ne [corner $corner]} {
        error "surrogate fit $path was trained with other sections, core supply or corner values than\
            corner $corner has now ([dict get $body corner_values]): run $command again"
    }
    if {[dict get $body kit_key] ne [kit_key $kit]} {
        error "surrogate fit $path was trained on another kit netlist, model set or ngspice than the\
            loaded kit ([dict get $kit netlist]): run $command again"
    }
    dict set body path $path
    return $body
}

# One column of a prediction before its rows are placed: {model fit row}, with
# the model's dense I-V tables and by-value values at the corner, its flags
# and the waveform fits' term row at the point
proc thrupad::predict_column {kit cell corner vio temp} {
    set fit [read_fit $kit $cell $corner]
    lassign [dict get $fit box vio] vlow vhigh
    lassign [dict get $fit box temp] tlow thigh
    if {$vio < $vlow - 1e-9 || $vio > $vhigh + 1e-9} {
        error "thrupad::predict: -vdd [format %g $vio] V lies outside the training box of\
            [format %g $vlow] V to [format %g $vhigh] V and [format %g $tlow] C to [format %g $thigh] C,\
            which no fit grid reaches beyond"
    }
    set flags {}
    if {$temp < $tlow || $temp > $thigh} {
        lappend flags "surrogate extrapolation: [format %g $temp] C lies outside the training box of\
            [format %g $tlow] C to [format %g $thigh] C"
    }
    lappend flags {*}[point_flags $temp]

    # every fit point at the scaled point, each series with its own terms
    set scaled [scaled_point $vio $temp]
    set row [term_row [dict get $fit terms] {*}$scaled]
    set wave_row [term_row [dict get $fit wave_terms] {*}$scaled]
    set values {}
    dict for {name series} [dict get $fit series] {
        set series_row [term_row [dict get $series terms] {*}$scaled]
        dict set values $name [lmap coefficients [dict get $series coefficients] {dot $coefficients $series_row}]
    }
    set type [dict get $fit model_type]
    set values_dict [corner_values $corner [dict create vio $vio temp $temp]]
    set model [dict create \
        cell $cell \
        model_type $type \
        kit [dict get $kit name] \
        corners [dict create $corner $values_dict] \
        surrogate [dict create fit [dict get $fit path] samples [llength [dict get $fit points]] \
            terms [dict get $fit terms]]]
    if {[llength $flags]} {
        dict set model flags $flags
    }
    dict set model dense $corner iv [assemble_iv $type $values $vio "$cell at [format %g $vio] V"]
    dict for {key coefficients} [dict get $fit values] {
        dict set model $key $corner [dot $coefficients $row]
    }
    return [list $model $fit $wave_row]
}

# Model dict of a cell at a supply and temperature from its fit
proc thrupad::predict_model {kit cell corner vio temp} {
    lassign [predict_column $kit $cell $corner $vio $temp] model fit row
    set model [dict remove [place_model $model] dense]
    if {[dict size [dict get $fit waves]]} {
        set model [predict_waves $model $corner [dict get $fit waves] $row $vio]
    }
    return $model
}

# Model dict of a cell with three columns, each from its own section's fit at
# its own point (points: corner -> {vio temp}). The I-V tables of the three
# columns share their rows and the waveform tables their times, as in an
# extracted file. A flag names its column.
proc thrupad::predict_columns {kit cell points} {
    variable ibis_columns
    set columns {}
    foreach corner $ibis_columns {
        lassign [dict get $points $corner] vio temp
        dict set columns $corner [predict_column $kit $cell $corner $vio $temp]
    }
    set model {}
    set flags {}
    set fits {}
    dict for {corner column} $columns {
        lassign $column single fit
        if {![dict size $model]} {
            set model [dict remove $single flags surrogate]
        } else {
            foreach key [concat corners dense [dict keys [dict get $fit values]]] {
                dict set model $key $corner [dict get $single $key $corner]
            }
        }
        if {[dict exists $single flags]} {
            foreach flag [dict get $single flags] {
                lappend flags "column $corner: $flag"
            }
        }
        dict set fits $corner [dict get $single surrogate]
    }
    dict set model surrogate [dict create columns $fits]
    if {[llength $flags]} {
        dict set model flags $flags
    }
    set model [dict remove [place_model $model] dense]

    # waveforms between the operating points of the shared I-V rows, on one
    # time axis per table
    set waves {}
    dict for {corner column} $columns {
        lassign $column - fit row
        if {[dict size [dict get $fit waves]]} {
            dict set waves $corner [predict_wave_points $model $corner [dict get $fit waves] $row \
                [dict get $model corners $corner vio]]
        }
    }
    if {[dict size $waves]} {
        set model [place_predicted_waves $model $waves]
    }
    return $model
}

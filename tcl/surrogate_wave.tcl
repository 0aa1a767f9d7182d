# Surrogate waveforms and [Ramp]

namespace eval thrupad {
    # time floor of the delay and edge terms of a waveform error, as in row tables_vt
    variable wave_time_floor 40e-12

    # share levels of the crossing-time terms
    variable wave_error_levels {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
}

# Values of a shape into their fitted form, and back. Times are fitted as
# log(t + 50 ps), the c2p edge, because supply and temperature scale a delay
# by factors; the offset keeps a dip at t = 0 finite.
proc thrupad::wave_forward {values} {
    variable vt_edge
    foreach i [wave_time_indices] {
        lset values $i [expr {log([lindex $values $i] + $vt_edge)}]
    }
    return $values
}

proc thrupad::wave_back {values} {
    variable vt_edge
    foreach i [wave_time_indices] {
        lset values $i [expr {exp([lindex $values $i]) - $vt_edge}]
    }
    return $values
}

# Waveforms of one driving sample in its training session: "edge index" ->
# dict of fixture, r_fixture, v_fixture, shape, first, top, times and values,
# and the sample's [Ramp]
proc thrupad::sample_waves {folder vio suffix where} {
    lassign [vt_runs $folder $vio $suffix] runs ramp
    set names [dict keys [vt_fixtures $vio]]
    set waves {}
    foreach edge {rising falling} {
        set index 0
        foreach run [dict get $runs $edge] {
            lassign $run r_fixture v_fixture path times values
            set label "$where, $edge into [format %g $r_fixture] ohm to [format %g $v_fixture] V"
            set split [wave_split $times $values $label]
            dict set waves "$edge $index" [dict create \
                fixture [lindex $names $index] \
                r_fixture $r_fixture \
                v_fixture $v_fixture \
                shape [wave_shape $times $values $label] \
                first [dict get $split first] \
                top [dict get $split top] \
                times $times \
                values $values]
            incr index
        }
    }
    return [list $waves $ramp]
}

# Number of values that the shape of one waveform holds
proc thrupad::wave_value_count {} {
    variable wave_levels
    variable wave_pre_steps
    expr {3 + $wave_pre_steps + 1 + [llength $wave_levels]}
}

# Voltage of a fixture name at a supply
proc thrupad::fixture_voltage {name vio} {
    dict get [vt_fixtures $vio] $name
}

# Crossing-time and voltage errors of a waveform table against a run, with
# the terms of rows tables_vt and surrogate_vt: {time_terms voltage_terms},
# each a list of percentages. Times are over max(t50, 40 ps) for the delay
# and the main dip, and over max(t90 - t10, 40 ps) for the crossings about
# the 50 % point; voltages are over the run's swing.
proc thrupad::wave_errors {points run_times run_values where} {
    variable wave_time_floor
    variable wave_error_levels
    if {[llength $points] < 2} {
        error "$where: the table has [llength $points] rows"
    }
    set times [lmap point $points {lindex $point 0}]
    set voltages [lmap point $points {lindex $point 1}]
    set start [lindex $run_values 0]
    set swing [vt_swing $where $run_values]
    set magnitude [expr {abs($swing)}]

    # crossings of both at the run's levels; a table that never crosses a
    # level has no time there, so its time error is infinite
    set model {}
    set spice {}
    set missed 0
    foreach share $wave_error_levels {
        set level [expr {$start + $share * $swing}]
        if {[catch {first_crossing $times $voltages $level} crossing]} {
            set missed 1
        }
        lappend model $crossing
        if {[catch {first_crossing $run_times $run_values $level} crossing]} {
            error "$where: the run never crosses [format %.6g $level] V"
        }
        lappend spice $crossing
    }
    set middle_spice [lindex $spice 4]
    set edge [expr {max(abs([lindex $spice 8] - [lindex $spice 0]), $wave_time_floor)}]
    if {$missed} {
        set time_terms [list Inf]
    } else {
        set middle_model [lindex $model 4]
        set time_terms [list [expr {100.0 * abs($middle_model - $middle_spice) / max($middle_spice, $wave_time_floor)}]]
        foreach share $wave_error_levels time_model $model time_spice $spice {
            if {$share == 0.5} {
                continue
            }
            set difference [expr {($time_model - $middle_model) - ($time_spice - $middle_spice)}]
            lappend time_terms [expr {100.0 * abs($difference) / $edge}]
        }
    }

    # main dip of both
    set run_dip [main_dip_time $run_times $run_values]
    if {!$missed} {
        set table_dip [main_dip_time $times $voltages]
        lappend time_terms [expr {100.0 * abs($table_dip - $run_dip) / max($middle_spice, $wave_time_floor)}]
    }

    # start, end, away from the edge, every extreme before the 10 % crossing,
    # and the recovery from the dip to that crossing
    set table [pairs $times $voltages]
    set voltage_terms [list \
        [expr {100.0 * abs([lindex $voltages 0] - $start) / $magnitude}] \
        [expr {100.0 * abs([lindex $voltages end] - [lindex $run_values end]) / $magnitude}]]
    set early [expr {min([lindex $spice 0], [lindex $spice 8]) - $edge}]
    set late [expr {max([lindex $spice 0], [lindex $spice 8]) + $edge}]
    set count [llength $run_times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $run_times $i]
        set value [lindex $run_values $i]
        set keep [expr {$time <= $early || $time >= $late || ($time >= $run_dip && $time < [lindex $spice 0])}]
        if {!$keep && $time < [lindex $spice 0] && $i > 0 && $i < $count - 1} {
            set before [expr {$value - [lindex $run_values $i-1]}]
            set after [expr {[lindex $run_values $i+1] - $value}]
            set keep [expr {$before * $after < 0}]
        }
        if {$keep} {
            lappend voltage_terms [expr {100.0 * abs([interp $table $time] - $value) / $magnitude}]
        }
    }
    return [list $time_terms $voltage_terms]
}

# Time of the main dip of a waveform on its first-to-last swing: the last of
# the least shares before the 10 % crossing
proc thrupad::main_dip_time {times values} {
    set first [lindex $values 0]
    set swing [expr {double([lindex $values end] - $first)}]
    set t10 [first_crossing $times $values [expr {$first + 0.1 * $swing}]]
    set dip [lindex $times 0]
    set least 0.0
    foreach time $times value $values {
        if {$time >= $t10} {
            break
        }
        set share [expr {($value - $first) / $swing}]
        if {$share <= $least} {
            set least $share
            set dip $time
        }
    }
    return $dip
}

# Fixture of the [Ramp] of an edge: the load to ground rising, to the supply falling
proc thrupad::ramp_fixture {edge} {
    dict get {rising 0 falling vcc} $edge
}

# Errors of a [Ramp] entry {dv dt} against a reference one, in percent: the
# slope, then DV and DT apart
proc thrupad::ramp_errors {entry reference} {
    lassign $entry dv dt
    lassign $reference run_dv run_dt
    list [expr {100.0 * abs($dv / $dt - $run_dv / $run_dt) / ($run_dv / $run_dt)}] \
        [expr {100.0 * abs($dv - $run_dv) / $run_dv}] \
        [expr {100.0 * abs($dt - $run_dt) / $run_dt}]
}

# Largest of a list of numbers
proc thrupad::largest {values} {
    if {![llength $values]} {
        error "largest: no values"
    }
    tcl::mathfunc::max {*}$values
}

# Dense waveform of a shape between two voltages, as times and values
proc thrupad::wave_columns {shape first top} {
    set points [wave_points $shape $first $top]
    list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]
}

# Waveform fits of a driving cell's samples: {fits loo}, where fits maps
# "edge index" to its fixture and the coefficients of every shape value, and
# loo holds the leave-one-out errors of the crossing times, the voltages and
# [Ramp]
proc thrupad::fit_waves {solver samples} {
    set keys [dict keys [dict get [lindex $samples 0] waves]]
    set fits {}
    set predicted {}
    foreach key $keys {
        set rows [lmap sample $samples {wave_forward [wave_values [dict get $sample waves $key shape]]}]
        lassign [fit_rows $solver $rows] coefficients columns
        set wave [dict get [lindex $samples 0] waves $key]
        dict set fits $key [dict create fixture [dict get $wave fixture] \
            r_fixture [dict get $wave r_fixture] coefficients $coefficients]
        dict set predicted $key $columns
    }

    # leave-one-out shapes between the sample's own end voltages
    set loo {}
    set index 0
    foreach sample $samples {
        set where [dict get $sample where]
        foreach key $keys {
            set wave [dict get $sample waves $key]
            set shape [wave_from_values [wave_back [lindex [dict get $predicted $key] $index]]]
            set table [wave_table $shape [dict get $wave first] [dict get $wave top] "$where $key"]
            lassign [wave_errors $table [dict get $wave times] [dict get $wave values] "$where $key"] time_terms voltage_terms
            foreach {name terms} [list wave_time $time_terms wave_voltage $voltage_terms] {
                set worst [largest $terms]
                if {![dict exists $loo $name] || $worst > [dict get $loo $name value]} {
                    dict set loo $name [dict create value $worst unit % vio [dict get $sample vio] \
                        temp [dict get $sample temp] at $key]
                }
            }

            lassign $key edge
            if {[dict get $wave fixture] eq [ramp_fixture $edge]} {
                lassign [wave_columns $shape [dict get $wave first] [dict get $wave top]] times values
                if {[catch {ramp_of "$where $key" $times $values} entry]} {
                    set worst Inf
                } else {
                    set worst [largest [ramp_errors $entry [dict get $sample ramp $edge]]]
                }
                if {![dict exists $loo ramp] || $worst > [dict get $loo ramp value]} {
                    dict set loo ramp [dict create value $worst unit % vio [dict get $sample vio] \
                        temp [dict get $sample temp] at $edge]
                }
            }
        }
        incr index
    }
    return [list $fits $loo]
}

# Dense predicted waveforms and [Ramp] of one column of a model whose I-V
# tables are placed: the shapes at the point between the operating points of
# the predicted I-V tables in each fixture, as {tables ramp} with tables
# mapping each edge to a list of {r_fixture v_fixture points where}
proc thrupad::predict_wave_points {model corner fits row vio} {
    set cell [dict get $model cell]
    set ends {rising {low high} falling {high low}}
    set tables {}
    set ramp {}
    dict for {key fit} $fits {
        lassign $key edge
        set r_fixture [dict get $fit r_fixture]
        set v_fixture [fixture_voltage [dict get $fit fixture] $vio]
        set shape [wave_from_values [wave_back [lmap coefficients [dict get $fit coefficients] {dot $coefficients $row}]]]
        lassign [dict get $ends $edge] from to
        set first [operating_point $model $corner $from $r_fixture $v_fixture]
        set top [operating_point $model $corner $to $r_fixture $v_fixture]
        set where "$cell predicted $edge into [format %g $r_fixture] ohm to [format %g $v_fixture] V"
        dict lappend tables $edge [dict create r_fixture $r_fixture v_fixture $v_fixture \
            points [wave_points $shape $first $top] first $first top $top where $where]
        if {[dict get $fit fixture] eq [ramp_fixture $edge]} {
            lassign [wave_columns $shape $first $top] times values
            dict set ramp $edge [ramp_of $where $times $values]
        }
    }
    return [list $tables $ramp]
}

# Predicted waveform tables and [Ramp] of a model whose I-V tables are
# placed, at one column
proc thrupad::predict_waves {model corner fits row vio} {
    place_predicted_waves $model [dict create $corner [predict_wave_points $model $corner $fits $row $vio]]
}

# Waveform tables and [Ramp] of several columns (corner -> {tables ramp} of
# predict_wave_points) on one time axis per table: the union of the columns'
# times, each column linear between its own points and held at its end
# value past its last one, with points placed until every column is within
# the tolerance of its own swing
proc thrupad::place_predicted_waves {model waves} {
    variable vt_tolerance
    variable vt_rows
    variable vt_fixture
    set corners [dict keys $waves]
    set first [lindex $corners 0]
    foreach edge {rising falling} {
        set count [llength [dict get [lindex [dict get $waves $first] 0] $edge]]
        set placed {}
        for {set index 0} {$index < $count} {incr index} {
            set union {}
            foreach corner $corners {
                set table [lindex [dict get [lindex [dict get $waves $corner] 0] $edge] $index]
                lappend union {*}[lmap point [dict get $table points] {lindex $point 0}]
            }
            set union [lsort -real -unique $union]
            set sampled {}
            set curves {}
            foreach corner $corners {
                set table [lindex [dict get [lindex [dict get $waves $corner] 0] $edge] $index]
                set values [lmap time $union {interp [dict get $table points] $time}]
                dict set sampled $corner $values
                lappend curves [wave_shares $values [dict get $table first] [dict get $table top]]
            }
            set where [dict get $table where]
            if {[llength $corners] > 1} {
                append where ", columns [join $corners {, }]"
            }
            set indices [place_indices $union $curves $vt_tolerance 1.0 $vt_rows 1 $where]
            foreach corner $corners {
                set table [lindex [dict get [lindex [dict get $waves $corner] 0] $edge] $index]
                set values [dict get $sampled $corner]
                dict lappend placed $corner [dict create r_fixture [dict get $table r_fixture] \
                    v_fixture [dict get $table v_fixture] \
                    points [lmap i $indices {list [lindex $union $i] [lindex $values $i]}]]
            }
        }
        dict for {corner tables} $placed {
            dict set model $edge $corner $tables
        }
    }
    foreach corner $corners {
        dict set model ramp $corner [lindex [dict get $waves $corner] 1]
    }
    dict set model r_load $vt_fixture
    return $model
}

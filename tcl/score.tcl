# Surrogate scoring against direct extractions

namespace eval thrupad {
    # upper bin edges of the error histograms, in the unit of each table type
    variable score_bins {0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10}

    # table types in the order of the report, with their keys and units
    variable score_types {
        pulldown {[Pulldown]} %
        pullup {[Pullup]} %
        gnd_clamp {[GND Clamp]} %
        power_clamp {[POWER Clamp]} %
        wave_time {waveform crossing times} %
        wave_voltage {waveform voltage} %
        ramp {[Ramp]} %
        c_comp C_comp %
        vinl Vinl mV
        vinh Vinh mV
    }

    # widest bar of a histogram, in characters
    variable score_bar 40
}

# Errors of a predicted model against a direct model at one point: type ->
# list of errors, one per compared point. The I-V errors are over
# max(|I|, 2 mA) at every point of the direct table within the IBIS range.
proc thrupad::score_errors {predicted direct corner vio where} {
    set errors {}

    # I-V tables at every direct point in range
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        if {![dict exists $direct dense $corner iv $table]} {
            continue
        }
        if {![dict exists $predicted $table $corner]} {
            error "$where: the prediction has no $table table"
        }
        set points [dict get $predicted $table $corner]
        lassign [dict get $direct dense $corner iv $table] xs ys
        set fitted [lmap x $xs {interp $points $x}]
        dict set errors $table [lmap entry [iv_point_errors $table $xs $ys $fitted $vio] {lindex $entry 0}]
    }

    # waveforms against the direct transients, and [Ramp]
    if {[dict exists $direct dense $corner vt]} {
        set times_list {}
        set voltage_list {}
        foreach edge {rising falling} {
            foreach table [dict get $predicted $edge $corner] run [dict get $direct dense $corner vt $edge] {
                lassign $run r_fixture v_fixture path times values
                if {abs([dict get $table v_fixture] - $v_fixture) > 1e-9} {
                    error "$where: predicted $edge table into [dict get $table v_fixture] V against a run into $v_fixture V"
                }
                lassign [wave_errors [dict get $table points] $times $values \
                    "$where $edge into [format %g $v_fixture] V"] time_terms voltage_terms
                lappend times_list {*}$time_terms
                lappend voltage_list {*}$voltage_terms
            }
        }
        dict set errors wave_time $times_list
        dict set errors wave_voltage $voltage_list
        set ramp {}
        foreach edge {rising falling} {
            lappend ramp {*}[ramp_errors [dict get $predicted ramp $corner $edge] [dict get $direct ramp $corner $edge]]
        }
        dict set errors ramp $ramp
    }

    # single values
    if {[dict exists $direct c_comp $corner]} {
        set measured [dict get $direct c_comp $corner]
        dict set errors c_comp [list [expr {100.0 * abs([dict get $predicted c_comp $corner] - $measured) / $measured}]]
    }
    foreach key {vinl vinh} {
        if {[dict exists $direct $key $corner]} {
            dict set errors $key [list [expr {1e3 * abs([dict get $predicted $key $corner] - [dict get $direct $key $corner])}]]
        }
    }
    return $errors
}

# Counts of errors per histogram bin, the last bin for everything above the edges
proc thrupad::score_counts {values} {
    variable score_bins
    set counts [lrepeat [expr {[llength $score_bins] + 1}] 0]
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "score_counts: '$value' is not an error"
        }
        set bin [llength $score_bins]
        set index 0
        foreach edge $score_bins {
            if {$value <= $edge} {
                set bin $index
                break
            }
            incr index
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Text histogram of one table type: title, then a line per bin
proc thrupad::score_histogram {title unit values worst_at} {
    variable score_bins
    variable score_bar
    set counts [score_counts $values]
    set largest [tcl::mathfunc::max {*}$counts]
    set lines [list "$title: [llength $values] compared points, worst [format %.4g [largest $values]] $unit $worst_at"]
    set low 0
    foreach count $counts edge [concat $score_bins {{}}] {
        set label [expr {$edge eq "" ? "> $low" : "[format %g $low] to [format %g $edge]"}]
        set bar [string repeat # [expr {$largest ? int(ceil($score_bar * $count / double($largest))) : 0}]]
        lappend lines [format "  %-16s %-3s %7d  %s" $label $unit $count $bar]
        if {$edge ne ""} {
            set low $edge
        }
    }
    return [join $lines \n]
}

# Table sets of a direct extraction of a cell: an Input pad has no waveforms
proc thrupad::cell_table_sets {kit cell} {
    variable table_sets
    expr {[dict get [pad $kit $cell] type] eq "Input" ? {iv ccomp thresholds} : $table_sets}
}

# Score one cell's fit at points: direct extractions in one pool, then the
# histogram of every table type over every point. Returns {text timing}.
proc thrupad::score_cell {kit cell corner points jobs} {
    variable score_types
    set tables [cell_table_sets $kit $cell]

    # predict every point, timed
    set predicted {}
    set predict_seconds {}
    foreach point $points {
        lassign $point vio temp
        set start [clock microseconds]
        lappend predicted [predict_model $kit $cell $corner $vio $temp]
        lappend predict_seconds [expr {1e-6 * ([clock microseconds] - $start)}]
    }

    # direct extraction of every point in one pool
    set sessions [lmap point $points {
        lassign $point vio temp
        pad_session $kit $cell $corner $tables [dict create vio $vio temp $temp]
    }]
    set folders [run_sessions $sessions $jobs]
    set direct_seconds [lmap session $sessions {
        set seconds [session_seconds [dict get $session label]]
        expr {$seconds eq "" ? "cached" : $seconds}
    }]

    # errors of every point by table type
    set collected {}
    set worst {}
    foreach point $points model $predicted folder $folders {
        lassign $point vio temp
        set values [corner_values $corner [dict create vio $vio temp $temp]]
        set direct [session_model $kit $cell $corner $tables $values $folder]
        set label "([format %g $vio] V, [format %g $temp] C)"
        dict for {key list} [score_errors $model $direct $corner $vio "$cell $label"] {
            dict lappend collected $key {*}$list
            set value [largest $list]
            if {![dict exists $worst $key] || $value > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $value "at [format %g $vio] V, [format %g $temp] C"]
            }
        }
    }

    set parts [list "$cell at $corner, [llength $points] held-out points"]
    foreach {key title unit} $score_types {
        if {[dict exists $collected $key]} {
            lappend parts [score_histogram $title $unit [dict get $collected $key] [lindex [dict get $worst $key] 1]]
        }
    }
    return [list [join $parts \n\n] [dict create predict $predict_seconds direct $direct_seconds \
        worst $worst points $points]]
}

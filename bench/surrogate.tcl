#!/usr/bin/env tclsh
# Surrogate bench

set bench_dir [file dirname [file normalize [info script]]]
foreach part {common iv ccomp thresholds transient} {
    source [file join $bench_dir $part.tcl]
}

namespace eval surrogate {
    variable receiver_types {Input I/O}
    variable driver_types {Output 3-state I/O}

    # bench name in progress lines
    variable label surrogate
}

# Check signoff's variables at a held-out point: {corner vio temp}
proc surrogate::point {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IOVDD
            SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_IOVDD SIGNOFF_TEMP} {
        if {![string is double -strict $::env($name)]} {
            error "$name '$::env($name)' is not a number"
        }
    }
    return [list $::env(SIGNOFF_CORNER) $::env(SIGNOFF_IOVDD) $::env(SIGNOFF_TEMP)]
}

# Predicted C_comp against the ccomp bench's measurement at the point, in percent
proc surrogate::ccomp_figure {model corner vio folder header netlist vdd} {
    set cell [dict get $model cell]
    set predicted [dict get $model c_comp $corner]
    set measured [ccomp::measure $model $vio $folder $header $netlist $vdd]
    set pct [ccomp::error_pct $predicted $measured]
    puts "$::surrogate::label: $cell C_comp predicted [thrupad::ibis_number $predicted]F,\
        measured [thrupad::ibis_number $measured]F, [format %.3f $pct] % apart"
    return $pct
}

# Predicted Vinl and Vinh against the AC unit-gain points and the ramp at the point, in mV
proc surrogate::thresholds_figure {model corner vio folder header netlist vdd} {
    set cell [dict get $model cell]
    set written [list [dict get $model vinl $corner] [dict get $model vinh $corner]]
    if {[lindex $written 0] >= [lindex $written 1]} {
        error "$cell: predicted Vinl [lindex $written 0] V is not below Vinh [lindex $written 1] V"
    }
    set measured [thresholds::measure $model $vio $folder $header $netlist $vdd]
    return [lindex [thresholds::model_figure $cell $written $measured] 0]
}

# Local extremes of a run before its 10 % crossing, as sample indices
proc surrogate::early_extremes {times voltages where} {
    lassign [transient::run_swing $voltages $where] start swing sign
    set t10 [transient::crossing $times $voltages [expr {$start + 0.1 * $swing}] $sign]
    if {$t10 eq ""} {
        error "$where: the run never reaches 10 % of its swing"
    }
    set extremes {}
    for {set i 1} {$i < [llength $times] - 1 && [lindex $times $i] < $t10} {incr i} {
        set before [expr {[lindex $voltages $i] - [lindex $voltages $i-1]}]
        set after [expr {[lindex $voltages $i+1] - [lindex $voltages $i]}]
        if {$before * $after < 0 || ($before != 0 && $after == 0)} {
            lappend extremes $i
        }
    }
    return [list $extremes $t10]
}

# Time of the main dip of a waveform: the last of its deepest samples
# against the edge before the 10 % crossing, or its first sample if none
proc surrogate::main_dip {times voltages where} {
    lassign [transient::run_swing $voltages $where] start swing sign
    set t10 [transient::crossing $times $voltages [expr {$start + 0.1 * $swing}] $sign]
    if {$t10 eq ""} {
        error "$where: the waveform never reaches 10 % of its swing"
    }
    set dip [lindex $times 0]
    set deepest 0.0
    foreach time $times voltage $voltages {
        if {$time >= $t10} {
            break
        }
        set against [expr {-$sign * ($voltage - $start)}]
        if {$against >= $deepest} {
            set deepest $against
            set dip $time
        }
    }
    return $dip
}

# Terms of row surrogate_vt beyond those of tables_vt: the table's voltage at
# every local extreme of the run before its 10 % crossing and at every run
# sample from the main dip to that crossing, over the run's swing, and the
# time of the run's main dip over max(t50, 40 ps): {pct term}
proc surrogate::dip_figure {points times voltages where} {
    lassign [transient::table_columns $points $where] table_times table_voltages
    lassign [transient::run_swing $voltages $where] start swing sign
    set table [thrupad::pairs $table_times $table_voltages]
    set terms {}
    lassign [early_extremes $times $voltages $where] extremes
    foreach i $extremes {
        set time [lindex $times $i]
        set error [expr {100.0 * abs([thrupad::interp $table $time] - [lindex $voltages $i]) / abs($swing)}]
        lappend terms [list $error "extreme at [format %.4g [expr {1e12 * $time}]] ps"]
    }
    set t50 [transient::crossing $times $voltages [expr {$start + 0.5 * $swing}] $sign]
    set run_dip [main_dip $times $voltages "$where, run"]

    # the recovery from the dip to the 10 % crossing, which the tables_vt
    # terms skip as part of the edge
    lassign [early_extremes $times $voltages $where] - t10
    foreach time $times voltage $voltages {
        if {$time >= $run_dip && $time < $t10} {
            set error [expr {100.0 * abs([thrupad::interp $table $time] - $voltage) / abs($swing)}]
            lappend terms [list $error "recovery at [format %.4g [expr {1e12 * $time}]] ps"]
        }
    }
    set table_dip [main_dip $table_times $table_voltages "$where, table"]
    lappend terms [list [expr {100.0 * abs($table_dip - $run_dip) / max($t50, $transient::time_floor)}] \
        "main dip at [format %.4g [expr {1e12 * $table_dip}]] ps against [format %.4g [expr {1e12 * $run_dip}]] ps"]
    return [bench::worst $terms]
}

# Figure of one predicted waveform table against its run with the terms of
# row tables_vt. A table that misses a level of the run's swing has no
# crossing there, and its start or end voltage then carries the error.
proc surrogate::table_figure {points times voltages where} {
    if {![catch {transient::vt_figure $points $times $voltages $where} result]} {
        return $result
    }
    if {![string match "*the table never reaches*" $result]} {
        error $result
    }
    lassign [transient::table_columns $points $where] table_times table_voltages
    lassign [transient::run_swing $voltages $where] start swing sign
    return [bench::worst [list \
        [list [expr {100.0 * abs([lindex $table_voltages end] - [lindex $voltages end]) / abs($swing)}] "end ($result)"] \
        [list [expr {100.0 * abs([lindex $table_voltages 0] - $start) / abs($swing)}] "start ($result)"]]]
}

# Waveform and [Ramp] figures of a predicted driving model against fresh
# transients at the point: {vt pct ramp pct}
proc surrogate::transient_figures {model corner vio folder header netlist vdd} {
    set cell [dict get $model cell]
    set runs [transient::runs $model $corner $vio]
    set simulated [transient::simulate $model $runs $folder $header $netlist $vdd $vio]
    set vt {}
    foreach edge {rising falling} {
        foreach table [transient::waveforms $model $corner $edge] {
            set resistance [dict get $table r_fixture]
            set voltage [dict get $table v_fixture]
            set where "$cell $edge [transient::fixture_text $resistance $voltage]"
            lassign [dict get $simulated [transient::run_key $edge $resistance $voltage]] times voltages
            foreach {name figure} [list tables_vt [table_figure [dict get $table points] $times $voltages $where] \
                    dip [dip_figure [dict get $table points] $times $voltages $where]] {
                lassign $figure pct term
                puts "$::surrogate::label: $where, $name terms: [format %.3f $pct] % ($term)"
                lappend vt [list $pct "$where, $term"]
            }
        }
    }
    lassign [bench::worst $vt] pct term
    puts "$::surrogate::label: $cell waveform worst [format %.3f $pct] % ($term)"

    # [Ramp] against the runs into R_load
    lassign [transient::ramp $model $corner] entries r_load
    set ramp {}
    foreach {edge voltage} [list rising 0.0 falling $vio] {
        set where "$cell \[Ramp\] $edge [transient::fixture_text $r_load $voltage]"
        lassign [dict get $simulated [transient::run_key $edge $r_load $voltage]] times voltages
        set figure [transient::ramp_figure [dict get $entries $edge] $times $voltages $where]
        puts "$::surrogate::label: $where: [format %.3f $figure] %"
        lappend ramp [list $figure $edge]
    }
    return [list vt $pct ramp [lindex [bench::worst $ramp] 0]]
}

# Figure lines from {value cell} pairs under a name, then the worst; a name
# with no pair gets no line, so that its row has nothing to judge and fails
proc surrogate::figure_lines {name pairs} {
    if {![llength $pairs]} {
        return {}
    }
    set lines {}
    foreach pair $pairs {
        lassign $pair value cell
        lappend lines "${name}_[string tolower $cell] = [format %.4f $value]"
    }
    lappend lines "$name = [format %.4f [lindex [bench::worst $pairs] 0]]"
    return $lines
}

# Trained cells that the bench judges at a corner: all but those that a
# surrogate: row of the pending list leaves untrained there. A row that names
# a cell of ci_cells fails, because rows surrogate_vt and surrogate_ramp and
# the surrogate faults need every CI cell at every corner. The caller passes
# the ci sample's trained cells while the sample is ci, and none otherwise.
proc surrogate::judged_cells {trained corner entries ci_cells} {
    foreach entry $entries {
        lassign $entry cell - key
        if {$cell in $ci_cells} {
            error "signoff/pending $key leaves out $cell, but a cell that the ci sample trains\
                must be trained and judged at every corner"
        }
    }
    set judged {}
    foreach cell $trained {
        if {[list $cell $corner surrogate:$cell/$corner] in $entries} {
            puts "$cell: not trained at $corner (signoff/pending surrogate:$cell/$corner), not judged"
        } else {
            lappend judged $cell
        }
    }
    return $judged
}

# Figures of one part of the surrogate rows at signoff's point: iv (row
# surrogate_iv), dc (rows surrogate_ccomp and surrogate_thresholds) or tr
# (rows surrogate_vt and surrogate_ramp)
proc surrogate::main {part} {
    variable receiver_types
    variable driver_types
    if {$part ni {iv dc tr}} {
        error "surrogate bench part is iv, dc or tr, not '$part'"
    }
    variable label surrogate_$part
    lassign [point] corner vio temp
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set folder $::env(SIGNOFF_DIR)
    set thrupad::build_root [file join $::bench_root build]
    set kit [thrupad::kit ihp-sg13g2]

    # predict every judged cell before the first run; the transient part
    # takes the driving cells alone
    set sample [bench::sample]
    set ci_cells [expr {[bench::sample_name] eq "ci" ? [dict get $sample trained] : {}}]
    set entries [thrupad::left_out_surrogates [file join $::bench_root signoff pending]]
    set models {}
    foreach cell [judged_cells [dict get $sample trained] $corner $entries $ci_cells] {
        if {$part eq "tr" && [dict get [thrupad::pad $kit $cell] type] ni $driver_types} {
            continue
        }
        dict set models $cell [thrupad::predict -cell $cell -vdd $vio -temp $temp -corner $corner]
    }

    set figures {}
    dict for {cell model} $models {
        puts "$label: $cell at $corner, [format %g $vio] V, [format %g $temp] C"
        flush stdout
        if {$part eq "iv"} {
            set points [iv::test_points $model $corner $vio]
            set simulated [iv::simulate $model $points [file join $folder iv] $header $netlist $vdd $vio]
            lassign [iv::model_error $model $corner $vio $simulated] pct where
            puts "$label: $cell I-V worst [format %.3f $pct] % ($where)"
            dict lappend figures iv_worst_pct [list $pct $cell]
        } elseif {$part eq "dc"} {
            dict lappend figures ccomp_worst_pct \
                [list [ccomp_figure $model $corner $vio [file join $folder ccomp] $header $netlist $vdd] $cell]
            if {[dict get $model model_type] in $receiver_types} {
                set mv [thresholds_figure $model $corner $vio [file join $folder thresholds] $header $netlist $vdd]
                dict lappend figures thresholds_worst_mv [list $mv $cell]
            }
        } else {
            set result [transient_figures $model $corner $vio [file join $folder transient] $header $netlist $vdd]
            dict lappend figures vt_worst_pct [list [dict get $result vt] $cell]
            dict lappend figures ramp_worst_pct [list [dict get $result ramp] $cell]
        }
    }
    set names [dict get {iv iv_worst_pct dc {ccomp_worst_pct thresholds_worst_mv} tr {vt_worst_pct ramp_worst_pct}} $part]
    foreach name $names {
        set pairs [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        foreach line [figure_lines $name $pairs] {
            puts $line
        }
    }
}

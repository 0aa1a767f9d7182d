# Surrogate bench: the dip terms of row surrogate_vt
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench surrogate.tcl]

# A made rising run at 1 ps from 0 to 2 ns: a smooth step from 300 ps to
# 700 ps between 0 V and 3.3 V, plus Gaussian pulses of {centre sigma share}
proc made_run {pulses} {
    set times {}
    set voltages {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-12}]
        set x [expr {min(1.0, max(0.0, ($t - 300e-12) / 400e-12))}]
        set share [expr {$x * $x * (3.0 - 2.0 * $x)}]
        foreach pulse $pulses {
            lassign $pulse centre sigma height
            set share [expr {$share + $height * exp(-0.5 * (($t - $centre) / $sigma) ** 2)}]
        }
        lappend times $t
        lappend voltages [expr {3.3 * $share}]
    }
    return [list $times $voltages]
}

# Table rows of a made run, every step-th sample and the last
proc made_table {run {step 5}} {
    lassign $run times voltages
    set points {}
    for {set i 0} {$i < [llength $times]} {incr i $step} {
        lappend points [list [lindex $times $i] [lindex $voltages $i]]
    }
    if {[lindex $points end 0] != [lindex $times end]} {
        lappend points [list [lindex $times end] [lindex $voltages end]]
    }
    return $points
}

test dip-figure-own {a table of the run's own samples has dip terms under 0.01 %} -body {
    set run [made_run {{250e-12 20e-12 -0.02}}]
    expr {[lindex [surrogate::dip_figure [made_table $run 1] {*}$run own] 0] < 0.01}
} -result 1

test dip-figure-deep-hand {a dip three times as deep is off by twice the run's 2 % depth at the extreme} -body {
    set run [made_run {{250e-12 20e-12 -0.02}}]
    set deep [made_run {{250e-12 20e-12 -0.06}}]
    lassign [surrogate::dip_figure [made_table $deep 1] {*}$run deep] pct term
    list [format %.2f $pct] [string match "extreme at 250 ps" $term]
} -result {4.00 1}

test dip-figure-late-hand {a dip 20 ps late gives 20 ps over the run's t50 of 500 ps} -body {
    set run [made_run {{250e-12 20e-12 -0.001}}]
    set late [made_run {{270e-12 20e-12 -0.001}}]
    lassign [surrogate::dip_figure [made_table $late 1] {*}$run late] pct term
    list [format %.2f $pct] [string match "main dip at 270 ps against 250 ps" $term]
} -result {4.00 1}

test main-dip-both-orders {the deeper of two unequal dips is the main dip, in either order} -body {
    set first [made_run {{150e-12 15e-12 -0.03} {250e-12 15e-12 -0.01}}]
    set second [made_run {{150e-12 15e-12 -0.01} {250e-12 15e-12 -0.03}}]
    lmap run [list $first $second] {format %.0f [expr {1e12 * [surrogate::main_dip {*}$run made]}]}
} -result {150 250}

test early-extremes-count {a bump and a dip before the 10 % crossing are two extremes, the edge none} -body {
    set run [made_run {{100e-12 15e-12 0.01} {250e-12 15e-12 -0.02}}]
    lassign [surrogate::early_extremes {*}$run made] extremes t10
    list [llength $extremes] [lmap i $extremes {format %.0f [expr {1e12 * [lindex $run 0 $i]}]}]
} -result {2 {100 250}}

test table-figure-missing-level {a table that ends at 80 % of the run's swing is off by its end voltage, 20 %} -body {
    set run [made_run {}]
    set short [lmap point [made_table $run] {list [lindex $point 0] [expr {0.8 * [lindex $point 1]}]}]
    lassign [surrogate::table_figure $short {*}$run short] pct term
    list [format %.2f $pct] [string match "end (*never reaches 90 %*)" $term]
} -result {20.00 1}

test dip-figure-garbled {a flat run and a one-row table fail} -body {
    set run [made_run {}]
    set flat [list {0 1e-9 2e-9} {1.0 1.0 1.0}]
    list [catch {surrogate::dip_figure [made_table $run] {*}$flat flat}] \
        [catch {surrogate::dip_figure {{0 0}} {*}$run one}]
} -result {1 1}

test dip-figure-recovery {a table that creeps from the dip and jumps to the 10 % level at the crossing is far off} -body {
    set run [made_run {{250e-12 20e-12 -0.02}}]
    lassign $run times voltages
    set t10 [transient::crossing $times $voltages 0.33 1]
    set dip [surrogate::main_dip $times $voltages made]
    set dip_voltage [thrupad::interp [thrupad::pairs $times $voltages] $dip]
    set creep {}
    foreach point [made_table $run 1] {
        lassign $point time voltage
        if {$time > $dip && $time < $t10} {
            set voltage [expr {$dip_voltage + 0.01 * 3.3 * ($time - $dip) / ($t10 - $dip)}]
        }
        lappend creep [list $time $voltage]
    }
    lassign [surrogate::dip_figure $creep {*}$run creep] pct term
    lassign [transient::vt_figure $creep {*}$run creep] vt_pct
    list [expr {$pct > 5.0}] [string match "recovery at *" $term] [expr {$vt_pct < 5.0}]
} -result {1 1 1}

# fault targets

# Problems of surrogate fault targets against the trained cells and the
# surrogate: rows of the pending list as {cell corner key}: a surrogate fault
# without a target, a target that is not trained or that a row leaves out at
# a corner, a target of another model type than recorded
proc target_problems {faults targets trained entries} {
    set problems {}
    foreach fault $faults {
        if {![string match surrogate_* $fault]} {
            continue
        }
        if {![dict exists $targets $fault]} {
            lappend problems "$fault has no target"
            continue
        }
        lassign [dict get $targets $fault] cell type
        if {$cell ni $trained} {
            lappend problems "$fault targets $cell, which is not trained"
        } elseif {[dict get [thrupad::pad [test_kit] $cell] type] ne $type} {
            lappend problems "$fault targets $cell, which is not of type $type"
        }
        foreach entry $entries {
            lassign $entry listed corner key
            if {$listed eq $cell} {
                lappend problems "$fault targets $cell, which signoff/pending $key leaves untrained at $corner"
            }
        }
    }
    return $problems
}

# Surrogate: rows of the project's pending list
proc project_entries {} {
    thrupad::left_out_surrogates [file join $::test_root signoff pending]
}

test fault-targets-trained {every surrogate fault of the configuration targets a cell that CI trains, of its recorded type} -body {
    source [file join $::test_root scripts samples.tcl]
    set faults [thrupad::fault_names [file join $::test_root signoff thrupad.toml]]
    list [llength [lsearch -all $faults surrogate_*]] \
        [target_problems $faults $::fault_targets [dict get [sample_settings ci] trained] [project_entries]]
} -result {4 {}}

test fault-targets-untrained {a target left out of the trained cells fails} -body {
    target_problems {surrogate_dip_scaled} {surrogate_dip_scaled {sg13g2_IOPadTriOut4mA 3-state}} \
        {sg13g2_IOPadOut16mA sg13g2_IOPadIn} {}
} -result {{surrogate_dip_scaled targets sg13g2_IOPadTriOut4mA, which is not trained}}

test fault-targets-missing {a surrogate fault without a target and a target of another type fail} -body {
    target_problems {surrogate_new surrogate_one_frame swap_min_max} {surrogate_one_frame {sg13g2_IOPadTriOut4mA Output}} \
        {sg13g2_IOPadTriOut4mA} {}
} -result {{surrogate_new has no target} {surrogate_one_frame targets sg13g2_IOPadTriOut4mA, which is not of type Output}}

test fault-targets-left-out {a target that a surrogate: row leaves untrained at one corner fails, and a row of another cell does not} -body {
    target_problems {surrogate_corner_swapped} {surrogate_corner_swapped {sg13g2_IOPadOut16mA Output}} \
        {sg13g2_IOPadOut16mA sg13g2_IOPadIn} \
        {{sg13g2_IOPadIn min surrogate:sg13g2_IOPadIn/min} {sg13g2_IOPadOut16mA max surrogate:sg13g2_IOPadOut16mA/max}}
} -result {{surrogate_corner_swapped targets sg13g2_IOPadOut16mA, which signoff/pending surrogate:sg13g2_IOPadOut16mA/max leaves untrained at max}}

test fault-targets-corner-swapped {the corner-swap fault has an entry, and CI trains its target at every corner} -body {
    source [file join $::test_root scripts samples.tcl]
    list [expr {"surrogate_corner_swapped" in [thrupad::fault_names [file join $::test_root signoff thrupad.toml]]}] \
        [dict get $::fault_targets surrogate_corner_swapped] \
        [target_problems {surrogate_corner_swapped} $::fault_targets [dict get [sample_settings ci] trained] [project_entries]]
} -result {1 {sg13g2_IOPadOut16mA Output} {}}

# cells that the bench judges at its corner

test judged-cells-left-out {a surrogate: row leaves its cell out at its own corner alone} -body {
    set entries {{cell_b min surrogate:cell_b/min}}
    list [surrogate::judged_cells {cell_a cell_b} min $entries {}] [surrogate::judged_cells {cell_a cell_b} max $entries {}]
} -output "cell_b: not trained at min (signoff/pending surrogate:cell_b/min), not judged\n" -result {cell_a {cell_a cell_b}}

test judged-cells-ci {a surrogate: row that names a CI cell fails while the sample is ci, at any corner} -body {
    surrogate::judged_cells {cell_a cell_b} typ {{cell_b max surrogate:cell_b/max}} {cell_b}
} -returnCodes error -match glob -result {signoff/pending surrogate:cell_b/max leaves out cell_b, but a cell that the ci sample trains*}

cleanupTests

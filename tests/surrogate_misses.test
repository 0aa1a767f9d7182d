# Surrogate fits at review points
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root scripts samples.tcl]

# review cells by the sample whose training count they take: the CI cell at
# the CI count, the others at the count of the full sample
set review_cells [list \
    [sample_count full] {sg13g2_IOPadTriOut30mA sg13g2_IOPadInOut16mA} \
    [sample_count ci] {sg13g2_IOPadTriOut4mA}]

# review points as {cell tables vio temp}
set review_points [list \
    {sg13g2_IOPadTriOut30mA iv 3.3 0} \
    {sg13g2_IOPadTriOut30mA iv 3.6 40} \
    {sg13g2_IOPadTriOut30mA iv 3.0 100} \
    {sg13g2_IOPadTriOut30mA iv 3.3 25} \
    {sg13g2_IOPadInOut16mA iv 3.3 0} \
    {sg13g2_IOPadInOut16mA iv 3.6 40} \
    [list sg13g2_IOPadTriOut4mA $thrupad::table_sets 3.6 40] \
    [list sg13g2_IOPadTriOut4mA $thrupad::table_sets 3.6 25]]

# bound of every case, in percent
set review_bound 5.0

# Train the three cells, one pool per count, once per run of this file
proc trained_cells {} {
    if {![info exists ::review_fits]} {
        set ::review_fits {}
        foreach {count cells} $::review_cells {
            puts "surrogate_misses.test: training [join $cells {, }] at typ on $count points"
            set ::review_fits [dict merge $::review_fits [thrupad::train_cells [test_kit] $cells typ $count 0]]
        }
    }
    return $::review_fits
}

# Extract every review point in one pool, once per run of this file: {cell vio temp} -> model
proc direct_models {} {
    if {![info exists ::review_direct]} {
        set kit [test_kit]
        set sessions [lmap point $::review_points {
            lassign $point cell tables vio temp
            thrupad::pad_session $kit $cell typ $tables [dict create vio $vio temp $temp]
        }]
        puts "surrogate_misses.test: extracting [llength $sessions] review points"
        set ::review_direct {}
        foreach point $::review_points folder [thrupad::run_sessions $sessions 0] {
            lassign $point cell tables vio temp
            set values [thrupad::corner_values typ [dict create vio $vio temp $temp]]
            dict set ::review_direct [list $cell $vio $temp] \
                [thrupad::session_model $kit $cell typ $tables $values $folder]
        }
    }
    return $::review_direct
}

# Worst error of one table type at one point, in percent
proc review_worst {cell type vio temp} {
    trained_cells
    set direct [dict get [direct_models] [list $cell $vio $temp]]
    set predicted [thrupad::predict_model [test_kit] $cell typ $vio $temp]
    set where "$cell ([format %g $vio] V, [format %g $temp] C)"
    set worst [thrupad::largest [dict get [thrupad::score_errors $predicted $direct typ $vio $where] $type]]
    puts "surrogate_misses.test: $where $type worst [format %.3f $worst] %"
    return $worst
}

# Worst error of a case over the bound, as {type percent}, or nothing
proc review_over {cell type vio temp} {
    set worst [review_worst $cell $type $vio $temp]
    if {$worst > $::review_bound} {
        return [list $type [format %.2f $worst]]
    }
    return {}
}

# scoring path

# The prediction's own [POWER Clamp] rows stand in for a direct table, so
# every row within -Vcc to 0 V must score exactly zero.
test surrogate-errors-self {a predicted [POWER Clamp] scored against its own rows gives zero at every row in range} -body {
    trained_cells
    set predicted [thrupad::predict_model [test_kit] sg13g2_IOPadTriOut30mA typ 3.3 25]
    set points [dict get $predicted power_clamp typ]
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set direct [dict create dense [dict create typ [dict create iv [dict create power_clamp [list $xs $ys]]]]]
    set errors [dict get [thrupad::score_errors $predicted $direct typ 3.3 self] power_clamp]
    set in_range 0
    foreach x $xs {
        if {$x >= -3.3 - 1e-9 && $x <= 1e-9} {
            incr in_range
        }
    }
    list [expr {[llength $errors] == $in_range && $in_range > 0}] [thrupad::largest $errors]
} -result {1 0.0}

# [POWER Clamp] of the 30 mA 3-state pad

test surrogate-tri30-power-clamp-3v3-0c {TriOut30mA [POWER Clamp] at 3.3 V and 0 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadTriOut30mA power_clamp 3.3 0
} -result {}

test surrogate-tri30-power-clamp-3v6-40c {TriOut30mA [POWER Clamp] at 3.6 V and 40 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadTriOut30mA power_clamp 3.6 40
} -result {}

test surrogate-tri30-power-clamp-3v0-100c {TriOut30mA [POWER Clamp] at 3.0 V and 100 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadTriOut30mA power_clamp 3.0 100
} -result {}

test surrogate-tri30-power-clamp-3v3-25c {TriOut30mA [POWER Clamp] at the nominal 3.3 V and 25 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadTriOut30mA power_clamp 3.3 25
} -result {}

# [POWER Clamp] of the 16 mA I/O pad

test surrogate-inout16-power-clamp-3v3-0c {InOut16mA [POWER Clamp] at 3.3 V and 0 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadInOut16mA power_clamp 3.3 0
} -result {}

test surrogate-inout16-power-clamp-3v6-40c {InOut16mA [POWER Clamp] at 3.6 V and 40 C within 5 % of max(|I|, 2 mA)} -body {
    review_over sg13g2_IOPadInOut16mA power_clamp 3.6 40
} -result {}

# waveform voltage of the 4 mA 3-state pad

test surrogate-tri4-wave-voltage-3v6-40c {TriOut4mA waveform voltage at 3.6 V and 40 C within 5 % of the swing} -body {
    review_over sg13g2_IOPadTriOut4mA wave_voltage 3.6 40
} -result {}

test surrogate-tri4-wave-voltage-3v6-25c {TriOut4mA waveform voltage at 3.6 V and 25 C within 5 % of the swing} -body {
    review_over sg13g2_IOPadTriOut4mA wave_voltage 3.6 25
} -result {}

cleanupTests

# Liberty reader checks
source [file join [file dirname [info script]] common.tcl]

set reference [file join $test_root tests cases liberty pad_reference.lib]
set kit_typ [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]

# ok when a value is within 1e-12 of the expected one, relative, else the value
proc near {value expected} {
    if {abs($value - $expected) <= 1e-12 * abs($expected)} {
        return ok
    }
    return $value
}

# Copy of the reference file with pattern and replacement pairs applied, each matching one line
proc garbled_lib {name edits} {
    set text [thrupad::read_file $::reference]
    foreach {pattern replacement} $edits {
        set count [regexp -all -line -- $pattern $text]
        if {$count != 1} {
            error "garbled_lib $name: '$pattern' matched $count times"
        }
        regsub -line -- $pattern $text $replacement text
    }
    return [write_text [file join [scratch liberty_$name] $name.lib] $text]
}

proc reference_arc {} {
    dict get [thrupad::read_liberty $::reference] cells pad_out {c2p pad}
}

# reading the reference file

test reference-units {1 ns and 1 pF read as 1e-9 s and 1e-12 F} -body {
    dict get [thrupad::read_liberty $reference] units
} -result {time 1e-9 capacitance 1e-12}

test reference-thresholds {the eight thresholds and the slew derating read under their own names} -body {
    dict get [thrupad::read_liberty $reference] thresholds
} -result {input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0 output_threshold_pct_rise 45.0 output_threshold_pct_fall 55.0 slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 0.5}

test reference-arcs {the three-state arc from c2p_en is skipped, leaving the arc from c2p with its four tables} -body {
    set cell [dict get [thrupad::read_liberty $reference] cells pad_out]
    list [dict keys $cell] [dict keys [dict get $cell {c2p pad}]]
} -result {{{c2p pad}} {cell_rise cell_fall rise_transition fall_transition}}

test reference-template-axes {cell_rise takes its axes from delay_2x3, in seconds and farads} -body {
    dict get [reference_arc] cell_rise
} -result {index_1 {5e-11 5e-10} index_2 {1e-12 4e-12 1e-11} values {{1.2e-9 1.5e-9 2.1e-9} {1.4e-9 1.85e-9 2.7e-9}}}

test reference-own-axes {cell_fall gives axes of its own, which replace the template's} -body {
    dict get [reference_arc] cell_fall
} -result {index_1 {1e-10 8e-10} index_2 {2e-12 5e-12 1.2e-11} values {{1.1e-9 1.32e-9 1.96e-9} {1.25e-9 1.7e-9 2.44e-9}}}

test reference-transitions {rise_transition and fall_transition read in seconds} -body {
    set arc [reference_arc]
    list [dict get $arc rise_transition values] [dict get $arc fall_transition values]
} -result {{{3.1e-10 6.2e-10 1.18e-9} {3.6e-10 6.9e-10 1.3e-9}} {{2.7e-10 5.5e-10 1.04e-9} {3.3e-10 6.4e-10 1.21e-9}}}

test units-10ps-ff {time_unit 10ps and capacitive_load_unit (1,ff) scale the tables} -body {
    set library [thrupad::read_liberty [garbled_lib units_small {{"1ns"} {"10ps"} {\(1,pf\)} {(1,ff)}}]]
    list [dict get $library units] [dict get $library cells pad_out {c2p pad} cell_rise index_2] \
        [lindex [dict get $library cells pad_out {c2p pad} cell_rise values] 0 0]
} -result {{time 1e-11 capacitance 1e-15} {1e-15 4e-15 1e-14} 1.2e-11}

test units-100ps {time_unit 100ps reads as 1e-10 s} -body {
    dict get [thrupad::read_liberty [garbled_lib units_100ps {{"1ns"} {"100ps"}}]] units time
} -result 1e-10

test slew-derate-default {slew_derate_from_library is 1 when the library leaves it out} -body {
    dict get [thrupad::read_liberty [garbled_lib no_derate {{^\s*slew_derate_from_library.*\n} {}}]] \
        thresholds slew_derate_from_library
} -result 1.0

test three-state-made-combinational {the arc from c2p_en reads once it is combinational, so the skip is by timing_type} -body {
    set path [garbled_lib enable_combinational {{three_state_enable} {combinational}}]
    set cell [dict get [thrupad::read_liberty $path] cells pad_out]
    list [dict keys $cell] [dict keys [dict get $cell {c2p_en pad}]]
} -result {{{c2p pad} {c2p_en pad}} {cell_rise cell_fall}}

# lookup on cell_rise: index_1 0.05, 0.5 ns; index_2 1, 4, 10 pF;
# rows 1.2, 1.5, 2.1 and 1.4, 1.85, 2.7 ns

test lookup-corners {lookup on the grid returns the table's values} -body {
    set table [dict get [reference_arc] cell_rise]
    lmap transition {0.05e-9 0.5e-9} {
        lmap load {1e-12 4e-12 10e-12} {thrupad::liberty_lookup $table $transition $load}
    }
} -result {{1.2e-9 1.5e-9 2.1e-9} {1.4e-9 1.85e-9 2.7e-9}}

# 0.275 ns is halfway along index_1 and 2.5 pF halfway along the first interval of index_2:
# rows 1.2 + 0.5 * 0.3 = 1.35 and 1.4 + 0.5 * 0.45 = 1.625, then (1.35 + 1.625) / 2 = 1.4875 ns
test lookup-off-grid {lookup between points in both axes} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.275e-9 2.5e-12] 1.4875e-9
} -result ok

# 0.1625 ns is a quarter along index_1 and 7 pF halfway along the last interval of index_2:
# rows 1.5 + 0.5 * 0.6 = 1.8 and 1.85 + 0.5 * 0.85 = 2.275, then 1.8 + 0.25 * 0.475 = 1.91875 ns
test lookup-last-interval {lookup in the last interval of each axis} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.1625e-9 7e-12] 1.91875e-9
} -result ok

# 0.95 ns is two index_1 intervals past 0.05 ns; at 4 pF: 1.5 + 2 * (1.85 - 1.5) = 2.2 ns
test extrapolate-transition-above {a transition past index_1 carries on the last interval} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.95e-9 4e-12] 2.2e-9
} -result ok

# 0.005 ns is a tenth of the interval below 0.05 ns; at 1 pF: 1.2 - 0.1 * (1.4 - 1.2) = 1.18 ns
test extrapolate-transition-below {a transition below index_1 carries on the first interval} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.005e-9 1e-12] 1.18e-9
} -result ok

# 13 pF is 1.5 intervals of 6 pF past 4 pF; at 0.5 ns: 1.85 + 1.5 * (2.7 - 1.85) = 3.125 ns
test extrapolate-load-above {a load past index_2 carries on the last interval} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.5e-9 13e-12] 3.125e-9
} -result ok

# 0.25 pF is a quarter of the 3 pF interval below 1 pF; at 0.05 ns: 1.2 - 0.25 * 0.3 = 1.125 ns
test extrapolate-load-below {a load below index_2 carries on the first interval} -body {
    near [thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 0.05e-9 0.25e-12] 1.125e-9
} -result ok

# one index_1 point; 2 pF is halfway between 1 and 3 pF: (2 + 3) / 2 = 2.5 ns
test lookup-one-point-axis {an axis of one point uses that point at any transition} -body {
    set table {index_1 {1e-10} index_2 {1e-12 3e-12} values {{2e-9 3e-9}}}
    list [near [thrupad::liberty_lookup $table 5e-10 2e-12] 2.5e-9] [near [thrupad::liberty_lookup $table 0 2e-12] 2.5e-9]
} -result {ok ok}

test lookup-not-a-number {a load that is not a number fails} -body {
    thrupad::liberty_lookup [dict get [reference_arc] cell_rise] 1e-10 2pF
} -returnCodes error -result {liberty_lookup: load '2pF' is not a finite number}

# garbled copies of the reference file

test garbled-row-short {a row with a value too few fails with the file, line, cell and table} -body {
    thrupad::read_liberty [garbled_lib row_short {{"1.4, 1.85, 2.7"} {"1.4, 1.85"}}]
} -returnCodes error -match glob -result {*/row_short.lib line 43: cell_rise of cell pad_out pin pad from c2p: row 2 has 2 values, index_2 has 3 points}

test garbled-not-a-number {a value that is not a number fails} -body {
    thrupad::read_liberty [garbled_lib not_a_number {{1\.32} {1.3x2}}]
} -returnCodes error -match glob -result {*/not_a_number.lib line 49: cell_fall of cell pad_out pin pad from c2p: value '1.3x2' in row 1 is not a number}

test garbled-no-index-2 {a table without index_2 whose template has none fails} -body {
    thrupad::read_liberty [garbled_lib no_index_2 {{^    index_2.*\n} {}}]
} -returnCodes error -match glob -result {*/no_index_2.lib line 39: cell_rise of cell pad_out pin pad from c2p has no index_2}

test garbled-row-count {values with fewer rows than index_1 has points fail} -body {
    thrupad::read_liberty [garbled_lib row_count {{^\s*"0.33, 0.64, 1.21" \\\n} {}}]
} -returnCodes error -match glob -result {*/row_count.lib line 63: fall_transition of cell pad_out pin pad from c2p: 1 row of values, index_1 has 2 points}

test garbled-index-falls {an index that does not rise fails} -body {
    thrupad::read_liberty [garbled_lib index_falls {{"2, 5, 12"} {"2, 5, 5"}}]
} -returnCodes error -match glob -result {*/index_falls.lib line 48: cell_fall of cell pad_out pin pad from c2p: index_2 does not rise at 5}

test garbled-template-order {a template with the load on variable_1 fails} -body {
    thrupad::read_liberty [garbled_lib template_order {
        {variable_1 : input_net_transition} {variable_1 : total_output_net_capacitance}
        {variable_2 : total_output_net_capacitance} {variable_2 : input_net_transition}}]
} -returnCodes error -match glob -result {*/template_order.lib line 17: cell_rise of cell pad_out pin pad from c2p: lu_table_template delay_2x3 has variable_1 total_output_net_capacitance, this reader takes input_net_transition}

test garbled-second-arc {a second combinational timing group from c2p fails} -body {
    thrupad::read_liberty [garbled_lib second_arc {{three_state_enable} {combinational} {"c2p_en"} {"c2p"}}]
} -returnCodes error -match glob -result {*/second_arc.lib line 69: cell pad_out pin pad has a second timing group from c2p, the first at line 36}

test garbled-no-threshold {a library without slew_upper_threshold_pct_fall fails naming it} -body {
    thrupad::read_liberty [garbled_lib no_threshold {{^\s*slew_upper_threshold_pct_fall.*\n} {}}]
} -returnCodes error -match glob -result {*/no_threshold.lib line 3: library pad_reference has no slew_upper_threshold_pct_fall}

test garbled-no-time-unit {a library without time_unit fails} -body {
    thrupad::read_liberty [garbled_lib no_time_unit {{^\s*time_unit.*\n} {}}]
} -returnCodes error -match glob -result {*/no_time_unit.lib line 3: library pad_reference has no time_unit}

test garbled-brace-missing {a group left open fails, named at the library because the later braces close the inner groups} -body {
    thrupad::read_liberty [garbled_lib brace_missing {{^        \}\n(        cell_fall.*\n          index_1)} {\1}}]
} -returnCodes error -match glob -result {*/brace_missing.lib line 3: library (pad_reference) has no closing \}}

test garbled-brace-extra {a brace too many fails where it has no group to close} -body {
    thrupad::read_liberty [garbled_lib brace_extra {{^(        \}\n)(        cell_fall.*\n          index_1)} {\1\1\2}}]
} -returnCodes error -match glob -result {*/brace_extra.lib line 89: \} without an open group}

test garbled-comment-open {a comment without its end fails at its start} -body {
    thrupad::read_liberty [garbled_lib comment_open {{^(  cell \(pad_out\))} "  /* pads of the reference\n\\1"}]
} -returnCodes error -match glob -result {*/comment_open.lib line 23: comment is not closed}

test garbled-string-open {a string without its closing quote fails} -body {
    thrupad::read_liberty [garbled_lib string_open {{function : "c2p";} {function : "c2p;}}]
} -returnCodes error -match glob -result {*/string_open.lib line 34: string is not closed}

test garbled-no-semicolon {an attribute without ; fails} -body {
    thrupad::read_liberty [garbled_lib no_semicolon {{"1ns";} {"1ns"}}]
} -returnCodes error -match glob -result {*/no_semicolon.lib line 5: attribute time_unit does not end in ;}

test missing-file {a file that does not exist fails} -body {
    thrupad::read_liberty [file join [scratch liberty_missing] none.lib]
} -returnCodes error -match glob -result {Liberty file */none.lib does not exist}

# median

test median-odd {the middle value of an odd count} -body {
    thrupad::median {3 1 2}
} -result 2

test median-even {the mean of the two middle values of an even count} -body {
    thrupad::median {4 1 3 2}
} -result 2.5

test median-order {unequal values give the same median in either order} -body {
    list [thrupad::median {1e-9 4e-9}] [thrupad::median {4e-9 1e-9}]
} -result {2.5e-9 2.5e-9}

test median-empty {an empty list fails} -body {
    thrupad::median {}
} -returnCodes error -result {median: no values}

test median-not-a-number {a value that is not a number fails} -body {
    thrupad::median {1 two 3}
} -returnCodes error -result {median: 'two' is not a finite number}

# the kit's typ file

test kit-typ-out16 {the kit's typ file reads within seconds and gives the arc from c2p of the 16 mA pad} -body {
    set started [clock microseconds]
    set library [thrupad::read_liberty $kit_typ]
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    puts "liberty.test: [file tail $kit_typ] read in [format %.3f $seconds] s"

    # first cell_rise value from c2p of the 16 mA pad, found in the file's text
    set text [thrupad::read_file $kit_typ]
    set at [string first "cell (sg13g2_IOPadOut16mA)" $text]
    set at [string first {related_pin : "c2p";} $text $at]
    set at [string first "cell_rise" $text $at]
    set at [string first "values" $text $at]
    regexp -start $at {"\s*([-+0-9.eE]+)} $text -> first

    set arc [dict get $library cells sg13g2_IOPadOut16mA {c2p pad}]
    set table [dict get $arc cell_rise]
    list [expr {$seconds < 3.0}] [dict keys $arc] [lindex [dict get $table index_1] 0] [dict get $table index_2] \
        [near [thrupad::liberty_lookup $table 0.02e-9 1e-12] [expr {$first * 1e-9}]]
} -result {1 {cell_rise rise_transition cell_fall fall_transition} 2e-11 {1e-12 3e-12 7e-12 9e-12 1.2e-11 1.5e-11} ok}

test kit-typ-arcs {in the kit's typ file the input pad has no arc from c2p and the three-state arcs are skipped} -body {
    set cells [dict get [thrupad::read_liberty $kit_typ] cells]
    list [dict exists $cells sg13g2_IOPadIn] [dict keys [dict get $cells sg13g2_IOPadIn]] \
        [dict keys [dict get $cells sg13g2_IOPadTriOut16mA]]
} -result {1 {{pad p2c}} {{c2p pad}}}

# nominal conditions and supplies

test kit-typ-conditions {the kit's typ file gives 1.2 V, 25 C and 3.3 V on iovdd} -body {
    set conditions [dict get [thrupad::read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib \
        sg13g2_io_typ_1p2V_3p3V_25C.lib]] conditions]
    list [dict get $conditions nom_voltage] [dict get $conditions nom_temperature] [dict get $conditions voltage_map iovdd]
} -result {1.2 25.0 3.3}

test reference-no-conditions {the reference file gives no nominal conditions and no supplies} -body {
    dict get [thrupad::read_liberty [file join $test_root tests cases liberty pad_reference.lib]] conditions
} -result {}

test garbled-voltage-map {a voltage_map without a voltage fails} -body {
    thrupad::read_liberty [garbled_lib voltage_map {{  voltage_unit : "1V";} {  voltage_unit : "1V"; voltage_map (iovdd, high);}}]
} -returnCodes error -match glob -result {*/voltage_map.lib line 7: voltage_map (iovdd,high) is not a supply name and a voltage}

cleanupTests

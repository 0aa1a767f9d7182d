# Per-cell worst figures of the surrogate rows in a signoff run (scripts/surrogate_rows.tcl)
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root scripts surrogate_rows.tcl]

# A made spec folder: each point is {bench folder log-text}
proc made_run {name points} {
    set folder [scratch $name]
    file delete -force $folder
    foreach point $points {
        lassign $point bench point_folder text
        file mkdir [file join $folder $bench $point_folder]
        write_text [file join $folder $bench $point_folder command.log] $text
    }
    return $folder
}

# Logs of the three benches, the I-V figure of one cell given at two points
proc two_points {first second} {
    set iv_a "surrogate_iv: sg13g2_IOPadIn at typ, 3.0 V, -30 C\niv_worst_pct_sg13g2_iopadin = $first\niv_worst_pct = $first"
    set iv_b "iv_worst_pct_sg13g2_iopadin = $second\niv_worst_pct = $second"
    set dc "ccomp_worst_pct_sg13g2_iopadin = 0.5\nccomp_worst_pct = 0.5"
    set tr "vt_worst_pct_sg13g2_iopadtriout4ma = 1.0\nvt_worst_pct = 1.0"
    return [list [list surrogate_iv typ_iovdd_3.0_temp_-30 $iv_a] [list surrogate_iv typ_iovdd_3.6_temp_25 $iv_b] \
        [list surrogate_dc typ_iovdd_3.0_temp_-30 $dc] [list surrogate_tr typ_iovdd_3.3_temp_25 $tr]]
}

test rows-worst-both-orders {the worst of two unequal figures and its point are kept in both orders} -body {
    set first [surrogate_rows::summarize [made_run rows_a [two_points 2.5 3.1]]]
    set second [surrogate_rows::summarize [made_run rows_b [two_points 3.1 2.5]]]
    list [dict get $first surrogate_iv sg13g2_iopadin] [dict get $second surrogate_iv sg13g2_iopadin] \
        [dict get $first surrogate_vt sg13g2_iopadtriout4ma]
} -result {{3.1 {typ 3.6 25} 2} {3.1 {typ 3.0 -30} 2} {1.0 {typ 3.3 25} 1}}

test rows-lines {the lines give row, cell, worst with its unit, point and count} -body {
    set lines [surrogate_rows::format_lines [surrogate_rows::summarize [made_run rows_c [two_points 2.5 3.1]]]]
    list [llength $lines] [regexp {^surrogate_iv\s+sg13g2_iopadin\s+3.1000 %\s+typ, 3.6 V, 25 C\s+2$} [lindex $lines 1]]
} -result {4 1}

test rows-missing-log {a point folder without its log fails} -body {
    set folder [made_run rows_d [two_points 2.5 3.1]]
    file delete [file join $folder surrogate_iv typ_iovdd_3.6_temp_25 command.log]
    list [catch {surrogate_rows::summarize $folder} message] [string match "*command.log is missing" $message]
} -result {1 1}

test rows-no-bench {a run without the transient bench's points fails} -body {
    set folder [made_run rows_e [lrange [two_points 2.5 3.1] 0 2]]
    list [catch {surrogate_rows::summarize $folder} message] [string match "no point folder of bench surrogate_tr *" $message]
} -result {1 1}

test rows-garbled {a figure without a number, an unknown figure, a log without figures, a cell without the closing worst, a garbled folder name and an I-V figure in the DC bench fail, and the same run without them reads} -body {
    set cases {
        {surrogate_iv typ_iovdd_3.0_temp_0 "iv_worst_pct_sg13g2_iopadin = nan%\niv_worst_pct = 1"}
        {surrogate_iv typ_iovdd_3.0_temp_0 "slope_sg13g2_iopadin = 1.0\niv_worst_pct = 1"}
        {surrogate_iv typ_iovdd_3.0_temp_0 "surrogate_iv: sg13g2_IOPadIn at typ, 3 V, 0 C"}
        {surrogate_iv typ_iovdd_3.0_temp_0 "iv_worst_pct_sg13g2_iopadin = 1.0"}
        {surrogate_iv typ_3.0_0 "iv_worst_pct_sg13g2_iopadin = 1.0\niv_worst_pct = 1.0"}
        {surrogate_dc typ_iovdd_3.0_temp_0 "iv_worst_pct_sg13g2_iopadin = 1.0\niv_worst_pct = 1.0"}
    }
    set result {}
    set index 0
    foreach case $cases {
        set good [lrange [two_points 1.0 1.0] 0 end]
        set folder [made_run rows_garbled_[incr index] [linsert $good 0 $case]]
        lappend result [catch {surrogate_rows::summarize $folder}]
    }
    set good [made_run rows_garbled_good [two_points 1.0 1.0]]
    lappend result [catch {surrogate_rows::summarize $good}]
    set result
} -result {1 1 1 1 1 1 0}

cleanupTests

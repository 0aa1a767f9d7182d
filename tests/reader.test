# IBIS reader checks
source [file join [file dirname [info script]] common.tcl]

set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA}

# Data rows of one table in a written file
proc table_rows {path keyword} {
    set lines [split [thrupad::read_file $path] \n]
    set first [expr {[lsearch -exact $lines "\[$keyword\]"] + 3}]
    set last $first
    while {[regexp {^[-0-9]} [lindex $lines $last]]} {
        incr last
    }
    return [list $first [expr {$last - 1}] [lrange $lines $first [expr {$last - 1}]]]
}

# Copy of a written file with the data rows of one table replaced
proc with_rows {name keyword rows {tables {}}} {
    set path [written_file $name $tables]
    lassign [table_rows $path $keyword] first last
    set lines [lreplace [split [thrupad::read_file $path] \n] $first $last {*}$rows]
    write_text $path [join $lines \n]
}

# count rows from -3.3 V to 6.6 V
proc even_rows {count} {
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set voltage [expr {$count > 1 ? -3.3 + 9.9 * $i / ($count - 1) : 0.0}]
        lappend rows [format "%-14s%-14s%-14s%s" [format %.6g $voltage] [format %.6g [expr {$i * 1e-4}]] NA NA]
    }
    return $rows
}

# Copy of a written file with every match of a pattern replaced, over lines
proc edited {name pattern replacement} {
    set path [written_file $name]
    set text [thrupad::read_file $path]
    if {![regsub -all $pattern $text $replacement text]} {
        error "edited $name: pattern did not match"
    }
    write_text $path $text
}

# Model of the 16 mA pad without some of its keys, written with some table sets
proc subset_file {name tables drop} {
    set model [out16_model]
    foreach key $drop {
        dict unset model $key
    }
    thrupad::write_ibs_file [list $model] [file join [scratch reader_$name] $name.ibs] ihp-sg13g2 $tables
}

# Every non-empty combination of the table sets
proc table_set_options {} {
    set sets $thrupad::table_sets
    set options {}
    for {set mask 1} {$mask < (1 << [llength $sets])} {incr mask} {
        set option {}
        for {set i 0} {$i < [llength $sets]} {incr i} {
            if {$mask & (1 << $i)} {
                lappend option [lindex $sets $i]
            }
        }
        lappend options $option
    }
    return $options
}

# Copy of a written file with the data rows of its first [Rising Waveform] replaced
proc with_waveform_rows {name rows} {
    set path [written_file $name]
    set lines [split [thrupad::read_file $path] \n]
    set first [expr {[lsearch -exact $lines {[Rising Waveform]}] + 4}]
    set last $first
    while {[regexp {^[0-9]} [lindex $lines $last]]} {
        incr last
    }
    write_text $path [join [lreplace $lines $first [expr {$last - 1}] {*}$rows] \n]
}

# count waveform rows 1 ps apart from t = 0, rising to the 0.776 V of the I-V tables into 50 ohm to 0 V
proc time_rows {count} {
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set voltage [expr {$count > 1 ? 0.776 * $i / ($count - 1) : 0.0}]
        lappend rows [format "%-16s%-14s%-14s%s" [thrupad::ibis_number [expr {$i * 1e-12}]] \
            [thrupad::ibis_number $voltage] NA NA]
    }
    return $rows
}

proc model_keys {model} {
    lmap key {pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling} {
        expr {[dict exists $model $key typ] ? $key : [continue]}
    }
}

# table order

test order-falling-accepted-ibis-sets-no-order {a table with falling voltages reads as the same table,\
        because IBIS does not require rising voltages} -body {
    set rising [written_file rising]
    lassign [table_rows $rising Pulldown] - - rows
    set falling [with_rows falling Pulldown [lreverse $rows]]
    expr {[dict get [thrupad::read_ibs $falling] models sg13g2_IOPadOut16mA pulldown]
        eq [dict get [thrupad::read_ibs $rising] models sg13g2_IOPadOut16mA pulldown]}
} -result 1

test order-mixed-rising {a rising table with one row out of order fails at that row} -body {
    thrupad::read_ibs [garbled mixed_rising {^-2.28(\s)} {-3\1}]
} -returnCodes error -match glob -result {*/mixed_rising.ibs:41: voltage -3 breaks the rising order of \[Pulldown\]}

test order-mixed-falling {a falling table that turns to rise fails at that row} -body {
    set path [written_file mixed_falling_source]
    lassign [table_rows $path Pulldown] - - rows
    thrupad::read_ibs [with_rows mixed_falling Pulldown [list {*}[lreverse [lrange $rows 1 end]] [lindex $rows 0] \
        "7             1             NA            NA"]]
} -returnCodes error -match glob -result {*/mixed_falling.ibs:*: voltage 7 breaks the falling order of \[Pulldown\]}

test order-repeated-voltage {a voltage repeated with another current fails} -body {
    thrupad::read_ibs [garbled repeated {^-2.84(\s)} {-3.6\1}]
} -returnCodes error -match glob -result {*/repeated.ibs:40: \[Pulldown\] repeats the voltage -3.6 of the row above}

# row count

# a file without waveforms, whose end points would not fit the hand-made rows
test rows-100-accepted {a table of 100 rows reads} -body {
    llength [dict get [thrupad::read_ibs [with_rows rows100 Pulldown [even_rows 100] {iv ccomp}]] \
        models sg13g2_IOPadOut16mA pulldown typ]
} -result 100

test rows-101 {a table of 101 rows fails at its 101st row} -body {
    thrupad::read_ibs [with_rows rows101 Pulldown [even_rows 101]]
} -returnCodes error -match glob -result {*/rows101.ibs:139: \[Pulldown\] has more than the 100 rows that IBIS allows}

test rows-2-accepted {a table of 2 rows reads} -body {
    dict get [thrupad::read_ibs [with_rows rows2 Pulldown [even_rows 2] {iv ccomp}]] models sg13g2_IOPadOut16mA pulldown typ
} -result {{-3.3 0} {6.6 0.0001}}

test rows-1 {a table of one row fails with the line of its keyword} -body {
    thrupad::read_ibs [with_rows rows1 Pulldown [even_rows 1]]
} -returnCodes error -match glob -result {*/rows1.ibs:36: \[Pulldown\] of sg13g2_IOPadOut16mA has fewer than the 2 rows that IBIS requires}

test rows-typ-na {a table whose typ column is NA in every row fails} -body {
    set path [written_file typ_na_source]
    lassign [table_rows $path Pullup] - - rows
    thrupad::read_ibs [with_rows typ_na Pullup [lmap row $rows {regsub {^(\S+\s+)\S+} $row {\1NA}}]]
} -returnCodes error -match glob -result {*/typ_na.ibs:99: \[Pullup\] of sg13g2_IOPadOut16mA is NA in every row of column typ}

# keywords once per model

test twice-table {the same table twice in a model fails} -body {
    thrupad::read_ibs [garbled table_twice {^\[Pullup\]$} {[Pulldown]}]
} -returnCodes error -match glob -result {*/table_twice.ibs:99: \[Pulldown\] appears twice in \[Model\] sg13g2_IOPadOut16mA, first at line 36}

test twice-parameter {a parameter twice in a model fails} -body {
    thrupad::read_ibs [garbled parameter_twice {^(Polarity .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*/parameter_twice.ibs:32: Polarity appears twice in \[Model\] sg13g2_IOPadOut16mA, first at line 31}

test twice-range {a range keyword twice in a model fails} -body {
    thrupad::read_ibs [garbled range_twice {^(\[Voltage Range\] .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*/range_twice.ibs:36: \[Voltage Range\] appears twice in \[Model\] sg13g2_IOPadOut16mA, first at line 35}

test twice-model {a model name used twice fails} -body {
    thrupad::read_ibs [edited model_twice {(\[Model\][^\n]*\n(?:[^\[]|\[[^EM])*)\[End\]} {\1\1[End]}]
} -returnCodes error -match glob -result {*/model_twice.ibs:212: \[Model\] sg13g2_IOPadOut16mA is named twice, first at line 29}

# driving tables

test driver-no-pulldown {an Output model without [Pulldown] fails} -body {
    thrupad::read_ibs [edited no_pulldown {\[Pulldown\]\n(?:[^\[][^\n]*\n)*} {}]
} -returnCodes error -match glob -result {*/no_pulldown.ibs:29: \[Model\] sg13g2_IOPadOut16mA of Model_type Output has no \[Pulldown\]}

test driver-no-pullup {an Output model without [Pullup] fails} -body {
    thrupad::read_ibs [edited no_pullup {\[Pullup\]\n(?:[^\[][^\n]*\n)*} {}]
} -returnCodes error -match glob -result {*/no_pullup.ibs:29: \[Model\] sg13g2_IOPadOut16mA of Model_type Output has no \[Pullup\]}

test driver-input-accepted {an Input model without driving and transient tables reads, since an input has no driver} -body {
    set path [edited input {\[(?:Pull(?:down|up)|Ramp|Rising Waveform|Falling Waveform)\]\n(?:[^\[][^\n]*\n)*} {}]
    set text [string map [list {Model_type      Output} "Model_type      Input\nVinl            = 0.58V\nVinh            = 0.59V"] \
        [thrupad::read_file $path]]
    model_keys [dict get [thrupad::read_ibs [write_text $path $text]] models sg13g2_IOPadOut16mA]
} -result {c_comp vinl vinh}

# pins and models

test pin-missing-model {a pin that names a missing model fails} -body {
    thrupad::read_ibs [garbled pin_model {^(1\s+out16ma_pad\s+)sg13g2_IOPadOut16mA$} {\1sg13g2_IOPadOut99mA}]
} -returnCodes error -match glob -result {*/pin_model.ibs:25: pin 1 names model sg13g2_IOPadOut99mA, which no \[Model\] defines}

test pin-model-unnamed {a model that no pin names fails} -body {
    thrupad::read_ibs [garbled model_unnamed {^(1\s+out16ma_pad\s+)sg13g2_IOPadOut16mA$} {\1POWER}]
} -returnCodes error -match glob -result {*/model_unnamed.ibs:29: \[Model\] sg13g2_IOPadOut16mA is named by no \[Pin\]}

test pin-reserved-accepted {pins of the reserved models POWER, GND and NC need no [Model]} -body {
    set path [garbled reserved {^(3\s+iovss\s+GND)$} "\\1\n4               spare                 NC\n5               vss                   Gnd"]
    lmap pin [dict get [thrupad::read_ibs $path] file components sg13g2_io pins] {lindex $pin 2}
} -result {sg13g2_IOPadOut16mA POWER GND NC Gnd}

test pin-no-section {a component without [Pin] fails} -body {
    thrupad::read_ibs [edited no_pin {\[Pin\][^\n]*\n(?:[^\[|][^\n]*\n)*} {}]
} -returnCodes error -match glob -result {*/no_pin.ibs:17: \[Component\] sg13g2_io has no \[Pin\] rows}

test pin-no-model {a file without any model fails} -body {
    set path [edited no_model {\[Model\](?:[^\[]|\[[^E])*} {}]
    set text [regsub -line {^1\s+out16ma_pad\s+\S+\n} [thrupad::read_file $path] {}]
    thrupad::read_ibs [write_text $path $text]
} -returnCodes error -match glob -result {*/no_model.ibs: the file holds no \[Model\]}

# components

test component-second-accepted-ibis-allows-several {a second [Component] reads with its own pins,\
        because an IBIS file may hold several components} -body {
    set block "\[Component\]     sg13g2_io_copy\n\[Manufacturer\]  IHP Open PDK (kit ihp-sg13g2)\n\[Package\]\nR_pkg 0 NA NA\nL_pkg 0 NA NA\nC_pkg 0 NA NA\n\[Pin\]           signal_name           model_name\n1               pad                   sg13g2_IOPadOut16mA\n"
    set path [edited second_component {(\|\n\[Model\])} "$block\\1"]
    set file [dict get [thrupad::read_ibs $path] file]
    dict for {name component} [dict get $file components] {
        lappend result $name [llength [dict get $component pins]]
    }
    lappend result [dict get $file kit]
} -result {sg13g2_io 3 sg13g2_io_copy 1 ihp-sg13g2}

test component-other-kit {a second [Component] of another kit fails} -body {
    set block "\[Component\]     sg13g2_io_copy\n\[Manufacturer\]  IHP Open PDK (kit nokit)\n\[Pin\]           signal_name           model_name\n1               pad                   sg13g2_IOPadOut16mA\n"
    thrupad::read_ibs [edited other_kit {(\|\n\[Model\])} "$block\\1"]
} -returnCodes error -match glob -result {*/other_kit.ibs:29: \[Manufacturer\] of sg13g2_io_copy names kit nokit, another component kit ihp-sg13g2}

test component-same-name {a [Component] name used twice fails} -body {
    thrupad::read_ibs [edited component_twice {(\|\n\[Model\])} "\[Component\]     sg13g2_io\n\\1"]
} -returnCodes error -match glob -result {*/component_twice.ibs:28: \[Component\] sg13g2_io is named twice, first at line 17}

test component-missing {a file without [Component] fails} -body {
    thrupad::read_ibs [edited no_component {\[Component\].*?(?=\|\n\[Model\])} {}]
} -returnCodes error -match glob -result {*/no_component.ibs: the file has no \[Component\]}

test component-late {[Manufacturer] ahead of any [Component] fails} -body {
    thrupad::read_ibs [garbled component_late {^\[Component\].*\n} {}]
} -returnCodes error -match glob -result {*/component_late.ibs:17: \[Manufacturer\] comes before any \[Component\]}

test component-no-name {a [Component] without a name fails} -body {
    thrupad::read_ibs [garbled component_name {^\[Component\].*$} {[Component]}]
} -returnCodes error -match glob -result {*/component_name.ibs:17: \[Component\] has no name}

test component-no-kit {a [Manufacturer] that names no kit fails} -body {
    thrupad::read_ibs [garbled no_kit {^(\[Manufacturer\]\s+).*$} {\1IHP Open PDK}]
} -returnCodes error -match glob -result {*/no_kit.ibs:18: \[Manufacturer\] of sg13g2_io does not name the kit}

# file header

test header-no-version {a file without [IBIS Ver] fails at its first keyword} -body {
    thrupad::read_ibs [garbled no_version {^\[IBIS Ver\].*\n} {}]
} -returnCodes error -match glob \
    -result {*/no_version.ibs:8: \[file name\] comes before \[IBIS Ver\], which must be the first keyword}

test header-version-late {[IBIS Ver] after another keyword fails} -body {
    thrupad::read_ibs [garbled late_version {^(\[IBIS Ver\].*)\n(\[File Name\].*)$} "\\2\n\\1"]
} -returnCodes error -match glob \
    -result {*/late_version.ibs:8: \[file name\] comes before \[IBIS Ver\], which must be the first keyword}

test header-twice {a header keyword given twice fails at the second} -body {
    thrupad::read_ibs [garbled date_twice {^(\[Date\].*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*/date_twice.ibs:12: \[date\] appears twice, first at line 11}

test header-text-after-end {text on the [End] line fails} -body {
    thrupad::read_ibs [garbled end_text {^\[End\]$} {[End] of file}]
} -returnCodes error -match glob -result {*/end_text.ibs:212: unexpected text after \[End\]}

test model-no-type {a model without Model_type fails} -body {
    thrupad::read_ibs [garbled no_type {^Model_type.*\n} {}]
} -returnCodes error -match glob -result {*/no_type.ibs:29: \[Model\] sg13g2_IOPadOut16mA has no Model_type}

# C_comp

test ccomp-typ-na {a C_comp that is NA in typ fails} -body {
    thrupad::read_ibs [garbled ccomp_na {^C_comp(\s+)\S+} {C_comp\1NA}]
} -returnCodes error -match glob -result {*/ccomp_na.ibs:32: C_comp is NA in column typ}

test ccomp-zero {a C_comp of zero fails} -body {
    thrupad::read_ibs [garbled ccomp_zero {^C_comp(\s+)\S+} {C_comp\10}]
} -returnCodes error -match glob -result {*/ccomp_zero.ibs:32: C_comp 0 in column typ is not positive}

test ccomp-negative-max {a negative C_comp in column max fails} -body {
    thrupad::read_ibs [garbled ccomp_negative {^(C_comp\s+\S+\s+NA\s+)NA$} {\1-1f}]
} -returnCodes error -match glob -result {*/ccomp_negative.ibs:32: C_comp -1f in column max is not positive}

test ccomp-small-accepted {a C_comp of 1 fF reads} -body {
    dict get [thrupad::read_ibs [garbled ccomp_small {^C_comp(\s+)\S+} {C_comp\11f}]] models sg13g2_IOPadOut16mA c_comp
} -result {typ 1e-15}

test ccomp-corners-alone {a complete file without C_comp, whose corners line stays, fails at that line} -body {
    thrupad::read_ibs [garbled ccomp_alone {^C_comp.*\n} {}]
} -returnCodes error -match glob -result {*/ccomp_alone.ibs:32: a corners line that follows no C_comp, Vinl or Vinh row}

test ccomp-missing {a complete file without C_comp and its corners line fails} -body {
    thrupad::read_ibs [garbled ccomp_missing {^C_comp.*\n\| corners:.*\n} {}]
} -returnCodes error -match glob -result {*/ccomp_missing.ibs:29: \[Model\] sg13g2_IOPadOut16mA of Model_type Output has no C_comp}

# voltage range

test vrange-missing {a model without [Voltage Range] fails} -body {
    thrupad::read_ibs [garbled vrange_missing {^\[Voltage Range\].*\n} {}]
} -returnCodes error -match glob -result {*/vrange_missing.ibs:29: \[Model\] sg13g2_IOPadOut16mA has no \[Voltage Range\]}

test vrange-typ-na {a [Voltage Range] that is NA in typ fails} -body {
    thrupad::read_ibs [garbled vrange_na {^(\[Voltage Range\]\s+)3.3} {\1NA}]
} -returnCodes error -match glob -result {*/vrange_na.ibs:35: \[Voltage Range\] is NA in column typ}

test vrange-zero {a [Voltage Range] of zero in typ fails} -body {
    thrupad::read_ibs [garbled vrange_zero {^(\[Voltage Range\]\s+)3.3} {\10}]
} -returnCodes error -match glob -result {*/vrange_zero.ibs:35: \[Voltage Range\] 0 in column typ is not positive}

test vrange-small-accepted {a [Voltage Range] of 1 mV reads} -body {
    dict get [thrupad::read_ibs [garbled vrange_small {^(\[Voltage Range\]\s+)3.3} {\11m} {iv ccomp}]] \
        models sg13g2_IOPadOut16mA corners typ vio
} -result 0.001

# numbers, model types and versions

test number-largest-accepted {the largest double parses} -body {
    thrupad::ibis_value 1.7976931348623157e308 A here:3
} -result 1.7976931348623157e+308

test number-not-finite {a number beyond the double range fails} -body {
    thrupad::ibis_value 1e309 A here:3
} -returnCodes error -result {here:3: '1e309' is not a finite number}

test number-not-finite-file {a number beyond the double range in a table fails with its line} -body {
    thrupad::read_ibs [garbled infinite {^-3.6(\s+)-56.4591m} {-3.6\11e400}]
} -returnCodes error -match glob -result {*/infinite.ibs:39: '1e400' is not a finite number}

test model-type-unknown {a Model_type that is no IBIS type fails} -body {
    thrupad::read_ibs [garbled type_unknown {^Model_type(\s+)Output$} {Model_type\1Driver}]
} -returnCodes error -match glob -result {*/type_unknown.ibs:30: Model_type Driver is not one that this reader knows (Input, Output, 3-state, I/O)}

test model-type-unread {an IBIS Model_type that the pads do not use fails} -body {
    thrupad::read_ibs [garbled type_unread {^Model_type(\s+)Output$} {Model_type\1Open_drain}]
} -returnCodes error -match glob -result {*/type_unread.ibs:30: Model_type Open_drain is not one that this reader knows (*)}

test version-unknown {an [IBIS Ver] that the reader does not know fails} -body {
    thrupad::read_ibs [garbled version {^(\[IBIS Ver\]\s+)5.0$} {\17.2}]
} -returnCodes error -match glob -result {*/version.ibs:8: \[IBIS Ver\] '7.2' is not a version that this reader knows (5.0)}

# [Ramp] and waveform tables

test vt-read {the hand-made [Ramp] and waveform tables read back with their fixtures} -body {
    set model [dict get [thrupad::read_ibs [written_file vt_read]] models sg13g2_IOPadOut16mA]
    list [dict get $model ramp] [dict get $model r_load] \
        [lmap table [dict get $model rising typ] {list [dict get $table r_fixture] [dict get $table v_fixture] \
            [llength [dict get $table points]]}] \
        [lindex [dict get [lindex [dict get $model falling typ] 1] points] 4]
} -result {{typ {rising {0.99 3.6e-10} falling {0.978 3.4e-10}}} 50.0 {{50.0 0.0 8} {50.0 3.3 8}} {8e-10 2.7}}

test vt-equals-spacing-accepted {subparameters read with or without spaces around =} -body {
    set path [edited equals {R_load = 50\n\[Rising Waveform\]\nR_fixture = 50\nV_fixture = 0\n} \
        "R_load=47\n\[Rising Waveform\]\nR_fixture =51\nV_fixture= 0.01\n"]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadOut16mA]
    list [dict get $model r_load] [dict get [lindex [dict get $model rising typ] 0] r_fixture] \
        [dict get [lindex [dict get $model rising typ] 0] v_fixture]
} -result {47.0 51.0 0.01}

test vt-row-columns {a waveform row with 3 columns fails with its line} -body {
    thrupad::read_ibs [garbled wave_columns {^200p(\s+1m\s+NA)\s+NA$} {200p\1}]
} -returnCodes error -match glob -result {*/wave_columns.ibs:168: \[Rising Waveform\] row has 3 columns, expected 4}

test vt-time-not-rising {a time that does not rise fails with its line} -body {
    thrupad::read_ibs [garbled wave_order {^400p(\s+50m\s)} {200p\1}]
} -returnCodes error -match glob -result {*/wave_order.ibs:169: time 200p of \[Rising Waveform\] is not later than the row above}

test vt-first-time {a waveform that does not start at 0 fails at its first row} -body {
    thrupad::read_ibs [garbled wave_start {^0(\s+0\s+NA)} {10p\1}]
} -returnCodes error -match glob -result {*/wave_start.ibs:167: \[Rising Waveform\] starts at time 10p, not at 0}

test vt-rows-1000-accepted {a waveform table of 1000 rows reads} -body {
    llength [dict get [lindex [dict get [thrupad::read_ibs [with_waveform_rows wave1000 [time_rows 1000]]] \
        models sg13g2_IOPadOut16mA rising typ] 0] points]
} -result 1000

test vt-rows-1001 {a waveform table of 1001 rows fails at its 1001st row} -body {
    thrupad::read_ibs [with_waveform_rows wave1001 [time_rows 1001]]
} -returnCodes error -match glob -result {*/wave1001.ibs:1167: \[Rising Waveform\] has more than the 1000 rows that IBIS allows}

test vt-rows-1 {a waveform table of one row fails with the line of its keyword} -body {
    thrupad::read_ibs [with_waveform_rows wave1 [time_rows 1]]
} -returnCodes error -match glob -result {*/wave1.ibs:163: \[Rising Waveform\] of sg13g2_IOPadOut16mA has fewer than the 2 rows that IBIS requires}

test vt-partial-na {a waveform column that is NA in only some rows fails} -body {
    thrupad::read_ibs [garbled wave_na {^200p(\s+)1m} {200p\1NA}]
} -returnCodes error -match glob -result {*/wave_na.ibs:163: \[Rising Waveform\] of sg13g2_IOPadOut16mA has NA in only some rows of column typ}

test vt-unknown-subparameter {a fixture subparameter that the reader does not read fails} -body {
    thrupad::read_ibs [garbled c_fixture {^(V_fixture = 0\n)(\| time.*\n0 +0 )} "\\1C_fixture = 1p\n\\2"]
} -returnCodes error -match glob -result {*/c_fixture.ibs:166: subparameter C_fixture of \[Rising Waveform\] is not read by this reader}

test vt-missing-v-fixture {a waveform table without V_fixture fails with the line of its keyword} -body {
    thrupad::read_ibs [garbled no_v_fixture {^V_fixture = 3.3\n(\| time.*\n0 +2.52 )} {\1}]
} -returnCodes error -match glob -result {*/no_v_fixture.ibs:175: \[Rising Waveform\] of sg13g2_IOPadOut16mA has no V_fixture}

test vt-v-fixture-na-column {V_fixture_min over an NA column fails} -body {
    thrupad::read_ibs [garbled v_fixture_min {^(V_fixture = 3.3\n)(\| time.*\n0 +2.52 )} "\\1V_fixture_min = 3\n\\2"]
} -returnCodes error -match glob -result {*/v_fixture_min.ibs:175: \[Rising Waveform\] of sg13g2_IOPadOut16mA gives V_fixture_min, but its column min is NA}

test vt-subparameter-late {a subparameter after the rows fails} -body {
    thrupad::read_ibs [garbled late_fixture {^(200p\s+1m\s+NA\s+NA)$} "\\1\nR_fixture = 50"]
} -returnCodes error -match glob -result {*/late_fixture.ibs:169: R_fixture comes after the rows of \[Rising Waveform\]}

test vt-missing-column {a waveform table without a column that [Voltage Range] gives fails} -body {
    thrupad::read_ibs [garbled vt_corner {^(\[Voltage Range\]\s+3.3\s+)NA} {\13}]
} -returnCodes error -match glob -result {*/vt_corner.ibs:163: \[Rising Waveform\] of sg13g2_IOPadOut16mA has no column min, which \[Voltage Range\] gives}

test ramp-typ-na {a [Ramp] row that is NA in typ fails} -body {
    thrupad::read_ibs [garbled ramp_na {^(dV/dt_r\s+)\S+} {\1NA}]
} -returnCodes error -match glob -result {*/ramp_na.ibs:160: dV/dt_r is NA in column typ}

test ramp-no-slash {a dV/dt without '/' fails} -body {
    thrupad::read_ibs [garbled ramp_slash {^(dV/dt_r\s+)990m/360p} {\1990m}]
} -returnCodes error -match glob -result {*/ramp_slash.ibs:160: dV/dt_r '990m' in column typ is not of the form DV/DT}

test ramp-unit {a dV/dt in amperes fails} -body {
    thrupad::read_ibs [garbled ramp_unit {^(dV/dt_r\s+)990m/} {\1990mA/}]
} -returnCodes error -match glob -result {*/ramp_unit.ibs:160: unit 'A' of '990mA' does not belong in a column of V}

test ramp-zero-dt {a dV/dt over zero time fails} -body {
    thrupad::read_ibs [garbled ramp_dt {^(dV/dt_f\s+)978m/340p} {\1978m/0}]
} -returnCodes error -match glob -result {*/ramp_dt.ibs:161: dV/dt_f '978m/0' in column typ is not a positive DV over a positive DT}

test ramp-twice {[Ramp] twice in a model fails} -body {
    thrupad::read_ibs [garbled ramp_twice {^(R_load = 50)$} "\\1\n\[Ramp\]"]
} -returnCodes error -match glob -result {*/ramp_twice.ibs:163: \[Ramp\] appears twice in \[Model\] sg13g2_IOPadOut16mA, first at line 158}

test ramp-no-r-load-accepted {a [Ramp] without R_load reads with the 50 ohm that IBIS takes} -body {
    dict get [thrupad::read_ibs [garbled no_r_load {^R_load = 50\n} {}]] models sg13g2_IOPadOut16mA r_load
} -result 50.0

test ramp-missing {an Output model of a complete file without [Ramp] fails} -body {
    thrupad::read_ibs [edited no_ramp {\[Ramp\]\n(?:[^\[][^\n]*\n)*} {}]
} -returnCodes error -match glob -result {*/no_ramp.ibs:29: \[Model\] sg13g2_IOPadOut16mA of Model_type Output has no \[Ramp\]}

test ramp-input {an Input model with [Ramp] fails at the [Ramp] line} -body {
    thrupad::read_ibs [garbled ramp_input {^Model_type(\s+)Output$} "Model_type\\1Input\nVinl = 0.58V\nVinh = 0.59V"]
} -returnCodes error -match glob -result {*/ramp_input.ibs:160: \[Ramp\] in \[Model\] sg13g2_IOPadOut16mA of Model_type Input, which has no driver}

test vt-lacked {a model with waveforms in a file whose header says it lacks them fails} -body {
    thrupad::read_ibs [thrupad::write_ibs_file [list [vt_model]] [file join [scratch reader_vt_lacked] lacked.ibs] \
        ihp-sg13g2 {iv ccomp}]
} -returnCodes error -match glob -result {*/lacked.ibs:30: \[Model\] sg13g2_IOPadOut16mA holds \[Ramp\], which the header says the file lacks}

# files written with some of the table sets

test subset-keys-cover-sets {every table set names the model keys that it writes} -body {
    expr {[lsort [dict keys $thrupad::set_keys]] eq [lsort $thrupad::table_sets]}
} -result 1

test subset-note {the header line names what a subset lacks, and all sets need none} -body {
    list [thrupad::subset_note {iv ccomp thresholds vt}] [thrupad::subset_note {vt thresholds ccomp iv}] \
        [thrupad::subset_note iv] [thrupad::subset_note ccomp]
} -result {{} {} {not complete IBIS: written with -tables iv, without C_comp, Vinl, Vinh, [Ramp], [Rising Waveform], [Falling Waveform]} {not complete IBIS: written with -tables ccomp, without [Pulldown], [Pullup], [GND Clamp], [POWER Clamp], Vinl, Vinh, [Ramp], [Rising Waveform], [Falling Waveform]}}

test subset-note-unknown {an unknown table set fails} -body {
    thrupad::subset_note {iv waveforms}
} -returnCodes error -result {unknown table set 'waveforms': known sets are iv, ccomp, thresholds, vt}

test subset-note-empty {no table set fails} -body {
    thrupad::subset_note {}
} -returnCodes error -result {no table set named: known sets are iv, ccomp, thresholds, vt}

test subset-iv-accepted {a file written with -tables iv reads without C_comp and writes back the same text} -body {
    set path [subset_file iv iv c_comp]
    set read [thrupad::read_ibs $path]
    set models [lmap cell [dict keys [dict get $read models]] {dict get $read models $cell}]
    list [dict get $read file tables] [model_keys [lindex $models 0]] \
        [expr {[thrupad::ibis_text $models [dict get $read file]] eq [thrupad::read_file $path]}]
} -result {iv {pulldown pullup} 1}

test subset-ccomp-accepted {a file written with -tables ccomp reads without I-V tables} -body {
    set read [thrupad::read_ibs [subset_file ccomp ccomp {pulldown pullup}]]
    list [dict get $read file tables] [model_keys [dict get $read models sg13g2_IOPadOut16mA]]
} -result {ccomp c_comp}

test subset-line-missing {a file without C_comp whose header line is gone fails} -body {
    set path [subset_file line_missing iv c_comp]
    write_text $path [regsub -line {^\| not complete IBIS.*\n} [thrupad::read_file $path] {}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/line_missing.ibs:29: \[Model\] sg13g2_IOPadOut16mA of Model_type Output has no C_comp}

test subset-holds-lacked {a model that holds what the header line says the file lacks fails} -body {
    thrupad::read_ibs [subset_file holds iv {}]
} -returnCodes error -match glob -result {*/holds.ibs:30: \[Model\] sg13g2_IOPadOut16mA holds C_comp, which the header says the file lacks}

test subset-line-garbled {a header line that does not fit its table sets fails} -body {
    set path [subset_file garbled_line iv c_comp]
    write_text $path [string map {{without C_comp} {without C_pkg}} [thrupad::read_file $path]]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/garbled_line.ibs:7: header line does not fit the table sets it names, expected '| not complete IBIS: written with -tables iv, without C_comp, Vinl, Vinh, \[Ramp\], \[Rising Waveform\], \[Falling Waveform\]'}

test subset-line-unknown-set {a header line that names an unknown table set fails} -body {
    set path [subset_file unknown_set iv c_comp]
    write_text $path [string map {{-tables iv,} {-tables xy,}} [thrupad::read_file $path]]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/unknown_set.ibs:7: unknown table set 'xy': known sets are iv, ccomp, thresholds, vt}

# file rules: line length, characters, file name, required keywords

# Copy of a written file whose first [Pulldown] row, or a comment line after it, is length characters long
proc long_line {name kind length} {
    set path [written_file $name]
    set lines [split [thrupad::read_file $path] \n]
    set index [lsearch -regexp $lines {^-3.6\s}]
    if {$kind eq "row"} {
        set line [lindex $lines $index]
        set zeros [string repeat 0 [expr {$length - [string length $line]}]]
        lset lines $index [regsub {^-3.6} $line "-3.6$zeros"]
    } else {
        set lines [linsert $lines $index "| [string repeat x [expr {$length - 2}]]"]
    }
    write_text $path [join $lines \n]
}

test line-row-120-accepted {a data row of 120 characters reads} -body {
    lindex [dict get [thrupad::read_ibs [long_line row120 row 120]] models sg13g2_IOPadOut16mA pulldown typ] 0
} -result {-3.6 -0.0564591}

test line-row-121 {a data row of 121 characters fails, since IBIS lines are at most 120 characters} -body {
    thrupad::read_ibs [long_line row121 row 121]
} -returnCodes error -match glob -result {*/row121.ibs:39: line of 121 characters, IBIS allows at most 120}

test line-row-130 {a data row of 130 characters fails} -body {
    thrupad::read_ibs [long_line row130 row 130]
} -returnCodes error -match glob -result {*/row130.ibs:39: line of 130 characters, IBIS allows at most 120}

test line-comment-120-accepted {a comment line of 120 characters reads} -body {
    dict size [dict get [thrupad::read_ibs [long_line comment120 comment 120]] models]
} -result 1

test line-comment-130 {a comment line of 130 characters fails, since the limit holds for comments too} -body {
    thrupad::read_ibs [long_line comment130 comment 130]
} -returnCodes error -match glob -result {*/comment130.ibs:39: line of 130 characters, IBIS allows at most 120}

test ascii-notes {a byte outside ASCII in [Notes] fails with its line} -body {
    thrupad::read_ibs [garbled notes_byte {^(\[Notes\].*)positive} "\\1positive \u00e9"]
} -returnCodes error -match glob -result {*/notes_byte.ibs:13: byte 0xC3 is not printable ASCII, which IBIS requires of every line}

test ascii-notes-latin1 {the byte outside ASCII is the same UTF-8 byte under a Latin-1 system encoding} -body {
    with_system_encoding iso8859-1 {
        thrupad::read_ibs [garbled notes_byte_latin1 {^(\[Notes\].*)positive} "\\1positive \u00e9"]
    }
} -returnCodes error -match glob -result {*/notes_byte_latin1.ibs:13: byte 0xC3 is not printable ASCII, which IBIS requires of every line}

test locale-same-file {a file written and read under two system encodings gives the same bytes and the same models} -body {
    set results {}
    foreach name {utf-8 iso8859-1} {
        with_system_encoding $name {
            set path [written_file locale_[string map {- _} $name]]
            lappend results [thrupad::read_file $path] [dict get [thrupad::read_ibs $path] models]
        }
    }
    lassign $results utf_bytes utf_models latin_bytes latin_models

    # the two files differ only in their [File Name] line
    set latin_bytes [string map {locale_iso8859_1.ibs locale_utf_8.ibs} $latin_bytes]
    list [expr {$utf_bytes eq $latin_bytes}] [expr {$utf_models eq $latin_models}] [dict size $utf_models]
} -result {1 1 1}

test ascii-control {a control character other than tab fails} -body {
    thrupad::read_ibs [garbled notes_control {^(\[Notes\].*)positive} "\\1positive\x07"]
} -returnCodes error -match glob -result {*/notes_control.ibs:13: byte 0x07 is not printable ASCII, which IBIS requires of every line}

test ascii-tab-accepted {a tab between the columns of a row reads} -body {
    lindex [dict get [thrupad::read_ibs [garbled tab_row {^-3.6\s+} "-3.6\t"]] models sg13g2_IOPadOut16mA pulldown typ] 0
} -result {-3.6 -0.0564591}

test file-name-differs {a [File Name] that is not the name of the file fails} -body {
    thrupad::read_ibs [garbled name_differs {^(\[File Name\]\s+)\S+$} {\1other.ibs}]
} -returnCodes error -match glob -result {*/name_differs.ibs:9: \[File Name\] other.ibs differs from the name of the file, name_differs.ibs}

test file-name-upper {a [File Name] in upper case fails, since IBIS file names are lower case} -body {
    thrupad::read_ibs [garbled name_upper {^(\[File Name\]\s+)\S+$} {\1NAME_UPPER.IBS}]
} -returnCodes error -match glob -result {*/name_upper.ibs:9: \[File Name\] NAME_UPPER.IBS is not lower case, as IBIS requires of file names}

test file-name-writer {the writer refuses a file name in upper case} -body {
    thrupad::write_ibs_file [list [vt_model]] [file join [scratch writer_upper] Pads.ibs] ihp-sg13g2
} -returnCodes error -result {IBIS file name Pads.ibs is not lower case, as IBIS requires of file names}

test package-case-accepted {[Package] rows read in any case} -body {
    dict size [dict get [thrupad::read_ibs [garbled package_case {^R_pkg} {r_pkg}]] models]
} -result 1

test polarity-case-accepted {Polarity non-inverting reads as Non-Inverting} -body {
    dict get [thrupad::read_ibs [garbled polarity_case {^Polarity(\s+)Non-Inverting$} {Polarity\1non-inverting}]] \
        models sg13g2_IOPadOut16mA polarity
} -result Non-Inverting

test polarity-unknown {a Polarity that IBIS does not name fails} -body {
    thrupad::read_ibs [garbled polarity_unknown {^Polarity(\s+)Non-Inverting$} {Polarity\1Sideways}]
} -returnCodes error -match glob -result {*/polarity_unknown.ibs:31: Polarity Sideways is not one that this reader knows (Non-Inverting, Inverting)}

test enable-unknown {an Enable that IBIS does not name fails} -body {
    set path [written_file enable_unknown]
    write_text $path [regsub -line {^(Polarity .*)$} [thrupad::read_file $path] "\\1\nEnable          Sometimes"]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/enable_unknown.ibs:32: Enable Sometimes is not one that this reader knows (Active-High, Active-Low)}

# Copy of a written file under another name, with [File Name] set to that name
proc renamed {name} {
    set source [written_file renamed_source]
    set path [file join [file dirname $source] $name]
    set text [regsub -line {^(\[File Name\]\s+)\S+$} [thrupad::read_file $source] "\\1$name"]
    write_text $path $text
}

test file-name-characters {a [File Name] with a character that IBIS does not allow fails} -body {
    thrupad::read_ibs [renamed pads+1.ibs]
} -returnCodes error -match glob -result {*/pads+1.ibs:9: \[File Name\] pads+1.ibs is not a base name of the characters that IBIS allows followed by .ibs}

test file-name-extension {a [File Name] that does not end in .ibs fails} -body {
    thrupad::read_ibs [renamed pads.ibis]
} -returnCodes error -match glob -result {*/pads.ibis:9: \[File Name\] pads.ibis is not a base name of the characters that IBIS allows followed by .ibs}

test file-name-40-accepted {a base name of 40 characters reads without a warning} -body {
    dict get [thrupad::read_ibs [renamed [string repeat a 40].ibs]] warnings
} -result {}

test file-name-41 {a base name of 41 characters reads with a warning} -body {
    dict get [thrupad::read_ibs [renamed [string repeat b 41].ibs]] warnings
} -match glob -result {{*/bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb.ibs:9: \[File Name\] * has a base name of 41 characters, IBIS asks for at most 40}}

test file-name-writer-period {the writer refuses a file name with a second period} -body {
    thrupad::write_ibs_file [list [vt_model]] [file join [scratch writer_period] pads.v2.ibs] ihp-sg13g2
} -returnCodes error -result {IBIS file name pads.v2.ibs is not a base name of the characters that IBIS allows followed by .ibs}

test file-rev-missing {a file without [File Rev] fails} -body {
    thrupad::read_ibs [garbled no_file_rev {^\[File Rev\].*\n} {}]
} -returnCodes error -match glob -result {*/no_file_rev.ibs: keyword \[File Rev\] is missing}

test date-missing-accepted {a file without [Date] reads, because IBIS does not require it, and writes back without it} -body {
    set path [garbled no_date {^\[Date\].*\n} {}]
    set read [thrupad::read_ibs $path]
    set models [dict values [dict get $read models]]
    list [dict exists $read file date] [expr {[thrupad::ibis_text $models [dict get $read file]] eq [thrupad::read_file $path]}]
} -result {0 1}

test package-missing {a [Component] without [Package] fails} -body {
    thrupad::read_ibs [edited no_package {\[Package\]\n(?:[^\[][^\n]*\n)*} {}]
} -returnCodes error -match glob -result {*/no_package.ibs:17: \[Component\] sg13g2_io has no \[Package\]}

test model-type-case-accepted {Model_type output reads as Output, since reserved words ignore case} -body {
    set path [garbled type_case {^Model_type(\s+)Output$} {Model_type\1output}]
    set read [thrupad::read_ibs $path]
    list [dict get $read models sg13g2_IOPadOut16mA model_type] \
        [regexp -line {^Model_type +Output$} [thrupad::ibis_text [dict values [dict get $read models]] [dict get $read file]]]
} -result {Output 1}

# [Comment Char]

# Copy of a written file with [Comment Char] set to # after [IBIS Ver] and every later comment marked with #
proc hash_comments {name} {
    set path [written_file $name]
    set lines [split [thrupad::read_file $path] \n]
    set index [lsearch -glob $lines {\[IBIS Ver\]*}]
    set head [lrange $lines 0 $index]
    set tail [lmap line [lrange $lines $index+1 end] {regsub {^\|} $line #}]
    write_text $path [join [list {*}$head {[Comment Char] #_char} {*}$tail] \n]
}

test comment-char-accepted {[Comment Char] #_char makes # the comment character from the next line on} -body {
    set plain [thrupad::read_ibs [written_file comment_plain]]
    set hashed [thrupad::read_ibs [hash_comments comment_hash]]
    expr {[dict get $hashed models] eq [dict get $plain models]}
} -result 1

test comment-char-old {after [Comment Char] #_char a line that starts with | is no longer a comment} -body {
    set path [hash_comments comment_old]
    write_text $path [regsub -line {^#(\s+voltage\s+I\(typ\))} [thrupad::read_file $path] {|\1}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/comment_old.ibs:38: \[Pulldown\] row has 5 columns, expected 4}

test comment-char-not-allowed {a [Comment Char] that IBIS does not allow fails} -body {
    thrupad::read_ibs [garbled comment_letter {^(\[IBIS Ver\].*)$} "\\1\n\[Comment Char\] a_char"]
} -returnCodes error -match glob -result {*/comment_letter.ibs:9: \[Comment Char\] 'a' is not one of the characters that IBIS allows (*)}

test comment-char-garbled {a [Comment Char] without _char fails} -body {
    thrupad::read_ibs [garbled comment_garbled {^(\[IBIS Ver\].*)$} "\\1\n\[Comment Char\] #"]
} -returnCodes error -match glob -result {*/comment_garbled.ibs:9: \[Comment Char\] '#' is not of the form X_char}

test comment-char-first {[Comment Char] ahead of [IBIS Ver] fails} -body {
    thrupad::read_ibs [garbled comment_first {^(\[IBIS Ver\].*)$} "\[Comment Char\] #_char\n\\1"]
} -returnCodes error -match glob -result {*/comment_first.ibs:8: \[Comment Char\] comes before \[IBIS Ver\], which must be the first keyword}

test comment-char-trailing-accepted {a comment after [Comment Char] in the old character reads} -body {
    set path [hash_comments comment_trailing]
    write_text $path [string map {{[Comment Char] #_char} {[Comment Char] #_char  | from here on}} [thrupad::read_file $path]]
    dict size [dict get [thrupad::read_ibs $path] models]
} -result 1

test comment-char-trailing-text {text after [Comment Char] that is no comment fails} -body {
    thrupad::read_ibs [garbled comment_text {^(\[IBIS Ver\].*)$} "\\1\n\[Comment Char\] #_char from here on"]
} -returnCodes error -match glob -result {*/comment_text.ibs:9: \[Comment Char\] '#_char from here on' is not of the form X_char}

# [Pin] with R_pin, L_pin and C_pin

proc pin_parasitics {name rows} {
    set path [written_file $name]
    set text [thrupad::read_file $path]
    set text [regsub -line {^\[Pin\].*$} $text "\[Pin\]           signal_name           model_name  R_pin  L_pin  C_pin"]
    set text [regsub {(\[Pin\][^\n]*\n)(?:[0-9][^\n]*\n)+} $text "\\1[join $rows \n]\n"]
    write_text $path $text
}

test pin-parasitics-accepted {[Pin] with R_pin, L_pin and C_pin reads their values, NA, and rows without them} -body {
    set path [pin_parasitics pin_rlc {
        {1 out16ma_pad sg13g2_IOPadOut16mA 200m 2nH 400fF}
        {2 iovdd POWER NA NA NA}
        {3 iovss GND}}]
    dict get [thrupad::read_ibs $path] file components sg13g2_io pins
} -result {{1 out16ma_pad sg13g2_IOPadOut16mA {R_pin 0.2 L_pin 2e-9 C_pin 4e-13}} {2 iovdd POWER {R_pin NA L_pin NA C_pin NA}} {3 iovss GND}}

test pin-parasitics-columns {a [Pin] row of four columns fails} -body {
    thrupad::read_ibs [pin_parasitics pin_four {{1 out16ma_pad sg13g2_IOPadOut16mA 200m} {2 iovdd POWER} {3 iovss GND}}]
} -returnCodes error -match glob -result {*/pin_four.ibs:25: \[Pin\] row has 4 columns, expected 3 or 6}

test pin-parasitics-unit {an L_pin in farads fails} -body {
    thrupad::read_ibs [pin_parasitics pin_unit {{1 out16ma_pad sg13g2_IOPadOut16mA 200m 1.5nF 400fF} {2 iovdd POWER} {3 iovss GND}}]
} -returnCodes error -match glob -result {*/pin_unit.ibs:25: unit 'F' of '1.5nF' does not belong in a column of H}

test pin-parasitics-negative {a negative R_pin fails} -body {
    thrupad::read_ibs [pin_parasitics pin_negative {{1 out16ma_pad sg13g2_IOPadOut16mA -1 1.5nH 400fF} {2 iovdd POWER} {3 iovss GND}}]
} -returnCodes error -match glob -result {*/pin_negative.ibs:25: R_pin -1 is negative}

test pin-six-under-three {a row of six columns under the plain [Pin] header fails} -body {
    thrupad::read_ibs [garbled pin_six {^(1\s+out16ma_pad\s+sg13g2_IOPadOut16mA)$} {\1 200m 1.5nH 400fF}]
} -returnCodes error -match glob -result {*/pin_six.ibs:25: \[Pin\] row has 6 columns, expected 3}

# monotonic stretches

test reversals-rising {a rising table has no reversal} -body {
    thrupad::reversals {{-1 -2} {0 0} {1 0} {2 5}}
} -result {}

test reversals-dip {a table with one dip gives that stretch and its size} -body {
    thrupad::reversals {{0 0} {1 2} {2 1.5} {3 1} {4 3}}
} -result {{1 3 1}}

test reversals-falling {a falling table reports its rise} -body {
    thrupad::reversals {{0 0} {1 -2} {2 -1} {3 -3}}
} -result {{1 2 1}}

test reversals-last-interval {a dip in the last interval is reported} -body {
    thrupad::reversals {{0 0} {1 1} {2 2} {3 1.75}}
} -result {{2 3 0.25}}

test reversals-empty {an empty table fails} -body {
    thrupad::reversals {}
} -returnCodes error -result {reversals: 0 points, at least 2 are needed}

test reversals-garbled {a point that is no number fails} -body {
    thrupad::reversals {{0 0} {1 1m}}
} -returnCodes error -result {reversals: '1 1m' is not a voltage and a current}

test reversals-unsorted {voltages that do not rise fail} -body {
    thrupad::reversals {{0 0} {0 1}}
} -returnCodes error -result {reversals: voltage 0 does not rise}

test report-prints {the report names a subset and each reversal} -body {
    set model [out16_model]
    dict set model pulldown typ {{-1 -0.01} {0 -0.02} {1 0.01}}
    dict unset model c_comp
    thrupad::report_ibs [thrupad::write_ibs_file [list $model] [file join [scratch reader_report] report.ibs] ihp-sg13g2 iv]
    return
} -output "thrupad: report.ibs is not complete IBIS: written with -tables iv, without C_comp, Vinl, Vinh, \[Ramp\], \[Rising Waveform\], \[Falling Waveform\]\nthrupad: sg13g2_IOPadOut16mA \[Pulldown\] typ is not monotonic from -1 V to 0 V, reversal 10mA\n"

test subset-note-wrapped {a note longer than one line goes on after a comma and reads back} -body {
    set path [subset_file wrapped ccomp {pulldown pullup}]
    set lines [lrange [split [thrupad::read_file $path] \n] 6 7]
    list [lmap line $lines {string length $line}] [dict get [thrupad::read_ibs $path] file tables]
} -result {{118 49} ccomp}

test subset-note-cut {a wrapped note cut after its comma fails} -body {
    set path [subset_file cut ccomp {pulldown pullup}]
    write_text $path [regsub -line {^\|   \[Ramp\].*\n} [thrupad::read_file $path] {}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/cut.ibs:7: header line does not fit the table sets it names, expected *}

test subset-note-twice {a second header line on table sets fails} -body {
    set path [subset_file note_twice iv c_comp]
    write_text $path [regsub -line {^(\| not complete IBIS.*)$} [thrupad::read_file $path] "\\1\n\\1"]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*/note_twice.ibs:8: a second header line on table sets, the first at line 7}

test write-read-hand-options {a hand-made model written under each -tables option reads back with the keys of its sets\
        and writes back the same text} -body {
    set folder [scratch reader_hand_options]
    set result {}
    foreach option [table_set_options] {
        set model [subset_model [vt_model] $option]
        set path [thrupad::write_ibs_file [list $model] [file join $folder [join $option _].ibs] ihp-sg13g2 $option]
        set read [thrupad::read_ibs $path]
        set models [dict values [dict get $read models]]
        lappend result [dict get $read file tables] [model_keys [lindex $models 0]] \
            [expr {[thrupad::ibis_text $models [dict get $read file]] eq [thrupad::read_file $path]}]
    }
    set result
} -result {iv {pulldown pullup} 1 ccomp c_comp 1 {iv ccomp} {pulldown pullup c_comp} 1 thresholds {} 1 {iv thresholds} {pulldown pullup} 1 {ccomp thresholds} c_comp 1 {iv ccomp thresholds} {pulldown pullup c_comp} 1 vt {ramp rising falling} 1 {iv vt} {pulldown pullup ramp rising falling} 1 {ccomp vt} {c_comp ramp rising falling} 1 {iv ccomp vt} {pulldown pullup c_comp ramp rising falling} 1 {thresholds vt} {ramp rising falling} 1 {iv thresholds vt} {pulldown pullup ramp rising falling} 1 {ccomp thresholds vt} {c_comp ramp rising falling} 1 {iv ccomp thresholds vt} {pulldown pullup c_comp ramp rising falling} 1}

# every table set option that the extraction builds, through ngspice and the cache
test write-read-each-option {write_ibs writes a file that read_ibs reads under each -tables option} -body {
    test_kit
    set folder [scratch reader_options]
    set result {}
    foreach option [table_set_options] {
        set path [thrupad::write_ibs -cells $cells -out [file join $folder [join $option _].ibs] -jobs 2 -tables $option]
        set read [thrupad::read_ibs $path]
        lappend result $option [dict get $read file tables]
        dict for {cell model} [dict get $read models] {
            lappend result [model_keys $model]
        }
    }
    set result
} -result [list \
    iv iv {pulldown pullup} {pulldown pullup gnd_clamp power_clamp} \
    ccomp ccomp {c_comp} {c_comp} \
    {iv ccomp} {iv ccomp} {pulldown pullup c_comp} {pulldown pullup gnd_clamp power_clamp c_comp} \
    thresholds thresholds {} {} \
    {iv thresholds} {iv thresholds} {pulldown pullup} {pulldown pullup gnd_clamp power_clamp} \
    {ccomp thresholds} {ccomp thresholds} {c_comp} {c_comp} \
    {iv ccomp thresholds} {iv ccomp thresholds} {pulldown pullup c_comp} {pulldown pullup gnd_clamp power_clamp c_comp} \
    vt vt {ramp rising falling} {ramp rising falling} \
    {iv vt} {iv vt} {pulldown pullup ramp rising falling} {pulldown pullup gnd_clamp power_clamp ramp rising falling} \
    {ccomp vt} {ccomp vt} {c_comp ramp rising falling} {c_comp ramp rising falling} \
    {iv ccomp vt} {iv ccomp vt} {pulldown pullup c_comp ramp rising falling} {pulldown pullup gnd_clamp power_clamp c_comp ramp rising falling} \
    {thresholds vt} {thresholds vt} {ramp rising falling} {ramp rising falling} \
    {iv thresholds vt} {iv thresholds vt} {pulldown pullup ramp rising falling} {pulldown pullup gnd_clamp power_clamp ramp rising falling} \
    {ccomp thresholds vt} {ccomp thresholds vt} {c_comp ramp rising falling} {c_comp ramp rising falling} \
    {iv ccomp thresholds vt} {iv ccomp thresholds vt} {pulldown pullup c_comp ramp rising falling} {pulldown pullup gnd_clamp power_clamp c_comp ramp rising falling}]

cleanupTests

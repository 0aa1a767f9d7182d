# IBIS writer and reader
source [file join [file dirname [info script]] common.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test iv-keyword {each I-V table key gives its IBIS keyword, and an unknown key fails} -body {
    list [lmap table {pulldown pullup gnd_clamp power_clamp} {thrupad::iv_keyword $table}] \
        [catch {thrupad::iv_keyword c_comp} message] $message
} -result {{Pulldown Pullup {GND Clamp} {POWER Clamp}} 1 {no I-V table 'c_comp'}}

test number-suffix {numbers take an engineering suffix and six digits} -body {
    lmap value {0.0123237 -5.25198e-2 924.007e-12 3.3 25 0 -1e-15 114.2614e-3 999999.9} {
        thrupad::ibis_number $value
    }
} -result {12.3237m -52.5198m 924.007p 3.3 25 0 -1f 114.261m 1M}

test number-parse {suffixes and units parse to SI values} -body {
    lmap token {12.3237m -52.5198mA 924.007p 3.3V 1.5k NA} {
        set value [thrupad::ibis_value $token [expr {[string index $token end] eq "V" ? "V" : "A"}] here]
        expr {$value eq "NA" ? "NA" : [format %.6g $value]}
    }
} -result {0.0123237 -0.0525198 9.24007e-10 3.3 1500 NA}

test number-na-any-case {NA is a reserved word and reads in any case} -body {
    lmap token {NA na Na} {thrupad::ibis_value $token A here}
} -result {NA NA NA}

test number-wrong-unit {a unit that does not fit the column fails} -body {
    thrupad::ibis_value 12mV A here:7
} -returnCodes error -result {here:7: unit 'V' of '12mV' does not belong in a column of A}

test number-garbled {a token that is no number fails} -body {
    thrupad::ibis_value 1.2.3m A here:9
} -returnCodes error -result {here:9: '1.2.3m' is not a number}

test round-trip {a written file with waveforms at typ, read and written again, gives the same text} -body {
    set path [written_file round]
    set read [thrupad::read_ibs $path]
    set models [lmap cell [dict keys [dict get $read models]] {dict get $read models $cell}]
    expr {[thrupad::ibis_text $models [dict get $read file]] eq [thrupad::read_file $path]}
} -result 1

test round-trip-values {values read back agree with the tables to six digits} -body {
    set read [dict get [thrupad::read_ibs [written_file values]] models sg13g2_IOPadOut16mA]
    set worst 0.0
    foreach name {pulldown pullup} {
        foreach point [dict get [out16_model] $name typ] {
            lassign $point v i
            set back [thrupad::interp [dict get $read $name typ] $v]
            set worst [expr {max($worst, abs($back - $i) / max(abs($i), 1e-6))}]
        }
    }
    list [expr {$worst < 1e-5}] [dict get $read corners] [dict get $read model_type]
} -result {1 {typ {temp 25 vio 3.3}} Output}

# Waveform dict with its times and voltages scaled, on another fixture voltage
proc scaled {waveform time_scale voltage_scale v_fixture} {
    set points [lmap point [dict get $waveform points] {
        list [expr {[lindex $point 0] * $time_scale}] [expr {[lindex $point 1] * $voltage_scale}]
    }]
    dict replace $waveform v_fixture $v_fixture points $points
}

# The hand-made model at typ, min and max, each corner on its own times
proc corner_model {} {
    set model [vt_model]
    dict set model corners min {vio 3.0 temp 125}
    dict set model corners max {vio 3.6 temp -40}
    foreach edge {rising falling} {
        lassign [dict get $model $edge typ] ground supply
        dict set model $edge min [list [scaled $ground 1.3 0.9 0.0] [scaled $supply 1.3 0.9 3.0]]
        dict set model $edge max [list [scaled $ground 0.8 1.1 0.0] [scaled $supply 0.8 1.1 3.6]]
    }
    dict set model ramp min {rising {0.89 0.47e-9} falling {0.88 0.44e-9}}
    dict set model ramp max {rising {1.09 0.29e-9} falling {1.08 0.27e-9}}
    return $model
}

proc write_models {models name} {
    thrupad::write_ibs_file $models [file join [scratch ibis_$name] $name.ibs] ihp-sg13g2
}

test round-trip-corners {waveforms of three corners on their own times write as their union, interpolated and held,\
        and read and written again give the same text} -body {
    set path [write_models [list [corner_model]] corners]
    set read [thrupad::read_ibs $path]
    set models [dict values [dict get $read models]]
    set text [thrupad::read_file $path]
    list [expr {[thrupad::ibis_text $models [dict get $read file]] eq $text}] \
        [llength [dict get [lindex [dict get [lindex $models 0] rising max] 0] points]] \
        [regexp -inline -line {^260p .*$} $text] [regexp -inline -line {^3.9n .*$} $text] \
        [regexp -all -line {^V_fixture_max = 3.6$} $text] \
        [regexp -inline -line {^dV/dt_r .*$} $text]
} -result {1 21 {{260p            15.7m         900u          34.7875m}} {{3.9n            776m          698.4m        853.6m}} 2 {{dV/dt_r         990m/360p              890m/470p              1.09/290p}}}

test ramp-hand-value {a [Ramp] of 0.6 V over 0.3 ns writes as 600m/300p and reads back} -body {
    set model [vt_model]
    dict set model ramp typ rising {0.6 0.3e-9}
    set path [write_models [list $model] ramp_hand]
    list [regexp -inline -line {^dV/dt_r .*$} [thrupad::read_file $path]] \
        [dict get [thrupad::read_ibs $path] models sg13g2_IOPadOut16mA ramp typ rising]
} -result {{{dV/dt_r         600m/300p              NA            NA}} {0.6 3e-10}}

test writer-ramp-dt {a [Ramp] with a DT of zero fails} -body {
    set model [vt_model]
    dict set model ramp typ falling {0.6 0}
    thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -result {sg13g2_IOPadOut16mA [Ramp] typ falling: DT '0' is not a positive number}

# Model with one waveform table of an edge changed: key set to value
proc with_waveform {model edge corner index key value} {
    set tables [dict get $model $edge $corner]
    lset tables $index [dict replace [lindex $tables $index] $key $value]
    dict set model $edge $corner $tables
    return $model
}

# Model whose first rising table holds count points 1 ps apart at typ, and at min also the extra times
proc long_model {count extra} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [list [expr {$i * 1e-12}] [expr {$i * 1e-3}]]
    }
    set model [with_waveform [vt_model] rising typ 0 points $points]
    dict set model rising min [dict get $model rising typ]
    foreach time $extra {
        lappend points [list $time 1.0]
    }
    with_waveform $model rising min 0 points [lsort -real -index 0 $points]
}

test writer-waveform-rows-1000-accepted {a waveform table of 1000 rows over its corners writes} -body {
    set text [thrupad::ibis_text [list [long_model 1000 {}]] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}]
    regexp -all -line {^999p\s} $text
} -result 1

test writer-waveform-rows-1001 {a waveform table of 1001 rows over its corners fails} -body {
    thrupad::ibis_text [list [long_model 1000 0.5e-12]] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -result {sg13g2_IOPadOut16mA rising table 1: 1001 rows over the corners, more than the 1000 that IBIS allows}

test writer-waveform-close-times {times of two corners that are equal to six digits share one row} -body {
    set model [vt_model]
    set points [lmap point [dict get [lindex [dict get $model rising typ] 0] points] {
        list [expr {[lindex $point 0] * (1 + 1e-9)}] [lindex $point 1]
    }]
    dict set model rising min [dict get $model rising typ]
    set model [with_waveform $model rising min 0 points $points]
    set text [thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}]
    regexp -all -line {^1.5n\s} $text
} -result 4

test writer-waveform-start {a waveform that does not start at 0 fails} -body {
    set model [vt_model]
    set points [dict get [lindex [dict get $model falling typ] 1] points]
    set model [with_waveform $model falling typ 1 points [lreplace $points 0 0 {1e-12 3.25}]]
    thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -result {sg13g2_IOPadOut16mA falling table 2 at typ starts at time 1e-12, not at 0}

test writer-waveform-fixture {a corner whose R_fixture differs from typ fails} -body {
    set model [with_waveform [corner_model] rising max 1 r_fixture 75.0]
    thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -result {sg13g2_IOPadOut16mA rising table 2: R_fixture 75.0 at max differs from 50.0 at typ}

test writer-waveform-count {a corner with fewer waveform tables than typ fails} -body {
    set model [corner_model]
    dict set model falling min [lrange [dict get $model falling min] 0 0]
    thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -result {sg13g2_IOPadOut16mA falling: 1 waveform tables at min against 2 at typ}

test writer-na-columns {corners that were not extracted are written as NA} -body {
    set text [thrupad::read_file [written_file na]]
    list [regexp -line {^\[Voltage Range\]\s+3.3\s+NA\s+NA$} $text] \
        [regexp -line {^1\s+12.5\S*m\s+NA\s+NA$} $text]
} -result {1 0}

test writer-line-length {no written line is longer than 120 characters} -body {
    set longest 0
    foreach line [split [thrupad::read_file [written_file length]] \n] {
        set longest [expr {max($longest, [string length $line])}]
    }
    expr {$longest <= 120}
} -result 1

test writer-row-limit {a table of more than 100 rows over its corners fails} -body {
    set model [out16_model]
    set points {}
    for {set i 0} {$i < 101} {incr i} {
        lappend points [list [expr {$i * 0.01}] [expr {$i * 1e-4}]]
    }
    dict set model pulldown typ $points
    thrupad::ibis_text [list $model] {file_name x.ibs date 2026-01-01 kit ihp-sg13g2}
} -returnCodes error -match glob -result {sg13g2_IOPadOut16mA pulldown: 101 rows over the corners, more than the 100 that IBIS allows}

test reader-unknown-keyword {an unknown keyword inside a model fails with its line} -body {
    thrupad::read_ibs [garbled keyword {^\[Pullup\]$} {[Pull Up Table]}]
} -returnCodes error -match glob -result {*/keyword.ibs:*: keyword \[pull up table\] is not known inside a \[Model\]}

test reader-unknown-parameter {an unknown parameter inside a model fails} -body {
    thrupad::read_ibs [garbled parameter {^Polarity .*$} {Slew_rate fast}]
} -returnCodes error -match glob -result {*/parameter.ibs:31: parameter Slew_rate is not known inside a \[Model\]}

test reader-column-count {a row with a missing column fails with its line} -body {
    thrupad::read_ibs [garbled columns {^(-3.6\s+-56.4591m\s+NA)\s+NA$} {\1}]
} -returnCodes error -match glob -result {*/columns.ibs:39: \[Pulldown\] row has 3 columns, expected 4}

test reader-bad-number {an unparsable number fails with its line} -body {
    thrupad::read_ibs [garbled number {^-3.6(\s+)-56.4591m} {-3.6\1-56.45x91m}]
} -returnCodes error -match glob -result {*/number.ibs:*: '-56.45x91m' is not a number}

test reader-bad-unit {a unit suffix that does not fit the column fails} -body {
    thrupad::read_ibs [garbled unit {^-3.6(\s+)-56.4591m} {-3.6\1-56.4591mV}]
} -returnCodes error -match glob -result {*/unit.ibs:*: unit 'V' of '-56.4591mV' does not belong in a column of A}

test reader-missing-end {a file without [End] fails} -body {
    thrupad::read_ibs [garbled end {^\[End\]$} {}]
} -returnCodes error -match glob -result {*/end.ibs:*: the file has no \[End\]}

test reader-partial-na {a column that is NA in only some rows fails} -body {
    thrupad::read_ibs [garbled partial {^(-3.6\s+)-56.4591m} {\1NA}]
} -returnCodes error -match glob -result {*/partial.ibs:36: \[Pulldown\] of sg13g2_IOPadOut16mA has NA in only some rows of column typ}

test reader-missing-file {a missing file fails} -body {
    thrupad::read_ibs [file join [scratch ibis_none] none.ibs]
} -returnCodes error -match glob -result {IBIS file */none.ibs does not exist}

test reader-ccomp {C_comp reads back in farads} -body {
    set read [dict get [thrupad::read_ibs [written_file ccomp]] models sg13g2_IOPadOut16mA]
    within [dict get $read c_comp typ] [dict get [out16_model] c_comp typ] 1e-5
} -result 1

test reader-ccomp-columns {a C_comp line with a missing column fails} -body {
    thrupad::read_ibs [garbled ccomp_columns {^(C_comp\s+\S+\s+NA)\s+NA$} {\1}]
} -returnCodes error -match glob -result {*/ccomp_columns.ibs:*: C_comp has 2 columns, expected 3}

test reader-ccomp-unit {a C_comp in amperes fails} -body {
    thrupad::read_ibs [garbled ccomp_unit {^C_comp(\s+)(\S+)f(\s)} {C_comp\1\2fA\3}]
} -returnCodes error -match glob -result {*/ccomp_unit.ibs:*: unit 'A' of '*fA' does not belong in a column of F}

cleanupTests

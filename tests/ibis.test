# IBIS writer and reader
source [file join [file dirname [info script]] common.tcl]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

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

test round-trip {a written file read and written again gives the same text} -body {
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
    thrupad::read_ibs [garbled columns {^(-3.3\s+-52.5198m\s+NA)\s+NA$} {\1}]
} -returnCodes error -match glob -result {*/columns.ibs:38: \[Pulldown\] row has 3 columns, expected 4}

test reader-bad-number {an unparsable number fails with its line} -body {
    thrupad::read_ibs [garbled number {^-3.3(\s+)-52.5198m} {-3.3\1-52.51x98m}]
} -returnCodes error -match glob -result {*/number.ibs:*: '-52.51x98m' is not a number}

test reader-bad-unit {a unit suffix that does not fit the column fails} -body {
    thrupad::read_ibs [garbled unit {^-3.3(\s+)-52.5198m} {-3.3\1-52.5198mV}]
} -returnCodes error -match glob -result {*/unit.ibs:*: unit 'V' of '-52.5198mV' does not belong in a column of A}

test reader-missing-end {a file without [End] fails} -body {
    thrupad::read_ibs [garbled end {^\[End\]$} {}]
} -returnCodes error -match glob -result {*/end.ibs:*: the file has no \[End\]}

test reader-partial-na {a column that is NA in only some rows fails} -body {
    thrupad::read_ibs [garbled partial {^(-3.3\s+)-52.5198m} {\1NA}]
} -returnCodes error -match glob -result {*/partial.ibs:35: \[Pulldown\] of sg13g2_IOPadOut16mA has NA in only some rows of column typ}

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

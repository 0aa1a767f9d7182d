# I-V bench: formula, worst pick and the simulator's sum
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench iv.tcl]

proc pct {model spice} {
    format %.2f [iv::error_pct $model $spice]
}

test formula-inside-above-floor {4.9 % off at 10 mA is inside the bound} -body {
    pct 10.49e-3 10e-3
} -result 4.90

test formula-past-above-floor {5.1 % off at 10 mA is past the bound} -body {
    pct 10.51e-3 10e-3
} -result 5.10

test formula-negative-current {the error is taken on the magnitude of a sinking current} -body {
    list [pct -10.49e-3 -10e-3] [pct -9.49e-3 -10e-3]
} -result {4.90 5.10}

test formula-inside-below-floor {0.099 mA off at 1 mA is inside, by the 2 mA floor} -body {
    pct 1.099e-3 1e-3
} -result 4.95

test formula-past-below-floor {0.101 mA off at 1 mA is past, by the 2 mA floor} -body {
    pct 1.101e-3 1e-3
} -result 5.05

test formula-sign {a current of the wrong sign is far off} -body {
    pct -10e-3 10e-3
} -result 200.00

test worst-ascending {the greater error is picked when it comes last} -body {
    bench::worst {{3.0 first} {4.5 second}}
} -result {4.5 second}

test worst-descending {the greater error is picked when it comes first} -body {
    bench::worst {{4.5 first} {3.0 second}}
} -result {4.5 first}

test worst-empty {an empty figure list fails} -body {
    bench::worst {}
} -returnCodes error -result {no figures to pick the worst from}

# hand-made three-state model with Vcc = 3 V
set model {
    cell hand model_type 3-state
    pulldown {typ {{-3.0 -0.02} {0.0 0.0} {6.0 0.03}}}
    pullup {typ {{-3.0 0.01} {0.0 0.0} {6.0 -0.025}}}
    gnd_clamp {typ {{-3.0 -0.004} {3.0 0.0}}}
    power_clamp {typ {{-3.0 0.005} {0.0 0.0}}}
}

test sum-low {the low state adds pulldown and both clamps} -body {
    format %.6g [iv::model_current $model typ low 1.5 3.0]
} -result 0.0065

test sum-high {the high state takes the pullup at Vcc minus the pad voltage} -body {
    format %.6g [iv::model_current $model typ high 1.5 3.0]
} -result -0.00725

test sum-off {the off state adds the clamps alone} -body {
    list [format %.6g [iv::model_current $model typ off -1.5 3.0]] \
        [format %.6g [iv::model_current $model typ off 4.5 3.0]]
} -result {-0.003 0.0025}

test sum-hold-below {past the low end every table holds its end value} -body {
    # pad -9 V: pulldown below its range, gnd clamp below, power clamp at Vcc - V = 12 V above
    format %.6g [iv::model_current $model typ low -9.0 3.0]
} -result -0.024

test sum-hold-above {past the high end every table holds its end value} -body {
    # pad 12 V: pullup at Vcc - V = -9 V below its range, gnd clamp above, power clamp below
    format %.6g [iv::model_current $model typ high 12.0 3.0]
} -result 0.015

test sum-na-column {a table without the corner's column fails as NA} -body {
    iv::model_current $model min low 1.0 3.0
} -returnCodes error -result {hand: [pulldown] has no min column (NA)}

test points-written-and-midpoints {the test points are the written points in range and the midpoints} -body {
    # low state: -3, 0, 6 and midpoints; high state: pullup at 6 and 0 V, midpoint 3 V; 9 V is out of range
    set small {
        cell small model_type Output
        pulldown {typ {{-3.0 -0.02} {0.0 0.0} {6.0 0.03} {9.0 0.04}}}
        pullup {typ {{-3.0 0.01} {3.0 -0.02}}}
    }
    iv::test_points $small typ 3.0
} -result {-3.0 -1.5 0.0 3.0 6.0}

test points-na {test points of a missing column fail} -body {
    iv::test_points $model max 3.0
} -returnCodes error -result {hand: [gnd_clamp] has no max column (NA)}

# Output model whose rows stop short of both range ends in each state. The midpoints
# of the end intervals differ between the states: low -2.5 and 5, high -2.25 and 5.5 at 3 V.
set short_ends {
    cell short model_type Output
    pulldown {typ {{-2.0 -0.02} {0.0 0.0} {4.0 0.03} {7.5 0.04}}}
    pullup {typ {{-2.0 0.01} {2.0 -0.01} {4.5 -0.02}}}
}

proc rounded_points {model vcc} {
    lmap voltage [iv::test_points $model typ $vcc] {format %.6g $voltage}
}

test points-ends-3v0 {at Vcc 3 V each state is judged out to -3 V and 6 V, and the row at 7.5 V is dropped} -body {
    rounded_points $short_ends 3.0
} -result {-3 -2.5 -2.25 -2 -1.5 -1 -0.25 0 1 2 3 4 5 5.5 6}

test points-ends-3v6 {at Vcc 3.6 V each state is judged out to -3.6 V and 7.2 V, and the row at 7.5 V is dropped} -body {
    # low: -3.6 -2 0 4 7.2, high: -3.6 -0.9 1.6 5.6 7.2
    rounded_points $short_ends 3.6
} -result {-3.6 -2.8 -2.25 -2 -1 -0.9 0 0.35 1.6 2 3.6 4 5.6 6.4 7.2}

test points-just-past-ends {rows 10 mV past each end are dropped, and two written rows are enough} -body {
    # off state: gnd clamp rows at -3.01, 0 and 6.01 V, power clamp rows at 6.01 and 3 V
    set clamps {
        cell clamps model_type Input
        gnd_clamp {typ {{-3.01 -0.1} {0.0 0.0} {6.01 0.0}}}
        power_clamp {typ {{-3.01 0.1} {0.0 0.0}}}
    }
    rounded_points $clamps 3.0
} -result {-3 -1.5 0 1.5 3 4.5 6}

test points-one-written {a state with one written row in range fails, though the ends would give it two} -body {
    set lone {
        cell lone model_type Output
        pulldown {typ {{-3.0 -0.02} {0.0 0.0} {6.0 0.03}}}
        pullup {typ {{-3.5 0.01} {1.0 -0.01}}}
    }
    iv::test_points $lone typ 3.0
} -returnCodes error -result {lone: state high has fewer than two written points}

test points-garbled-row {a table row that is no voltage fails, where a string compare would have dropped it} -body {
    iv::test_points {cell garbled model_type Output pulldown {typ {{-3.0 -0.02} {abc 0.0} {6.0 0.03}}}
        pullup {typ {{-3.0 0.02} {6.0 -0.03}}}} typ 3.0
} -returnCodes error -result {garbled: [pulldown] typ has a row at 'abc', not a voltage}

test points-no-table {a state without any of its tables fails} -body {
    iv::test_points {cell bare model_type Output pulldown {typ {{-3.0 -0.02} {6.0 0.03}}}} typ 3.0
} -returnCodes error -result {bare: state high has fewer than two written points}

# overlay of the bench decks: substrate tie and diode copy
test bench-substrate-line {a bench deck reads the substrate and diode sections ahead of the header and the netlist} -body {
    set kit [test_kit]
    lassign [bench::prologue title sg13g2_IOPadIn header.spice [dict get $kit netlist] 1.2 3.3] lines
    string map [list [dict get $kit netlist] NETLIST] [lrange $lines 0 4]
} -result {{* title} {.lib overlay.lib substrate} {.lib overlay.lib diodes} {.include header.spice} {.include NETLIST}}

test bench-overlay-substrate {the overlay ties sub! to ground in section substrate} -body {
    regexp {\n\.lib substrate\n\.global sub!\nVSUB sub! 0 0\n\.endl substrate\n} [bench::overlay_library]
} -result 1

# lines of section diodes in the overlay against the kit's diodes.lib
proc diode_differences {} {
    set kit_file [file join [dict get [test_kit] models] diodes.lib]
    if {![regexp {\n\.lib diodes\n(.*)\n\.endl diodes\n$} [bench::overlay_library] -> section]} {
        error "the overlay has no section diodes at its end"
    }
    set ours [split $section \n]
    set theirs [split [string trimright [thrupad::read_file $kit_file]] \n]
    if {[llength $ours] != [llength $theirs]} {
        return "[llength $ours] lines against [llength $theirs]"
    }
    set result {}
    foreach a $ours b $theirs {
        if {$a ne $b} {
            lappend result [list $b $a]
        }
    }
    return $result
}

test bench-diode-copy {the diode section differs from the kit's diodes.lib in the darea tt alone} -body {
    set differences [diode_differences]
    lassign [lindex $differences 0] kit ours
    list [llength $differences] [regexp -nocase {^\.model darea d } $kit] \
        [string equal [string map {tt=7.009E-007 tt=0} $kit] $ours]
} -result {1 1 1}

proc garbled_diodes {name pattern replacement} {
    set text [thrupad::read_file [file join [dict get [test_kit] models] diodes.lib]]
    regsub -line $pattern $text $replacement text
    return [write_text [file join [scratch diodes_$name] diodes.lib] $text binary]
}

test bench-diode-missing {a diodes.lib without the darea model fails} -body {
    bench::overlay_library [garbled_diodes missing {^\.MODEL darea } {.MODEL dareb }]
} -returnCodes error -match glob -result {*diodes.lib: 0 .MODEL darea lines, expected exactly one}

test bench-diode-twice {a diodes.lib with two darea models fails} -body {
    bench::overlay_library [garbled_diodes twice {^(\.MODEL darea .*)$} "\\1\n\\1"]
} -returnCodes error -match glob -result {*diodes.lib: 2 .MODEL darea lines, expected exactly one}

test bench-diode-no-tt {a darea model without tt fails} -body {
    bench::overlay_library [garbled_diodes no_tt {^(\.MODEL darea .*) tt=7.009E-007\)$} {\1)}]
} -returnCodes error -match glob -result {*diodes.lib: the darea model sets tt 0 times, expected exactly once}

test bench-diode-tt-twice {a darea model that sets tt twice fails} -body {
    bench::overlay_library [garbled_diodes tt_twice {^(\.MODEL darea .*) tt=7.009E-007\)$} {\1 tt=1n tt=7.009E-007)}]
} -returnCodes error -match glob -result {*diodes.lib: the darea model sets tt 2 times, expected exactly once}

# step limit of each transient
test tran-limit-own {a later, longer run is not halted by the step limit of an earlier, shorter one} -body {
    set folder [scratch bench_limit]
    set lines {"* step limits" "R1 a b 1k" "C1 b 0 1p" "VA a 0 pwl(0 0 1n 1)" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames"}
    foreach {name stop} {short 0.2e-9 long 2e-9} {
        lappend lines {*}[bench::tran_lines 1e-12 $stop 5e-12 v(b)] "wrdata $name.txt v(b)" "destroy all"
    }
    lappend lines ".endc" ".end"
    bench::run $folder limits [join $lines \n]\n
    set path [file join $folder long.txt]
    bench::check_reached $path [lindex [dict get [thrupad::read_wrdata $path] columns] 0] 2e-9
} -result {}

test tran-limit-saves {each run keeps only the vectors that it saves, after the limits of the run before are deleted} -body {
    set folder [scratch bench_saves]
    set lines {"* saves" "R1 a b 1k" "C1 b c 1p" "R2 c 0 1k" "VA a 0 pwl(0 0 1n 1)" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save v(b)"}
    foreach name {first second} {
        lappend lines {*}[bench::tran_lines 1e-12 1e-9 5e-12 v(b)] "wrdata $name.txt all" "destroy all"
    }
    lappend lines ".endc" ".end"
    bench::run $folder saves [join $lines \n]\n
    lmap name {first second} {dict get [thrupad::read_wrdata [file join $folder $name.txt]] names}
} -result {{time b time} {time b time}}

test tran-limit-stuck {a run that its step limit halts is reported as stuck} -body {
    set folder [scratch bench_stuck]
    set lines {"* step limit" "R1 a b 1k" "C1 b 0 1p" "VA a 0 pwl(0 0 1n 1)" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "stop after 100" "tran 1p 2n 0 5p" \
        "wrdata run.txt v(b)" ".endc" ".end"}
    bench::run $folder limit [join $lines \n]\n
    set path [file join $folder run.txt]
    bench::check_reached $path [lindex [dict get [thrupad::read_wrdata $path] columns] 0] 2e-9
} -returnCodes error -match glob -result {*run.txt: stuck, the transient ended at * s of 2e-9 s}

test bench-substrate-input {the iv bench reads no current into IOPadIn at 0 V} -body {
    # 4.16 uA was seen with the node floating, and under 0.1 nA with it tied
    set kit [test_kit]
    set folder [scratch bench_substrate]
    set header [typ_header $folder]
    set model {cell sg13g2_IOPadIn model_type Input}
    set simulated [iv::simulate $model {0.0 0.3} $folder $header [dict get $kit netlist] 1.2 3.3]
    lassign [dict get $simulated off] voltages currents
    expr {abs([lindex $currents 0]) < 10e-9 && abs([lindex $currents 1]) < 10e-9}
} -result 1

# written file of a sample

test ibis-file-samples {no argument names the ci file, full names the file of all ten pads} -setup {
    set saved $::argv
    array set environment [array get ::env THRUPAD_IBIS]
    unset -nocomplain ::env(THRUPAD_IBIS)
} -body {
    set ::argv {}
    set ci [bench::ibis_file]
    set ::argv full
    list $ci [bench::ibis_file]
} -cleanup {
    set ::argv $saved
    array set ::env [array get environment]
} -result {build/ibis/thrupad.ibs build/ibis/thrupad-full.ibs}

test ibis-file-unknown {an unknown sample fails with the known ones} -setup {
    set saved $::argv
    array set environment [array get ::env THRUPAD_IBIS]
    unset -nocomplain ::env(THRUPAD_IBIS)
} -body {
    set ::argv half
    bench::ibis_file
} -cleanup {
    set ::argv $saved
    array set ::env [array get environment]
} -returnCodes error -result {unknown sample 'half' (known: ci, full)}

# columns left out by the pending list

proc left_file {name text} {
    thrupad::left_out_models [write_text [file join [scratch bench_left_$name] pending] $text]
}

proc left_models {} {
    dict create \
        cell_a {cell cell_a corners {typ {vio 3.3} max {vio 3.6}} pulldown {typ {} max {}} c_comp {typ 1 max 2}} \
        cell_b {cell cell_b corners {typ {vio 3.3} min {vio 3.0} max {vio 3.6}} pulldown {typ {} min {} max {}}}
}

test left-out-skipped {a listed column that is NA in the cell is not judged, and the other cells are} -body {
    set path [left_file skipped "model:cell_a/min  10.4 % at min\ntodo:x  not built\n"]
    dict keys [bench::judged_models [left_models] min $path]
} -result cell_b

test left-out-other-corner {the same row leaves the cell judged at its other corners} -body {
    set path [left_file other "model:cell_a/min  10.4 % at min\n"]
    list [dict keys [bench::judged_models [left_models] max $path]] [dict keys [bench::judged_models [left_models] typ $path]]
} -result {{cell_a cell_b} {cell_a cell_b}}

test left-out-unlisted-na {a column that is NA without a row in the list fails} -body {
    bench::judged_models [left_models] min [left_file unlisted "todo:x  not built\n"]
} -returnCodes error -result {cell_a: [Voltage Range] is NA in column min, which signoff/pending does not leave out}

test left-out-listed-data {a listed column that still holds data fails, naming what it holds} -body {
    bench::judged_models [left_models] min [left_file data "model:cell_a/min  10.4 %\nmodel:cell_b/min  3 %\n"]
} -returnCodes error -result {cell_b: signoff/pending leaves out column min, but the file gives it in corners, pulldown}

test left-out-listed-value {a listed column whose C_comp alone is left fails} -body {
    set models [left_models]
    dict set models cell_a c_comp min 3
    bench::judged_models $models min [left_file value "model:cell_a/min  10.4 %\n"]
} -returnCodes error -result {cell_a: signoff/pending leaves out column min, but the file gives it in c_comp}

test left-out-garbled {a garbled pending list fails before any model is judged} -body {
    bench::judged_models [left_models] min [left_file garbled "model:cell_a  10.4 %\n"]
} -returnCodes error -match glob -result {*/pending:1: key 'model:cell_a' is not model:CELL/CORNER with a cell name and a corner of typ, min or max}

test left-out-missing {a missing pending list fails} -body {
    bench::judged_models [left_models] min [thrupad::left_out_models [file join [scratch bench_left_none] pending]]
} -returnCodes error -match glob -result {pending list */pending does not exist}

test sample-cell-missing {a cell of the sample that the file lacks, with no row in the list, fails} -body {
    bench::check_sample [left_models] {cell_a cell_b cell_c} [left_file sample_missing "model:cell_d/min  9 %\n"]
} -returnCodes error -result {cell_c of the sample is not in the file, and signoff/pending leaves none of its columns out}

test sample-cell-listed {a cell of the sample that the file lacks passes when the list names it} -body {
    bench::check_sample [left_models] {cell_c cell_a} [left_file sample_listed "model:cell_c/min  10.4 %\n"]
} -result {}

test sample-none {a file given by THRUPAD_IBIS has no sample to hold} -setup {
    set saved [array get ::env]
    set ::env(THRUPAD_IBIS) [file join [scratch bench_sample_none] x.ibs]
} -body {
    bench::expected_cells
} -cleanup {
    array unset ::env
    array set ::env $saved
} -result {}

cleanupTests

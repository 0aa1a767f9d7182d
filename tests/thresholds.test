# Receiver threshold bench
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench thresholds.tcl]

set written {0.5845 0.5935}

proc in_model {args} {
    dict merge {cell sg13g2_IOPadIn model_type Input corners {typ {vio 3.3 temp 25}}
        vinl {typ 0.5845} vinh {typ 0.5935}
        vinl_corners {typ typ min NA max NA} vinh_corners {typ typ min NA max NA}} $args
}

# signoff's variables for a typ run in a scratch folder
proc typ_env {folder} {
    set ::env(SIGNOFF_CORNER) typ
    set ::env(SIGNOFF_HEADER) [typ_header $folder]
    set ::env(SIGNOFF_NETLIST) [dict get [test_kit] netlist]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_IOVDD) 3.3
}

proc restore_env {saved} {
    array unset ::env SIGNOFF_*
    array unset ::env THRUPAD_IBIS
    array set ::env $saved
}

# unit-gain points of hand-made gain curves

# pad biases 2 mV apart from 0.580 V to 0.598 V
set biases {0.580 0.582 0.584 0.586 0.588 0.590 0.592 0.594 0.596 0.598}

proc gain_text {gains} {
    lmap point [thresholds::unit_gain $::biases $gains hand] {format %.5f $point}
}

test unit-gain-two {a gain of 0.6 then 1.4, and 1.8 then 0.2, passes 1 at 0.585 V and 0.595 V} -body {
    gain_text {0.01 0.1 0.6 1.4 40 540 30 1.8 0.2 0.02}
} -result {0.58500 0.59500}

test unit-gain-none {a gain that stays below 1 fails} -body {
    gain_text {0.01 0.1 0.3 0.6 0.9 0.8 0.5 0.2 0.1 0.01}
} -returnCodes error -result {hand: the AC gain passes 1 0 times (), expected once up and then once down}

test unit-gain-one {a gain that rises through 1 and stays above fails} -body {
    gain_text {0.01 0.1 0.6 1.4 40 540 30 10 5 2}
} -returnCodes error -result {hand: the AC gain passes 1 1 times (0.585 V up), expected once up and then once down}

test unit-gain-three {a gain that dips below 1 and rises again fails} -body {
    gain_text {0.1 0.6 1.4 40 0.5 540 30 10 5 2}
} -returnCodes error -result {hand: the AC gain passes 1 3 times (0.583 V up, 0.58797 V down, 0.588 V up), expected once up and then once down}

test unit-gain-notch {two crossings, down and then up, fail} -body {
    gain_text {5 3 1.5 0.5 0.1 0.1 0.5 1.5 3 5}
} -returnCodes error -result {hand: the AC gain passes 1 2 times (0.585 V down, 0.593 V up), expected once up and then once down}

test unit-gain-garbled {a gain that is not a number fails} -body {
    gain_text {0.01 0.1 0.6 1.4 40 5x0 30 1.8 0.2 0.02}
} -returnCodes error -result {hand: '5x0' is not a number}

test unit-gain-short {fewer gains than biases fail} -body {
    gain_text {0.01 0.1 0.6 1.4 40 540 30 1.8 0.2}
} -returnCodes error -result {hand: 10 points against 9 values, at least two pairs are needed}

test unit-gain-unsorted {biases that do not rise fail} -body {
    thresholds::unit_gain {0.580 0.582 0.581} {0.5 2 0.5} hand
} -returnCodes error -result {hand: the points do not rise at 0.581}

# figure of one model

proc figure {points ramps} {
    lassign [thresholds::model_figure hand $::written [dict create points $points ramps $ramps]] mv term
    list [format %.3f $mv] $term
}

test figure-ac-inside {AC points 4.9 mV below Vinl and 1 mV above Vinh} -body {
    figure {0.5796 0.5945} {0.589 0.589}
} -result {4.900 Vinl}

test figure-ac-past {AC points 1 mV below Vinl and 5.1 mV above Vinh} -body {
    figure {0.5835 0.5986} {0.589 0.589}
} -result {5.100 Vinh}

test figure-ac-both-orders {4.9 mV and 5.1 mV off, either way round} -body {
    list [figure {0.5796 0.5986} {0.589 0.589}] [figure {0.5794 0.5984} {0.589 0.589}]
} -result {{5.100 Vinh} {5.100 Vinl}}

test figure-ac-signs {AC points above Vinl and below Vinh count by their distance} -body {
    list [figure {0.5894 0.5986} {0.589 0.589}] [figure {0.5794 0.5886} {0.589 0.589}]
} -result {{5.100 Vinh} {5.100 Vinl}}

test band-inside-outside {ramp crossings on the band's ends and 0.01 mV past them} -body {
    lmap voltage {0.5845 0.58449 0.5935 0.59351} {
        format %.3f [thresholds::outside_mv $voltage 0.5845 0.5935]
    }
} -result {0.000 0.010 0.000 0.010}

test figure-ramp-outside {a ramp crossing just outside the band is the worst term, up and down} -body {
    list [figure {0.5845 0.5935} {0.59351 0.589}] [figure {0.5845 0.5935} {0.589 0.58449}] \
        [figure {0.5845 0.5935} {0.5935 0.5845}]
} -result {{0.010 {ramp up}} {0.010 {ramp down}} {0.000 Vinl}}

test worst-cells-both-orders {the larger cell figure is the worst in either order} -body {
    list [lindex [thresholds::summary {{0.4 sg13g2_IOPadIn} {2.5 sg13g2_IOPadInOut4mA}}] end] \
        [lindex [thresholds::summary {{2.5 sg13g2_IOPadInOut4mA} {0.4 sg13g2_IOPadIn}}] end]
} -result {{worst_mv = 2.5000} {worst_mv = 2.5000}}

test summary-cells {one figure line per cell, in lower case} -body {
    thresholds::summary {{0.4 sg13g2_IOPadIn} {2.5 sg13g2_IOPadInOut4mA}}
} -result {{worst_mv_sg13g2_iopadin = 0.4000} {worst_mv_sg13g2_iopadinout4ma = 2.5000} {worst_mv = 2.5000}}

# written thresholds

test written-typ {Vinl and Vinh of the typ column} -body {
    thresholds::written [in_model] typ
} -result {0.5845 0.5935}

test written-missing {a model without Vinl fails} -body {
    thresholds::written [dict remove [in_model] vinl] typ
} -returnCodes error -result {sg13g2_IOPadIn: Vinl is missing or NA at corner typ}

test written-no-line-typ {a model whose Vinl has no corners line fails at typ} -body {
    thresholds::written [dict remove [in_model] vinl_corners] typ
} -returnCodes error -result {sg13g2_IOPadIn: Vinl has no corners line, so its columns cannot be told apart}

test written-no-line-min {a model whose Vinh has no corners line fails at min} -body {
    thresholds::written [dict remove [in_model vinl {typ 0.5845 min 0.55}] vinh_corners] min
} -returnCodes error -result {sg13g2_IOPadIn: Vinh has no corners line, so its columns cannot be told apart}

test written-na-corner {a model whose corners line leaves its corner NA fails} -body {
    set model [in_model]
    dict set model vinl_corners {typ typ min NA max NA}
    dict set model vinh_corners {typ typ min NA max NA}
    thresholds::written $model min
} -returnCodes error -result {sg13g2_IOPadIn: Vinl is missing or NA at corner min}

test written-garbled {a Vinh that is not a number fails} -body {
    thresholds::written [in_model vinh {typ 0.59x}] typ
} -returnCodes error -result {sg13g2_IOPadIn: Vinh '0.59x' in column typ is not a number}

test written-reversed {a Vinl above Vinh fails} -body {
    thresholds::written [in_model vinl {typ 0.5935} vinh {typ 0.5845}] typ
} -returnCodes error -result {sg13g2_IOPadIn: Vinl 0.5935 V is not below Vinh 0.5845 V in column typ}

# models judged

test receivers-mixed {Output and 3-state models are skipped, Input and I/O kept} -body {
    set models [dict create \
        sg13g2_IOPadOut16mA {cell sg13g2_IOPadOut16mA model_type Output} \
        sg13g2_IOPadInOut4mA {cell sg13g2_IOPadInOut4mA model_type I/O} \
        sg13g2_IOPadTriOut4mA {cell sg13g2_IOPadTriOut4mA model_type 3-state} \
        sg13g2_IOPadIn {cell sg13g2_IOPadIn model_type Input}]
    dict keys [thresholds::receivers $models]
} -output "thresholds: sg13g2_IOPadOut16mA is Output, no receiver to judge
thresholds: sg13g2_IOPadTriOut4mA is 3-state, no receiver to judge
" -result {sg13g2_IOPadInOut4mA sg13g2_IOPadIn}

test receivers-none {models without an Input or I/O model fail} -body {
    thresholds::receivers {sg13g2_IOPadOut16mA {cell sg13g2_IOPadOut16mA model_type Output}}
} -output "thresholds: sg13g2_IOPadOut16mA is Output, no receiver to judge\n" \
    -returnCodes error -result {the file holds no Input or I/O model judged at this corner, so no threshold can be judged}

test file-no-receiver {the bench fails on a written file that holds the 16 mA output pad alone} -setup {
    set saved [array get ::env]
    typ_env [scratch thresholds_no_receiver]
    set ::env(THRUPAD_IBIS) [written_file thresholds_out16]
} -body {
    list [catch {exec [info nameofexecutable] [file join $::test_root bench thresholds.tcl]} message] $message
} -cleanup {
    restore_env $saved
} -result {1 {thresholds: sg13g2_IOPadOut16mA is Output, no receiver to judge
thresholds: the file holds no Input or I/O model judged at this corner, so no threshold can be judged}}

# crossings of p2c

test switch-one {a coarse sweep that crosses 0.6 V once gives its pad voltage} -body {
    format %.4f [thresholds::switch_point {0.57 0.58 0.59 0.60} {0 0.2 1.0 1.2} 0.6 hand]
} -result 0.5850

test switch-three {a coarse sweep that crosses 0.6 V three times fails} -body {
    thresholds::switch_point {0.57 0.58 0.59 0.60} {0 1.0 0.2 1.2} 0.6 hand
} -returnCodes error -result {hand: p2c passes 0.6 V 3 times on the coarse sweep (0.576 V up, 0.585 V down, 0.594 V up), expected once}

# pad from 0.5 V up to 0.7 V at 2 s and back; p2c rises from 1 s to 2 s and falls from 3 s to 4 s
set ramp_times {0 1 2 3 4}
set ramp_pads {0.5 0.6 0.7 0.6 0.5}

test ramp-both {the pad voltages at the p2c crossings up and down} -body {
    lmap voltage [thresholds::ramp_crossings $ramp_times $ramp_pads {0 0 1.2 1.2 0} 0.6 2 hand] {
        format %.3f $voltage
    }
} -result {0.650 0.550}

test ramp-no-fall {a p2c that does not fall on the way down fails} -body {
    thresholds::ramp_crossings $ramp_times $ramp_pads {0 0 1.2 1.2 1.2} 0.6 2 hand
} -returnCodes error -result {hand: p2c passes 0.6 V 1 times (1.5 s up), expected once on the way up and once on the way down}

test ramp-late {a p2c that crosses twice after the turn fails} -body {
    thresholds::ramp_crossings $ramp_times $ramp_pads {0 0 0 1.2 0} 0.6 2 hand
} -returnCodes error -result {hand: p2c passes 0.6 V 2 times (2.5 s up, 3.5 s down), expected once on the way up and once on the way down}

# appended AC rows

test rows-garbled {an AC row that is not a number fails} -body {
    set path [write_text [file join [scratch thresholds_rows] ac.txt] " 1.0e+03  5.0e-01 \n 1.0e+03  1.2e+0x \n"]
    thresholds::read_rows $path 2 2
} -returnCodes error -match glob -result {ngspice output */ac.txt line 2: '1.2e+0x' is not a number}

test rows-count {a file with fewer rows than biases fails} -body {
    set path [write_text [file join [scratch thresholds_rows] ac.txt] " 1.0e+03  5.0e-01 \n"]
    thresholds::read_rows $path 2 2
} -returnCodes error -match glob -result {ngspice output */ac.txt: 1 rows, expected 2}

test biases-grid {161 AC biases 0.5 mV apart, from 40 mV below the switch on its 0.5 mV grid} -body {
    set biases [thresholds::ac_biases 0.58519]
    list [llength $biases] [lindex $biases 0] [lindex $biases 80] [lindex $biases end]
} -result {161 0.545000 0.585000 0.625000}

# real runs of IOPadIn at typ

test real-iopadin {IOPadIn at typ: AC unit-gain points within 5 mV of 0.5845 V and 0.5935 V, ramp crossings between them} -setup {
    set saved [array get ::env]
    set folder [scratch thresholds_real]
    typ_env $folder
} -body {
    set start [clock milliseconds]
    set measured [thresholds::measure [in_model] 3.3 $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) 1.2]
    lassign [dict get $measured points] lower upper
    lassign [dict get $measured ramps] up down
    puts [format "thresholds.test: IOPadIn AC unit gain %.5f V and %.5f V, ramp crossings %.5f V up and %.5f V down, %.1f s" \
        $lower $upper $up $down [expr {([clock milliseconds] - $start) / 1e3}]]
    list [expr {abs($lower - 0.5845) < 5e-3}] [expr {abs($upper - 0.5935) < 5e-3}] \
        [expr {$up > 0.5845 && $up < 0.5935}] [expr {$down > 0.5845 && $down < 0.5935}]
} -cleanup {
    restore_env $saved
} -result {1 1 1 1}

test real-bench {the bench on a written file of IOPadIn prints its figures and passes} -setup {
    set saved [array get ::env]
    typ_env [scratch thresholds_bench]
    set path [file join [scratch thresholds_ibis] thresholds_in.ibs]
    thrupad::write_ibs_file [list [in_model vinl {typ 0.5845 min 0.5567 max 0.6080} \
        vinh {typ 0.5935 min 0.5645 max 0.6194} \
        corners {typ {vio 3.3 temp 25} min {vio 3.0 temp 125} max {vio 3.6 temp -40}}]] $path ihp-sg13g2 thresholds
    set ::env(THRUPAD_IBIS) $path
} -body {
    set output [exec [info nameofexecutable] [file join $::test_root bench thresholds.tcl]]
    puts "thresholds.test: bench output\n$output"
    set figures {}
    foreach name {worst_mv_sg13g2_iopadin worst_mv} {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
            lappend figures [expr {$value < 5}]
        }
    }
    set figures
} -cleanup {
    restore_env $saved
} -result {1 1}

test real-bench-no-line {the bench on a file whose Vinl stands under [Model] alone, without a corners line, fails at typ} -setup {
    set saved [array get ::env]
    typ_env [scratch thresholds_bench_no_line]
    set path [file join [scratch thresholds_ibis_no_line] thresholds_in.ibs]
    thrupad::write_ibs_file [list [in_model]] $path ihp-sg13g2 thresholds
    set ::env(THRUPAD_IBIS) $path
} -body {
    list [catch {exec [info nameofexecutable] [file join $::test_root bench thresholds.tcl]} output] \
        [regexp {Vinl has no corners line} $output]
} -cleanup {
    restore_env $saved
} -result {1 1}

cleanupTests

# C_comp: extraction, second method and formula
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench ccomp.tcl]

set linear [file join $test_root tests cases linear_cap.spi]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test extract-linear-off {C_comp of a linear 1 pF off pad reads 1 pF within 1%} -body {
    thrupad::kit ihp-sg13g2 -netlist $linear
    set model [thrupad::extract -cell sg13g2_IOPadTriOut4mA -tables ccomp]
    within [dict get $model c_comp typ] 1e-12 0.01
} -result 1

test extract-linear-output {C_comp of a linear 1 pF Output pad with 300 ohm reads 1 pF within 1%} -body {
    thrupad::kit ihp-sg13g2 -netlist $linear
    set model [thrupad::extract -cell sg13g2_IOPadOut16mA -tables ccomp]
    within [dict get $model c_comp typ] 1e-12 0.01
} -result 1

# second method on the linear pads, with an empty corner header
proc second_method {cell type} {
    set folder [scratch ccomp_$cell]
    set header [write_text [file join $folder header.spice] "* no models\n"]
    set model [dict create cell $cell model_type $type]
    ccomp::measure $model 3.3 $folder $header $::linear 1.2
}

test bench-linear-ramp {the ramp reads a linear 1 pF off pad as 1 pF within 1%} -body {
    within [second_method sg13g2_IOPadTriOut4mA 3-state] 1e-12 0.01
} -result 1

test bench-linear-steps {the steps read a linear 1 pF pad with 300 ohm as 1 pF within 1%} -body {
    within [second_method sg13g2_IOPadOut16mA Output] 1e-12 0.01
} -result 1

test formula-inside {4.9% apart is inside the bound} -body {
    format %.2f [ccomp::error_pct 1.049e-12 1e-12]
} -result 4.90

test formula-past {5.1% apart is past the bound} -body {
    format %.2f [ccomp::error_pct 0.949e-12 1e-12]
} -result 5.10

test formula-nonpositive {a measured capacitance that is not positive fails} -body {
    ccomp::error_pct 1e-12 0.0
} -returnCodes error -result {measured capacitance 0.0 is not positive}

test worst-both-orders {the larger error is picked in either order} -body {
    list [bench::worst {{0.4 a} {2.5 b}}] [bench::worst {{2.5 b} {0.4 a}}]
} -result {{2.5 b} {2.5 b}}

test written-missing {a model whose C_comp has no corners line fails, since its columns cannot be told apart} -body {
    ccomp::written {cell hand c_comp {typ 1e-12}} min
} -returnCodes error -result {hand: C_comp has no corners line, so its columns cannot be told apart}

test written-missing-typ {a model whose C_comp has no corners line fails at typ too} -body {
    ccomp::written {cell hand c_comp {typ 1e-12}} typ
} -returnCodes error -result {hand: C_comp has no corners line, so its columns cannot be told apart}

test written-na {a model whose corners line leaves its corner NA fails} -body {
    ccomp::written {cell hand c_comp {typ 1e-12} c_comp_corners {typ typ min NA max NA}} min
} -returnCodes error -result {hand: C_comp is missing or NA at corner min}

test written-by-corner {the value of the corner is found through its corners line} -body {
    ccomp::written {cell hand c_comp {typ 1e-12 min 3e-12 max 2e-12} c_comp_corners {typ typ min max max min}} min
} -result 3e-12

# hand-made step response: 50 mV step at 1 ns, 1 pF charged as a 0.1 ns
# triangle pulse, and 10 mS of DC slope (0.5 mA more after the step)
proc synthetic_step {} {
    set times {}
    set currents {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-12}]
        set current 2e-3
        if {$t > 1e-9} {
            set current [expr {$current + 0.5e-3 * min(1.0, ($t - 1e-9) / 10e-12)}]
        }
        set pulse [expr {$t - 1e-9}]
        if {$pulse > 0 && $pulse < 0.1e-9} {
            # peak 1 mA over 0.1 ns holds 50 fC
            set current [expr {$current + 1e-3 * (1.0 - abs($pulse - 0.05e-9) / 0.05e-9)}]
        }
        lappend times $t
        lappend currents $current
    }
    return [list $times $currents]
}

test step-hand {the step charge less the DC charge gives 1 pF on a hand-made response} -body {
    lassign [synthetic_step] times currents
    within [ccomp::step_capacitance $times $currents] 1e-12 0.01
} -result 1

test ramp-hand {charge over swing: 0.33 uA for 100 ns over 3.3 V is 10 fF} -body {
    set times {0 10e-9 110e-9 120e-9}
    set currents {0 0.33e-6 0.33e-6 0}
    format %.4g [ccomp::ramp_capacitance $times $currents 3.3]
} -result 1.05e-14

test integral-from {integration starts inside an interval} -body {
    format %.4g [ccomp::integral {0 1 2} {0 2 2} 0.5]
} -result 2.75

test swing-mean {the swing mean is the trapezoid over unequal values} -body {
    # (1 x 1.5 + 2 x 3.5) / 3
    format %.6g [thrupad::swing_mean {0 1 3} {1.0 2.0 5.0}]
} -result 2.83333

test swing-mean-unsorted {biases that do not rise fail} -body {
    thrupad::swing_mean {0 2 1} {1 1 1}
} -returnCodes error -result {swing_mean: biases do not rise at 1 V}

test swing-mean-mismatch {unequal lists fail} -body {
    thrupad::swing_mean {0 1} {1}
} -returnCodes error -result {swing_mean: 2 biases against 1 values}

test ccomp-garbled-output {a C_comp output with a garbled value fails} -body {
    set folder [scratch ccomp_garbled]
    write_text [file join $folder ccomp_off.txt] "bias c\n0 1.2E-13\n1.65 1.1E-1x\n"
    thrupad::ccomp_value $folder off
} -returnCodes error -match glob -result {ngspice output */ccomp_off.txt line 3: '1.1E-1x' is not a number}

test ccomp-negative {a negative capacitance fails} -body {
    set folder [scratch ccomp_negative]
    write_text [file join $folder ccomp_off.txt] "bias c\n0 1.2E-13\n1.65 -1.1E-13\n"
    thrupad::ccomp_value $folder off
} -returnCodes error -match glob -result {*/ccomp_off.txt: capacitance -1.1E-13 is not positive}

# driver inputs of the off state
proc ramp_alters {cell type} {
    set kit [test_kit]
    lassign [ccomp::deck [dict create cell $cell model_type $type] 3.3 header.spice \
        [dict get $kit netlist] 1.2] text
    regexp -all -inline -line {^alter V\S+} $text
}

test deck-input-inputs {the ramp of an Input pad sets no driver input, since IOPadIn has none} -body {
    ramp_alters sg13g2_IOPadIn Input
} -result {}

test deck-io-inputs {the ramp of an I/O pad turns its driver off} -body {
    ramp_alters sg13g2_IOPadInOut4mA I/O
} -result {{alter VEN} {alter VC2P}}

cleanupTests

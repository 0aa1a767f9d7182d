# Receiver thresholds and the Input and I/O models
source [file join [file dirname [info script]] common.tcl]

# hand transfer curves on a 1 mV grid from 0 to 1.2 V

proc grid {} {
    set inputs {}
    for {set i 0} {$i <= 1200} {incr i} {
        lappend inputs [expr {$i * 1e-3}]
    }
    return $inputs
}

# p2c = 0.6 (1 + tanh(k (V - switch))): peak gain 0.6 k at the switch, and unit gain
# where 0.6 k sech^2(k (V - switch)) = 1, so V = switch -+ acosh(sqrt(0.6 k)) / k.
# k = 100 gives acosh(sqrt(60)) / 100 = acosh(7.7460) / 100 = 27.375 mV, found at 27.38 mV
# from the slopes of the 1 mV grid.
proc step_curve {switch {gain 100.0}} {
    lmap input [grid] {expr {0.6 * (1.0 + tanh($gain * ($input - $switch)))}}
}

test unit-gain-tanh {a tanh of peak gain 60 has its unit-gain points 27.375 mV either side of the switch} -body {
    lassign [thrupad::unit_gain_points [grid] [step_curve 0.59] hand] low high
    list [format %.2f [expr {1e3 * (0.59 - $low)}]] [format %.2f [expr {1e3 * ($high - 0.59)}]]
} -result {27.38 27.38}

test unit-gain-none {a curve of gain 0.5 everywhere has no unit-gain point} -body {
    thrupad::unit_gain_points [grid] [lmap input [grid] {expr {0.5 * $input}}] hand
} -returnCodes error -result {hand: the p2c transfer curve has 0 unit-gain points, expected two}

test unit-gain-one {a curve whose gain rises through 1 and stays above has one} -body {
    thrupad::unit_gain_points [grid] [lmap input [grid] {expr {$input * $input}}] hand
} -returnCodes error -result {hand: the p2c transfer curve has 1 unit-gain points (0.5000 V), expected two}

# the tanh step at 0.3 V, and from 1.0 V on a slope of 2, so the gain passes 1 three times
test unit-gain-three {a step followed by a steep ramp has three} -body {
    set outputs [lmap input [grid] value [step_curve 0.3] {
        expr {$value + ($input > 1.0 ? 2.0 * ($input - 1.0) : 0.0)}
    }]
    thrupad::unit_gain_points [grid] $outputs hand
} -returnCodes error -match glob -result {hand: the p2c transfer curve has 3 unit-gain points (*), expected two}

test unit-gain-garbled {a voltage that is no number fails} -body {
    thrupad::unit_gain_points {0 0.001 x} {0 0 0} hand
} -returnCodes error -result {hand: 'x' is not a number}

test unit-gain-short {three pad voltages against two p2c voltages fail} -body {
    thrupad::unit_gain_points {0 0.001 0.002} {0 0} hand
} -returnCodes error -result {hand: 3 pad voltages against 2 p2c voltages}

# hysteresis on hand sweeps

# wrdata files of an up and a down sweep that switch at the given pad voltages
proc sweep_folder {name up down} {
    set folder [scratch receiver_$name]
    foreach direction {up down} switch [list $up $down] {
        set inputs [grid]
        if {$direction eq "down"} {
            set inputs [lreverse $inputs]
        }
        set lines {"v-sweep v(p2c)"}
        foreach input $inputs {
            lappend lines [format "%.6e %.9e" $input [expr {0.6 * (1.0 + tanh(100.0 * ($input - $switch)))}]]
        }
        write_text [file join $folder vin_$direction.txt] "[join $lines \n]\n"
    }
    return $folder
}

# Rising sweep switching at 0.62 V and falling at 0.56 V: Vinl is the falling sweep's lower
# point, 0.56 - 0.027375, and Vinh the rising sweep's upper point, 0.62 + 0.027375.
test hysteresis-thresholds {a receiver with hysteresis gets Vinl from the falling sweep and Vinh from the rising one} -body {
    lassign [thrupad::receiver_thresholds [sweep_folder wide 0.62 0.56] hand typ] low high
    list [format %.1f [expr {1e3 * $low}]] [format %.1f [expr {1e3 * $high}]]
} -result {532.6 647.4}

test hysteresis-reversed {the same sweeps exchanged give the same band} -body {
    lassign [thrupad::receiver_thresholds [sweep_folder reversed 0.56 0.62] hand typ] low high
    list [format %.1f [expr {1e3 * $low}]] [format %.1f [expr {1e3 * $high}]]
} -result {532.6 647.4}

test hysteresis-missing {a missing down sweep fails with its path} -body {
    set folder [sweep_folder missing 0.6 0.6]
    file delete [file join $folder vin_down.txt]
    thrupad::receiver_thresholds $folder hand typ
} -returnCodes error -match glob -result {ngspice output */vin_down.txt does not exist}

# writer and reader

proc input_model {low high} {
    dict create cell sg13g2_IOPadIn model_type Input \
        corners {typ {vio 3.3 temp 25}} c_comp {typ 110e-15} vinl [list typ $low] vinh [list typ $high] \
        gnd_clamp {typ {{-3.3 -0.1} {-0.5 -1e-4} {0 0} {3.3 1e-9}}} \
        power_clamp {typ {{-3.3 0.1} {-0.5 1e-4} {0 0}}}
}

proc input_file {name model} {
    set path [file join [scratch receiver_$name] $name.ibs]
    thrupad::write_ibs_file [list $model] $path ihp-sg13g2
    return $path
}

test vin-round-trip {Vinl and Vinh are written under [Model] and read back} -body {
    set path [input_file round [input_model 0.584597 0.593107]]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [regexp -all -line {^Vin[lh] +=} [thrupad::read_file $path]] \
        [format %.6g [dict get $model vinl typ]] [format %.6g [dict get $model vinh typ]]
} -result {2 0.584597 0.593107}

test vin-order-inside {Vinl 1 uV below Vinh reads} -body {
    set path [input_file inside [input_model 0.593106 0.593107]]
    format %.6g [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn vinl typ]
} -result 0.593106

test vin-order-equal {Vinl equal to Vinh fails} -body {
    thrupad::read_ibs [input_file equal [input_model 0.593107 0.593107]]
} -returnCodes error -match glob -result {*\[Model\] sg13g2_IOPadIn has Vinl 0.593107 V, not below its Vinh 0.593107 V}

test vin-order-swapped {Vinl above Vinh fails} -body {
    thrupad::read_ibs [input_file swapped [input_model 0.593107 0.584597]]
} -returnCodes error -match glob -result {*has Vinl 0.593107 V, not below its Vinh 0.584597 V}

test vin-missing {an Input model without Vinh fails} -body {
    thrupad::read_ibs [input_file missing [dict remove [input_model 0.58 0.59] vinh]]
} -returnCodes error -match glob -result {*\[Model\] sg13g2_IOPadIn of Model_type Input has no Vinh}

test vin-garbled {a Vinl that is no number fails at its line} -body {
    set path [input_file garbled [input_model 0.58 0.59]]
    write_text $path [regsub -line {^Vinl +=.*$} [thrupad::read_file $path] {Vinl            = low}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: 'low' is not a number}

test vin-other-corner {the writer refuses a Vinl at min and max without typ, since typ's value is the one [Model] gives} -body {
    set model [input_model 0.58 0.59]
    dict set model vinl {min 0.57 max 0.60}
    input_file corner $model
} -returnCodes error -result {sg13g2_IOPadIn: Vinl has no typ value}

test vin-unknown-corner {the writer refuses a Vinl at a corner that is no IBIS column} -body {
    set model [input_model 0.58 0.59]
    dict set model vinl slow 0.57
    input_file unknown $model
} -returnCodes error -result {sg13g2_IOPadIn: Vinl is given at typ, slow; it is written at typ alone,\
    with one other corner or at all three corners}

# extraction of the Input pad and an I/O pad

proc extracted {cell {tables {}}} {
    test_kit
    if {[llength $tables]} {
        return [thrupad::extract -cell $cell -tables $tables -jobs 2]
    }
    return [thrupad::extract -cell $cell -jobs 2]
}

test vin-input-pad {IOPadIn at typ has its unit-gain points within 1 mV of 0.5846 V and 0.5931 V} -body {
    set model [extracted sg13g2_IOPadIn thresholds]
    puts "receiver.test: IOPadIn Vinl [format %.4f [dict get $model vinl typ]] V, Vinh [format %.4f [dict get $model vinh typ]] V"
    list [expr {abs([dict get $model vinl typ] - 0.5846) < 1e-3}] [expr {abs([dict get $model vinh typ] - 0.5931) < 1e-3}]
} -result {1 1}

# The thresholds part runs ahead of the transients, after which the sweep of InOut30mA
# once found a second solution 35 mV low.
test vin-after-every-set {InOut30mA with every table set gives the thresholds of the thresholds set alone} -body {
    set alone [extracted sg13g2_IOPadInOut30mA thresholds]
    set full [extracted sg13g2_IOPadInOut30mA]
    list [expr {abs([dict get $full vinl typ] - [dict get $alone vinl typ]) < 1e-5}] \
        [expr {abs([dict get $full vinh typ] - [dict get $alone vinh typ]) < 1e-5}]
} -result {1 1}

test vin-output-pad {an Output pad gets no thresholds} -body {
    dict exists [extracted sg13g2_IOPadOut16mA {iv thresholds}] vinl
} -result 0

# hand check of the Input pad's clamp

# IOPadIn with the pad held at -1.0 V by a source, the same supplies and 10 fF on p2c,
# and the current into the pad from ngspice's own operating point
proc hand_clamp_current {folder} {
    set kit [test_kit]
    set header [typ_header $folder]
    set text [join [list \
        "* hand check: IOPadIn held at -1.0 V" \
        ".lib overlay.lib substrate" ".lib overlay.lib diodes" \
        ".include $header" ".include [dict get $kit netlist]" \
        "VVDD vdd 0 1.2" "VIOVDD iovdd 0 3.3" "VPAD pad 0 -1.0" "CP2C p2c 0 10f" \
        "XPAD 0 vdd 0 iovdd p2c pad sg13g2_IOPadIn" \
        ".control" "set num_threads=1" "op" "let into = -i(vpad)" "echo \$&into > current.txt" ".endc" ".end"] \n]
    source [file join $::test_root bench common.tcl]
    bench::run [file join $folder hand] hand $text
    string trim [thrupad::read_file [file join $folder hand current.txt]]
}

# The rows are placed to 0.25 % of max(|I|, 2 mA), 5 uA or 6.5 % of the 78 uA here, so the
# written value is held to 10 % of the hand run, which still catches a factor of 2 or a sign.
test hand-gnd-clamp {the written [GND Clamp] at -1.0 V against a hand operating point, within 10 %} -body {
    set model [extracted sg13g2_IOPadIn]
    set written [thrupad::interp [dict get $model gnd_clamp typ] -1.0]
    set hand [hand_clamp_current [scratch receiver_hand]]
    puts "receiver.test: \[GND Clamp\] at -1.0 V written [format %.4e $written] A, hand run [format %.4e $hand] A"
    list [expr {$written < 0}] [expr {abs($written - $hand) < 0.1 * abs($hand)}]
} -result {1 1}

test io-keywords {the written InOut30mA model reads back with every keyword of an I/O model} -body {
    test_kit
    set path [thrupad::write_ibs -cells sg13g2_IOPadInOut30mA -out [file join [scratch receiver_io] io.ibs] -jobs 2]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadInOut30mA]
    set found {}
    foreach key {model_type enable pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling} {
        if {[dict exists $model $key]} {
            lappend found $key
        }
    }
    list [dict get $model model_type] [dict get $model enable] $found [llength [dict get $model rising typ]]
} -result {I/O Active-High {model_type enable pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling} 2}

cleanupTests

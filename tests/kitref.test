# Kit reference bench
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench kitref.tcl]

set kit_thresholds {
    input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0
    slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 10.0
    slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 90.0
    slew_derate_from_library 1.0
}

# thresholds of the project's own reference file
set other_thresholds {
    input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0
    output_threshold_pct_rise 45.0 output_threshold_pct_fall 55.0
    slew_lower_threshold_pct_rise 10.0 slew_lower_threshold_pct_fall 20.0
    slew_upper_threshold_pct_rise 90.0 slew_upper_threshold_pct_fall 80.0
    slew_derate_from_library 0.5
}

proc kit_file {} {
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib
}

proc ps {value} {
    format %.3f [expr {1e12 * $value}]
}

# measurement on hand waveforms

# c2p ramps 0 V to 1 V from 0 to 100 ps; the pad ramps 0 V to 2 V from 200 ps to 1200 ps.
# With 50 % and 10 % to 90 %: input at 50 ps, pad at 700 ps, delay 650 ps, transition 800 ps.
# With the other thresholds (input 40 %, output 45 %, 10 % to 90 %, derate 0.5): input at
# 40 ps, pad at 650 ps, delay 610 ps, transition 800 / 0.5 = 1600 ps.
set hand_rising [list {0 100e-12 200e-12 1200e-12 2000e-12} {0 0 0 2 2} {0 1 1 1 1}]

# The falling pad ramps 2 V to 0 V from 200 ps to 1200 ps while c2p falls 1 V to 0 V.
# Liberty thresholds are shares of the rail-to-rail voltage, so with the other thresholds
# the input crosses 0.6 V at 40 ps and the pad 1.1 V (55 %) at 650 ps, and the pad falls
# from 1.6 V (80 %) to 0.4 V (20 %) from 400 ps to 1000 ps: 610 ps and 600 / 0.5 = 1200 ps.
# Shares of the swing from its start would give the pad's 55 % at 0.9 V and 750 ps.
set hand_falling [list {0 100e-12 200e-12 1200e-12 2000e-12} {2 2 2 0 0} {1 0 0 0 0}]

test measure-kit-thresholds {a rising pad with the kit's thresholds} -body {
    set figures [kitref::measure $hand_rising 1.0 rising $kit_thresholds hand]
    list [ps [dict get $figures delay]] [ps [dict get $figures transition]]
} -result {650.000 800.000}

test measure-other-thresholds-rising {the reference file's rising thresholds and derating} -body {
    set figures [kitref::measure $hand_rising 1.0 rising $other_thresholds hand]
    list [ps [dict get $figures delay]] [ps [dict get $figures transition]]
} -result {610.000 1600.000}

test measure-other-thresholds-falling {the falling thresholds are taken for a falling edge} -body {
    set figures [kitref::measure $hand_falling 1.0 falling $other_thresholds hand]
    list [ps [dict get $figures delay]] [ps [dict get $figures transition]]
} -result {610.000 1200.000}

test measure-wrong-direction {a pad that falls on a rising edge fails} -body {
    kitref::measure $hand_falling 1.0 rising $kit_thresholds hand
} -returnCodes error -result {hand: the pad moves from 2 V to 0 V, which is no rising edge}

test measure-input-short {an input that never reaches its threshold fails} -body {
    lassign $hand_rising times pads
    kitref::measure [list $times $pads {0 0.3 0.3 0.3 0.3}] 1.0 rising $kit_thresholds hand
} -returnCodes error -result {hand: the waveform never crosses 0.5 V}

# input ramp

test ramp-kit {0.02 ns between 10 % and 90 % is a 25 ps ramp} -body {
    ps [kitref::ramp_time 20e-12 rising $kit_thresholds]
} -result 25.000

test ramp-other {0.02 ns derated by 0.5 between 20 % and 80 % of a falling input is a 16.667 ps ramp} -body {
    ps [kitref::ramp_time 20e-12 falling $other_thresholds]
} -result 16.667

# kit points

test points-kit-out16 {Out16mA at 0.02 ns: six loads from 1 pF to 15 pF and the kit's first values} -body {
    lassign [kitref::points [thrupad::read_liberty [kit_file]] sg13g2_IOPadOut16mA] transition loads values
    list [ps $transition] [llength $loads] [format %g [lindex $loads 0]] [format %g [lindex $loads end]] \
        [ps [lindex [dict get $values delay rising] 0]] [ps [lindex [dict get $values transition falling] end]]
} -result {20.000 6 1e-12 1.5e-11 1482.190 3268.460}

test points-axes-differ {a cell whose cell_fall has its own axes fails} -body {
    set library [thrupad::read_liberty [file join $test_root tests cases liberty pad_reference.lib]]
    kitref::points $library pad_out
} -returnCodes error -match glob -result {*pad_reference.lib: the cell_fall table of pad_out has other axes than the cell's first table}

test points-no-arc {a cell without a c2p to pad arc fails} -body {
    kitref::points [thrupad::read_liberty [kit_file]] sg13g2_IOPadIn
} -returnCodes error -match glob -result {*: cell sg13g2_IOPadIn has no cell_rise from c2p to pad}

test liberty-wrong-supply {the typ file refuses a run at 1.5 V} -body {
    kitref::liberty typ 1.5 3.3 25
} -returnCodes error -match glob -result {*sg13g2_io_typ_1p2V_3p3V_25C.lib: nom_voltage is 1.2, the typ run has 1.5}

test liberty-wrong-temperature {the typ file refuses a run at 125 C} -body {
    kitref::liberty typ 1.2 3.3 125
} -returnCodes error -match glob -result {*: nom_temperature is 25.0, the typ run has 125}

test liberty-unknown-corner {a corner without a kit file fails} -body {
    kitref::liberty nokit 1.2 3.3 25
} -returnCodes error -result {no kit timing file for corner nokit}

# hand check of the transistor delay

# Out16mA into 1 pF with c2p rising in 25 ps, the kit's 0.02 ns between 10 % and 90 %,
# measured by ngspice's own meas at 0.6 V on c2p and 1.65 V on the pad, half of the 3.3 V
# swing that a capacitive load gives.
proc hand_delay {folder header netlist} {
    set text [join [list \
        "* hand check: Out16mA into 1 pF, c2p rising in 25 ps" \
        ".lib overlay.lib substrate" ".lib overlay.lib diodes" \
        ".include $header" ".include $netlist" \
        "VVDD vdd 0 1.2" "VIOVDD iovdd 0 3.3" "VC2P c2p 0 pwl(0 0 25p 1.2)" "CLOAD pad 0 1p" \
        "XPAD 0 vdd 0 iovdd c2p pad sg13g2_IOPadOut16mA" \
        ".control" "set num_threads=1" "tran 1p 6n 0 5p" \
        "meas tran tin when v(c2p)=0.6 rise=1" "meas tran tout when v(pad)=1.65 rise=1" \
        "let delay = tout - tin" "echo \$&delay > delay.txt" ".endc" ".end"] \n]
    bench::run $folder hand $text
    string trim [thrupad::read_file [file join $folder delay.txt]]
}

test hand-delay-rising {the bench's transistor delay at 1 pF and 0.02 ns against a hand-written run, and the falling delay is apart} -setup {
    set folder [scratch kitref_hand]
    set header [typ_header $folder]
    set netlist [dict get [test_kit] netlist]
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
} -body {
    set hand [hand_delay [file join $folder hand] $header $netlist]
    set model {cell sg13g2_IOPadOut16mA model_type Output}
    set ramps [dict create rising [kitref::ramp_time 20e-12 rising $kit_thresholds] \
        falling [kitref::ramp_time 20e-12 falling $kit_thresholds]]
    set traces [bench::settled_runs {{rising 1e-12} 6e-9 {falling 1e-12} 6e-9} \
        [list kitref::deck $model $ramps $header $netlist 1.2 3.3] [file join $folder kitref] Out16mA]
    set rising [dict get [kitref::measure [dict get $traces {rising 1e-12}] 1.2 rising $kit_thresholds bench] delay]
    set falling [dict get [kitref::measure [dict get $traces {falling 1e-12}] 1.2 falling $kit_thresholds bench] delay]
    puts "kitref.test: hand [ps $hand] ps, bench rising [ps $rising] ps, falling [ps $falling] ps"
    list [expr {abs($rising - $hand) < 2e-12}] [expr {abs($falling - $hand) > 50e-12}]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {1 1}

# settling rounds

# RC deck of 1 kohm and 1 pF behind a 1 ns ramp: the pad stays outside 0.1 % of its
# swing until about 1 + 6.9 = 7.9 ns, so a window needs 1.2 times that, about 9.5 ns
proc rc_deck {stops} {
    set lines {"* settling rounds: 1 kohm and 1 pF" "VC2P c2p 0 pwl(0 0 1n 1.2)" "R1 c2p pad 1k" "C1 pad 0 1p"
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"}
    set files {}
    dict for {key stop} $stops {
        lappend lines {*}[bench::tran_lines 1e-12 $stop 5e-12 "v(pad) v(c2p)"] "wrdata $key.txt v(pad) v(c2p)" "destroy all"
        dict set files $key $key.txt
    }
    lappend lines ".endc" ".end"
    list "[join $lines \n]\n" $files
}

test rounds-settle-third {a 3 ns window doubles twice, to 12 ns, where the pad has settled} -body {
    set traces [bench::settled_runs {edge 3e-9} rc_deck [file join [scratch rounds_third] rc] hand]
    format %.3g [lindex [dict get $traces edge] 0 end]
} -result 1.2e-08

test rounds-limit {a 2 ns window doubled twice, to 8 ns, has not settled and fails} -body {
    bench::settled_runs {edge 2e-9} rc_deck [file join [scratch rounds_limit] rc] hand
} -returnCodes error -match glob -result {hand edge, transistor pad after 3 windows: the pad settles within 0.1 % of its swing only at * s of the 8e-09 s window (*)}

cleanupTests

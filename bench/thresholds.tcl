#!/usr/bin/env tclsh
# Receiver threshold bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval thresholds {
    variable receiver_types {Input I/O}

    # driver inputs that hold an I/O pad off, in units of the core supply
    variable off_inputs {Input {} I/O {c2p_en 0 c2p 0}}

    # coarse sweep of the pad from 0 V to Vcc
    variable coarse_step 0.01

    # At its peak gain the receiver's high-gain stage has a pole near 0.9 MHz
    # (IOPadIn at typ), a time constant of about 180 ns against the 6 to 9 ns
    # delay of a 50 mV step. At 1 kHz neither that pole nor the 10 fF load
    # moves the gain by a millionth.
    variable ac_step 0.5e-3
    variable ac_reach 40e-3
    variable ac_frequency 1e3

    # The same pole makes the p2c crossing of a ramp lag the pad by up to the
    # rate times 180 ns: a 10 us ramp moved each crossing about 1.1 mV from
    # the DC switch point. Ramping 50 mV either side of the switch in 1 ms,
    # 0.1 mV/us, leaves about 0.02 mV.
    variable ramp_reach 50e-3
    variable ramp_time 1e-3
    variable ramp_hold 10e-6
    variable ramp_maximum 0.5e-6
}

# Written Vinl and Vinh of a model's column; missing, NA or garbled values fail
proc thresholds::written {model corner} {
    set cell [dict get $model cell]
    set values {}
    foreach key {vinl vinh} name {Vinl Vinh} {
        set value [bench::by_value $model $key $name $corner]
        if {![string is double -strict $value]} {
            error "$cell: $name '$value' in column $corner is not a number"
        }
        lappend values $value
    }
    lassign $values vinl vinh
    if {$vinl >= $vinh} {
        error "$cell: Vinl $vinl V is not below Vinh $vinh V in column $corner"
    }
    return $values
}

# Input and I/O models of a file; the others are skipped with a line, and a
# file without any fails, since then nothing is judged
proc thresholds::receivers {models} {
    variable receiver_types
    set result {}
    dict for {cell model} $models {
        set type [dict get $model model_type]
        if {$type ni $receiver_types} {
            puts "thresholds: $cell is $type, no receiver to judge"
            continue
        }
        dict set result $cell $model
    }
    if {![dict size $result]} {
        error "the file holds no Input or I/O model judged at this corner, so no threshold can be judged"
    }
    return $result
}

# Paired lists of numbers, rising in x: at least two points
proc thresholds::check_curve {xs ys where} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "$where: [llength $xs] points against [llength $ys] values, at least two pairs are needed"
    }
    foreach x $xs y $ys {
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "$where: '$value' is not a number"
            }
        }
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b <= $a} {
            error "$where: the points do not rise at $b"
        }
    }
}

# Where a sampled curve passes a level, by linear interpolation: {x rising} pairs
proc thresholds::crossings {xs ys level} {
    set result {}
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        if {($ya < $level) != ($yb < $level)} {
            set x [expr {$xa + ($xb - $xa) * ($level - $ya) / ($yb - $ya)}]
            lappend result [list $x [expr {$yb > $ya}]]
        }
    }
    return $result
}

proc thresholds::crossing_text {found unit} {
    join [lmap crossing $found {
        format "%.5g %s %s" [lindex $crossing 0] $unit [expr {[lindex $crossing 1] ? "up" : "down"}]
    }] {, }
}

# Pad voltage of the one p2c crossing of a level on the coarse sweep
proc thresholds::switch_point {pads p2cs level where} {
    check_curve $pads $p2cs $where
    set found [crossings $pads $p2cs $level]
    if {[llength $found] != 1} {
        error "$where: p2c passes [format %g $level] V [llength $found] times on the coarse sweep\
            ([crossing_text $found V]), expected once"
    }
    return [lindex $found 0 0]
}

# Unit-gain points of an AC gain curve: {lower upper}, where the gain passes 1
# on the way up and then on the way down
proc thresholds::unit_gain {biases gains where} {
    check_curve $biases $gains $where
    set found [crossings $biases $gains 1.0]
    if {[llength $found] != 2 || [lindex $found 0 1] != 1 || [lindex $found 1 1] != 0} {
        error "$where: the AC gain passes 1 [llength $found] times ([crossing_text $found V]),\
            expected once up and then once down"
    }
    return [list [lindex $found 0 0] [lindex $found 1 0]]
}

# Pad voltages at the p2c crossings of a level on a ramp up that turns down at
# time turn: {up down}. Each ramp must cross once.
proc thresholds::ramp_crossings {times pads p2cs level turn where} {
    check_curve $times $p2cs $where
    if {[llength $pads] != [llength $times]} {
        error "$where: [llength $times] times against [llength $pads] pad voltages"
    }
    set found [crossings $times $p2cs $level]
    if {[llength $found] != 2 || [lindex $found 0 0] > $turn || [lindex $found 1 0] < $turn} {
        error "$where: p2c passes [format %g $level] V [llength $found] times ([crossing_text $found s]),\
            expected once on the way up and once on the way down"
    }
    set table [thrupad::pairs $times $pads]
    return [lmap crossing $found {thrupad::interp $table [lindex $crossing 0]}]
}

# Distance of a pad voltage outside the written band, in mV; 0 inside
proc thresholds::outside_mv {voltage vinl vinh} {
    if {$voltage < $vinl} {
        return [expr {1e3 * ($vinl - $voltage)}]
    }
    if {$voltage > $vinh} {
        return [expr {1e3 * ($voltage - $vinh)}]
    }
    return 0.0
}

# Terms of one model in mV: {mv name} pairs
proc thresholds::terms {written points ramps} {
    lassign $written vinl vinh
    lassign $points lower upper
    lassign $ramps up down
    return [list \
        [list [expr {1e3 * abs($lower - $vinl)}] Vinl] \
        [list [expr {1e3 * abs($upper - $vinh)}] Vinh] \
        [list [outside_mv $up $vinl $vinh] "ramp up"] \
        [list [outside_mv $down $vinl $vinh] "ramp down"]]
}

# Figure lines of the cells from {mv cell} pairs, then the worst
proc thresholds::summary {results} {
    set lines {}
    foreach result $results {
        lassign $result mv cell
        lappend lines "worst_mv_[string tolower $cell] = [format %.4f $mv]"
    }
    lappend lines "worst_mv = [format %.4f [lindex [bench::worst $results] 0]]"
    return $lines
}

# Rows of a file that ngspice appended to, one per analysis, without names
proc thresholds::read_rows {path width count} {
    if {![file exists $path]} {
        error "ngspice output $path does not exist"
    }
    set rows {}
    set number 0
    foreach line [split [string trim [thrupad::read_file $path]] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "ngspice output $path line $number: [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "ngspice output $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        error "ngspice output $path: [llength $rows] rows, expected $count"
    }
    return $rows
}

proc thresholds::source_lines {model vcc header netlist vdd title} {
    set cell [dict get $model cell]
    lassign [bench::prologue "thru-pad thresholds bench: $cell, $title" $cell $header $netlist $vdd $vcc] lines instance
    lappend lines "VPAD pad 0 dc 0 ac 1" $instance
    return $lines
}

proc thresholds::coarse_deck {model vcc header netlist vdd} {
    variable off_inputs
    variable coarse_step
    set lines [source_lines $model $vcc $header $netlist $vdd "coarse sweep"]
    lappend lines ".control" "set num_threads=1" "set norefvalue" "set wr_singlescale" "set wr_vecnames" \
        {*}[bench::state_lines [dict get $off_inputs [dict get $model model_type]] $vdd] \
        "save v(p2c)" "dc VPAD 0 [format %.6g $vcc] [format %.6g $coarse_step]" "wrdata coarse.txt v(p2c)" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Pad biases of the AC runs, on a 0.5 mV grid around the switch
proc thresholds::ac_biases {switch} {
    variable ac_step
    variable ac_reach
    set centre [expr {$ac_step * round($switch / $ac_step)}]
    set count [expr {int(round($ac_reach / $ac_step))}]
    set biases {}
    for {set i -$count} {$i <= $count} {incr i} {
        lappend biases [format %.6f [expr {$centre + $i * $ac_step}]]
    }
    return $biases
}

# Pad voltage against time of the ramp: {times voltages}
proc thresholds::ramp_points {switch} {
    variable ramp_reach
    variable ramp_time
    variable ramp_hold
    set low [expr {$switch - $ramp_reach}]
    set high [expr {$switch + $ramp_reach}]
    set times {}
    set time 0.0
    foreach span [list 0 $ramp_hold $ramp_time $ramp_hold $ramp_time $ramp_hold] {
        lappend times [expr {$time + $span}]
        set time [expr {$time + $span}]
    }
    return [list $times [list $low $low $high $high $low $low]]
}

# AC runs at every bias, then the ramp up and down, in one deck
proc thresholds::fine_deck {model vcc header netlist vdd biases ramp} {
    variable off_inputs
    variable ac_frequency
    variable ramp_maximum
    set lines [source_lines $model $vcc $header $netlist $vdd "AC points and ramp"]
    lappend lines ".control" "set num_threads=1" "set norefvalue" "set wr_singlescale" \
        {*}[bench::state_lines [dict get $off_inputs [dict get $model model_type]] $vdd]

    # Append one row per bias; the run folder starts empty. No op runs beside
    # each AC, which solves its own operating point, since on the I/O pads
    # each one takes about 65 ms from scratch.
    lappend lines "set appendwrite"
    foreach bias $biases {
        lappend lines "alter VPAD dc=$bias" "ac lin 1 $ac_frequency $ac_frequency" \
            "wrdata ac.txt mag(v(p2c))" "destroy all"
    }

    lassign $ramp times voltages
    set pairs [join [lmap time $times voltage $voltages {format "%.9g %.9g" $time $voltage}]]
    lappend lines "unset appendwrite" "set wr_vecnames" \
        "alter VPAD dc=[format %.9g [lindex $voltages 0]]" "alter @VPAD\[pwl\] = \[ $pairs \]" \
        {*}[bench::tran_lines $ramp_maximum [lindex $times end] $ramp_maximum "v(pad) v(p2c)"] \
        "wrdata ramp.txt v(pad) v(p2c)" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Second measurement of one receiver: dict of switch, points {lower upper} and ramps {up down}
proc thresholds::measure {model vcc folder header netlist vdd} {
    variable coarse_step
    set cell [dict get $model cell]

    # Judge p2c at half the core supply. It swings rail to rail within 10 mV
    # of the switch, so this is also 50 % of its own swing, and unlike that
    # it does not hang on where a sweep or ramp stops.
    set level [expr {$vdd / 2.0}]

    # locate the switch on a coarse sweep
    set run [file join $folder $cell coarse]
    file delete -force $run
    bench::run $run coarse [coarse_deck $model $vcc $header $netlist $vdd]
    set path [file join $run coarse.txt]
    set data [thrupad::read_wrdata $path]
    set pads [lindex [dict get $data columns] 0]
    set expected [expr {int(round($vcc / $coarse_step)) + 1}]
    if {[llength $pads] != $expected} {
        error "$path: [llength $pads] points, expected $expected"
    }
    set switch [switch_point $pads [thrupad::vector $data v(p2c)] $level "$cell ($path)"]
    puts "thresholds: $cell p2c passes [format %g $level] V near [format %.4f $switch] V on the coarse sweep"
    flush stdout

    # run the AC points and the ramp
    set biases [ac_biases $switch]
    set ramp [ramp_points $switch]
    set run [file join $folder $cell fine]
    file delete -force $run
    bench::run $run fine [fine_deck $model $vcc $header $netlist $vdd $biases $ramp]

    # read the unit-gain points
    set gains [lmap row [read_rows [file join $run ac.txt] 2 [llength $biases]] {lindex $row 1}]
    set points [unit_gain $biases $gains "$cell AC gain ([file join $run ac.txt])"]

    # read the ramp crossings
    set path [file join $run ramp.txt]
    set data [thrupad::read_wrdata $path]
    set times [lindex [dict get $data columns] 0]
    bench::check_reached $path $times [lindex $ramp 0 end]
    set turn [lindex $ramp 0 3]
    set ramps [ramp_crossings $times [thrupad::vector $data v(pad)] [thrupad::vector $data v(p2c)] \
        $level $turn "$cell ramp ($path)"]
    return [dict create switch $switch points $points ramps $ramps]
}

# Worst term of one model, with its line: {mv term}
proc thresholds::model_figure {cell written measured} {
    lassign $written vinl vinh
    lassign [dict get $measured points] lower upper
    lassign [dict get $measured ramps] up down
    puts [format "thresholds: %s AC unit gain at %.5f V and %.5f V, written Vinl %.5f V and Vinh %.5f V" \
        $cell $lower $upper $vinl $vinh]
    puts [format "thresholds: %s ramp crossings at %.5f V up and %.5f V down" $cell $up $down]
    set terms [terms $written [dict get $measured points] [dict get $measured ramps]]
    set worst [bench::worst $terms]
    puts "thresholds: $cell [join [lmap term $terms {format "%s %.3f mV" [lindex $term 1] [lindex $term 0]}] {, }];\
        worst [lindex $worst 1]"
    return $worst
}

proc thresholds::main {} {
    lassign [bench::setup] corner models
    set receivers [receivers $models]

    # check every written column before the first run
    set written {}
    dict for {cell model} $receivers {
        dict set written $cell [written $model $corner]
        bench::vcc $model $corner
    }

    set results {}
    dict for {cell model} $receivers {
        puts "thresholds: $cell at $corner"
        flush stdout
        set measured [measure $model [bench::vcc $model $corner] $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
        lassign [model_figure $cell [dict get $written $cell] $measured] mv
        lappend results [list $mv $cell]
    }
    puts [join [summary $results] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main thresholds thresholds::main
}

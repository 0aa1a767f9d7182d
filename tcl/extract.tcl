# IBIS table extraction

namespace eval thrupad {
    # one dense sweep of the pad for every corner, and the axis of each table,
    # wide enough for the highest corner's Vcc of 3.6 V
    variable iv_low -4.2
    variable iv_high 7.2
    variable iv_step 0.01
    variable iv_axes {pulldown {-3.6 7.2} pullup {-3.6 7.2} gnd_clamp {-3.6 3.6} power_clamp {-3.6 0}}

    # placement: worst chord error over max(|I|, floor)
    variable iv_tolerance 0.0025
    variable iv_floor 2e-3

    # C_comp: biases from 0 to Vcc and the AC frequency
    variable ccomp_biases 21
    variable ccomp_frequency 1e6

    # waveforms: fixture, c2p edge, window, steps, settling band, table end and placement
    variable vt_fixture 50.0
    variable vt_edge 50e-12
    variable vt_window 15e-9
    variable vt_step 5e-12
    variable vt_settle 1e-3
    variable vt_margin 1.2
    variable vt_tolerance 2e-4
    variable vt_rows 1000

    # receiver thresholds: DC sweep step of the pad
    variable vin_step 1e-3

    # temperatures over which the kit's device models are characterised
    variable model_temps {-40 125}

    # Every DC and AC part runs ahead of the transients. After the transients the
    # DC sweep of an InOut pad with its driver off converged to a second solution,
    # with 1.1 mA from iovdd into the pad and both unit-gain points 35 mV low.
    variable table_sets {iv ccomp thresholds vt}

    # driver states of each model type: c2p_en and c2p, as 0 or 1
    variable driver_states {
        Output  {low {c2p 0} high {c2p 1}}
        3-state {off {c2p_en 0 c2p 0} low {c2p_en 1 c2p 0} high {c2p_en 1 c2p 1}}
        I/O     {off {c2p_en 0 c2p 0} low {c2p_en 1 c2p 0} high {c2p_en 1 c2p 1}}
        Input   {off {}}
    }
}

# Subcircuit call with the pad's ports on the deck's nets
proc thrupad::instance_line {pad cell} {
    set nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en c2p_en p2c p2c pad pad}
    set line "XPAD"
    foreach port [dict get $pad ports] {
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# c2p holds its dc value in the sweeps, and its edge from t = 0 in transients
proc thrupad::driver_lines {pad vcore} {
    variable vt_edge
    set lines {}
    set ports [dict get $pad ports]
    if {"c2p" in $ports} {
        lappend lines "VC2P c2p 0 dc 0 pwl(0 0 [format %.12g $vt_edge] $vcore)"
    }
    if {"c2p_en" in $ports} {
        lappend lines "VEN c2p_en 0 0"
    }
    if {"p2c" in $ports} {
        lappend lines "CP2C p2c 0 10f"
    }
    return [join $lines \n]
}

# Source settings of one driver state
proc thrupad::state_lines {pad state vcore} {
    variable driver_states
    set sources {c2p VC2P c2p_en VEN}
    set lines [list "* state $state"]
    dict for {input level} [dict get $driver_states [dict get $pad type] $state] {
        lappend lines "alter [dict get $sources $input] dc=[expr {$level * $vcore}]"
    }
    return $lines
}

# I-V part: one dc sweep and wrdata per driver state, from low to high
proc thrupad::iv_sweeps {pad vcore vio {range {}} {suffix ""}} {
    variable driver_states
    variable iv_step
    lassign [expr {[llength $range] ? $range : [sweep_range $vio]}] low high
    set points [expr {int(round(($high - $low) / $iv_step)) + 1}]
    set stop [expr {$high + $iv_step / 2.0}]

    set lines {}
    set outputs {}
    foreach state [dict keys [dict get $driver_states [dict get $pad type]]] {
        lappend lines {*}[state_lines $pad $state $vcore] \
            "dc VPAD [format %.12g $low] [format %.12g $stop] [format %.12g $iv_step]" \
            "wrdata iv_$state$suffix.txt i(vpad)" \
            "destroy all"
        dict set outputs iv_$state$suffix.txt $points
    }
    return [list [join $lines \n] $outputs]
}

# Axes of the I-V tables at a pad supply: the shared axes from the corners'
# span of 3.0 V to 3.6 V, and the point's own -Vcc to 2 Vcc outside it
proc thrupad::point_axes {vio} {
    variable iv_axes
    if {$vio >= 3.0 - 1e-9 && $vio <= 3.6 + 1e-9} {
        return $iv_axes
    }
    set low [expr {-$vio}]
    return [dict create \
        pulldown [list $low [expr {2.0 * $vio}]] \
        pullup [list $low [expr {2.0 * $vio}]] \
        gnd_clamp [list $low $vio] \
        power_clamp [list $low 0.0]]
}

# DC sweep of a pad supply: -4.2 V or -Vcc, whichever is lower, to 7.2 V or
# 2 Vcc, whichever is higher, which holds every point of its axes
proc thrupad::sweep_range {vio} {
    variable iv_low
    variable iv_high
    variable iv_step
    set low [expr {min($iv_low, -$vio)}]
    set high [expr {max($iv_high, 2.0 * $vio)}]

    # on the sweep's 10 mV grid
    set low [expr {$iv_step * floor($low / $iv_step + 1e-9)}]
    set high [expr {$iv_step * ceil($high / $iv_step - 1e-9)}]
    return [list [expr {round($low * 1e6) / 1e6}] [expr {round($high * 1e6) / 1e6}]]
}

# States in which C_comp is taken: the driver off, or both held states of an Output pad
proc thrupad::ccomp_states {pad} {
    if {[dict get $pad type] eq "Output"} {
        return {low high}
    }
    return {off}
}

# C_comp part: small-signal capacitance at each bias from 0 to Vcc, from an AC
# run at 1 MHz, where the imaginary part of the pad admittance is capacitive
proc thrupad::ccomp_sweeps {pad vcore vio {suffix ""}} {
    variable ccomp_biases
    variable ccomp_frequency
    set lines {}
    set outputs {}
    foreach state [ccomp_states $pad] {
        set file ccomp_$state$suffix.txt
        lappend lines {*}[state_lines $pad $state $vcore] "echo bias c > $file"
        for {set i 0} {$i < $ccomp_biases} {incr i} {
            set bias [format %.12g [expr {$vio * $i / ($ccomp_biases - 1.0)}]]
            lappend lines \
                "alter VPAD dc=$bias" \
                "ac lin 1 $ccomp_frequency $ccomp_frequency" \
                "let c = imag(-i(vpad)) / (2 * pi * $ccomp_frequency)" \
                "echo $bias \$&c >> $file" \
                "destroy all"
        }
        lappend lines "alter VPAD dc=0"
        dict set outputs $file $ccomp_biases
    }
    return [list [join $lines \n] $outputs]
}

# Waveform fixtures of every driving pad, in table order: Vf = 0, then Vf = Vcc
proc thrupad::vt_fixtures {vio} {
    return [list 0 0.0 vcc $vio]
}

# Waveform part: one transient per edge and fixture, into 50 ohm
#
# Each transient stops after four times the steps that its window needs, and
# a run that ends short says "stuck" and ends the session. ngspice keeps a stop
# condition across analyses, so each transient deletes the one before, and
# then saves its vector again, since delete all drops the save list too. A crawling run,
# as the kit's own darea diode gives, thus fails instead of hanging.
proc thrupad::vt_sweeps {pad vcore vio {suffix ""}} {
    variable vt_fixture
    variable vt_edge
    variable vt_window
    variable vt_step
    set lines {}
    set outputs {}
    if {[dict get $pad type] eq "Input"} {
        return [list "" {}]
    }
    set edge [format %.12g $vt_edge]
    set limit [expr {int(ceil(4.0 * $vt_window / $vt_step))}]
    set window [format %.12g $vt_window]
    set step [format %.12g $vt_step]
    foreach {direction state from to} [list rising low 0 $vcore falling high $vcore 0] {
        foreach {name voltage} [vt_fixtures $vio] {
            set voltage [format %.6g $voltage]
            set file vt_${direction}_$name$suffix.txt

            # enable as in the state that the edge starts from
            lappend lines "* $direction edge into $vt_fixture ohm to $voltage V" \
                {*}[lrange [state_lines $pad $state $vcore] 1 end] \
                "alter @VC2P\[pwl\] = \[ 0 $from $edge $to \]" \
                "alter RFIX = $vt_fixture" \
                "alter VPAD dc=$voltage" \
                "delete all" \
                "save v(pad)" \
                "stop after $limit" \
                "tran 1p $window 0 $step" \
                "let reached = time\[length(time) - 1\]" \
                "if reached < [format %.12g [expr {$vt_window * (1.0 - 1e-9)}]]" \
                "echo stuck: $direction edge into $voltage V ended at \$&reached s of $window s" \
                "quit" \
                "end" \
                "wrdata $file v(pad)" \
                "destroy all"
            dict set outputs $file [dict create rows 2 stop $vt_window]
        }
    }
    lappend lines "alter RFIX = 1u" "alter VPAD dc=0"
    return [list [join $lines \n] $outputs]
}

# Receiver part: the pad swept up and then down across the pad supply with the
# driver off, and p2c written at each point
proc thrupad::thresholds_sweeps {pad vcore vio {suffix ""}} {
    variable vin_step
    if {[dict get $pad type] ni {Input I/O}} {
        return [list "" {}]
    }
    set step [format %.12g $vin_step]
    set stop [format %.12g $vio]
    set points [expr {int(round($vio / $vin_step)) + 1}]
    set lines [state_lines $pad off $vcore]
    lappend lines "delete all" "save v(p2c)" \
        "dc VPAD 0 $stop $step" "wrdata vin_up$suffix.txt v(p2c)" "destroy all" \
        "dc VPAD $stop 0 -$step" "wrdata vin_down$suffix.txt v(p2c)" "destroy all" \
        "alter VPAD dc=0"
    return [list [join $lines \n] [dict create vin_up$suffix.txt $points vin_down$suffix.txt $points]]
}

# Pad voltages at which a transfer curve has unit gain, from the slope between
# neighbouring points, as {lower upper}. A receiver gives exactly two: one
# where the gain rises through 1 and one where it falls back.
proc thrupad::unit_gain_points {inputs outputs where} {
    if {[llength $inputs] < 3 || [llength $inputs] != [llength $outputs]} {
        error "$where: [llength $inputs] pad voltages against [llength $outputs] p2c voltages"
    }
    set middles {}
    set excess {}
    foreach a [lrange $inputs 0 end-1] b [lrange $inputs 1 end] ya [lrange $outputs 0 end-1] yb [lrange $outputs 1 end] {
        foreach value [list $a $b $ya $yb] {
            if {![string is double -strict $value]} {
                error "$where: '$value' is not a number"
            }
        }
        if {$b <= $a} {
            error "$where: pad voltages do not rise at $b V"
        }
        lappend middles [expr {($a + $b) / 2.0}]
        lappend excess [expr {abs(($yb - $ya) / ($b - $a)) - 1.0}]
    }
    set crossings {}
    foreach ma [lrange $middles 0 end-1] mb [lrange $middles 1 end] ea [lrange $excess 0 end-1] eb [lrange $excess 1 end] {
        if {($ea < 0) != ($eb < 0)} {
            lappend crossings [expr {$ma + ($mb - $ma) * $ea / ($ea - $eb)}]
        }
    }
    if {[llength $crossings] != 2} {
        set listed [expr {[llength $crossings]
            ? " ([join [lmap crossing $crossings {format %.4f $crossing}] {, }] V)" : ""}]
        error "$where: the p2c transfer curve has [llength $crossings] unit-gain points$listed, expected two"
    }
    return $crossings
}

# Vinl and Vinh from the up and down sweeps: the lowest and the highest unit-gain
# point of either sweep, so that a receiver with hysteresis gets its lower
# threshold from the falling sweep and its upper one from the rising sweep. At
# typ the two sweeps of IOPadIn and of the three InOut pads put their unit-gain
# points within 0.02 mV of each other, so no hysteresis was seen.
proc thrupad::receiver_thresholds {folder cell corner {suffix ""}} {
    set points {}
    foreach direction {up down} {
        set path [file join $folder vin_$direction$suffix.txt]
        set data [read_wrdata $path]
        set inputs [lindex [dict get $data columns] 0]
        set outputs [vector $data v(p2c)]
        if {$direction eq "down"} {
            set inputs [lreverse $inputs]
            set outputs [lreverse $outputs]
        }
        lappend points {*}[unit_gain_points $inputs $outputs "$cell at $corner, $direction sweep ($path)"]
    }
    return [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
}

# Values of a corner, with the pad supply and temperature of an own point
# ({vio V temp T}, or empty for the corner's own) in place of the corner's
proc thrupad::corner_values {corner {point {}}} {
    set values [corner $corner]
    dict for {key value} $point {
        if {$key ni {vio temp}} {
            error "an operating point sets vio and temp, not '$key'"
        }
        dict set values $key $value
    }
    return $values
}

# Label of a session's corner and point
proc thrupad::point_label {corner point} {
    if {![dict size $point]} {
        return $corner
    }
    return "$corner at [format %g [dict get $point vio]] V [format %g [dict get $point temp]] C"
}

# One session per cell and corner, holding every measurement asked for
proc thrupad::pad_session {kit cell corner tables {point {}}} {
    set pad [pad $kit $cell]
    set values [corner_values $corner $point]
    set vio [dict get $values vio]
    set vcore [dict get $values vdd]
    set parts {}
    set outputs {}

    # measure in the fixed order of the sets, whatever order was asked for
    variable table_sets
    foreach table $table_sets {
        if {$table ni $tables} {
            continue
        }
        lassign [${table}_sweeps $pad $vcore $vio] lines files
        lappend parts $lines
        set outputs [dict merge $outputs $files]
    }

    # ngspice in batch mode fails on a deck without an analysis, which the
    # sets asked for give when none applies to the cell
    if {[string trim [join $parts ""]] eq ""} {
        lappend parts op
    }
    return [session $kit "$cell [point_label $corner $point] [join $tables +]" pad \
        [pad_values $kit $cell $corner [point_label $corner $point] $values $parts] \
        $outputs [overlay_library $kit]]
}

# Fields of the pad template: the corner's sections, the supplies and
# temperature of values, and the measurement parts
proc thrupad::pad_values {kit cell corner title values parts} {
    set pad [pad $kit $cell]
    set vcore [dict get $values vdd]
    return [dict create \
        cell $cell \
        corner $title \
        libraries [deck_libraries $kit $corner] \
        netlist [dict get $kit netlist] \
        temp [format %.6g [dict get $values temp]] \
        vdd $vcore \
        vio [format %.6g [dict get $values vio]] \
        drivers [driver_lines $pad $vcore] \
        instance [instance_line $pad $cell] \
        measurements [join $parts \n]]
}

# Mean over the swing of C against bias, by the trapezoid rule
proc thrupad::swing_mean {biases values} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $values]} {
        error "swing_mean: [llength $biases] biases against [llength $values] values"
    }
    set area 0.0
    foreach a [lrange $biases 0 end-1] b [lrange $biases 1 end] \
            ya [lrange $values 0 end-1] yb [lrange $values 1 end] {
        if {$b <= $a} {
            error "swing_mean: biases do not rise at $b V"
        }
        set area [expr {$area + ($b - $a) * ($ya + $yb) / 2.0}]
    }
    return [expr {$area / ([lindex $biases end] - [lindex $biases 0])}]
}

# C_comp of a pad from its AC results: the swing mean, averaged over the states
proc thrupad::ccomp_value {folder states {suffix ""}} {
    set sum 0.0
    foreach state $states {
        set path [file join $folder ccomp_$state$suffix.txt]
        set data [read_wrdata $path]
        set capacitance [vector $data c]
        foreach value $capacitance {
            if {$value <= 0} {
                error "$path: capacitance $value is not positive"
            }
        }
        set sum [expr {$sum + [swing_mean [vector $data bias] $capacitance]}]
    }
    return [expr {$sum / [llength $states]}]
}

# First time at which sampled values cross a level, by linear interpolation
proc thrupad::first_crossing {times values level} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "first_crossing: [llength $times] times against [llength $values] values"
    }
    set previous [lindex $values 0]
    if {$previous == $level} {
        return [lindex $times 0]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {($previous - $level) * ($value - $level) <= 0} {
            set ta [lindex $times $i-1]
            set tb [lindex $times $i]
            return [expr {$ta + ($tb - $ta) * ($level - $previous) / double($value - $previous)}]
        }
        set previous $value
    }
    error "the waveform never crosses [format %.6g $level] V"
}

# Last time at which the values lie outside a band around their final value
proc thrupad::settle_time {times values band} {
    set final [lindex $values end]
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            return [lindex $times $i]
        }
    }
    return [lindex $times 0]
}

# Swing of a transient from its first to its last value; a pad that does not
# switch fails here instead of giving a flat table
proc thrupad::vt_swing {path values} {
    set swing [expr {[lindex $values end] - [lindex $values 0]}]
    if {abs($swing) < 1e-3} {
        error "$path: the pad moves [format %.3g $swing] V, so it did not switch"
    }
    return $swing
}

# End of the waveform table of one transient: 1.2 times the time after which
# the pad stays within its settling band, which must lie inside the window
proc thrupad::waveform_end {path times values} {
    variable vt_settle
    variable vt_margin
    set swing [vt_swing $path $values]
    set window [lindex $times end]
    set settled [settle_time $times $values [expr {$vt_settle * abs($swing)}]]
    set end [expr {$vt_margin * $settled}]
    if {$end > $window} {
        error "$path: the pad settles to [expr {100 * $vt_settle}] % of its swing only at\
            [format %.4g $settled] s, too late for a window of [format %.4g $window] s"
    }
    return $end
}

# Waveform tables of one fixture at several corners on one time axis: runs
# maps each corner to {path times values}. The axis ends at the latest
# corner's table end and is placed where any corner's edge bends, on each
# corner's own swing; each column holds its own corner's transient.
proc thrupad::place_waveforms {runs where} {
    variable vt_tolerance
    variable vt_rows
    set end 0.0
    dict for {corner run} $runs {
        lassign $run path times values
        set end [expr {max($end, [waveform_end $path $times $values])}]
    }

    # every corner's samples up to the first one at or past the end
    set union {}
    dict for {corner run} $runs {
        lassign $run path times
        foreach time $times {
            lappend union $time
            if {$time >= $end} {
                break
            }
        }
    }
    set union [lsort -real -unique $union]
    set last [lsearch -bisect -real $union $end]
    if {[lindex $union $last] < $end && $last < [llength $union] - 1} {
        incr last
    }
    set union [lrange $union 0 $last]

    # each corner on its own swing, held at its last value past its window
    set curves {}
    set tables {}
    dict for {corner run} $runs {
        lassign $run path times values
        set start [lindex $values 0]
        set swing [vt_swing $path $values]
        set table [pairs $times $values]
        set sampled [lmap time $union {interp $table $time}]
        dict set tables $corner $sampled
        lappend curves [lmap value $sampled {expr {($value - $start) / $swing}}]
    }
    set indices [place_indices $union $curves $vt_tolerance 1.0 $vt_rows 1 $where]
    set placed {}
    dict for {corner sampled} $tables {
        dict set placed $corner [lmap i $indices {list [lindex $union $i] [lindex $sampled $i]}]
    }
    return $placed
}

# Waveform table from one transient: cut once the pad has settled, with
# points placed where the edge bends
proc thrupad::place_waveform {path times values} {
    dict get [place_waveforms [dict create one [list $path $times $values]] $path] one
}

# 20 % to 80 % voltage change and time of a transient, as {dv dt}
proc thrupad::ramp_of {path times values} {
    set swing [vt_swing $path $values]
    set start [lindex $values 0]
    set early [first_crossing $times $values [expr {$start + 0.2 * $swing}]]
    set late [first_crossing $times $values [expr {$start + 0.8 * $swing}]]
    if {$late <= $early} {
        error "$path: the 80 % point comes before the 20 % point"
    }
    return [list [expr {0.6 * abs($swing)}] [expr {$late - $early}]]
}

# Transients of a driving pad, and its ramp: {runs ramp}, with runs a list
# per edge of {r_fixture v_fixture path times values}
proc thrupad::vt_runs {folder vio {suffix ""}} {
    variable vt_fixture
    set runs {}
    set by_name {}
    foreach direction {rising falling} {
        foreach {name voltage} [vt_fixtures $vio] {
            set path [file join $folder vt_${direction}_$name$suffix.txt]
            set data [read_wrdata $path]
            set times [lindex [dict get $data columns] 0]
            set values [vector $data v(pad)]
            waveform_end $path $times $values
            dict set by_name $direction $name [list $path $times $values]
            dict lappend runs $direction [list $vt_fixture [expr {double($voltage)}] $path $times $values]
        }
    }

    # ramp: rising into the load to ground, falling into the load to Vcc
    set ramp [dict create \
        rising [ramp_of {*}[dict get $by_name rising 0]] \
        falling [ramp_of {*}[dict get $by_name falling vcc]]]
    return [list $runs $ramp]
}

# Waveform tables of every corner from their transients: runs maps each corner
# to its vt_runs list; returns edge -> corner -> tables
proc thrupad::vt_place {cell runs} {
    set corners [dict keys $runs]
    set first [lindex $corners 0]
    set result {}
    foreach edge {rising falling} {
        set count [llength [dict get $runs $first $edge]]
        for {set index 0} {$index < $count} {incr index} {
            set fixture {}
            set fixtures {}
            foreach corner $corners {
                if {[llength [dict get $runs $corner $edge]] != $count} {
                    error "$cell $edge: [llength [dict get $runs $corner $edge]] transients at $corner against $count at $first"
                }
                lassign [lindex [dict get $runs $corner $edge] $index] r_fixture v_fixture path times values
                dict set fixture $corner [list $path $times $values]
                dict set fixtures $corner [list $r_fixture $v_fixture]
            }
            set where "$cell $edge waveform [expr {$index + 1}]"
            dict for {corner points} [place_waveforms $fixture $where] {
                lassign [dict get $fixtures $corner] r_fixture v_fixture
                set held [expr {[dict exists $result $edge $corner] ? [dict get $result $edge $corner] : {}}]
                lappend held [dict create r_fixture $r_fixture v_fixture $v_fixture points $points]
                dict set result $edge $corner $held
            }
        }
    }
    set tables {}
    foreach edge {rising falling} {
        foreach corner $corners {
            dict set tables $edge $corner [dict get $result $edge $corner]
        }
    }
    return $tables
}

# Waveform tables and ramp of a driving pad at one corner from its transients
proc thrupad::vt_tables {folder vio} {
    lassign [vt_runs $folder $vio] runs ramp
    set tables {}
    dict for {edge corners} [vt_place pad [dict create one $runs]] {
        dict set tables $edge [dict get $corners one]
    }
    dict set tables ramp $ramp
    return $tables
}

# Read one state's sweep as voltages and currents into the pad
proc thrupad::iv_state {folder state vio {range {}} {suffix ""}} {
    variable iv_step
    lassign [expr {[llength $range] ? $range : [sweep_range $vio]}] low high
    set path [file join $folder iv_$state$suffix.txt]
    set data [read_wrdata $path]
    set voltages [lindex [dict get $data columns] 0]
    set currents {}
    foreach value [vector $data i(vpad)] {
        lappend currents [expr {-$value}]
    }

    # the sweep must span its range
    if {abs([lindex $voltages 0] - $low) > 1e-3 * $iv_step
            || abs([lindex $voltages end] - $high) > 1e-3 * $iv_step} {
        error "$path: sweep runs from [lindex $voltages 0] V to [lindex $voltages end] V,\
            expected $low V to $high V"
    }
    return [list $voltages $currents]
}

# Sample key of a voltage on the sweep's grid, in units of 0.1 mV
proc thrupad::grid_key {voltage} {
    expr {wide(round($voltage * 1e4))}
}

# Dense I-V tables of one pad at one corner, each on its own axis: table ->
# {xs ys}. sweeps maps each state to {voltages currents} on one voltage grid,
# and every point of each axis must be a swept voltage.
proc thrupad::iv_dense {model_type sweeps vio {axes {}} {step {}}} {
    variable iv_axes
    variable iv_step
    if {$axes eq ""} {
        set axes $iv_axes
    }
    if {$step eq ""} {
        set step $iv_step
    }
    lassign [dict get $sweeps [lindex [dict keys $sweeps] 0]] voltages
    foreach state [dict keys $sweeps] {
        if {[lindex [dict get $sweeps $state] 0] ne $voltages} {
            error "iv_tables: state $state was swept on another voltage grid"
        }
    }

    # each state's current by swept voltage
    set currents {}
    dict for {state sweep} $sweeps {
        foreach voltage [lindex $sweep 0] current [lindex $sweep 1] {
            dict set currents $state [grid_key $voltage] $current
        }
    }
    set tables {}
    if {[dict exists $sweeps off]} {
        lappend tables gnd_clamp power_clamp
        set at_vcc [interp [pairs $voltages [lindex [dict get $sweeps off] 1]] $vio]
    }
    if {[dict exists $sweeps low]} {
        lappend tables pulldown
    }
    if {[dict exists $sweeps high]} {
        lappend tables pullup
    }

    set dense {}
    foreach table $tables {
        lassign [dict get $axes $table] low high
        set count [expr {int(round(($high - $low) / $step))}]
        set xs {}
        set ys {}
        for {set k 0} {$k <= $count} {incr k} {
            set x [expr {round(($low + $k * $step) * 1e6) / 1e6}]
            set voltage [table_axis $table $vio $x]
            set key [grid_key $voltage]

            # clamps split at Vcc: the ground clamp holds its Vcc value above it,
            # and the power clamp carries the rest
            switch -- $table {
                gnd_clamp {
                    set state off
                    if {$voltage > $vio + 1e-9} {
                        set key [grid_key $vio]
                    }
                }
                power_clamp { set state off }
                pulldown { set state low }
                pullup { set state high }
            }
            if {![dict exists $currents $state $key]} {
                error "iv_tables: the sweep does not reach [format %g $voltage] V, which \[[iv_keyword $table]\]\
                    needs at [format %g $x] V on its axis"
            }
            set current [dict get $currents $state $key]
            if {$table eq "power_clamp"} {
                set current [expr {$current - $at_vcc}]
            } elseif {$table in {pulldown pullup} && [dict exists $currents off]} {
                set current [expr {$current - [dict get $currents off $key]}]
            }
            lappend xs $x
            lappend ys $current
        }
        dict set dense $table [list $xs $ys]
    }
    return $dense
}

# I-V tables of every corner on shared rows: dense maps each corner to its
# iv_dense; returns table -> corner -> points
proc thrupad::iv_place {cell dense} {
    variable iv_tolerance
    variable iv_floor
    variable iv_rows
    set corners [dict keys $dense]
    set first [lindex $corners 0]
    set placed {}
    dict for {table samples} [dict get $dense $first] {
        set xs [lindex $samples 0]
        set curves {}
        foreach corner $corners {
            if {![dict exists $dense $corner $table]} {
                error "$cell: \[$table\] at $first but not at $corner"
            }
            lassign [dict get $dense $corner $table] corner_xs corner_ys
            if {$corner_xs ne $xs} {
                error "$cell: \[$table\] at $corner lies on another axis than at $first"
            }
            lappend curves $corner_ys
        }
        set indices [place_indices $xs $curves $iv_tolerance $iv_floor $iv_rows 1 "$cell $table"]
        foreach corner $corners curve $curves {
            dict set placed $table $corner [lmap i $indices {list [lindex $xs $i] [lindex $curve $i]}]
        }
    }
    return $placed
}

# Build the I-V tables of one pad at one corner from its dense state sweeps.
# sweeps maps each state to {voltages currents} on one voltage grid.
proc thrupad::iv_tables {model_type sweeps vio {axes {}} {step {}}} {
    set tables {}
    dict for {table corners} [iv_place pad [dict create one [iv_dense $model_type $sweeps $vio $axes $step]]] {
        dict set tables $table [dict get $corners one]
    }
    return $tables
}

proc thrupad::pairs {xs ys} {
    set points {}
    foreach x $xs y $ys {
        lappend points [list $x $y]
    }
    return $points
}

# Fail on an empty or unknown list of table sets
proc thrupad::check_table_sets {tables} {
    variable table_sets
    if {![llength $tables]} {
        error "no table set named: known sets are [join $table_sets {, }]"
    }
    foreach table $tables {
        if {$table ni $table_sets} {
            error "unknown table set '$table': known sets are [join $table_sets {, }]"
        }
    }
}

# Expected cost of a session, for the order in which the pool starts them:
# the pad's device count times the number of its transients plus one
proc thrupad::session_weight {kit cell tables} {
    set pad [pad $kit $cell]
    set transients 0
    if {"vt" in $tables && [dict get $pad type] ne "Input"} {
        set transients [expr {2 * [dict size [vt_fixtures 0]]}]
    }
    return [expr {[dict get $kit devices $cell] * ($transients + 1)}]
}

# Every cell at every corner as {cell corner}, the longest expected session
# first, and in the order given where two weigh the same
proc thrupad::session_order {kit cells corners tables} {
    set weighed {}
    foreach corner $corners {
        corner $corner
        foreach cell $cells {
            lappend weighed [list [session_weight $kit $cell $tables] $cell $corner]
        }
    }
    return [lmap entry [lsort -decreasing -integer -index 0 $weighed] {lrange $entry 1 2}]
}

# Extract the models of several cells at several corners in one session pool,
# longest expected sessions first, and return each cell's model with the
# dense data of every corner, for place_model. An own point {vio V temp T}
# replaces the pad supply and temperature of every corner.
proc thrupad::extract_models {kit cells corners tables jobs {point {}}} {
    check_table_sets $tables
    set pairs [session_order $kit $cells $corners $tables]
    set sessions [lmap pair $pairs {pad_session $kit {*}$pair $tables $point}]

    # build each model as its session ends, while the others run
    variable built
    array unset built
    run_sessions $sessions $jobs [list thrupad::build_model $kit $pairs $tables $point]

    # merge the corners of each cell in the order asked for
    set merged {}
    foreach corner $corners {
        foreach cell $cells {
            set model $built([lsearch -exact $pairs [list $cell $corner]])
            if {![dict exists $merged $cell]} {
                dict set merged $cell $model
                continue
            }
            dict set merged $cell [merge_corner [dict get $merged $cell] $model $corner]
        }
    }
    array unset built
    return $merged
}

# Add one corner's built model of a cell to the model of its other corners
proc thrupad::merge_corner {into model corner} {
    dict for {key value} $model {
        switch -- $key {
            cell - model_type - kit - flags {}
            r_load { dict set into r_load $value }
            default { dict set into $key $corner [dict get $value $corner] }
        }
    }
    return $into
}

# Model of one cell at one corner from its finished session
proc thrupad::build_model {kit pairs tables point index folder} {
    variable built
    lassign [lindex $pairs $index] cell corner
    set built($index) [session_model $kit $cell $corner $tables [corner_values $corner $point] $folder]
}

# Model of one cell at one corner and point from the outputs of a session,
# whose file names end in suffix
proc thrupad::session_model {kit cell corner tables values folder {range {}} {suffix ""}} {
    variable driver_states
    set pad [pad $kit $cell]
    set vio [dict get $values vio]
    set model [dict create \
        cell $cell \
        model_type [dict get $pad type] \
        kit [dict get $kit name] \
        corners [dict create $corner $values]]
    set flags [point_flags [dict get $values temp]]
    if {[llength $flags]} {
        dict set model flags $flags
    }
    if {"iv" in $tables} {
        set sweeps {}
        foreach state [dict keys [dict get $driver_states [dict get $pad type]]] {
            dict set sweeps $state [iv_state $folder $state $vio $range $suffix]
        }
        dict set model dense $corner iv [iv_dense [dict get $pad type] $sweeps $vio [point_axes $vio]]
    }
    if {"ccomp" in $tables} {
        dict set model c_comp $corner [ccomp_value $folder [ccomp_states $pad] $suffix]
    }
    if {"thresholds" in $tables && [dict get $pad type] in {Input I/O}} {
        lassign [receiver_thresholds $folder $cell $corner $suffix] low high
        dict set model vinl $corner $low
        dict set model vinh $corner $high
    }
    if {"vt" in $tables && [dict get $pad type] ne "Input"} {
        variable vt_fixture
        lassign [vt_runs $folder $vio $suffix] runs ramp
        dict set model dense $corner vt $runs
        dict set model ramp $corner $ramp
        dict set model r_load $vt_fixture
    }
    return $model
}

# Flags of an operating point's temperature: outside the kit's characterised
# range of its models, the model is an extrapolation
proc thrupad::point_flags {temp} {
    variable model_temps
    lassign $model_temps low high
    if {$temp < $low || $temp > $high} {
        return [list "model extrapolation: [format %g $temp] C lies outside the kit's\
            characterised range of [format %g $low] C to [format %g $high] C"]
    }
    return {}
}

# Place the tables of a model at every corner of its dense data on shared
# rows, one set of rows per table for all corners
proc thrupad::place_model {model} {
    if {![dict exists $model dense]} {
        return $model
    }
    set cell [dict get $model cell]
    set dense [dict get $model dense]
    foreach part {iv vt} {
        set by_corner {}
        dict for {corner data} $dense {
            if {[dict exists $data $part]} {
                dict set by_corner $corner [dict get $data $part]
            }
        }
        if {![dict size $by_corner]} {
            continue
        }
        if {[dict size $by_corner] != [dict size $dense]} {
            error "$cell: the $part tables were extracted at [join [dict keys $by_corner] {, }] only"
        }
        set placed [expr {$part eq "iv" ? [iv_place $cell $by_corner] : [vt_place $cell $by_corner]}]
        dict for {key corners} $placed {
            dict for {corner value} $corners {
                dict set model $key $corner $value
            }
        }
    }
    return $model
}

# One table file: the header lines, what the columns hold, and the rows
proc thrupad::write_table_file {path header columns rows} {
    return [write_file $path "[join $header \n]\n# $columns\n[join $rows \n]\n"]
}

# Write the tables of one corner as plain text, one file per table
proc thrupad::write_tables {model corner folder} {
    file mkdir $folder
    set cell [dict get $model cell]
    set values [dict get $model corners $corner]
    set header [list \
        "# [dict get $model model_type] pad $cell at corner $corner" \
        "# sections [dict get $values mos] [dict get $values dio] [dict get $values res],\
            pad supply [dict get $values vio] V, core supply [dict get $values vdd] V,\
            [dict get $values temp] C" \
        "# generated by thrupad::extract -cell $cell -corner $corner from ngspice runs of the kit netlist"]
    if {[dict exists $model flags]} {
        foreach flag [dict get $model flags] {
            lappend header "# $flag"
        }
    }
    set written {}
    foreach {name axis} {
            pulldown "pad voltage"
            pullup "Vcc minus pad voltage"
            gnd_clamp "pad voltage"
            power_clamp "Vcc minus pad voltage"} {
        if {[dict exists $model $name $corner]} {
            set rows [lmap point [dict get $model $name $corner] {format "%.6e %.6e" {*}$point}]
            lappend written [write_table_file [file join $folder $corner.$name.txt] $header \
                "$name: $axis (V), current into the pad (A)" $rows]
        }
    }
    foreach direction {rising falling} {
        if {![dict exists $model $direction $corner]} {
            continue
        }
        foreach waveform [dict get $model $direction $corner] {
            set resistance [format %g [dict get $waveform r_fixture]]
            set voltage [format %g [dict get $waveform v_fixture]]
            set rows [lmap point [dict get $waveform points] {format "%.6e %.6e" {*}$point}]
            lappend written [write_table_file \
                [file join $folder $corner.$direction.${resistance}ohm_${voltage}V.txt] $header \
                "$direction waveform into $resistance ohm to $voltage V: time from the c2p edge (s), pad voltage (V)" \
                $rows]
        }
    }
    if {[dict exists $model ramp $corner]} {
        set rows {}
        dict for {direction pair} [dict get $model ramp $corner] {
            lappend rows [format "%s %.6e %.6e" $direction {*}$pair]
        }
        lappend written [write_table_file [file join $folder $corner.ramp.txt] $header \
            "ramp into [format %g [dict get $model r_load]] ohm: edge, 20 % to 80 % voltage change (V) and time (s)" \
            $rows]
    }
    if {[dict exists $model vinl $corner]} {
        lappend written [write_table_file [file join $folder $corner.thresholds.txt] $header \
            "receiver thresholds (V): Vinl and Vinh, the unit-gain points of the pad to p2c transfer curve" \
            [list [format "Vinl %.6e" [dict get $model vinl $corner]] [format "Vinh %.6e" [dict get $model vinh $corner]]]]
    }
    if {[dict exists $model c_comp $corner]} {
        lappend written [write_table_file [file join $folder $corner.c_comp.txt] $header \
            "C_comp (F): mean over the swing of the small-signal pad capacitance" \
            [list [format %.6e [dict get $model c_comp $corner]]]]
    }
    return $written
}

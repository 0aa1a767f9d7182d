# Behavioural buffer and playback

namespace eval thrupad {
    # switching coefficients: solve step, value band, band at the held ends, condition limit
    variable switching_step 5e-12
    variable switching_low -0.2
    variable switching_high 1.2
    variable switching_end_band 0.2
    variable condition_limit 100.0

    # guard points lie this far past each I-V table end
    variable guard_distance 100.0

    # playback runs: print step, maximum step, the behavioural window and the settling band
    variable playback_print 1e-12
    variable playback_step 5e-12
    variable buffer_window 100e-9
    variable playback_settle 1e-3
    variable playback_stretch 1.5
    variable playback_flat 1.2
    variable playback_rounds 3

    # held driver states before and after each edge: {Ku Kd}
    variable held_states {rising {{0 1} {1 0}} falling {{1 0} {0 1}}}
}

# Column of a model key at a corner; NA there is a missing model
proc thrupad::model_column {model key corner} {
    if {![dict exists $model $key $corner]} {
        set names {pulldown [Pulldown] pullup [Pullup] c_comp C_comp rising {[Rising Waveform]}
            falling {[Falling Waveform]}}
        set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
        error "[dict get $model cell]: $name is missing or NA in column $corner"
    }
    return [dict get $model $key $corner]
}

# The two waveform tables of an edge, as {Vf = 0 table, Vf = Vcc table}
proc thrupad::edge_pair {model corner edge vcc} {
    set cell [dict get $model cell]
    set tables [model_column $model $edge $corner]
    set pair {}
    foreach target [list 0.0 $vcc] {
        set found {}
        foreach table $tables {
            if {abs([dict get $table v_fixture] - $target) < 1e-6} {
                lappend found $table
            }
        }
        if {[llength $found] != 1} {
            error "$cell $edge: [llength $found] waveform tables with V_fixture = [format %g $target] V,\
                the switching coefficients need exactly one"
        }
        set table [lindex $found 0]
        set resistance [dict get $table r_fixture]
        if {![string is double -strict $resistance] || $resistance <= 0} {
            error "$cell $edge: R_fixture '$resistance' is not a positive number"
        }
        if {[llength [dict get $table points]] < 2} {
            error "$cell $edge: the waveform table to [format %g $target] V has fewer than two rows"
        }
        lappend pair $table
    }
    return $pair
}

# Times at which the coefficients are solved: every row time of both tables,
# with each gap split into steps of at most switching_step
proc thrupad::switching_grid {pair} {
    variable switching_step
    set times {}
    foreach table $pair {
        foreach point [dict get $table points] {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set grid [list [lindex $times 0]]
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        set parts [expr {max(1, int(ceil(($b - $a) / $switching_step - 1e-9)))}]
        for {set i 1} {$i <= $parts} {incr i} {
            lappend grid [expr {$i == $parts ? $b : $a + ($b - $a) * $i / $parts}]
        }
    }
    return $grid
}

# Condition number of a 2 by 2 matrix whose columns are first scaled to a
# largest entry of 1, so that the amperes of either table do not enter it
proc thrupad::condition_number {a11 a12 a21 a22} {
    foreach name {a11 a12 a21 a22} {
        set $name [expr {double([set $name])}]
    }
    set first [expr {max(abs($a11), abs($a21))}]
    set second [expr {max(abs($a12), abs($a22))}]
    if {$first == 0 || $second == 0} {
        return Inf
    }
    set a11 [expr {$a11 / $first}]
    set a21 [expr {$a21 / $first}]
    set a12 [expr {$a12 / $second}]
    set a22 [expr {$a22 / $second}]
    set determinant [expr {abs($a11 * $a22 - $a12 * $a21)}]
    if {$determinant == 0} {
        return Inf
    }
    set frobenius [expr {$a11 * $a11 + $a12 * $a12 + $a21 * $a21 + $a22 * $a22}]
    set root [expr {sqrt(max(0.0, $frobenius * $frobenius - 4.0 * $determinant * $determinant))}]
    return [expr {sqrt(($frobenius + $root) / ($frobenius - $root))}]
}

# Driver current of one table at a pad voltage, the table held at its ends
proc thrupad::driver_current {model corner key vcc voltage} {
    if {![dict exists $model $key $corner]} {
        return 0.0
    }
    return [interp [dict get $model $key $corner] [table_axis $key $vcc $voltage]]
}

# Switching coefficients of one edge: {times ku kd worst_condition}
#
# At each time the two fixtures give two equations in Ku and Kd. The clamps
# and the C_comp current are taken out of the fixture current first, since the
# behavioural buffer carries both. A time point whose scaled condition number
# is above condition_limit is not smoothed over or dropped: the solve fails
# there, naming the cell, edge and time, and so does a NaN or a coefficient
# outside switching_low to switching_high.
proc thrupad::switching {model corner edge} {
    variable switching_low
    variable switching_high
    variable switching_end_band
    variable condition_limit
    variable held_states
    set cell [dict get $model cell]
    if {![dict exists $held_states $edge]} {
        error "$cell: unknown edge '$edge' (known: rising, falling)"
    }
    set vcc [pad_supply_strict $model $corner]
    set c_comp [model_column $model c_comp $corner]

    # C_comp stands by value, so away from typ its corners line must say whose it is
    if {$corner ne "typ" && ![dict exists $model c_comp_corners]} {
        error "$cell: C_comp has no corners line, so its column $corner cannot be told apart"
    }
    model_column $model pulldown $corner
    model_column $model pullup $corner
    set pair [edge_pair $model $corner $edge $vcc]

    # each table as a lookup that holds its last value past its end
    set fixtures {}
    foreach table $pair {
        lappend fixtures [list [dict get $table points] [dict get $table r_fixture] [dict get $table v_fixture]]
    }
    set grid [switching_grid $pair]
    set count [llength $grid]

    set ku {}
    set kd {}
    set worst 0.0
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $grid $index]
        set before [lindex $grid [expr {max(0, $index - 1)}]]
        set after [lindex $grid [expr {min($count - 1, $index + 1)}]]
        set rows {}
        foreach fixture $fixtures {
            lassign $fixture points resistance v_fixture
            set voltage [interp $points $time]

            # the first and last rows are held states, where the pad is at its
            # DC operating point; a slope there would move the buffer's own
            # operating point off the table's first voltage
            set slope 0.0
            if {$index > 0 && $index < $count - 1} {
                set slope [expr {([interp $points $after] - [interp $points $before]) / ($after - $before)}]
            }
            set clamps [expr {[driver_current $model $corner gnd_clamp $vcc $voltage]
                + [driver_current $model $corner power_clamp $vcc $voltage]}]
            set right [expr {($v_fixture - $voltage) / $resistance - $clamps - $c_comp * $slope}]
            lappend rows [list [driver_current $model $corner pullup $vcc $voltage] \
                [driver_current $model $corner pulldown $vcc $voltage] $right]
        }
        lassign [lindex $rows 0] a11 a12 b1
        lassign [lindex $rows 1] a21 a22 b2
        set where "$cell $edge edge at [format %.4g [expr {1e12 * $time}]] ps"
        set condition [condition_number $a11 $a12 $a21 $a22]
        if {$condition eq "Inf" || $condition > $condition_limit} {
            error "$where: the switching coefficients are badly conditioned\
                (condition number [format %.4g $condition], limit [format %g $condition_limit])"
        }
        set worst [expr {max($worst, $condition)}]
        set determinant [expr {$a11 * $a22 - $a12 * $a21}]
        set up [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
        set down [expr {($a11 * $b2 - $a21 * $b1) / $determinant}]
        foreach name {Ku Kd} value [list $up $down] {
            if {[string is double -strict $value] == 0 || $value != $value
                    || $value < $switching_low || $value > $switching_high} {
                error "$where: $name is [format %.4g $value], outside\
                    [format %g $switching_low] to [format %g $switching_high]"
            }
        }
        lappend ku $up
        lappend kd $down
    }

    # the edge must leave and reach the held states of its direction
    foreach position {0 end} held [dict get $held_states $edge] label {start end} {
        lassign $held up down
        foreach name {Ku Kd} value [list [lindex $ku $position] [lindex $kd $position]] target [list $up $down] {
            if {abs($value - $target) > $switching_end_band} {
                error "$cell $edge edge: $name is [format %.4g $value] at the $label of the edge, more than\
                    [format %g $switching_end_band] from the held state's $target, so the tables do not\
                    belong to a $edge edge"
            }
        }
    }
    return [list $grid $ku $kd $worst]
}

# A stop time rounded up to a whole print step: ngspice 45 stopped with
# "Timestep too small" at the last point of a run that ended between steps
proc thrupad::whole_steps {time step} {
    format %.9g [expr {ceil($time / $step - 1e-6) * $step}]
}

# Pad supply of a corner's column; NA is a missing model
proc thrupad::pad_supply_strict {model corner} {
    if {![dict exists $model corners $corner vio]} {
        error "[dict get $model cell]: \[Voltage Range\] is NA in column $corner"
    }
    return [dict get $model corners $corner vio]
}

# Numbers of a PWL source, or with commas of a B-source pwl(), a few pairs to a line
proc thrupad::pwl_text {xs ys {separator " "}} {
    set pairs {}
    foreach x $xs y $ys {
        lappend pairs [format "%.9g$separator%.9g" $x $y]
    }
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 6} {
        lappend lines [join [lrange $pairs $i [expr {$i + 5}]] $separator]
    }
    return [join $lines "[string trimright $separator]\n+ "]
}

# Arguments of a B-source pwl() on an I-V table, with a guard point past each
# end that repeats the end value. ngspice continues the end segments of
# pwl() linearly, and the guards make it hold the end values as IBIS does.
proc thrupad::guarded_table {points} {
    variable guard_distance
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set xs [list [expr {[lindex $xs 0] - $guard_distance}] {*}$xs [expr {[lindex $xs end] + $guard_distance}]]
    set ys [list [lindex $ys 0] {*}$ys [lindex $ys end]]
    return [pwl_text $xs $ys ", "]
}

# Subcircuit text of the behavioural buffer of one edge, with the pad's ports
proc thrupad::buffer_subckt {model corner edge name ports} {
    set vcc [pad_supply_strict $model $corner]
    foreach port {iovss iovdd pad} {
        if {$port ni $ports} {
            error "[dict get $model cell]: the ports '$ports' have no $port"
        }
    }
    lassign [switching $model $corner $edge] times ku kd

    # clamps of a model that has them, and a path to ground for an unused p2c
    set extra {}
    if {[dict exists $model gnd_clamp $corner]} {
        lappend extra "BGC pad iovss i = pwl(v(pad, iovss),\n+ [guarded_table [dict get $model gnd_clamp $corner]])"
    }
    if {[dict exists $model power_clamp $corner]} {
        lappend extra "BPC pad iovdd i = pwl(v(iovdd, pad),\n+ [guarded_table [dict get $model power_clamp $corner]])"
    }
    if {"p2c" in $ports} {
        lappend extra "* receiver not modelled: p2c has a DC path only" "RP2C p2c iovss 1e9"
    }
    return [deck buffer [dict create \
        cell [dict get $model cell] \
        corner $corner \
        edge $edge \
        name $name \
        ports [join $ports] \
        ku [pwl_text $times $ku] \
        kd [pwl_text $times $kd] \
        pulldown [guarded_table [model_column $model pulldown $corner]] \
        pullup [guarded_table [model_column $model pullup $corner]] \
        clamps [join $extra \n] \
        c_comp [format %.9g [model_column $model c_comp $corner]]]]
}

# Value of a SPICE number with an optional scale suffix (5p, 1k, 2.2meg)
proc thrupad::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?\s*$} \
            $text -> mantissa suffix]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Check a load dict {Rf R Vf V Cf C}: a resistor to a voltage, a capacitor to
# ground, or both; Vf defaults to 0 V. Returns {Rf Vf Cf} in ohm, V and F,
# with Rf empty where there is no resistor and Cf 0 where there is no capacitor.
proc thrupad::load_settings {load} {
    if {[catch {dict size $load}] || ![dict size $load]} {
        error "load '$load' is not a dict of Rf, Vf and Cf"
    }
    dict for {key value} $load {
        if {$key ni {Rf Vf Cf}} {
            error "load '$load': unknown key '$key' (known: Rf, Vf, Cf)"
        }
    }
    if {![dict exists $load Rf] && ![dict exists $load Cf]} {
        error "load '$load' has neither Rf nor Cf"
    }
    if {[dict exists $load Vf] && ![dict exists $load Rf]} {
        error "load '$load' has Vf without Rf"
    }
    set resistance {}
    if {[dict exists $load Rf]} {
        set resistance [spice_number [dict get $load Rf] "load Rf"]
        if {$resistance <= 0} {
            error "load '$load': Rf is not positive"
        }
    }
    set voltage 0.0
    if {[dict exists $load Vf]} {
        set voltage [spice_number [dict get $load Vf] "load Vf"]
    }
    set capacitance 0.0
    if {[dict exists $load Cf]} {
        set capacitance [spice_number [dict get $load Cf] "load Cf"]
        if {$capacitance <= 0} {
            error "load '$load': Cf is not positive"
        }
    }
    return [dict create Rf $resistance Vf $voltage Cf $capacitance]
}

proc thrupad::load_text {settings} {
    set parts {}
    if {[dict get $settings Rf] ne ""} {
        lappend parts "[format %g [dict get $settings Rf]] ohm to [format %g [dict get $settings Vf]] V"
    }
    if {[dict get $settings Cf] > 0} {
        lappend parts "[format %g [expr {1e12 * [dict get $settings Cf]}]] pF to ground"
    }
    return [join $parts " with "]
}

proc thrupad::load_lines {settings} {
    set lines {}
    if {[dict get $settings Rf] ne ""} {
        lappend lines "RLOAD pad fix [format %.9g [dict get $settings Rf]]" \
            "VLOAD fix 0 [format %.9g [dict get $settings Vf]]"
    }
    if {[dict get $settings Cf] > 0} {
        lappend lines "CLOAD pad 0 [format %.9g [dict get $settings Cf]]"
    }
    return [join $lines \n]
}

# Input edge, enable and input load of a playback deck
proc thrupad::playback_drivers {ports edge vcore} {
    variable vt_edge
    lassign [dict get {rising {0 1} falling {1 0}} $edge] from to
    set lines [list "VC2P c2p 0 pwl(0 [format %.9g [expr {$from * $vcore}]]\
        [format %.9g $vt_edge] [format %.9g [expr {$to * $vcore}]])"]
    if {"c2p_en" in $ports} {
        lappend lines "VEN c2p_en 0 [format %.9g $vcore]"
    }
    if {"p2c" in $ports} {
        lappend lines "CP2C p2c 0 10f"
    }
    return [join $lines \n]
}

# Deck of one playback run. supplies holds temp, vdd and vio. The circuit is
# the behavioural buffer, or the transistor pad when its model and netlist
# lines are given.
proc thrupad::playback_deck {model corner edge settings stop ports supplies {transistor {}}} {
    variable playback_print
    variable playback_step
    set cell [dict get $model cell]
    set nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en c2p_en p2c p2c pad pad}
    set instance XPAD
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell has port $port, which a playback deck cannot connect"
        }
        append instance " " [dict get $nets $port]
    }
    set nodeset {}
    if {$transistor eq ""} {
        set name [string tolower "${cell}_$edge"]
        set text [buffer_subckt $model $corner $edge $name $ports]
        set circuit_name "behavioural buffer"

        # start Newton at the rail of the held state, because from 0 V a pad
        # held high with only a capacitor as load sees flat tables and a singular matrix
        set rail [expr {$edge eq "rising" ? 0.0 : [dict get $supplies vio]}]
        set nodeset ".nodeset v(pad)=[format %.9g $rail]"
    } else {
        set name $cell
        set text $transistor
        set circuit_name "transistor pad"
    }
    return [deck playback [dict create \
        cell $cell \
        corner $corner \
        circuit_name $circuit_name \
        edge $edge \
        load_text [load_text $settings] \
        circuit $text \
        temp [dict get $supplies temp] \
        vdd [dict get $supplies vdd] \
        vio [dict get $supplies vio] \
        drivers [playback_drivers $ports $edge [dict get $supplies vdd]] \
        load [load_lines $settings] \
        instance "$instance $name" \
        nodeset $nodeset \
        limit [expr {int(ceil(4.0 * $stop / $playback_step))}] \
        print [format %.9g $playback_print] \
        stop [format %.9g $stop] \
        step [format %.9g $playback_step]]]
}

proc thrupad::finite_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Delay from the input's 50 % point to the pad's and the pad's 20 % to 80 %
# time, each on the run's own swing from its first to its last pad voltage,
# which must have the sense of the input's
proc thrupad::edge_timing {times pads inputs vcore where} {
    if {[llength $times] < 2 || [llength $pads] != [llength $times] || [llength $inputs] != [llength $times]} {
        error "$where: [llength $times] times, [llength $pads] pad and [llength $inputs] input voltages"
    }
    foreach name {times pads inputs} {
        foreach value [set $name] {
            if {![finite_number $value]} {
                error "$where: '$value' among the $name is not a finite number"
            }
        }
    }
    set start [lindex $pads 0]
    set swing [expr {[lindex $pads end] - $start}]
    if {abs($swing) < 1e-3} {
        error "$where: the pad moves [format %.3g [expr {1e3 * $swing}]] mV, so it did not switch"
    }
    if {abs(abs([lindex $inputs end] - [lindex $inputs 0]) - $vcore) > 1e-3} {
        error "$where: the input moves from [lindex $inputs 0] V to [lindex $inputs end] V, not by $vcore V"
    }

    # a non-inverting pad follows its input; timed on its own swing, a pad
    # that moves the other way would still give a delay and an edge time
    if {($swing > 0) != ([lindex $inputs end] > [lindex $inputs 0])} {
        error "$where: the pad [expr {$swing > 0 ? "rises" : "falls"}] from [format %.4g $start] V to\
            [format %.4g [lindex $pads end]] V while its input [expr {$swing > 0 ? "falls" : "rises"}]"
    }
    if {[catch {
        set input [first_crossing $times $inputs [expr {0.5 * $vcore}]]
        set levels {}
        foreach fraction {0.2 0.5 0.8} {
            lappend levels [first_crossing $times $pads [expr {$start + $fraction * $swing}]]
        }
    } message]} {
        error "$where: $message"
    }
    lassign $levels low middle high
    if {$high <= $low} {
        error "$where: the pad reaches 80 % no later than 20 % of its swing"
    }
    return [dict create delay [expr {$middle - $input}] edge_time [expr {$high - $low}] \
        start $start end [lindex $pads end]]
}

# Error of a buffer figure in percent of the transistor's
proc thrupad::timing_error {buffer transistor where} {
    if {![finite_number $buffer] || ![finite_number $transistor]} {
        error "$where: '$buffer' against '$transistor' is not a pair of finite numbers"
    }
    if {$transistor <= 0} {
        error "$where: the transistor figure [format %.4g $transistor] s is not positive"
    }
    return [expr {100.0 * abs($buffer - $transistor) / $transistor}]
}

# Times, pad and input voltages and settling time of a finished playback run
# (wrdata of v(pad) and v(c2p))
proc thrupad::playback_trace {path} {
    variable playback_settle
    set data [read_wrdata $path]
    set times [lindex [dict get $data columns] 0]
    set pads [vector $data v(pad)]
    set inputs [vector $data v(c2p)]
    set swing [expr {abs([lindex $pads end] - [lindex $pads 0])}]
    set settled [settle_time $times $pads [expr {$playback_settle * $swing}]]
    return [list $times $pads $inputs $settled]
}

# A run has settled when the pad stayed within the band over at least the last sixth of its window
proc thrupad::settled_in_window {trace} {
    variable playback_flat
    lassign $trace times - - settled
    expr {$settled <= [lindex $times end] / $playback_flat}
}

# The trace of a playback run, which must have settled within its window
proc thrupad::playback_run {path where} {
    variable playback_settle
    set trace [playback_trace $path]
    if {![settled_in_window $trace]} {
        lassign $trace times - - settled
        error "$where: the pad settles within [expr {100 * $playback_settle}] % of its swing only at\
            [format %.4g $settled] s of the [format %.4g [lindex $times end]] s window ($path)"
    }
    return $trace
}

# Play a model of an IBIS file back against the transistor pad in one load
proc thrupad::playback {path args} {
    set settings [options thrupad::playback {cell {} fixture {} corner typ jobs 0} $args]
    set cell [dict get $settings cell]
    set corner [dict get $settings corner]
    if {$cell eq ""} {
        error "thrupad::playback: -cell is required"
    }
    set load [load_settings [dict get $settings fixture]]
    set kit [current]

    # model of the cell, which must drive and be written for this corner's supply
    set models [dict get [read_ibs $path] models]
    if {![dict exists $models $cell]} {
        error "$path holds no model $cell: its models are [join [dict keys $models] {, }]"
    }
    set model [dict get $models $cell]
    if {[dict get $model model_type] ni {Output 3-state I/O}} {
        error "$cell is Model_type [dict get $model model_type], which does not drive"
    }

    # the transistor pad runs at the column's own supply and temperature, as
    # a model extracted or predicted at an own point gives them
    set vcc [pad_supply_strict $model $corner]
    if {![dict exists $model corners $corner temp]} {
        error "$cell: \[Temperature Range\] is NA in column $corner, so the transistor pad has no temperature to run at"
    }
    set point [dict create vio $vcc temp [dict get $model corners $corner temp]]
    set values [corner_values $corner $point]
    set ports [dict get [pad $kit $cell] ports]
    set text [load_text $load]

    # behavioural buffer first, in a window long enough to settle
    variable buffer_window
    variable playback_stretch
    variable playback_print
    set sessions {}
    foreach edge {rising falling} {
        set deck [playback_deck $model $corner $edge $load $buffer_window $ports $values]
        lappend sessions [deck_session $kit "$cell $corner buffer $edge $text" $deck \
            [dict create playback.txt [dict create rows 2 stop $buffer_window]]]
    }
    set buffer {}
    foreach edge {rising falling} folder [run_sessions $sessions [dict get $settings jobs]] {
        dict set buffer $edge [playback_run [file join $folder playback.txt] "$cell behavioural buffer $edge into $text"]
    }

    # transistor pad in 1.5 times the buffer's settling time, doubled while it
    # has not settled, so that a wrong model cannot cut the reference short
    set stops {}
    foreach edge {rising falling} {
        dict set stops $edge [whole_steps [expr {$playback_stretch * [lindex [dict get $buffer $edge] 3]}] $playback_print]
    }
    set transistor [transistor_runs $kit $model $corner $load $ports $values $stops [dict get $settings jobs]]
    set result [dict create cell $cell corner $corner load $text point $point]
    foreach edge {rising falling} {
        set where "$cell $edge into $text"
        set figures {}
        lassign [dict get $buffer $edge] times pads inputs
        dict set figures buffer [edge_timing $times $pads $inputs [dict get $values vdd] "$where, behavioural buffer"]
        lassign [dict get $transistor $edge] times pads inputs
        dict set figures transistor [edge_timing $times $pads $inputs [dict get $values vdd] "$where, transistor pad"]
        foreach name {delay edge_time} {
            set pct [timing_error [dict get $figures buffer $name] [dict get $figures transistor $name] "$where $name"]
            dict set figures ${name}_pct $pct
        }
        dict set result $edge $figures
        progress "playback $where: delay [playback_ps $figures delay],\
            20-80 % [playback_ps $figures edge_time]"
    }
    lassign [playback_worst $result] pct term
    dict set result worst_pct $pct
    dict set result worst $term
    return $result
}

# Transistor runs of both edges in one load: edge -> trace. An edge whose pad
# has not settled in its window runs again in twice the window, at most
# playback_rounds times in all.
proc thrupad::transistor_runs {kit model corner load ports values stops jobs} {
    variable playback_rounds
    variable playback_print
    set cell [dict get $model cell]
    set text [load_text $load]
    set traces {}
    for {set round 1} {[dict size $stops]} {incr round} {
        set sessions {}
        dict for {edge stop} $stops {
            set stop [format %.9g $stop]
            set deck [playback_deck $model $corner $edge $load $stop $ports $values \
                "[deck_libraries $kit $corner]\n.include [dict get $kit netlist]"]
            lappend sessions [deck_session $kit "$cell $corner transistor $edge $text" $deck \
                [dict create playback.txt [dict create rows 2 stop $stop]] [overlay_library $kit]]
        }
        set again {}
        foreach edge [dict keys $stops] folder [run_sessions $sessions $jobs] {
            set path [file join $folder playback.txt]
            set trace [playback_trace $path]
            if {[settled_in_window $trace]} {
                dict set traces $edge $trace
                continue
            }
            if {$round >= $playback_rounds} {
                playback_run $path "$cell $edge into $text, transistor pad after $round windows"
            }
            dict set again $edge [whole_steps [expr {2.0 * [dict get $stops $edge]}] $playback_print]
        }
        set stops $again
    }
    return $traces
}

# Greatest error of a playback result over both edges, delay and edge time: {pct term}
proc thrupad::playback_worst {result} {
    set worst {}
    foreach edge {rising falling} {
        foreach name {delay edge_time} {
            if {![dict exists $result $edge ${name}_pct]} {
                error "the playback result has no $name error for the $edge edge"
            }
            set pct [dict get $result $edge ${name}_pct]
            if {![finite_number $pct]} {
                error "the $name error of the $edge edge is '$pct', not a finite number"
            }
            if {![llength $worst] || $pct > [lindex $worst 0]} {
                set worst [list $pct "$edge $name"]
            }
        }
    }
    return $worst
}

proc thrupad::playback_ps {figures name} {
    format "%.1f ps against %.1f ps (%.2f %%)" [expr {1e12 * [dict get $figures buffer $name]}] \
        [expr {1e12 * [dict get $figures transistor $name]}] [dict get $figures ${name}_pct]
}

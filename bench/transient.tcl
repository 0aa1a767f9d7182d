#!/usr/bin/env tclsh
# Transient bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval transient {
    variable driver_types {Output 3-state I/O}

    # c2p edge from t = 0, and the transient settings of every run
    variable edge_time 50e-12
    variable print_step 1e-12
    variable maximum_step 5e-12
    variable stretch 1.5

    # longest table judged; a longer one would make a run of millions of steps
    variable longest_table 50e-9

    # time floor of the delay and edge terms, and the least swing judged
    variable time_floor 40e-12
    variable minimum_swing 1e-3

    # c2p before and after each edge, in units of the core supply
    variable edge_levels {rising {0 1} falling {1 0}}

    # loads that the extraction never used
    variable unseen_loads {{Rf 33 Vf 0} {Cf 5p} {Rf 1k Vf 0 Cf 10p}}
}

proc transient::fixture_text {resistance voltage} {
    return "[format %g $resistance] ohm to [format %g $voltage] V"
}

# Run key of an edge into a fixture, so that equal fixtures share one run
proc transient::run_key {edge resistance voltage} {
    return [list $edge [format %.6g $resistance] [format %.6g $voltage]]
}

# Times and voltages of a waveform table; fewer than two rows, a row that is
# not a pair of numbers, or times that do not rise fail
proc transient::table_columns {points where} {
    if {[llength $points] < 2} {
        error "$where: the table has [llength $points] rows, at least two are needed"
    }
    set times {}
    set voltages {}
    set row 0
    foreach point $points {
        incr row
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "$where: row $row '$point' is not a pair of numbers"
        }
        lassign $point time voltage
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$where: times do not rise at row $row"
        }
        lappend times $time
        lappend voltages $voltage
    }
    return [list $times $voltages]
}

# First time at which a waveform is at or past a level, going in the
# direction of sign, by linear interpolation; empty if it never gets there
proc transient::crossing {times voltages level sign} {
    set previous {}
    foreach time $times voltage $voltages {
        if {$sign * ($voltage - $level) >= 0} {
            if {![llength $previous]} {
                return $time
            }
            lassign $previous time_a voltage_a
            return [expr {$time_a + ($time - $time_a) * ($level - $voltage_a) / ($voltage - $voltage_a)}]
        }
        set previous [list $time $voltage]
    }
    return {}
}

# Start, swing and sign of a run, which must swing by at least 1 mV
proc transient::run_swing {voltages where} {
    variable minimum_swing
    set start [lindex $voltages 0]
    set swing [expr {[lindex $voltages end] - $start}]
    if {abs($swing) < $minimum_swing} {
        error "$where: the run swings [format %.3g [expr {1e3 * $swing}]] mV, less than\
            [format %g [expr {1e3 * $minimum_swing}]] mV"
    }
    return [list $start $swing [expr {$swing > 0 ? 1 : -1}]]
}

# Crossing times of the run's levels at the given fractions of its swing
proc transient::level_times {times voltages fractions start swing sign where name} {
    set result {}
    foreach fraction $fractions {
        set level [expr {$start + $fraction * $swing}]
        set time [crossing $times $voltages $level $sign]
        if {$time eq ""} {
            error "$where: the $name never reaches [format %g [expr {100 * $fraction}]] %\
                of the swing ([format %.4g $level] V)"
        }
        lappend result $time
    }
    return $result
}

# Figure of one waveform table against a fresh run, in percent of the run's
# swing and edge timing: {pct term}
proc transient::vt_figure {points run_times run_voltages where} {
    variable time_floor
    lassign [table_columns $points $where] times voltages
    lassign [run_swing $run_voltages $where] start swing sign
    set magnitude [expr {abs($swing)}]
    set end [expr {$start + $swing}]

    set terms {}
    lappend terms [list [expr {100.0 * abs([lindex $voltages 0] - $start) / $magnitude}] start]
    lappend terms [list [expr {100.0 * abs([lindex $voltages end] - $end) / $magnitude}] end]

    # first crossings of the levels at 10 % to 90 % of the run's swing
    set fractions {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    set model [level_times $times $voltages $fractions $start $swing $sign $where table]
    set spice [level_times $run_times $run_voltages $fractions $start $swing $sign $where run]

    set middle_model [lindex $model 4]
    set middle_spice [lindex $spice 4]
    lappend terms [list [expr {100.0 * abs($middle_model - $middle_spice) / max($middle_spice, $time_floor)}] delay]
    set edge [expr {max(abs([lindex $spice 8] - [lindex $spice 0]), $time_floor)}]
    foreach fraction $fractions time_model $model time_spice $spice {
        if {$fraction == 0.5} {
            continue
        }
        set difference [expr {($time_model - $middle_model) - ($time_spice - $middle_spice)}]
        lappend terms [list [expr {100.0 * abs($difference) / $edge}] "edge [format %g [expr {100 * $fraction}]] %"]
    }

    # voltage away from the edge, where the crossings see nothing: before the
    # run's 10 % crossing and after its 90 % crossing, each less one edge time
    # so that a timing error on the edge is not counted twice. The table holds
    # its last value past its end.
    set table [thrupad::pairs $times $voltages]
    set early [expr {min([lindex $spice 0], [lindex $spice 8]) - $edge}]
    set late [expr {max([lindex $spice 0], [lindex $spice 8]) + $edge}]
    foreach time $run_times voltage $run_voltages {
        if {$time > $early && $time < $late} {
            continue
        }
        set error [expr {100.0 * abs([thrupad::interp $table $time] - $voltage) / $magnitude}]
        lappend terms [list $error "voltage at [format %.4g [expr {1e12 * $time}]] ps"]
    }
    return [bench::worst $terms]
}

# Voltage change and time of a run between 20 % and 80 % of its own swing
proc transient::run_ramp {times voltages where} {
    lassign [run_swing $voltages $where] start swing sign
    lassign [level_times $times $voltages {0.2 0.8} $start $swing $sign $where run] low high
    if {$high <= $low} {
        error "$where: the run reaches 80 % no later than 20 %"
    }
    return [list [expr {0.6 * abs($swing)}] [expr {$high - $low}]]
}

# Figure of a [Ramp] entry {DV DT} against a fresh run, in percent
proc transient::ramp_figure {entry times voltages where} {
    if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]]
            || ![string is double -strict [lindex $entry 1]]} {
        error "$where: the \[Ramp\] entry '$entry' is not a pair of numbers"
    }
    lassign $entry dv dt
    if {$dv <= 0 || $dt <= 0} {
        error "$where: the \[Ramp\] entry $dv/$dt is not positive"
    }
    lassign [run_ramp $times $voltages $where] run_dv run_dt
    set slope [expr {$run_dv / $run_dt}]

    # DV and DT apart too, since IBIS defines both and a simulator may read either
    return [lindex [bench::worst [list \
        [list [expr {100.0 * abs($dv / $dt - $slope) / $slope}] slope] \
        [list [expr {100.0 * abs($dv - $run_dv) / $run_dv}] DV] \
        [list [expr {100.0 * abs($dt - $run_dt) / $run_dt}] DT]]] 0]
}

# Waveform tables of a driving model's column; NA fails
proc transient::waveforms {model corner edge} {
    set cell [dict get $model cell]
    set keyword [dict get {rising {Rising Waveform} falling {Falling Waveform}} $edge]
    if {![dict exists $model $edge $corner]} {
        error "$cell: \[$keyword\] is missing or NA in column $corner"
    }
    set tables [dict get $model $edge $corner]
    if {![llength $tables]} {
        error "$cell: \[$keyword\] holds no table in column $corner"
    }
    foreach table $tables {
        foreach key {r_fixture v_fixture points} {
            if {[catch {dict exists $table $key} present] || !$present} {
                error "$cell: a \[$keyword\] table in column $corner has no $key"
            }
        }
        foreach key {r_fixture v_fixture} {
            if {![string is double -strict [dict get $table $key]]} {
                error "$cell: a \[$keyword\] table in column $corner has $key '[dict get $table $key]'"
            }
        }
    }
    return $tables
}

# [Ramp] of a driving model's column: {rising {DV DT} falling {DV DT}} and R_load
proc transient::ramp {model corner} {
    set cell [dict get $model cell]
    if {![dict exists $model ramp $corner rising] || ![dict exists $model ramp $corner falling]} {
        error "$cell: \[Ramp\] is missing or NA in column $corner"
    }
    if {![dict exists $model r_load] || ![string is double -strict [dict get $model r_load]]
            || [dict get $model r_load] <= 0} {
        error "$cell: \[Ramp\] has no positive R_load"
    }
    return [list [dict get $model ramp $corner] [dict get $model r_load]]
}

# Runs of one model: run key -> stop time, 1.5 times the longest table in that
# fixture. The [Ramp] fixtures must share the run of a waveform table.
proc transient::runs {model corner vcc} {
    variable stretch
    variable longest_table
    variable print_step
    set cell [dict get $model cell]
    set runs {}
    foreach edge {rising falling} {
        foreach table [waveforms $model $corner $edge] {
            set resistance [dict get $table r_fixture]
            set voltage [dict get $table v_fixture]
            set where "$cell $edge [fixture_text $resistance $voltage]"
            lassign [table_columns [dict get $table points] $where] times
            if {$resistance <= 0} {
                error "$where: R_fixture is not positive"
            }
            set stop [thrupad::whole_steps [expr {$stretch * [lindex $times end]}] $print_step]
            if {$stop <= 0} {
                error "$where: the table ends at [lindex $times end] s"
            }
            if {[lindex $times end] > $longest_table} {
                error "$where: the table ends at [lindex $times end] s, later than the\
                    [format %g $longest_table] s that the bench runs"
            }
            set key [run_key $edge $resistance $voltage]
            if {![dict exists $runs $key] || [dict get $runs $key] < $stop} {
                dict set runs $key $stop
            }
        }
    }
    lassign [ramp $model $corner] - r_load
    foreach {edge voltage} [list rising 0.0 falling $vcc] {
        if {![dict exists $runs [run_key $edge $r_load $voltage]]} {
            error "$cell: no \[[string totitle $edge] Waveform\] table in column $corner has the\
                \[Ramp\] fixture, [fixture_text $r_load $voltage]"
        }
    }
    return $runs
}

# Deck of one cell with one transient per run; returns the text and the output file of each run
proc transient::deck {model runs header netlist vdd vcc} {
    variable edge_time
    variable print_step
    variable maximum_step
    set cell [dict get $model cell]
    lassign [bench::prologue "thru-pad transient bench: $cell" $cell $header $netlist $vdd $vcc] lines instance
    lappend lines "RFIX pad fix 50" "VFIX fix 0 0" $instance {*}[bench::transient_control $model $vdd]

    set files {}
    set index 0
    dict for {key stop} $runs {
        lassign $key edge resistance voltage
        set file [format %s_%d.txt $edge [incr index]]
        lappend lines "* $edge edge into [fixture_text $resistance $voltage]" \
            "alter RFIX = $resistance" "alter VFIX dc=$voltage" \
            {*}[bench::edge_run $edge $vdd $edge_time $print_step $maximum_step $stop "v(pad) v(c2p) i(vfix)" $file]
        dict set files $key $file
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $files]
}

# Read the runs of a cell: run key -> {times voltages}. A run that stopped
# short, a c2p that did not make its edge or a fixture that was not set fails.
proc transient::read_runs {runs files folder vdd} {
    variable edge_levels
    set result {}
    dict for {key stop} $runs {
        lassign $key edge resistance voltage
        set path [file join $folder [dict get $files $key]]
        set data [thrupad::read_wrdata $path]
        set times [lindex [dict get $data columns] 0]
        set pads [thrupad::vector $data v(pad)]
        set inputs [thrupad::vector $data v(c2p)]
        set currents [thrupad::vector $data i(vfix)]
        bench::check_reached $path $times $stop

        lassign [dict get $edge_levels $edge] from to
        foreach value [list [lindex $inputs 0] [lindex $inputs end]] level [list $from $to] {
            if {abs($value - $level * $vdd) > 1e-3} {
                error "$path: c2p is at $value V where the $edge edge puts it at [expr {$level * $vdd}] V"
            }
        }
        set expected [expr {([lindex $pads end] - $voltage) / $resistance}]
        if {abs([lindex $currents end] - $expected) > 1e-6 + 1e-3 * abs($expected)} {
            error "$path: the fixture current [lindex $currents end] A does not match\
                [fixture_text $resistance $voltage] ($expected A)"
        }
        dict set result $key [list $times $pads $inputs]
    }
    return $result
}

# Run one cell's deck in its own folder
proc transient::simulate {model runs folder header netlist vdd vcc} {
    set run [file join $folder [dict get $model cell]]
    lassign [deck $model $runs $header $netlist $vdd $vcc] text files
    bench::run $run transient $text
    return [read_runs $runs $files $run $vdd]
}

# Figures of one model against its runs: {vt {pct where} ramp {pct where}}
proc transient::model_figures {model corner vcc simulated} {
    set cell [dict get $model cell]
    set vt {}
    foreach edge {rising falling} {
        foreach table [waveforms $model $corner $edge] {
            set resistance [dict get $table r_fixture]
            set voltage [dict get $table v_fixture]
            set where "$cell $edge [fixture_text $resistance $voltage]"
            lassign [dict get $simulated [run_key $edge $resistance $voltage]] times voltages
            lassign [vt_figure [dict get $table points] $times $voltages $where] pct term
            puts "transient: $where: [format %.3f $pct] % ($term)"
            lappend vt [list $pct "$edge [fixture_text $resistance $voltage], $term"]
        }
    }

    lassign [ramp $model $corner] entries r_load
    set ramp {}
    foreach {edge voltage} [list rising 0.0 falling $vcc] {
        set where "$cell \[Ramp\] $edge [fixture_text $r_load $voltage]"
        lassign [dict get $simulated [run_key $edge $r_load $voltage]] times voltages
        set pct [ramp_figure [dict get $entries $edge] $times $voltages $where]
        puts "transient: $where: [format %.3f $pct] %"
        lappend ramp [list $pct $edge]
    }
    return [list vt [bench::worst $vt] ramp [bench::worst $ramp]]
}

# Transistor deck of one cell in one load, both edges, each to its own stop time
proc transient::load_deck {model settings header netlist vdd vcc stops} {
    variable edge_time
    variable print_step
    variable maximum_step
    set cell [dict get $model cell]
    set text [thrupad::load_text $settings]
    lassign [bench::prologue "thru-pad transient bench: $cell into $text" $cell $header $netlist $vdd $vcc] lines instance
    lappend lines [thrupad::load_lines $settings] $instance {*}[bench::transient_control $model $vdd]
    set files {}
    dict for {edge stop} $stops {
        lappend lines "* $edge edge" \
            {*}[bench::edge_run $edge $vdd $edge_time $print_step $maximum_step $stop "v(pad) v(c2p)" $edge.txt]
        dict set files $edge $edge.txt
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $files]
}

# Playback figure of one edge in one load: {pct term}, and its line
proc transient::playback_figure {buffer transistor vdd where} {
    lassign $buffer times pads inputs
    set model [thrupad::edge_timing $times $pads $inputs $vdd "$where, behavioural buffer"]
    lassign $transistor times pads inputs
    set spice [thrupad::edge_timing $times $pads $inputs $vdd "$where, transistor pad"]
    set terms {}
    foreach name {delay edge_time} label {delay "20-80 %"} {
        set pct [thrupad::timing_error [dict get $model $name] [dict get $spice $name] "$where $name"]
        lappend terms [list $pct $label]
        append line [format " %s %.1f ps against %.1f ps (%.3f %%)," $label \
            [expr {1e12 * [dict get $model $name]}] [expr {1e12 * [dict get $spice $name]}] $pct]
    }
    puts "transient: playback $where:[string trimright $line ,]"
    return [bench::worst $terms]
}

# Playback figures of one model: {fixtures {pct where} unseen {pct where}}
#
# The 50 ohm fixtures reuse the runs of the waveform tables. In each unseen
# load the behavioural buffer runs first, and the transistor pad then runs
# for 1.5 times the time the buffer took to settle, and must settle in it too.
proc transient::playback_figures {model corner vcc simulated folder} {
    variable unseen_loads
    variable print_step
    set cell [dict get $model cell]
    set vdd $::env(SIGNOFF_VDD)
    set supplies [dict create temp [dict get $model corners $corner temp] vdd $vdd vio $vcc]
    set ports [bench::subckt_ports $::env(SIGNOFF_NETLIST) $cell]
    set fixtures {}
    set index 0
    foreach edge {rising falling} {
        foreach table [waveforms $model $corner $edge] {
            set settings [thrupad::load_settings [list Rf [dict get $table r_fixture] Vf [dict get $table v_fixture]]]
            set where "$cell $edge [thrupad::load_text $settings]"
            set buffer [bench::buffer_run $model $corner $edge $settings \
                [file join $folder $cell buffer_[incr index]] $supplies $ports]
            set transistor [dict get $simulated [run_key $edge [dict get $table r_fixture] [dict get $table v_fixture]]]
            lassign [playback_figure $buffer $transistor $vdd $where] pct term
            lappend fixtures [list $pct "$edge [thrupad::load_text $settings], $term"]
        }
    }

    set unseen {}
    foreach load $unseen_loads {
        set settings [thrupad::load_settings $load]
        set text [thrupad::load_text $settings]
        set buffers {}
        set stops {}
        foreach edge {rising falling} {
            set run [bench::buffer_run $model $corner $edge $settings [file join $folder $cell buffer_[incr index]] \
                $supplies $ports]
            dict set buffers $edge $run
            dict set stops $edge [thrupad::whole_steps [expr {$thrupad::playback_stretch * [lindex $run 3]}] $print_step]
        }
        set transistors [bench::settled_runs $stops [list transient::load_deck $model $settings \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $vdd $vcc] [file join $folder $cell load_[incr index]] \
            "$cell $text"]
        foreach edge {rising falling} {
            set where "$cell $edge $text"
            lassign [playback_figure [dict get $buffers $edge] [dict get $transistors $edge] $vdd $where] pct term
            lappend unseen [list $pct "$edge $text, $term"]
        }
    }
    return [list fixtures [bench::worst $fixtures] unseen [bench::worst $unseen]]
}

proc transient::main {} {
    variable driver_types
    lassign [bench::setup] corner models
    set vt {}
    set ramp {}
    dict for {cell model} $models {
        if {[dict get $model model_type] ni $driver_types} {
            puts "transient: $cell is [dict get $model model_type], no waveforms to judge"
            continue
        }
        set vcc [bench::vcc $model $corner]
        set runs [runs $model $corner $vcc]
        puts "transient: $cell at $corner, [dict size $runs] runs"
        flush stdout
        set simulated [simulate $model $runs $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) $::env(SIGNOFF_IOVDD)]
        set figures [model_figures $model $corner $vcc $simulated]
        lappend vt [list [lindex [dict get $figures vt] 0] $cell]
        lappend ramp [list [lindex [dict get $figures ramp] 0] $cell]
    }
    foreach vt_result $vt ramp_result $ramp {
        set name [string tolower [lindex $vt_result 1]]
        puts "vt_pct_$name = [format %.4f [lindex $vt_result 0]]"
        puts "ramp_pct_$name = [format %.4f [lindex $ramp_result 0]]"
    }
    puts "vt_worst_pct = [format %.4f [lindex [bench::worst $vt] 0]]"
    puts "ramp_worst_pct = [format %.4f [lindex [bench::worst $ramp] 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main transient transient::main
}

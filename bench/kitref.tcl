#!/usr/bin/env tclsh
# Kit reference bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval kitref {
    variable driver_types {Output 3-state I/O}
    variable arc {c2p pad}

    # the kit's pad timing file of each IBIS column
    variable liberty_files {
        typ sg13g2_io_typ_1p2V_3p3V_25C.lib
        min sg13g2_io_slow_1p08V_3p0V_125C.lib
        max sg13g2_io_fast_1p32V_3p6V_m40C.lib
    }

    # kit table of each figure and output edge
    variable tables {
        delay {rising cell_rise falling cell_fall}
        transition {rising rise_transition falling fall_transition}
    }

    # transient settings of the transistor runs
    variable print_step 1e-12
    variable maximum_step 5e-12
}

# The kit's Liberty file of a corner, which must carry the supplies and temperature of the run
proc kitref::liberty {corner vdd vio temperature} {
    variable liberty_files
    if {![dict exists $liberty_files $corner]} {
        error "no kit timing file for corner $corner"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib [dict get $liberty_files $corner]]
    set library [thrupad::read_liberty $path]
    set conditions [dict get $library conditions]
    foreach {name wanted} [list nom_voltage $vdd nom_temperature $temperature] {
        if {![dict exists $conditions $name] || abs([dict get $conditions $name] - $wanted) > 1e-6} {
            error "$path: $name is [expr {[dict exists $conditions $name] ? [dict get $conditions $name] : {missing}}],\
                the $corner run has $wanted"
        }
    }
    if {![dict exists $conditions voltage_map iovdd] || abs([dict get $conditions voltage_map iovdd] - $vio) > 1e-6} {
        error "$path: voltage_map of iovdd does not give the $corner run's $vio V"
    }
    return $library
}

# Kit points of one cell's arc: {transition loads {figure {edge values}}} at the
# smallest input transition, on the loads of the kit's tables, which must agree
proc kitref::points {library cell} {
    variable arc
    variable tables
    set arcs [dict get $library cells $cell]
    set loads {}
    set transition {}
    set values {}
    dict for {figure edges} $tables {
        dict for {edge name} $edges {
            if {![dict exists $arcs $arc $name]} {
                error "[dict get $library file]: cell $cell has no $name from c2p to pad"
            }
            set table [dict get $arcs $arc $name]
            if {![llength $loads]} {
                set loads [dict get $table index_2]
                set transition [tcl::mathfunc::min {*}[dict get $table index_1]]
            } elseif {[dict get $table index_2] ne $loads
                    || [tcl::mathfunc::min {*}[dict get $table index_1]] != $transition} {
                error "[dict get $library file]: the $name table of $cell has other axes than the cell's first table"
            }
            dict set values $figure $edge [lmap load $loads {thrupad::liberty_lookup $table $transition $load}]
        }
    }
    return [list $transition $loads $values]
}

# Delay from the input's threshold to the pad's and the pad's transition
# between the slew thresholds, the transition divided by the library's slew
# derating. Liberty thresholds are shares of the rail-to-rail voltage whichever
# way the edge goes, and the pad's rails are the start and end of its own run.
proc kitref::measure {trace vdd edge thresholds where} {
    lassign $trace times pads inputs
    set input_edge [expr {[lindex $inputs end] > [lindex $inputs 0] ? "rise" : "fall"}]
    set pad_edge [dict get {rising rise falling fall} $edge]
    set start [lindex $pads 0]
    set swing [expr {[lindex $pads end] - $start}]
    if {($edge eq "rising") != ($swing > 0) || abs($swing) < 1e-3} {
        error "$where: the pad moves from [format %.4g $start] V to [format %.4g [lindex $pads end]] V,\
            which is no $edge edge"
    }
    set low [expr {min($start, [lindex $pads end])}]
    if {[catch {
        set input_time [thrupad::first_crossing $times $inputs \
            [expr {[dict get $thresholds input_threshold_pct_$input_edge] / 100.0 * $vdd}]]
        set crossings {}
        foreach name [list output_threshold_pct_$pad_edge slew_lower_threshold_pct_$pad_edge \
                slew_upper_threshold_pct_$pad_edge] {
            lappend crossings [thrupad::first_crossing $times $pads \
                [expr {$low + [dict get $thresholds $name] / 100.0 * abs($swing)}]]
        }
    } message]} {
        error "$where: $message"
    }
    lassign $crossings middle lower upper
    set derate [dict get $thresholds slew_derate_from_library]
    return [dict create delay [expr {$middle - $input_time}] transition [expr {abs($upper - $lower) / $derate}]]
}

# Input ramp of the transistor runs: the kit's transition between its slew
# thresholds, stretched to the full swing
proc kitref::ramp_time {transition edge thresholds} {
    set input_edge [dict get {rising rise falling fall} $edge]
    set span [expr {[dict get $thresholds slew_upper_threshold_pct_$input_edge]
        - [dict get $thresholds slew_lower_threshold_pct_$input_edge]}]
    return [expr {$transition * [dict get $thresholds slew_derate_from_library] / ($span / 100.0)}]
}

# Transistor deck of one cell: one run per point {edge load} to its stop time
proc kitref::deck {model ramps header netlist vdd vcc runs} {
    variable print_step
    variable maximum_step
    set cell [dict get $model cell]
    lassign [bench::prologue "thru-pad kit reference bench: $cell" $cell $header $netlist $vdd $vcc] lines instance
    lappend lines "CLOAD pad 0 1p" $instance {*}[bench::transient_control $model $vdd]
    set files {}
    set index 0
    dict for {point stop} $runs {
        lassign $point edge load
        set file [format %s_%d.txt $edge [incr index]]
        lappend lines "* $edge edge into [format %g [expr {1e12 * $load}]] pF" \
            "alter CLOAD = [format %.6g $load]" \
            {*}[bench::edge_run $edge $vdd [dict get $ramps $edge] $print_step $maximum_step $stop "v(pad) v(c2p)" $file]
        dict set files $point $file
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $files]
}

# Errors of one cell against the kit, for the buffer and the transistor pad:
# {buffer {{pct where} ...} transistor {{pct where} ...}}
proc kitref::cell_errors {model corner library folder} {
    variable tables
    variable print_step
    set cell [dict get $model cell]
    set vdd $::env(SIGNOFF_VDD)
    set vcc [bench::vcc $model $corner]
    set thresholds [dict get $library thresholds]
    set supplies [dict create temp [dict get $model corners $corner temp] vdd $vdd vio $vcc]
    set ports [bench::subckt_ports $::env(SIGNOFF_NETLIST) $cell]
    lassign [points $library $cell] transition loads kit

    # behavioural buffer at every point, then the pad in 1.5 times its settling time
    set buffers {}
    set stops {}
    set index 0
    foreach load $loads {
        foreach edge {rising falling} {
            set settings [thrupad::load_settings [list Cf $load]]
            set trace [bench::buffer_run $model $corner $edge $settings \
                [file join $folder $cell buffer_[incr index]] $supplies $ports]
            dict set buffers [list $edge $load] $trace
            dict set stops [list $edge $load] [thrupad::whole_steps [expr {$thrupad::playback_stretch * [lindex $trace 3]}] $print_step]
        }
    }
    set ramps [dict create rising [ramp_time $transition rising $thresholds] falling [ramp_time $transition falling $thresholds]]
    set transistors [bench::settled_runs $stops [list kitref::deck $model $ramps $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $vdd $vcc] [file join $folder $cell] $cell]

    set errors {buffer {} transistor {}}
    set load_index 0
    foreach load $loads {
        foreach edge {rising falling} {
            set point [list $edge $load]
            set where "$cell $edge [format %g [expr {1e12 * $load}]] pF"
            set buffer [measure [dict get $buffers $point] $vdd $edge $thresholds "$where, behavioural buffer"]
            set transistor [measure [dict get $transistors $point] $vdd $edge $thresholds "$where, transistor pad"]
            set line "kitref: $where:"
            foreach figure {delay transition} {
                set reference [lindex [dict get $kit $figure $edge] $load_index]
                foreach circuit {buffer transistor} {
                    set value [dict get [set $circuit] $figure]
                    set pct [thrupad::timing_error $value $reference "$where $figure"]
                    dict lappend errors $circuit [list $pct "$where $figure"]
                    dict set shown $circuit [list $value $pct]
                }
                append line [format " %s kit %.1f ps, buffer %.1f ps %.2f %%, pad %.1f ps %.2f %%;" \
                    $figure [expr {1e12 * $reference}] \
                    [expr {1e12 * [lindex [dict get $shown buffer] 0]}] [lindex [dict get $shown buffer] 1] \
                    [expr {1e12 * [lindex [dict get $shown transistor] 0]}] [lindex [dict get $shown transistor] 1]]
            }
            puts [string trimright $line ";"]
            flush stdout
        }
        incr load_index
    }
    return $errors
}

proc kitref::main {} {
    variable driver_types
    variable arc
    lassign [bench::setup] corner models
    set library {}
    set buffer {}
    set transistor {}
    set judged 0
    dict for {cell model} $models {
        if {[dict get $model model_type] ni $driver_types} {
            puts "kitref: $cell is [dict get $model model_type], no c2p to pad arc to judge"
            continue
        }
        bench::by_value $model c_comp C_comp $corner
        if {$library eq ""} {
            set library [liberty $corner $::env(SIGNOFF_VDD) $::env(SIGNOFF_IOVDD) [dict get $model corners $corner temp]]
        }
        if {![dict exists $library cells $cell] || ![dict exists $library cells $cell $arc]} {
            puts "kitref: [file tail [dict get $library file]] has no c2p to pad arc of $cell"
            continue
        }
        set errors [cell_errors $model $corner $library $::env(SIGNOFF_DIR)]
        set name [string tolower $cell]
        foreach circuit {buffer transistor} label {median_pct transistor_median_pct} {
            set values [lmap pair [dict get $errors $circuit] {lindex $pair 0}]
            puts "${label}_$name = [format %.4f [thrupad::median $values]]"
        }
        lappend buffer {*}[dict get $errors buffer]
        lappend transistor {*}[dict get $errors transistor]
        incr judged
    }
    if {!$judged} {
        error "no model of the file has a c2p to pad arc in the kit's file"
    }
    lassign [bench::worst $buffer] pct where
    puts "kitref: worst point of the behavioural buffer: $where, [format %.2f $pct] %"
    lassign [bench::worst $transistor] pct where
    puts "kitref: worst point of the transistor pad: $where, [format %.2f $pct] %"
    puts "transistor_median_pct = [format %.4f [thrupad::median [lmap pair $transistor {lindex $pair 0}]]]"
    puts "median_pct = [format %.4f [thrupad::median [lmap pair $buffer {lindex $pair 0}]]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main kitref kitref::main
}

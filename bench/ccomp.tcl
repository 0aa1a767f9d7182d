#!/usr/bin/env tclsh
# C_comp bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ccomp {
    # held states of an Output pad, with their driver inputs
    variable held_states {low {c2p 0} high {c2p 1}}
    variable off_inputs {3-state {c2p_en 0 c2p 0} I/O {c2p_en 0 c2p 0} Input {}}

    # Output pad: 50 mV steps at each bias, 10 ps edge at 1 ns, 5 ns to settle
    variable biases 11
    variable step 0.05
    variable step_at 1e-9
    variable step_edge 10e-12
    variable step_stop 6e-9
    variable step_maximum 5e-12

    # off pad: slow ramp from 0 to Vcc between 10 ns and 110 ns
    variable ramp_at 10e-9
    variable ramp_time 100e-9
    variable ramp_stop 120e-9
    variable ramp_maximum 0.1e-9
}

# Error of the written C_comp against the second measurement, in percent
proc ccomp::error_pct {written measured} {
    if {$measured <= 0} {
        error "measured capacitance $measured is not positive"
    }
    return [expr {100.0 * abs($written - $measured) / $measured}]
}

# Area under sampled values by the trapezoid rule, from time from to the end
proc ccomp::integral {times values from} {
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            ya [lrange $values 0 end-1] yb [lrange $values 1 end] {
        if {$tb <= $from} {
            continue
        }
        if {$ta < $from} {
            set ya [expr {$ya + ($yb - $ya) * ($from - $ta) / ($tb - $ta)}]
            set ta $from
        }
        set area [expr {$area + ($tb - $ta) * ($ya + $yb) / 2.0}]
    }
    return $area
}

# Capacitance from one step: the charge after the step less the charge that the
# DC current carries, which the settled current fixes as a straight I-V slope
proc ccomp::step_capacitance {times currents} {
    variable step
    variable step_at
    variable step_edge
    set before [thrupad::interp [thrupad::pairs $times $currents] [expr {0.9 * $step_at}]]
    set after [lindex $currents end]
    set window [expr {[lindex $times end] - $step_at}]
    set shifted [lmap current $currents {expr {$current - $before}}]
    set charge [integral $times $shifted $step_at]
    set resistive [expr {($after - $before) * ($window - $step_edge / 2.0)}]
    return [expr {($charge - $resistive) / $step}]
}

# Capacitance from the ramp: charge over the swing
proc ccomp::ramp_capacitance {times currents vcc} {
    variable ramp_at
    return [expr {[integral $times $currents $ramp_at] / $vcc}]
}

proc ccomp::deck {model vcc header netlist vdd} {
    variable held_states
    variable off_inputs
    variable biases
    variable step
    variable step_at
    variable step_edge
    variable step_stop
    variable step_maximum
    variable ramp_at
    variable ramp_time
    variable ramp_stop
    variable ramp_maximum
    set cell [dict get $model cell]
    lassign [bench::prologue "thru-pad ccomp bench: $cell" $cell $header $netlist $vdd $vcc] lines instance

    # bias source in series with the step or ramp source
    lappend lines "VBIAS pad wave dc 0"
    if {[dict get $model model_type] eq "Output"} {
        set edge [expr {$step_at + $step_edge}]
        lappend lines "VWAVE wave 0 pwl(0 0 $step_at 0 $edge $step $step_stop $step)"
    } else {
        set top [expr {$ramp_at + $ramp_time}]
        lappend lines "VWAVE wave 0 pwl(0 0 $ramp_at 0 $top $vcc $ramp_stop $vcc)"
    }
    lappend lines $instance ".control" "set num_threads=1" "set norefvalue" \
        "set wr_singlescale" "set wr_vecnames" "save i(vbias)"

    set runs {}
    if {[dict get $model model_type] eq "Output"} {
        dict for {state inputs} $held_states {
            lappend lines {*}[bench::state_lines $inputs $vdd]
            for {set i 0} {$i < $biases} {incr i} {
                set bias [expr {$vcc * $i / ($biases - 1.0)}]
                set file step_${state}_$i.txt
                lappend lines "alter VBIAS dc=[format %.12g $bias]" \
                    {*}[bench::tran_lines 1e-12 $step_stop $step_maximum i(vbias)] \
                    "wrdata $file i(vbias)" "destroy all"
                lappend runs [list $state $bias $file]
            }
        }
    } else {
        lappend lines {*}[bench::state_lines [dict get $off_inputs [dict get $model model_type]] $vdd] \
            {*}[bench::tran_lines 0.1e-9 $ramp_stop $ramp_maximum i(vbias)] \
            "wrdata ramp.txt i(vbias)" "destroy all"
        lappend runs [list off 0 ramp.txt]
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $runs]
}

# Second measurement of one model's C_comp
proc ccomp::measure {model vcc folder header netlist vdd} {
    variable step_stop
    variable ramp_stop
    set cell [dict get $model cell]
    set run [file join $folder $cell]
    lassign [deck $model $vcc $header $netlist $vdd] text runs
    bench::run $run ccomp $text

    set by_state {}
    foreach entry $runs {
        lassign $entry state bias file
        set path [file join $run $file]
        set data [thrupad::read_wrdata $path]
        set times [lindex [dict get $data columns] 0]
        set currents [lmap value [thrupad::vector $data i(vbias)] {expr {-$value}}]
        if {$state eq "off"} {
            bench::check_reached $path $times $ramp_stop
            return [ramp_capacitance $times $currents $vcc]
        }
        bench::check_reached $path $times $step_stop
        dict lappend by_state $state [list $bias [step_capacitance $times $currents]]
    }
    set sum 0.0
    dict for {state points} $by_state {
        set sum [expr {$sum + [thrupad::swing_mean [lmap point $points {lindex $point 0}] \
            [lmap point $points {lindex $point 1}]]}]
    }
    return [expr {$sum / [dict size $by_state]}]
}

# Written C_comp of a model at a corner; a missing corners line, or a missing or NA value, fails
proc ccomp::written {model corner} {
    bench::by_value $model c_comp C_comp $corner
}

proc ccomp::main {} {
    lassign [bench::setup] corner models
    set results {}
    dict for {cell model} $models {
        set written [written $model $corner]
        set vcc [bench::vcc $model $corner]
        set measured [measure $model $vcc $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
        set pct [error_pct $written $measured]
        puts "ccomp: $cell written [thrupad::ibis_number $written]F,\
            second method [thrupad::ibis_number $measured]F, [format %.3f $pct] % apart"
        lappend results [list $pct $cell]
    }
    foreach result $results {
        lassign $result pct cell
        puts "pct_[string tolower $cell] = [format %.4f $pct]"
    }
    puts "worst_pct = [format %.4f [lindex [bench::worst $results] 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main ccomp ccomp::main
}

#!/usr/bin/env tclsh
# I-V bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval iv {
    variable floor 2e-3

    # tables that an IBIS simulator adds up in each driver state
    variable state_tables {
        low {pulldown gnd_clamp power_clamp}
        high {pullup gnd_clamp power_clamp}
        off {gnd_clamp power_clamp}
    }
    variable model_states {
        Output {low high}
        3-state {off low high}
        I/O {off low high}
        Input {off}
    }

    # driver inputs per state, in units of the core supply
    variable state_inputs {
        Output {low {c2p 0} high {c2p 1}}
        3-state {off {c2p_en 0 c2p 0} low {c2p_en 1 c2p 0} high {c2p_en 1 c2p 1}}
        I/O {off {c2p_en 0 c2p 0} low {c2p_en 1 c2p 0} high {c2p_en 1 c2p 1}}
        Input {off {}}
    }
}

# Error of one point, in percent, with the 2 mA floor
proc iv::error_pct {model spice} {
    variable floor
    return [expr {100.0 * abs($model - $spice) / max(abs($spice), $floor)}]
}

# Pad voltage of a table abscissa; pullup and power clamp hang from Vcc
proc iv::pad_voltage {table x vcc} {
    if {$table in {pullup power_clamp}} {
        return [expr {$vcc - $x}]
    }
    return $x
}

# Current into the pad as the simulator sums the tables of a state
proc iv::model_current {model corner state voltage vcc} {
    variable state_tables
    set total 0.0
    foreach table [dict get $state_tables $state] {
        if {![dict exists $model $table]} {
            continue
        }
        if {![dict exists $model $table $corner]} {
            error "[dict get $model cell]: \[$table\] has no $corner column (NA)"
        }
        set x [expr {$table in {pullup power_clamp} ? $vcc - $voltage : $voltage}]
        set total [expr {$total + [thrupad::interp [dict get $model $table $corner] $x]}]
    }
    return $total
}

# Written pad voltages of every state with the range ends, and the midpoints
proc iv::test_points {model corner vcc} {
    variable state_tables
    variable model_states
    set all {}
    foreach state [dict get $model_states [dict get $model model_type]] {
        set voltages {}
        foreach table [dict get $state_tables $state] {
            if {![dict exists $model $table]} {
                continue
            }
            if {![dict exists $model $table $corner]} {
                error "[dict get $model cell]: \[$table\] has no $corner column (NA)"
            }
            foreach point [dict get $model $table $corner] {
                if {![string is double -strict [lindex $point 0]]} {
                    error "[dict get $model cell]: \[$table\] $corner has a row at '[lindex $point 0]', not a voltage"
                }
                set voltage [pad_voltage $table [lindex $point 0] $vcc]
                if {$voltage >= -$vcc - 1e-9 && $voltage <= 2.0 * $vcc + 1e-9} {
                    lappend voltages $voltage
                }
            }
        }
        set voltages [lsort -real -unique $voltages]
        if {[llength $voltages] < 2} {
            error "[dict get $model cell]: state $state has fewer than two written points"
        }

        # Add the corner's own -Vcc and 2 Vcc after the count, so a state still needs two
        # written rows, and the judged span reaches both ends where no row falls on them.
        lappend voltages [expr {-$vcc}] [expr {2.0 * $vcc}]
        set voltages [lsort -real -unique $voltages]
        lappend all {*}$voltages
        foreach a [lrange $voltages 0 end-1] b [lrange $voltages 1 end] {
            lappend all [expr {($a + $b) / 2.0}]
        }
    }
    return [lsort -real -unique $all]
}

proc iv::deck {model points header netlist vdd vio} {
    variable model_states
    variable state_inputs
    set cell [dict get $model cell]
    set type [dict get $model model_type]
    lassign [bench::prologue "thru-pad iv bench: $cell" $cell $header $netlist $vdd $vio] lines instance

    # step the pad through the test points by index, so each lands exactly
    lappend lines "VINDEX index 0 0" "BPAD pad 0 v = pwl(v(index)"
    set index 0
    foreach voltage $points {
        lappend lines "+ , $index, [format %.12g $voltage]"
        incr index
    }
    lappend lines "+ )" $instance ".control" "set num_threads=1" "set norefvalue" \
        "set wr_singlescale" "set wr_vecnames" "save v(pad) i(bpad)"
    foreach state [dict get $model_states $type] {
        lappend lines {*}[bench::state_lines [dict get $state_inputs $type $state] $vdd] \
            "dc VINDEX 0 [expr {[llength $points] - 1}] 1" "wrdata $state.txt v(pad) i(bpad)" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run one cell's deck and return {state {voltages currents}}
proc iv::simulate {model points folder header netlist vdd vio} {
    variable model_states
    set cell [dict get $model cell]
    set run [file join $folder $cell]
    bench::run $run iv [deck $model $points $header $netlist $vdd $vio]

    set result {}
    foreach state [dict get $model_states [dict get $model model_type]] {
        set data [thrupad::read_wrdata [file join $run $state.txt]]
        set voltages [thrupad::vector $data v(pad)]
        if {[llength $voltages] != [llength $points]} {
            error "$cell state $state: [llength $voltages] points simulated, expected [llength $points]"
        }
        set currents [lmap value [thrupad::vector $data i(bpad)] {expr {-$value}}]
        dict set result $state [list $voltages $currents]
    }
    return $result
}

# Worst error of one model against its simulated states: {pct state voltage}
proc iv::model_error {model corner vcc simulated} {
    set pairs {}
    dict for {state sweep} $simulated {
        foreach voltage [lindex $sweep 0] current [lindex $sweep 1] {
            set predicted [model_current $model $corner $state $voltage $vcc]
            lappend pairs [list [error_pct $predicted $current] "$state at [format %.4g $voltage] V"]
        }
    }
    return [bench::worst $pairs]
}

proc iv::main {} {
    lassign [bench::setup] corner models
    set results {}
    dict for {cell model} $models {
        set vcc [bench::vcc $model $corner]
        set points [test_points $model $corner $vcc]
        puts "iv: $cell at $corner, [llength $points] points per state"
        flush stdout
        set simulated [simulate $model $points $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) $::env(SIGNOFF_IOVDD)]
        lassign [model_error $model $corner $vcc $simulated] pct where
        puts "iv: $cell worst [format %.3f $pct] % ($where)"
        lappend results [list $pct $cell]
    }
    foreach result $results {
        lassign $result pct cell
        puts "pct_[string tolower $cell] = [format %.4f $pct]"
    }
    puts "worst_pct = [format %.4f [lindex [bench::worst $results] 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main iv iv::main
}

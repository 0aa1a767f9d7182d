#!/usr/bin/env tclsh
# I-V bench

set bench_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $bench_root
package require thrupad

namespace eval iv {
    variable columns {typ min max}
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

# Greatest of {value label} pairs; the first one wins a tie
proc iv::worst {pairs} {
    if {![llength $pairs]} {
        error "no figures to pick the worst from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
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

# Written pad voltages of every table in every state, with the midpoints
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
        lappend all {*}$voltages
        foreach a [lrange $voltages 0 end-1] b [lrange $voltages 1 end] {
            lappend all [expr {($a + $b) / 2.0}]
        }
    }
    return [lsort -real -unique $all]
}

# Port lists of the netlist that signoff hands over
proc iv::subckt_ports {netlist cell} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "$netlist has no subcircuit $cell"
}

proc iv::deck {model points header netlist vdd vio} {
    variable model_states
    variable state_inputs
    set cell [dict get $model cell]
    set type [dict get $model model_type]
    set ports [subckt_ports $netlist $cell]
    set nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en c2p_en p2c p2c pad pad}
    set lines [list "* thru-pad iv bench: $cell" ".include $header" ".include $netlist" \
        "vvdd vdd 0 $vdd" "viovdd iovdd 0 $vio"]
    if {"c2p" in $ports} {
        lappend lines "vc2p c2p 0 0"
    }
    if {"c2p_en" in $ports} {
        lappend lines "ven c2p_en 0 0"
    }
    if {"p2c" in $ports} {
        lappend lines "cp2c p2c 0 10f"
    }

    # step the pad through the test points by index, so each lands exactly
    lappend lines "vindex index 0 0" "bpad pad 0 v = pwl(v(index)"
    set index 0
    foreach voltage $points {
        lappend lines "+ , $index, [format %.12g $voltage]"
        incr index
    }
    lappend lines "+ )"
    set instance "xpad"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell has port $port, which the bench cannot connect"
        }
        append instance " " [dict get $nets $port]
    }
    lappend lines "$instance $cell" ".control" "set num_threads=1" "set norefvalue" \
        "set wr_singlescale" "set wr_vecnames" "save v(pad) i(bpad)"
    foreach state [dict get $model_states $type] {
        dict for {input level} [dict get $state_inputs $type $state] {
            lappend lines "alter [dict get {c2p vc2p c2p_en ven} $input] dc=[expr {$level * $vdd}]"
        }
        lappend lines "dc vindex 0 [expr {[llength $points] - 1}] 1" "wrdata $state.txt v(pad) i(bpad)" \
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
    file mkdir $run
    set channel [open [file join $run iv.sp] w]
    puts -nonewline $channel [deck $model $points $header $netlist $vdd $vio]
    close $channel
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run

    set ::env(PDK) ihp-sg13g2
    set log [file join $run iv.log]
    if {[catch {exec sh -c "cd '$run' && exec ngspice -b iv.sp >iv.log 2>&1"} message]} {
        error "$cell: ngspice failed ($message), log $log"
    }
    set problem [thrupad::session_problem $run 0 {} iv.log]
    if {$problem ne ""} {
        error "$cell: $problem, log $log"
    }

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
    return [worst $pairs]
}

proc iv::main {} {
    variable columns
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IOVDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    if {$corner ni $columns} {
        error "corner $corner is not an IBIS column ([join $columns {, }])"
    }
    set path [expr {[info exists ::env(THRUPAD_IBIS)] ? $::env(THRUPAD_IBIS) : "build/ibis/thrupad.ibs"}]
    set models [dict get [thrupad::read_ibs $path] models]
    if {![dict size $models]} {
        error "$path holds no model"
    }

    set results {}
    dict for {cell model} $models {
        if {![dict exists $model corners $corner vio]} {
            error "$cell: \[Voltage Range\] is NA in column $corner"
        }
        set vcc [dict get $model corners $corner vio]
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
    puts "worst_pct = [format %.4f [lindex [worst $results] 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch iv::main message]} {
        puts stderr "iv: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Surrogate bench

set bench_dir [file dirname [file normalize [info script]]]
foreach part {common iv ccomp thresholds} {
    source [file join $bench_dir $part.tcl]
}

namespace eval surrogate {
    variable receiver_types {Input I/O}
}

# Check signoff's variables at a held-out point: {corner vio temp}
proc surrogate::point {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IOVDD
            SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_IOVDD SIGNOFF_TEMP} {
        if {![string is double -strict $::env($name)]} {
            error "$name '$::env($name)' is not a number"
        }
    }
    return [list $::env(SIGNOFF_CORNER) $::env(SIGNOFF_IOVDD) $::env(SIGNOFF_TEMP)]
}

# Predicted C_comp against the ccomp bench's measurement at the point, in percent
proc surrogate::ccomp_figure {model corner vio folder header netlist vdd} {
    set cell [dict get $model cell]
    set predicted [dict get $model c_comp $corner]
    set measured [ccomp::measure $model $vio $folder $header $netlist $vdd]
    set pct [ccomp::error_pct $predicted $measured]
    puts "surrogate: $cell C_comp predicted [thrupad::ibis_number $predicted]F,\
        measured [thrupad::ibis_number $measured]F, [format %.3f $pct] % apart"
    return $pct
}

# Predicted Vinl and Vinh against the AC unit-gain points and the ramp at the point, in mV
proc surrogate::thresholds_figure {model corner vio folder header netlist vdd} {
    set cell [dict get $model cell]
    set written [list [dict get $model vinl $corner] [dict get $model vinh $corner]]
    if {[lindex $written 0] >= [lindex $written 1]} {
        error "$cell: predicted Vinl [lindex $written 0] V is not below Vinh [lindex $written 1] V"
    }
    set measured [thresholds::measure $model $vio $folder $header $netlist $vdd]
    return [lindex [thresholds::model_figure $cell $written $measured] 0]
}

# Figure lines from {value cell} pairs under a name, then the worst; a name
# with no pair gets no line, so that its row has nothing to judge and fails
proc surrogate::figure_lines {name pairs} {
    if {![llength $pairs]} {
        return {}
    }
    set lines {}
    foreach pair $pairs {
        lassign $pair value cell
        lappend lines "${name}_[string tolower $cell] = [format %.4f $value]"
    }
    lappend lines "$name = [format %.4f [lindex [bench::worst $pairs] 0]]"
    return $lines
}

proc surrogate::main {} {
    variable receiver_types
    lassign [point] corner vio temp
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set folder $::env(SIGNOFF_DIR)
    set cells [dict get [bench::sample] trained]

    # predict every trained cell before the first run
    set thrupad::build_root [file join $::bench_root build]
    set kit [thrupad::kit ihp-sg13g2]
    set models {}
    foreach cell $cells {
        dict set models $cell [thrupad::predict -cell $cell -vdd $vio -temp $temp -corner $corner]
    }

    set iv {}
    set ccomp {}
    set thresholds {}
    dict for {cell model} $models {
        puts "surrogate: $cell at $corner, [format %g $vio] V, [format %g $temp] C"
        flush stdout
        set points [iv::test_points $model $corner $vio]
        set simulated [iv::simulate $model $points [file join $folder iv] $header $netlist $vdd $vio]
        lassign [iv::model_error $model $corner $vio $simulated] pct where
        puts "surrogate: $cell I-V worst [format %.3f $pct] % ($where)"
        lappend iv [list $pct $cell]

        lappend ccomp [list [ccomp_figure $model $corner $vio [file join $folder ccomp] $header $netlist $vdd] $cell]

        if {[dict get $model model_type] in $receiver_types} {
            set mv [thresholds_figure $model $corner $vio [file join $folder thresholds] $header $netlist $vdd]
            lappend thresholds [list $mv $cell]
        }
    }
    foreach {name pairs} [list iv_worst_pct $iv ccomp_worst_pct $ccomp thresholds_worst_mv $thresholds] {
        foreach line [figure_lines $name $pairs] {
            puts $line
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main surrogate surrogate::main
}

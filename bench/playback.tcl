#!/usr/bin/env tclsh
# Playback bench

# The fixture runs and the playback procedures are those of the transient
# bench. This bench runs the fixtures again rather than share that bench's
# runs, so that a model that cannot be played back stops these rows alone and
# never the waveform and [Ramp] rows.
source [file join [file dirname [file normalize [info script]]] transient.tcl]

namespace eval playback {}

proc playback::main {} {
    lassign [bench::setup] corner models
    set fixtures {}
    set unseen {}
    dict for {cell model} $models {
        if {[dict get $model model_type] ni $transient::driver_types} {
            puts "playback: $cell is [dict get $model model_type], which does not drive"
            continue
        }
        set vcc [bench::vcc $model $corner]

        # the buffer's C_comp is the corner's by its corners line
        bench::by_value $model c_comp C_comp $corner
        set runs [transient::runs $model $corner $vcc]
        puts "playback: $cell at $corner, [dict size $runs] fixture runs"
        flush stdout
        set simulated [transient::simulate $model $runs $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) $::env(SIGNOFF_IOVDD)]
        set figures [transient::playback_figures $model $corner $vcc $simulated $::env(SIGNOFF_DIR)]
        lappend fixtures [list [lindex [dict get $figures fixtures] 0] $cell [lindex [dict get $figures fixtures] 1]]
        lappend unseen [list [lindex [dict get $figures unseen] 0] $cell [lindex [dict get $figures unseen] 1]]
    }
    if {![llength $fixtures]} {
        error "the file holds no driving model judged at this corner to play back"
    }
    foreach fixture $fixtures load $unseen {
        set name [string tolower [lindex $fixture 1]]
        puts "playback_pct_$name = [format %.4f [lindex $fixture 0]]"
        puts "playback_unseen_pct_$name = [format %.4f [lindex $load 0]]"
    }
    foreach {label results} [list fixture $fixtures "unseen load" $unseen] {
        lassign [bench::worst $results] pct cell term
        puts "playback: worst $label: $cell [format %.3f $pct] % ($term)"
    }
    puts "playback_worst_pct = [format %.4f [lindex [bench::worst $fixtures] 0]]"
    puts "playback_unseen_worst_pct = [format %.4f [lindex [bench::worst $unseen] 0]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main playback playback::main
}

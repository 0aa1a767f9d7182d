#!/usr/bin/env tclsh
# Train the surrogate fits of a cell sample

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

source [file join $root scripts samples.tcl]
set sample ci
set cells {}
set count {}
set corner typ
set jobs 0
foreach {option value} $argv {
    switch -- $option {
        -sample { set sample $value }
        -cells { set cells $value }
        -samples { set count $value }
        -corner { set corner $value }
        -jobs { set jobs $value }
        default {
            puts stderr "usage: surrogate.tcl ?-sample ci|full? ?-cells LIST? ?-samples N? ?-corner typ? ?-jobs N?"
            exit 2
        }
    }
}
if {[catch {sample_settings $sample} settings]} {
    puts stderr "surrogate: $settings"
    exit 2
}
if {![llength $cells]} {
    set cells [dict get $settings trained]
}
if {$count eq ""} {
    set count [dict get $settings count]
}

# train every cell in one session pool and write its fit
set thrupad::build_root [file join $root build]
if {[catch {
    set kit [thrupad::kit ihp-sg13g2]
    set results [thrupad::train_cells $kit $cells $corner $count $jobs]
} message]} {
    puts stderr "surrogate: $message"
    exit 1
}
dict for {cell result} $results {
    set seconds [dict get $result session_seconds]
    set session [expr {$seconds eq "" ? "session cached" : "session [format %.1f $seconds] s"}]
    puts "surrogate: $cell at $corner, $session, [thrupad::loo_text [dict get $result loo]],\
        fit [dict get $result path]"
}

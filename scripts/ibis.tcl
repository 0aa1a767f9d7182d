#!/usr/bin/env tclsh
# Write the IBIS file of a cell sample

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

source [file join $root scripts samples.tcl]
set sample ci
set cells {}
set out {}
set jobs 0
set tables {}
set left_out column
foreach {option value} $argv {
    switch -- $option {
        -sample { set sample $value }
        -cells { set cells $value }
        -out { set out $value }
        -jobs { set jobs $value }
        -tables { set tables $value }
        -left_out { set left_out $value }
        default {
            puts stderr "usage: ibis.tcl ?-sample ci|full? ?-cells LIST? ?-out FILE? ?-jobs N? ?-tables LIST?\
                ?-left_out column|cell?"
            exit 2
        }
    }
}

# cells and file of the sample, unless given
if {[catch {sample_settings $sample} settings]} {
    puts stderr "ibis: $settings"
    exit 2
}
if {![llength $cells]} {
    set cells [dict get $settings cells]
}
if {$out eq ""} {
    set out [file join $root build ibis [dict get $settings file]]
}

# leave out each cell column whose model misses a row, and a cell that misses at
# typ; with -left_out cell, a cell that misses anywhere is left out whole
if {[catch {
    lassign [thrupad::leave_out_plan [thrupad::left_out_models [file join $root signoff pending]] \
        $cells $left_out] cells leave_out lines
} message]} {
    puts stderr "ibis: $message"
    exit 1
}
foreach line $lines {
    puts "ibis: $line"
}

# extract the cells at every landed corner and write them
set thrupad::build_root [file join $root build]
if {[catch {
    thrupad::kit ihp-sg13g2
    set options [list -cells $cells -out $out -jobs $jobs -leave_out $leave_out]
    if {[llength $tables]} {
        lappend options -tables $tables
    }
    thrupad::write_ibs {*}$options
} message]} {
    puts stderr "ibis: $message"
    exit 1
}
puts "ibis: wrote $out"

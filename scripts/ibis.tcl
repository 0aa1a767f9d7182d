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
foreach {option value} $argv {
    switch -- $option {
        -sample { set sample $value }
        -cells { set cells $value }
        -out { set out $value }
        -jobs { set jobs $value }
        -tables { set tables $value }
        default {
            puts stderr "usage: ibis.tcl ?-sample ci|full? ?-cells LIST? ?-out FILE? ?-jobs N? ?-tables LIST?"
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

# leave out every cell whose model misses a row at some corner
if {[catch {thrupad::left_out_cells [file join $root signoff pending]} left]} {
    puts stderr "ibis: $left"
    exit 1
}
foreach pair $left {
    lassign $pair cell key
    if {$cell in $cells} {
        puts "ibis: $cell is left out of the written file (signoff/pending $key)"
        set cells [lsearch -all -inline -exact -not $cells $cell]
    }
}

# extract the cells at every landed corner and write them
set thrupad::build_root [file join $root build]
if {[catch {
    thrupad::kit ihp-sg13g2
    set options [list -cells $cells -out $out -jobs $jobs]
    if {[llength $tables]} {
        lappend options -tables $tables
    }
    thrupad::write_ibs {*}$options
} message]} {
    puts stderr "ibis: $message"
    exit 1
}
puts "ibis: wrote $out"

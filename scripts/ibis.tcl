#!/usr/bin/env tclsh
# Write the IBIS file of the CI sample

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA}
set out [file join $root build ibis thrupad.ibs]
set jobs 0
set tables {}
foreach {option value} $argv {
    switch -- $option {
        -cells { set cells $value }
        -out { set out $value }
        -jobs { set jobs $value }
        -tables { set tables $value }
        default {
            puts stderr "usage: ibis.tcl ?-cells LIST? ?-out FILE? ?-jobs N? ?-tables LIST?"
            exit 2
        }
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

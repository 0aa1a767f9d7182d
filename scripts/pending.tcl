#!/usr/bin/env tclsh
# Pending list report

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root signoff pending]}]
if {[catch {thrupad::pending_rows $path} rows]} {
    puts stderr "pending: $rows"
    exit 1
}

# print every row, then fail on rows that waive an accuracy gate
puts "pending: [llength $rows] rows in $path"
foreach row $rows {
    lassign $row key reason
    puts [format "  %-40s %s" $key $reason]
}
set accuracy [thrupad::pending_accuracy_rows $path]
if {[llength $accuracy]} {
    foreach row $accuracy {
        puts stderr "pending: line [lindex $row 2] waives an accuracy gate: [lindex $row 0]"
    }
    exit 1
}
puts "pending: no row stands on an accuracy gate"

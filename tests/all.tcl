#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]

# known misses: failing cases that are kept and listed, one name and reason a line
set misses [dict create]
set miss_file [file join $here misses]
if {[file exists $miss_file]} {
    set channel [open $miss_file r]
    fconfigure $channel -encoding utf-8
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set broken {}
set passed_misses {}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

foreach file [lsort [glob -directory $here $pattern]] {
    puts "== [file tail $file]"
    flush stdout
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output

    # read tcltest's summary and the names of failed cases
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "== [file tail $file]: no summary line, counted as failed"
        incr failed
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    set failed_here {}
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[string match "==== *" $name]} {
            continue
        }
        lappend failed_here $name
        if {[dict exists $misses $name]} {
            incr missed
            puts "== $name: listed miss ([dict get $misses $name])"
        } else {
            incr failed
            lappend broken $name
        }
    }
    # a listed miss defined in this file that did not fail is named, so that
    # its line in tests/misses is dropped
    set source [read [set channel [open $file r]]]
    close $channel
    foreach name [dict keys $misses] {
        if {[string first "\ntest $name " "\n$source"] >= 0 && $name ni $failed_here} {
            lappend passed_misses $name
        }
    }
    if {$skip > 0} {
        puts "== [file tail $file]: $skip skipped cases count as failed"
        incr failed $skip
        lappend broken "[file tail $file] skipped $skip"
    }
}

puts "$passed passed, $failed failed"
if {$missed} {
    puts "$missed listed misses (tests/misses)"
}
if {[llength $passed_misses]} {
    puts "listed misses that passed (drop their lines from tests/misses): [join $passed_misses {, }]"
}
if {$failed} {
    puts "failed: [join $broken {, }]"
    exit 1
}

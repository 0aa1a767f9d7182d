#!/usr/bin/env tclsh
# Train the surrogate fits of a cell sample

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

source [file join $root scripts samples.tcl]
set sample ci
set cells {}
set count {}
set corners {typ min max}
set jobs 0
foreach {option value} $argv {
    switch -- $option {
        -sample { set sample $value }
        -cells { set cells $value }
        -samples { set count $value }
        -corners { set corners $value }
        -jobs { set jobs $value }
        default {
            puts stderr "usage: surrogate.tcl ?-sample ci|full? ?-cells LIST? ?-samples N? ?-corners {typ min max}? ?-jobs N?"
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

# leave out the cells that signoff/pending leaves untrained at a corner, with their stale fits
set thrupad::build_root [file join $root build]
if {[catch {
    foreach corner $corners {
        thrupad::corner $corner
    }
    set keys [lmap entry [thrupad::left_out_surrogates [file join $root signoff pending]] {lindex $entry 2}]
} message]} {
    puts stderr "surrogate: $message"
    exit 1
}
set groups {}
foreach corner $corners {
    set trained {}
    foreach cell $cells {
        set key surrogate:$cell/$corner
        if {$key ni $keys} {
            lappend trained $cell
            continue
        }
        set path [thrupad::fit_path $cell $corner]
        if {[file exists $path]} {
            file delete $path
            puts "surrogate: $cell at $corner is not trained (signoff/pending $key), stale fit $path deleted"
        } else {
            puts "surrogate: $cell at $corner is not trained (signoff/pending $key)"
        }
    }
    if {[llength $trained]} {
        dict lappend groups $trained $corner
    }
}

# train the corners that share their cells in one session pool, and write every fit
set results {}
if {[catch {
    set kit [thrupad::kit ihp-sg13g2]
    dict for {trained group} $groups {
        set results [dict merge $results [thrupad::train_corners $kit $trained $group $count $jobs]]
    }
} message]} {
    puts stderr "surrogate: $message"
    exit 1
}
foreach corner $corners {
    if {![dict exists $results $corner]} {
        continue
    }
    dict for {cell result} [dict get $results $corner] {
        set seconds [dict get $result session_seconds]
        set session [expr {$seconds eq "" ? "session cached" : "session [format %.1f $seconds] s"}]
        puts "surrogate: $cell at $corner, $session, [thrupad::loo_text [dict get $result loo]],\
            fit [dict get $result path]"
    }
}

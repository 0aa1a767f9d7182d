#!/usr/bin/env tclsh
# Session pool against bare ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

set cells {}
set corner typ
set jobs 0
set repeat 3
set full {}
foreach {option value} $argv {
    switch -- $option {
        -cells { set cells $value }
        -corner { set corner $value }
        -jobs { set jobs $value }
        -repeat { set repeat $value }
        -full { set full $value }
        default {
            puts stderr "usage: pool_ratio.tcl ?-cells LIST? ?-corner typ? ?-jobs N? ?-repeat N? ?-full REPORT?"
            exit 2
        }
    }
}
if {![llength $cells]} {
    set cells [dict keys $thrupad::pad_table]
}
if {![string is integer -strict $jobs]} {
    puts stderr "pool_ratio: -jobs must be a whole number, got '$jobs'"
    exit 2
}
if {$jobs <= 0} {
    set jobs [thrupad::core_count]
}
if {![string is integer -strict $repeat] || $repeat < 1} {
    puts stderr "pool_ratio: -repeat must be a whole number of at least 1, got '$repeat'"
    exit 2
}

set clock_ticks [exec getconf CLK_TCK]

proc report {message} {
    puts "pool_ratio: $message"
    flush stdout
}

# CPU seconds of this process and of its reaped children, from /proc
proc cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    lassign [lrange $fields 11 14] user system children_user children_system
    set tick $::clock_ticks
    return [list [expr {($user + $system) / double($tick)}] \
        [expr {($children_user + $children_system) / double($tick)}]]
}

proc seconds_since {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Extract every cell through the session pool with a fresh cache
proc pool_run {kit cells corner jobs scratch} {
    file delete -force [file join $scratch pool]
    set thrupad::build_root [file join $scratch pool]
    report "pool run"
    lassign [cpu_seconds] own_before children_before
    set start [clock milliseconds]
    if {[catch {thrupad::extract_models $kit $cells [list $corner] {iv ccomp} $jobs} message]} {
        error "pool run failed: $message"
    }
    set wall [seconds_since $start]
    lassign [cpu_seconds] own_after children_after
    report [format "pool wall %.2f s, ngspice CPU %.2f s, tclsh CPU %.2f s" \
        $wall [expr {$children_after - $children_before}] [expr {$own_after - $own_before}]]
    return $wall
}

# Run the same decks bare, as many at once as the pool runs
proc bare_run {kit cells corner jobs scratch} {
    file delete -force [file join $scratch bare]
    set folders {}
    set sessions {}
    foreach cell $cells {
        set session [thrupad::pad_session $kit $cell $corner {iv ccomp}]
        set folder [file join $scratch bare $cell]
        file mkdir $folder
        thrupad::write_file [file join $folder deck.sp] [dict get $session deck]
        thrupad::write_file [file join $folder overlay.lib] [dict get $session overlay] binary
        file copy [dict get $kit spiceinit] $folder
        lappend folders $folder
        lappend sessions $session
    }

    report "bare run"
    set command {
        jobs=$1
        shift
        printf '%s\n' "$@" | xargs -d '\n' -P "$jobs" -I{} \
            sh -c 'cd "$1" && exec ngspice -b deck.sp >ngspice.log 2>&1' sh {}
    }
    lassign [cpu_seconds] own_before children_before
    set start [clock milliseconds]
    set failed [catch {exec sh -c $command sh $jobs {*}$folders} message]
    set wall [seconds_since $start]
    lassign [cpu_seconds] own_after children_after
    if {$failed} {
        error "bare run failed: $message"
    }

    # check the bare runs as the pool checks its sessions
    foreach folder $folders session $sessions {
        set problem [thrupad::session_problem $folder 0 [dict get $session outputs]]
        if {$problem ne ""} {
            error "bare run in $folder failed: $problem"
        }
    }
    report [format "bare wall %.2f s, ngspice CPU %.2f s" $wall [expr {$children_after - $children_before}]]
    return $wall
}

# Run both, the pool first in odd rounds and the bare decks first in even ones,
# so that neither always meets a cold file cache
proc round {number kit cells corner jobs scratch} {
    if {$number % 2} {
        set pool_wall [pool_run $kit $cells $corner $jobs $scratch]
        set bare_wall [bare_run $kit $cells $corner $jobs $scratch]
    } else {
        set bare_wall [bare_run $kit $cells $corner $jobs $scratch]
        set pool_wall [pool_run $kit $cells $corner $jobs $scratch]
    }
    return [list $pool_wall $bare_wall]
}

# Extract every cell at every corner with every table set from a fresh cache,
# in one pool or one pool per corner, and sum the session times
proc full_run {kit cells corners jobs scratch per_corner} {
    file delete -force [file join $scratch full]
    set thrupad::build_root [file join $scratch full]
    set start [clock milliseconds]
    set times {}
    set groups [expr {$per_corner ? [lmap corner $corners {list $corner}] : [list $corners]}]
    foreach group $groups {
        if {[catch {thrupad::extract_models $kit $cells $group $thrupad::table_sets $jobs} message]} {
            error "full extraction failed: $message"
        }
        lappend times {*}$thrupad::session_times
    }
    set wall [seconds_since $start]
    if {[llength $times] != [llength $cells] * [llength $corners]} {
        error "full extraction ran [llength $times] sessions, expected [expr {[llength $cells] * [llength $corners]}]"
    }
    set sum 0.0
    set longest {0 {}}
    foreach pair $times {
        lassign $pair label seconds
        set sum [expr {$sum + $seconds}]
        if {$seconds > [lindex $longest 0]} {
            set longest [list $seconds $label]
        }
    }
    return [list $wall $sum $longest]
}

# Cold full extraction at three corners, one pool against one pool per corner, into a short report
proc full_report {kit cells jobs scratch report name} {
    set corners {typ min max}
    set lines {}
    foreach {order per_corner} {"one pool" 0 "one pool per corner" 1} {
        report "full extraction, $order"
        lassign [full_run $kit $cells $corners $jobs $scratch $per_corner] wall sum longest
        set bound [expr {$sum / $jobs}]
        set line [format "%-20s wall %6.1f s   sessions %6.1f s   sessions over jobs %5.1f s   wall over that %.3f   longest %.1f s (%s)" \
            $order $wall $sum $bound [expr {$wall / $bound}] {*}$longest]
        report $line
        lappend lines $line
    }
    set header [list \
        "# Cold extraction of [llength $cells] cells at [join $corners {, }] with every table set, $jobs jobs" \
        "# generated by tclsh scripts/pool_ratio.tcl -jobs $jobs -full $name on\
            [clock format [clock seconds] -format %Y-%m-%d -gmt 1], [thrupad::core_count] cores,\
            [string trim [string trimleft [dict get $kit ngspice_version] *]]" \
        "# sessions: the sum of the session times that the pool printed; wall over that: the wall time over that sum divided by the jobs"]
    thrupad::write_file $report "[join [concat $header $lines] \n]\n"
    report "wrote $report"
}

set ::env(PDK) ihp-sg13g2
set scratch [file join $root build pool_ratio]
if {[catch {thrupad::kit ihp-sg13g2} kit]} {
    puts stderr "pool_ratio: $kit"
    exit 1
}
if {$full ne ""} {
    if {[catch {full_report $kit $cells $jobs $scratch [file normalize $full] $full} message]} {
        puts stderr "pool_ratio: $message"
        exit 1
    }
    exit 0
}
report "[llength $cells] cells at $corner, $jobs jobs, $repeat rounds, scratch $scratch"

set pool_walls {}
set bare_walls {}
for {set number 1} {$number <= $repeat} {incr number} {
    report "round $number of $repeat"
    if {[catch {round $number $kit $cells $corner $jobs $scratch} walls]} {
        puts stderr "pool_ratio: $walls"
        exit 1
    }
    lassign $walls pool_wall bare_wall
    lappend pool_walls $pool_wall
    lappend bare_walls $bare_wall
    report [format "round %d ratio %.3f" $number [expr {$pool_wall / $bare_wall}]]
}

# compare medians, because other work on the machine moves single rounds
set pool_median [median $pool_walls]
set bare_median [median $bare_walls]
report [format "median wall: pool %.2f s, bare %.2f s" $pool_median $bare_median]
report [format "ratio %.3f (median pool wall over median bare wall)" [expr {$pool_median / $bare_median}]]

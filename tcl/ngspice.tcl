# ngspice sessions and the result cache

namespace eval thrupad {
    variable build_root {}
    variable session_count 0
    variable pool

    # label and seconds of each session that the last pool ran
    variable session_times {}

    # log lines that fail a session
    # After a singular matrix, failed stepping or a transient operating point
    # ngspice carries on and exits 0, but its bias point cannot be trusted.
    variable log_problems {
        {^\s*error}
        {timestep too small}
        {\sfailed!}
        {^\s*stuck\M}
        {singular matrix}
        {gmin stepping failed}
        {source stepping failed}
        {transient op (started|finished)}
    }
}

proc thrupad::build_dir {args} {
    variable build_root
    if {$build_root eq ""} {
        set build_root [file join [pwd] build]
    }
    return [file join $build_root {*}$args]
}

proc thrupad::core_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Make a session description
proc thrupad::session {kit label template values outputs {overlay ""}} {
    return [deck_session $kit $label [deck $template $values] $outputs $overlay]
}

# Make a session description from a deck's text
proc thrupad::deck_session {kit label text outputs {overlay ""}} {
    return [dict create \
        kit $kit \
        label $label \
        deck $text \
        overlay $overlay \
        outputs $outputs \
        key [cache_key $kit $text $overlay]]
}

# Run sessions, up to jobs at once, and return their cache folders in order.
# Each finished session's folder is handed to the command prefix done, if given,
# while the other sessions run on.
proc thrupad::run_sessions {sessions {jobs 0} {done {}}} {
    variable pool
    variable session_times
    if {$jobs <= 0} {
        set jobs [core_count]
    }
    set total [llength $sessions]
    array unset pool
    set pool(done) 0
    set pool(total) $total
    set pool(running) 0
    set pool(failures) {}
    set pool(finished) {}
    set pool(times) {}
    set folders {}

    # take cache hits first
    set waiting {}
    set index 0
    foreach session $sessions {
        set folder [build_dir cache [dict get $session key]]
        if {[file exists [file join $folder complete]]} {
            set pool(result,$index) $folder
            lappend pool(finished) $index
            incr pool(done)
            progress "\[$pool(done)/$total\] [dict get $session label]: cached"
        } else {
            lappend waiting [list $index $session]
        }
        incr index
    }

    # start sessions as slots free up, and hand on one finished session at a
    # time in between, so that a freed slot never waits for the hand-over
    while {[llength $waiting] || $pool(running) || [llength $pool(finished)]} {
        while {$pool(running) < $jobs && [llength $waiting] && ![llength $pool(failures)]} {
            lassign [lindex $waiting 0] index session
            set waiting [lrange $waiting 1 end]
            start_session $index $session
        }
        if {[llength $pool(finished)]} {
            set index [lindex $pool(finished) 0]
            set pool(finished) [lrange $pool(finished) 1 end]
            if {$done ne "" && ![llength $pool(failures)]
                    && [catch {{*}$done $index $pool(result,$index)} message]} {
                lappend pool(failures) "session [dict get [lindex $sessions $index] label]: $message"
            }
            continue
        }
        if {$pool(running)} {
            vwait thrupad::pool(running)
        } elseif {[llength $pool(failures)]} {
            break
        }
    }

    set session_times $pool(times)
    if {[llength $pool(failures)]} {
        set message [lindex $pool(failures) 0]
        if {[llength $pool(failures)] > 1} {
            append message "\n([llength $pool(failures)] sessions failed; the first is shown)"
        }
        error $message
    }
    for {set index 0} {$index < $total} {incr index} {
        lappend folders $pool(result,$index)
    }
    return $folders
}

proc thrupad::progress {message} {
    puts "thrupad: $message"
    flush stdout
}

proc thrupad::start_session {index session} {
    variable pool
    variable session_count

    # write the deck beside a copy of the kit's .spiceinit
    set kit [dict get $session kit]
    incr session_count
    set label [dict get $session label]
    set name [regsub -all {[^A-Za-z0-9_.-]+} $label _]
    set run [build_dir runs $name.[pid].$session_count]
    file delete -force $run
    file mkdir $run
    write_file [file join $run deck.sp] [dict get $session deck]
    file copy [dict get $kit spiceinit] [file join $run .spiceinit]

    # the overlay holds the bytes of the kit's diodes.lib as read_file gave them
    if {[dict get $session overlay] ne ""} {
        write_file [file join $run overlay.lib] [dict get $session overlay] binary
    }

    # spawn ngspice in the run folder with the kit named in PDK
    # The shell holds the pipe open until ngspice exits and then writes the exit
    # status into it. End of file thus marks the end of the session, and the
    # close that follows never holds up the event loop.
    set command {cd "$1" || exit 1; PDK=$2 ngspice -b deck.sp >ngspice.log 2>&1; echo $?}
    if {[catch {open [list |sh -c $command sh $run [dict get $kit name]] r} channel]} {
        error "session $label: could not start ngspice: $channel"
    }

    fconfigure $channel -blocking 0
    set pool(start,$index) [clock milliseconds]
    set pool(status,$index) ""
    incr pool(running)
    fileevent $channel readable [list thrupad::session_readable $channel $index $session $run]
}

proc thrupad::session_readable {channel index session run} {
    variable pool
    append pool(status,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    set seconds [expr {([clock milliseconds] - $pool(start,$index)) / 1000.0}]

    # reap the shell, which has already exited or is about to
    fconfigure $channel -blocking 1
    catch {close $channel}
    set status [string trim $pool(status,$index)]
    set label [dict get $session label]

    if {[catch {finish_session $session $run $status} result]} {
        lappend pool(failures) $result
        incr pool(done)
        progress "\[$pool(done)/$pool(total)\] $label: FAILED after [format %.1f $seconds] s"
    } else {
        set pool(result,$index) $result
        lappend pool(finished) $index
        lappend pool(times) [list $label $seconds]
        incr pool(done)
        set memory [session_memory [file join $result ngspice.log]]
        progress "\[$pool(done)/$pool(total)\] $label: done in [format %.1f $seconds] s, $memory"
    }
    incr pool(running) -1
}

# Check a finished session and move it into the cache
proc thrupad::session_problem {run status outputs {log_name ngspice.log}} {
    variable log_problems
    set status [string trim $status]
    if {![regexp {^[0-9]+$} $status]} {
        if {$status eq ""} {
            return "no exit status was read from the session"
        }
        return "the exit status read from the session is not an integer: '$status'"
    }
    if {$status ne "0"} {
        return "ngspice exited with status $status"
    }
    set log [file join $run $log_name]
    if {![file exists $log]} {
        return "no log was written"
    }
    foreach line [split [read_file $log] \n] {
        foreach pattern $log_problems {
            if {[regexp -nocase $pattern $line]} {
                return "the log says: [string trim $line]"
            }
        }
    }
    dict for {file expected} $outputs {
        set path [file join $run $file]
        if {![file exists $path]} {
            return "output $file is missing"
        }
        if {[catch {read_wrdata $path} data]} {
            return $data
        }

        # a row count, or rows and the stop time of a transient
        if {[llength $expected] == 1} {
            set expected [dict create rows $expected]
        }
        set rows [dict get $expected rows]
        set first [lindex [dict get $data columns] 0]
        set count [llength $first]
        if {$count < $rows} {
            return "output $path is short: $count rows, expected $rows"
        }
        if {[dict exists $expected stop]} {
            set stop [dict get $expected stop]
            if {[lindex $first end] < $stop * (1.0 - 1e-9)} {
                return "output $path is stuck: the transient ended at [lindex $first end] s of $stop s"
            }
        }
    }
    return ""
}

proc thrupad::finish_session {session run status} {
    set problem [session_problem $run $status [dict get $session outputs]]
    if {$problem ne ""} {
        error "session [dict get $session label] failed: $problem\
            (run folder $run, log [file join $run ngspice.log])"
    }

    # enter the cache by rename so that a killed session never leaves an entry
    write_file [file join $run complete] "[dict get $session label]\n"
    set folder [build_dir cache [dict get $session key]]
    file mkdir [file dirname $folder]
    if {[file exists $folder]} {
        file delete -force $run
    } else {
        file rename $run $folder
    }
    return $folder
}

proc thrupad::session_memory {log} {
    if {[catch {read_file $log} text]} {
        return "memory not reported"
    }
    if {[regexp {Maximum ngspice program size\s*=\s*([0-9.]+)\s*MB} $text -> megabytes]} {
        return "[format %.0f $megabytes] MB peak"
    }
    return "memory not reported"
}

# Read a wrdata file written with wr_vecnames and wr_singlescale
proc thrupad::read_wrdata {path} {
    if {![file exists $path]} {
        error "ngspice output $path does not exist"
    }
    set text [read_file $path]
    if {[string trim $text] eq ""} {
        error "ngspice output $path is empty"
    }

    # wrdata ends every row with a newline, so a missing one means a cut file
    if {[string index $text end] ne "\n"} {
        error "ngspice output $path is truncated: its last line has no end"
    }
    set lines [split [string trimright $text \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "ngspice output $path line $number: [llength $fields] fields, expected $width"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "ngspice output $path line $number: '$field' is not a number"
            }
            lset columns $column end+1 $field
            incr column
        }
    }
    return [dict create names $names columns $columns]
}

# Column of a wrdata result by vector name
proc thrupad::vector {data name} {
    set index [lsearch -exact [dict get $data names] $name]
    if {$index < 0} {
        error "vector $name is not in the output (has [dict get $data names])"
    }
    return [lindex [dict get $data columns] $index]
}

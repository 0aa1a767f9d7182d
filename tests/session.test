# Sessions, outputs and the cache
source [file join [file dirname [info script]] common.tcl]

# session from literal deck text
proc literal_session {label text outputs} {
    set kit [test_kit]
    return [dict create kit $kit label $label deck $text overlay "" outputs $outputs \
        key [thrupad::cache_key $kit "$text\n* [clock clicks]"]]
}

test session-ngspice-error {a deck with an ngspice error raises with its run folder and log} -body {
    set session [literal_session "broken deck" \
        "* broken deck\nr1 a 0 1k\nx1 a b no_such_subckt\n.control\nop\n.endc\n.end\n" {}]
    thrupad::run_sessions [list $session] 1
} -returnCodes error -match regexp \
    -result {session broken deck failed: .*\(run folder .*/build/test/runs/broken_deck\.[0-9]+\.[0-9]+, log .*/ngspice\.log\)}

test session-failed-not-cached {a failed session leaves no cache entry} -body {
    set session [literal_session "broken again" \
        "* broken deck\nr1 a 0 1k\nx1 a b no_such_subckt\n.control\nop\n.endc\n.end\n" {}]
    catch {thrupad::run_sessions [list $session] 1}
    file exists [thrupad::build_dir cache [dict get $session key]]
} -result 0

test session-failed-measure {a failed meas fails the session although ngspice exits 0} -body {
    set session [literal_session "failed meas" [join {
        "* failed meas"
        "r1 a 0 1k"
        "v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)"
        ".control"
        "tran 0.1n 10n"
        "meas tran crossing when v(a)=2 rise=1"
        ".endc"
        ".end"} \n] {}]
    thrupad::run_sessions [list $session] 1
} -returnCodes error -match glob -result {session failed meas failed: the log says: Error: measure*}

test session-missing-output {a missing output file fails the session} -body {
    set session [literal_session "no output" \
        "* no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n" {out.txt 1}]
    thrupad::run_sessions [list $session] 1
} -returnCodes error -match glob -result {session no output failed: output out.txt is missing*}

test session-short-output {an output with fewer rows than the sweep fails} -body {
    set session [literal_session "short output" [join {
        "* short output"
        "r1 a 0 1k"
        "v1 a 0 1"
        ".control"
        "set wr_singlescale"
        "set wr_vecnames"
        "dc v1 0 1 0.5"
        "wrdata out.txt i(v1)"
        ".endc"
        ".end"} \n] {out.txt 4}]
    thrupad::run_sessions [list $session] 1
} -returnCodes error -match glob -result {session short output failed: output */out.txt is short: 3 rows, expected 4*}

test session-cached {a finished session enters the cache and is reused} -body {
    set session [literal_session "good deck" [join {
        "* good deck"
        "r1 a 0 1k"
        "v1 a 0 1"
        ".control"
        "set wr_singlescale"
        "set wr_vecnames"
        "dc v1 0 1 0.5"
        "wrdata out.txt i(v1)"
        ".endc"
        ".end"} \n] {out.txt 3}]
    set first [thrupad::run_sessions [list $session] 1]
    set second [thrupad::run_sessions [list $session] 1]
    set data [thrupad::read_wrdata [file join [lindex $first 0] out.txt]]
    list [expr {$first eq $second}] [file exists [file join [lindex $first 0] complete]] \
        [lmap value [thrupad::vector $data i(v1)] {format %.3g $value}]
} -result {1 1 {0 -0.0005 -0.001}}

# Stand-in ngspice and pool order

# write a stand-in ngspice that sleeps and ends as the deck's comment lines say
proc fake_ngspice {} {
    set folder [scratch fake_ngspice]
    set path [write_text [file join $folder ngspice] [join {
        "#!/bin/sh"
        "deck=$2"
        "seconds=$(sed -n 's/^\\* sleep //p' \"$deck\")"
        "ending=$(sed -n 's/^\\* end //p' \"$deck\")"
        "sleep \"${seconds:-0}\""
        "echo \"stand-in ngspice slept ${seconds:-0} s\""
        "case $ending in"
        "    \"kill shell\") kill -KILL \"$PPID\" ;;"
        "    status\\ *) exit \"${ending#status }\" ;;"
        "esac"
        "exit 0"} \n]\n]
    file attributes $path -permissions 0755
    return $folder
}

proc fake_session {label seconds {ending ""}} {
    set text "* $label\n* sleep $seconds\n"
    if {$ending ne ""} {
        append text "* end $ending\n"
    }
    return [literal_session $label $text {}]
}

# run a script with a folder first on PATH and the pool's progress lines recorded
proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    set ::progress_lines {}
    rename thrupad::progress saved_progress
    proc thrupad::progress {message} {
        lappend ::progress_lines $message
        saved_progress $message
    }
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        rename thrupad::progress {}
        rename saved_progress thrupad::progress
    }
}

# labels and times of the sessions in the order the pool saw them end
proc finished_sessions {} {
    set sessions {}
    foreach line $::progress_lines {
        if {[regexp {^\[\d+/\d+\] (.+): done in ([0-9.]+) s} $line -> label seconds]} {
            lappend sessions $label $seconds
        }
    }
    return $sessions
}

test session-pool-refill {a freed slot is refilled while the long session runs} -body {
    set sessions [list [fake_session "short 1" 0.2] [fake_session long 2] \
        [fake_session "short 2" 0.2] [fake_session "short 3" 0.2]]
    with_path [fake_ngspice] {
        thrupad::run_sessions $sessions 2
    }
    set finished [finished_sessions]
    set long [dict get $finished long]
    list [dict keys $finished] [expr {$long >= 2.0}] \
        [lmap label {{short 1} {short 2} {short 3}} {expr {[dict get $finished $label] < $long}}]
} -result {{{short 1} {short 2} {short 3} long} 1 {1 1 1}}

# record each hand-over of a finished session
proc hand_over {index folder} {
    lappend ::handed $index
}

test session-hand-over-order {each session is handed over as it ends, before the long one ends} -body {
    set ::handed {}
    set sessions [list [fake_session "hand 1" 0.2] [fake_session "hand long" 1.5] [fake_session "hand 2" 0.2]]
    with_path [fake_ngspice] {
        thrupad::run_sessions $sessions 2 hand_over
    }
    set first $::handed
    set ::handed {}
    with_path [fake_ngspice] {
        thrupad::run_sessions $sessions 2 hand_over
    }
    list $first $::handed
} -result {{0 2 1} {0 1 2}}

test session-hand-over-error {an error in the hand-over fails the run with the session's label} -body {
    with_path [fake_ngspice] {
        thrupad::run_sessions [list [fake_session "hand broken" 0]] 1 {apply {{index folder} {
            error "no tables in $index"
        }}}
    }
} -returnCodes error -result {session hand broken: no tables in 0}

test session-exit-status {a non-zero exit status fails the session} -body {
    with_path [fake_ngspice] {
        thrupad::run_sessions [list [fake_session "exit 3" 0 "status 3"]] 1
    }
} -returnCodes error -match glob -result {session exit 3 failed: ngspice exited with status 3 (run folder *}

test session-status-missing {a session whose shell dies without a status fails} -body {
    with_path [fake_ngspice] {
        thrupad::run_sessions [list [fake_session "killed shell" 0 "kill shell"]] 1
    }
} -returnCodes error -match glob -result {session killed shell failed: no exit status was read from the session (run folder *}

test session-no-ngspice {a session fails when ngspice is not on PATH} -body {
    set folder [scratch shell_only]
    file link -symbolic [file join $folder sh] [auto_execok sh]
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        thrupad::run_sessions [list [fake_session "no ngspice" 0]] 1
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -match glob -result {session no ngspice failed: ngspice exited with status 127 *}

test session-overlay-bytes {the overlay of a run folder holds the kit's own bytes under either system encoding} -body {
    set kit [test_kit]
    set kit_bytes [thrupad::read_file [file join [dict get $kit models] diodes.lib]]
    set overlay [thrupad::overlay_library $kit]
    set written {}
    foreach name {utf-8 iso8859-1} {
        set session [fake_session "overlay $name" 0]
        dict set session overlay $overlay
        with_system_encoding $name {
            with_path [fake_ngspice] {
                set folder [lindex [thrupad::run_sessions [list $session] 1] 0]
            }
        }
        lappend written [thrupad::read_file [file join $folder overlay.lib]]
    }

    # the degree signs of the kit's comment lines stay two bytes, 0xC2 0xB0
    set degree [string first "\xc2\xb0C" $kit_bytes]
    list [expr {$degree > 0}] [expr {[lindex $written 0] eq [lindex $written 1]}] \
        [expr {[lindex $written 0] eq $overlay}] [expr {[string first "\xc2\xb0C" [lindex $written 0]] > 0}]
} -result {1 1 1 1}

# Session check on given logs

proc log_folder {text} {
    set folder [scratch log_check]
    write_text [file join $folder ngspice.log] $text
    return $folder
}

set clean_log "Circuit: * clean deck\n\nNo. of Data Rows : 1\nNote: Simulation executed from .control section\n"

test session-check-clean {a clean log with status 0 passes} -body {
    thrupad::session_problem [log_folder $clean_log] 0 {}
} -result {}

test session-check-log-name {the bench's own log name is read} -body {
    set folder [log_folder $clean_log]
    write_text [file join $folder iv.log] "Warning: singular matrix:  check node c\n"
    thrupad::session_problem $folder 0 {} iv.log
} -result {the log says: Warning: singular matrix:  check node c}

test session-check-no-log {a missing log fails} -body {
    thrupad::session_problem [scratch log_check] 0 {}
} -result {no log was written}

foreach {name status result} {
    empty    ""      {no exit status was read from the session}
    garbled  "0x"    {the exit status read from the session is not an integer: '0x'}
    two      "0\n0"  {the exit status read from the session is not an integer: '0
0'}
    negative "-1"    {the exit status read from the session is not an integer: '-1'}
    nonzero  "1"     {ngspice exited with status 1}
} {
    test session-check-status-$name "exit status '$status' fails" -body {
        thrupad::session_problem [log_folder $clean_log] $status {}
    } -result $result
}

# one line of each kind that ngspice 45 prints, as read from its logs
foreach {name line} {
    singular       "Warning: singular matrix:  check node xpad.xleveldown.xsecondprot.sub!"
    dynamic-gmin   "Warning: Dynamic gmin stepping failed"
    true-gmin      "Warning: True gmin stepping failed"
    source         "Warning: source stepping failed"
    tran-started   "Note: Transient op started"
    tran-finished  "Note: Transient op finished successfully"
    error          "Error: measure  crossing  :out of interval"
    timestep       "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"pad\""
    failed         "tran simulation(s) aborted: tran failed!"
    stuck          "stuck: pad transient ended at 3.1e-09 of 1.2e-08"
} {
    test session-check-log-$name "the log line '$line' fails" -body {
        thrupad::session_problem [log_folder "$clean_log$line\n"] 0 {}
    } -result "the log says: $line"
}

# transient outputs must reach their stop time
foreach {name last result} {
    reached  1e-08     {}
    short    9.99e-09  {output */tran.txt is stuck: the transient ended at 9.99e-09 s of 1e-08 s}
} {
    test session-check-stop-$name "a transient that ends at $last s of 10 ns" -body {
        set folder [log_folder $clean_log]
        write_text [file join $folder tran.txt] "time v(pad)\n0 0\n5e-09 1\n$last 1\n"
        thrupad::session_problem $folder 0 {tran.txt {rows 2 stop 1e-08}}
    } -match glob -result $result
}

test session-check-stop-rows {a transient output with too few rows fails on its rows} -body {
    set folder [log_folder $clean_log]
    write_text [file join $folder tran.txt] "time v(pad)\n1e-08 1\n"
    thrupad::session_problem $folder 0 {tran.txt {rows 2 stop 1e-08}}
} -match glob -result {output */tran.txt is short: 1 rows, expected 2}

test session-floating-node {a node with no DC path fails with the messages in its log} -body {
    set session [literal_session "floating node" [join {
        "* floating node"
        "V1 a 0 1"
        "R1 a 0 1k"
        "C1 a b 1p"
        "R2 b c 1k"
        "C2 c 0 1p"
        ".control"
        "set num_threads=1"
        "op"
        ".endc"
        ".end"} \n] {}]
    catch {thrupad::run_sessions [list $session] 1} message
    regexp {log (\S+/ngspice\.log)\)} $message -> log
    set text [thrupad::read_file $log]
    list [regexp {^session floating node failed: the log says: Warning: singular matrix:  check node [bc]} $message] \
        [lmap pattern {{gmin stepping failed} {source stepping failed} {Transient op started} {Transient op finished}} {
            string match *$pattern* $text
        }]
} -result {1 {1 1 1 1}}

test wrdata-truncated {a wrdata file cut inside a row fails} -body {
    set path [write_text [file join [scratch wrdata] cut.txt] \
        " v-sweep i(vpad) \n 0.0e+00 1.0e-03 \n 1.0e-01 2.0e-0"]
    thrupad::read_wrdata $path
} -returnCodes error -match glob -result {ngspice output */cut.txt is truncated*}

test wrdata-missing-field {a row with a missing field fails with its line} -body {
    set path [write_text [file join [scratch wrdata] field.txt] \
        " v-sweep i(vpad) \n 0.0e+00 1.0e-03 \n 1.0e-01 \n"]
    thrupad::read_wrdata $path
} -returnCodes error -match glob -result {ngspice output */field.txt line 3: 1 fields, expected 2}

test wrdata-garbled {a field that is no number fails} -body {
    set path [write_text [file join [scratch wrdata] garbled.txt] \
        " v-sweep i(vpad) \n 0.0e+00 1.0e-0x \n"]
    thrupad::read_wrdata $path
} -returnCodes error -match glob -result {ngspice output */garbled.txt line 2: '1.0e-0x' is not a number}

test wrdata-empty {an empty output fails} -body {
    thrupad::read_wrdata [write_text [file join [scratch wrdata] empty.txt] ""]
} -returnCodes error -match glob -result {ngspice output */empty.txt is empty}

test wrdata-missing {a missing output fails} -body {
    thrupad::read_wrdata [file join [scratch wrdata] none.txt]
} -returnCodes error -match glob -result {ngspice output */none.txt does not exist}

# copy of the kit's ngspice folders and pad netlist under a scratch PDK_ROOT
proc kit_copy {} {
    set root [scratch kit_copy]
    set source [file join $::env(PDK_ROOT) ihp-sg13g2]
    file mkdir [file join $root ihp-sg13g2 libs.tech] [file join $root ihp-sg13g2 libs.ref sg13g2_io]
    file copy [file join $source libs.tech ngspice] [file join $root ihp-sg13g2 libs.tech ngspice]
    file copy [file join $source libs.ref sg13g2_io spice] [file join $root ihp-sg13g2 libs.ref sg13g2_io spice]
    return $root
}

proc flip_byte {path} {
    set channel [open $path r+]
    fconfigure $channel -translation binary
    seek $channel 100
    set byte [read $channel 1]
    seek $channel 100
    puts -nonewline $channel [format %c [expr {[scan $byte %c] ^ 1}]]
    close $channel
}

proc key_with_root {root} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set kit [thrupad::kit ihp-sg13g2]
    set ::env(PDK_ROOT) $saved
    return [thrupad::cache_key $kit "* fixed deck\n.end\n"]
}

test cache-key-model-byte {one changed byte of a copied model file changes the key} -body {
    set root [kit_copy]
    set before [key_with_root $root]
    flip_byte [file join $root ihp-sg13g2 libs.tech ngspice models diodes.lib]
    expr {$before ne [key_with_root $root]}
} -result 1

test cache-key-osdi-byte {one changed byte of a compiled model changes the key} -body {
    set root [kit_copy]
    set before [key_with_root $root]
    flip_byte [file join $root ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
    expr {$before ne [key_with_root $root]}
} -result 1

test cache-key-netlist-byte {one changed byte of the netlist changes the key} -body {
    set root [kit_copy]
    set before [key_with_root $root]
    flip_byte [file join $root ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
    expr {$before ne [key_with_root $root]}
} -result 1

test cache-key-stable {the same inputs give the same key} -body {
    set root [kit_copy]
    expr {[key_with_root $root] eq [key_with_root $root]}
} -result 1

test cache-key-overlay {the overlay text enters the key} -body {
    set kit [test_kit]
    expr {[thrupad::cache_key $kit "* deck\n" ""] ne [thrupad::cache_key $kit "* deck\n" "* overlay\n"]}
} -result 1

cleanupTests

# Pending list
source [file join [file dirname [info script]] common.tcl]

proc pending_file {name text} {
    write_text [file join [scratch pending_$name] pending] $text
}

test pending-project-list {the project's pending list parses and stands on no accuracy gate} -body {
    set path [file join $test_root signoff pending]
    list [expr {[llength [thrupad::pending_rows $path]] > 0}] [thrupad::pending_accuracy_rows $path]
} -result {1 {}}

test pending-spec-row {a spec row stands on an accuracy gate} -body {
    set path [pending_file spec "# list\ntodo:playback not built\nthrupad:spec:tables_iv 6 % off\n"]
    thrupad::pending_accuracy_rows $path
} -result {{thrupad:spec:tables_iv {6 % off} 3}}

test pending-signoff-checks {rows on signoff's reference and arcs checks stand on accuracy gates} -body {
    set path [pending_file checks "thrupad:reference median off\nthrupad:arcs:x slow\nthrupad:* everything\n"]
    lmap row [thrupad::pending_accuracy_rows $path] {lindex $row 0}
} -result {thrupad:reference thrupad:arcs:x thrupad:*}

test pending-own-rows {own keys that merely mention a row name pass} -body {
    set path [pending_file own "todo:spec_sheet later\nmodel:sg13g2_IOPadOut4mA/typ 6.1 % off, left out\n"]
    thrupad::pending_accuracy_rows $path
} -result {}

test pending-no-reason {a row without a reason fails with its line} -body {
    thrupad::pending_rows [pending_file reason "todo:playback not built\ntodo:kitref\n"]
} -returnCodes error -match glob -result {*/pending:2: a row needs a key and a reason: todo:kitref}

test pending-bad-key {a key without a colon fails} -body {
    thrupad::pending_rows [pending_file key "playback not built\n"]
} -returnCodes error -match glob -result {*/pending:1: key 'playback' is not NAME:ITEM}

test pending-missing {a missing list fails} -body {
    thrupad::pending_rows [file join [scratch pending_none] pending]
} -returnCodes error -match glob -result {pending list */pending does not exist}

cleanupTests

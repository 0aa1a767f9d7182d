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

proc configuration {name text} {
    write_text [file join [scratch config_$name] thrupad.toml] $text
}

test pending-project-faults {no todo:fault row names a fault that has a [[fault]] entry} -body {
    thrupad::stale_fault_rows [file join $test_root signoff pending] [file join $test_root signoff thrupad.toml]
} -result {}

test pending-stale-fault {a todo:fault row of a built fault is found} -body {
    set pending [pending_file stale "todo:fault:long_nmos not written\ntodo:fault:swap_min_max later\n"]
    set toml [configuration stale "\[\[bench\]\]\nname = \"iv\"\n\n\[\[fault\]\]\nname = \"long_nmos\"\npatch = \"x.patch\"\n"]
    thrupad::stale_fault_rows $pending $toml
} -result {{todo:fault:long_nmos {not written} 1}}

test pending-fault-names {fault names are read from [[fault]] entries only} -body {
    thrupad::fault_names [configuration names "\[\[bench\]\]\nname = \"iv\"\n\[\[fault\]\]\n# planted\nname = \"a\"\n\[\[fault\]\]\nname = \"b\"\n"]
} -result {a b}

test pending-fault-unnamed {a [[fault]] entry without a name fails with its line} -body {
    thrupad::fault_names [configuration unnamed "\[\[fault\]\]\npatch = \"x.patch\"\n\[\[fault\]\]\nname = \"b\"\n"]
} -returnCodes error -match glob -result {*/thrupad.toml:1: \[\[fault\]\] entry has no name}

test pending-fault-missing {a missing configuration fails} -body {
    thrupad::fault_names [file join [scratch config_none] thrupad.toml]
} -returnCodes error -match glob -result {signoff configuration */thrupad.toml does not exist}

# models left out of the written file

test left-out-models {each model: row leaves its cell's column out, and other keys leave none} -body {
    thrupad::left_out_models [pending_file left "model:cell_a/min  10.4 % at min\ntodo:x  not built\nmodel:cell_b/max  9 %\nthrupad:spec:y  z\n"]
} -result {{cell_a min model:cell_a/min} {cell_b max model:cell_b/max}}

test left-out-none {a list without model: rows leaves no cell out} -body {
    thrupad::left_out_models [pending_file none "todo:x  not built\n"]
} -result {}

test left-out-no-corner {a model: row without its corner fails with its line} -body {
    thrupad::left_out_models [pending_file nocorner "model:cell_a  reason\n"]
} -returnCodes error -match glob -result {*/pending:1: key 'model:cell_a' is not model:CELL/CORNER with a cell name and a corner of typ, min or max}

test left-out-no-reason {a model: row without a reason fails} -body {
    thrupad::left_out_models [pending_file noreason "model:cell_a/min\n"]
} -returnCodes error -match glob -result {*/pending:1: a row needs a key and a reason: model:cell_a/min}

test left-out-wildcard {a model: row with a wildcard in its cell fails} -body {
    thrupad::left_out_models [pending_file wildcard "model:sg13g2_IOPad*30mA/min  10 %\n"]
} -returnCodes error -match glob -result {*/pending:1: key 'model:sg13g2_IOPad\*30mA/min' is not model:CELL/CORNER*}

# cells that the surrogate training leaves out

test left-out-surrogates {each surrogate: row leaves its cell untrained at its corner, and other keys leave none} -body {
    thrupad::left_out_surrogates [pending_file surrogate "model:cell_a/min  10.4 %\nsurrogate:cell_b/max  6.2 % at 3.6 V, 25 C\ntodo:x  not built\n"]
} -result {{cell_b max surrogate:cell_b/max}}

test left-out-surrogate-garbled {a surrogate: row with a corner outside typ, min and max fails with its line} -body {
    thrupad::left_out_surrogates [pending_file surrogate_garbled "todo:x  not built\nsurrogate:cell_b/nom  6.2 %\n"]
} -returnCodes error -match glob -result {*/pending:2: key 'surrogate:cell_b/nom' is not surrogate:CELL/CORNER with a cell name and a corner of typ, min or max}

test left-out-surrogate-missing {a missing list fails} -body {
    thrupad::left_out_surrogates [file join [scratch pending_surrogate_none] pending]
} -returnCodes error -match glob -result {pending list */pending does not exist}

# what the rows do to a written sample

test plan-column {a row away from typ leaves its column out, and a row of a cell outside the sample is named} -body {
    thrupad::leave_out_plan {{cell_a min model:cell_a/min} {cell_z max model:cell_z/max}} {cell_a cell_b} column
} -result {{cell_a cell_b} {{cell_a min}} {{column min of cell_a is left out and written as NA (signoff/pending model:cell_a/min)} {signoff/pending model:cell_z/max names no cell of the sample}}}

test plan-typ {a row at typ leaves its cell out whole, with its other rows} -body {
    thrupad::leave_out_plan {{cell_a min model:cell_a/min} {cell_a typ model:cell_a/typ}} {cell_a cell_b} column
} -result {cell_b {} {{cell_a is left out of the written file (signoff/pending model:cell_a/typ)}}}

test plan-cell {in mode cell every row leaves its cell out whole} -body {
    thrupad::leave_out_plan {{cell_b max model:cell_b/max} {cell_a min model:cell_a/min}} {cell_a cell_b cell_c} cell
} -result {cell_c {} {{cell_b is left out of the written file (signoff/pending model:cell_b/max)} {cell_a is left out of the written file (signoff/pending model:cell_a/min)}}}

test plan-two-columns {two rows of one cell leave both columns out} -body {
    lindex [thrupad::leave_out_plan {{cell_a max model:cell_a/max} {cell_a min model:cell_a/min}} cell_a column] 1
} -result {{cell_a max} {cell_a min}}

test plan-mode {an unknown mode fails} -body {
    thrupad::leave_out_plan {} cell_a whole
} -returnCodes error -result {leave-out mode is column or cell, not 'whole'}

cleanupTests

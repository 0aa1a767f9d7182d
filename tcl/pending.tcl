# Pending list

# Rows of a pending file as {key reason line}
proc thrupad::pending_rows {path} {
    if {![file exists $path]} {
        error "pending list $path does not exist"
    }
    set rows {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            error "$path:$number: a row needs a key and a reason: $text"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+:\S+$} $key]} {
            error "$path:$number: key '$key' is not NAME:ITEM"
        }
        lappend rows [list $key $reason $number]
    }
    return $rows
}

# Rows that would stand on an accuracy gate: a spec row, signoff's
# reference or arcs checks, or a wildcard that covers them
proc thrupad::pending_accuracy_rows {path} {
    set found {}
    foreach row [pending_rows $path] {
        set key [lindex $row 0]
        set parts [split $key :]
        if {[lindex $parts 1] in {spec reference arcs *}} {
            lappend found $row
        }
    }
    return $found
}

# Names of the [[fault]] entries of a signoff configuration
proc thrupad::fault_names {path} {
    if {![file exists $path]} {
        error "signoff configuration $path does not exist"
    }
    set names {}
    set open_entry 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {[regexp {^\[} $text]} {
            if {$open_entry} {
                error "$path:$open_entry: \[\[fault\]\] entry has no name"
            }
            set open_entry [expr {$text eq {[[fault]]} ? $number : 0}]
            continue
        }
        if {$open_entry && [regexp {^name\s*=\s*"([^"]+)"$} $text -> name]} {
            lappend names $name
            set open_entry 0
        }
    }
    if {$open_entry} {
        error "$path:$open_entry: \[\[fault\]\] entry has no name"
    }
    return $names
}

# Pending rows todo:fault:NAME whose fault already has a [[fault]] entry
proc thrupad::stale_fault_rows {pending configuration} {
    set names [fault_names $configuration]
    set found {}
    foreach row [pending_rows $pending] {
        if {[regexp {^todo:fault:(.+)$} [lindex $row 0] -> name] && $name in $names} {
            lappend found $row
        }
    }
    return $found
}

# Cells that a model: row leaves out of the written file, as {cell key}
proc thrupad::left_out_cells {path} {
    set cells {}
    foreach row [pending_rows $path] {
        set key [lindex $row 0]
        if {![string match model:* $key]} {
            continue
        }
        if {![regexp {^model:([^/]+)/(typ|min|max)$} $key -> cell]} {
            error "$path:[lindex $row 2]: key '$key' is not model:CELL/CORNER with a corner of typ, min or max"
        }
        lappend cells [list $cell $key]
    }
    return $cells
}


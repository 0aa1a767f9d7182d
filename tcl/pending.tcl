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

# Cell columns that model: rows leave out of the written file, as {cell corner key}
proc thrupad::left_out_models {path} {
    cell_corner_rows $path model
}

# Cells that surrogate: rows leave untrained at a corner, as {cell corner key}
proc thrupad::left_out_surrogates {path} {
    cell_corner_rows $path surrogate
}

# Rows of a pending file under keys KIND:CELL/CORNER, as {cell corner key}
proc thrupad::cell_corner_rows {path kind} {
    set found {}
    foreach row [pending_rows $path] {
        set key [lindex $row 0]
        if {![string match $kind:* $key]} {
            continue
        }
        if {![regexp "^$kind:(\[A-Za-z0-9_\]+)/(typ|min|max)\$" $key -> cell corner]} {
            error "$path:[lindex $row 2]: key '$key' is not $kind:CELL/CORNER with a cell name and a corner of typ, min or max"
        }
        lappend found [list $cell $corner $key]
    }
    return $found
}

# What the model: rows do to a written sample: {cells leave_out lines}, with the
# cells still written, the {cell corner} pairs written as NA and a line for each
# row. A row that misses at typ leaves its cell out, since IBIS needs typ, and
# so does every row in mode cell.
proc thrupad::leave_out_plan {entries cells mode} {
    if {$mode ni {column cell}} {
        error "leave-out mode is column or cell, not '$mode'"
    }
    set sample $cells
    set lines {}
    foreach entry $entries {
        lassign $entry cell corner key
        if {$cell in $cells && ($corner eq "typ" || $mode eq "cell")} {
            lappend lines "$cell is left out of the written file (signoff/pending $key)"
            set cells [lsearch -all -inline -exact -not $cells $cell]
        }
    }
    set leave_out {}
    foreach entry $entries {
        lassign $entry cell corner key
        if {$cell ni $sample} {
            lappend lines "signoff/pending $key names no cell of the sample"
        } elseif {$cell in $cells} {
            lappend lines "column $corner of $cell is left out and written as NA (signoff/pending $key)"
            lappend leave_out [list $cell $corner]
        }
    }
    return [list $cells $leave_out $lines]
}

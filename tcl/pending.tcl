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

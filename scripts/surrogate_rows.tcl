# Per-cell worst figures of the surrogate rows in a signoff run
#
# Benches surrogate_iv, surrogate_dc and surrogate_tr run once per held-out point, each in
# a folder CORNER_iovdd_V_temp_T under the run's spec folder, and print one
# figure line NAME_CELL = VALUE per trained cell and NAME = VALUE for the
# worst. summarize gives each cell's worst figure of each row with its point
# and the number of points that judged it; scripts/signoff_report.tcl
# writes it below the table of the other rows.

namespace eval surrogate_rows {
    # bench, then figure name, row and unit of each of its rows
    variable rows {
        surrogate_iv {
            iv_worst_pct surrogate_iv %
        }
        surrogate_dc {
            ccomp_worst_pct surrogate_ccomp %
            thresholds_worst_mv surrogate_thresholds mV
        }
        surrogate_tr {
            vt_worst_pct surrogate_vt %
            ramp_worst_pct surrogate_ramp %
        }
    }
}

# Figures of one point's log as a dict name -> cell -> value; a missing log,
# a figure line with an unknown name or a value that is not a number, a
# per-cell figure without its closing worst, or a log without any figure fails
proc surrogate_rows::read_point {path names} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set figures {}
    set closing {}
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (.*)$} $line -> key value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: figure line '$line' has no number"
        }
        if {$key in $names} {
            lappend closing $key
            continue
        }
        set matched 0
        foreach name $names {
            if {[regexp "^${name}_(sg13g2_\\S+)$" $key -> cell]} {
                dict set figures $name $cell $value
                set matched 1
                break
            }
        }
        if {!$matched} {
            error "$path: figure line '$line' names no figure of the bench"
        }
    }
    if {![dict size $figures]} {
        error "$path holds no figure line: the bench stopped short"
    }
    foreach name [dict keys $figures] {
        if {$name ni $closing} {
            error "$path: $name has per-cell figures but no closing line"
        }
    }
    return $figures
}

# Point of a bench's folder name as {corner vio temp}
proc surrogate_rows::folder_point {name} {
    if {![regexp {^([a-z]+)_iovdd_(-?[0-9.]+)_temp_(-?[0-9.]+)$} $name -> corner vio temp]} {
        error "bench folder '$name' names no point as CORNER_iovdd_V_temp_T"
    }
    return [list $corner $vio $temp]
}

# Worst figure of every row per cell over the run's points, as a dict
# row -> cell -> {value point count}; the first of equal worsts is kept. A
# bench with no point folder fails
proc surrogate_rows::summarize {spec_folder} {
    variable rows
    set summary {}
    dict for {bench entries} $rows {
        set names {}
        foreach {name row unit} $entries {
            lappend names $name
        }
        set folders [lsort [glob -nocomplain -types d -directory [file join $spec_folder $bench] *]]
        if {![llength $folders]} {
            error "no point folder of bench $bench under $spec_folder"
        }
        foreach folder $folders {
            set point [folder_point [file tail $folder]]
            set figures [read_point [file join $folder command.log] $names]
            foreach {name row unit} $entries {
                if {![dict exists $figures $name]} {
                    continue
                }
                dict for {cell value} [dict get $figures $name] {
                    if {![dict exists $summary $row $cell]} {
                        dict set summary $row $cell [list $value $point 1]
                        continue
                    }
                    lassign [dict get $summary $row $cell] worst at count
                    incr count
                    if {$value > $worst} {
                        set worst $value
                        set at $point
                    }
                    dict set summary $row $cell [list $worst $at $count]
                }
            }
        }
    }
    return $summary
}

# Text lines of a summary: one line per row and cell
proc surrogate_rows::format_lines {summary} {
    variable rows
    set lines [list [format "%-22s %-24s %12s  %-22s %s" row cell worst point points]]
    dict for {bench entries} $rows {
        foreach {name row unit} $entries {
            if {![dict exists $summary $row]} {
                continue
            }
            foreach cell [lsort [dict keys [dict get $summary $row]]] {
                lassign [dict get $summary $row $cell] value point count
                lassign $point corner vio temp
                lappend lines [format "%-22s %-24s %12s  %-22s %d" $row [string tolower $cell] \
                    "[format %.4f $value] $unit" "$corner, $vio V, $temp C" $count]
            }
        }
    }
    return $lines
}

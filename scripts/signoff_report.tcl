#!/usr/bin/env tclsh
# Short report of a signoff run

# The figure of every row per cell, read from the benches' logs of the last
# signoff run, with the run's verdict; make signoff-full calls it after the run
set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root build signoff thrupad]
set sample full
set out [file join $root reports signoff_full.txt]
foreach {option value} $argv {
    switch -- $option {
        -sample { set sample $value }
        -out { set out $value }
        default {
            puts stderr "usage: signoff_report.tcl ?-sample NAME? ?-out FILE?"
            exit 2
        }
    }
}
set corners {typ min max}

# closing figure that each bench prints when it has run to its end
set closing {
    iv worst_pct ccomp worst_pct transient vt_worst_pct playback playback_worst_pct
    kitref median_pct thresholds worst_mv
}

# per-cell figures of each bench: bench, figure prefix, row, unit
set columns {
    iv pct_ tables_iv %
    ccomp pct_ c_comp %
    transient vt_pct_ tables_vt %
    transient ramp_pct_ ramp %
    playback playback_pct_ playback_timing %
    playback playback_unseen_pct_ playback_unseen %
    kitref median_pct_ kit_reference %
    thresholds worst_mv_ thresholds mV
}

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing: run signoff first"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# read the verdict and the rows' figures
set report [read_text [file join $run report.json]]
if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} {
    error "[file join $run report.json] has no verdict"
}

# gather the figures per cell and corner; a bench without its closing figure stopped short
set cells {}
set figures {}
set failed {}
set run_corners {}
foreach corner $corners {
    foreach {bench prefix row unit} $columns {
        set log [file join $run spec $bench $corner command.log]
        if {![file exists $log]} {
            continue
        }
        if {$corner ni $run_corners} {
            lappend run_corners $corner
        }
        set text [read_text $log]
        if {![regexp -line "^[dict get $closing $bench] = " $text]} {
            dict set failed $corner $row 1
        }
        foreach line [split $text \n] {
            if {[regexp {^(sg13g2_\S+): column \S+ is left out \(} $line -> cell]} {
                set cell [string tolower $cell]
                if {$cell ni $cells} {
                    lappend cells $cell
                }
                dict set figures $cell $corner $row "left out"
            }
            if {[regexp "^${prefix}(sg13g2_\\S+) = (\\S+)$" $line -> cell value]} {
                if {$cell ni $cells} {
                    lappend cells $cell
                }
                dict set figures $cell $corner $row $value
            }
        }
    }
}
if {![llength $cells]} {
    error "no per-cell figure in the benches' logs under $run"
}

# a left-out column is marked only in the rows that the cell has figures for at another corner
dict for {cell by_corner} $figures {
    dict for {corner rows} $by_corner {
        dict for {row value} $rows {
            if {$value ne "left out"} {
                continue
            }
            set applies 0
            foreach other $corners {
                if {[dict exists $figures $cell $other $row]
                        && [string is double -strict [dict get $figures $cell $other $row]]} {
                    set applies 1
                }
            }
            if {!$applies} {
                dict unset figures $cell $corner $row
            }
        }
    }
}

# write the table
set rows [list [format "%-24s %-6s" cell corner]]
foreach {bench prefix row unit} $columns {
    lset rows 0 "[lindex $rows 0] [format %17s "$row ($unit)"]"
}
foreach cell [lsort $cells] {
    foreach corner $run_corners {
        set line [format "%-24s %-6s" $cell $corner]
        foreach {bench prefix row unit} $columns {
            if {[dict exists $figures $cell $corner $row]} {
                set value [dict get $figures $cell $corner $row]
            } elseif {[dict exists $failed $corner $row]} {
                set value failed
            } else {
                set value -
            }
            append line [format " %17s" $value]
        }
        lappend rows $line
    }
}
# the surrogate rows, per cell with the point of its worst figure
source [file join $root scripts surrogate_rows.tcl]
set spec_folder [file join $run spec]
if {[lsearch -exact -not [lmap bench {surrogate_iv surrogate_dc surrogate_tr} {file isdirectory [file join $spec_folder $bench]}] 0] >= 0} {
    set surrogate_lines [surrogate_rows::format_lines [surrogate_rows::summarize $spec_folder]]
} else {
    set surrogate_lines [list "# the surrogate rows did not run in this run"]
}

set channel [open $out w]
fconfigure $channel -encoding utf-8 -translation lf
puts $channel "# signoff run of the $sample sample: every row's figure per cell and corner, - where a row does not apply,\
    failed where its bench stopped without a figure, left out where signoff/pending leaves the column out"
puts $channel "# generated by tclsh scripts/signoff_report.tcl from build/signoff/thrupad on\
    [clock format [clock seconds] -format %Y-%m-%d -gmt 1]; verdict $verdict"
puts $channel [join $rows \n]
puts $channel ""
puts $channel "# surrogate rows at the held-out points: each cell's worst figure, its point and the number of points that judged it"
puts $channel [join $surrogate_lines \n]
close $channel
puts "signoff_report: wrote $out ($verdict)"

#!/usr/bin/env tclsh
# Surrogate fit study

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require thrupad

set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}
set folder [file join $root build study]
set pools {}
set points {}
set variants {}
set counts {6 7 8 9 10 11 12}
set corner typ
set jobs 0
set out {}
foreach {option value} $argv {
    switch -- $option {
        -cells { set cells $value }
        -root { set folder $value }
        -pool { lappend pools $value }
        -points { set points $value }
        -variants { set variants $value }
        -counts { set counts $value }
        -corner { set corner $value }
        -jobs { set jobs $value }
        -out { set out $value }
        default {
            puts stderr "usage: study_surrogate.tcl ?-cells LIST? ?-root FOLDER? ?-pool POINTS?...\
                ?-points POINTS? ?-variants FILE? ?-counts LIST? ?-corner typ|min|max? ?-jobs N? ?-out FILE?"
            exit 2
        }
    }
}

# training pools: the design of the largest count, then any named pools
set largest [tcl::mathfunc::max {*}$counts]
set pools [linsert $pools 0 [thrupad::design_points $largest]]

# held-out points: the package's grids unless named
if {![llength $points]} {
    set points [thrupad::score_points]
}

set thrupad::build_root $folder
set kit [thrupad::kit ihp-sg13g2]

# run every training pool and every direct point of every cell in one pool
set sessions {}
set jobs_of {}
foreach cell $cells {
    set index 0
    foreach pool $pools {
        lappend sessions [thrupad::training_session $kit $cell $corner $pool]
        lappend jobs_of [list train $cell $index]
        incr index
    }
    set tables [thrupad::cell_table_sets $kit $cell]
    foreach point $points {
        lassign $point vio temp
        lappend sessions [thrupad::pad_session $kit $cell $corner $tables [dict create vio $vio temp $temp]]
        lappend jobs_of [list direct $cell $point]
    }
}
puts "study: [llength $sessions] sessions"
set folders [thrupad::run_sessions $sessions $jobs]

# measured samples of every pool point, and the direct models, read once
# per cell into a data file of the study folder
set samples {}
set directs {}
set pending {}
foreach cell $cells {
    set data [file join $folder data $corner $cell.tcl]
    set complete 0
    if {[file exists $data]} {
        lassign [thrupad::read_file $data] cell_samples cell_directs
        set complete 1
        foreach point [concat {*}$pools] {
            set complete [expr {$complete && [dict exists $cell_samples $point]}]
        }
        foreach point $points {
            set complete [expr {$complete && [dict exists $cell_directs $point]}]
        }
    }
    if {$complete} {
        dict set samples $cell $cell_samples
        dict set directs $cell $cell_directs
    } else {
        lappend pending $cell
    }
}
foreach job $jobs_of session_folder $folders {
    lassign $job kind cell detail
    if {$cell ni $pending} {
        continue
    }
    if {$kind eq "train"} {
        set pool [lindex $pools $detail]
        foreach sample [thrupad::training_samples $kit $cell $corner $pool $session_folder] point $pool {
            if {![dict exists $samples $cell $point]} {
                dict set samples $cell $point $sample
            }
        }
    } else {
        lassign $detail vio temp
        set tables [thrupad::cell_table_sets $kit $cell]
        dict set directs $cell $detail [thrupad::session_model $kit $cell $corner $tables \
            [thrupad::corner_values $corner [dict create vio $vio temp $temp]] $session_folder]
    }
}
foreach cell $pending {
    file mkdir [file join $folder data $corner]
    thrupad::write_file [file join $folder data $corner $cell.tcl] \
        [list [dict get $samples $cell] [dict get $directs $cell]]
}
puts "study: samples and direct models read"

# variants: name -> script run before each fit, and a design rule; the
# default is the package as it stands
set variant_list {package {}}
if {$variants ne ""} {
    source $variants
}

# fit, predict and score every variant at every count
set lines {}
foreach {name setup} $variant_list {
    foreach count $counts {
        # the package's own fit procedures, then the variant's changes
        foreach part {surrogate surrogate_wave wave_shape} {
            source [file join $root tcl $part.tcl]
        }
        namespace eval ::thrupad $setup
        set design [thrupad::design_points $count]
        foreach cell $cells {
            set chosen [lmap point $design {dict get $samples $cell $point}]
            if {[catch {thrupad::fit_samples $kit $cell $corner $design $chosen} result]} {
                lappend lines "$name N=$count $cell: fit failed: $result"
                puts [lindex $lines end]
                continue
            }
            lassign $result fit loo
            set path [thrupad::fit_path $cell $corner]
            file mkdir [file dirname $path]
            thrupad::write_file $path "# study fit\n$fit\n"
            set worst {}
            set misses {}
            foreach point $points {
                lassign $point vio temp
                set model [thrupad::predict_model $kit $cell $corner $vio $temp]
                dict for {key list} [thrupad::score_errors $model [dict get $directs $cell $point] $corner $vio \
                        "$cell $point"] {
                    set value [thrupad::largest $list]
                    if {![dict exists $worst $key] || $value > [lindex [dict get $worst $key] 0]} {
                        dict set worst $key [list $value $point]
                    }
                    if {$value > 5.0} {
                        set grid [expr {$key in {wave_time wave_voltage ramp} ? "surrogate_tr" : "surrogate_dc"}]
                        set mark [expr {$point in [thrupad::grid_points $grid] ? "" : "*"}]
                        lappend misses "$key [format %.2f $value] ([join $point /])$mark"
                    }
                }
            }
            set parts {}
            dict for {key entry} $worst {
                lassign $entry value point
                set mark [expr {$value > 5.0 ? "!" : ""}]
                lappend parts "$key [format %.3f $value]$mark ([join $point /])"
            }
            lappend lines "$name N=$count $cell: [join $parts {, }]"
            puts [lindex $lines end]
            if {[llength $misses]} {
                lappend lines "    misses: [join $misses {, }]"
                puts [lindex $lines end]
            }
            flush stdout
        }
    }
}
if {$out ne ""} {
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set header [list "Surrogate study at $corner, generated by scripts/study_surrogate.tcl [join $argv { }]" \
        "at commit $commit$dirty. Worst error of each table type over the held-out points (supply/temperature)," \
        "! over 5 %, and every point over 5 % (* not on the grid of its bench)." ""]
    thrupad::write_file $out "[join [concat $header $lines] \n]\n"
}

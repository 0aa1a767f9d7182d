# thru-pad user commands

package require Tcl 8.6
package provide thrupad 0.1

namespace eval thrupad {
    variable version 0.1
    variable here [file dirname [file normalize [info script]]]
}

foreach part {kit deck ngspice table extract ibis_write ibis_read playback liberty pending surrogate wave_shape surrogate_wave score} {
    source [file join $thrupad::here $part.tcl]
}

# Split -option value pairs against a dict of defaults
proc thrupad::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: option '[lindex $arguments end]' has no value"
    }
    set result $defaults
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $name]} {
            error "$command: unknown option '$option' (known: -[join [dict keys $defaults] {, -}])"
        }
        dict set result $name $value
    }
    return $result
}

proc thrupad::extract {args} {
    variable table_sets
    set settings [options thrupad::extract [list cell {} corner typ out {} jobs 0 tables $table_sets vdd {} temp {}] $args]
    set cell [dict get $settings cell]
    if {$cell eq ""} {
        error "thrupad::extract: -cell is required"
    }
    set corner [dict get $settings corner]
    set point [own_point thrupad::extract $corner [dict get $settings vdd] [dict get $settings temp]]
    set models [extract_models [current] [list $cell] [list $corner] [dict get $settings tables] \
        [dict get $settings jobs] $point]
    set model [dict remove [place_model [dict get $models $cell]] dense]
    if {[dict exists $model flags]} {
        foreach flag [dict get $model flags] {
            progress "$cell [point_label $corner $point]: $flag"
        }
    }
    if {[dict get $settings out] ne ""} {
        write_tables $model $corner [dict get $settings out]
    }
    return $model
}

# Own operating point of -vdd and -temp: {vio V temp T}, empty when neither is
# given; the one not given keeps the corner's value
proc thrupad::own_point {command corner vdd temp} {
    set values [corner $corner]
    if {$vdd eq "" && $temp eq ""} {
        return {}
    }
    if {$vdd eq ""} {
        set vdd [dict get $values vio]
    }
    if {$temp eq ""} {
        set temp [dict get $values temp]
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$command: -vdd '$vdd' is not a positive pad supply in volts"
    }
    if {![string is double -strict $temp] || $temp < -273.15} {
        error "$command: -temp '$temp' is not a temperature in degrees C"
    }
    return [dict create vio [expr {double($vdd)}] temp [expr {double($temp)}]]
}

# Extract every cell at every landed corner and write one IBIS file
proc thrupad::write_ibs {args} {
    variable landed_corners
    variable table_sets
    set settings [options thrupad::write_ibs [list cells {} out {} jobs 0 corners {} tables $table_sets leave_out {}] $args]
    set cells [dict get $settings cells]
    set path [dict get $settings out]
    if {![llength $cells] || $path eq ""} {
        error "thrupad::write_ibs: -cells and -out are required"
    }
    set corners [dict get $settings corners]
    if {![llength $corners]} {
        set corners $landed_corners
    }
    set kit [current]
    set leave_out [check_leave_out [dict get $settings leave_out] $cells $corners]

    set merged [extract_models $kit $cells $corners [dict get $settings tables] [dict get $settings jobs]]

    # columns left out are written as NA, and the rows are placed without them
    foreach pair $leave_out {
        lassign $pair cell corner
        dict set merged $cell [drop_corner [dict get $merged $cell] $corner]
    }

    # one set of rows per table for all corners
    set ordered [lmap cell $cells {dict remove [place_model [dict get $merged $cell]] dense}]
    write_ibs_checked $ordered $path [dict get $kit name] [dict get $settings tables]
    return $path
}

# Check a -leave_out list of {cell corner} pairs against the cells and corners written
proc thrupad::check_leave_out {pairs cells corners} {
    set checked {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "thrupad::write_ibs: -leave_out entry '$pair' is not a cell and a corner"
        }
        lassign $pair cell corner
        if {$cell ni $cells} {
            error "thrupad::write_ibs: -leave_out names $cell, which is not among -cells"
        }
        if {$corner eq "typ"} {
            error "thrupad::write_ibs: -leave_out cannot leave out typ of $cell, since IBIS needs typ;\
                leave the cell out of -cells"
        }
        if {$corner ni $corners} {
            error "thrupad::write_ibs: -leave_out names corner $corner of $cell, which is not written\
                (corners: [join $corners {, }])"
        }
        if {$pair ni $checked} {
            lappend checked $pair
        }
    }
    return $checked
}

# A model without one corner's column: every table, value and range of that
# corner is dropped, so that the writer puts NA there
proc thrupad::drop_corner {model corner} {
    variable set_keys
    foreach key [list corners dense {*}[concat {*}[dict values $set_keys]]] {
        if {[dict exists $model $key $corner]} {
            dict unset model $key $corner
        }
    }
    dict lappend model left_out $corner
    return $model
}

# Train the surrogate of one cell at one corner
proc thrupad::train {args} {
    variable default_samples
    set settings [options thrupad::train [list cell {} samples $default_samples corner typ jobs 0] $args]
    set cell [dict get $settings cell]
    if {$cell eq ""} {
        error "thrupad::train: -cell is required"
    }
    if {[catch {check_samples [dict get $settings samples]} message]} {
        error "thrupad::train: $message"
    }
    set kit [current]
    pad $kit $cell
    set results [train_cells $kit [list $cell] [dict get $settings corner] [dict get $settings samples] \
        [dict get $settings jobs]]
    return [dict get $results $cell]
}

# Model of one cell at a pad supply and temperature from its surrogate fit;
# with -vdd and -temp as three values in typ, min, max order, a model of three
# columns, each from its own section's fit at its own point
proc thrupad::predict {args} {
    set settings [options thrupad::predict {cell {} vdd {} temp {} corner {} out {}} $args]
    set cell [dict get $settings cell]
    set vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    if {$cell eq "" || $vdd eq "" || $temp eq ""} {
        error "thrupad::predict: -cell, -vdd and -temp are required"
    }
    set lengths [list [llength $vdd] [llength $temp]]
    if {$lengths eq {3 3}} {
        if {[dict get $settings corner] ne ""} {
            error "thrupad::predict: -corner does not apply to three values of -vdd and -temp, which give\
                the typ, min and max columns"
        }
        return [predict_three $cell $vdd $temp [dict get $settings out]]
    }
    if {$lengths ne {1 1}} {
        error "thrupad::predict: -vdd and -temp take one value each, or three each in typ, min, max order\
            for a three-column file, not [llength $vdd] and [llength $temp]"
    }
    set corner [dict get $settings corner]
    if {$corner eq ""} {
        set corner typ
    }
    set point [own_point thrupad::predict $corner $vdd $temp]
    set kit [current]
    pad $kit $cell
    set model [predict_model $kit $cell $corner [dict get $point vio] [dict get $point temp]]
    if {[dict exists $model flags]} {
        foreach flag [dict get $model flags] {
            progress "$cell predicted at [point_label $corner $point]: $flag"
        }
    }
    set path [dict get $settings out]
    if {$path ne ""} {
        if {$corner ne "typ"} {
            error "thrupad::predict: an IBIS file needs its typ column, so -out writes a prediction at typ or\
                three columns (-vdd and -temp as three values in typ, min, max order), not $corner alone"
        }
        write_ibs_checked [list $model] $path [dict get $kit name]
        progress "$cell predicted at [point_label $corner $point]: wrote $path"
    }
    return $model
}

# Three-column prediction of predict, written to path unless it is empty
proc thrupad::predict_three {cell vdd temp path} {
    variable ibis_columns
    set points {}
    foreach corner $ibis_columns vio $vdd value $temp {
        set point [own_point thrupad::predict $corner $vio $value]
        dict set points $corner [list [dict get $point vio] [dict get $point temp]]
    }
    set kit [current]
    pad $kit $cell
    set model [predict_columns $kit $cell $points]
    set label [join [lmap corner $ibis_columns {
        lassign [dict get $points $corner] vio value
        format "%s at %g V %g C" $corner $vio $value
    }] ", "]
    if {[dict exists $model flags]} {
        foreach flag [dict get $model flags] {
            progress "$cell predicted ($label): $flag"
        }
    }
    if {$path ne ""} {
        # the by-value parameters hold three values only with typ between
        # the other two; the message names the points and the sections
        foreach {key name} {c_comp C_comp vinl Vinl vinh Vinh} {
            if {[dict exists $model $key] && [catch {by_value_columns $model $key $name} message]} {
                set where [join [lmap corner $ibis_columns {
                    set values [dict get $model corners $corner]
                    format "%s: %s %s %s at %g V %g C" $corner [dict get $values mos] [dict get $values dio] \
                        [dict get $values res] [dict get $values vio] [dict get $values temp]
                }] "; "]
                error "thrupad::predict: $message ($where); $path was not written"
            }
        }
        write_ibs_checked [list $model] $path [dict get $kit name]
        progress "$cell predicted ($label): wrote $path"
    }
    return $model
}

# Score the surrogate of one cell against direct extractions at held-out points
proc thrupad::score {args} {
    set settings [options thrupad::score {cell {} corner typ jobs 0 points {}} $args]
    set cell [dict get $settings cell]
    if {$cell eq ""} {
        error "thrupad::score: -cell is required"
    }
    set points [dict get $settings points]
    if {![llength $points]} {
        set points [score_points]
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "thrupad::score: point '$point' is not a supply and a temperature"
        }
    }
    set kit [current]
    pad $kit $cell
    lassign [score_cell $kit $cell [dict get $settings corner] $points [dict get $settings jobs]] text timing
    puts $text
    return [dict create text $text timing $timing]
}

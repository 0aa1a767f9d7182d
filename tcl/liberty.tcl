# Liberty reader

namespace eval thrupad {
    # comments, unclosed comments, strings, unclosed strings, line continuations,
    # punctuation, words, and any character left over, which can only be a stray backslash
    variable liberty_token {/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"(?:[^"\\\n]|\\.)*"|"|\\[ \t]*\r?\n|[{}():;,]|(?:[^\s{}():;,"\\/]|/(?!\*))+|\S}

    variable liberty_thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable liberty_tables {cell_rise cell_fall rise_transition fall_transition}
    variable liberty_prefixes {f -15 p -12 n -9 u -6 m -3 {} 0}
}

# Read the units, thresholds and combinational delay and transition tables of a
# Liberty file into {file units thresholds cells}, every number in SI units
proc thrupad::read_liberty {path} {
    if {![file exists $path]} {
        error "Liberty file $path does not exist"
    }
    set libraries {}
    foreach statement [liberty_parse $path [read_file $path]] {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq "library"} {
            lappend libraries $statement
        }
    }
    if {[llength $libraries] != 1} {
        error "$path: [llength $libraries] library groups, expected 1"
    }
    return [liberty_library $path [lindex $libraries 0]]
}

# Tokens of a Liberty text as three lists: kinds, texts and lines
proc thrupad::liberty_tokens {path text} {
    variable liberty_token
    set newlines [lmap span [regexp -all -inline -indices {\n} $text] {lindex $span 0}]
    lappend newlines [string length $text]
    set line 1
    set next [lindex $newlines 0]
    set kinds {}
    set texts {}
    set lines {}
    foreach span [regexp -all -inline -indices $liberty_token $text] {
        lassign $span first last
        while {$next < $first} {
            set next [lindex $newlines $line]
            incr line
        }
        set token [string range $text $first $last]
        set lead [string index $token 0]
        if {[string range $token 0 1] eq "/*"} {
            if {[string length $token] == 2} {
                error "$path line $line: comment is not closed"
            }
            continue
        }
        if {$lead eq "\\"} {
            if {[string length $token] == 1} {
                error "$path line $line: backslash that does not end the line"
            }
            continue
        }
        if {$lead eq "\""} {
            if {[string length $token] == 1} {
                error "$path line $line: string is not closed"
            }
            lappend kinds string
            lappend texts [regsub -all {\\[ \t]*\r?\n} [string range $token 1 end-1] {}]
        } elseif {[string length $token] == 1 && [string first $token "{}():;,"] >= 0} {
            lappend kinds $token
            lappend texts $token
        } else {
            lappend kinds word
            lappend texts $token
        }
        lappend lines $line
    }
    return [list $kinds $texts $lines]
}

# Statements of a Liberty text, each one of
#   {simple name value line}
#   {complex name arguments line argument_lines}
#   {group name arguments line statements}
proc thrupad::liberty_parse {path text} {
    lassign [liberty_tokens $path $text] kinds texts lines
    set count [llength $kinds]

    # keep the open groups from the outermost, each {name arguments line statements}
    set stack [list [list {} {} 0 {}]]
    set i 0
    while {$i < $count} {
        set line [lindex $lines $i]
        set kind [lindex $kinds $i]

        # close a group into its parent
        if {$kind eq "\}"} {
            if {[llength $stack] == 1} {
                error "$path line $line: \} without an open group"
            }
            lassign [lindex $stack end] name arguments opened statements
            set stack [lrange $stack 0 end-1]
            lset stack end 3 end+1 [list group $name $arguments $opened $statements]
            incr i
            continue
        }
        if {$kind ne "word"} {
            error "$path line $line: unexpected '[lindex $texts $i]' where a name should start"
        }
        set name [lindex $texts $i]
        incr i

        switch -- [lindex $kinds $i] {
            : {
                # read a simple attribute
                incr i
                if {[lindex $kinds $i] ni {word string}} {
                    error "$path line $line: attribute $name has no value"
                }
                set value [lindex $texts $i]
                incr i
                if {[lindex $kinds $i] ne ";"} {
                    error "$path line $line: attribute $name does not end in ;"
                }
                incr i
                lset stack end 3 end+1 [list simple $name $value $line]
            }
            ( {
                # read the arguments of a group or complex attribute
                incr i
                set arguments {}
                set argument_lines {}
                while {[lindex $kinds $i] in {word string ,}} {
                    if {[lindex $kinds $i] ne ","} {
                        lappend arguments [lindex $texts $i]
                        lappend argument_lines [lindex $lines $i]
                    }
                    incr i
                }
                if {[lindex $kinds $i] ne ")"} {
                    error "$path line $line: the ( after $name is not closed"
                }
                incr i
                switch -- [lindex $kinds $i] {
                    \{ {
                        lappend stack [list $name $arguments $line {}]
                    }
                    \; {
                        lset stack end 3 end+1 [list complex $name $arguments $line $argument_lines]
                    }
                    default {
                        error "$path line $line: $name (...) ends in neither ; nor \{"
                    }
                }
                incr i
            }
            default {
                error "$path line $line: $name is followed by neither : nor ("
            }
        }
    }
    if {[llength $stack] > 1} {
        lassign [lindex $stack end] name arguments opened
        error "$path line $opened: $name ([join $arguments {, }]) has no closing \}"
    }
    return [lindex $stack 0 3]
}

# Simple attributes of a group as name -> {value line}
proc thrupad::liberty_simple {statements} {
    set attributes {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "simple"} {
            dict set attributes [lindex $statement 1] [lrange $statement 2 3]
        }
    }
    return $attributes
}

# A Liberty number in SI units, given a unit as {scale exponent}; empty when the text is no number.
# The exponent is added to the text's own, so 1.48219 in ns reads as the double nearest 1.48219e-9.
proc thrupad::liberty_number {text {unit {1 0}}} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([-+]?[0-9]+))?$} $text -> mantissa power]} {
        return ""
    }
    lassign $unit scale exponent
    if {$power eq ""} {
        set power 0
    }
    scan $power %d power
    set value [expr {double("${mantissa}e[expr {$power + $exponent}]")}]
    if {$scale != 1} {
        set value [expr {$value * $scale}]
    }
    return $value
}

# Unit as {scale exponent} from a multiplier and a prefix
proc thrupad::liberty_unit {multiplier prefix} {
    variable liberty_prefixes
    set exponent [dict get $liberty_prefixes [string tolower $prefix]]
    if {[regexp {^1(0*)$} $multiplier -> zeros]} {
        return [list 1 [expr {$exponent + [string length $zeros]}]]
    }
    return [list [expr {double($multiplier)}] $exponent]
}

proc thrupad::liberty_library {path group} {
    variable liberty_thresholds
    lassign $group - - arguments line statements
    set library [lindex $arguments 0]
    set where "$path line $line"
    set simple [liberty_simple $statements]

    # read the time unit
    if {![dict exists $simple time_unit]} {
        error "$where: library $library has no time_unit"
    }
    lassign [dict get $simple time_unit] text unit_line
    if {![regexp -nocase {^([0-9]+(?:\.[0-9]*)?)\s*([fpnum]?)s$} $text -> multiplier prefix] || $multiplier <= 0} {
        error "$path line $unit_line: time_unit '$text' is not a time such as 1ns or 10ps"
    }
    set time [liberty_unit $multiplier $prefix]

    # read the capacitance unit
    set capacitance {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "capacitive_load_unit"} {
            set given [lindex $statement 2]
            set unit_line [lindex $statement 3]
            if {[llength $given] != 2 || ![regexp {^[0-9]+(?:\.[0-9]*)?$} [lindex $given 0]]
                    || [lindex $given 0] <= 0 || [string tolower [lindex $given 1]] ni {ff pf}} {
                error "$path line $unit_line: capacitive_load_unit ([join $given ,]) is not a multiplier and ff or pf"
            }
            set capacitance [liberty_unit [lindex $given 0] [string index [lindex $given 1] 0]]
        }
    }
    if {$capacitance eq ""} {
        error "$where: library $library has no capacitive_load_unit"
    }
    set units [dict create time [liberty_number 1 $time] capacitance [liberty_number 1 $capacitance]]

    # read the thresholds, in percent
    set thresholds {}
    foreach name [concat $liberty_thresholds slew_derate_from_library] {
        if {![dict exists $simple $name]} {
            if {$name eq "slew_derate_from_library"} {
                dict set thresholds $name 1.0
                continue
            }
            error "$where: library $library has no $name"
        }
        lassign [dict get $simple $name] text value_line
        set value [liberty_number $text]
        if {$value eq ""} {
            error "$path line $value_line: $name '$text' is not a number"
        }
        dict set thresholds $name $value
    }

    # read the nominal conditions and the supply map, where the file gives them
    set conditions {}
    foreach name {nom_voltage nom_temperature} {
        if {[dict exists $simple $name]} {
            lassign [dict get $simple $name] text value_line
            set value [liberty_number $text]
            if {$value eq ""} {
                error "$path line $value_line: $name '$text' is not a number"
            }
            dict set conditions $name $value
        }
    }
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "voltage_map"} {
            lassign [lrange $statement 2 3] given value_line
            if {[llength $given] != 2 || [liberty_number [lindex $given 1]] eq ""} {
                error "$path line $value_line: voltage_map ([join $given ,]) is not a supply name and a voltage"
            }
            dict set conditions voltage_map [lindex $given 0] [liberty_number [lindex $given 1]]
        }
    }

    # read templates and cells
    set templates {}
    set cells {}
    set cell_lines {}
    foreach statement $statements {
        lassign $statement kind name arguments statement_line
        if {$kind ne "group"} {
            continue
        }
        switch -- $name {
            lu_table_template {
                dict set templates [lindex $arguments 0] [liberty_template $statement]
            }
            cell {
                set cell [lindex $arguments 0]
                if {[dict exists $cell_lines $cell]} {
                    error "$path line $statement_line: cell $cell appears twice,\
                        first at line [dict get $cell_lines $cell]"
                }
                dict set cell_lines $cell $statement_line
                dict set cells $cell [liberty_cell $path $statement $templates $time $capacitance]
            }
        }
    }
    return [dict create file $path units $units thresholds $thresholds conditions $conditions cells $cells]
}

# Template as {line variables {variable_1 ...} axes {index_1 {arguments argument_lines line} ...}}
proc thrupad::liberty_template {group} {
    set template [dict create line [lindex $group 3] variables {} axes {}]
    foreach statement [lindex $group 4] {
        lassign $statement kind name
        if {$kind eq "simple" && [string match variable_* $name]} {
            dict set template variables $name [lindex $statement 2]
        } elseif {$kind eq "complex" && [string match index_* $name]} {
            dict set template axes $name [list [lindex $statement 2] [lindex $statement 4] [lindex $statement 3]]
        }
    }
    return $template
}

# Arcs of one cell as {related_pin pin} -> tables, from its combinational timing groups
proc thrupad::liberty_cell {path group templates time capacitance} {
    variable liberty_tables
    set cell [lindex $group 2 0]
    set arcs {}
    set arc_lines {}
    foreach pin_group [lindex $group 4] {
        lassign $pin_group kind name pins
        if {$kind ne "group" || $name ne "pin"} {
            continue
        }
        foreach timing [lindex $pin_group 4] {
            lassign $timing kind name - timing_line statements
            if {$kind ne "group" || $name ne "timing"} {
                continue
            }
            set simple [liberty_simple $statements]

            # skip three-state and clocked arcs
            if {[dict exists $simple timing_type] && [lindex [dict get $simple timing_type] 0] ne "combinational"} {
                continue
            }
            if {![dict exists $simple related_pin]} {
                error "$path line $timing_line: timing group of cell $cell pin [join $pins {, }] has no related_pin"
            }
            foreach pin $pins {
                foreach related [regexp -all -inline {\S+} [lindex [dict get $simple related_pin] 0]] {
                    set key [list $related $pin]
                    if {[dict exists $arc_lines $key]} {
                        error "$path line $timing_line: cell $cell pin $pin has a second timing group from $related,\
                            the first at line [dict get $arc_lines $key]"
                    }
                    dict set arc_lines $key $timing_line

                    # read the arc's tables
                    set tables {}
                    foreach statement $statements {
                        lassign $statement kind name - table_line
                        if {$kind ne "group" || $name ni $liberty_tables} {
                            continue
                        }
                        set label "$name of cell $cell pin $pin from $related"
                        if {[dict exists $tables $name]} {
                            error "$path line $table_line: $label appears twice in one timing group"
                        }
                        dict set tables $name [liberty_table $path $label $statement $templates $time $capacitance]
                    }
                    dict set arcs $key $tables
                }
            }
        }
    }
    return $arcs
}

# One delay or transition table as {index_1 index_2 values}, in seconds and farads
proc thrupad::liberty_table {path label group templates time capacitance} {
    lassign $group - - arguments line statements
    set own {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex"} {
            dict set own [lindex $statement 1] [list [lindex $statement 2] [lindex $statement 4] [lindex $statement 3]]
        }
    }

    # find the template; scalar is built in and has no axes
    set template_name [lindex $arguments 0]
    set template [dict create line $line variables {} axes {}]
    if {$template_name ni {"" scalar}} {
        if {![dict exists $templates $template_name]} {
            error "$path line $line: $label: lu_table_template $template_name is not defined ahead of it"
        }
        set template [dict get $templates $template_name]
    }

    # check for transition by load, in two dimensions
    set variables [dict get $template variables]
    foreach {variable expected} {variable_1 input_net_transition variable_2 total_output_net_capacitance} {
        if {[dict exists $variables $variable] && [dict get $variables $variable] ne $expected} {
            error "$path line [dict get $template line]: $label: lu_table_template $template_name has\
                $variable [dict get $variables $variable], this reader takes $expected"
        }
    }
    if {[dict exists $variables variable_3] || [dict exists $own index_3]} {
        error "$path line $line: $label has three dimensions, this reader takes two"
    }

    # take each axis from the table, else from its template
    set table {}
    foreach axis {index_1 index_2} unit [list $time $capacitance] {
        if {[dict exists $own $axis]} {
            lassign [dict get $own $axis] given - axis_line
        } elseif {[dict exists $template axes $axis]} {
            lassign [dict get $template axes $axis] given - axis_line
        } else {
            error "$path line $line: $label has no $axis"
        }
        set points {}
        foreach text [split [join $given ,] ,] {
            set text [string trim $text]
            set value [liberty_number $text $unit]
            if {$value eq ""} {
                error "$path line $axis_line: $label: $axis value '$text' is not a number"
            }
            if {[llength $points] && $value <= [lindex $points end]} {
                error "$path line $axis_line: $label: $axis does not rise at $text"
            }
            lappend points $value
        }
        dict set table $axis $points
    }

    # check and convert the rows
    if {![dict exists $own values]} {
        error "$path line $line: $label has no values"
    }
    lassign [dict get $own values] rows row_lines values_line
    set width [llength [dict get $table index_2]]
    set height [llength [dict get $table index_1]]
    if {[llength $rows] != $height} {
        error "$path line $values_line: $label: [plural [llength $rows] row] of values, index_1 has $height points"
    }
    set values {}
    set number 0
    foreach row $rows row_line $row_lines {
        incr number
        set fields [split $row ,]
        if {[llength $fields] != $width} {
            error "$path line $row_line: $label: row $number has [plural [llength $fields] value],\
                index_2 has $width points"
        }
        set converted {}
        foreach text $fields {
            set text [string trim $text]
            set value [liberty_number $text $time]
            if {$value eq ""} {
                error "$path line $row_line: $label: value '$text' in row $number is not a number"
            }
            lappend converted $value
        }
        lappend values $converted
    }
    dict set table values $values
    return $table
}

proc thrupad::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

# Interval of an axis that holds x as {low high weight}. The first and last intervals
# carry on past the ends, so a point off the grid is extrapolated linearly as Liberty
# timing tools do; a one-point axis gives that point alone.
proc thrupad::liberty_interval {axis x} {
    set count [llength $axis]
    if {$count == 1} {
        return {0 0 0.0}
    }
    set low 0
    while {$low < $count - 2 && $x >= [lindex $axis $low+1]} {
        incr low
    }
    set a [lindex $axis $low]
    set b [lindex $axis $low+1]
    return [list $low [expr {$low + 1}] [expr {($x - $a) / double($b - $a)}]]
}

# Bilinear lookup in a table of read_liberty at an input transition and a load
proc thrupad::liberty_lookup {table transition load} {
    foreach name {transition load} {
        if {![finite_number [set $name]]} {
            error "liberty_lookup: $name '[set $name]' is not a finite number"
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key] || ![llength [dict get $table $key]]} {
            error "liberty_lookup: the table has no $key"
        }
    }
    lassign [liberty_interval [dict get $table index_1] $transition] row_low row_high t
    lassign [liberty_interval [dict get $table index_2] $load] column_low column_high u
    set values [dict get $table values]

    # interpolate along the load in both rows, then along the transition
    set low [expr {(1.0 - $u) * [lindex $values $row_low $column_low] + $u * [lindex $values $row_low $column_high]}]
    set high [expr {(1.0 - $u) * [lindex $values $row_high $column_low] + $u * [lindex $values $row_high $column_high]}]
    return [expr {(1.0 - $t) * $low + $t * $high}]
}

proc thrupad::median {values} {
    if {![llength $values]} {
        error "median: no values"
    }
    foreach value $values {
        if {![finite_number $value]} {
            error "median: '$value' is not a finite number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

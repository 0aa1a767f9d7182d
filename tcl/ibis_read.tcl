# IBIS reader

# Read an IBIS file written by thrupad into {file {...} models {cell model ...} warnings {...} end_points {...}}
proc thrupad::read_ibs {path} {
    variable table_sets
    variable line_limit
    if {![file exists $path]} {
        error "IBIS file $path does not exist"
    }
    set reader [dict create path $path line 0 started 0 ended 0 section {} comment | \
        file [dict create tables $table_sets] note {} note_line 0 components {} component {} pins {} \
        pin_columns 3 models {} model_lines {} model {} seen {} table {} waveforms {} header_lines {} \
        warnings {} end_points {} end_point_errors {} by_value {}]

    foreach line [split [read_file $path] \n] {
        dict incr reader line
        set where "$path:[dict get $reader line]"

        # ASCII lines of at most 120 characters, comments included
        set line [string trimright $line \r]
        if {[regexp {[^\t\x20-\x7e]} $line byte]} {
            scan $byte %c code
            error "$where: byte [format 0x%02X $code] is not printable ASCII, which IBIS requires of every line"
        }
        if {[string length $line] > $line_limit} {
            error "$where: line of [string length $line] characters, IBIS allows at most $line_limit"
        }

        # header comments ahead of the first keyword
        if {![dict get $reader started] && [regexp {^\|(.*)$} $line -> comment]} {
            read_header_comment reader [string trim $comment] $where
            continue
        }

        # [Comment Char] names the comment character in its own value, so it is read ahead of the cut
        if {[regexp -nocase {^\[comment[ _]char\](.*)$} $line -> rest]} {
            read_comment_char reader [string trim $rest] $where
            continue
        }
        # the corners of a by-value row, on the comment line below it
        set comment_char [dict get $reader comment]
        if {[string index $line 0] eq $comment_char
                && [regexp {^.\s*corners:\s*(.*)$} $line -> names]} {
            read_corners reader $names $where
            continue
        }
        set line [string trimright [lindex [split $line $comment_char] 0]]
        if {[string trim $line] eq ""} {
            continue
        }
        dict set reader by_value {}
        if {[dict get $reader ended]} {
            error "$where: text after \[End\]"
        }
        if {![dict get $reader started]} {
            read_note reader
        }
        dict set reader started 1

        if {[regexp {^\[([^\]]+)\]\s*(.*)$} $line -> keyword rest]} {
            read_keyword reader [string tolower [string map {_ " "} $keyword]] [string trim $rest] $where
        } else {
            read_row reader [regexp -all -inline {\S+} $line] $where
        }
    }
    if {![dict get $reader ended]} {
        error "$path:[dict get $reader line]: the file has no \[End\]"
    }
    set read [check_file $reader]

    # every waveform that misses its I-V tables, over all models
    if {[llength [dict get $reader end_point_errors]]} {
        error [join [dict get $reader end_point_errors] \n]
    }
    return $read
}

# The new comment character holds from the next line on
proc thrupad::read_comment_char {reader_name rest where} {
    upvar 1 $reader_name reader
    variable comment_chars
    if {[dict get $reader ended]} {
        error "$where: text after \[End\]"
    }
    if {![dict exists $reader file ibis_ver]} {
        error "$where: \[Comment Char\] comes before \[IBIS Ver\], which must be the first keyword"
    }
    if {![regexp {^(\S)_char(?:\s+(.*))?$} $rest -> char comment]
            || ($comment ne "" && [string index $comment 0] ne [dict get $reader comment])} {
        error "$where: \[Comment Char\] '$rest' is not of the form X_char"
    }
    if {[string first $char $comment_chars] < 0} {
        error "$where: \[Comment Char\] '$char' is not one of the characters that IBIS allows ($comment_chars)"
    }
    dict set reader comment $char
}

# The note that a file written with some table sets carries, which goes on
# over the following comment lines while it ends in a comma
proc thrupad::read_header_comment {reader_name comment where} {
    upvar 1 $reader_name reader
    set note [dict get $reader note]
    if {[string index $note end] eq ","} {
        dict set reader note "$note $comment"
        return
    }
    if {![regexp {^not complete IBIS: written with -tables } $comment]} {
        return
    }
    if {$note ne ""} {
        error "$where: a second header line on table sets, the first at line [dict get $reader note_line]"
    }
    dict set reader note $comment
    dict set reader note_line [dict get $reader line]
}

# Check the note against the sets it names, once the header comments end
proc thrupad::read_note {reader_name} {
    upvar 1 $reader_name reader
    set note [dict get $reader note]
    if {$note eq ""} {
        return
    }
    set where "[dict get $reader path]:[dict get $reader note_line]"
    if {![regexp {^not complete IBIS: written with -tables ([^,]*),} $note -> sets]} {
        error "$where: header line names no table sets"
    }
    if {[catch {subset_note $sets} expected]} {
        error "$where: $expected"
    }
    if {$note ne $expected} {
        error "$where: header line does not fit the table sets it names, expected '| $expected'"
    }
    dict set reader file tables $sets
}

proc thrupad::read_keyword {reader_name keyword rest where} {
    upvar 1 $reader_name reader
    variable file_keywords
    variable model_keywords

    # check the keyword against its place
    set in_model [expr {[dict get $reader model] ne ""}]
    if {$in_model && $keyword ni $model_keywords && $keyword ni {model end}} {
        error "$where: keyword \[$keyword\] is not known inside a \[Model\]"
    }
    if {!$in_model && $keyword ni $file_keywords} {
        error "$where: unknown keyword \[$keyword\]"
    }

    # IBIS puts [IBIS Ver] ahead of every other keyword
    if {![dict exists $reader file ibis_ver] && $keyword ne "ibis ver"} {
        error "$where: \[$keyword\] comes before \[IBIS Ver\], which must be the first keyword"
    }

    # close the open table and model
    finish_table reader
    if {$in_model && $keyword in {model end}} {
        finish_model reader
    }

    dict set reader section $keyword
    switch -- $keyword {
        model {
            start_model reader $rest $where
        }
        end {
            if {$rest ne ""} {
                error "$where: unexpected text after \[End\]"
            }
            dict set reader ended 1
        }
        {model spec} {
            if {$rest ne ""} {
                error "$where: unexpected text after \[Model Spec\]"
            }
            note_once reader {[Model Spec]} $where
        }
        {temperature range} - {voltage range} {
            read_range reader $keyword $rest $where
        }
        pulldown - pullup - {gnd clamp} - {power clamp} {
            start_table reader $keyword $where
        }
        ramp {
            start_ramp reader $rest $where
        }
        {rising waveform} - {falling waveform} {
            start_waveform reader $keyword $rest $where
        }
        component - manufacturer - package - pin {
            read_component_keyword reader $keyword $rest $where
        }
        default {
            read_header_keyword reader $keyword $rest $where
        }
    }
}

# Lines that belong to the open section
proc thrupad::read_row {reader_name fields where} {
    upvar 1 $reader_name reader
    set section [dict get $reader section]
    if {[dict get $reader table] ne ""} {
        read_[dict get $reader table kind]_row reader $fields $where
        return
    }
    if {[dict get $reader model] ne "" && $section eq "model"} {
        read_model_parameter reader $fields $where
        return
    }
    if {[dict get $reader model] ne "" && $section eq "model spec"} {
        read_model_spec_row reader $fields $where
        return
    }
    switch -- $section {
        package {
            read_package_row $fields $where
        }
        pin {
            read_pin_row reader $fields $where
        }
        source - notes - disclaimer - copyright {}
        default {
            error "$where: unexpected line in \[$section\]"
        }
    }
}

# File header keywords
proc thrupad::read_header_keyword {reader_name keyword rest where} {
    upvar 1 $reader_name reader
    variable ibis_versions
    variable name_limit
    note_once reader "\[$keyword\]" $where header_lines
    switch -- $keyword {
        {ibis ver} {
            if {$rest ni $ibis_versions} {
                error "$where: \[IBIS Ver\] '$rest' is not a version that this reader knows\
                    ([join $ibis_versions {, }])"
            }
            dict set reader file ibis_ver $rest
        }
        {file name} {
            set actual [file tail [dict get $reader path]]
            set fault [file_name_fault $rest]
            if {$fault ne ""} {
                error "$where: \[File Name\] $rest $fault"
            }
            if {$rest ne $actual} {
                error "$where: \[File Name\] $rest differs from the name of the file, $actual"
            }
            set base [file rootname $rest]
            if {[string length $base] > $name_limit} {
                dict lappend reader warnings "$where: \[File Name\] $rest has a base name of\
                    [string length $base] characters, IBIS asks for at most $name_limit"
            }
            dict set reader file file_name $rest
        }
        {file rev} - date {
            dict set reader file [string map {" " _} $keyword] $rest
        }
    }
}

# [Component] and the keywords that belong to it
proc thrupad::read_component_keyword {reader_name keyword rest where} {
    upvar 1 $reader_name reader
    if {$keyword eq "component"} {
        if {$rest eq ""} {
            error "$where: \[Component\] has no name"
        }
        if {[dict exists $reader components $rest]} {
            error "$where: \[Component\] $rest is named twice,\
                first at line [dict get $reader components $rest line]"
        }
        dict set reader components $rest [dict create line [dict get $reader line]]
        dict set reader component $rest
        return
    }

    set component [dict get $reader component]
    if {$component eq ""} {
        error "$where: \[[string totitle $keyword]\] comes before any \[Component\]"
    }
    switch -- $keyword {
        manufacturer {
            dict set reader components $component manufacturer $rest
            dict set reader components $component manufacturer_line [dict get $reader line]
        }
        package {
            if {$rest ne ""} {
                error "$where: unexpected text after \[Package\]"
            }
            dict set reader components $component package_line [dict get $reader line]
        }
        pin {
            set columns [string tolower [regexp -all -inline {\S+} $rest]]
            if {$columns eq {signal_name model_name}} {
                dict set reader pin_columns 3
            } elseif {$columns eq {signal_name model_name r_pin l_pin c_pin}} {
                dict set reader pin_columns 6
            } else {
                error "$where: \[Pin\] columns must be signal_name model_name, or those and R_pin L_pin C_pin"
            }
        }
    }
}

# R_pkg, L_pkg and C_pkg are checked and not kept
proc thrupad::read_package_row {fields where} {
    set name [string tolower [lindex $fields 0]]
    if {[llength $fields] != 4 || $name ni {r_pkg l_pkg c_pkg}} {
        error "$where: \[Package\] row must be R_pkg, L_pkg or C_pkg with three columns"
    }
    set unit [dict get {r_pkg Ohm l_pkg H c_pkg F} $name]
    foreach field [lrange $fields 1 end] {
        ibis_value $field $unit $where
    }
}

# Pins are kept with their component and line for the whole-file checks
proc thrupad::read_pin_row {reader_name fields where} {
    upvar 1 $reader_name reader
    set columns [dict get $reader pin_columns]
    if {[llength $fields] != 3 && [llength $fields] != $columns} {
        set expected [expr {$columns == 3 ? 3 : "3 or 6"}]
        error "$where: \[Pin\] row has [llength $fields] columns, expected $expected"
    }

    # R_pin, L_pin and C_pin of a row that gives them
    set parasitics {}
    foreach name {R_pin L_pin C_pin} unit {Ohm H F} field [lrange $fields 3 end] {
        if {[llength $fields] == 3} {
            break
        }
        set value [ibis_value $field $unit $where]
        if {$value ne "NA" && $value < 0} {
            error "$where: $name $field is negative"
        }
        lappend parasitics $name $value
    }
    dict lappend reader pins [list [dict get $reader component] {*}[lrange $fields 0 2] $parasitics \
        [dict get $reader line]]
}

proc thrupad::start_model {reader_name cell where} {
    upvar 1 $reader_name reader
    if {$cell eq ""} {
        error "$where: \[Model\] has no name"
    }
    if {[dict exists $reader model_lines $cell]} {
        error "$where: \[Model\] $cell is named twice, first at line [dict get $reader model_lines $cell]"
    }
    dict set reader model_lines $cell [dict get $reader line]
    dict set reader model [dict create cell $cell corners {}]
    dict set reader seen {}
    dict set reader waveforms {}
}

# Keywords and parameters may appear once in a model, and header keywords once in the file
proc thrupad::note_once {reader_name name where {registry seen}} {
    upvar 1 $reader_name reader
    set key [string tolower $name]
    set place ""
    if {$registry eq "seen"} {
        set place " in \[Model\] [dict get $reader model cell]"
    }
    if {[dict exists $reader $registry $key]} {
        error "$where: $name appears twice$place, first at line [dict get $reader $registry $key]"
    }
    dict set reader $registry $key [dict get $reader line]
}

# Model_type, Polarity, Enable and C_comp
proc thrupad::read_model_parameter {reader_name fields where} {
    upvar 1 $reader_name reader
    variable model_parameters
    variable model_types
    variable polarities
    variable enables
    variable ibis_columns
    set given [lindex $fields 0]
    set name [string tolower $given]

    # Vinl and Vinh take one value after an equals sign
    if {[regexp -nocase {^(vinl|vinh)\s*=\s*(\S*)$} [join $fields " "] -> given field]} {
        set name [string tolower $given]
        note_once reader $given $where
        if {$field eq ""} {
            error "$where: $given has no value"
        }
        set value [ibis_value $field V $where]
        if {$value eq "NA"} {
            error "$where: $given is NA"
        }
        dict set reader model $name typ $value
        return
    }
    if {$name ne "c_comp" && $name ni $model_parameters} {
        error "$where: parameter $given is not known inside a \[Model\]"
    }
    note_once reader $given $where

    if {$name eq "c_comp"} {
        dict set reader model c_comp [by_value_row $fields C_comp F $where 1]
        dict set reader by_value [list c_comp [dict get $reader line]]
        return
    }

    if {[llength $fields] != 2} {
        error "$where: $given takes one value, got [expr {[llength $fields] - 1}]"
    }
    set value [lindex $fields 1]

    # reserved words ignore case, so each is kept in its usual spelling
    set allowed [dict get [list model_type $model_types polarity $polarities enable $enables] $name]
    set index [lsearch -exact -nocase $allowed $value]
    if {$index < 0} {
        error "$where: $given $value is not one that this reader knows ([join $allowed {, }])"
    }
    set value [lindex $allowed $index]
    dict set reader model $name $value
}

# Columns of a by-value row (C_comp, Vinl, Vinh), typ required, in rising order where given
proc thrupad::by_value_row {fields name unit where {positive 0}} {
    variable ibis_columns
    if {[llength $fields] != 4} {
        error "$where: $name has [expr {[llength $fields] - 1}] columns, expected 3"
    }
    set columns {}
    foreach corner $ibis_columns field [lrange $fields 1 end] {
        set value [ibis_value $field $unit $where]
        if {$value eq "NA"} {
            if {$corner eq "typ"} {
                error "$where: $name is NA in column typ"
            }
            continue
        }
        if {$positive && $value <= 0} {
            error "$where: $name $field in column $corner is not positive"
        }
        dict set columns $corner $value
    }
    check_value_order $columns $name $where
    return $columns
}

# IBIS orders C_comp, Vinl and Vinh by value: min, typ and max rise in that
# order where they are given
proc thrupad::check_value_order {columns name where} {
    foreach {low high} {min max min typ typ max} {
        if {[dict exists $columns $low] && [dict exists $columns $high]
                && [dict get $columns $low] > [dict get $columns $high]} {
            error "$where: $name [format %.6g [dict get $columns $low]] in column $low lies above\
                [format %.6g [dict get $columns $high]] in column $high"
        }
    }
}

# Vinl and Vinh of [Model Spec], typ, min and max by value
proc thrupad::read_model_spec_row {reader_name fields where} {
    upvar 1 $reader_name reader
    variable ibis_columns
    set name [lindex $fields 0]
    set key [string tolower $name]
    if {$key ni {vinl vinh}} {
        error "$where: \[Model Spec\] subparameter $name is not one that this reader knows (Vinl, Vinh)"
    }
    note_once reader "\[Model Spec\] $name" $where
    dict set reader model ${key}_spec [by_value_row $fields $name V $where]
    dict set reader by_value [list ${key}_spec [dict get $reader line]]
}

# The corner of each column of the by-value row just above
proc thrupad::read_corners {reader_name names where} {
    upvar 1 $reader_name reader
    lassign [dict get $reader by_value] key line
    if {$key eq "" || $line != [dict get $reader line] - 1} {
        error "$where: a corners line that follows no C_comp, Vinl or Vinh row"
    }
    set names [regexp -all -inline {\S+} $names]
    if {[llength $names] != 3} {
        error "$where: the corners line names [llength $names] corners, expected 3"
    }
    if {[lindex $names 0] ne "typ"} {
        error "$where: the corners line puts [lindex $names 0] in column typ"
    }
    set seen {}
    foreach name $names column {typ min max} {
        if {$name ni {typ min max NA}} {
            error "$where: '$name' in the corners line is not a corner"
        }
        if {$name ne "NA" && $name in $seen} {
            error "$where: the corners line names $name twice"
        }
        lappend seen $name
        if {($name eq "NA") != ![dict exists $reader model $key $column]} {
            error "$where: the corners line puts $name in column $column, which holds\
                [expr {[dict exists $reader model $key $column] ? [dict get $reader model $key $column] : {NA}}]"
        }
    }
    dict set reader model ${key}_corners [list typ [lindex $names 0] min [lindex $names 1] max [lindex $names 2]]
    dict set reader by_value {}
}

# A by-value parameter keyed by corner, through its corners line
proc thrupad::by_corner {model key} {
    if {![dict exists $model ${key}_corners]} {
        return $model
    }
    set values {}
    dict for {column corner} [dict get $model ${key}_corners] {
        if {$corner ne "NA"} {
            dict set values $corner [dict get $model $key $column]
        }
    }
    dict set model $key $values
    return $model
}

# [Temperature Range] and [Voltage Range], typ, min and max on the keyword line
proc thrupad::read_range {reader_name keyword rest where} {
    upvar 1 $reader_name reader
    variable ibis_columns
    set title [dict get {{temperature range} {[Temperature Range]} {voltage range} {[Voltage Range]}} $keyword]
    note_once reader $title $where
    set fields [regexp -all -inline {\S+} $rest]
    if {[llength $fields] != 3} {
        error "$where: \[$keyword\] has [llength $fields] columns, expected 3"
    }
    set name [expr {$keyword eq "voltage range" ? "vio" : "temp"}]
    set unit [expr {$keyword eq "voltage range" ? "V" : "C"}]
    foreach corner $ibis_columns field $fields {
        set value [ibis_value $field $unit $where]

        # the pad supply must be given in typ, and be positive where given
        if {$name eq "vio" && $value eq "NA" && $corner eq "typ"} {
            error "$where: $title is NA in column typ"
        }
        if {$name eq "vio" && $value ne "NA" && $value <= 0} {
            error "$where: $title $field in column $corner is not positive"
        }
        if {$value ne "NA"} {
            dict set reader model corners $corner $name $value
        }
    }
}

proc thrupad::start_table {reader_name keyword where} {
    upvar 1 $reader_name reader
    variable iv_keywords
    foreach {title key} $iv_keywords {
        if {[string tolower $title] eq $keyword} {
            break
        }
    }
    note_once reader "\[$title\]" $where
    dict set reader table [dict create kind iv title $title key $key where $where direction 0 rows {}]
}

# One row of an I-V table; voltages must rise or fall throughout
proc thrupad::read_iv_row {reader_name fields where} {
    upvar 1 $reader_name reader
    variable iv_rows
    set table [dict get $reader table]
    set title [dict get $table title]
    if {[llength $fields] != 4} {
        error "$where: \[$title\] row has [llength $fields] columns, expected 4"
    }
    set voltage [ibis_value [lindex $fields 0] V $where]
    if {$voltage eq "NA"} {
        error "$where: a voltage cannot be NA"
    }
    set currents [lmap field [lrange $fields 1 end] {ibis_value $field A $where}]

    set rows [dict get $table rows]
    if {[llength $rows] >= $iv_rows} {
        error "$where: \[$title\] has more than the $iv_rows rows that IBIS allows"
    }
    if {[llength $rows]} {
        set step [expr {$voltage - [lindex $rows end 0]}]
        if {$step == 0} {
            error "$where: \[$title\] repeats the voltage [lindex $fields 0] of the row above"
        }
        set direction [expr {$step > 0 ? 1 : -1}]
        if {[dict get $table direction] == 0} {
            dict set table direction $direction
        } elseif {$direction != [dict get $table direction]} {
            set order [expr {$direction > 0 ? "falling" : "rising"}]
            error "$where: voltage [lindex $fields 0] breaks the $order order of \[$title\]"
        }
    }
    dict lappend table rows [list $voltage $currents]
    dict set reader table $table
}

# Close the open table of any kind
proc thrupad::finish_table {reader_name} {
    upvar 1 $reader_name reader
    set table [dict get $reader table]
    if {$table eq ""} {
        return
    }
    dict set reader table {}
    set label "[dict get $table where]: \[[dict get $table title]\] of [dict get $reader model cell]"
    finish_[dict get $table kind] reader $table $label
}

# Columns of table rows {x {y_typ y_min y_max}} as corner -> points; a column is
# NA throughout or nowhere, and never in typ
proc thrupad::table_columns {rows label} {
    variable ibis_columns
    if {[llength $rows] < 2} {
        error "$label has fewer than the 2 rows that IBIS requires"
    }
    set columns {}
    foreach corner $ibis_columns index {0 1 2} {
        set points {}
        foreach row $rows {
            set value [lindex $row 1 $index]
            if {$value ne "NA"} {
                lappend points [list [lindex $row 0] $value]
            }
        }
        if {![llength $points]} {
            if {$corner eq "typ"} {
                error "$label is NA in every row of column typ"
            }
            continue
        }
        if {[llength $points] != [llength $rows]} {
            error "$label has NA in only some rows of column $corner"
        }
        dict set columns $corner $points
    }
    return $columns
}

# Split a finished I-V table into its columns, with voltages rising
proc thrupad::finish_iv {reader_name table label} {
    upvar 1 $reader_name reader
    set rows [dict get $table rows]
    if {[dict get $table direction] < 0} {
        set rows [lreverse $rows]
    }
    dict for {corner points} [table_columns $rows $label] {
        dict set reader model [dict get $table key] $corner $points
    }
}

# A subparameter line as {name value}, with or without spaces around =, else empty
proc thrupad::subparameter {fields} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} [join $fields " "] -> name value]} {
        return [list $name $value]
    }
    return {}
}

proc thrupad::start_ramp {reader_name rest where} {
    upvar 1 $reader_name reader
    if {$rest ne ""} {
        error "$where: unexpected text after \[Ramp\]"
    }
    note_once reader {[Ramp]} $where
    dict set reader table [dict create kind ramp title Ramp where $where rows {} r_load {}]
}

# dV/dt_r and dV/dt_f as DV/DT in each column, and R_load
proc thrupad::read_ramp_row {reader_name fields where} {
    upvar 1 $reader_name reader
    variable ibis_columns
    set table [dict get $reader table]

    # R_load
    lassign [subparameter $fields] name value
    if {$name ne ""} {
        if {[string tolower $name] ne "r_load"} {
            error "$where: subparameter $name is not read in \[Ramp\]"
        }
        if {[dict get $table r_load] ne ""} {
            error "$where: R_load appears twice in \[Ramp\]"
        }
        set r_load [ibis_value $value Ohm $where]
        if {$r_load eq "NA" || $r_load <= 0} {
            error "$where: R_load $value is not a positive resistance"
        }
        dict set table r_load [expr {double($r_load)}]
        dict set reader table $table
        return
    }

    # one row per edge
    set given [lindex $fields 0]
    set edges {dv/dt_r rising dv/dt_f falling}
    if {![dict exists $edges [string tolower $given]]} {
        error "$where: \[Ramp\] row must be dV/dt_r, dV/dt_f or R_load"
    }
    set edge [dict get $edges [string tolower $given]]
    if {[dict exists $table rows $edge]} {
        error "$where: $given appears twice in \[Ramp\]"
    }
    if {[llength $fields] != 4} {
        error "$where: $given has [expr {[llength $fields] - 1}] columns, expected 3"
    }
    set values {}
    foreach corner $ibis_columns field [lrange $fields 1 end] {
        if {[string toupper $field] eq "NA"} {
            if {$corner eq "typ"} {
                error "$where: $given is NA in column typ"
            }
            lappend values NA
            continue
        }
        set parts [split $field /]
        if {[llength $parts] != 2} {
            error "$where: $given '$field' in column $corner is not of the form DV/DT"
        }
        set dv [ibis_value [lindex $parts 0] V $where]
        set dt [ibis_value [lindex $parts 1] s $where]
        if {$dv eq "NA" || $dt eq "NA" || $dv <= 0 || $dt <= 0} {
            error "$where: $given '$field' in column $corner is not a positive DV over a positive DT"
        }
        lappend values [list [expr {double($dv)}] [expr {double($dt)}]]
    }
    dict set table rows $edge $values
    dict set reader table $table
}

proc thrupad::finish_ramp {reader_name table label} {
    upvar 1 $reader_name reader
    variable ibis_columns
    foreach {edge row} {rising dV/dt_r falling dV/dt_f} {
        if {![dict exists $table rows $edge]} {
            error "$label has no $row row"
        }
    }
    foreach corner $ibis_columns index {0 1 2} {
        set rising [lindex [dict get $table rows rising] $index]
        set falling [lindex [dict get $table rows falling] $index]
        if {($rising eq "NA") != ($falling eq "NA")} {
            error "$label is NA in column $corner of one row only"
        }
        if {$rising ne "NA"} {
            dict set reader model ramp $corner [dict create rising $rising falling $falling]
        }
    }

    # IBIS takes 50 ohm when R_load is not given
    set r_load [dict get $table r_load]
    if {$r_load eq ""} {
        set r_load 50.0
    }
    dict set reader model r_load $r_load
}

# [Rising Waveform] and [Falling Waveform] may repeat, so they are not noted once
proc thrupad::start_waveform {reader_name keyword rest where} {
    upvar 1 $reader_name reader
    variable waveform_keywords
    dict for {edge title} $waveform_keywords {
        if {[string tolower $title] eq $keyword} {
            break
        }
    }
    if {$rest ne ""} {
        error "$where: unexpected text after \[$title\]"
    }
    dict set reader table [dict create kind waveform title $title edge $edge where $where \
        line [dict get $reader line] fixture {} rows {}]
}

# Fixture subparameters, then rows of time and three voltages with times rising from 0
proc thrupad::read_waveform_row {reader_name fields where} {
    upvar 1 $reader_name reader
    variable waveform_rows
    set table [dict get $reader table]
    set title [dict get $table title]
    set rows [dict get $table rows]

    # fixture
    lassign [subparameter $fields] name value
    if {$name ne ""} {
        set key [string tolower $name]
        if {$key ni {r_fixture v_fixture v_fixture_min v_fixture_max}} {
            error "$where: subparameter $name of \[$title\] is not read by this reader"
        }
        if {[llength $rows]} {
            error "$where: $name comes after the rows of \[$title\]"
        }
        if {[dict exists $table fixture $key]} {
            error "$where: $name appears twice in \[$title\]"
        }
        set number [ibis_value $value [expr {$key eq "r_fixture" ? "Ohm" : "V"}] $where]
        if {$number eq "NA"} {
            error "$where: $name cannot be NA"
        }
        if {$key eq "r_fixture" && $number <= 0} {
            error "$where: R_fixture $value is not a positive resistance"
        }
        dict set table fixture $key [expr {double($number)}]
        dict set reader table $table
        return
    }

    # data row
    if {[llength $fields] != 4} {
        error "$where: \[$title\] row has [llength $fields] columns, expected 4"
    }
    set time [ibis_value [lindex $fields 0] s $where]
    if {$time eq "NA"} {
        error "$where: a time cannot be NA"
    }
    set voltages {}
    foreach field [lrange $fields 1 end] {
        set voltage [ibis_value $field V $where]
        lappend voltages [expr {$voltage eq "NA" ? "NA" : double($voltage)}]
    }
    if {[llength $rows] >= $waveform_rows} {
        error "$where: \[$title\] has more than the $waveform_rows rows that IBIS allows"
    }
    if {![llength $rows] && $time != 0} {
        error "$where: \[$title\] starts at time [lindex $fields 0], not at 0"
    }
    if {[llength $rows] && $time <= [lindex $rows end 0]} {
        error "$where: time [lindex $fields 0] of \[$title\] is not later than the row above"
    }
    dict lappend table rows [list [expr {double($time)}] $voltages]
    dict set reader table $table
}

# Each column of a waveform table is one waveform dict of its corner
proc thrupad::finish_waveform {reader_name table label} {
    upvar 1 $reader_name reader
    foreach {key name} {r_fixture R_fixture v_fixture V_fixture} {
        if {![dict exists $table fixture $key]} {
            error "$label has no $name"
        }
    }
    set fixture [dict get $table fixture]
    set columns [table_columns [dict get $table rows] $label]

    # the writer gives V_fixture_min and V_fixture_max only with their columns
    foreach corner {min max} {
        if {[dict exists $fixture v_fixture_$corner] && ![dict exists $columns $corner]} {
            error "$label gives V_fixture_$corner, but its column $corner is NA"
        }
    }

    set edge [dict get $table edge]
    dict for {corner points} $columns {
        set v_fixture [dict get $fixture v_fixture]
        if {[dict exists $fixture v_fixture_$corner]} {
            set v_fixture [dict get $fixture v_fixture_$corner]
        }
        set tables {}
        if {[dict exists $reader model $edge $corner]} {
            set tables [dict get $reader model $edge $corner]
        }
        lappend tables [dict create r_fixture [dict get $fixture r_fixture] v_fixture $v_fixture points $points]
        dict set reader model $edge $corner $tables
    }
    dict lappend reader waveforms [list $edge [dict get $table line] [dict keys $columns]]
}

# Checks of a finished model; the header line says which sets the file lacks
proc thrupad::finish_model {reader_name} {
    upvar 1 $reader_name reader
    variable table_sets
    variable set_keys
    variable key_names
    variable driver_types
    variable waveform_keywords
    variable ibis_columns
    set model [dict get $reader model]
    set cell [dict get $model cell]
    set label "[dict get $reader path]:[dict get $reader model_lines $cell]: \[Model\] $cell"

    # by-value parameters by corner, and the thresholds of [Model Spec] over those of [Model]
    set model [by_corner $model c_comp]
    foreach {key name} {vinl Vinl vinh Vinh} {
        if {![dict exists $model ${key}_spec]} {
            continue
        }
        set model [by_corner $model ${key}_spec]
        if {![dict exists $model $key typ]} {
            error "$label has $name in \[Model Spec\] but not under \[Model\]"
        }
        if {abs([dict get $model ${key}_spec typ] - [dict get $model $key typ]) > 1e-9} {
            error "$label has $name [dict get $model $key typ] V under \[Model\] and\
                [dict get $model ${key}_spec typ] V at typ in \[Model Spec\]"
        }
        dict set model $key [dict get $model ${key}_spec]
        if {[dict exists $model ${key}_spec_corners]} {
            dict set model ${key}_corners [dict get $model ${key}_spec_corners]
        }
        set model [dict remove $model ${key}_spec ${key}_spec_corners]
    }

    if {![dict exists $model model_type]} {
        error "$label has no Model_type"
    }
    if {![dict exists $reader seen {[voltage range]}]} {
        error "$label has no \[Voltage Range\]"
    }

    foreach set $table_sets {
        if {$set ni [dict get $reader file tables]} {
            foreach key [dict get $set_keys $set] {
                if {[dict exists $model $key]} {
                    error "$label holds [dict get $key_names $key], which the header says the file lacks"
                }
            }
            continue
        }
        set required {}
        if {$set eq "ccomp"} {
            set required c_comp
        }
        if {$set eq "iv" && [dict get $model model_type] in $driver_types} {
            set required {pulldown pullup}
        }
        if {$set eq "vt" && [dict get $model model_type] in $driver_types} {
            set required {ramp rising falling}
        }
        if {$set eq "thresholds" && [dict get $model model_type] in {Input I/O}} {
            set required {vinl vinh}
        }
        if {$set eq "thresholds" && [dict exists $model vinl typ] && [dict exists $model vinh typ]
                && [dict get $model vinl typ] >= [dict get $model vinh typ]} {
            error "$label has Vinl [format %.6g [dict get $model vinl typ]] V, not below its Vinh\
                [format %.6g [dict get $model vinh typ]] V"
        }
        foreach key $required {
            if {![dict exists $model $key]} {
                error "$label of Model_type [dict get $model model_type] has no [dict get $key_names $key]"
            }
        }
    }

    # first line of each transient keyword
    set path [dict get $reader path]
    set first {}
    if {[dict exists $reader seen {[ramp]}]} {
        dict set first ramp [dict get $reader seen {[ramp]}]
    }
    foreach table [dict get $reader waveforms] {
        lassign $table edge line
        if {![dict exists $first $edge]} {
            dict set first $edge $line
        }
    }

    # an input has no driver to switch
    set type [dict get $model model_type]
    if {$type ni $driver_types} {
        dict for {key line} $first {
            error "$path:$line: [dict get $key_names $key] in \[Model\] $cell of Model_type $type, which has no driver"
        }
    }

    # every corner that [Voltage Range] gives has a column in each transient table
    set present {}
    dict for {corner values} [dict get $model corners] {
        if {[dict exists $values vio]} {
            lappend present $corner
        }
    }
    foreach table [dict get $reader waveforms] {
        lassign $table edge line corners
        foreach corner $present {
            if {$corner ni $corners} {
                error "$path:$line: \[[dict get $waveform_keywords $edge]\] of $cell has no column $corner,\
                    which \[Voltage Range\] gives"
            }
        }
    }
    foreach corner $present {
        if {[dict exists $model ramp] && ![dict exists $model ramp $corner]} {
            error "$path:[dict get $first ramp]: \[Ramp\] of $cell has no column $corner, which \[Voltage Range\] gives"
        }
    }

    # a corners line names no column that [Voltage Range] leaves NA
    foreach corner $ibis_columns {
        foreach {key name} {c_comp C_comp vinl Vinl vinh Vinh} {
            if {[dict exists $model ${key}_corners] && [dict exists $model $key $corner] && $corner ni $present} {
                error "$label: the corners line of $name names column $corner, which \[Voltage Range\] leaves NA"
            }
        }
    }

    # waveform ends against the I-V tables, which a file without them cannot give
    if {$type in $driver_types && "iv" in [dict get $reader file tables]} {
        check_end_points reader $model
    }

    dict set reader models $cell $model
    dict set reader model {}
}

# A table's column, or typ's where the column is NA, as an IBIS simulator takes it
proc thrupad::corner_column {model key corner} {
    if {[dict exists $model $key $corner]} {
        return [dict get $model $key $corner]
    }
    if {[dict exists $model $key typ]} {
        return [dict get $model $key typ]
    }
    return {}
}

# Pad supply of a corner, or typ's where [Voltage Range] is NA
proc thrupad::pad_supply {model corner} {
    foreach column [list $corner typ] {
        if {[dict exists $model corners $column vio]} {
            return [dict get $model corners $column vio]
        }
    }
    error "no pad supply in \[Voltage Range\] for column $corner"
}

# A table's own axis from the pad voltage, or back: pullup and power clamp are on Vcc minus it
proc thrupad::table_axis {key vcc value} {
    expr {$key in {pullup power_clamp} ? $vcc - $value : $value}
}

# Current into the pad of a driver held low or high, as an IBIS simulator sums the tables
proc thrupad::state_current {model corner state voltage} {
    set vcc [pad_supply $model $corner]
    set driver [dict get {low pulldown high pullup} $state]
    set current 0.0
    foreach key [list $driver gnd_clamp power_clamp] {
        set points [corner_column $model $key $corner]
        if {![llength $points]} {
            continue
        }
        set current [expr {$current + [interp $points [table_axis $key $vcc $voltage]]}]
    }
    return $current
}

# Pad voltage at which the held driver and a resistor to v_fixture carry the same current.
# Every table is linear between its rows and flat outside, so the balance is solved exactly
# on each interval between the rows, mapped to the pad voltage.
proc thrupad::operating_point {model corner state r_fixture v_fixture} {
    set vcc [pad_supply $model $corner]
    set driver [dict get {low pulldown high pullup} $state]
    if {![llength [corner_column $model $driver $corner]]} {
        error "no \[[string totitle $driver]\] table for the $state state"
    }
    if {![string is double -strict $r_fixture] || $r_fixture <= 0} {
        error "fixture resistance '$r_fixture' is not a positive number"
    }
    if {![string is double -strict $v_fixture]} {
        error "fixture voltage '$v_fixture' is not a number"
    }

    # rows of every table in the sum, as pad voltages
    set voltages [list $v_fixture]
    foreach key [list $driver gnd_clamp power_clamp] {
        foreach point [corner_column $model $key $corner] {
            lappend voltages [table_axis $key $vcc [lindex $point 0]]
        }
    }
    set voltages [lsort -real -unique $voltages]
    set balances [lmap voltage $voltages {
        expr {[state_current $model $corner $state $voltage] + ($voltage - $v_fixture) / $r_fixture}
    }]

    # roots below, on and between, and above the rows
    set roots {}
    set first [lindex $balances 0]
    if {$first > 0} {
        lappend roots [expr {[lindex $voltages 0] - $first * $r_fixture}]
    }
    set last [expr {[llength $voltages] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set balance [lindex $balances $i]
        if {$balance == 0} {
            lappend roots [lindex $voltages $i]
            continue
        }
        if {$i < $last && $balance * [lindex $balances $i+1] < 0} {
            set low [lindex $voltages $i]
            set high [lindex $voltages $i+1]
            lappend roots [expr {$low + ($high - $low) * $balance / ($balance - [lindex $balances $i+1])}]
        }
    }
    set final [lindex $balances end]
    if {$final < 0} {
        lappend roots [expr {[lindex $voltages end] - $final * $r_fixture}]
    }

    if {[llength $roots] != 1} {
        error "[llength $roots] operating points ([join [lmap root $roots {format %.4g $root}] {, }] V)\
            of the $state state into [format %g $r_fixture] ohm to [format %g $v_fixture] V"
    }
    return [lindex $roots 0]
}

# First and last point of every waveform column against the operating point of the
# held driver into its fixture, in percent of the column's own swing
proc thrupad::check_end_points {reader_name model} {
    upvar 1 $reader_name reader
    variable waveform_keywords
    variable end_point_warning
    variable end_point_limit
    set path [dict get $reader path]
    set cell [dict get $model cell]

    set index {rising 0 falling 0}
    foreach table [dict get $reader waveforms] {
        lassign $table edge line corners
        set number [dict get $index $edge]
        dict incr index $edge
        set states [dict get {rising {low high} falling {high low}} $edge]
        foreach corner $corners {
            set waveform [lindex [dict get $model $edge $corner] $number]
            set r_fixture [dict get $waveform r_fixture]
            set v_fixture [dict get $waveform v_fixture]
            set points [dict get $waveform points]
            set label "$path:$line: \[[dict get $waveform_keywords $edge]\] of $cell into\
                [format %g $r_fixture] ohm to [format %g $v_fixture] V, column $corner"
            set ends [list [lindex $points 0 1] [lindex $points end 1]]
            set swing [expr {abs([lindex $ends 1] - [lindex $ends 0])}]
            if {$swing == 0} {
                dict lappend reader end_point_errors "$label: the table does not swing"
                continue
            }
            foreach end {start end} state $states voltage $ends {
                if {[catch {operating_point $model $corner $state $r_fixture $v_fixture} point]} {
                    dict lappend reader end_point_errors "$label: $point"
                    continue
                }
                set share [expr {100.0 * abs($voltage - $point) / $swing}]
                dict lappend reader end_points [list $cell $edge $line $corner $end $voltage $point $share]
                set text [format "%s: %s at %.4g V against %.4g V from the I-V tables, %.2f %% of the swing of %.4g V" \
                    $label $end $voltage $point $share $swing]
                if {$share > $end_point_limit} {
                    dict lappend reader end_point_errors "$text, over the [format %g $end_point_limit] % limit"
                    continue
                }
                if {$share > $end_point_warning} {
                    dict lappend reader warnings "$text, over [format %g $end_point_warning] %"
                }
            }
        }
    }
}

# Whole-file checks: header, components, pins against models
proc thrupad::check_file {reader} {
    variable reserved_models
    set path [dict get $reader path]
    set file [dict get $reader file]
    set models [dict get $reader models]

    foreach {required title} {ibis_ver {IBIS Ver} file_name {File Name} file_rev {File Rev}} {
        if {![dict exists $file $required]} {
            error "$path: keyword \[$title\] is missing"
        }
    }

    # every component names the same kit and lists its pins
    if {![dict size [dict get $reader components]]} {
        error "$path: the file has no \[Component\]"
    }
    set pins_of {}
    foreach pin [dict get $reader pins] {
        lassign $pin component name signal model parasitics
        set entry [list $name $signal $model]
        if {[llength $parasitics]} {
            lappend entry $parasitics
        }
        dict lappend pins_of $component $entry
    }
    dict for {component values} [dict get $reader components] {
        set where "$path:[dict get $values line]"
        if {[dict exists $values manufacturer_line]} {
            set where "$path:[dict get $values manufacturer_line]"
        }
        if {![dict exists $values manufacturer]
                || ![regexp {\(kit (\S+)\)} [dict get $values manufacturer] -> kit]} {
            error "$where: \[Manufacturer\] of $component does not name the kit"
        }
        if {![dict exists $file kit]} {
            dict set file kit $kit
        } elseif {$kit ne [dict get $file kit]} {
            error "$where: \[Manufacturer\] of $component names kit $kit, another component kit [dict get $file kit]"
        }
        if {![dict exists $values package_line]} {
            error "$path:[dict get $values line]: \[Component\] $component has no \[Package\]"
        }
        if {![dict exists $pins_of $component]} {
            error "$path:[dict get $values line]: \[Component\] $component has no \[Pin\] rows"
        }
        dict set file components $component [dict create \
            manufacturer [dict get $values manufacturer] pins [dict get $pins_of $component]]
    }

    # pins name models, and every model has a pin
    if {![dict size $models]} {
        error "$path: the file holds no \[Model\]"
    }
    set named {}
    foreach pin [dict get $reader pins] {
        lassign $pin component name signal model parasitics line
        if {[string toupper $model] in $reserved_models} {
            continue
        }
        if {![dict exists $models $model]} {
            error "$path:$line: pin $name names model $model, which no \[Model\] defines"
        }
        lappend named $model
    }
    dict for {cell model} $models {
        if {$cell ni $named} {
            error "$path:[dict get $reader model_lines $cell]: \[Model\] $cell is named by no \[Pin\]"
        }
    }
    return [dict create file $file models $models warnings [dict get $reader warnings] \
        end_points [dict get $reader end_points]]
}

# Stretches of a table that run against its overall trend, each as {from to size}.
# points are {voltage current} pairs with rising voltages.
proc thrupad::reversals {points} {
    if {[llength $points] < 2} {
        error "reversals: [llength $points] points, at least 2 are needed"
    }
    set voltages {}
    set currents {}
    foreach point $points {
        lassign $point voltage current
        if {[llength $point] != 2 || ![string is double -strict $voltage] || ![string is double -strict $current]} {
            error "reversals: '$point' is not a voltage and a current"
        }
        if {[llength $voltages] && $voltage <= [lindex $voltages end]} {
            error "reversals: voltage $voltage does not rise"
        }
        lappend voltages $voltage
        lappend currents $current
    }

    # trend from the end points, or from the first step where they are equal
    set trend [expr {[lindex $currents end] > [lindex $currents 0] ? 1
        : [lindex $currents end] < [lindex $currents 0] ? -1 : 0}]
    foreach a [lrange $currents 0 end-1] b [lrange $currents 1 end] {
        if {$trend != 0} {
            break
        }
        set trend [expr {$b > $a ? 1 : $b < $a ? -1 : 0}]
    }

    # collect runs of steps against the trend
    set stretches {}
    set start -1
    set last [expr {[llength $currents] - 1}]
    for {set i 1} {$i <= $last + 1} {incr i} {
        set against [expr {$i <= $last && $trend * ([lindex $currents $i] - [lindex $currents $i-1]) < 0}]
        if {$against && $start < 0} {
            set start [expr {$i - 1}]
        } elseif {!$against && $start >= 0} {
            set end [expr {$i - 1}]
            lappend stretches [list [lindex $voltages $start] [lindex $voltages $end] \
                [expr {abs([lindex $currents $end] - [lindex $currents $start])}]]
            set start -1
        }
    }
    return $stretches
}

# Write a file and read it back; a file that does not read back is not left behind
proc thrupad::write_ibs_checked {models path kit {tables {}}} {
    write_ibs_file $models $path $kit $tables
    if {[catch {report_ibs $path} message options]} {
        file delete $path
        return -options $options "$message (the file was removed)"
    }
    return $path
}

# Largest end-point share of each model, from the reader's end_points entries
proc thrupad::worst_end_points {entries} {
    set worst {}
    foreach entry $entries {
        lassign $entry cell edge line corner end voltage point share
        if {[llength $entry] != 8 || ![string is double -strict $share] || $share < 0} {
            error "worst_end_points: '$entry' is not an end-point entry"
        }
        if {![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] end]} {
            dict set worst $cell $entry
        }
    }
    return $worst
}

# Read a written file back and print what the user must know of it
proc thrupad::report_ibs {path} {
    variable iv_keywords
    variable ibis_columns
    set read [read_ibs $path]

    set note [subset_note [dict get $read file tables]]
    if {$note ne ""} {
        progress "[file tail $path] is $note"
    }
    foreach warning [dict get $read warnings] {
        progress "warning: $warning"
    }

    # worst waveform end point of each model
    dict for {cell entry} [worst_end_points [dict get $read end_points]] {
        lassign $entry cell edge line corner end voltage point share
        progress [format "%s waveform end points within %.3f %% of the swing of the I-V operating points\
            (worst: %s at line %d, column %s)" $cell $share "$edge $end" $line $corner]
    }

    # print what the IBIS golden parser would warn about
    dict for {cell model} [dict get $read models] {
        foreach {keyword key} $iv_keywords {
            foreach corner $ibis_columns {
                if {![dict exists $model $key $corner]} {
                    continue
                }
                foreach stretch [reversals [dict get $model $key $corner]] {
                    lassign $stretch from to size
                    progress "$cell \[$keyword\] $corner is not monotonic from [ibis_number $from] V\
                        to [ibis_number $to] V, reversal [ibis_number $size]A"
                }
            }
        }
    }
    return $read
}

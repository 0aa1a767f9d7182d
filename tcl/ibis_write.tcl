# IBIS writer

namespace eval thrupad {
    variable ibis_columns {typ min max}

    # I-V tables: IBIS keyword, model dict key
    variable iv_keywords {
        {Pulldown} pulldown
        {Pullup} pullup
        {GND Clamp} gnd_clamp
        {POWER Clamp} power_clamp
    }

    variable scale_letters {T 1e12 G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # keywords outside and inside a [Model]
    variable file_keywords {
        {ibis ver} {file name} {file rev} date source notes disclaimer copyright
        component manufacturer package pin model end
    }
    variable model_keywords {
        {model spec} {temperature range} {voltage range} pulldown pullup {gnd clamp} {power clamp}
        ramp {rising waveform} {falling waveform}
    }
    variable model_parameters {model_type polarity enable}

    # what the reader accepts
    variable ibis_versions {5.0}
    variable model_types {Input Output 3-state I/O}
    variable driver_types {Output 3-state I/O}
    variable reserved_models {POWER GND NC}
    variable polarities {Non-Inverting Inverting}
    variable enables {Active-High Active-Low}

    # waveform tables: model dict key, IBIS keyword, and the row limit
    variable waveform_keywords {
        rising {Rising Waveform}
        falling {Falling Waveform}
    }
    variable waveform_rows 1000

    # line length and the comment characters that [Comment Char] may name
    variable line_limit 120
    variable name_limit 40
    variable comment_chars "!\"#\$%&'()*,:;<>?@\\^`\{|\}~"

    # waveform end points against the I-V operating point, in percent of the swing
    variable end_point_warning 2.0
    variable end_point_limit 10.0

    # model keys that each -tables set writes, and their IBIS names
    variable set_keys {
        iv {pulldown pullup gnd_clamp power_clamp}
        ccomp {c_comp}
        vt {ramp rising falling}
        thresholds {vinl vinh}
    }
    variable key_names {
        pulldown {[Pulldown]} pullup {[Pullup]} gnd_clamp {[GND Clamp]} power_clamp {[POWER Clamp]}
        c_comp C_comp vinl Vinl vinh Vinh
        ramp {[Ramp]} rising {[Rising Waveform]} falling {[Falling Waveform]}
    }
}

# IBIS keyword of an I-V table's model dict key, without brackets
proc thrupad::iv_keyword {table} {
    variable iv_keywords
    foreach {keyword key} $iv_keywords {
        if {$key eq $table} {
            return $keyword
        }
    }
    error "no I-V table '$table'"
}

# Engineering notation with six significant digits
proc thrupad::ibis_number {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-15, min(12, $exponent))}]
    set text [format %.6g [expr {$value / pow(10, $exponent)}]]
    if {abs($text) >= 1000 && $exponent < 12} {
        incr exponent 3
        set text [format %.6g [expr {$value / pow(10, $exponent)}]]
    }
    set suffix [dict get {12 T 9 G 6 M 3 k 0 {} -3 m -6 u -9 n -12 p -15 f} $exponent]
    return $text$suffix
}

# Why a file name breaks the IBIS rule on names, or empty: lower case, characters of
# the set that IBIS gives, and the extension .ibs
proc thrupad::file_name_fault {name} {
    if {$name ne [string tolower $name]} {
        return "is not lower case, as IBIS requires of file names"
    }
    if {![regexp {^[a-z0-9_^$~!#%&{}()@'`-]+\.ibs$} $name]} {
        return "is not a base name of the characters that IBIS allows followed by .ibs"
    }
    return ""
}

# Parse an IBIS number; unit is the letter the column may carry (V, A, s, F)
proc thrupad::ibis_value {token unit where} {
    variable scale_letters
    if {[string toupper $token] eq "NA"} {
        return NA
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([TGMkmunpf]?)([A-Za-z]*)$} \
            $token -> number scale letters]} {
        error "$where: '$token' is not a number"
    }
    if {$letters ne "" && $letters ne $unit} {
        error "$where: unit '$letters' of '$token' does not belong in a column of $unit"
    }
    set value [expr {$number * [dict get $scale_letters $scale]}]

    # Tcl reads an exponent out of range as Inf
    if {abs($value) > 1.7976931348623157e308} {
        error "$where: '$token' is not a finite number"
    }
    return $value
}

proc thrupad::signal_name {cell} {
    return "[string tolower [regsub {^sg13g2_IOPad} $cell {}]]_pad"
}

# Rows of one I-V table: the union of the corners' voltages
proc thrupad::iv_rows {model key} {
    variable ibis_columns
    variable iv_rows
    set voltages {}
    foreach corner $ibis_columns {
        if {[dict exists $model $key $corner]} {
            foreach point [dict get $model $key $corner] {
                lappend voltages [lindex $point 0]
            }
        }
    }
    set voltages [lsort -real -unique $voltages]
    if {[llength $voltages] > $iv_rows} {
        error "[dict get $model cell] $key: [llength $voltages] rows over the corners,\
            more than the $iv_rows that IBIS allows"
    }
    set rows {}
    foreach voltage $voltages {
        set row [list [ibis_number $voltage]]
        foreach corner $ibis_columns {
            if {[dict exists $model $key $corner]} {
                lappend row [ibis_number [interp [dict get $model $key $corner] $voltage]]
            } else {
                lappend row NA
            }
        }
        lappend rows $row
    }
    return $rows
}

# Columns of a value that IBIS orders by value, not by corner, with the corner
# of each column. Typ's value stands under typ. Typ alone leaves min and max NA.
# One corner beside typ, as where a cell's other corner is left out, goes under
# min if its value lies below typ's and under max otherwise, and the other
# column is NA. Of three corners the smaller of min and max goes under min and
# the larger under max, and a typ value outside them fails, because only three
# values fit.
proc thrupad::by_value_columns {model key name} {
    set values [dict get $model $key]
    set cell [dict get $model cell]
    if {![dict exists $values typ]} {
        error "$cell: $name has no typ value"
    }
    set typ [dict get $values typ]
    set corners [lsort [dict keys $values]]
    if {$corners eq "typ"} {
        return [list [list $typ NA NA] {typ NA NA}]
    }
    if {$corners in {{min typ} {max typ}}} {
        set other [lindex [lsearch -all -inline -exact -not $corners typ] 0]
        set value [dict get $values $other]
        if {$value < $typ} {
            return [list [list $typ $value NA] [list typ $other NA]]
        }
        return [list [list $typ NA $value] [list typ NA $other]]
    }
    if {$corners ne {max min typ}} {
        error "$cell: $name is given at [join [dict keys $values] {, }]; it is written at typ alone,\
            with one other corner or at all three corners"
    }

    # typ must lie between the other two, since only three values fit
    if {[dict get $values min] <= [dict get $values max]} {
        lassign {min max} low high
    } else {
        lassign {max min} low high
    }
    if {$typ < [dict get $values $low] || $typ > [dict get $values $high]} {
        error "$cell: $name [format %.6g $typ] at typ lies outside [format %.6g [dict get $values $low]] at $low\
            and [format %.6g [dict get $values $high]] at $high, so the columns by value cannot hold all three"
    }
    return [list [list $typ [dict get $values $low] [dict get $values $high]] [list typ $low $high]]
}

# Row of a by-value parameter and the comment line that names its columns' corners
proc thrupad::by_value_lines {model key name} {
    lassign [by_value_columns $model $key $name] row corners
    set fields [lmap value $row {expr {$value eq "NA" ? "NA" : [ibis_number $value]}}]
    return [list "[format %-16s $name][ibis_row $fields]" "| corners: [join $corners]"]
}

proc thrupad::ibis_row {fields} {
    set line ""
    foreach field $fields {
        append line [format "%-14s" $field]
    }
    return [string trimright $line]
}

# One DV/DT field of [Ramp], both parts positive
proc thrupad::ramp_field {model corner edge} {
    set label "[dict get $model cell] \[Ramp\] $corner $edge"
    if {![dict exists $model ramp $corner $edge]} {
        error "$label: no DV and DT given"
    }
    set pair [dict get $model ramp $corner $edge]
    if {[llength $pair] != 2} {
        error "$label: '$pair' is not a DV and a DT"
    }
    foreach name {DV DT} value $pair {
        if {![string is double -strict $value] || $value <= 0} {
            error "$label: $name '$value' is not a positive number"
        }
    }
    lassign $pair dv dt
    return "[ibis_number $dv]/[ibis_number $dt]"
}

# [Ramp] lines; a column that holds data is wide enough for a DV/DT pair
proc thrupad::ramp_lines {model} {
    variable ibis_columns
    set cell [dict get $model cell]
    if {![dict exists $model ramp typ]} {
        error "$cell \[Ramp\] has no typ column"
    }
    if {![dict exists $model r_load]} {
        error "$cell \[Ramp\] has no R_load"
    }
    set r_load [dict get $model r_load]
    if {![string is double -strict $r_load] || $r_load <= 0} {
        error "$cell \[Ramp\]: R_load '$r_load' is not a positive number"
    }

    set header [list "| variable"]
    set rising [list dV/dt_r]
    set falling [list dV/dt_f]
    set widths [list 16]
    foreach corner $ibis_columns {
        lappend header $corner
        if {[dict exists $model ramp $corner]} {
            lappend rising [ramp_field $model $corner rising]
            lappend falling [ramp_field $model $corner falling]
            lappend widths 23
        } else {
            lappend rising NA
            lappend falling NA
            lappend widths 14
        }
    }
    set lines [list {[Ramp]}]
    foreach fields [list $header $rising $falling] {
        set line ""
        foreach field $fields width $widths {
            append line [format %-*s [expr {max($width, [string length $field] + 1)}] $field]
        }
        lappend lines [string trimright $line]
    }
    lappend lines "R_load = [ibis_number $r_load]"
    return $lines
}

# Check one corner's waveform dict and return its points
proc thrupad::waveform_points {waveform label} {
    if {[catch {dict size $waveform}]} {
        error "$label: '$waveform' is not a waveform dict"
    }
    foreach key {r_fixture v_fixture points} {
        if {![dict exists $waveform $key]} {
            error "$label has no $key"
        }
    }
    set r_fixture [dict get $waveform r_fixture]
    if {![string is double -strict $r_fixture] || $r_fixture <= 0} {
        error "$label: r_fixture '$r_fixture' is not a positive number"
    }
    if {![string is double -strict [dict get $waveform v_fixture]]} {
        error "$label: v_fixture '[dict get $waveform v_fixture]' is not a number"
    }

    # times rise from 0
    set points [dict get $waveform points]
    if {[llength $points] < 2} {
        error "$label has [llength $points] points, at least 2 are needed"
    }
    set last {}
    foreach point $points {
        lassign $point time voltage
        if {[llength $point] != 2 || ![string is double -strict $time] || ![string is double -strict $voltage]} {
            error "$label: '$point' is not a time and a voltage"
        }
        if {$last eq "" && $time != 0} {
            error "$label starts at time $time, not at 0"
        }
        if {$last ne "" && $time <= $last} {
            error "$label: time $time does not rise"
        }
        set last $time
    }
    return $points
}

# Waveform tables of one edge; the rows of a table are the union of the corners' times
proc thrupad::waveform_lines {model edge} {
    variable ibis_columns
    variable waveform_keywords
    variable waveform_rows
    set cell [dict get $model cell]
    if {![dict exists $model $edge typ] || ![llength [dict get $model $edge typ]]} {
        error "$cell $edge: no waveform table at typ"
    }

    # every corner holds as many tables as typ
    set count [llength [dict get $model $edge typ]]
    set corners {}
    foreach corner $ibis_columns {
        if {![dict exists $model $edge $corner]} {
            continue
        }
        set held [llength [dict get $model $edge $corner]]
        if {$held != $count} {
            error "$cell $edge: $held waveform tables at $corner against $count at typ"
        }
        lappend corners $corner
    }

    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set label "$cell $edge table [expr {$index + 1}]"

        # check each corner against typ
        set points {}
        set fixtures {}
        set times {}
        foreach corner $corners {
            set waveform [lindex [dict get $model $edge $corner] $index]
            dict set points $corner [waveform_points $waveform "$label at $corner"]
            dict set fixtures $corner [dict get $waveform v_fixture]
            set r_fixture [dict get $waveform r_fixture]
            if {$corner eq "typ"} {
                set typ_r_fixture $r_fixture
            } elseif {$r_fixture != $typ_r_fixture} {
                error "$label: R_fixture $r_fixture at $corner differs from $typ_r_fixture at typ"
            }
            foreach point [dict get $points $corner] {
                lappend times [lindex $point 0]
            }
        }

        # corners' times that are equal to six digits share a row
        set rows {}
        foreach time [lsort -real -unique $times] {
            set text [ibis_number $time]
            if {$text ne [lindex $rows end]} {
                lappend rows $text
            }
        }
        if {[llength $rows] > $waveform_rows} {
            error "$label: [llength $rows] rows over the corners, more than the $waveform_rows that IBIS allows"
        }

        lappend lines "\[[dict get $waveform_keywords $edge]\]" \
            "R_fixture = [ibis_number $typ_r_fixture]" \
            "V_fixture = [ibis_number [dict get $fixtures typ]]"
        foreach corner {min max} {
            if {$corner in $corners} {
                lappend lines "V_fixture_$corner = [ibis_number [dict get $fixtures $corner]]"
            }
        }
        lappend lines "[format %-16s {| time}][ibis_row {V(typ) V(min) V(max)}]"

        # a corner holds its last value past its own end
        foreach text $rows {
            set time [ibis_value $text s $label]
            set row {}
            foreach corner $ibis_columns {
                if {$corner in $corners} {
                    lappend row [ibis_number [interp [dict get $points $corner] $time]]
                } else {
                    lappend row NA
                }
            }
            lappend lines "[format %-16s $text][ibis_row $row]"
        }
    }
    return $lines
}

# IBIS text of a list of model dicts; file holds the file name and date
proc thrupad::ibis_text {models file} {
    variable ibis_columns
    variable line_limit
    variable iv_keywords
    variable waveform_keywords
    set lines {}

    # header comment with the kit sections behind each column
    lappend lines "|" "| thru-pad [package present thrupad]: IBIS models of the sg13g2_io pads,\
        from ngspice runs of the kit netlist"
    lappend lines "| kit [dict get $file kit]"
    foreach corner $ibis_columns {
        set points {}
        foreach model $models {
            if {[dict exists $model corners $corner vio]} {
                set held [dict get $model corners $corner]
                lappend points [list [dict get $held vio] [dict get $held temp]]
            }
        }
        set points [lsort -unique $points]
        if {[llength $points]} {
            set values [corner $corner]

            # a model extracted at an own point gives its supply and temperature
            if {[llength $points] == 1} {
                lassign [lindex $points 0] vio temp
                set point "pad supply [format %g $vio] V, core supply [dict get $values vdd] V, [format %g $temp] C"
            } else {
                set point "core supply [dict get $values vdd] V, pad supply and temperature in each \[Voltage Range\] and \[Temperature Range\]"
            }
            lappend lines "| $corner: sections [dict get $values mos] [dict get $values dio]\
                [dict get $values res], $point"
        } else {
            lappend lines "| $corner: not extracted, written as NA"
        }
    }
    foreach model $models {
        if {[dict exists $model surrogate]} {
            set fit [dict get $model surrogate]
            if {[dict exists $fit columns]} {
                dict for {corner column} [dict get $fit columns] {
                    lappend lines "| [dict get $model cell]: column $corner predicted by the thru-pad surrogate from\
                        [dict get $column samples] training samples ([file tail [dict get $column fit]])"
                }
            } else {
                lappend lines "| [dict get $model cell]: predicted by the thru-pad surrogate from\
                    [dict get $fit samples] training samples ([file tail [dict get $fit fit]])"
            }
            if {[dict exists $model flags]} {
                foreach flag [dict get $model flags] {
                    lappend lines "| [dict get $model cell]: $flag"
                }
            }
        }
    }
    if {[dict exists $file tables]} {
        set note [subset_note [dict get $file tables]]
        if {$note ne ""} {
            lappend lines {*}[note_lines $note]
        }
    }
    lappend lines "|"

    lappend lines \
        "\[IBIS Ver\]      5.0" \
        "\[File Name\]     [dict get $file file_name]" \
        "\[File Rev\]      [package present thrupad]"
    if {[dict exists $file date]} {
        lappend lines "\[Date\]          [dict get $file date]"
    }
    lappend lines \
        "\[Source\]        thru-pad [package present thrupad], ngspice simulation of the kit's transistor netlist" \
        "\[Notes\]         Current into the pad is positive. Pullup and POWER Clamp tables are" \
        "                referenced to the pad supply (Vcc minus the pad voltage)."

    # a simulator takes typ's data where a column is NA, which the user must be told
    foreach model $models {
        if {[dict exists $model left_out]} {
            set columns [join [dict get $model left_out] " and "]
            lappend lines "                [dict get $model cell] has no data in column $columns, where" \
                "                its I-V and waveform tables, Ramp and ranges are NA, so a simulator uses its typ data."
        }
    }
    lappend lines \
        "\[Disclaimer\]    These models come from simulation of a process kit netlist, not from" \
        "                silicon measurement." \
        "\[Component\]     sg13g2_io" \
        "\[Manufacturer\]  IHP Open PDK (kit [dict get $file kit])" \
        "\[Package\]" \
        "| variable      typ           min           max" \
        [ibis_row {R_pkg 0 NA NA}] \
        [ibis_row {L_pkg 0 NA NA}] \
        [ibis_row {C_pkg 0 NA NA}] \
        "\[Pin\]           signal_name           model_name"
    set number 0
    foreach model $models {
        incr number
        set cell [dict get $model cell]
        lappend lines [format "%-15s %-21s %s" $number [signal_name $cell] $cell]
    }
    lappend lines [format "%-15s %-21s %s" [incr number] iovdd POWER]
    lappend lines [format "%-15s %-21s %s" [incr number] iovss GND]

    foreach model $models {
        lappend lines "|" "\[Model\]         [dict get $model cell]"
        if {[dict exists $model left_out]} {
            lappend lines "| column [join [dict get $model left_out] { and }] left out: NA in every table, \[Ramp\] and\
                range; C_comp, Vinl and Vinh by value"
        }
        if {[dict exists $model flags]} {
            foreach flag [dict get $model flags] {
                lappend lines "| $flag"
            }
        }
        lappend lines "Model_type      [dict get $model model_type]"
        lappend lines "Polarity        Non-Inverting"
        if {[dict get $model model_type] in {3-state I/O}} {
            lappend lines "Enable          Active-High"
        }
        foreach {key name} {vinl Vinl vinh Vinh} {
            if {[dict exists $model $key]} {
                by_value_columns $model $key $name
                lappend lines "[format %-16s $name]= [ibis_number [dict get $model $key typ]]V"
            }
        }
        if {[dict exists $model c_comp]} {
            lappend lines {*}[by_value_lines $model c_comp C_comp]
        }

        # thresholds of three corners, by value
        set spec {}
        foreach {key name} {vinl Vinl vinh Vinh} {
            if {[dict exists $model $key] && ([dict size [dict get $model $key]] > 1 || [dict exists $model left_out])} {
                lappend spec {*}[by_value_lines $model $key $name]
            }
        }
        if {[llength $spec]} {
            lappend lines {[Model Spec]} "[format %-16s {| Subparameter}][ibis_row {typ min max}]" {*}$spec
        }
        foreach {keyword key} {{Temperature Range} temp {Voltage Range} vio} {
            set row {}
            foreach corner $ibis_columns {
                if {[dict exists $model corners $corner $key]} {
                    lappend row [ibis_number [dict get $model corners $corner $key]]
                } else {
                    lappend row NA
                }
            }
            lappend lines "[format %-20s "\[$keyword\]"][ibis_row $row]"
        }
        foreach {keyword key} $iv_keywords {
            if {![dict exists $model $key]} {
                continue
            }
            lappend lines "\[$keyword\]"
            lappend lines [ibis_row {| voltage I(typ) I(min) I(max)}]
            lappend lines [ibis_row {| V A A A}]
            foreach row [iv_rows $model $key] {
                lappend lines [ibis_row $row]
            }
        }
        if {[dict exists $model ramp]} {
            lappend lines {*}[ramp_lines $model]
        }
        foreach {key keyword} $waveform_keywords {
            if {[dict exists $model $key]} {
                lappend lines {*}[waveform_lines $model $key]
            }
        }
    }
    lappend lines "|" "\[End\]"

    foreach line $lines {
        if {[string length $line] > $line_limit} {
            error "IBIS line longer than $line_limit characters: $line"
        }
    }
    return "[join $lines \n]\n"
}

# Header line of a file written with only some of the table sets, empty for all of them
proc thrupad::subset_note {tables} {
    variable table_sets
    variable set_keys
    variable key_names
    check_table_sets $tables

    # name the missing keywords in the order of the sets
    set written {}
    set missing {}
    foreach set $table_sets {
        if {![dict exists $set_keys $set]} {
            error "table set '$set' has no IBIS keywords listed"
        }
        if {$set in $tables} {
            lappend written $set
        } else {
            foreach key [dict get $set_keys $set] {
                lappend missing [dict get $key_names $key]
            }
        }
    }
    if {![llength $missing]} {
        return ""
    }
    return "not complete IBIS: written with -tables [join $written], without [join $missing {, }]"
}

# Header comment lines of a subset note, broken after a comma to stay within 120 characters
proc thrupad::note_lines {note} {
    set parts [split [string map {", " \n} $note] \n]
    set lines {}
    set line "| [lindex $parts 0]"
    foreach part [lrange $parts 1 end] {
        if {[string length "$line, $part,"] > 120} {
            lappend lines "$line,"
            set line "|   $part"
        } else {
            append line ", " $part
        }
    }
    lappend lines $line
    return $lines
}

proc thrupad::write_ibs_file {models path kit {tables {}}} {
    variable table_sets
    if {![llength $tables]} {
        set tables $table_sets
    }
    set name [file tail $path]
    set fault [file_name_fault $name]
    if {$fault ne ""} {
        error "IBIS file name $name $fault"
    }
    set file [dict create \
        file_name $name \
        date [clock format [clock seconds] -format %Y-%m-%d] \
        kit $kit \
        tables $tables]
    set text [ibis_text $models $file]
    file mkdir [file dirname $path]
    return [write_file $path $text]
}

# IBIS writer and reader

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
    variable model_keywords {{temperature range} {voltage range} pulldown pullup {gnd clamp} {power clamp}}
    variable model_parameters {model_type polarity enable}

    # what the reader accepts
    variable ibis_versions {5.0}
    variable model_types {Input Output 3-state I/O}
    variable driver_types {Output 3-state I/O}
    variable reserved_models {POWER GND NC}

    # model keys that each -tables set writes, and their IBIS names
    variable set_keys {
        iv {pulldown pullup gnd_clamp power_clamp}
        ccomp {c_comp}
    }
    variable key_names {
        pulldown {[Pulldown]} pullup {[Pullup]} gnd_clamp {[GND Clamp]} power_clamp {[POWER Clamp]}
        c_comp C_comp
    }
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

proc thrupad::ibis_row {fields} {
    set line ""
    foreach field $fields {
        append line [format "%-14s" $field]
    }
    return [string trimright $line]
}

# IBIS text of a list of model dicts; file holds the file name and date
proc thrupad::ibis_text {models file} {
    variable ibis_columns
    variable iv_keywords
    set lines {}

    # header comment with the kit sections behind each column
    lappend lines "|" "| thru-pad [package present thrupad]: IBIS models of the sg13g2_io pads,\
        from ngspice runs of the kit netlist"
    lappend lines "| kit [dict get $file kit]"
    foreach corner $ibis_columns {
        set present [lmap model $models {expr {[dict exists $model corners $corner] ? 1 : 0}}]
        if {1 in $present} {
            set values [corner $corner]
            lappend lines "| $corner: sections [dict get $values mos] [dict get $values dio]\
                [dict get $values res], pad supply [dict get $values vio] V,\
                core supply [dict get $values vdd] V, [dict get $values temp] C"
        } else {
            lappend lines "| $corner: not extracted, written as NA"
        }
    }
    if {[dict exists $file tables]} {
        set note [subset_note [dict get $file tables]]
        if {$note ne ""} {
            lappend lines "| $note"
        }
    }
    lappend lines "|"

    lappend lines \
        "\[IBIS Ver\]      5.0" \
        "\[File Name\]     [dict get $file file_name]" \
        "\[File Rev\]      [package present thrupad]" \
        "\[Date\]          [dict get $file date]" \
        "\[Source\]        thru-pad [package present thrupad], ngspice simulation of the kit's transistor netlist" \
        "\[Notes\]         Current into the pad is positive. Pullup and POWER Clamp tables are" \
        "                referenced to the pad supply (Vcc minus the pad voltage)." \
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
        lappend lines "Model_type      [dict get $model model_type]"
        lappend lines "Polarity        Non-Inverting"
        if {[dict get $model model_type] in {3-state I/O}} {
            lappend lines "Enable          Active-High"
        }
        if {[dict exists $model c_comp]} {
            set row {}
            foreach corner $ibis_columns {
                if {[dict exists $model c_comp $corner]} {
                    lappend row [ibis_number [dict get $model c_comp $corner]]
                } else {
                    lappend row NA
                }
            }
            lappend lines "[format %-16s C_comp][ibis_row $row]"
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
    }
    lappend lines "|" "\[End\]"

    foreach line $lines {
        if {[string length $line] > 120} {
            error "IBIS line longer than 120 characters: $line"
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

proc thrupad::write_ibs_file {models path kit {tables {}}} {
    variable table_sets
    if {![llength $tables]} {
        set tables $table_sets
    }
    set file [dict create \
        file_name [string tolower [file tail $path]] \
        date [clock format [clock seconds] -format %Y-%m-%d] \
        kit $kit \
        tables $tables]
    set text [ibis_text $models $file]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read an IBIS file written by thrupad into {file {...} models {cell model ...}}
proc thrupad::read_ibs {path} {
    variable table_sets
    if {![file exists $path]} {
        error "IBIS file $path does not exist"
    }
    set reader [dict create path $path line 0 started 0 ended 0 section {} \
        file [dict create tables $table_sets] components {} component {} pins {} \
        models {} model_lines {} model {} seen {} table {} header_lines {}]

    foreach line [split [read_file $path] \n] {
        dict incr reader line
        set where "$path:[dict get $reader line]"

        # header comments ahead of the first keyword
        if {![dict get $reader started] && [regexp {^\|(.*)$} $line -> comment]} {
            read_header_comment reader [string trim $comment] $where
            continue
        }
        set line [string trimright [lindex [split $line |] 0]]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[dict get $reader ended]} {
            error "$where: text after \[End\]"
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
    return [check_file $reader]
}

# The line that a file written with some table sets carries
proc thrupad::read_header_comment {reader_name comment where} {
    upvar 1 $reader_name reader
    if {![regexp {^not complete IBIS: written with -tables ([^,]*),} $comment -> sets]} {
        return
    }
    if {[catch {subset_note $sets} note]} {
        error "$where: $note"
    }
    if {$comment ne $note} {
        error "$where: header line does not fit the table sets it names, expected '| $note'"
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
        {temperature range} - {voltage range} {
            read_range reader $keyword $rest $where
        }
        pulldown - pullup - {gnd clamp} - {power clamp} {
            start_table reader $keyword $where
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
        read_iv_row reader $fields $where
        return
    }
    if {[dict get $reader model] ne "" && $section eq "model"} {
        read_model_parameter reader $fields $where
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
    note_once reader "\[$keyword\]" $where header_lines
    switch -- $keyword {
        {ibis ver} {
            if {$rest ni $ibis_versions} {
                error "$where: \[IBIS Ver\] '$rest' is not a version that this reader knows\
                    ([join $ibis_versions {, }])"
            }
            dict set reader file ibis_ver $rest
        }
        {file name} - {file rev} - date {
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
        }
        pin {
            if {[regexp -all -inline {\S+} $rest] ne {signal_name model_name}} {
                error "$where: \[Pin\] columns must be signal_name model_name"
            }
        }
    }
}

# R_pkg, L_pkg and C_pkg are checked and not kept
proc thrupad::read_package_row {fields where} {
    if {[llength $fields] != 4 || [lindex $fields 0] ni {R_pkg L_pkg C_pkg}} {
        error "$where: \[Package\] row must be R_pkg, L_pkg or C_pkg with three columns"
    }
    set unit [dict get {R_pkg Ohm L_pkg H C_pkg F} [lindex $fields 0]]
    foreach field [lrange $fields 1 end] {
        ibis_value $field $unit $where
    }
}

# Pins are kept with their component and line for the whole-file checks
proc thrupad::read_pin_row {reader_name fields where} {
    upvar 1 $reader_name reader
    if {[llength $fields] != 3} {
        error "$where: \[Pin\] row has [llength $fields] columns, expected 3"
    }
    dict lappend reader pins [list [dict get $reader component] {*}$fields [dict get $reader line]]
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
    variable ibis_columns
    set given [lindex $fields 0]
    set name [string tolower $given]
    if {$name ne "c_comp" && $name ni $model_parameters} {
        error "$where: parameter $given is not known inside a \[Model\]"
    }
    note_once reader $given $where

    if {$name eq "c_comp"} {
        if {[llength $fields] != 4} {
            error "$where: C_comp has [expr {[llength $fields] - 1}] columns, expected 3"
        }
        foreach corner $ibis_columns field [lrange $fields 1 end] {
            set value [ibis_value $field F $where]
            if {$value eq "NA"} {
                if {$corner eq "typ"} {
                    error "$where: C_comp is NA in column typ"
                }
                continue
            }
            if {$value <= 0} {
                error "$where: C_comp $field in column $corner is not positive"
            }
            dict set reader model c_comp $corner $value
        }
        return
    }

    if {[llength $fields] != 2} {
        error "$where: $given takes one value, got [expr {[llength $fields] - 1}]"
    }
    set value [lindex $fields 1]
    if {$name eq "model_type" && $value ni $model_types} {
        error "$where: Model_type $value is not one that this reader knows ([join $model_types {, }])"
    }
    dict set reader model $name $value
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
    dict set reader table [dict create title $title key $key where $where direction 0 rows {}]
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

# Split a finished table into its columns, with voltages rising
proc thrupad::finish_table {reader_name} {
    upvar 1 $reader_name reader
    variable ibis_columns
    set table [dict get $reader table]
    if {$table eq ""} {
        return
    }
    dict set reader table {}
    set label "[dict get $table where]: \[[dict get $table title]\] of [dict get $reader model cell]"
    set rows [dict get $table rows]
    if {[llength $rows] < 2} {
        error "$label has fewer than the 2 rows that IBIS requires"
    }
    if {[dict get $table direction] < 0} {
        set rows [lreverse $rows]
    }

    foreach corner $ibis_columns index {0 1 2} {
        set points {}
        foreach row $rows {
            set current [lindex $row 1 $index]
            if {$current ne "NA"} {
                lappend points [list [lindex $row 0] $current]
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
        dict set reader model [dict get $table key] $corner $points
    }
}

# Checks of a finished model; the header line says which sets the file lacks
proc thrupad::finish_model {reader_name} {
    upvar 1 $reader_name reader
    variable table_sets
    variable set_keys
    variable key_names
    variable driver_types
    set model [dict get $reader model]
    set cell [dict get $model cell]
    set label "[dict get $reader path]:[dict get $reader model_lines $cell]: \[Model\] $cell"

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
        foreach key $required {
            if {![dict exists $model $key]} {
                error "$label of Model_type [dict get $model model_type] has no [dict get $key_names $key]"
            }
        }
    }

    dict set reader models $cell $model
    dict set reader model {}
}

# Whole-file checks: header, components, pins against models
proc thrupad::check_file {reader} {
    variable reserved_models
    set path [dict get $reader path]
    set file [dict get $reader file]
    set models [dict get $reader models]

    foreach {required title} {ibis_ver {IBIS Ver} file_name {File Name} date Date} {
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
        lassign $pin component name signal model
        dict lappend pins_of $component [list $name $signal $model]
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
        lassign $pin component name signal model line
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
    return [dict create file $file models $models]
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

# Read a written file back and print what the user must know of it
proc thrupad::report_ibs {path} {
    variable iv_keywords
    variable ibis_columns
    set read [read_ibs $path]

    set note [subset_note [dict get $read file tables]]
    if {$note ne ""} {
        progress "[file tail $path] is $note"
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

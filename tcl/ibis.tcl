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
    if {$token eq "NA"} {
        return NA
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([TGMkmunpf]?)([A-Za-z]*)$} \
            $token -> number scale letters]} {
        error "$where: '$token' is not a number"
    }
    if {$letters ne "" && $letters ne $unit} {
        error "$where: unit '$letters' of '$token' does not belong in a column of $unit"
    }
    return [expr {$number * [dict get $scale_letters $scale]}]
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

proc thrupad::write_ibs_file {models path kit} {
    set file [dict create \
        file_name [string tolower [file tail $path]] \
        date [clock format [clock seconds] -format %Y-%m-%d] \
        kit $kit]
    set text [ibis_text $models $file]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read an IBIS file written by thrupad into {file {...} models {cell model ...}}
proc thrupad::read_ibs {path} {
    variable ibis_columns
    variable iv_keywords
    variable file_keywords
    variable model_keywords
    variable model_parameters

    if {![file exists $path]} {
        error "IBIS file $path does not exist"
    }
    set file [dict create]
    set models [dict create]
    set model {}
    set section {}
    set ended 0
    set number 0
    set iv_names [dict create]
    foreach {keyword key} $iv_keywords {
        dict set iv_names [string tolower $keyword] $key
    }

    foreach line [split [read_file $path] \n] {
        incr number
        set where "$path:$number"
        set line [string trimright [lindex [split $line |] 0]]
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            error "$where: text after \[End\]"
        }

        # keyword lines
        if {[regexp {^\[([^\]]+)\]\s*(.*)$} $line -> keyword rest]} {
            set keyword [string tolower [string map {_ " "} $keyword]]
            if {$model ne "" && $keyword ni $model_keywords && $keyword ni {model end}} {
                error "$where: keyword \[$keyword\] is not known inside a \[Model\]"
            }
            if {$model eq "" && $keyword ni $file_keywords} {
                error "$where: unknown keyword \[$keyword\]"
            }
            if {$model ne "" && $keyword in {model end}} {
                dict set models [dict get $model cell] $model
                set model {}
            }
            set section $keyword
            switch -- $keyword {
                model {
                    set cell [string trim $rest]
                    if {$cell eq ""} {
                        error "$where: \[Model\] has no name"
                    }
                    set model [dict create cell $cell corners {}]
                }
                end {
                    set ended 1
                }
                {temperature range} - {voltage range} {
                    set fields [regexp -all -inline {\S+} $rest]
                    if {[llength $fields] != 3} {
                        error "$where: \[$keyword\] has [llength $fields] columns, expected 3"
                    }
                    set name [expr {$keyword eq "voltage range" ? "vio" : "temp"}]
                    set unit [expr {$keyword eq "voltage range" ? "V" : "C"}]
                    foreach corner $ibis_columns field $fields {
                        set value [ibis_value $field $unit $where]
                        if {$value ne "NA"} {
                            dict set model corners $corner $name $value
                        }
                    }
                }
                {ibis ver} - {file name} - {file rev} - date - component - manufacturer {
                    dict set file [string map {" " _} $keyword] [string trim $rest]
                }
                pin {
                    if {[regexp -all -inline {\S+} $rest] ne {signal_name model_name}} {
                        error "$where: \[Pin\] columns must be signal_name model_name"
                    }
                }
                default {
                    if {[string trim $rest] ne "" && $keyword ni {source notes disclaimer copyright}} {
                        error "$where: unexpected text after \[$keyword\]"
                    }
                }
            }
            continue
        }

        # rows of the current section
        set fields [regexp -all -inline {\S+} $line]
        if {$model ne "" && [dict exists $iv_names $section]} {
            if {[llength $fields] != 4} {
                error "$where: \[$section\] row has [llength $fields] columns, expected 4"
            }
            set voltage [ibis_value [lindex $fields 0] V $where]
            if {$voltage eq "NA"} {
                error "$where: a voltage cannot be NA"
            }
            set key [dict get $iv_names $section]
            foreach corner $ibis_columns field [lrange $fields 1 end] {
                set current [ibis_value $field A $where]
                if {$current ne "NA"} {
                    set points {}
                    if {[dict exists $model $key $corner]} {
                        set points [dict get $model $key $corner]
                    }
                    lappend points [list $voltage $current]
                    dict set model $key $corner $points
                }
            }
            if {![dict exists $model $key]} {
                dict set model $key {}
            }
            dict incr model ${key}_rows
            continue
        }
        if {$model ne "" && $section eq "model"} {
            set name [string tolower [lindex $fields 0]]
            if {$name eq "c_comp"} {
                if {[llength $fields] != 4} {
                    error "$where: C_comp has [expr {[llength $fields] - 1}] columns, expected 3"
                }
                foreach corner $ibis_columns field [lrange $fields 1 end] {
                    set value [ibis_value $field F $where]
                    if {$value ne "NA"} {
                        dict set model c_comp $corner $value
                    }
                }
                continue
            }
            if {$name ni $model_parameters} {
                error "$where: parameter [lindex $fields 0] is not known inside a \[Model\]"
            }
            if {[llength $fields] != 2} {
                error "$where: [lindex $fields 0] takes one value, got [expr {[llength $fields] - 1}]"
            }
            dict set model $name [lindex $fields 1]
            continue
        }
        switch -- $section {
            package {
                if {[llength $fields] != 4 || [lindex $fields 0] ni {R_pkg L_pkg C_pkg}} {
                    error "$where: \[Package\] row must be R_pkg, L_pkg or C_pkg with three columns"
                }
                set unit [dict get {R_pkg Ohm L_pkg H C_pkg F} [lindex $fields 0]]
                foreach field [lrange $fields 1 end] {
                    ibis_value $field $unit $where
                }
            }
            pin {
                if {[llength $fields] != 3} {
                    error "$where: \[Pin\] row has [llength $fields] columns, expected 3"
                }
                dict lappend file pins $fields
            }
            source - notes - disclaimer - copyright {}
            default {
                error "$where: unexpected line in \[$section\]"
            }
        }
    }
    if {!$ended} {
        error "$path:$number: the file has no \[End\]"
    }
    foreach required {{ibis_ver} {file_name} date} {
        if {![dict exists $file $required]} {
            error "$path: keyword \[[string map {_ " "} $required]\] is missing"
        }
    }
    if {[dict exists $file manufacturer] && [regexp {\(kit (\S+)\)} [dict get $file manufacturer] -> kit]} {
        dict set file kit $kit
    } else {
        error "$path: \[Manufacturer\] does not name the kit"
    }

    # check each model against its pin and sort each table
    dict for {cell model} $models {
        if {![dict exists $model model_type]} {
            error "$path: \[Model\] $cell has no Model_type"
        }
        foreach {keyword key} $iv_keywords {
            if {![dict exists $model $key]} {
                continue
            }
            set rows [dict get $model ${key}_rows]
            dict unset model ${key}_rows
            dict for {corner points} [dict get $model $key] {
                if {[llength $points] != $rows} {
                    error "$path: \[$keyword\] of $cell has NA in only some rows of column $corner"
                }
                dict set model $key $corner [lsort -real -index 0 $points]
            }
        }
        dict set models $cell $model
    }
    return [dict create file $file models $models]
}

# Peer IBIS readers and spicelib
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench iv.tcl]
source [file join $test_root bench ccomp.tcl]
source [file join $test_root bench transient.tcl]

set python [file join $test_root build venv bin python]
set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}

# Run a peer script and return its lines; a missing venv fails
proc peer {script args} {
    if {![file executable $::python]} {
        error "$::python is missing: make test sets up build/venv"
    }
    set errors [file join [scratch peer_stderr] stderr.txt]
    if {[catch {exec $::python [file join $::test_root tests $script] {*}$args 2>$errors} output]} {
        set lines [split [string trim [thrupad::read_file $errors]] \n]
        error "$script $args: [lindex $lines end]"
    }
    return [split [string trim $output] \n]
}

# A range or C_comp row as pyibis-ami gives it: once min or max holds a value,
# it fills an NA column from typ, as IBIS prescribes for a simulator
proc peer_row {peer row} {
    lassign $row typ low high
    if {$peer ne "pyibis-ami" || ($low eq "NA" && $high eq "NA")} {
        return $row
    }
    lmap value $row {expr {$value eq "NA" ? $typ : $value}}
}

# The same lines as peer_ibis.py prints for a peer, from the Tcl reader
proc tcl_lines {path peer} {
    set lines {}
    dict for {cell model} [dict get [thrupad::read_ibs $path] models] {
        lappend lines "model $cell [dict get $model model_type]"
        foreach {label key} {voltage vio temperature temp} {
            set row {}
            foreach corner {typ min max} {
                lappend row [expr {[dict exists $model corners $corner $key]
                    ? [dict get $model corners $corner $key] : "NA"}]
            }
            lappend lines "range $label [join [peer_row $peer $row]]"
        }
        if {[dict exists $model c_comp]} {

            # columns hold values by value, so each names its corner
            set columns {typ typ min min max max}
            if {[dict exists $model c_comp_corners]} {
                set columns [dict get $model c_comp_corners]
            }
            lappend lines "c_comp [join [peer_row $peer [lmap column {typ min max} {
                set corner [dict get $columns $column]
                expr {[dict exists $model c_comp $corner] ? [dict get $model c_comp $corner] : "NA"}
            }]]]"
        }
        foreach key {vinl vinh} {
            if {[dict exists $model $key typ]} {
                lappend lines "$key [dict get $model $key typ]"
            }
        }
        foreach table {pulldown pullup gnd_clamp power_clamp} {
            if {![dict exists $model $table typ]} {
                continue
            }
            set index 0
            foreach point [dict get $model $table typ] {
                set row [list [lindex $point 0]]
                foreach corner {typ min max} {
                    lappend row [expr {[dict exists $model $table $corner]
                        ? [lindex [dict get $model $table $corner] $index 1] : "NA"}]
                }
                lappend lines "row $table [join $row]"
                incr index
            }
        }

        # [Ramp] as slopes
        if {[dict exists $model ramp]} {
            foreach edge {rising falling} {
                set row {}
                foreach corner {typ min max} {
                    if {[dict exists $model ramp $corner]} {
                        lassign [dict get $model ramp $corner $edge] dv dt
                        lappend row [expr {$dv / $dt}]
                    } else {
                        lappend row NA
                    }
                }
                lappend lines "ramp $edge [join $row]"
            }
            lappend lines "ramp load [dict get $model r_load]"
        }

        # waveform tables, which only eda-ibis-parser reads
        if {$peer ne "eda-ibis-parser"} {
            continue
        }
        foreach edge {rising falling} {
            if {![dict exists $model $edge typ]} {
                continue
            }
            set number 0
            foreach waveform [dict get $model $edge typ] {
                set fixture "[dict get $waveform r_fixture] [dict get $waveform v_fixture]"
                set index 0
                foreach point [dict get $waveform points] {
                    set row [lindex $point 0]
                    foreach corner {typ min max} {
                        lappend row [expr {[dict exists $model $edge $corner]
                            ? [lindex [dict get [lindex [dict get $model $edge $corner] $number] points] $index 1]
                            : "NA"}]
                    }
                    lappend lines "wave $edge [expr {$number + 1}] $fixture [join $row]"
                    incr index
                }
                incr number
            }
        }
    }
    return $lines
}

# Lines of the two readers that differ, numbers to 1e-12 relative; warnings are left out
proc differences {ours theirs} {
    set theirs [lsearch -all -inline -not -glob $theirs {warning *}]
    if {[llength $ours] != [llength $theirs]} {
        return [list "[llength $ours] lines against [llength $theirs]"]
    }
    set found {}
    foreach a $ours b $theirs {
        set fields_a [split $a]
        set fields_b [split $b]
        set same [expr {[llength $fields_a] == [llength $fields_b]}]
        foreach x $fields_a y $fields_b {
            if {!$same} {
                break
            }
            if {[string is double -strict $x] && [string is double -strict $y]} {
                set same [expr {abs($x - $y) <= 1e-12 * max(abs($x), abs($y))}]
            } else {
                set same [expr {$x eq $y}]
            }
        }
        if {!$same} {
            lappend found "ours '$a', theirs '$b'"
        }
    }
    return $found
}

# Written files: both pads with the extracted table sets, the I-V stage alone, and the committed
# case with the hand-made waveforms as a complete file
proc written_files {} {
    if {[info exists ::written]} {
        return $::written
    }
    test_kit
    set folder [scratch peers]
    set ::written [list \
        [thrupad::write_ibs -cells $::cells -out [file join $folder full.ibs]] \
        [thrupad::write_ibs -cells $::cells -out [file join $folder iv.ibs] -tables iv]]
    lappend ::written [thrupad::write_ibs_file [list [vt_model]] [file join $folder out16.ibs] ihp-sg13g2]
    return $::written
}

proc peer_check {peer {files {}}} {
    set result {}
    if {![llength $files]} {
        set files [written_files]
    }
    foreach path $files {
        set ours [tcl_lines $path $peer]
        if {[catch {peer peer_ibis.py $peer $path} theirs]} {
            lappend result "[file tail $path]: $theirs"
            continue
        }
        foreach difference [differences $ours $theirs] {
            lappend result "[file tail $path]: $difference"
        }
        if {![llength [lsearch -all -glob $theirs {row *}]]} {
            lappend result "[file tail $path]: no table rows read"
        }
    }
    return $result
}

test compare-equal {equal dumps give no difference} -body {
    differences {{row pulldown -3.3 -0.05 NA NA}} {{row pulldown -3.3 -0.05 NA NA} {warning x}}
} -result {}

test compare-number {a number off in its seventh digit is a difference} -body {
    differences {{c_comp 3.71063e-13 NA NA}} {{c_comp 3.710631e-13 NA NA}}
} -result {{ours 'c_comp 3.71063e-13 NA NA', theirs 'c_comp 3.710631e-13 NA NA'}}

test compare-na {NA against a number is a difference} -body {
    llength [differences {{range voltage 3.3 NA NA}} {{range voltage 3.3 3.3 NA}}]
} -result 1

test compare-count {a missing line is a difference} -body {
    differences {{row pullup 0 0 NA NA} {row pullup 1 1 NA NA}} {{row pullup 0 0 NA NA}}
} -result {{2 lines against 1}}

test eda-ibis-parser {eda-ibis-parser reads every written file with the Tcl reader's numbers} -body {
    peer_check eda-ibis-parser
} -result {}

test pyibis-ami {pyibis-ami reads every written file with the Tcl reader's numbers} -body {
    peer_check pyibis-ami
} -result {}

test pyibis-ami-complete {pyibis-ami reads every complete written file with the Tcl reader's numbers} -body {
    set complete {}
    foreach path [written_files] {
        if {[dict get [thrupad::read_ibs $path] file tables] eq $thrupad::table_sets} {
            lappend complete $path
        }
    }
    list [lmap path $complete {file tail $path}] [peer_check pyibis-ami $complete]
} -result {{full.ibs out16.ibs} {}}

# The CI sample at typ, min and max, with C_comp by value and Vinl and Vinh in [Model Spec]
proc three_corner_file {} {
    if {![info exists ::three_corners]} {
        test_kit
        set ::three_corners [thrupad::write_ibs -cells $::cells -corners {typ min max} -jobs 4 \
            -out [file join [scratch peers_three] three.ibs]]
    }
    return $::three_corners
}

test pyibis-ami-three-corners {pyibis-ami reads the CI sample at three corners with the Tcl reader's numbers} -body {
    peer_check pyibis-ami [list [three_corner_file]]
} -result {}

test eda-ibis-parser-three-corners {eda-ibis-parser reads the CI sample at three corners with the Tcl reader's numbers} -body {
    peer_check eda-ibis-parser [list [three_corner_file]]
} -result {}

test pyibis-ami-left-out {pyibis-ami reads the CI sample with column min of the I/O pad left out with the Tcl reader's numbers} -body {
    test_kit
    set path [thrupad::write_ibs -cells $::cells -corners {typ min max} -jobs 4 \
        -leave_out {{sg13g2_IOPadInOut30mA min}} -out [file join [scratch peers_left_out] left.ibs]]
    peer_check pyibis-ami [list $path]
} -result {}

test peer-garbled {a file without [End] fails in both peers} -body {
    set path [file join [scratch peers_garbled] garbled.ibs]
    write_text $path [string map {{[End]} {}} [thrupad::read_file [lindex [written_files] 0]]]
    lmap peer {eda-ibis-parser pyibis-ami} {catch {peer peer_ibis.py $peer $path}}
} -result {1 1}

test peers-predicted {both peers read a predicted file with the Tcl reader's numbers} -body {
    test_kit
    thrupad::train -cell sg13g2_IOPadTriOut4mA -samples 6
    set path [file join [scratch peers_predicted] tri.ibs]
    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out $path
    list [peer_check eda-ibis-parser [list $path]] [peer_check pyibis-ami [list $path]]
} -result {{} {}}

# Elements before .control as {name nodes value}, read from the deck text
proc deck_elements {text} {
    set elements {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.control} $line]} {
            break
        }

        # top level only, as spicelib lists it
        if {[regexp -nocase {^\.subckt\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
        if {$inside || ![regexp {^[A-Za-z]} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        switch -- [string index $name 0] {
            X { lappend elements [list $name [lrange $fields 1 end-1] [lindex $fields end]] }
            default { lappend elements [list $name [lrange $fields 1 2] [lrange $fields 3 end]] }
        }
    }
    return $elements
}

# Elements as spicelib reads them
proc spicelib_elements {path} {
    set elements {}
    foreach line [peer peer_decks.py $path] {
        if {[regexp {^element (\S+) (.*?) = (.*)$} $line -> name nodes value]} {
            lappend elements [list $name $nodes $value]
        }
    }
    return $elements
}

# Every deck that the extraction, the benches and playback write for both pads
proc generated_decks {} {
    set kit [test_kit]
    set folder [scratch peer_decks]
    set header [write_text [file join $folder header.lib] "* corner header\n"]
    set netlist [dict get $kit netlist]
    set paths {}
    foreach cell $::cells {
        set session [thrupad::pad_session $kit $cell typ {iv ccomp vt}]
        lappend paths [write_text [file join $folder pad_$cell.sp] [dict get $session deck]]
        set model [dict create cell $cell model_type [dict get [thrupad::pad $kit $cell] type]]
        lappend paths [write_text [file join $folder iv_$cell.sp] \
            [iv::deck $model {-1.0 0.5 2.0} $header $netlist 1.2 3.3]]
        lassign [ccomp::deck $model 3.3 $header $netlist 1.2] text
        lappend paths [write_text [file join $folder ccomp_$cell.sp] $text]
        set runs [dict create [transient::run_key rising 50.0 0.0] 6e-9 [transient::run_key falling 50.0 3.3] 6e-9]
        lassign [transient::deck $model $runs $header $netlist 1.2 3.3] text
        lappend paths [write_text [file join $folder transient_$cell.sp] $text]
        set load [thrupad::load_settings {Rf 1k Cf 10p}]
        lassign [transient::load_deck $model $load $header $netlist 1.2 3.3 {rising 6e-9 falling 6e-9}] text
        lappend paths [write_text [file join $folder load_$cell.sp] $text]
    }

    # behavioural buffer and transistor pad of playback, on the committed Out16mA tables
    set model [case_model]
    set ports [dict get [thrupad::pad $kit sg13g2_IOPadOut16mA] ports]
    set supplies {temp 25 vdd 1.2 vio 3.3}
    set load [thrupad::load_settings {Rf 50 Vf 0 Cf 5p}]
    lappend paths [write_text [file join $folder buffer.sp] \
        [thrupad::playback_deck $model typ rising $load 6e-9 $ports $supplies]]
    lappend paths [write_text [file join $folder playback.sp] \
        [thrupad::playback_deck $model typ falling $load 6e-9 $ports $supplies \
            "[thrupad::deck_libraries $kit typ]\n.include $netlist"]]
    return $paths
}

test spicelib-decks {spicelib reads every element of the generated decks with its nodes} -body {
    set result {}
    foreach path [generated_decks] {
        set ours [lmap element [deck_elements [thrupad::read_file $path]] {lrange $element 0 1}]
        set theirs [lmap element [spicelib_elements $path] {lrange $element 0 1}]
        if {$ours ne $theirs || ![llength $ours]} {
            lappend result "[file tail $path]: ours {$ours}, spicelib {$theirs}"
        }
    }
    set result
} -result {}

test spicelib-values {spicelib reads the supplies and the pad instance of an extraction deck} -body {
    set path [lindex [generated_decks] 5]
    set values {}
    foreach element [spicelib_elements $path] {
        lassign $element name nodes value
        if {$name in {VVDD VIOVDD XPAD}} {
            lappend values $name $value
        }
    }
    set values
} -result {VVDD 1.2 VIOVDD 3.3 XPAD sg13g2_IOPadTriOut4mA}

cleanupTests

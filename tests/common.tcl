# Shared test set-up

package require tcltest
namespace import ::tcltest::*

set test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $test_root
package require thrupad
set thrupad::build_root [file join $test_root build test]

# Make the build folder before the first test, because tcltest lists the
# working folder then and would report a build folder made later as left behind.
file mkdir $thrupad::build_root

# Return the kit, loaded once per test file
proc test_kit {} {
    if {![info exists ::test_kit_dict]} {
        set ::test_kit_dict [thrupad::kit ihp-sg13g2]
    }
    return $::test_kit_dict
}

# Write a test file, as UTF-8 or with encoding binary as the bytes that read_file gave
proc write_text {path text {encoding utf-8}} {
    file mkdir [file dirname $path]
    return [thrupad::write_file $path $text $encoding]
}

# Run a script under another system encoding
proc with_system_encoding {name script} {
    set saved [encoding system]
    encoding system $name
    try {
        uplevel 1 $script
    } finally {
        encoding system $saved
    }
}

proc scratch {name} {
    set path [file join $::test_root build test scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Number pairs of a committed table file
proc case_pairs {path} {
    set pairs {}
    foreach line [split [thrupad::read_file $path] \n] {
        if {[regexp {^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$} $line -> x y]} {
            lappend pairs [list $x $y]
        }
    }
    return $pairs
}

# model dict from the committed tables of the 16 mA output pad
proc out16_model {} {
    set folder [file join $::test_root tests cases out16]
    set model [dict create cell sg13g2_IOPadOut16mA model_type Output \
        corners [dict create typ [dict create vio 3.3 temp 25]]]
    foreach line [split [thrupad::read_file [file join $folder typ.c_comp.txt]] \n] {
        if {[regexp {^\s*([-+0-9.eE]+)\s*$} $line -> value]} {
            dict set model c_comp typ $value
        }
    }
    foreach name {pulldown pullup} {
        dict set model $name typ [case_pairs [file join $folder typ.$name.txt]]
    }
    return $model
}

# The out16 model with every committed table of the case: I-V, C_comp, waveforms and [Ramp]
proc case_model {} {
    set folder [file join $::test_root tests cases out16]
    set model [out16_model]
    foreach edge {rising falling} {
        set tables {}
        foreach v_fixture {0 3.3} {
            set points [case_pairs [file join $folder typ.$edge.50ohm_${v_fixture}V.txt]]
            lappend tables [dict create r_fixture 50.0 v_fixture $v_fixture points $points]
        }
        dict set model $edge typ $tables
    }
    foreach line [split [thrupad::read_file [file join $folder typ.ramp.txt]] \n] {
        if {[regexp {^(rising|falling)\s+(\S+)\s+(\S+)$} $line -> edge dv dt]} {
            dict set model ramp typ $edge [list $dv $dt]
        }
    }
    dict set model r_load 50.0
    return $model
}

# Waveform dict of hand-made times (ns) and pad voltages
proc hand_waveform {v_fixture times voltages} {
    set points [lmap time $times voltage $voltages {list [expr {$time * 1e-9}] $voltage}]
    return [dict create r_fixture 50.0 v_fixture $v_fixture points $points]
}

# The out16 model with hand-made waveforms and [Ramp] at typ, into 50 ohm to 0 V and to 3.3 V.
# Each waveform starts and ends within 0.1 % of its swing of the operating points of the
# committed I-V tables (0, 0.776, 2.52 and 3.3 V), as the reader's end-point check needs.
proc vt_model {} {
    set model [out16_model]
    set times {0 0.2 0.4 0.6 0.8 1.0 1.5 3.0}
    dict set model rising typ [list \
        [hand_waveform 0.0 $times {0 0.001 0.05 0.3 0.6 0.72 0.77 0.776}] \
        [hand_waveform 3.3 $times {2.52 2.521 2.56 2.8 3.1 3.25 3.29 3.3}]]
    dict set model falling typ [list \
        [hand_waveform 0.0 $times {0.776 0.775 0.75 0.5 0.2 0.05 0.005 0}] \
        [hand_waveform 3.3 $times {3.3 3.299 3.25 3.0 2.7 2.6 2.53 2.52}]]
    dict set model ramp typ {rising {0.99 0.36e-9} falling {0.978 0.34e-9}}
    dict set model r_load 50.0
    return $model
}

# IBIS file of the 16 mA pad alone, from the committed tables and the hand-made waveforms,
# complete or with the given table sets
proc written_file {name {tables {}}} {
    set path [file join [scratch ibis_$name] $name.ibs]
    set model [vt_model]
    if {[llength $tables]} {
        set model [subset_model $model $tables]
    }
    thrupad::write_ibs_file [list $model] $path ihp-sg13g2 $tables
    return $path
}

# A model without the keys of the table sets that tables leaves out
proc subset_model {model tables} {
    foreach set $thrupad::table_sets {
        if {$set ni $tables} {
            set model [dict remove $model {*}[dict get $thrupad::set_keys $set]]
        }
    }
    if {"vt" ni $tables} {
        dict unset model r_load
    }
    return $model
}

# Copy of a written file with one match of a line pattern replaced
proc garbled {name pattern replacement {tables {}}} {
    set path [written_file $name $tables]
    set text [thrupad::read_file $path]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "garbled $name: pattern matched $count times"
    }
    write_text $path $text
    return $path
}

# Corner header of the typ column for bench runs, with the kit's own sections
proc typ_header {folder} {
    set models [dict get [test_kit] models]
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp 25"
    return [write_text [file join $folder header.spice] [join $lines \n]\n]
}

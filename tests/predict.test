# Training and prediction on a trained receiver

source [file join [file dirname [info script]] common.tcl]

thrupad::kit ihp-sg13g2
set cell sg13g2_IOPadIn

# Train the receiver once; its six-point session takes about 3 s
proc trained_fit {} {
    if {![info exists ::trained_result]} {
        puts "predict.test: training $::cell on six points"
        set ::trained_result [thrupad::train -cell $::cell -samples 6 -jobs 1]
    }
    return [dict get $::trained_result path]
}

# Run a script with the build folder moved to a scratch folder
proc with_build_root {folder script} {
    set saved $thrupad::build_root
    set thrupad::build_root $folder
    try {
        uplevel 1 $script
    } finally {
        set thrupad::build_root $saved
    }
}

# Run a script and return what it printed on stdout and its result
proc captured {script} {
    set channel [file tempfile path]
    set saved [file tempfile saved_path]
    close $saved
    try {
        chan push stdout [list apply {{channel command handle args} {
            switch -- $command {
                initialize {return {initialize finalize write}}
                finalize {return}
                write {puts -nonewline $channel [lindex $args 0]; return {}}
            }
        }} $channel]
        set result [uplevel 1 $script]
    } finally {
        chan pop stdout
        close $channel
    }
    set text [thrupad::read_file $path]
    file delete $path $saved_path
    return [list $text $result]
}

test predict-box-edge {a supply at the box edge 3.6 V is predicted and 3.601 V is refused with the box} -body {
    trained_fit
    set model [thrupad::predict -cell $cell -vdd 3.6 -temp 25]
    set refused [catch {thrupad::predict -cell $cell -vdd 3.601 -temp 25} message]
    list [dict get $model corners typ vio] [expr {[dict get $model c_comp typ] > 0}] $refused \
        [string match "*3.601 V lies outside the training box of 3 V to 3.6 V and -40 C to 125 C*" $message]
} -result {3.6 1 1 1}

test predict-low-edge {3.0 V is predicted and 2.999 V is refused} -body {
    trained_fit
    list [dict get [thrupad::predict -cell $cell -vdd 3.0 -temp -40] corners typ vio] \
        [catch {thrupad::predict -cell $cell -vdd 2.999 -temp -40}]
} -result {3.0 1}

test predict-temperature-flags {125 C gives no flag, 125.1 C both the surrogate and the model flag} -body {
    trained_fit
    set inside [thrupad::predict -cell $cell -vdd 3.3 -temp 125]
    set outside [thrupad::predict -cell $cell -vdd 3.3 -temp 125.1]
    list [dict exists $inside flags] [lmap flag [dict get $outside flags] {lindex [split $flag :] 0}]
} -result {0 {{surrogate extrapolation} {model extrapolation}}}

test predict-missing-fit {a cell with no fit fails with the train command} -body {
    set folder [scratch predict_missing]
    with_build_root $folder {
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} message
    }
    list [string match "no surrogate fit of $cell at typ (* does not exist): run thrupad::train -cell $cell -corner typ -samples 10 first" $message] \
        [string match "*[file join $folder surrogate $cell typ.fit]*" $message]
} -result {1 1}

test predict-garbled-fit {a fit that is not a dict, and one with a coefficient that is not a number, fail with the path} -body {
    set text [thrupad::read_file [trained_fit]]
    set folder [scratch predict_garbled]
    set path [file join $folder surrogate $cell typ.fit]
    with_build_root $folder {
        write_text $path "# garbled\n\{format $thrupad::fit_format cell\n"
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} first
        regsub {(coefficients \{\{)[-0-9.e]+} $text {\1x1.5} bad
        write_text $path $bad
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} second
    }
    list [string match "surrogate fit $path does not parse as a $thrupad::fit_format dict: run thrupad::train*" $first] \
        [string match "surrogate fit $path does not parse: 'x1.5' in series * is not a number" $second] \
        [expr {$bad ne $text}]
} -result {1 1 1}

test predict-fit-corner-values {a fit trained with another core supply than its corner has now fails with the train command} -body {
    set body [join [lsearch -all -inline -not -regexp [split [thrupad::read_file [trained_fit]] \n] {^\s*#}] \n]
    set folder [scratch predict_corner_values]
    set path [file join $folder surrogate $cell typ.fit]
    dict set body corner_values vdd 1.08
    with_build_root $folder {
        write_text $path $body
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} message
    }
    string match "surrogate fit $path was trained with other sections, core supply or corner values than corner typ*run thrupad::train -cell $cell -corner typ*" $message
} -result 1

test predict-series-terms {a series whose terms do not match its coefficients, and one without terms, fail with the path} -body {
    set text [thrupad::read_file [trained_fit]]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    set folder [scratch predict_series_terms]
    set path [file join $folder surrogate $cell typ.fit]
    set terms [dict get $body series power_clamp terms]
    with_build_root $folder {
        set longer $body
        dict set longer series power_clamp terms [concat $terms t3]
        write_text $path "# one term too many\n$longer\n"
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} first
        set bare $body
        dict unset bare series power_clamp terms
        write_text $path "# no terms\n$bare\n"
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} second
    }
    list $terms [string match "surrogate fit $path does not parse: series power_clamp has a point with 3 coefficients for 4 terms" $first] \
        [string match "surrogate fit $path does not parse: series power_clamp has no terms" $second]
} -result {{1 t t2} 1 1}

test predict-other-kit {a fit whose kit key differs from the loaded kit's fails with the train command} -body {
    set text [thrupad::read_file [trained_fit]]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    set key [dict get $body kit_key]
    set folder [scratch predict_other_kit]
    set path [file join $folder surrogate $cell typ.fit]
    with_build_root $folder {
        dict set body kit_key [string map {a b} $key]
        write_text $path "# copy with another kit key\n$body\n"
        catch {thrupad::predict -cell $cell -vdd 3.3 -temp 25} message
    }
    list [expr {[dict get $body kit_key] ne $key}] \
        [string match "surrogate fit $path was trained on another kit netlist*run thrupad::train -cell $cell*" $message]
} -result {1 1}

test training-loop-against-deck {a training point agrees with a separate deck at that point to six digits} -body {
    trained_fit
    set kit [thrupad::current]
    set points [thrupad::design_points 6]
    set session [thrupad::training_session $kit $cell typ $points]
    set folder [lindex [thrupad::run_sessions [list $session] 1] 0]
    set samples [thrupad::training_samples $kit $cell typ $points $folder]

    # point 4 is 3.15 V and 70 C, inside the loop after four other points
    set sample [lindex $samples 4]
    set point [dict create vio 3.15 temp 70.0]
    set direct [dict get [thrupad::extract_models $kit [list $cell] typ {iv ccomp thresholds} 1 $point] $cell]
    set worst 0.0
    set compared 0
    foreach table {gnd_clamp power_clamp} {
        lassign [dict get $sample dense $table] voltages currents
        lassign [dict get $direct dense typ iv $table] direct_voltages direct_currents
        if {$voltages ne $direct_voltages} {
            error "$table: the training axis differs from the direct one"
        }
        foreach current $currents direct_current $direct_currents {
            set worst [expr {max($worst, abs($current - $direct_current) / max(abs($direct_current), 1e-6))}]
            incr compared
        }
    }
    list [lindex $points 4] $compared [expr {$worst < 1e-5}] \
        [expr {abs([dict get $sample c_comp] - [dict get $direct c_comp typ]) / [dict get $direct c_comp typ] < 1e-5}] \
        [expr {abs([dict get $sample vinl] - [dict get $direct vinl typ]) < 1e-6}] \
        [expr {abs([dict get $sample vinh] - [dict get $direct vinh typ]) < 1e-6}]
} -result {{3.15 70.0} 1082 1 1 1 1}

test extract-own-point-flag {an extraction at 130 C carries the model flag in its result, its log and the IBIS comment} -body {
    lassign [captured {thrupad::extract -cell $cell -vdd 3.3 -temp 130 -tables {iv ccomp thresholds} -jobs 1}] log model
    set path [file join [scratch own_point_flag] in130.ibs]
    thrupad::write_ibs_checked [list $model] $path ihp-sg13g2 {iv ccomp thresholds}
    set text [thrupad::read_file $path]
    set flag "model extrapolation: 130 C lies outside the kit's characterised range of -40 C to 125 C"
    list [dict get $model flags] \
        [string match "*$cell typ at 3.3 V 130 C: $flag*" $log] \
        [llength [regexp -all -inline -line "^\\| $flag\$" $text]] \
        [regexp -line {^\[Temperature Range\]\s+130} $text]
} -result [list [list "model extrapolation: 130 C lies outside the kit's characterised range of -40 C to 125 C"] 1 1 1]

# Train the 3-state pad once; its six-point session takes about 30 s
proc trained_driver {} {
    if {![info exists ::driver_fit]} {
        puts "predict.test: training sg13g2_IOPadTriOut4mA on six points"
        set ::driver_fit [dict get [thrupad::train -cell sg13g2_IOPadTriOut4mA -samples 6] path]
    }
    return $::driver_fit
}

test predict-wave-term-width {a driver fit whose waveform rows do not match its waveform terms fails with the path} -body {
    set body [join [lsearch -all -inline -not -regexp [split [thrupad::read_file [trained_driver]] \n] {^\s*#}] \n]
    set folder [scratch predict_wave_terms]
    set path [file join $folder surrogate sg13g2_IOPadTriOut4mA typ.fit]
    dict set body wave_terms {1 v t vt}
    with_build_root $folder {
        write_text $path $body
        catch {thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.3 -temp 25} message
    }
    list [llength [dict get $body terms]] [string match "surrogate fit $path does not parse: a value of waveform * is not 4 numbers" $message]
} -result {5 1}

test predict-out-file {predict -out writes a typ-only file at the point, which reads back with its tables} -body {
    trained_driver
    set path [file join [scratch predict_out] tri.ibs]
    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out $path
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadTriOut4mA]
    set text [thrupad::read_file $path]
    list [dict get $model corners typ vio] [dict get $model corners typ temp] [dict exists $model corners min] \
        [llength [dict get $model rising typ]] [llength [dict get $model falling typ]] \
        [dict exists $model ramp typ rising] [dict exists $model pulldown min] \
        [regexp -line {^\| sg13g2_IOPadTriOut4mA: predicted by the thru-pad surrogate from 6 training samples} $text] \
        [regexp -line {^\| typ: sections mos_tt dio_tt res_typ, pad supply 3.15 V, core supply 1.2 V, 85 C$} $text]
} -result {3.15 85 0 2 2 1 0 1 1}

# Pad voltage where a held state's summed tables meet a resistor to v_fixture,
# by bisection on the table sum
proc hand_operating_point {model state r_fixture v_fixture} {
    set vcc [dict get $model corners typ vio]
    set driver [dict get {low pulldown high pullup} $state]
    set low -1.0
    set high [expr {$vcc + 1.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set current [thrupad::interp [dict get $model $driver typ] \
            [expr {$driver eq "pullup" ? $vcc - $middle : $middle}]]
        set current [expr {$current + [thrupad::interp [dict get $model gnd_clamp typ] $middle]
            + [thrupad::interp [dict get $model power_clamp typ] [expr {$vcc - $middle}]]}]
        set balance [expr {$current + ($middle - $v_fixture) / $r_fixture}]
        if {$balance > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

test predict-end-points-hand {the predicted tables start and end at the load-line points of the predicted I-V tables} -body {
    trained_driver
    set model [thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85]
    set worst 0.0
    foreach edge {rising falling} {
        lassign [dict get {rising {low high} falling {high low}} $edge] from to
        foreach table [dict get $model $edge typ] {
            set points [dict get $table points]
            set r_fixture [dict get $table r_fixture]
            set v_fixture [dict get $table v_fixture]
            set start [hand_operating_point $model $from $r_fixture $v_fixture]
            set end [hand_operating_point $model $to $r_fixture $v_fixture]
            set worst [expr {max($worst, abs([lindex $points 0 1] - $start), abs([lindex $points end 1] - $end))}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

test predict-playback {a predicted file at 3.15 V and 85 C plays back against the transistor pad within 10 % in both fixtures} -body {
    trained_driver
    set path [file join [scratch predict_playback] tri.ibs]
    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out $path
    lmap fixture {{Rf 50 Vf 0} {Rf 50 Vf 3.15}} {
        set result [thrupad::playback $path -cell sg13g2_IOPadTriOut4mA -fixture $fixture -jobs 2]
        if {[dict get $result point] ne {vio 3.15 temp 85}} {
            error "played back at [dict get $result point]"
        }
        puts "predict.test: playback into $fixture: worst [format %.3f [dict get $result worst_pct]] %\
            ([dict get $result worst])"
        expr {[dict get $result worst_pct] < 10.0}
    }
} -result {1 1}

test playback-temperature-na {a file with [Temperature Range] NA fails playback before any run} -body {
    trained_driver
    set folder [scratch playback_temperature_na]
    set path [file join $folder tri.ibs]
    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out $path
    regsub -line {^\[Temperature Range\].*$} [thrupad::read_file $path] {[Temperature Range] NA            NA            NA} text
    write_text $path $text
    catch {thrupad::playback $path -cell sg13g2_IOPadTriOut4mA -fixture {Rf 50 Vf 0}} message
    set message
} -result {sg13g2_IOPadTriOut4mA: [Temperature Range] is NA in column typ, so the transistor pad has no temperature to run at}

# Train the 3-state pad at min and max once, in one pool. A failed
# training is kept and raised again by every test that needs it, so that no
# test falls back on a fit left from an earlier run.
proc trained_corners {} {
    trained_driver
    if {![info exists ::corner_training]} {
        try {
            puts "predict.test: training sg13g2_IOPadTriOut4mA at min and max on six points"
            set fits {}
            dict for {corner cells} [thrupad::train_corners [thrupad::current] sg13g2_IOPadTriOut4mA {min max} 6 2] {
                dict set fits $corner [dict get $cells sg13g2_IOPadTriOut4mA path]
            }
            set ::corner_training [list ok $fits]
        } on error message {
            set ::corner_training [list failed $message]
        }
    }
    lassign $::corner_training status value
    if {$status ne "ok"} {
        error "training of sg13g2_IOPadTriOut4mA at min and max failed: $value"
    }
    return $value
}

# Worst I-V difference of a table from a reference, in percent of
# max(|I|, 2 mA) of the reference, at the rows of both
proc iv_difference {table reference} {
    set worst 0.0
    foreach point [concat $table $reference] {
        set voltage [lindex $point 0]
        set expected [thrupad::interp $reference $voltage]
        set difference [expr {abs([thrupad::interp $table $voltage] - $expected)}]
        set worst [expr {max($worst, 100.0 * $difference / max(abs($expected), 2e-3))}]
    }
    return $worst
}

# Worst difference of a waveform from a reference, in percent of the
# reference's swing, at the times of both
proc wave_difference {points reference} {
    set swing [expr {abs([lindex $reference end 1] - [lindex $reference 0 1])}]
    set worst 0.0
    foreach point [concat $points $reference] {
        set time [lindex $point 0]
        set difference [expr {abs([thrupad::interp $points $time] - [thrupad::interp $reference $time])}]
        set worst [expr {max($worst, 100.0 * $difference / $swing)}]
    }
    return $worst
}

# Compare one column of a model with a single-corner prediction: the worst
# figure of each kind in percent, as {iv wave ramp c_comp}
proc column_difference {model corner single single_corner} {
    set iv 0.0
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        set iv [expr {max($iv, [iv_difference [dict get $model $table $corner] \
            [dict get $single $table $single_corner]])}]
    }
    set wave 0.0
    foreach edge {rising falling} {
        set tables [dict get $model $edge $corner]
        set references [dict get $single $edge $single_corner]
        if {[llength $tables] != [llength $references]} {
            error "$edge: [llength $tables] waveform tables against [llength $references]"
        }
        foreach table $tables reference $references {
            set wave [expr {max($wave, [wave_difference [dict get $table points] [dict get $reference points]])}]
        }
    }
    set ramp 0.0
    foreach edge {rising falling} {
        foreach value [dict get $model ramp $corner $edge] expected [dict get $single ramp $single_corner $edge] {
            set ramp [expr {max($ramp, 100.0 * abs($value - $expected) / $expected)}]
        }
    }
    set expected [dict get $single c_comp $single_corner]
    set c_comp [expr {100.0 * abs([dict get $model c_comp $corner] - $expected) / $expected}]
    return [list $iv $wave $ramp $c_comp]
}

# Bounds of column_difference. The two files place their I-V rows apart,
# each within 0.25 % of max(|I|, 2 mA) of the same dense table, and a
# waveform's end voltages are the operating points of its own file's rows.
# On the 4 mA pad into 50 ohm to 0 V, whose swing is 0.16 V to 0.23 V, that
# moves an end voltage by up to 0.5 % of the swing. [Ramp] spans both end
# voltages, so it gets twice the waveform bound; the file holds C_comp to
# five significant digits.
set column_bounds {0.6 0.6 1.2 0.005}

# Check each figure against its bound, 1 where it is met
proc within_bounds {figures} {
    lmap figure $figures bound $::column_bounds {expr {$figure <= $bound}}
}

# Format the figures of column_difference
proc figure_text {figures} {
    join [lmap name {I-V waveform [Ramp] C_comp} figure $figures {format "%s %.4f %%" $name $figure}] ", "
}

# Write a three-column file of the 3-state pad at points (corner -> {vio
# temp}) once per run
proc three_column_file {label points} {
    if {![dict exists $::three_files $label]} {
        set path [file join [scratch three_$label] tri.ibs]
        set vdd [lmap corner {typ min max} {lindex [dict get $points $corner] 0}]
        set temp [lmap corner {typ min max} {lindex [dict get $points $corner] 1}]
        thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd $vdd -temp $temp -out $path
        dict set ::three_files $label $path
    }
    return [dict get $::three_files $label]
}
set three_files {}
set min_hot {typ {3.3 25} min {3.05 110} max {3.55 -30}}
set min_cold {typ {3.3 25} min {3.55 -30} max {3.05 110}}

# Read a three-column file back and compare every column with the
# single-corner prediction at its point, and the min and max columns with
# the other corner's prediction as a swapped file would hold them
proc three_column_check {label points} {
    set cell sg13g2_IOPadTriOut4mA
    set path [three_column_file $label $points]
    set model [dict get [thrupad::read_ibs $path] models $cell]
    set singles {}
    foreach corner {typ min max} {
        lassign [dict get $points $corner] vio value
        dict set singles $corner [thrupad::predict -cell $cell -corner $corner -vdd $vio -temp $value]
    }

    # every column against its own corner
    set result {}
    foreach corner {typ min max} {
        set figures [column_difference $model $corner [dict get $singles $corner] $corner]
        puts "predict.test: $label, column $corner at [dict get $points $corner]: [figure_text $figures]"
        lappend result $corner [within_bounds $figures]
    }

    # min and max columns against the other corner
    foreach {corner other} {min max max min} {
        set figures [column_difference $model $corner [dict get $singles $other] $other]
        puts "predict.test: $label, column $corner against the $other prediction: [figure_text $figures]"
        lappend result "$corner as $other" [within_bounds $figures]
    }
    return $result
}

test predict-three-columns-min-hot {every column of a three-column file equals its single-corner prediction, min at 3.05 V 110 C and max at 3.55 V -30 C, and the exchanged columns do not} -body {
    trained_corners
    three_column_check min_hot $min_hot
} -result {typ {1 1 1 1} min {1 1 1 1} max {1 1 1 1} {min as max} {0 0 0 0} {max as min} {0 0 0 0}}

test predict-three-columns-min-cold {every column of a three-column file equals its single-corner prediction, min at 3.55 V -30 C and max at 3.05 V 110 C, and the exchanged columns do not} -body {
    trained_corners
    three_column_check min_cold $min_cold
} -result {typ {1 1 1 1} min {1 1 1 1} max {1 1 1 1} {min as max} {0 0 0 0} {max as min} {0 0 0 0}}

# Copy of an IBIS file with the min and max columns exchanged in every table
# row, [Ramp] and the by-value rows, as the text holds them; returns the
# number of rows exchanged
proc swapped_copy {path copy} {
    set lines {}
    set count 0
    foreach line [split [thrupad::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 4 && ([regexp {^[-+]?[0-9.]} [lindex $fields 0]]
                || [lindex $fields 0] in {C_comp Vinl Vinh dV/dt_r dV/dt_f})} {
            regsub {^(\S+\s+\S+\s+)(\S+)(\s+)(\S+)$} $line {\1\4\3\2} line
            incr count
        }
        lappend lines $line
    }
    write_text $copy [join $lines \n]
    return $count
}

test predict-three-swapped-copy-refused-by-value {a copy of a three-column file with min and max exchanged is refused by the reader's by-value rule} -body {
    trained_corners
    set cell sg13g2_IOPadTriOut4mA
    set path [three_column_file min_hot $min_hot]
    set model [dict get [thrupad::read_ibs $path] models $cell]

    # every I-V and waveform row, two [Ramp] rows and C_comp
    set rows 3
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        incr rows [llength [dict get $model $table typ]]
    }
    foreach edge {rising falling} {
        foreach table [dict get $model $edge typ] {
            incr rows [llength [dict get $table points]]
        }
    }

    # [File Name] must match, so the copy keeps the name in a folder of its own
    set copy [file join [scratch three_swapped] [file tail $path]]
    set exchanged [swapped_copy $path $copy]
    puts "predict.test: the swapped copy exchanges $exchanged rows of $rows"
    set refused [catch {thrupad::read_ibs $copy} message]
    puts "predict.test: reading the swapped copy: $message"
    list $refused [string match "*: C_comp * in column min lies above * in column max" $message] \
        [expr {$exchanged == $rows}]
} -result {1 1 1}

test predict-three-by-value-refused {typ at 3.0 V 125 C above min and max at 3.6 V -40 C fails with C_comp, its value, the points and the sections, and writes nothing} -body {
    trained_corners
    set cell sg13g2_IOPadTriOut4mA
    set path [file join [scratch three_by_value] tri.ibs]
    set typ [dict get [thrupad::predict -cell $cell -corner typ -vdd 3.0 -temp 125] c_comp typ]
    set refused [catch {thrupad::predict -cell $cell -vdd {3.0 3.6 3.6} -temp {125 -40 -40} -out $path} message]
    puts "predict.test: $message"
    list $refused \
        [string match "*C_comp [format %.6g $typ] at typ lies outside * at max and * at min*" $message] \
        [string match "*typ: mos_tt dio_tt res_typ at 3 V 125 C; min: mos_ss dio_ss res_wcs at 3.6 V -40 C;\
            max: mos_ff dio_ff res_bcs at 3.6 V -40 C*" $message] \
        [file exists $path]
} -result {1 1 1 0}

test predict-three-option-errors {-corner with three values and -vdd of two values fail before any fit is read} -body {
    set cell sg13g2_IOPadTriOut4mA
    set path [file join [scratch three_options] tri.ibs]
    set result {}
    lappend result [catch {thrupad::predict -cell $cell -corner min -vdd {3.3 3.0 3.6} -temp {25 125 -40} \
        -out $path} message] \
        [string match "thrupad::predict: -corner does not apply to three values of -vdd and -temp*" $message]
    lappend result [catch {thrupad::predict -cell $cell -vdd {3.3 3.0} -temp {25 125 -40} -out $path} message] \
        [string match "thrupad::predict: -vdd and -temp take one value each, or three each*not 2 and 3" $message]
    lappend result [file exists $path]
} -result {1 1 1 1 0}

test predict-three-box-and-typ {3.65 V in one column fails with the training box, and -corner min with -out fails for want of typ} -body {
    trained_corners
    set cell sg13g2_IOPadTriOut4mA
    set path [file join [scratch three_box] tri.ibs]
    set result {}
    lappend result [catch {thrupad::predict -cell $cell -vdd {3.3 3.65 3.0} -temp {25 110 -30} -out $path} message] \
        [string match "thrupad::predict: -vdd 3.65 V lies outside the training box of 3 V to 3.6 V and -40 C to 125 C*" \
            $message]
    lappend result [catch {thrupad::predict -cell $cell -corner min -vdd 3.05 -temp 110 -out $path} message] \
        [string match "thrupad::predict: an IBIS file needs its typ column*" $message]
    lappend result [file exists $path]
} -result {1 1 1 1 0}

test predict-three-missing-min-fit {a three-column prediction with typ and max fits but none at min names the train command at min} -body {
    set cell sg13g2_IOPadTriOut4mA
    set folder [scratch three_missing_min]
    set fits [file join $folder surrogate $cell]

    # a max fit made from the typ fit, so that min alone is missing
    set text [thrupad::read_file [trained_driver]]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    write_text [file join $fits typ.fit] $text
    dict set body corner max
    write_text [file join $fits max.fit] "# the typ fit under corner max\n$body\n"

    set path [file join $folder tri.ibs]
    with_build_root $folder {
        catch {thrupad::predict -cell $cell -vdd {3.3 3.05 3.55} -temp {25 110 -30} -out $path} message
    }
    list [string match "no surrogate fit of $cell at min (*min.fit does not exist):\
        run thrupad::train -cell $cell -corner min -samples * first" $message] [file exists $path]
} -result {1 0}

# Hand points from own decks: the low state minus the off state of
# sg13g2_IOPadTriOut4mA with the pad at 1.65 V, at 3.15 V and 85 C
set pulldown_hand {typ 2.905578e-3 min 2.603565e-3 max 3.235182e-3}

test predict-corner-pulldown-hand {the predicted [Pulldown] at 1.65 V of each section at 3.15 V and 85 C lies within 5 % of its hand point} -body {
    trained_corners
    lmap corner {typ min max} {
        set model [thrupad::predict -cell sg13g2_IOPadTriOut4mA -corner $corner -vdd 3.15 -temp 85]
        set current [thrupad::interp [dict get $model pulldown $corner] 1.65]
        set hand [dict get $pulldown_hand $corner]
        set error [expr {100.0 * abs($current - $hand) / $hand}]
        puts "predict.test: \[Pulldown\] at 1.65 V, $corner: [format %.6f [expr {1e3 * $current}]] mA against\
            [format %.6f [expr {1e3 * $hand}]] mA, [format %.3f $error] %"
        expr {$error < 5.0}
    }
} -result {1 1 1}

test predict-corner-c-comp-off-grid {C_comp of the min and max fits follows a function in the span of the terms off the grid, in the first and last intervals of both axes} -body {
    set fits [trained_corners]
    set cell sg13g2_IOPadTriOut4mA
    set folder [scratch corner_off_grid]
    proc span_c_comp {corner vio temp} {
        lassign [thrupad::scaled_point $vio $temp] v t
        set base [dict get {min 120e-15 max 100e-15} $corner]
        expr {$base * (1.0 + 0.03 * $v - 0.05 * $t + 0.02 * $v * $t + 0.01 * $t * $t)}
    }

    # copies of both fits with C_comp replaced by the function
    set distinct {}
    foreach corner {min max} {
        set text [thrupad::read_file [dict get $fits $corner]]
        set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
        set points [dict get $body points]
        set solver [thrupad::fit_solver $points [dict get $body terms]]
        dict set body values c_comp [thrupad::fit_coefficients $solver \
            [lmap point $points {span_c_comp $corner {*}$point}]]
        write_text [file join $folder surrogate $cell $corner.fit] "# C_comp of a function in the span\n$body\n"
        lappend distinct [llength [lsort -unique [lmap point [lrange $points 0 3] {span_c_comp $corner {*}$point}]]]
    }

    set worst 0.0
    with_build_root $folder {
        foreach corner {min max} {
            foreach vio {3.05 3.55} {
                foreach temp {-30 118} {
                    set model [thrupad::predict -cell $cell -corner $corner -vdd $vio -temp $temp]
                    set exact [span_c_comp $corner $vio $temp]
                    set worst [expr {max($worst, abs([dict get $model c_comp $corner] - $exact) / $exact)}]
                }
            }
        }
    }
    puts "predict.test: C_comp off the grid at min and max, worst relative difference [format %.3g $worst]"
    list $distinct [expr {$worst < 1e-12}]
} -result {{4 4} 1}

test predict-three-playback {the min and max columns of a three-column file play back at their own points within 10 %} -body {
    trained_corners
    set cell sg13g2_IOPadTriOut4mA
    set path [three_column_file min_hot $min_hot]
    set result {}
    foreach {corner vio temp} {min 3.05 110 max 3.55 -30} {
        set played [thrupad::playback $path -cell $cell -corner $corner -fixture {Rf 50 Vf 0} -jobs 2]
        set point [dict get $played point]
        puts "predict.test: playback of column $corner at $point into 50 ohm to 0 V:\
            worst [format %.3f [dict get $played worst_pct]] % ([dict get $played worst])"
        lappend result $corner [expr {[dict get $point vio] == $vio && [dict get $point temp] == $temp}] \
            [expr {[dict get $played worst_pct] < 10.0}]
    }
    set result
} -result {min 1 1 max 1 1}

cleanupTests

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
    list [string match "no surrogate fit of $cell at typ (* does not exist): run thrupad::train -cell $cell -corner typ -samples 8 first" $message] \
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

cleanupTests

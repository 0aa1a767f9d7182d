# Transient bench: vt and ramp figures, runs and decks, real runs
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root bench transient.tcl]

set where "hand rising 50 ohm to 0 V"

proc figure {points times voltages} {
    lassign [transient::vt_figure $points $times $voltages $::where] pct term
    list [format %.3f $pct] $term
}

# smooth edge of 1 V with its 50 % point at 1 ns and 0.4 ns from 10 % to 90 %
proc smooth {time} {
    set tau [expr {0.4e-9 / log((1.0 + 0.8) / (1.0 - 0.8))}]
    expr {0.5 * (1.0 + tanh(($time - 1e-9) / $tau))}
}

proc smooth_run {} {
    set times {}
    set voltages {}
    for {set i 0} {$i <= 600} {incr i} {
        set time [expr {$i * 5e-12}]
        lappend times $time
        lappend voltages [smooth $time]
    }
    return [list $times $voltages]
}

# table of the smooth edge every 10 ps, its times stretched about the 50 % point
proc smooth_table {stretch} {
    set points {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend points [list [expr {1e-9 + $stretch * ($time - 1e-9)}] [smooth $time]]
    }
    return $points
}

test vt-true-table {the table of the run's own edge is about 0 % off} -body {
    lassign [smooth_run] times voltages
    lassign [transient::vt_figure [smooth_table 1.0] $times $voltages $where] pct
    expr {$pct < 0.1}
} -result 1

test vt-stretched-table {the same table stretched by 1.2 about its 50 % point is past 5 %} -body {
    lassign [smooth_run] times voltages
    lassign [transient::vt_figure [smooth_table 1.2] $times $voltages $where] pct term
    list [expr {$pct > 5}] [lindex $term 0]
} -result {1 edge}

# table of the smooth edge with the voltage raised by a share of the swing from one time to another
proc raised_table {share from to} {
    lmap point [smooth_table 1.0] {
        lassign $point time voltage
        if {$time >= $from && $time <= $to} {
            set voltage [expr {$voltage + $share}]
        }
        list $time $voltage
    }
}

test vt-late-bump {a bump of 30 % of the swing after the edge, which no crossing sees, is past 5 %} -body {
    lassign [smooth_run] times voltages
    lassign [transient::vt_figure [raised_table 0.3 1.8e-9 2.5e-9] $times $voltages $where] pct term
    list [format %.1f $pct] [lindex $term 0]
} -result {30.0 voltage}

test vt-early-step {a table that starts at 9 % of the swing and holds it up to the edge is past 5 %} -body {
    lassign [smooth_run] times voltages
    set points [lmap point [smooth_table 1.0] {
        lassign $point time voltage
        list $time [expr {max($voltage, 0.09)}]
    }]
    lassign [transient::vt_figure $points $times $voltages $where] pct term
    list [expr {$pct > 8.9}] [lindex $term 0]
} -result {1 start}

test vt-late-offset-inside-past {a stretch after the edge raised by 4.9 % and by 5.1 % of the swing} -body {
    lassign [smooth_run] times voltages
    lmap share {0.049 0.051} {
        lassign [transient::vt_figure [raised_table $share 2.0e-9 2.5e-9] $times $voltages $::where] pct term
        list [format %.2f $pct] [lindex $term 0]
    }
} -result {{4.90 voltage} {5.10 voltage}}

test vt-edge-not-counted-twice {a table 10 ps late on the smooth edge is judged by its delay alone} -body {
    lassign [smooth_run] times voltages
    set points [lmap point [smooth_table 1.0] {list [expr {[lindex $point 0] + 10e-12}] [lindex $point 1]}]
    set points [linsert $points 0 {0 0.0}]
    lassign [transient::vt_figure $points $times $voltages $where] pct term
    list [format %.2f $pct] $term
} -result {1.00 delay}

# straight run from 0 to 1 V in 40 ps, crossing 50 % at 20 ps, then held
set fast_times {0 40e-12 100e-12}
set fast_voltages {0.0 1.0 1.0}

proc shifted {shift} {
    list {0 0.0} [list $shift 0.0] [list [expr {$shift + 40e-12}] 1.0] {100e-12 1.0}
}

test floor-delay-inside {1.99 ps late at a 20 ps delay is 4.975 % by the 40 ps floor} -body {
    figure [shifted 1.99e-12] $fast_times $fast_voltages
} -result {4.975 delay}

test floor-delay-past {2.01 ps late at a 20 ps delay is past 5 % by the 40 ps floor} -body {
    figure [shifted 2.01e-12] $fast_times $fast_voltages
} -result {5.025 delay}

# table that reaches 90 % late by the given time after its true 50 % point
proc late_top {late} {
    set slope [expr {0.4 / (16e-12 + $late)}]
    list {0 0.0} {20e-12 0.5} [list [expr {20e-12 + 0.5 / $slope}] 1.0] {100e-12 1.0}
}

test floor-edge-inside {90 % late by 1.99 ps on a 32 ps edge is 4.975 % by the 40 ps floor} -body {
    figure [late_top 1.99e-12] $fast_times $fast_voltages
} -result {4.975 {edge 90 %}}

test floor-edge-past {90 % late by 2.01 ps on a 32 ps edge is past 5 % by the 40 ps floor} -body {
    figure [late_top 2.01e-12] $fast_times $fast_voltages
} -result {5.025 {edge 90 %}}

# run held at 0 V to 100 ps, a straight edge to 1 V at 140 ps, then held
set slow_times {0 100e-12 140e-12 300e-12}
set slow_voltages {0.0 0.0 1.0 1.0}

proc ends {first last} {
    list [list 0 $first] {100e-12 0.0} {140e-12 1.0} [list 300e-12 $last]
}

test end-inside {a table that ends 4.9 % of the swing high is inside} -body {
    figure [ends 0.0 1.049] $slow_times $slow_voltages
} -result {4.900 end}

test end-past {a table that ends 5.1 % of the swing high is past} -body {
    figure [ends 0.0 1.051] $slow_times $slow_voltages
} -result {5.100 end}

test worst-both-orders {the greater of the start and end terms is picked in either order} -body {
    list [figure [ends 0.03 1.04] $slow_times $slow_voltages] \
        [figure [ends 0.04 1.03] $slow_times $slow_voltages]
} -result {{4.000 end} {4.000 start}}

test falling-edge {a falling table late by 10 ps at its 50 % point is judged on the magnitudes} -body {
    figure {{0 3.3} {110e-12 3.3} {150e-12 3.1} {300e-12 3.1}} $slow_times \
        [lmap voltage $slow_voltages {expr {3.3 - 0.2 * $voltage}}]
} -result {8.333 delay}

test table-short-of-level {a table that never reaches 90 % of the run's swing fails} -body {
    figure {{0 0.0} {100e-12 0.0} {140e-12 0.85} {300e-12 0.85}} $slow_times $slow_voltages
} -returnCodes error -result {hand rising 50 ohm to 0 V: the table never reaches 90 % of the swing (0.9 V)}

test table-empty {an empty table fails} -body {
    figure {} $slow_times $slow_voltages
} -returnCodes error -result {hand rising 50 ohm to 0 V: the table has 0 rows, at least two are needed}

test table-one-row {a one-row table fails} -body {
    figure {{0 0.0}} $slow_times $slow_voltages
} -returnCodes error -result {hand rising 50 ohm to 0 V: the table has 1 rows, at least two are needed}

test table-garbled {a row that is not a pair of numbers fails} -body {
    figure {{0 0.0} {100e-12 0.0x} {300e-12 1.0}} $slow_times $slow_voltages
} -returnCodes error -result {hand rising 50 ohm to 0 V: row 2 '100e-12 0.0x' is not a pair of numbers}

test table-unsorted {times that do not rise fail} -body {
    figure {{0 0.0} {140e-12 1.0} {100e-12 0.0}} $slow_times $slow_voltages
} -returnCodes error -result {hand rising 50 ohm to 0 V: times do not rise at row 3}

test run-flat {a run that swings less than 1 mV fails} -body {
    figure [ends 0.0 1.0] $slow_times {0.0 0.0 0.0009 0.0009}
} -returnCodes error -result {hand rising 50 ohm to 0 V: the run swings 0.9 mV, less than 1 mV}

# straight run from 0 to 2 V between 1 ns and 2 ns: 1.2 V in 0.6 ns from 20 % to 80 %
set ramp_times {0 1e-9 2e-9 4e-9}
set ramp_voltages {0.0 0.0 2.0 2.0}

proc ramp_pct {entry times voltages} {
    format %.2f [transient::ramp_figure $entry $times $voltages "hand \[Ramp\] rising"]
}

test ramp-hand {a [Ramp] entry against a straight edge of 2 V/ns, exact and 20 % fast} -body {
    list [ramp_pct {1.2 0.6e-9} $ramp_times $ramp_voltages] \
        [ramp_pct {1.2 0.5e-9} $ramp_times $ramp_voltages]
} -result {0.00 20.00}

test ramp-inside-past {a [Ramp] entry 4.9 % and 5.1 % fast} -body {
    list [ramp_pct [list 1.2 [expr {0.6e-9 / 1.049}]] $ramp_times $ramp_voltages] \
        [ramp_pct [list 1.2 [expr {0.6e-9 / 1.051}]] $ramp_times $ramp_voltages]
} -result {4.90 5.10}

test ramp-swapped {a rising entry judged against a falling run of 8 V/ns is far off} -body {
    # slope 75 % off, DT 0.6 ns against 0.15 ns 300 % off
    ramp_pct {1.2 0.6e-9} {0 1e-9 1.25e-9 4e-9} {2.0 2.0 0.0 0.0}
} -result 300.00

test ramp-scaled-parts {an entry with DV and DT both doubled has the right slope and fails on DV} -body {
    ramp_pct {2.4 1.2e-9} $ramp_times $ramp_voltages
} -result 100.00

test ramp-parts-inside-past {an entry with DV and DT both 4.9 % and 5.1 % long} -body {
    list [ramp_pct [list [expr {1.2 * 1.049}] [expr {0.6e-9 * 1.049}]] $ramp_times $ramp_voltages] \
        [ramp_pct [list [expr {1.2 * 1.051}] [expr {0.6e-9 * 1.051}]] $ramp_times $ramp_voltages]
} -result {4.90 5.10}

test ramp-worst-both-orders {the greater of the DV and DT terms is picked in either order} -body {
    list [ramp_pct [list [expr {1.2 * 1.03}] [expr {0.6e-9 * 1.04}]] $ramp_times $ramp_voltages] \
        [ramp_pct [list [expr {1.2 * 1.04}] [expr {0.6e-9 * 1.03}]] $ramp_times $ramp_voltages]
} -result {4.00 4.00}

test ramp-not-positive {a [Ramp] entry with a zero time fails} -body {
    ramp_pct {1.2 0} $ramp_times $ramp_voltages
} -returnCodes error -result {hand [Ramp] rising: the [Ramp] entry 1.2/0 is not positive}

test ramp-garbled {a [Ramp] entry that is not a pair of numbers fails} -body {
    ramp_pct {1.2} $ramp_times $ramp_voltages
} -returnCodes error -result {hand [Ramp] rising: the [Ramp] entry '1.2' is not a pair of numbers}

# model with both fixtures on each edge at typ
proc waveform {resistance voltage end} {
    dict create r_fixture $resistance v_fixture $voltage points [list {0 0.0} [list $end 0.2]]
}

proc hand_model {} {
    dict create cell hand model_type 3-state r_load 50.0 \
        rising [dict create typ [list [waveform 50.0 0.0 4e-9] [waveform 50.0 3.3 6e-9]]] \
        falling [dict create typ [list [waveform 50.0 0.0 8e-9] [waveform 50.0 3.3 10e-9]]] \
        ramp {typ {rising {0.12 0.2e-9} falling {0.12 0.2e-9}}}
}

proc format_runs {runs} {
    set result {}
    dict for {key stop} $runs {
        lappend result $key [format %.3g $stop]
    }
    return $result
}

test runs-shared {each table gets a run of 1.5 times its length, and the [Ramp] fixtures share them} -body {
    format_runs [transient::runs [hand_model] typ 3.3]
} -result {{rising 50 0} 6e-09 {rising 50 3.3} 9e-09 {falling 50 0} 1.2e-08 {falling 50 3.3} 1.5e-08}

test runs-longest-table {a table that ends at 50 ns is run, and one that ends later fails before any run} -body {
    set result {}
    foreach end {50e-9 50.001e-9 1.0} {
        set model [hand_model]
        dict set model falling typ [list [waveform 50.0 0.0 $end] [waveform 50.0 3.3 10e-9]]
        if {[catch {transient::runs $model typ 3.3} message]} {
            lappend result $message
        } else {
            lappend result [format %.3g [dict get $message {falling 50 0}]]
        }
    }
    set result
} -result {7.5e-08 {hand falling 50 ohm to 0 V: the table ends at 50.001e-9 s, later than the 5e-08 s that the bench runs} {hand falling 50 ohm to 0 V: the table ends at 1.0 s, later than the 5e-08 s that the bench runs}}

test runs-ramp-alone {a [Ramp] fixture that no waveform table has fails} -body {
    set model [hand_model]
    dict set model r_load 100.0
    transient::runs $model typ 3.3
} -returnCodes error -result {hand: no [Rising Waveform] table in column typ has the [Ramp] fixture, 100 ohm to 0 V}

test runs-na-column {a driving model without the column's waveforms fails} -body {
    transient::runs [hand_model] min 3.0
} -returnCodes error -result {hand: [Rising Waveform] is missing or NA in column min}

test runs-ramp-na {a driving model without the column's [Ramp] fails} -body {
    set model [hand_model]
    dict unset model ramp
    transient::runs $model typ 3.3
} -returnCodes error -result {hand: [Ramp] is missing or NA in column typ}

test runs-garbled-fixture {a waveform table without a fixture voltage fails} -body {
    set model [hand_model]
    dict set model falling typ [list {r_fixture 50.0 points {{0 0.0} {1e-9 0.2}}}]
    transient::runs $model typ 3.3
} -returnCodes error -result {hand: a [Falling Waveform] table in column typ has no v_fixture}

test model-figures {the worst table and the worst [Ramp] edge of a model are named} -body {
    set model [dict create cell hand model_type Output r_load 50.0 \
        ramp {typ {rising {0.12 24e-12} falling {0.12 20e-12}}}]
    set simulated {}
    foreach {edge voltage start end late} {rising 0.0 0.0 0.2 0 rising 3.3 3.1 3.3 0
            falling 0.0 0.2 0.0 0 falling 3.3 3.3 3.1 10e-12} {
        set voltages [lmap level $slow_voltages {expr {$start + ($end - $start) * $level}}]
        dict set simulated [transient::run_key $edge 50.0 $voltage] [list $slow_times $voltages]
        set times [lmap time $slow_times {expr {$time > 0 && $time < 300e-12 ? $time + $late : $time}}]
        dict lappend model $edge [dict create r_fixture 50.0 v_fixture $voltage \
            points [lmap time $times voltage $voltages {list $time $voltage}]]
    }
    dict set model rising [dict create typ [dict get $model rising]]
    dict set model falling [dict create typ [dict get $model falling]]
    set figures [transient::model_figures $model typ 3.3 $simulated]
    list [format %.3f [lindex [dict get $figures vt] 0]] [lindex [dict get $figures vt] 1] \
        [format %.2f [lindex [dict get $figures ramp] 0]] [lindex [dict get $figures ramp] 1]
} -result {8.333 {falling 50 ohm to 3.3 V, delay} 20.00 falling}

test deck-runs {each run sets its fixture and c2p edge and its own step limit} -body {
    set kit [test_kit]
    set model [dict replace [hand_model] cell sg13g2_IOPadTriOut4mA]
    set runs [transient::runs $model typ 3.3]
    lassign [transient::deck $model $runs header.spice [dict get $kit netlist] 1.2 3.3] text files
    set lines [regexp -all -inline -line {^(?:alter|delete|stop|tran|wrdata) .*$} $text]
    list [llength [lsearch -all $lines {tran *}]] [lrange $lines 0 8] [lrange $lines end-3 end]
} -result {4 {{alter VEN dc=1.2} {alter RFIX = 50} {alter VFIX dc=0} {alter @VC2P[pwl] = [ 0 0 5e-11 1.2 ]}\
    {delete all} {stop after 4800} {tran 1e-12 6e-09 0 5e-12} {wrdata rising_1.txt v(pad) v(c2p) i(vfix)}\
    {alter RFIX = 50}} {{delete all} {stop after 12000} {tran 1e-12 1.5e-08 0 5e-12}\
    {wrdata falling_4.txt v(pad) v(c2p) i(vfix)}}}

test deck-output {an Output pad's deck leaves c2p_en alone, since it has none} -body {
    set kit [test_kit]
    set model [dict replace [hand_model] cell sg13g2_IOPadOut16mA model_type Output]
    lassign [transient::deck $model [transient::runs $model typ 3.3] header.spice \
        [dict get $kit netlist] 1.2 3.3] text
    regexp -all -inline -line {^.*VEN.*$} $text
} -result {}

# hand-written output of a rising run into 50 ohm to 0 V, with c2p and the
# fixture current at its end given
proc read_hand {name c2p current {stop 2e-9}} {
    set folder [scratch transient_read_$name]
    write_text [file join $folder rising_1.txt] [join [list " time v(pad) v(c2p) i(vfix)" \
        " 0 0 0 0" " 1e-9 0.2 1.2 0.004" " 2e-9 0.2 $c2p $current"] \n]\n
    set key [transient::run_key rising 50.0 0.0]
    transient::read_runs [dict create $key $stop] [dict create $key rising_1.txt] $folder 1.2
}

test read-good {a run that reached its stop time with c2p high and the fixture set is read, with its c2p for playback} -body {
    read_hand good 1.2 0.004
} -result {{rising 50 0} {{0 1e-9 2e-9} {0 0.2 0.2} {0 1.2 1.2}}}

test read-c2p-inside {c2p 0.9 mV short of the core supply passes} -body {
    llength [read_hand c2p_inside 1.1991 0.004]
} -result 2

test read-c2p-past {c2p 1.1 mV short of the core supply fails} -body {
    read_hand c2p_past 1.1989 0.004
} -returnCodes error -match glob -result {*/rising_1.txt: c2p is at 1.1989 V where the rising edge puts it at 1.2 V}

test read-fixture-inside {a fixture current 4 uA off 4 mA passes} -body {
    llength [read_hand fixture_inside 1.2 0.004004]
} -result 2

test read-fixture-past {a fixture current 6 uA off 4 mA fails} -body {
    read_hand fixture_past 1.2 0.004006
} -returnCodes error -match glob -result {*/rising_1.txt: the fixture current 0.004006 A does not match 50 ohm to 0 V (0.004 A)}

test read-short {a run that ended before its stop time fails as stuck} -body {
    read_hand short 1.2 0.004 3e-9
} -returnCodes error -match glob -result {*/rising_1.txt: stuck, the transient ended at 2e-9 s of 3e-9 s}

test read-missing {a missing output file fails} -body {
    set key [transient::run_key rising 50.0 0.0]
    transient::read_runs [dict create $key 2e-9] [dict create $key rising_1.txt] [scratch transient_read_missing] 1.2
} -returnCodes error -match glob -result {ngspice output */rising_1.txt does not exist}

# real runs of TriOut4mA at typ
set tri {cell sg13g2_IOPadTriOut4mA model_type 3-state}

proc timed {label script} {
    set start [clock milliseconds]
    set code [catch {uplevel 1 $script} result]
    puts "transient.test: $label in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return -code $code $result
}

test real-tri4-typ {TriOut4mA at typ against a table of 200 rows from its own runs is under 0.5 %} -body {
    set folder [scratch transient_real]
    set runs [dict create [transient::run_key rising 50.0 0.0] 6e-9 [transient::run_key falling 50.0 3.3] 6e-9]
    set simulated [timed "TriOut4mA rising and falling at typ" {
        transient::simulate $tri $runs $folder [typ_header $folder] [dict get [test_kit] netlist] 1.2 3.3
    }]
    set result {}
    dict for {key run} $simulated {
        lassign $run times voltages
        set swing [expr {abs([lindex $voltages end] - [lindex $voltages 0])}]
        set table [thrupad::place_points $times $voltages 0.0 $swing 200]
        lassign [transient::vt_figure $table $times $voltages $key] pct term
        puts "transient.test: $key, [llength $times] points, swing [format %.4f $swing] V,\
            [llength $table] rows, [format %.4f $pct] % ($term)"
        lappend result [expr {$pct < 0.5 && $swing > 0.1}]
    }
    set result
} -result {1 1}

test real-tri4-kit-diodes {with the kit's darea the same rising edge is stopped by its step limit as stuck} -body {
    set folder [scratch transient_kit_diodes]
    set runs [dict create [transient::run_key rising 50.0 0.0] 2e-9]
    lassign [transient::deck $tri $runs [typ_header $folder] [dict get [test_kit] netlist] 1.2 3.3] text files
    set count [regsub -line {^\.lib overlay\.lib diodes\n} $text {} text]
    timed "TriOut4mA rising with the kit's darea, 2 ns" {
        bench::run $folder transient $text
    }
    regexp -line {^stop after (\d+)$} $text -> limit
    set limited [regexp "condition met: stop\\s+after $limit\n" [thrupad::read_file [file join $folder transient.log]]]
    list $count $limited [catch {transient::read_runs $runs $files $folder 1.2} message] $message
} -match glob -result {1 1 1 {*/rising_1.txt: stuck, the transient ended at * s of 2e-9 s}}


# playback figures of the bench

# Hand runs: c2p crosses 0.6 V at 25 ps, the pad moves 2 V from 100 ps to 300 ps on the
# transistor (delay 175 ps, 20 % to 80 % 120 ps) and from 100 ps to 320 ps on the buffer
# (50 % at 210 ps, delay 185 ps, 20 % to 80 % 132 ps): 5.714 % and 10 %.
proc playback_hand {stop} {
    set times {0 25e-12 50e-12 100e-12}
    lappend times $stop 500e-12
    list $times {0.0 0.0 0.0 0.0 2.0 2.0} {0.0 0.6 1.2 1.2 1.2 1.2}
}

test playback-figure-edge {the worse of delay and edge time is picked, here the edge time} -body {
    lassign [transient::playback_figure [playback_hand 320e-12] [playback_hand 300e-12] 1.2 hand] pct term
    list [format %.3f $pct] $term
} -result {10.000 {20-80 %}}

test playback-figure-swapped {the buffer and the pad exchanged give the share of the other's figures} -body {
    lassign [transient::playback_figure [playback_hand 300e-12] [playback_hand 320e-12] 1.2 hand] pct term
    list [format %.3f $pct] $term
} -result {9.091 {20-80 %}}

test playback-figure-garbled {a buffer run whose input never moves fails} -body {
    lassign [playback_hand 320e-12] times pads
    transient::playback_figure [list $times $pads {0 0 0 0 0 0}] [playback_hand 300e-12] 1.2 hand
} -returnCodes error -result {hand, behavioural buffer: the input moves from 0 V to 0 V, not by 1.2 V}

test load-deck-capacitor {the deck of 1 kohm with 10 pF holds the load and both edges to their own stops} -body {
    set model {cell sg13g2_IOPadOut16mA model_type Output}
    set header [write_text [file join [scratch load_deck] header.lib] "* corner header\n"]
    lassign [transient::load_deck $model [thrupad::load_settings {Rf 1k Cf 10p}] \
        $header [dict get [test_kit] netlist] 1.2 3.3 {rising 4e-9 falling 6e-9}] text files
    list [regexp -all -line {^(RLOAD|VLOAD|CLOAD) .*$} $text] [regexp -all -line {^tran 1e-12 (4e-9|6e-9) 0 5e-12$} $text] $files
} -result {3 2 {rising rising.txt falling falling.txt}}

# playback bench

test playback-bench-no-driver {the playback bench fails on a file whose only model does not drive} -setup {
    set saved [array get ::env]
    set folder [scratch playback_bench_input]
    array set ::env [list SIGNOFF_CORNER typ SIGNOFF_HEADER [typ_header $folder] \
        SIGNOFF_NETLIST [dict get [test_kit] netlist] SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_IOVDD 3.3]
    set model [dict create cell sg13g2_IOPadIn model_type Input corners {typ {vio 3.3 temp 25}} \
        c_comp {typ 1e-13} vinl {typ 0.58} vinh {typ 0.59} \
        gnd_clamp {typ {{-3.3 -1e-3} {0 0} {3.3 0}}} power_clamp {typ {{-3.3 1e-3} {0 0}}}]
    set ::env(THRUPAD_IBIS) [file join $folder input.ibs]
    thrupad::write_ibs_file [list $model] $::env(THRUPAD_IBIS) ihp-sg13g2
} -body {
    list [catch {exec [info nameofexecutable] [file join $::test_root bench playback.tcl]} message] $message
} -cleanup {
    array unset ::env
    array set ::env $saved
} -result {1 {playback: sg13g2_IOPadIn is Input, which does not drive
playback: the file holds no driving model judged at this corner to play back}}

cleanupTests

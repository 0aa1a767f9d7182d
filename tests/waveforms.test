# Waveform tables and ramp of the extraction
source [file join [file dirname [info script]] common.tcl]

# edge from v0 to v1 with a tanh shape, centred at t50, 10 % to 90 % in about edge
proc edge_samples {v0 v1 t50 edge stop step} {
    set times {}
    set values {}
    set scale [expr {$edge / 2.1972}]
    for {set i 0} {$i * $step <= $stop + 1e-18} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$v0 + ($v1 - $v0) * 0.5 * (1.0 + tanh(($t - $t50) / $scale))}]
    }
    return [list $times $values]
}

test crossing-rising {a rising ramp crosses 0.5 V halfway between its samples} -body {
    format %.6g [thrupad::first_crossing {0 1e-9 2e-9} {0.0 0.4 0.6} 0.5]
} -result 1.5e-09

test crossing-falling {a falling ramp crosses the level on the way down} -body {
    format %.6g [thrupad::first_crossing {0 1e-9 2e-9} {3.3 3.0 2.0} 2.5]
} -result 1.5e-09

test crossing-first {the first of two crossings is taken} -body {
    thrupad::first_crossing {0 1e-9 2e-9 3e-9} {0.0 1.0 0.0 1.0} 0.5
} -result 5e-10

test crossing-never {a level that is never crossed fails} -body {
    thrupad::first_crossing {0 1e-9} {0.0 0.4} 0.5
} -returnCodes error -result {the waveform never crosses 0.5 V}

test crossing-garbled {times and values of unequal length fail} -body {
    thrupad::first_crossing {0 1e-9} {0.0} 0.5
} -returnCodes error -result {first_crossing: 2 times against 1 values}

test settle-inside {a value just inside the band counts as settled} -body {
    thrupad::settle_time {0 1e-9 2e-9 3e-9} {0.0 0.9991 1.0 1.0} 1e-3
} -result 0

test settle-outside {a value just outside the band does not} -body {
    thrupad::settle_time {0 1e-9 2e-9 3e-9} {0.0 0.9989 1.0 1.0} 1e-3
} -result 1e-9

# a 16 mA like rising edge into 50 ohm to ground, 10 ns window, 5 ps steps
lassign [edge_samples 0.0 0.78 1.29e-9 0.67e-9 10e-9 5e-12] edge_times edge_values

test table-ends-settled {the table starts at 0 and ends 1.2 times past the settling point} -body {
    set points [thrupad::place_waveform rising $edge_times $edge_values]
    set settled [thrupad::settle_time $edge_times $edge_values [expr {1e-3 * 0.78}]]
    list [expr {[lindex $points 0 0] == 0}] [expr {abs([lindex $points end 0] - 1.2 * $settled) <= 5e-12}] \
        [expr {[llength $points] <= 1000}]
} -result {1 1 1}

test table-follows-edge {the table stays within 0.02 % of the swing of the samples it keeps} -body {
    set points [thrupad::place_waveform rising $edge_times $edge_values]
    set worst 0.0
    foreach t $edge_times v $edge_values {
        if {$t > [lindex $points end 0]} {
            break
        }
        set worst [expr {max($worst, abs([thrupad::interp $points $t] - $v) / 0.78)}]
    }
    list [expr {$worst <= 2e-4}] [expr {[llength $points] < 300}]
} -result {1 1}

test table-late {a pad that settles too late for its window fails} -body {
    lassign [edge_samples 0.0 0.78 8.5e-9 0.67e-9 10e-9 5e-12] times values
    thrupad::place_waveform late $times $values
} -returnCodes error -match glob -result {late: the pad settles to 0.1 % of its swing only at * s, too late for a window of 1e-08 s}

test table-no-switch {a pad that moves less than 1 mV did not switch} -body {
    thrupad::place_waveform flat {0 1e-9 2e-9} {3.3 3.3005 3.3009}
} -returnCodes error -result {flat: the pad moves 0.0009 V, so it did not switch}

# step from 0 V to 1 V after the sample at last_low, in a 10 ns window of 5 ps samples
proc step_samples {last_low} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend values [expr {$t <= $last_low + 1e-15 ? 0.0 : 1.0}]
    }
    return [list $times $values]
}

test table-settle-limit {a pad that settles at 8.33 ns fits a 10 ns window, and one at 8.335 ns does not} -body {
    set result {}
    foreach last_low {8.330e-9 8.335e-9} {
        lassign [step_samples $last_low] times values
        lappend result [catch {thrupad::place_waveform step $times $values}]
    }
    set result
} -result {0 1}

test table-switch-limit {a pad that moves 1.1 mV has switched} -body {
    llength [thrupad::place_waveform small {0 1e-9 2e-9 3e-9} {3.3 3.3 3.3011 3.3011}]
} -result 3

test ramp-hand {a straight edge from 0 V to 1 V between 0.2 ns and 0.7 ns gives 0.6 V in 0.3 ns} -body {
    lassign [thrupad::ramp_of straight {0 0.2e-9 0.7e-9 1e-9} {0.0 0.0 1.0 1.0}] dv dt
    list [format %.6g $dv] [format %.6g $dt]
} -result {0.6 3e-10}

test ramp-falling {a falling edge gives a positive change and time} -body {
    lassign [thrupad::ramp_of straight {0 0.2e-9 0.7e-9 1e-9} {3.3 3.3 2.3 2.3}] dv dt
    list [format %.6g $dv] [format %.6g $dt]
} -result {0.6 3e-10}

# ramp of a written file against its own waveform table, crossing by hand
proc table_crossing {points level} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        if {($va - $level) * ($vb - $level) <= 0 && $va != $vb} {
            return [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    error "table never crosses $level V"
}

test ramp-written-table {each written dV/dt agrees within 1 % with two crossing points of its written waveform table} -body {
    test_kit
    set path [thrupad::write_ibs -cells sg13g2_IOPadOut16mA -out [file join [scratch ramp_written] out16.ibs]]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadOut16mA]
    set result {}
    foreach edge {rising falling} fixture {0 1} {
        set points [dict get [lindex [dict get $model $edge typ] $fixture] points]
        set start [lindex $points 0 1]
        set swing [expr {[lindex $points end 1] - $start}]
        set early [table_crossing $points [expr {$start + 0.2 * $swing}]]
        set late [table_crossing $points [expr {$start + 0.8 * $swing}]]
        set by_hand [expr {0.6 * abs($swing) / ($late - $early)}]
        lassign [dict get $model ramp typ $edge] dv dt
        puts "ramp: $edge [format %.4g [expr {$dv / $dt}]] V/s written, [format %.4g $by_hand] V/s from the table"
        lappend result $edge [expr {abs($dv / $dt - $by_hand) / $by_hand < 0.01}]
    }
    set result
} -result {rising 1 falling 1}

test vt-deck-limits {every transient of the session deletes the stop condition before it, saves its vector again and sets its own limit} -body {
    set session [thrupad::pad_session [test_kit] sg13g2_IOPadTriOut4mA typ vt]
    set lines [split [dict get $session deck] \n]
    set result {}
    foreach index [lsearch -all -regexp $lines {^tran }] {
        lappend result [lrange $lines [expr {$index - 3}] $index]
    }
    list [llength $result] [lsort -unique $result]
} -result {4 {{{delete all} {save v(pad)} {stop after 12000} {tran 1p 1.5e-08 0 5e-12}}}}

cleanupTests

# Waveform shapes for the surrogate

source [file join [file dirname [info script]] common.tcl]

# Sample a made transient at 1 ps from 0 to 15 ns: a smooth step that leaves
# its start level at start and reaches the other rail width later, plus
# Gaussian pulses of {centre sigma share}, positive with the edge
proc made_wave {start width pulses {direction rising}} {
    set times {}
    set shares {}
    for {set i 0} {$i <= 15000} {incr i} {
        set t [expr {$i * 1e-12}]
        set x [expr {min(1.0, max(0.0, ($t - $start) / $width))}]
        set share [expr {$x * $x * (3.0 - 2.0 * $x)}]
        foreach pulse $pulses {
            lassign $pulse centre sigma height
            if {abs($t - $centre) < 10.0 * $sigma} {
                set share [expr {$share + $height * exp(-0.5 * (($t - $centre) / $sigma) ** 2)}]
            }
        }
        lappend times $t
        lappend shares $share
    }
    if {$direction eq "rising"} {
        set values [lmap share $shares {expr {3.3 * $share}}]
    } else {
        set values [lmap share $shares {expr {3.3 - 3.3 * $share}}]
    }
    return [list $times $values]
}

# Worst miss of the rebuilt points against the samples, in shares of the
# swing, as {whole before_dip time_of_whole}
proc rebuild_error {times values where} {
    set split [thrupad::wave_split $times $values $where]
    set shape [thrupad::wave_shape $times $values $where]
    set first [dict get $split first]
    set swing [expr {abs([dict get $split top] - $first)}]
    set points [thrupad::wave_points $shape $first [dict get $split top]]
    set whole 0.0
    set before 0.0
    set worst_time 0.0
    foreach time $times value $values {
        if {$time > [dict get $shape end_time]} {
            break
        }
        set miss [expr {abs([thrupad::interp $points $time] - $value) / $swing}]
        if {$miss > $whole} {
            set whole $miss
            set worst_time $time
        }
        if {$time <= [dict get $shape dip_time]} {
            set before [expr {max($before, $miss)}]
        }
    }
    puts "$where: rebuilt within [format %.3f [expr {100 * $whole}]] % of the swing\
        (worst at [format %.0f [expr {1e12 * $worst_time}]] ps),\
        [format %.3f [expr {100 * $before}]] % up to the dip"
    return [list $whole $before $worst_time]
}

# Dip time in ps and dip share of a made transient
proc dip_of {wave where} {
    set split [thrupad::wave_split {*}$wave $where]
    list [format %.0f [expr {1e12 * [dict get $split dip_time]}]] [format %.4f [dict get $split dip_share]]
}

set clean [made_wave 200e-12 400e-12 {}]
set bump_dip [made_wave 150e-12 400e-12 {{50e-12 10e-12 0.009} {150e-12 20e-12 -0.03}}]
set two_wiggles [made_wave 150e-12 400e-12 {{30e-12 6e-12 0.007} {60e-12 6e-12 -0.007} {150e-12 20e-12 -0.02}}]
set three_wiggles [made_wave 150e-12 400e-12 \
    {{30e-12 6e-12 0.007} {55e-12 6e-12 -0.007} {80e-12 6e-12 0.005} {150e-12 20e-12 -0.02}}]

test clean-dip-last-flat {a clean edge has its dip at its last flat sample, with share 0} -body {
    set split [thrupad::wave_split {*}$clean clean]
    list [format %.0f [expr {1e12 * [dict get $split dip_time]}]] [expr {abs([dict get $split dip_share]) < 1e-12}]
} -result {200 1}

test clean-rebuilt {a clean edge is rebuilt within 0.1 % of its swing from 0 to its end} -body {
    expr {[lindex [rebuild_error {*}$clean clean] 0] <= 1e-3}
} -result 1

test bump-dip-found {a bump with the edge is passed over and the dip found at its centre and depth} -body {
    set split [thrupad::wave_split {*}$bump_dip bump_dip]
    list [expr {abs([dict get $split dip_time] - 150e-12) <= 2e-12}] \
        [expr {abs([dict get $split dip_share] + 0.03) <= 1e-3}]
} -result {1 1}

test bump-dip-shape {the shape of a bump then a dip starts its edge at the dip} -body {
    set shape [thrupad::wave_shape {*}$bump_dip bump_dip]
    list [format %.0f [expr {1e12 * [lindex [dict get $shape edge] 0]}]] \
        [format %.4f [lindex [dict get $shape pre] end]] [format %.4f [lindex [dict get $shape pre] 0]]
} -result {150 -0.0300 0.0000}

test two-dips-deeper-second {of two dips the deeper second one is picked} -body {
    dip_of [made_wave 200e-12 400e-12 {{100e-12 15e-12 -0.02} {200e-12 20e-12 -0.035}}] deeper_second
} -result {200 -0.0350}

test two-dips-deeper-first {of two dips the deeper first one is picked} -body {
    dip_of [made_wave 200e-12 400e-12 {{100e-12 15e-12 -0.035} {200e-12 20e-12 -0.02}}] deeper_first
} -result {100 -0.0350}

test two-dips-deeper-first-shape {a shallower dip after the deeper one is a turn back of the edge} -body {
    thrupad::wave_shape {*}[made_wave 200e-12 400e-12 {{100e-12 15e-12 -0.035} {200e-12 20e-12 -0.02}}] deeper_first
} -returnCodes error -match glob -result {deeper_first: the edge turns back by * % of its swing at 200.0 ps, more than the 0.05 % allowed}

test wiggles-dip-found {early wiggles are passed over and the dip found} -body {
    dip_of $three_wiggles three_wiggles
} -result {150 -0.0200}

test wiggles-rebuilt-before-dip {early wiggles are rebuilt within 0.1 % of the swing up to the dip} -body {
    expr {[lindex [rebuild_error {*}$three_wiggles three_wiggles] 1] <= 1e-3}
} -result 1

test wiggles-rebuilt {wiggles then a dip are rebuilt within 0.1 % of the swing from 0 to the end} -body {
    expr {[lindex [rebuild_error {*}$three_wiggles three_wiggles] 0] <= 1e-3}
} -result 1

test wiggle-count-values {two and three early wiggles give the same number of values} -body {
    set two [llength [thrupad::wave_values [thrupad::wave_shape {*}$two_wiggles two_wiggles]]]
    set three [llength [thrupad::wave_values [thrupad::wave_shape {*}$three_wiggles three_wiggles]]]
    list $two $three
} -result {110 110}

test wiggle-count-rebuilt {two and three early wiggles are both rebuilt within 0.1 % of the swing} -body {
    lmap {wave where} [list $two_wiggles two_wiggles $three_wiggles three_wiggles] {
        expr {[lindex [rebuild_error {*}$wave $where] 0] <= 1e-3}
    }
} -result {1 1}

test reversal-over-limit {an edge that turns back by 0.06 % of its swing after the dip fails} -body {
    set wave [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02} {600e-12 10e-12 0.0006}}]
    thrupad::wave_shape {*}$wave reversal_point
} -returnCodes error -match glob -result {reversal_point: the edge turns back by 0.06 % of its swing at * ps, more than the 0.05 % allowed}

test reversal-under-limit {an edge that turns back by 0.04 % of its swing after the dip passes} -body {
    set wave [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02} {600e-12 10e-12 0.0004}}]
    llength [thrupad::wave_values [thrupad::wave_shape {*}$wave reversal_point]]
} -result 110

test falling-mirrors-rising {a falling edge gives the shape of the mirrored rising one} -body {
    set pulses {{50e-12 10e-12 0.009} {30e-12 6e-12 0.005} {150e-12 20e-12 -0.03}}
    set rising [thrupad::wave_values [thrupad::wave_shape {*}[made_wave 150e-12 400e-12 $pulses] rising]]
    set falling [thrupad::wave_values [thrupad::wave_shape {*}[made_wave 150e-12 400e-12 $pulses falling] falling]]
    set worst_share 0.0
    set worst_time 0.0
    set index 0
    foreach a $rising b $falling {
        if {$index == 1 || (3 <= $index && $index <= 53)} {
            set worst_share [expr {max($worst_share, abs($a - $b))}]
        } else {
            set worst_time [expr {max($worst_time, abs($a - $b))}]
        }
        incr index
    }
    list [expr {$worst_share <= 1e-9}] [expr {$worst_time <= 1e-18}]
} -result {1 1}

test garbled-lengths {times and values of unequal length fail} -body {
    thrupad::wave_split {0 1e-12 2e-12} {0.0 1.0} short_point
} -returnCodes error -result {short_point: 3 times against 2 values}

test garbled-one-sample {a single sample fails} -body {
    thrupad::wave_shape {0} {0.0} single_point
} -returnCodes error -result {single_point: at least two samples are needed, got 1}

test garbled-times {times that do not rise fail} -body {
    thrupad::wave_split {0 2e-12 2e-12 3e-12} {0.0 1.0 3.0 3.3} still_point
} -returnCodes error -result {still_point: times do not rise at sample 2}

test garbled-flat {a flat transient fails} -body {
    thrupad::wave_shape {0 1e-12 2e-12 3e-12} {1.2 1.2 1.2 1.2} flat_point
} -returnCodes error -match glob -result {flat_point: the pad moves * V, so it did not switch}

test garbled-missing-key {a shape without its edge fails in wave_points} -body {
    set shape [thrupad::wave_shape {*}$clean clean]
    thrupad::wave_points [dict remove $shape edge] 0.0 3.3
} -returnCodes error -result {thrupad::wave_points: the shape has no edge}

test garbled-pre-count {a shape with one share too few before the dip fails in wave_points} -body {
    set shape [thrupad::wave_shape {*}$clean clean]
    dict set shape pre [lrange [dict get $shape pre] 1 end]
    thrupad::wave_points $shape 0.0 3.3
} -returnCodes error -result {thrupad::wave_points: the shape has 50 pre entries, not 51}

test garbled-edge-count {a shape with one edge time too many fails in wave_points} -body {
    set shape [thrupad::wave_shape {*}$clean clean]
    dict lappend shape edge 1e-9
    thrupad::wave_points $shape 0.0 3.3
} -returnCodes error -result {thrupad::wave_points: the shape has 57 edge entries, not 56}

test garbled-values-count {a value list one short fails in wave_from_values} -body {
    set values [thrupad::wave_values [thrupad::wave_shape {*}$clean clean]]
    thrupad::wave_from_values [lrange $values 1 end]
} -returnCodes error -result {thrupad::wave_from_values: 109 values, not 110}

test values-round-trip {values of a shape give the same shape back} -body {
    set shape [thrupad::wave_shape {*}$bump_dip bump_dip]
    set values [thrupad::wave_values $shape]
    list [llength $values] [expr {[thrupad::wave_from_values $values] eq $shape}]
} -result {110 1}

# The dip at 150 ps is fitted as log(150 ps + 50 ps) = log(200e-12) = -22.3327;
# the dip share and the shares before the dip are fitted as they are.
test fitted-form-hand {the times of a shape are fitted as log(t + 50 ps) and the shares as they are} -body {
    set shape [thrupad::wave_shape {*}$bump_dip bump_dip]
    set values [thrupad::wave_values $shape]
    lset values 0 150e-12
    set forward [thrupad::wave_forward $values]
    set back [thrupad::wave_back $forward]
    set worst 0.0
    foreach value $values other $back {
        set worst [expr {max($worst, abs($value - $other) / max(abs($value), 1e-15))}]
    }
    set times [thrupad::wave_time_indices]
    list [format %.4f [lindex $forward 0]] [expr {[lindex $forward 1] == [lindex $values 1]}] \
        [expr {[lindex $forward 3] == [lindex $values 3]}] [expr {$worst < 1e-9}] \
        [llength $times] [lindex $times 2] [lindex $times end]
} -result {-22.3327 1 1 1 58 54 109}

test fitted-form-dip-at-start {a dip at t = 0 stays finite in the fitted form} -body {
    format %.4f [lindex [thrupad::wave_forward [lrepeat 110 0.0]] 0]
} -result -23.7190

test points-rising-times {a fitted time that falls back is dropped and the next point keeps its own share} -body {
    set shape [thrupad::wave_shape {*}$bump_dip bump_dip]
    set edge [dict get $shape edge]
    dict set shape edge [lreplace $edge 30 30 [lindex $edge 28]]
    set points [thrupad::wave_points $shape 0.0 3.3]
    set rising 1
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] <= [lindex $points $i-1 0]} {
            set rising 0
        }
    }
    set dip [dict get $shape dip_share]
    set next [lindex $points [lsearch -exact -index 0 $points [lindex $edge 31]] 1]
    list [llength $points] $rising [expr {abs($next - 3.3 * ($dip + 0.58 * (1.0 - $dip))) < 1e-12}]
} -result {105 1 1}

test table-ends-and-error {wave_table keeps the first and last point and stays within 0.05 % of the points} -body {
    set split [thrupad::wave_split {*}$three_wiggles three_wiggles]
    set shape [thrupad::wave_shape {*}$three_wiggles three_wiggles]
    set first [dict get $split first]
    set top [dict get $split top]
    set points [thrupad::wave_points $shape $first $top]
    set table [thrupad::wave_table $shape $first $top three_wiggles]
    set worst 0.0
    foreach point $points {
        lassign $point time value
        set worst [expr {max($worst, abs([thrupad::interp $table $time] - $value) / abs($top - $first))}]
    }
    puts "table-ends-and-error: [llength $table] rows of [llength $points] points,\
        within [format %.4f [expr {100 * $worst}]] % of the swing"
    list [expr {[lindex $table 0] eq [lindex $points 0]}] [expr {[lindex $table end] eq [lindex $points end]}] \
        [expr {$worst <= 5e-4}]
} -result {1 1 1}

# Made transients of the six design points, early wiggles two or three by point
proc design_waves {} {
    set samples {}
    set index 0
    foreach point [thrupad::design_points 6] {
        lassign $point vio temp
        lassign [thrupad::scaled_point $vio $temp] v t
        set start [expr {150e-12 * (1.0 + 0.1 * $t - 0.05 * $v)}]
        set width [expr {400e-12 * (1.0 + 0.15 * $t - 0.1 * $v)}]
        set pulses [list {30e-12 6e-12 0.007} {55e-12 6e-12 -0.007}]
        if {$index % 2} {
            lappend pulses {80e-12 6e-12 0.005}
        }
        lappend pulses [list $start 20e-12 [expr {-0.02 * (1.0 + 0.2 * $t)}]]
        lassign [made_wave [expr {$start + 10e-12}] $width $pulses] times values
        set where "made point $index"
        set split [thrupad::wave_split $times $values $where]
        set wave [dict create fixture 0 r_fixture 50.0 v_fixture 0.0 \
            shape [thrupad::wave_shape $times $values $where] \
            first [dict get $split first] top [dict get $split top] times $times values $values]
        lappend samples [dict create vio $vio temp $temp where $where \
            waves [dict create {rising 0} $wave] \
            ramp [dict create rising [thrupad::ramp_of $where $times $values]]]
        incr index
    }
    return $samples
}

test train-wiggle-counts {samples with two and with three early wiggles train together} -body {
    set samples [design_waves]
    set solver [thrupad::fit_solver [thrupad::design_points 6] [thrupad::design_terms 6]]
    lassign [thrupad::fit_waves $solver $samples] fits loo
    list [dict keys $fits] [llength [dict get $fits {rising 0} coefficients]] [lsort [dict keys $loo]]
} -result {{{rising 0}} 110 {ramp wave_time wave_voltage}}

# Write made transients as the four waveform files of a training point
proc write_point_files {folder suffix waves} {
    foreach name {rising_0 rising_vcc falling_0 falling_vcc} wave $waves {
        lassign $wave times values
        set lines [list "time v(pad)"]
        foreach time $times value $values {
            lappend lines "$time $value"
        }
        write_text [file join $folder vt_$name$suffix.txt] "[join $lines \n]\n"
    }
}

test sample-reversal-names-point {a training point whose edge turns back by 0.06 % after the dip fails with the point} -body {
    set folder [scratch sample_reversal]
    set good [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}}]
    set bad [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02} {600e-12 8e-12 -0.0006}}]
    set falling [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}} falling]
    write_point_files $folder _p3 [list $bad $good $falling $falling]
    catch {thrupad::sample_waves $folder 3.6 _p3 "cell typ training point 3 (3.6 V, 125 C)"} message
    list [string match "cell typ training point 3 (3.6 V, 125 C), rising into 50 ohm to 0 V: the edge turns back by*0.05 % allowed" $message]
} -result 1

test sample-reversal-under {the same point turning back by 0.04 % gives four shapes} -body {
    set folder [scratch sample_reversal_under]
    set good [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}}]
    set under [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02} {600e-12 8e-12 -0.0004}}]
    set falling [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}} falling]
    write_point_files $folder _p3 [list $under $good $falling $falling]
    lassign [thrupad::sample_waves $folder 3.6 _p3 "cell typ training point 3"] waves ramp
    list [dict keys $waves] [dict keys $ramp]
} -result {{{rising 0} {rising 1} {falling 0} {falling 1}} {rising falling}}

# Made table of a waveform: every step-th sample
proc sparse {wave {step 10}} {
    lassign $wave times values
    set points {}
    for {set i 0} {$i < [llength $times]} {incr i $step} {
        lappend points [list [lindex $times $i] [lindex $values $i]]
    }
    return $points
}

test wave-errors-equal {a table of every sample of the run has errors below 0.01 %} -body {
    lassign [thrupad::wave_errors [sparse $bump_dip 1] {*}$bump_dip equal] times voltages
    list [expr {[thrupad::largest $times] < 0.01}] [expr {[thrupad::largest $voltages] < 0.01}]
} -result {1 1}

test wave-errors-delay-hand {a table 20 ps late gives the delay term 20 ps over t50 and a dip term as large} -body {
    set late [lmap point [sparse $clean] {list [expr {[lindex $point 0] + 20e-12}] [lindex $point 1]}]
    set late [linsert $late 0 [list 0.0 0.0]]
    lassign [thrupad::wave_errors $late {*}$clean late] times voltages
    set t50 [thrupad::first_crossing {*}$clean 1.65]
    list [format %.3f [lindex $times 0]] [format %.3f [expr {100.0 * 20e-12 / $t50}]] \
        [expr {[lindex $times end] > 0}]
} -result {5.000 5.000 1}

test wave-errors-dip-depth {a table whose dip is 3 times as deep has a voltage term of twice the dip depth} -body {
    set deep [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.06}}]
    set run [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}}]
    lassign [thrupad::wave_errors [sparse $deep] {*}$run deep] times voltages
    format %.1f [thrupad::largest $voltages]
} -result 4.0

test wave-errors-short-table {a table that stops below the run's 50 % level has an infinite time term and finite voltage terms} -body {
    set short {}
    foreach point [sparse $clean] {
        lassign $point time value
        lappend short [list $time [expr {min($value, 1.2)}]]
    }
    lassign [thrupad::wave_errors $short {*}$clean short] times voltages
    list $times [expr {[thrupad::largest $voltages] > 5 && [thrupad::largest $voltages] < 100}]
} -result {Inf 1}

test main-dip-deeper-both-orders {the main dip is the deeper of two, in either order} -body {
    set first [made_wave 300e-12 400e-12 {{100e-12 15e-12 -0.03} {250e-12 15e-12 -0.01}}]
    set second [made_wave 300e-12 400e-12 {{100e-12 15e-12 -0.01} {250e-12 15e-12 -0.03}}]
    list [format %.0f [expr {1e12 * [thrupad::main_dip_time {*}$first]}]] \
        [format %.0f [expr {1e12 * [thrupad::main_dip_time {*}$second]}]]
} -result {100 250}

test largest-both-orders {the largest of unequal values in both orders, and none fails} -body {
    list [thrupad::largest {1.5 2.5}] [thrupad::largest {2.5 1.5}] [catch {thrupad::largest {}}]
} -result {2.5 2.5 1}

test wave-errors-garbled {a one-row table and a flat run fail} -body {
    set flat [list {0.0 1e-9 2e-9} {1.0 1.0 1.0}]
    list [catch {thrupad::wave_errors {{0 0}} {*}$clean one} first] \
        [catch {thrupad::wave_errors [sparse $clean] {*}$flat flat} second] $first
} -result {1 1 {one: the table has 1 rows}}

test wave-errors-recovery {a table that creeps from the dip and jumps to the 10 % level has a large voltage term} -body {
    set run [made_wave 150e-12 400e-12 {{150e-12 20e-12 -0.02}}]
    lassign $run times values
    set t10 [thrupad::first_crossing $times $values 0.33]
    set dip [thrupad::main_dip_time $times $values]
    set dip_value [thrupad::interp [thrupad::pairs $times $values] $dip]
    set creep {}
    foreach point [sparse $run 1] {
        lassign $point time value
        if {$time > $dip && $time < $t10} {
            set value [expr {$dip_value + 0.033 * ($time - $dip) / ($t10 - $dip)}]
        }
        lappend creep [list $time $value]
        if {$time > 2e-9} {
            break
        }
    }
    lappend creep [list 15e-9 [lindex $values end]]
    lassign [thrupad::wave_errors $creep {*}$run creep] times_terms voltages
    expr {[thrupad::largest $voltages] > 5.0}
} -result 1

cleanupTests

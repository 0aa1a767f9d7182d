# Waveform end points against the I-V tables
source [file join [file dirname [info script]] common.tcl]

# Output model whose operating points into 50 ohm follow from the hand calculation below.
# Low into 50 ohm to 3.3 V lies on the pulldown row pair (1 V, 40 mA) to (2 V, 60 mA):
#   0.04 + 0.02 (V - 1) = (3.3 - V) / 50, so 0.04 V = 0.046 and V = 1.15 V.
# High into 50 ohm to 0 V lies on the pullup row pair (1 V, -40 mA) to (2 V, -60 mA) with
# x = 3.3 - V: 0.04 + 0.02 (x - 1) = (3.3 - x) / 50, so x = 1.15 and V = 2.15 V.
# Low into 0 V and high into 3.3 V sit on the table row at zero current: 0 V and 3.3 V.
proc hand_model {rising falling} {
    set model [dict create cell hand_pad model_type Output \
        corners [dict create typ [dict create vio 3.3 temp 25]] \
        c_comp {typ 1e-12} \
        pulldown {typ {{-1 -0.05} {0 0} {1 0.04} {2 0.06} {5 0.07}}} \
        pullup {typ {{-1 0.05} {0 0} {1 -0.04} {2 -0.06} {5 -0.07}}} \
        ramp {typ {rising {1.29 1e-9} falling {1.29 1e-9}}} r_load 50.0]
    dict set model rising typ [list [hand_waveform 0.0 {0 1 2 3} $rising]]
    dict set model falling typ [list [hand_waveform 3.3 {0 1 2 3} $falling]]
    return $model
}

proc hand_file {name rising falling} {
    set path [file join [scratch end_points_$name] $name.ibs]
    thrupad::write_ibs_file [list [hand_model $rising $falling]] $path ihp-sg13g2
    return $path
}

# offset of one end that is share percent of the swing that remains, the swing being 2.15 V less it
proc offset {share} {
    expr {$share / 100.0 * 2.15 / (1 + $share / 100.0)}
}

# rising start and falling end moved off their operating points by share percent
proc rising_moved {share} {
    list [offset $share] 0.5 2.0 2.15
}
proc falling_moved {share} {
    list 3.3 3.0 1.3 [expr {1.15 + [offset $share]}]
}

# hand load lines

test hand-load-lines {the four operating points of the hand model equal the load-line intersections of the hand calculation} -body {
    set model [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]
    lmap {state v_fixture} {low 0 high 0 low 3.3 high 3.3} {
        format %.9f [thrupad::operating_point $model typ $state 50 $v_fixture]
    }
} -result {0.000000000 2.150000000 1.150000000 3.300000000}

test hand-file-reads {the hand model's exact end points read with a share of zero and no warning} -body {
    set read [thrupad::read_ibs [hand_file exact {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]]
    list [dict get $read warnings] [lmap entry [dict get $read end_points] {format %.6f [lindex $entry end]}]
} -result {{} {0.000000 0.000000 0.000000 0.000000}}

# warning and error limits on a rising start and a falling end

test rising-inside-warning {a rising start 1.99 % of the swing off reads without a warning} -body {
    dict get [thrupad::read_ibs [hand_file rising_199 [rising_moved 1.99] {3.3 3.0 1.3 1.15}]] warnings
} -result {}

test rising-past-warning {a rising start 2.01 % of the swing off reads with a warning that names the table and both voltages} -body {
    dict get [thrupad::read_ibs [hand_file rising_201 [rising_moved 2.01] {3.3 3.0 1.3 1.15}]] warnings
} -match glob -result {{*/rising_201.ibs:*: \[Rising Waveform\] of hand_pad into 50 ohm to 0 V, column typ: start at 0.04236 V against 0 V from the I-V tables, 2.01 % of the swing of 2.108 V, over 2 %}}

test rising-inside-limit {a rising start 9.99 % of the swing off reads with a warning} -body {
    llength [dict get [thrupad::read_ibs [hand_file rising_999 [rising_moved 9.99] {3.3 3.0 1.3 1.15}]] warnings]
} -result 1

test rising-past-limit {a rising start 10.01 % of the swing off fails with the table, end and both voltages} -body {
    thrupad::read_ibs [hand_file rising_1001 [rising_moved 10.01] {3.3 3.0 1.3 1.15}]
} -returnCodes error -match glob -result {*/rising_1001.ibs:*: \[Rising Waveform\] of hand_pad into 50 ohm to 0 V, column typ: start at 0.1956 V against 0 V from the I-V tables, 10.01 % of the swing of 1.954 V, over the 10 % limit}

test falling-inside-warning {a falling end 1.99 % of the swing off reads without a warning} -body {
    dict get [thrupad::read_ibs [hand_file falling_199 {0 0.5 2.0 2.15} [falling_moved 1.99]]] warnings
} -result {}

test falling-past-warning {a falling end 2.01 % of the swing off reads with a warning} -body {
    dict get [thrupad::read_ibs [hand_file falling_201 {0 0.5 2.0 2.15} [falling_moved 2.01]]] warnings
} -match glob -result {{*/falling_201.ibs:*: \[Falling Waveform\] of hand_pad into 50 ohm to 3.3 V, column typ: end at 1.192 V against 1.15 V from the I-V tables, 2.01 % of the swing of 2.108 V, over 2 %}}

test falling-inside-limit {a falling end 9.99 % of the swing off reads with a warning} -body {
    llength [dict get [thrupad::read_ibs [hand_file falling_999 {0 0.5 2.0 2.15} [falling_moved 9.99]]] warnings]
} -result 1

test falling-past-limit {a falling end 10.01 % of the swing off fails} -body {
    thrupad::read_ibs [hand_file falling_1001 {0 0.5 2.0 2.15} [falling_moved 10.01]]
} -returnCodes error -match glob -result {*/falling_1001.ibs:*: \[Falling Waveform\] of hand_pad into 50 ohm to 3.3 V, column typ: end at 1.346 V against 1.15 V from the I-V tables, 10.01 % of the swing of 1.954 V, over the 10 % limit}

# broken tables and inputs

test no-swing {a waveform that does not move fails} -body {
    thrupad::read_ibs [hand_file flat {0 0 0 0} {3.3 3.0 1.3 1.15}]
} -returnCodes error -match glob -result {*/flat.ibs:*: \[Rising Waveform\] of hand_pad into 50 ohm to 0 V, column typ: the table does not swing}

# Into 50 ohm to 1.5 V: 0.1 V = (1.5 - V) / 50 on the first row pair gives 0.25 V, the zero of the
# table gives 1.5 V, and -0.1 + 0.3 (V - 2) = (1.5 - V) / 50 on the last pair gives 2.28125 V.
test several-points {a pulldown that folds back more steeply than the fixture line has three operating points, which fails} -body {
    set model [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]
    dict set model pulldown typ {{0 0} {1 0.1} {2 -0.1} {3 0.2}}
    thrupad::operating_point $model typ low 50 1.5
} -returnCodes error -result {3 operating points (0.25, 1.5, 2.281 V) of the low state into 50 ohm to 1.5 V}

test no-driver-table {an operating point without the driver's table fails} -body {
    set model [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]
    dict unset model pullup
    thrupad::operating_point $model typ high 50 0
} -returnCodes error -result {no [Pullup] table for the high state}

test garbled-fixture {a fixture resistance that is no number fails} -body {
    thrupad::operating_point [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}] typ low 50x 0
} -returnCodes error -result {fixture resistance '50x' is not a positive number}

test no-supply {an operating point without a pad supply fails} -body {
    set model [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]
    dict set model corners {}
    thrupad::operating_point $model min low 50 0
} -returnCodes error -result {no pad supply in [Voltage Range] for column min}

# the committed tables of the 16 mA pad

test case-shares {the committed Out16mA tables give end points within 0.2 % of the swing} -body {
    set path [file join [scratch end_points_case] case.ibs]
    thrupad::write_ibs_file [list [case_model]] $path ihp-sg13g2
    set read [thrupad::read_ibs $path]
    list [llength [dict get $read end_points]] [dict get $read warnings] \
        [expr {[tcl::mathfunc::max {*}[lmap entry [dict get $read end_points] {lindex $entry end}]] < 0.2}]
} -result {8 {} 1}

test case-supply-start-low {the Vf = Vcc rising waveform of Out16mA started 1 V below its load line fails} -body {
    set path [file join [scratch end_points_case_low] case_low.ibs]
    thrupad::write_ibs_file [list [case_model]] $path ihp-sg13g2
    set text [thrupad::read_file $path]
    if {[regsub -line {^(V_fixture = 3.3\n\| time.*\n0 +)2.51831} $text {\11.51831} text] != 1} {
        error "the first row of the rising table into 3.3 V was not found"
    }
    thrupad::read_ibs [write_text $path $text]
} -returnCodes error -match glob -result {*/case_low.ibs:*: \[Rising Waveform\] of sg13g2_IOPadOut16mA into 50 ohm to 3.3 V, column typ: start at 1.518 V against 2.52 V from the I-V tables, * % of the swing of 1.782 V, over the 10 % limit}

test write-removes {a model whose waveform misses its I-V tables is refused by write_ibs_checked and left on no file} -body {
    set path [file join [scratch end_points_removed] removed.ibs]
    set result [catch {thrupad::write_ibs_checked [list [hand_model [rising_moved 20] {3.3 3.0 1.3 1.15}]] $path ihp-sg13g2} message]
    list $result [string match {*over the 10 % limit (the file was removed)} $message] [file exists $path]
} -result {1 1 0}

test several-models {every table that misses is listed, over all models of the file} -body {
    set good [hand_model {0 0.5 2.0 2.15} {3.3 3.0 1.3 1.15}]
    set first [dict replace [hand_model [rising_moved 20] {3.3 3.0 1.3 1.15}] cell first_pad]
    set second [dict replace [hand_model {0 0.5 2.0 2.15} [falling_moved 30]] cell second_pad]
    set path [file join [scratch end_points_several] several.ibs]
    thrupad::write_ibs_file [list $first $good $second] $path ihp-sg13g2
    catch {thrupad::read_ibs $path} message
    lmap line [split $message \n] {regexp -inline {\[\w+ Waveform\] of \S+ into [^,]*, column \S+: \S+} $line}
} -result {{{[Rising Waveform] of first_pad into 50 ohm to 0 V, column typ: start}} {{[Falling Waveform] of second_pad into 50 ohm to 3.3 V, column typ: end}}}

# 3-state model at three corners whose min column has no I-V data of its own, so the reader takes
# typ's tables there with min's pad supply. The ground clamp carries 1 mA per volt from 0 V up,
# so it adds to the pulldown and pullup sums; the power clamp is zero inside the rails.
# Low into 50 ohm to Vcc on the pulldown rows (1 V, 40 mA) to (2 V, 60 mA):
#   0.02 + 0.02 V + 0.001 V = (Vcc - V) / 50, so V = (Vcc / 50 - 0.02) / 0.041,
#   1.12195 V at 3.3 V and 1.26829 V at 3.6 V. At 3.0 V the point falls on the row pair
#   (0 V, 0) to (1 V, 40 mA): 0.04 V + 0.001 V = (3 - V) / 50, so V = 0.06 / 0.061 = 0.98361 V.
# High into 50 ohm to 0 V with x = Vcc - V on the pullup rows (1 V, -40 mA) to (2 V, -60 mA):
#   0.02 + 0.02 x = 0.001 V + V / 50, so V = (0.02 + Vcc / 50) / 0.041,
#   2.09756 V at 3.3 V, 1.95122 V at 3.0 V and 2.24390 V at 3.6 V.
# Low into 0 V sits at 0 V, and high into Vcc on the pullup's first row pair gives
#   0.04 x = 0.001 (Vcc - x) + x / 50, so V = Vcc - Vcc / 61.
proc corner_hand_model {} {
    set model [hand_model {0 1} {1 0}]
    dict set model model_type 3-state
    dict set model corners {typ {vio 3.3 temp 25} min {vio 3.0 temp 125} max {vio 3.6 temp -40}}
    dict set model gnd_clamp {typ {{-1 -0.01} {0 0} {5 0.005}}}
    dict set model power_clamp {typ {{-3 0.03} {0 0}}}
    dict set model pulldown max [dict get $model pulldown typ]
    dict set model pullup max [dict get $model pullup typ]
    foreach corner {typ min max} vcc {3.3 3.0 3.6} low {1.12195 0.98361 1.26829} high {2.09756 1.95122 2.24390} {
        set top [expr {$vcc - $vcc / 61.0}]
        dict set model rising $corner [list [hand_waveform 0.0 {0 1 2 3} [list 0 0.5 [expr {$high - 0.1}] $high]]]
        dict set model falling $corner [list [hand_waveform $vcc {0 1 2 3} [list $top 2.5 [expr {$low + 0.1}] $low]]]
        dict set model ramp $corner {rising {1.29 1e-9} falling {1.29 1e-9}}
    }
    return $model
}

test corners-clamps-hand {at three corners, with clamp tables and typ's tables in the min column, every end point is the hand value} -body {
    set path [file join [scratch end_points_corners] corners.ibs]
    thrupad::write_ibs_file [list [corner_hand_model]] $path ihp-sg13g2
    set read [thrupad::read_ibs $path]
    list [regexp -all -line {^V_fixture_(min|max) = } [thrupad::read_file $path]] [dict get $read warnings] \
        [lmap entry [dict get $read end_points] {expr {[lindex $entry end] < 0.001}}]
} -result {4 {} {1 1 1 1 1 1 1 1 1 1 1 1}}

# worst end point of each model

test worst-both-orders {the largest share of each model is picked whichever comes first} -body {
    set small {a rising 10 typ start 0 0 0.5}
    set large {a falling 20 typ end 1 1 1.5}
    set other {b rising 30 typ end 1 1 0.25}
    list [dict get [thrupad::worst_end_points [list $small $large $other]] a] \
        [dict get [thrupad::worst_end_points [list $large $small $other]] a] \
        [dict get [thrupad::worst_end_points [list $large $small $other]] b]
} -result {{a falling 20 typ end 1 1 1.5} {a falling 20 typ end 1 1 1.5} {b rising 30 typ end 1 1 0.25}}

test worst-empty {no end points give no worst} -body {
    thrupad::worst_end_points {}
} -result {}

test worst-garbled {an entry whose share is no number fails} -body {
    thrupad::worst_end_points {{a rising 10 typ start 0 0 high}}
} -returnCodes error -result {worst_end_points: 'a rising 10 typ start 0 0 high' is not an end-point entry}

test report-worst {write_ibs's report prints the worst end point of the model} -body {
    set path [file join [scratch end_points_report] report.ibs]
    thrupad::write_ibs_file [list [hand_model [rising_moved 1.0] {3.3 3.0 1.3 1.15}]] $path ihp-sg13g2
    thrupad::report_ibs $path
    return
} -output "thrupad: hand_pad waveform end points within 1.000 % of the swing of the I-V operating points (worst: rising start at line 57, column typ)\n"

cleanupTests

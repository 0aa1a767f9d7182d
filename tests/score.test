# Surrogate scoring: histograms and error formulas
source [file join [file dirname [info script]] common.tcl]

test counts-bin-edges {an error on a bin edge counts in that bin and one just past it in the next} -body {
    list [thrupad::score_counts {0.01 0.0101}] [thrupad::score_counts {10 10.01}]
} -result {{1 1 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0 0 1 1}}

test counts-garbled {a negative or garbled error fails} -body {
    list [catch {thrupad::score_counts {-0.5}}] [catch {thrupad::score_counts {x}} message] $message
} -result {1 1 {score_counts: 'x' is not an error}}

test histogram-text {the histogram names the count, the worst and its point, and draws the largest bin full} -body {
    set text [thrupad::score_histogram {[Pulldown]} % {0.3 0.4 2.5} {at 3.05 V, -30 C}]
    set lines [split $text \n]
    list [lindex $lines 0] [string trim [lindex $lines 6]] [llength $lines]
} -result [list {[Pulldown]: 3 compared points, worst 2.5 % at 3.05 V, -30 C} \
    "0.2 to 0.5       %         2  [string repeat # 40]" 12]

# A direct model with a pulldown on a 1 V grid and single values, and a
# prediction with its own two-row table
proc hand_models {} {
    set direct [dict create cell made \
        dense [dict create typ [dict create iv [dict create pulldown {{-3.0 0.0 1.0 7.0} {-0.01 0.0 0.01 0.02}}]]] \
        c_comp [dict create typ 2e-12] vinl [dict create typ 1.0] vinh [dict create typ 2.0]]
    set predicted [dict create cell made \
        pulldown [dict create typ {{-3.0 -0.0102} {7.0 0.0194}}] \
        c_comp [dict create typ 2.1e-12] vinl [dict create typ 1.003] vinh [dict create typ 1.9995]]
    list $predicted $direct
}

test errors-hand {I-V errors over max(|I|, 2 mA) inside -Vcc to 2 Vcc, C_comp in percent, thresholds in mV} -body {
    lassign [hand_models] predicted direct
    set errors [thrupad::score_errors $predicted $direct typ 3.0 hand]

    # the prediction is -10.2 mA + 2.96 mA/V (V + 3): -10.2 mA, -1.32 mA and
    # 1.64 mA at -3 V, 0 V and 1 V; 7 V lies past 2 Vcc
    set hand [list [expr {100.0 * 0.0002 / 0.01}] [expr {100.0 * 0.00132 / 0.002}] [expr {100.0 * 0.00836 / 0.01}]]
    list [lmap value [dict get $errors pulldown] {format %.4f $value}] [lmap value $hand {format %.4f $value}] \
        [format %.4f [dict get $errors c_comp]] [format %.4f [dict get $errors vinl]] [format %.4f [dict get $errors vinh]]
} -result {{2.0000 66.0000 83.6000} {2.0000 66.0000 83.6000} 5.0000 3.0000 0.5000}

test errors-missing-table {a direct table that the prediction lacks fails} -body {
    lassign [hand_models] predicted direct
    catch {thrupad::score_errors [dict remove $predicted pulldown] $direct typ 3.0 hand} message
    set message
} -result {hand: the prediction has no pulldown table}

test score-bad-point {a point that is not a supply and a temperature fails} -body {
    catch {thrupad::score -cell sg13g2_IOPadIn -points {{3.1}}} message
    set message
} -result {thrupad::score: point '3.1' is not a supply and a temperature}

test ramp-errors-hand {a [Ramp] with the reference's DV in half its DT is 100 % off in slope and 50 % in DT} -body {
    lmap value [thrupad::ramp_errors {0.6 1e-10} {0.6 2e-10}] {format %.1f $value}
} -result {100.0 0.0 50.0}

cleanupTests

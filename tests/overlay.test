# Diode overlay: its text, the transit-time study and the unpatched kit
source [file join [file dirname [info script]] common.tcl]

set kit [test_kit]
set study_jobs [expr {min(4, [thrupad::core_count])}]
set kit_diodes [thrupad::read_file [file join [dict get $kit models] diodes.lib]]

# Session of a cell with the darea transit time of the overlay replaced, or
# with the diode section left out so that the kit's own darea holds
proc study_session {cell tables transit {corner typ}} {
    set kit [test_kit]
    set session [thrupad::pad_session $kit $cell $corner $tables]
    set deck [dict get $session deck]
    set overlay [dict get $session overlay]
    if {$transit eq "kit"} {
        regsub -line {^\.lib overlay\.lib diodes\n} $deck {} deck
        regsub {\n\* kit diode models[^\n]*\n\.lib diodes\n.*\.endl diodes\n} $overlay \n overlay
    } else {
        if {[regsub -line -nocase {^(\.model darea .*\s)tt=0(\)?)$} $overlay "\\1tt=$transit\\2" overlay] != 1} {
            error "study_session: no darea line with tt=0 in the overlay"
        }
    }
    dict set session label "$cell $corner [join $tables +] darea tt $transit"
    dict set session deck $deck
    dict set session overlay $overlay
    dict set session key [thrupad::cache_key $kit $deck $overlay]
    return $session
}

# Crossing times of every transient at 10 %, 50 % and 90 % of its swing
proc crossing_times {folder} {
    set times {}
    foreach direction {rising falling} {
        foreach name {0 vcc} {
            set data [thrupad::read_wrdata [file join $folder vt_${direction}_$name.txt]]
            set time [lindex [dict get $data columns] 0]
            set values [thrupad::vector $data v(pad)]
            set swing [expr {[lindex $values end] - [lindex $values 0]}]
            foreach share {0.1 0.5 0.9} {
                lappend times [thrupad::first_crossing $time $values \
                    [expr {[lindex $values 0] + $share * $swing}]]
            }
        }
    }
    return $times
}

# Tables of a model as one flat list of numbers
proc iv_numbers {model} {
    set numbers {}
    foreach name {pulldown pullup gnd_clamp power_clamp} {
        if {[dict exists $model $name typ]} {
            lappend numbers $name {*}[join [dict get $model $name typ]]
        }
    }
    return $numbers
}

test overlay-differs-in-darea-tt {the overlay copy differs from the kit's diodes.lib only in the darea transit time} -body {
    set overlay [thrupad::diode_overlay $kit]
    set changed {}
    foreach a [split $kit_diodes \n] b [split $overlay \n] {
        if {$a ne $b} {
            lappend changed [regsub {.*(tt=\S+?)\)?$} $a {\1}] [regsub {.*(tt=\S+?)\)?$} $b {\1}]
        }
    }
    list [llength [split $kit_diodes \n]] [llength [split $overlay \n]] $changed
} -result [list [llength [split $kit_diodes \n]] [llength [split $kit_diodes \n]] {tt=7.009E-007 tt=0}]

test overlay-ahead-of-kit {the diode section is read after the substrate tie and ahead of every kit section} -body {
    set session [thrupad::pad_session $kit sg13g2_IOPadOut4mA typ {iv ccomp vt}]
    lrange [regexp -all -inline -line {^\.lib \S+ \S+$} [dict get $session deck]] 0 2
} -match glob -result {{.lib overlay.lib substrate} {.lib overlay.lib diodes} {.lib */cornerMOSlv.lib mos_tt}}

test overlay-no-darea {a diode library without a darea model fails} -body {
    set folder [scratch nodarea]
    write_text [file join $folder diodes.lib] [regsub -all -line {^\.MODEL darea .*$} $kit_diodes {* removed}] binary
    thrupad::diode_overlay [dict replace $kit models $folder]
} -returnCodes error -match glob -result {*diodes.lib: 0 .MODEL darea lines, expected exactly one}

test overlay-two-darea {a diode library with two darea models fails} -body {
    set folder [scratch twodarea]
    regexp -line {^\.MODEL darea .*$} $kit_diodes line
    write_text [file join $folder diodes.lib] "$kit_diodes\n$line\n" binary
    thrupad::diode_overlay [dict replace $kit models $folder]
} -returnCodes error -match glob -result {*diodes.lib: 2 .MODEL darea lines, expected exactly one}

test overlay-no-transit-time {a darea model without tt fails} -body {
    set folder [scratch nott]
    write_text [file join $folder diodes.lib] [regsub -line {(^\.MODEL darea .*) tt=[^ )]+} $kit_diodes {\1}] binary
    thrupad::diode_overlay [dict replace $kit models $folder]
} -returnCodes error -match glob -result {*the darea model line holds 0 transit times, expected exactly one}

test overlay-missing-library {a kit without diodes.lib fails} -body {
    thrupad::diode_overlay [dict replace $kit models [scratch nolib]]
} -returnCodes error -match glob -result {the kit has no diode library */diodes.lib}

# transit-time study: one driving pad of each type, four transit times
set study_cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA}
set study_transits {0 1e-12 1e-10 1e-9}
set sessions {}
foreach cell $study_cells {
    foreach transit $study_transits {
        lappend sessions [study_session $cell vt $transit]
    }
}
puts "overlay study: [llength $sessions] sessions, $study_jobs at once"
set study_folders [thrupad::run_sessions $sessions $study_jobs]

test overlay-study-crossings {transit times of 0, 1 ps, 0.1 ns and 1 ns give the same crossing times within 0.1 % on each pad type} -body {
    set result {}
    set index 0
    foreach cell $study_cells {
        set reference [crossing_times [lindex $study_folders $index]]
        set worst 0.0
        foreach transit [lrange $study_transits 1 end] {
            incr index
            foreach a $reference b [crossing_times [lindex $study_folders $index]] {
                set worst [expr {max($worst, abs($b - $a) / $a)}]
            }
        }
        incr index
        puts "overlay study: $cell worst crossing-time change [format %.2e [expr {100 * $worst}]] %"
        lappend result $cell [expr {$worst <= 1e-3}]
    }
    set result
} -result {sg13g2_IOPadOut16mA 1 sg13g2_IOPadTriOut4mA 1 sg13g2_IOPadInOut30mA 1}

test overlay-dc-equal {the I-V tables of every pad type are equal with and without the overlay} -body {
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
    set sessions {}
    foreach cell $cells {
        lappend sessions [study_session $cell iv kit]
    }
    thrupad::run_sessions $sessions $study_jobs
    set result {}
    foreach cell $cells session $sessions {
        set with [thrupad::extract -cell $cell -corner typ -tables iv]
        variable thrupad::built
        thrupad::build_model $kit [list [list $cell typ]] iv {} 0 \
            [thrupad::build_dir cache [dict get $session key]]
        set without [thrupad::place_model $thrupad::built(0)]
        set worst 0.0
        foreach a [iv_numbers $with] b [iv_numbers $without] {
            if {![string is double -strict $a]} {
                if {$a ne $b} { set worst Inf }
                continue
            }
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-12))}]
        }
        lappend result $cell [expr {[llength [iv_numbers $with]] == [llength [iv_numbers $without]] && $worst <= 1e-9}]
    }
    set result
} -result {sg13g2_IOPadOut16mA 1 sg13g2_IOPadTriOut4mA 1 sg13g2_IOPadInOut30mA 1 sg13g2_IOPadIn 1}

test overlay-ccomp-typ {at typ the overlay lowers C_comp by less than 0.5 %, the diffusion capacitance of the kit's darea} -body {
    # 0.05 % to 0.24 % was seen at typ, and 1.07 % on IOPadIn at min
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}
    set sessions {}
    foreach cell $cells {
        lappend sessions [study_session $cell ccomp 0] [study_session $cell ccomp kit]
    }
    set folders [thrupad::run_sessions $sessions $study_jobs]
    set result {}
    foreach cell $cells {with_folder without_folder} $folders {
        set states [thrupad::ccomp_states [thrupad::pad $kit $cell]]
        set with [thrupad::ccomp_value $with_folder $states]
        set without [thrupad::ccomp_value $without_folder $states]
        set change [expr {100.0 * ($without - $with) / $without}]
        puts "overlay: $cell C_comp [format %.2f [expr {1e15 * $with}]] fF with the overlay,\
            [format %.2f [expr {1e15 * $without}]] fF with the kit's darea, [format %.3f $change] % lower"
        lappend result $cell [expr {$change > 0 && $change < 0.5}]
    }
    set result
} -result {sg13g2_IOPadOut16mA 1 sg13g2_IOPadTriOut4mA 1 sg13g2_IOPadIn 1}

# the study at min and max

# At 125 C the kit's darea with transit times of 1 ns and 10 ns stops the transients with
# "Timestep too small", so the study takes transit times up to 0.3 ns there.
set corner_transits {0 1e-12 3e-10}

test overlay-study-corners {at min and max, transit times of 0, 1 ps and 0.3 ns give the same crossing times within 0.1 %} -body {
    set sessions {}
    foreach corner {min max} {
        foreach cell $study_cells {
            foreach transit $corner_transits {
                lappend sessions [study_session $cell vt $transit $corner]
            }
        }
    }
    set folders [thrupad::run_sessions $sessions $study_jobs]
    set result {}
    set index 0
    foreach corner {min max} {
        foreach cell $study_cells {
            set reference [crossing_times [lindex $folders $index]]
            set worst 0.0
            foreach transit [lrange $corner_transits 1 end] {
                incr index
                foreach a $reference b [crossing_times [lindex $folders $index]] {
                    set worst [expr {max($worst, abs($b - $a) / $a)}]
                }
            }
            incr index
            puts "overlay study: $cell at $corner worst crossing-time change [format %.2e [expr {100 * $worst}]] %"
            lappend result [expr {$worst <= 1e-3}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test overlay-ccomp-min {at min the overlay lowers C_comp by less than 1.5 %, where 1.07 % was seen on IOPadIn} -body {
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}
    set sessions {}
    foreach cell $cells {
        lappend sessions [study_session $cell ccomp 0 min] [study_session $cell ccomp kit min]
    }
    set folders [thrupad::run_sessions $sessions $study_jobs]
    set result {}
    foreach cell $cells {with_folder without_folder} $folders {
        set states [thrupad::ccomp_states [thrupad::pad $kit $cell]]
        set with [thrupad::ccomp_value $with_folder $states]
        set without [thrupad::ccomp_value $without_folder $states]
        set change [expr {100.0 * ($without - $with) / $without}]
        puts "overlay: $cell at min C_comp [format %.2f [expr {1e15 * $with}]] fF with the overlay,\
            [format %.2f [expr {1e15 * $without}]] fF with the kit's darea, [format %.3f $change] % lower"
        lappend result [expr {$change > 0 && $change < 1.5}]
    }
    set result
} -result {1 1 1}

test overlay-kit-darea-stuck {with the kit's own darea the 4 mA pad's transient ends as stuck by its step limit} -setup {
    set window $thrupad::vt_window
    set thrupad::vt_window 2e-9
} -body {
    set started [clock milliseconds]
    set session [study_session sg13g2_IOPadTriOut4mA vt kit]
    set code [catch {thrupad::run_sessions [list $session] 1} message]
    puts "overlay: unpatched TriOut4mA ended after [expr {([clock milliseconds] - $started) / 1000.0}] s"
    list $code [regexp {the log says: stuck: rising edge into 0 V ended at [0-9.eE+-]+ s of 2e-09 s} $message]
} -cleanup {
    set thrupad::vt_window $window
} -result {1 1}

cleanupTests

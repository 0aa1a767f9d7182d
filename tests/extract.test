# Extraction against operating points written for the test
source [file join [file dirname [info script]] common.tcl]

thrupad::kit ihp-sg13g2

# Current into the pad at one bias from a single operating point
proc operating_point {name cell ports levels pad_voltage} {
    set kit [thrupad::current]
    set folder [scratch op_$name]
    set nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en c2p_en p2c p2c pad pad}
    set lines [list "* operating point of $cell" \
        [thrupad::deck_libraries $kit typ] \
        ".include [dict get $kit netlist]" \
        ".temp 25" \
        "vvdd vdd 0 1.2" \
        "viovdd iovdd 0 3.3" \
        "vpad pad 0 $pad_voltage"]
    dict for {input level} $levels {
        lappend lines "v$input $input 0 $level"
    }
    lappend lines "xdut [lmap port $ports {dict get $nets $port}] $cell" \
        ".control" "op" "print -i(vpad)" ".endc" ".end"
    write_text [file join $folder op.sp] [join $lines \n]\n
    write_text [file join $folder overlay.lib] [thrupad::overlay_library $kit] binary
    file copy [dict get $kit spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set output [exec sh -c "cd '$folder' && ngspice -b op.sp 2>&1"]
    if {![regexp {\-i\(vpad\)\s*=\s*(\S+)} $output -> current]} {
        error "no current in the operating point log: $output"
    }
    return $current
}

test handcheck-out16-pulldown {Out16mA pulldown at 1.0 V agrees with an operating point} -body {
    set model [thrupad::extract -cell sg13g2_IOPadOut16mA -corner typ]
    set table [thrupad::interp [dict get $model pulldown typ] 1.0]
    set op [operating_point out16 sg13g2_IOPadOut16mA {vss vdd iovss iovdd c2p pad} {c2p 0} 1.0]
    # 12.4 mA was seen at tt, 25 C, 3.3 V
    list [expr {abs($table - $op) / abs($op) < 0.01}] [expr {abs($op - 12.4e-3) < 0.2e-3}]
} -result {1 1}

test handcheck-tri4-gnd-clamp {TriOut4mA GND clamp at -1.0 V agrees with an off-state operating point} -body {
    set model [thrupad::extract -cell sg13g2_IOPadTriOut4mA -corner typ]
    set table [thrupad::interp [dict get $model gnd_clamp typ] -1.0]
    set op [operating_point tri4 sg13g2_IOPadTriOut4mA {vss vdd iovss iovdd c2p c2p_en pad} \
        {c2p 0 c2p_en 0} -1.0]
    list [expr {$op < -0.1e-3}] [expr {abs($table - $op) / abs($op) < 0.01}]
} -result {1 1}

test handcheck-tri4-pullup {TriOut4mA pullup at pad 0 V is the high-state current less the off current} -body {
    set model [thrupad::extract -cell sg13g2_IOPadTriOut4mA -corner typ]
    set table [thrupad::interp [dict get $model pullup typ] 3.3]
    set high [operating_point tri4_high sg13g2_IOPadTriOut4mA {vss vdd iovss iovdd c2p c2p_en pad} \
        {c2p 1.2 c2p_en 1.2} 0.0]
    set off [operating_point tri4_off sg13g2_IOPadTriOut4mA {vss vdd iovss iovdd c2p c2p_en pad} \
        {c2p 0 c2p_en 0} 0.0]
    list [expr {$high < -1e-3}] [expr {abs($table - ($high - $off)) / abs($high) < 0.01}]
} -result {1 1}

test extract-committed-case {a fresh extraction agrees with every table in tests/cases/out16 to six digits} -body {
    set folder [scratch out16]
    thrupad::extract -cell sg13g2_IOPadOut16mA -corner typ -out $folder
    set written [lsort [lmap path [glob -directory $folder typ.*.txt] {file tail $path}]]
    set names [lsort [lmap path [glob -directory [file join $test_root tests cases out16] typ.*.txt] {file tail $path}]]
    set same [expr {$written eq $names && [llength $names] == 8}]
    foreach name $names {
        set fresh [split [thrupad::read_file [file join $folder $name]] \n]
        set committed [split [thrupad::read_file [file join $test_root tests cases out16 $name]] \n]
        if {[llength $fresh] != [llength $committed]} {
            set same 0
            continue
        }
        foreach a $fresh b $committed {
            if {[string match #* $a]} {
                if {$a ne $b} { set same 0 }
                continue
            }
            foreach x $a y $b {
                if {[string is double -strict $y]} {
                    if {abs($x - $y) > 1e-5 * max(abs($y), 1e-9)} { set same 0 }
                } elseif {$x ne $y} {
                    set same 0
                }
            }
        }
    }
    set same
} -result 1

test extract-rows {every table of both pads has at most 100 rows} -body {
    set counts {}
    foreach cell {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA} {
        set model [thrupad::extract -cell $cell -corner typ]
        foreach name {pulldown pullup gnd_clamp power_clamp} {
            if {[dict exists $model $name typ]} {
                lappend counts [expr {[llength [dict get $model $name typ]] <= 100}]
            }
        }
    }
    set counts
} -result {1 1 1 1 1 1}

# substrate tie
test substrate-tie-decks {every pad's deck reads the substrate section of its overlay ahead of the kit} -body {
    set kit [test_kit]
    set result {}
    foreach cell [dict keys $thrupad::pad_table] {
        set session [thrupad::pad_session $kit $cell typ {iv ccomp vt}]
        set libraries [regexp -all -inline -line {^\.lib .*$} [dict get $session deck]]
        set overlay [dict get $session overlay]
        if {[lindex $libraries 0] ne ".lib overlay.lib substrate"
                || ![regexp {\n\.lib substrate\n\.global sub!\nVSUB sub! 0 0\n\.endl substrate\n} $overlay]} {
            lappend result $cell
        }
    }
    set result
} -result {}

test substrate-tie-input {IOPadIn draws no current from 0 V to 0.4 V once its substrate is tied} -body {
    # 4.16 uA was seen at 0 V with the node floating, and 30 pA with it tied
    set kit [test_kit]
    thrupad::extract -cell sg13g2_IOPadIn -corner typ -tables {iv ccomp vt}
    set session [thrupad::pad_session $kit sg13g2_IOPadIn typ {iv ccomp vt}]
    set data [thrupad::read_wrdata [thrupad::build_dir cache [dict get $session key] iv_off.txt]]
    set worst 0.0
    foreach voltage [lindex [dict get $data columns] 0] current [thrupad::vector $data i(vpad)] {
        if {$voltage >= -1e-9 && $voltage <= 0.4} {
            set worst [expr {max($worst, abs($current))}]
        }
    }
    expr {$worst < 10e-9}
} -result 1

test substrate-tie-inout16 {InOut16mA off current stays under 1 uA from 0 V to Vcc, in few rows} -body {
    # the floating node gave a false +0.31 mA between 0.09 V and 0.24 V and 100 rows
    set model [thrupad::extract -cell sg13g2_IOPadInOut16mA -corner typ]
    set worst 0.0
    foreach point [dict get $model gnd_clamp typ] {
        lassign $point voltage current
        if {$voltage >= 0.0} {
            set worst [expr {max($worst, abs($current))}]
        }
    }
    list [expr {$worst < 1e-6}] [expr {[llength [dict get $model gnd_clamp typ]] < 50}] \
        [expr {[llength [dict get $model pulldown typ]] < 100}]
} -result {1 1 1}

test write-three-corners {write_ibs writes the CI sample at typ, min and max, every table with all three columns} -body {
    test_kit
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
    set path [thrupad::write_ibs -cells $cells -corners {typ min max} -jobs 4 \
        -out [file join [scratch three_corners] sample.ibs]]
    set result {}
    dict for {cell model} [dict get [thrupad::read_ibs $path] models] {
        set keys {}
        foreach key {pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling} {
            if {[dict exists $model $key]} {
                lappend keys "$key [lsort [dict keys [dict get $model $key]]]"
            }
        }
        lappend result $cell $keys
    }
    set result
} -result {sg13g2_IOPadOut16mA {{pulldown max min typ} {pullup max min typ} {c_comp max min typ} {ramp max min typ} {rising max min typ} {falling max min typ}} sg13g2_IOPadTriOut4mA {{pulldown max min typ} {pullup max min typ} {gnd_clamp max min typ} {power_clamp max min typ} {c_comp max min typ} {ramp max min typ} {rising max min typ} {falling max min typ}} sg13g2_IOPadInOut30mA {{pulldown max min typ} {pullup max min typ} {gnd_clamp max min typ} {power_clamp max min typ} {c_comp max min typ} {vinl max min typ} {vinh max min typ} {ramp max min typ} {rising max min typ} {falling max min typ}} sg13g2_IOPadIn {{gnd_clamp max min typ} {power_clamp max min typ} {c_comp max min typ} {vinl max min typ} {vinh max min typ}}}

test write-leave-out {a column left out of one cell is NA in every table, value and range of that cell alone} -body {
    test_kit
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
    set path [thrupad::write_ibs -cells $cells -corners {typ min max} -jobs 4 \
        -leave_out {{sg13g2_IOPadInOut30mA min}} -out [file join [scratch leave_out] sample.ibs]]
    set models [dict get [thrupad::read_ibs $path] models]
    set result {}
    foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut4mA} {
        set model [dict get $models $cell]
        set keys {}
        foreach key {pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling corners} {
            if {[dict exists $model $key]} {
                lappend keys [lsort [dict keys [dict get $model $key]]]
            }
        }
        lappend result [lsort -unique $keys]
    }
    set text [thrupad::read_file $path]
    set start [string first {[Model]         sg13g2_IOPadInOut30mA} $text]
    set section [string range $text $start [string first {[Model]} $text [expr {$start + 1}]]]
    set notes [string range $text [string first {[Notes]} $text] [string first {[Disclaimer]} $text]]
    lappend result [regexp -line {^\| column min left out: NA in every table} $section] \
        [regexp {V_fixture_min} $section] [regexp -line {^\[Voltage Range\] +3.3 +NA +3.6$} $section] \
        [regexp {sg13g2_IOPadInOut30mA has no data in column min, where\s+its I-V and waveform tables, Ramp and ranges are NA, so a simulator uses its typ data\.} $notes]
} -result {{{max typ}} {{max min typ}} 1 0 1 1}

test write-leave-out-both {a cell with columns min and max left out keeps Vinl and Vinh in [Model Spec] with a corners line} -body {
    test_kit
    set cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
    set path [thrupad::write_ibs -cells $cells -corners {typ min max} -jobs 4 \
        -leave_out {{sg13g2_IOPadInOut30mA min} {sg13g2_IOPadInOut30mA max}} -out [file join [scratch leave_out_both] sample.ibs]]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadInOut30mA]
    list [dict get $model vinl_corners] [dict get $model c_comp_corners] [lsort [dict keys [dict get $model corners]]] \
        [regexp {has no data in column min and max} [thrupad::read_file $path]]
} -result {{typ typ min NA max NA} {typ typ min NA max NA} typ 1}

test write-leave-out-typ {typ cannot be left out of a cell} -body {
    thrupad::write_ibs -cells sg13g2_IOPadOut16mA -leave_out {{sg13g2_IOPadOut16mA typ}} \
        -out [file join [scratch leave_out_typ] pads.ibs]
} -returnCodes error -result {thrupad::write_ibs: -leave_out cannot leave out typ of sg13g2_IOPadOut16mA, since IBIS needs typ; leave the cell out of -cells}

test write-leave-out-other-cell {a column of a cell that is not written fails} -body {
    thrupad::write_ibs -cells sg13g2_IOPadOut16mA -leave_out {{sg13g2_IOPadOut4mA min}} \
        -out [file join [scratch leave_out_cell] pads.ibs]
} -returnCodes error -result {thrupad::write_ibs: -leave_out names sg13g2_IOPadOut4mA, which is not among -cells}

test write-leave-out-corner {a corner that is not written fails} -body {
    thrupad::write_ibs -cells sg13g2_IOPadOut16mA -corners typ -leave_out {{sg13g2_IOPadOut16mA max}} \
        -out [file join [scratch leave_out_corner] pads.ibs]
} -returnCodes error -result {thrupad::write_ibs: -leave_out names corner max of sg13g2_IOPadOut16mA, which is not written (corners: typ)}

test write-leave-out-garbled {an entry that is not a cell and a corner fails} -body {
    thrupad::write_ibs -cells sg13g2_IOPadOut16mA -leave_out {sg13g2_IOPadOut16mA} \
        -out [file join [scratch leave_out_garbled] pads.ibs]
} -returnCodes error -result {thrupad::write_ibs: -leave_out entry 'sg13g2_IOPadOut16mA' is not a cell and a corner}

test pool-order-longest {the pool starts the longest expected session first, whichever order the cells come in} -body {
    set kit [thrupad::current]
    set tables $thrupad::table_sets
    list [thrupad::session_order $kit {sg13g2_IOPadIn sg13g2_IOPadInOut30mA} {typ min} $tables] \
        [thrupad::session_order $kit {sg13g2_IOPadInOut30mA sg13g2_IOPadIn} {typ min} $tables]
} -result {{{sg13g2_IOPadInOut30mA typ} {sg13g2_IOPadInOut30mA min} {sg13g2_IOPadIn typ} {sg13g2_IOPadIn min}} {{sg13g2_IOPadInOut30mA typ} {sg13g2_IOPadInOut30mA min} {sg13g2_IOPadIn typ} {sg13g2_IOPadIn min}}}

test pool-order-weight {a driving pad weighs its devices times its four transients and one, without transients its devices alone, as the Input pad} -body {
    set kit [thrupad::current]
    list [thrupad::session_weight $kit sg13g2_IOPadOut16mA {iv ccomp thresholds vt}] \
        [thrupad::session_weight $kit sg13g2_IOPadOut16mA {iv ccomp}] \
        [thrupad::session_weight $kit sg13g2_IOPadIn {iv ccomp thresholds vt}]
} -result {230 46 11}

test pool-order-unknown-corner {an unknown corner fails before any session} -body {
    thrupad::session_order [thrupad::current] {sg13g2_IOPadIn} {typ nocorner} iv
} -returnCodes error -match glob -result {unknown corner 'nocorner'*}

test pool-one-run {two corners in one pool give each corner the model that its own extraction gives} -body {
    set kit [thrupad::current]
    set both [thrupad::extract_models $kit {sg13g2_IOPadIn} {typ min} {iv ccomp} 2]
    set times [llength $thrupad::session_times]
    set typ [thrupad::extract -cell sg13g2_IOPadIn -corner typ -tables {iv ccomp}]
    set min [thrupad::extract -cell sg13g2_IOPadIn -corner min -tables {iv ccomp}]
    set placed [thrupad::place_model [dict get $both sg13g2_IOPadIn]]
    list [dict keys [dict get $placed corners]] \
        [expr {[dict get $placed c_comp typ] == [dict get $typ c_comp typ]}] \
        [expr {[dict get $placed c_comp min] == [dict get $min c_comp min]}] \
        [expr {[dict get $placed c_comp typ] != [dict get $placed c_comp min]}] \
        [expr {$times <= 2}]
} -result {{typ min} 1 1 1 1}

test extract-no-cell {extract without -cell fails} -body {
    thrupad::extract -corner typ
} -returnCodes error -result {thrupad::extract: -cell is required}

test extract-unknown-tables {an unknown table set fails} -body {
    thrupad::extract -cell sg13g2_IOPadOut16mA -tables waveforms
} -returnCodes error -result {unknown table set 'waveforms': known sets are iv, ccomp, thresholds, vt}

test extract-unknown-option {an unknown option fails with the known ones} -body {
    thrupad::extract -cell sg13g2_IOPadOut16mA -corners typ
} -returnCodes error -result {thrupad::extract: unknown option '-corners' (known: -cell, -corner, -out, -jobs, -tables, -vdd, -temp)}

test write-ibs-never-extracted {write_ibs extracts a cell that was never extracted, in a new tclsh with an empty cache} -body {
    set folder [scratch walkthrough]
    set script [list \
        "lappend auto_path [list $test_root]" \
        "package require thrupad" \
        "set thrupad::build_root [list [file join $folder build]]" \
        "thrupad::kit ihp-sg13g2" \
        "thrupad::extract -cell sg13g2_IOPadOut16mA -corner typ -out [list [file join $folder out16]]" \
        "thrupad::write_ibs -cells {sg13g2_IOPadTriOut4mA sg13g2_IOPadOut16mA} -out [list [file join $folder pads.ibs]]"]
    write_text [file join $folder walkthrough.tcl] [join $script \n]\n
    exec [info nameofexecutable] [file join $folder walkthrough.tcl]
    set models [dict get [thrupad::read_ibs [file join $folder pads.ibs]] models]
    lmap cell [dict keys $models] {
        list $cell [dict exists $models $cell pulldown typ] [dict exists $models $cell c_comp typ]
    }
} -result {{sg13g2_IOPadTriOut4mA 1 1} {sg13g2_IOPadOut16mA 1 1}}

cleanupTests

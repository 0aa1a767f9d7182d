# Three corners in one table
source [file join [file dirname [info script]] common.tcl]

# joint placement on hand curves

# x from 0 to 3 in 10 mV steps; one curve bends at 1 V and the other at 2 V
proc hand_axis {} {
    set xs {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend xs [expr {$i * 0.01}]
    }
    return $xs
}

proc kinked {knee} {
    lmap x [hand_axis] {expr {$x < $knee ? 0.01 * $x : 0.01 * $knee + 0.05 * ($x - $knee)}}
}

# The floor of 1 A makes the error absolute, so the knees are the worst points.
test joint-both-knees {rows for two corners take the knee of each, whichever corner comes first} -body {
    set xs [hand_axis]
    set first [thrupad::place_indices $xs [list [kinked 1.0] [kinked 2.0]] 1e-6 1.0 100 1 hand]
    set second [thrupad::place_indices $xs [list [kinked 2.0] [kinked 1.0]] 1e-6 1.0 100 1 hand]
    list [lmap i $first {lindex $xs $i}] [expr {$first eq $second}]
} -result {{0.0 1.0 2.0 3.0} 1}

test joint-one-corner {a corner alone gets only its own knee} -body {
    set xs [hand_axis]
    lmap i [thrupad::place_indices $xs [list [kinked 2.0]] 1e-6 1.0 100 1 hand] {lindex $xs $i}
} -result {0.0 2.0 3.0}

# a parabola on 301 samples needs a fixed number of rows at a given tolerance
proc parabola {} {
    lmap x [hand_axis] {expr {0.01 + $x * $x * 0.01}}
}

test cap-at {a table placed within the cap that it needs exactly reads} -body {
    set xs [hand_axis]
    set needed [llength [thrupad::place_indices $xs [list [parabola]] 0.0025 2e-3 1000 1 hand]]
    set again [llength [thrupad::place_indices $xs [list [parabola]] 0.0025 2e-3 $needed 1 hand]]
    list [expr {$needed > 3}] [expr {$again == $needed}]
} -result {1 1}

test cap-past {the same table with a cap one row short fails with its name and the cap} -body {
    set xs [hand_axis]
    set needed [llength [thrupad::place_indices $xs [list [parabola]] 0.0025 2e-3 1000 1 hand]]
    set cap [expr {$needed - 1}]
    list [catch {thrupad::place_indices $xs [list [parabola]] 0.0025 2e-3 $cap 1 "hand \[Pulldown\]"} message] \
        [string match "hand \\\[Pulldown\\\]: needs more than $cap rows *" $message]
} -result {1 1}

# sweeps and axes

# hand sweeps of a 3-state pad from lo to hi in 10 mV steps: off 1 mS, low 10 mS, high -10 mS
proc hand_sweeps {low high} {
    set voltages {}
    for {set i 0} {$low + $i * 0.01 <= $high + 1e-9} {incr i} {
        lappend voltages [expr {$low + $i * 0.01}]
    }
    set sweeps {}
    foreach state {off low high} slope {1e-3 1e-2 -1e-2} {
        dict set sweeps $state [list $voltages [lmap v $voltages {expr {$slope * $v}}]]
    }
    return $sweeps
}

test axis-covered {a sweep from -4.2 V to 7.2 V covers every axis at Vcc 3.0 V} -body {
    set dense [thrupad::iv_dense 3-state [hand_sweeps -4.2 7.2] 3.0]
    lmap table {pulldown pullup gnd_clamp power_clamp} {
        lassign [dict get $dense $table] xs
        list $table [lindex $xs 0] [lindex $xs end] [llength $xs]
    }
} -result {{pulldown -3.6 7.2 1081} {pullup -3.6 7.2 1081} {gnd_clamp -3.6 3.6 721} {power_clamp -3.6 0.0 361}}

test axis-not-covered {a corner whose sweep stops at 6.6 V does not cover the axes at Vcc 3.3 V and fails} -body {
    thrupad::iv_dense 3-state [hand_sweeps -4.2 6.6] 3.3
} -returnCodes error -result {iv_tables: the sweep does not reach 6.9 V, which [POWER Clamp] needs at -3.6 V on its axis}

# The ground clamp above Vcc holds the off current at Vcc, and the power clamp
# carries the rest: at 3.3 V with 1 mS, 3.3 mA, and at 4.0 V 4.0 - 3.3 = 0.7 mA.
test clamp-split {the ground clamp holds its Vcc value above Vcc and the power clamp takes the rest} -body {
    set dense [thrupad::iv_dense 3-state [hand_sweeps -4.2 7.2] 3.3]
    lassign [dict get $dense gnd_clamp] xs ys
    set ground [thrupad::pairs $xs $ys]
    lassign [dict get $dense power_clamp] xs ys
    set power [thrupad::pairs $xs $ys]
    lmap value [list [thrupad::interp $ground 3.6] [thrupad::interp $power -0.7]] {format %.4f [expr {1e3 * $value}]}
} -result {3.3000 0.7000}

# by-value parameters

proc corner_model {c_comp} {
    set model [dict create cell sg13g2_IOPadIn model_type Input \
        corners {typ {vio 3.3 temp 25} min {vio 3.0 temp 125} max {vio 3.6 temp -40}} \
        c_comp $c_comp vinl {typ 0.5846 min 0.5567 max 0.6080} vinh {typ 0.5931 min 0.5645 max 0.6194}]
    foreach corner {typ min max} {
        dict set model gnd_clamp $corner {{-3.6 -1e-3} {-0.5 -1e-6} {0 0} {3.6 1e-9}}
        dict set model power_clamp $corner {{-3.6 1e-3} {-0.5 1e-6} {0 0}}
    }
    return $model
}

proc corner_file {name model} {
    set path [file join [scratch corners_$name] $name.ibs]
    thrupad::write_ibs_file [list $model] $path ihp-sg13g2
    return $path
}

test c-comp-by-value {C_comp largest at min is written under max with its corners line and read back by corner} -body {
    set path [corner_file by_value [corner_model {typ 370.88e-15 min 380.37e-15 max 363.79e-15}]]
    set text [thrupad::read_file $path]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [regexp -inline -line {^C_comp .*$} $text] [regexp -inline -line {^\| corners: .*$} $text] \
        [lmap corner {typ min max} {format %.2f [expr {1e15 * [dict get $model c_comp $corner]}]}] \
        [dict get $model c_comp_corners]
} -result {{{C_comp          370.88f       363.79f       380.37f}} {{| corners: typ max min}} {370.88 380.37 363.79} {typ typ min max max min}}

test c-comp-in-order {C_comp smallest at min stands under min} -body {
    set path [corner_file in_order [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn c_comp_corners
} -result {typ typ min min max max}

test thresholds-by-value {Vinl and Vinh of three corners go into [Model Spec] and read back by corner} -body {
    set path [corner_file spec [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [regexp -all -line {^\[Model Spec\]$} [thrupad::read_file $path]] \
        [lmap corner {typ min max} {format %.4f [dict get $model vinl $corner]}] [dict get $model vinh_corners]
} -result {1 {0.5846 0.5567 0.6080} {typ typ min min max max}}

# one corner left out

# The corner model without one corner, as write_ibs -leave_out drops it
proc two_corner_model {c_comp other} {
    set model [corner_model $c_comp]
    set gone [expr {$other eq "max" ? "min" : "max"}]
    foreach key {corners gnd_clamp power_clamp vinl vinh} {
        dict unset model $key $gone
    }
    return $model
}

test by-value-two-below {a value below typ's at the one other corner goes under min, and max is NA} -body {
    set path [corner_file two_below [two_corner_model {typ 370e-15 max 360e-15} max]]
    set read [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [regexp -inline -line {^C_comp .*$} [thrupad::read_file $path]] [dict get $read c_comp_corners] \
        [lmap corner {typ max} {format %.0f [expr {1e15 * [dict get $read c_comp $corner]}]}] [dict exists $read c_comp min]
} -result {{{C_comp          370f          360f          NA}} {typ typ min max max NA} {370 360} 0}

test by-value-two-above {a value above typ's at the one other corner goes under max, and min is NA} -body {
    set path [corner_file two_above [two_corner_model {typ 370e-15 max 380e-15} max]]
    set read [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [regexp -inline -line {^C_comp .*$} [thrupad::read_file $path]] [dict get $read c_comp_corners] \
        [dict get $read vinl_corners] [format %.4f [dict get $read vinl max]]
} -result {{{C_comp          370f          NA            380f}} {typ typ min NA max max} {typ typ min NA max max} 0.6080}

test by-value-two-equal {a value equal to typ's goes under max} -body {
    set path [corner_file two_equal [two_corner_model {typ 370e-15 max 370e-15} max]]
    dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn c_comp_corners
} -result {typ typ min NA max max}

test by-value-two-min-above {the min corner's value above typ's goes under max, named min} -body {
    set path [corner_file two_min_above [two_corner_model {typ 370e-15 min 380e-15} min]]
    set read [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    list [dict get $read c_comp_corners] [format %.0f [expr {1e15 * [dict get $read c_comp min]}]]
} -result {{typ typ min NA max min} 380}

test by-value-corners-line-range {a corners line that names a column which [Voltage Range] leaves NA fails} -body {
    set path [corner_file line_range [two_corner_model {typ 370e-15 max 380e-15} max]]
    set text [regsub -line {^C_comp .*$} [thrupad::read_file $path] {C_comp          370f          360f          380f}]
    write_text $path [regsub -line {^\| corners: typ NA max$} $text {| corners: typ min max}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: the corners line of C_comp names column min, which \[Voltage Range\] leaves NA}

test by-value-typ-above {a typ value above both other corners cannot be written by value} -body {
    corner_file typ_above [corner_model {typ 370e-15 min 355e-15 max 360e-15}]
} -returnCodes error -result {sg13g2_IOPadIn: C_comp 3.7e-13 at typ lies outside 3.55e-13 at min and 3.6e-13 at max, so the columns by value cannot hold all three}

test by-value-typ-below {a typ value below both other corners cannot be written by value, with min and max in the other order} -body {
    corner_file typ_below [corner_model {typ 350e-15 min 365e-15 max 360e-15}]
} -returnCodes error -result {sg13g2_IOPadIn: C_comp 3.5e-13 at typ lies outside 3.6e-13 at max and 3.65e-13 at min, so the columns by value cannot hold all three}

# the reader's order rule on C_comp, in both orders

test order-min-above-max {a C_comp whose min column lies above its max column fails} -body {
    set path [corner_file above [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^C_comp .*$} [thrupad::read_file $path] {C_comp          370f          380f          360f}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: C_comp 3.8e-13 in column min lies above 3.6e-13 in column max}

test order-min-below-max {the same values in the other order read} -body {
    set path [corner_file below [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    format %.0f [expr {1e15 * [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn c_comp min]}]
} -result 360

test order-min-above-typ {a C_comp whose min column lies above its typ column fails} -body {
    set path [corner_file min_above_typ [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^C_comp .*$} [thrupad::read_file $path] {C_comp          370f          375f          380f}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: C_comp 3.75e-13 in column min lies above 3.7e-13 in column typ}

test order-typ-above-max {a C_comp whose typ column lies above its max column fails} -body {
    set path [corner_file typ_above_max [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^C_comp .*$} [thrupad::read_file $path] {C_comp          370f          360f          365f}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: C_comp 3.7e-13 in column typ lies above 3.65e-13 in column max}

test order-typ-between {min below typ below max reads, in the order of the columns} -body {
    set path [corner_file typ_between [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^C_comp .*$} [thrupad::read_file $path] {C_comp          370f          369f          371f}]
    format %.0f [expr {1e15 * [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn c_comp max]}]
} -result 371

test order-vinl-spec {a Vinl whose min column lies above its max column fails} -body {
    set path [corner_file vinl_above [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^Vinl   +[0-9].*$} [thrupad::read_file $path] {Vinl            584.6m        608m          556.7m}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: Vinl 0.608 in column min lies above 0.5567 in column max}

# corners line

test corners-line-alone {a corners line below no by-value row fails} -body {
    set path [corner_file alone [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^(\[Voltage Range\].*)$} [thrupad::read_file $path] "| corners: typ min max\n\\1"]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: a corners line that follows no C_comp, Vinl or Vinh row}

test corners-line-swapped {a corners line that puts max under min reads the values under those corners} -body {
    set path [corner_file swapped [corner_model {typ 370e-15 min 360e-15 max 380e-15}]]
    write_text $path [regsub -line {^\| corners: typ min max$} [thrupad::read_file $path] {| corners: typ max min}]
    set model [dict get [thrupad::read_ibs $path] models sg13g2_IOPadIn]
    format %.0f [expr {1e15 * [dict get $model c_comp max]}]
} -result 360

test corners-line-na {a corners line that names a corner over an NA column fails} -body {
    set model [corner_model {typ 370e-15}]
    dict set model corners {typ {vio 3.3 temp 25}}
    dict set model vinl {typ 0.5846}
    dict set model vinh {typ 0.5931}
    foreach key {gnd_clamp power_clamp} {
        dict set model $key [dict create typ [dict get $model $key typ]]
    }
    set path [corner_file na $model]
    write_text $path [regsub -line {^\| corners: typ NA NA$} [thrupad::read_file $path] {| corners: typ min NA}]
    thrupad::read_ibs $path
} -returnCodes error -match glob -result {*: the corners line puts min in column min, which holds NA}

# the CI sample at three corners

proc sample_file {} {
    if {![info exists ::sample_path]} {
        test_kit
        set ::sample_path [thrupad::write_ibs -cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn} \
            -corners {typ min max} -jobs 4 -out [file join [scratch corners_sample] sample.ibs]]
    }
    return $::sample_path
}

test ramp-order {[Ramp] of the CI sample lies below typ at min and above it at max, on both edges} -body {
    set result {}
    dict for {cell model} [dict get [thrupad::read_ibs [sample_file]] models] {
        if {![dict exists $model ramp]} {
            continue
        }
        foreach edge {rising falling} {
            set slopes [lmap corner {min typ max} {
                lassign [dict get $model ramp $corner $edge] dv dt
                expr {$dv / $dt}
            }]
            puts "corners.test: $cell $edge dV/dt min, typ, max [lmap slope $slopes {format %.3f [expr {$slope * 1e-9}]}] V/ns"
            lappend result [expr {[lindex $slopes 0] < [lindex $slopes 1] && [lindex $slopes 1] < [lindex $slopes 2]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test sample-rows {every table of the CI sample at three corners shares its rows within the caps} -body {
    set result {}
    dict for {cell model} [dict get [thrupad::read_ibs [sample_file]] models] {
        foreach key {pulldown pullup gnd_clamp power_clamp} {
            if {[dict exists $model $key]} {
                set rows [lmap corner {typ min max} {llength [dict get $model $key $corner]}]
                puts "corners.test: $cell $key $rows rows"
                lappend result [expr {[lindex $rows 0] <= 100 && [lsort -unique $rows] eq [lindex $rows 0]}]
            }
        }
    }
    lsort -unique $result
} -result 1

# second simulation: Out16mA [Pulldown] at 1.0 V at min and at max

# header of a corner with the kit's own sections
proc corner_header {folder corner} {
    set models [dict get [test_kit] models]
    set sections [dict get {
        min {mos_ss mos_ss res_wcs dio_ss 125}
        max {mos_ff mos_ff res_bcs dio_ff -40}
    } $corner]
    set lines {}
    foreach file {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerDIO.lib} section [lrange $sections 0 3] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp [lindex $sections 4]"
    return [write_text [file join $folder header_$corner.spice] [join $lines \n]\n]
}

# current into Out16mA held low with the pad at 1.0 V, from ngspice's own operating point
proc hand_pulldown {folder corner} {
    lassign [dict get {min {1.08 3.0} max {1.32 3.6}} $corner] vdd vio
    set text [join [list \
        "* hand check: Out16mA held low at 1.0 V, $corner corner" \
        ".lib overlay.lib substrate" ".lib overlay.lib diodes" \
        ".include [corner_header $folder $corner]" ".include [dict get [test_kit] netlist]" \
        "VVDD vdd 0 $vdd" "VIOVDD iovdd 0 $vio" "VC2P c2p 0 0" "VPAD pad 0 1.0" \
        "XPAD 0 vdd 0 iovdd c2p pad sg13g2_IOPadOut16mA" \
        ".control" "set num_threads=1" "op" "let into = -i(vpad)" "echo \$&into > current.txt" ".endc" ".end"] \n]
    source [file join $::test_root bench common.tcl]
    bench::run [file join $folder $corner] hand $text
    string trim [thrupad::read_file [file join $folder $corner current.txt]]
}

test hand-pulldown-corners {[Pulldown] of Out16mA at 1.0 V in columns min and max against hand runs of each corner} -body {
    set model [dict get [thrupad::read_ibs [sample_file]] models sg13g2_IOPadOut16mA]
    set folder [scratch corners_hand]
    set result {}
    foreach corner {min max} {
        set written [thrupad::interp [dict get $model pulldown $corner] 1.0]
        set hand [hand_pulldown $folder $corner]
        puts "corners.test: \[Pulldown\] at 1.0 V, $corner: written [format %.4e $written] A, hand run [format %.4e $hand] A"
        lappend result [expr {abs($written - $hand) < 0.01 * abs($hand)}]
    }
    set min [thrupad::interp [dict get $model pulldown min] 1.0]
    set max [thrupad::interp [dict get $model pulldown max] 1.0]
    lappend result [expr {$max > 1.2 * $min}]
} -result {1 1 1}

cleanupTests

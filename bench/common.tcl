# Bench helpers

set bench_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $bench_root
package require thrupad

namespace eval bench {
    variable columns {typ min max}

    # model keys that hold a column per corner
    variable corner_keys {
        corners pulldown pullup gnd_clamp power_clamp c_comp vinl vinh ramp rising falling
    }
    variable nets {vss 0 iovss 0 vdd vdd iovdd iovdd c2p c2p c2p_en c2p_en p2c p2c pad pad}

    # The kit netlist leaves its substrate node sub! local to each subcircuit,
    # so every deck ties it to ground. The tie sits in a .lib section because
    # spicelib rejects a deck line that names sub!.
    variable substrate_section {.lib substrate
.global sub!
VSUB sub! 0 0
.endl substrate
}
}

# Greatest of {value label} pairs; the first one wins a tie
proc bench::worst {pairs} {
    if {![llength $pairs]} {
        error "no figures to pick the worst from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# Name of the sample named on the command line (ci if none)
proc bench::sample_name {} {
    expr {[llength $::argv] ? [lindex $::argv 0] : "ci"}
}

# Settings of the sample named on the command line
proc bench::sample {} {
    uplevel #0 [list source [file join $::bench_root scripts samples.tcl]]
    return [sample_settings [sample_name]]
}

# Written file of the sample, or THRUPAD_IBIS
proc bench::ibis_file {} {
    if {[info exists ::env(THRUPAD_IBIS)]} {
        return $::env(THRUPAD_IBIS)
    }
    return [file join build ibis [dict get [sample] file]]
}

# Cells that the file must hold: the sample's, or none for a file given by THRUPAD_IBIS
proc bench::expected_cells {} {
    if {[info exists ::env(THRUPAD_IBIS)]} {
        return {}
    }
    return [dict get [sample] cells]
}

# A cell of the sample that the file lacks must have a row in the pending list,
# whose model: rows come as {cell corner key}
proc bench::check_sample {models expected entries} {
    set listed {}
    foreach entry $entries {
        lappend listed [lindex $entry 0]
    }
    foreach cell $expected {
        if {![dict exists $models $cell] && $cell ni $listed} {
            error "$cell of the sample is not in the file, and signoff/pending leaves none of its columns out"
        }
    }
}

# Check signoff's variables and read the written models
proc bench::setup {} {
    variable columns
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_IOVDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    if {$corner ni $columns} {
        error "corner $corner is not an IBIS column ([join $columns {, }])"
    }
    set path [ibis_file]
    set models [dict get [thrupad::read_ibs $path] models]
    if {![dict size $models]} {
        error "$path holds no model"
    }
    set entries [thrupad::left_out_models [file join $::bench_root signoff pending]]
    check_sample $models [expected_cells] $entries
    set models [judged_models $models $corner $entries]
    if {![dict size $models]} {
        error "$path holds no model with a column $corner"
    }
    return [list $corner $models]
}

# Models to judge at a corner. A column that the pending list leaves out of a
# cell must be NA in that cell's every table, value and range, and is not
# judged; a column that is NA without such a row fails, and so does a listed
# column that holds data.
proc bench::judged_models {models corner entries} {
    variable corner_keys
    set listed {}
    foreach entry $entries {
        if {[lindex $entry 1] eq $corner} {
            lappend listed [lindex $entry 0]
        }
    }
    set judged {}
    dict for {cell model} $models {
        set held {}
        foreach key $corner_keys {
            if {[dict exists $model $key $corner]} {
                lappend held $key
            }
        }
        if {$cell ni $listed} {
            if {![dict exists $model corners $corner vio]} {
                error "$cell: \[Voltage Range\] is NA in column $corner, which signoff/pending does not leave out"
            }
            dict set judged $cell $model
            continue
        }
        if {[llength $held]} {
            error "$cell: signoff/pending leaves out column $corner, but the file gives it in [join $held {, }]"
        }
        puts "$cell: column $corner is left out (signoff/pending model:$cell/$corner), not judged"
    }
    return $judged
}

# Value of a by-value parameter (C_comp, Vinl, Vinh) at a corner. IBIS puts
# the smallest under min and the largest under max, so only the corners line
# below it tells which corner stands in which column; a file without it is
# refused at every corner.
proc bench::by_value {model key name corner} {
    set cell [dict get $model cell]
    if {![dict exists $model ${key}_corners]} {
        error "$cell: $name has no corners line, so its columns cannot be told apart"
    }
    if {![dict exists $model $key $corner]} {
        error "$cell: $name is missing or NA at corner $corner"
    }
    return [dict get $model $key $corner]
}

# Pad supply of a model's column; NA is a missing model, not a pass
proc bench::vcc {model corner} {
    thrupad::pad_supply_strict $model $corner
}

proc bench::subckt_ports {netlist cell} {
    foreach line [split [thrupad::read_file $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "$netlist has no subcircuit $cell"
}

# Title, includes, supplies, driver inputs and the pad instance of a bench deck
proc bench::prologue {title cell header netlist vdd vio} {
    variable nets
    set ports [subckt_ports $netlist $cell]
    set lines [list "* $title" ".lib overlay.lib substrate" ".lib overlay.lib diodes" ".include $header" ".include $netlist" \
        "VVDD vdd 0 $vdd" "VIOVDD iovdd 0 $vio"]
    if {"c2p" in $ports} {
        lappend lines "VC2P c2p 0 0"
    }
    if {"c2p_en" in $ports} {
        lappend lines "VEN c2p_en 0 0"
    }
    if {"p2c" in $ports} {
        lappend lines "CP2C p2c 0 10f"
    }
    set instance "XPAD"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell has port $port, which the bench cannot connect"
        }
        append instance " " [dict get $nets $port]
    }
    return [list $lines "$instance $cell"]
}

# Control lines that set the driver inputs of a state, in units of the core supply
proc bench::state_lines {inputs vdd} {
    set lines {}
    dict for {input level} $inputs {
        lappend lines "alter [dict get {c2p VC2P c2p_en VEN} $input] dc=[expr {$level * $vdd}]"
    }
    return $lines
}

# Copy of the kit's diodes.lib with the transit time of darea set to 0
#
# With the kit's 0.7 us the pad transients in ngspice 45 stop with a timestep
# too small or crawl at femtosecond steps. The copy is read ahead of the kit's
# corner libraries, and ngspice keeps the first definition of each model and
# subcircuit and warns about the later ones.
proc bench::diode_section {path} {
    set text [thrupad::read_file $path]

    set lines [split $text \n]
    set found [lsearch -all -regexp -nocase $lines {^\s*\.model\s+darea\s}]
    if {[llength $found] != 1} {
        error "$path: [llength $found] .MODEL darea lines, expected exactly one"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    set count [regsub -all -nocase {(\mtt\s*=\s*)[^\s()]+} $line {\10} patched]
    if {$count != 1} {
        error "$path: the darea model sets tt $count times, expected exactly once"
    }
    if {[lsearch -regexp -nocase $lines {^\s*\.(lib|endl)\M}] >= 0} {
        error "$path: holds .lib or .endl lines and cannot be placed in a section"
    }
    set lines [lreplace $lines $index $index $patched]
    return ".lib diodes\n[string trimright [join $lines \n]]\n.endl diodes\n"
}

# Overlay library of a bench deck: the substrate tie and the diode copy
proc bench::overlay_library {{diodes ""}} {
    variable substrate_section
    if {$diodes eq ""} {
        set diodes [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    }
    return "* bench overlay library\n\n* substrate tie\n$substrate_section\n* kit diodes, darea tt=0\n[diode_section $diodes]"
}

# Run a deck in its own folder beside the kit's .spiceinit, and fail on any error
proc bench::run {folder name text} {
    file mkdir $folder
    thrupad::write_file [file join $folder overlay.lib] [overlay_library] binary
    thrupad::write_file [file join $folder $name.sp] $text
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    set ::env(PDK) ihp-sg13g2
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b $name.sp >$name.log 2>&1"} message]} {
        error "ngspice failed on [file join $folder $name.sp] ($message), log $log"
    }
    set problem [thrupad::session_problem $folder 0 {} $name.log]
    if {$problem ne ""} {
        error "[file join $folder $name.sp]: $problem, log $log"
    }
}

# Control lines that open a transient deck, with c2p_en held on where the pad has it
proc bench::transient_control {model vdd} {
    set lines [list ".control" "set num_threads=1" "set norefvalue" "set wr_singlescale" "set wr_vecnames"]
    if {[dict get $model model_type] ne "Output"} {
        lappend lines {*}[state_lines {c2p_en 1} $vdd]
    }
    return $lines
}

# Lines of one transient: c2p from one edge's start level to its end level
# over ramp seconds from t = 0, the run to stop, and its output file
proc bench::edge_run {edge vdd ramp print maximum stop saves file} {
    lassign [dict get {rising {0 1} falling {1 0}} $edge] from to
    return [list \
        "alter @VC2P\[pwl\] = \[ 0 [format %.6g [expr {$from * $vdd}]] [format %.6g $ramp]\
            [format %.6g [expr {$to * $vdd}]] \]" \
        {*}[tran_lines $print $stop $maximum $saves] "wrdata $file $saves" "destroy all"]
}

# Step limit of a transient: four times its stop time over its maximum step
#
# A stop condition outlives its run and halts every later run that reaches
# its count, so the conditions of earlier runs are deleted first.
proc bench::tran_lines {step stop maximum saves} {
    set limit [expr {int(ceil(4.0 * $stop / $maximum))}]

    # delete all drops the save list with the stop conditions, so it is given again
    return [list "delete all" "save $saves" "stop after $limit" "tran $step $stop 0 $maximum"]
}

# A transient that stopped short of its stop time is stuck
proc bench::check_reached {path times stop} {
    if {[lindex $times end] < $stop * (1.0 - 1e-9)} {
        error "$path: stuck, the transient ended at [lindex $times end] s of $stop s"
    }
}

# Behavioural buffer of one edge in one load, in its own folder: {times pads inputs settled}
proc bench::buffer_run {model corner edge settings folder supplies ports} {
    set text [thrupad::playback_deck $model $corner $edge $settings $thrupad::buffer_window $ports $supplies]
    bench::run $folder buffer $text
    set path [file join $folder playback.txt]
    set where "[dict get $model cell] behavioural buffer $edge into [thrupad::load_text $settings]"
    set run [thrupad::playback_run $path $where]
    bench::check_reached $path [lindex $run 0] $thrupad::buffer_window
    return $run
}

# Transistor runs that must settle: run key -> trace. deck is a command prefix
# that takes a dict of run key -> stop time and returns the deck's text and
# its output file per run key. A run whose pad has not settled in its window
# runs again in twice the window, at most playback_rounds times in all, so
# that a wrong model cannot cut the reference short.
proc bench::settled_runs {stops deck folder where} {
    set traces {}
    for {set round 1} {[dict size $stops]} {incr round} {
        lassign [{*}$deck $stops] text files
        set run ${folder}_$round
        bench::run $run [file tail $folder] $text
        set again {}
        dict for {key stop} $stops {
            set path [file join $run [dict get $files $key]]
            set trace [thrupad::playback_trace $path]
            check_reached $path [lindex $trace 0] $stop
            if {[thrupad::settled_in_window $trace]} {
                dict set traces $key $trace
                continue
            }
            if {$round >= $thrupad::playback_rounds} {
                thrupad::playback_run $path "$where $key, transistor pad after $round windows"
            }
            dict set again $key [format %.9g [expr {2.0 * $stop}]]
        }
        set stops $again
    }
    return $traces
}

proc bench::main {name command} {
    if {[catch {uplevel #0 $command} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

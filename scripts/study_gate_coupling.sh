#!/usr/bin/env bash
# Gate coupling study
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
cd "$(dirname "$0")/.."
run=build/study_gate_coupling
rm -rf "$run"
mkdir -p "$run"

echo "study: ngspice in $run, three runs at a time"
status=0
tclsh <<'TCL' || status=$?
lappend auto_path [pwd]
package require thrupad

# Find the nets on the gates of the output devices whose drain or source is the pad
proc output_gates {netlist cell} {
    set ports {}
    set bodies {}
    set current ""
    foreach line [split [thrupad::read_file $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set current $name
            dict set ports $name [regexp -all -inline {\S+} $rest]
            dict set bodies $name {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^\s*x} $line]} {
            dict lappend bodies $current [regexp -all -inline {\S+} $line]
        }
    }
    if {![dict exists $bodies $cell]} {
        error "$netlist has no subcircuit $cell"
    }

    set widths {}
    foreach instance [dict get $bodies $cell] {
        set child [lindex $instance end]
        set nets [lrange $instance 1 end-1]
        if {![dict exists $ports $child] || [llength $nets] != [llength [dict get $ports $child]]} {
            continue
        }
        set map {}
        foreach port [dict get $ports $child] net $nets {
            dict set map $port $net
        }
        foreach device [dict get $bodies $child] {
            lassign $device name drain gate source bulk model
            switch -- $model {
                sg13_hv_pmos { set role pullup }
                sg13_hv_nmos { set role pulldown }
                default { continue }
            }
            set ends {}
            foreach terminal [list $drain $source] {
                if {[dict exists $map $terminal]} {
                    lappend ends [dict get $map $terminal]
                }
            }
            if {"pad" ni $ends || ![dict exists $map $gate]
                    || ![regexp {\mw=([0-9.]+)u} $device -> width]} {
                continue
            }
            set key [list $role [string tolower [dict get $map $gate]]]
            if {![dict exists $widths $key]} {
                dict set widths $key 0.0
            }
            dict set widths $key [expr {[dict get $widths $key] + $width}]
        }
    }

    # expect one gate net per side
    set gates {}
    foreach role {pullup pulldown} {
        set found [dict filter $widths key [list $role *]]
        if {[dict size $found] != 1} {
            error "$cell: [dict size $found] $role gate nets reach the pad, expected one"
        }
        dict for {key width} $found {
            dict set gates $role [list [lindex $key 1] $width]
        }
    }
    return $gates
}

# Cross at half of the waveform's own swing, from first to last value
proc half_swing {times values} {
    set level [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    return [thrupad::first_crossing $times $values $level]
}

proc main {} {
    set kit [thrupad::kit ihp-sg13g2]
    set thrupad::build_root [file join [pwd] build study_gate_coupling]
    set corner [thrupad::corner typ]
    set vcore [dict get $corner vdd]
    set vio [dict get $corner vio]
    set half [format %.6g [expr {$vio / 2.0}]]
    set window 15e-9

    # Cap the steps at four times what the window needs, so that a crawling
    # transient ends short and fails the run instead of hanging.
    set limit [expr {int(ceil(4.0 * $window / 5e-12))}]
    set cells {sg13g2_IOPadOut30mA sg13g2_IOPadOut16mA}
    set loads [list \
        "50 ohm to 0 V"          {RLOAD pad fix 50 VFIX fix 0 0} \
        "50 ohm to $vio V"       [list RLOAD pad fix 50 VFIX fix 0 $vio] \
        "5 pF to ground"         {CLOAD pad 0 5p} \
        "33 ohm to 0 V"          {RLOAD pad fix 33 VFIX fix 0 0} \
        "50 ohm to $half V"      [list RLOAD pad fix 50 VFIX fix 0 $half] \
        "100 ohm to $half V"     [list RLOAD pad fix 100 VFIX fix 0 $half]]

    # locate the gate nets of each cell
    set gate_nets {}
    foreach cell $cells {
        set gates [output_gates [dict get $kit netlist] $cell]
        foreach role {pullup pulldown} {
            lassign [dict get $gates $role] net width
            dict set gate_nets $cell $role xpad.$net
            thrupad::progress "$cell $role gate v(xpad.$net), [format %.4g $width] um of output device"
        }
    }

    # write one deck per cell, edge and load
    set sessions {}
    set cases {}
    foreach cell $cells {
        set pullup [dict get $gate_nets $cell pullup]
        set pulldown [dict get $gate_nets $cell pulldown]
        set vectors "v(pad) v($pullup) v($pulldown)"
        foreach {edge from to} [list rising 0 $vcore falling $vcore 0] {
            foreach {load elements} $loads {
                set lines {}
                foreach {name a b value} $elements {
                    lappend lines "$name $a $b $value"
                }
                set text [join [list \
                    "* $cell $edge edge into $load" \
                    [thrupad::deck_libraries $kit typ] \
                    ".include [dict get $kit netlist]" \
                    ".temp [dict get $corner temp]" \
                    "VVDD vdd 0 $vcore" \
                    "VIOVDD iovdd 0 $vio" \
                    "VC2P c2p 0 pwl(0 $from 50p $to)" \
                    {*}$lines \
                    [thrupad::instance_line [thrupad::pad $kit $cell] $cell] \
                    ".control" \
                    "set num_threads=1" \
                    "set wr_singlescale" \
                    "set wr_vecnames" \
                    "save $vectors" \
                    "stop after $limit" \
                    "tran 1p $window 0 5p" \
                    "let reached = time\[length(time) - 1\]" \
                    "if reached < [format %.12g [expr {$window * (1.0 - 1e-9)}]]" \
                    "echo stuck: the transient ended at \$&reached s of $window s" \
                    "quit" \
                    "end" \
                    "wrdata gates.txt $vectors" \
                    "rusage space" \
                    ".endc" \
                    ".end"] \n]\n
                lappend sessions [thrupad::deck_session $kit "$cell $edge $load" $text \
                    [dict create gates.txt [dict create rows 2 stop $window]] \
                    [thrupad::overlay_library $kit]]
                lappend cases [list $cell $edge $load]
            }
        }
    }

    # run three at a time, one thread each
    set folders [thrupad::run_sessions $sessions 3]

    # take the 50 % times of both gates and the pad
    set rows {}
    foreach case $cases folder $folders {
        lassign $case cell edge load
        set data [thrupad::read_wrdata [file join $folder gates.txt]]
        set times [thrupad::vector $data time]
        set row [list $cell $edge $load]
        foreach vector [list v([dict get $gate_nets $cell pullup]) v([dict get $gate_nets $cell pulldown]) v(pad)] {
            set values [thrupad::vector $data $vector]
            if {abs([lindex $values end] - [lindex $values 0]) < 0.1} {
                error "$cell $edge into $load: $vector does not switch"
            }
            lappend row [expr {[half_swing $times $values] * 1e12}]
        }
        lappend rows $row
    }

    # print the table
    puts ""
    puts [format "%-20s %-8s %-18s %10s %10s %10s" cell edge load "pull-up" "pull-down" pad]
    puts [format "%-20s %-8s %-18s %10s %10s %10s" "" "" "" "gate ps" "gate ps" "ps"]
    foreach row $rows {
        puts [format "%-20s %-8s %-18s %10.1f %10.1f %10.1f" {*}$row]
    }

    # print the largest shift of each gate between loads
    puts ""
    set largest 0.0
    foreach cell $cells {
        foreach edge {rising falling} {
            foreach role {pullup pulldown} column {3 4} {
                set times {}
                foreach row $rows {
                    if {[lindex $row 0] eq $cell && [lindex $row 1] eq $edge} {
                        lappend times [list [lindex $row $column] [lindex $row 2]]
                    }
                }
                set times [lsort -real -index 0 $times]
                lassign [lindex $times 0] early early_load
                lassign [lindex $times end] late late_load
                set shift [expr {$late - $early}]
                set largest [expr {max($largest, $shift)}]
                puts [format "%-20s %-8s %-9s gate v(%s): shift %5.1f ps, earliest into %s, latest into %s" \
                    $cell $edge $role [dict get $gate_nets $cell $role] $shift $early_load $late_load]
            }
        }
    }
    if {$largest < 3.0} {
        puts "\nThe gates do not move with the load: every shift is under 3 ps."
    } else {
        puts "\nThe gates move with the load: the largest shift is [format %.1f $largest] ps."
    }
}

if {[catch main message]} {
    puts stderr "study: $message"
    exit 1
}
TCL
if [ "$status" -ne 0 ]; then
    echo "study: failed, see the run folders under $run" >&2
    exit 1
fi
echo "study: done in $SECONDS s"

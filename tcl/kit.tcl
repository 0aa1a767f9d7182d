# Kit description

namespace eval thrupad {
    variable known_kits {ihp-sg13g2}
    variable current_kit {}

    # IBIS columns and the kit sections behind them
    variable corner_table {
        typ {mos mos_tt dio dio_tt res res_typ vio 3.3 vdd 1.2 temp 25}
        min {mos mos_ss dio dio_ss res res_wcs vio 3.0 vdd 1.08 temp 125}
        max {mos mos_ff dio dio_ff res res_bcs vio 3.6 vdd 1.32 temp -40}
    }

    # corners whose column has landed
    variable landed_corners {typ min max}

    variable pad_table {
        sg13g2_IOPadOut4mA    {type Output  ports {vss vdd iovss iovdd c2p pad}}
        sg13g2_IOPadOut16mA   {type Output  ports {vss vdd iovss iovdd c2p pad}}
        sg13g2_IOPadOut30mA   {type Output  ports {vss vdd iovss iovdd c2p pad}}
        sg13g2_IOPadTriOut4mA  {type 3-state ports {vss vdd iovss iovdd c2p c2p_en pad}}
        sg13g2_IOPadTriOut16mA {type 3-state ports {vss vdd iovss iovdd c2p c2p_en pad}}
        sg13g2_IOPadTriOut30mA {type 3-state ports {vss vdd iovss iovdd c2p c2p_en pad}}
        sg13g2_IOPadInOut4mA  {type I/O ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
        sg13g2_IOPadInOut16mA {type I/O ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
        sg13g2_IOPadInOut30mA {type I/O ports {vss vdd iovss iovdd p2c c2p c2p_en pad}}
        sg13g2_IOPadIn        {type Input ports {vss vdd iovss iovdd p2c pad}}
    }
}

proc thrupad::kit {name args} {
    variable known_kits
    variable current_kit

    if {$name ni $known_kits} {
        error "unknown kit '$name': known kits are [join $known_kits {, }]"
    }
    set netlist {}
    foreach {option value} $args {
        switch -- $option {
            -netlist { set netlist $value }
            default { error "thrupad::kit: unknown option '$option' (known: -netlist)" }
        }
    }
    if {[llength $args] % 2} {
        error "thrupad::kit: option '[lindex $args end]' has no value"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: set it to the folder that holds the $name kit"
    }

    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $root]} {
        error "kit folder $root does not exist (PDK_ROOT is $::env(PDK_ROOT))"
    }
    set ngspice_dir [file join $root libs.tech ngspice]
    set models [file join $ngspice_dir models]
    set osdi [file join $ngspice_dir osdi]
    set spiceinit [file join $ngspice_dir .spiceinit]
    if {$netlist eq ""} {
        set netlist [file join $root libs.ref sg13g2_io spice sg13g2_io.spi]
    }
    set netlist [file normalize $netlist]
    foreach path [list $models $osdi $spiceinit $netlist] {
        if {![file exists $path]} {
            error "kit $name: $path does not exist"
        }
    }

    set kit [dict create \
        name $name \
        root $root \
        models $models \
        osdi $osdi \
        spiceinit $spiceinit \
        netlist $netlist \
        subckts [subckt_ports $netlist] \
        devices [subckt_devices $netlist] \
        ngspice_version [ngspice_version] \
        model_hash [model_hash [list $models $osdi]]]
    set current_kit $kit
    return $kit
}

# Return the kit loaded last, or fail
proc thrupad::current {} {
    variable current_kit
    if {$current_kit eq ""} {
        error "no kit is loaded: call thrupad::kit ihp-sg13g2 first"
    }
    return $current_kit
}

proc thrupad::corner {name} {
    variable corner_table
    if {![dict exists $corner_table $name]} {
        error "unknown corner '$name': known corners are [join [dict keys $corner_table] {, }]"
    }
    return [dict get $corner_table $name]
}

# Look up a pad and check it against the netlist
proc thrupad::pad {kit cell} {
    variable pad_table
    if {![dict exists $pad_table $cell]} {
        error "unknown cell '$cell': known pads are [join [dict keys $pad_table] {, }]"
    }
    set pad [dict get $pad_table $cell]
    set subckts [dict get $kit subckts]
    if {![dict exists $subckts $cell]} {
        error "netlist [dict get $kit netlist] has no subcircuit $cell"
    }
    if {[dict get $subckts $cell] ne [dict get $pad ports]} {
        error "subcircuit $cell in [dict get $kit netlist] has ports\
            [dict get $subckts $cell], expected [dict get $pad ports]"
    }
    return $pad
}

# Read the port list of every subcircuit
proc thrupad::subckt_ports {netlist} {
    set text [read_file $netlist]
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [regexp -all -inline {\S+} $rest]
        }
    }
    return $ports
}

# Count the devices of every subcircuit with its subcircuit calls expanded
proc thrupad::subckt_devices {netlist} {
    set bodies [dict create]
    set name {}
    foreach line [split [regsub -all {\n\+} [read_file $netlist] " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set bodies $name {}
        } elseif {$first eq ".ends"} {
            set name {}
        } elseif {$name ne "" && [regexp {^[a-z]} $first]} {
            dict lappend bodies $name $words
        }
    }
    set counts [dict create]
    foreach name [dict keys $bodies] {
        device_count $bodies $name counts {}
    }
    return $counts
}

proc thrupad::device_count {bodies name counts_name path} {
    upvar 1 $counts_name counts
    if {[dict exists $counts $name]} {
        return [dict get $counts $name]
    }
    if {$name in $path} {
        error "subcircuit $name calls itself through [join $path { -> }]"
    }
    set count 0
    foreach words [dict get $bodies $name] {
        if {[string match -nocase x* [lindex $words 0]]} {
            set called [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
            if {[dict exists $bodies $called]} {
                incr count [device_count $bodies $called counts [list {*}$path $name]]
                continue
            }
        }
        incr count
    }
    dict set counts $name $count
    return $count
}

proc thrupad::ngspice_version {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set output [exec ngspice -v 2>@1]
    foreach line [split $output \n] {
        if {[regexp {ngspice-\S+} $line]} {
            return [string trim $line]
        }
    }
    error "ngspice -v printed no version line"
}

# Hash every file of the model folders once per kit load
proc thrupad::model_hash {folders} {
    package require sha256
    set lines {}
    foreach folder $folders {
        foreach path [lsort [glob -nocomplain -directory $folder -types f *]] {
            lappend lines "[file tail $folder]/[file tail $path] [sha2::sha256 -hex -file $path]"
        }
    }
    if {$lines eq ""} {
        error "no model files found in [join $folders {, }]"
    }
    return [sha2::sha256 -hex [join $lines \n]]
}

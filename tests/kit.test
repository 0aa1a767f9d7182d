# Kit loading
source [file join [file dirname [info script]] common.tcl]

test kit-nokit {an unknown kit fails with the list of known kits} -body {
    thrupad::kit nokit
} -returnCodes error -result {unknown kit 'nokit': known kits are ihp-sg13g2}

test kit-no-pdk-root {an unset PDK_ROOT fails with a plain message} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    thrupad::kit ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set: set it to the folder that holds the ihp-sg13g2 kit}

test kit-empty-pdk-root {an empty PDK_ROOT fails like an unset one} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    thrupad::kit ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-missing-folder {a PDK_ROOT without the kit fails and names the folder} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [scratch empty_root]
} -body {
    thrupad::kit ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit folder */empty_root/ihp-sg13g2 does not exist*}

test kit-load {the kit names its netlist, ngspice and a model hash} -body {
    set kit [test_kit]
    list [file tail [dict get $kit netlist]] \
        [string match *ngspice-45* [dict get $kit ngspice_version]] \
        [string length [dict get $kit model_hash]]
} -result {sg13g2_io.spi 1 64}

test kit-pad-ports {a pad's ports are checked against the netlist} -body {
    dict get [thrupad::pad [test_kit] sg13g2_IOPadTriOut4mA] ports
} -result {vss vdd iovss iovdd c2p c2p_en pad}

test kit-unknown-cell {an unknown cell fails with the known pads} -body {
    thrupad::pad [test_kit] sg13g2_IOPadNone
} -returnCodes error -match glob -result {unknown cell 'sg13g2_IOPadNone': known pads are sg13g2_IOPadOut4mA,*}

test kit-netlist-without-cell {a netlist without the pad fails} -body {
    set path [write_text [file join [scratch no_cell] pads.spi] ".subckt other a b\n.ends\n"]
    set kit [thrupad::kit ihp-sg13g2 -netlist $path]
    thrupad::pad $kit sg13g2_IOPadOut16mA
} -returnCodes error -match glob -result {netlist */pads.spi has no subcircuit sg13g2_IOPadOut16mA}

# netlist of two levels with a device card split over a continuation line
proc hand_netlist {name extra} {
    write_text [file join [scratch devices_$name] pads.spi] [join [list \
        "* hand netlist" \
        ".subckt inner a b" \
        "M1 a b 0 0 nmos w=1u" \
        "+ l=1u" \
        "R1 a b 1k" \
        ".ends" \
        ".subckt outer a b" \
        "X1 a b inner" \
        "X2 a b inner m=1" \
        "C1 a 0 1f" \
        {*}$extra \
        ".ends"] \n]\n]
}

test kit-devices-hand {devices are counted through the subcircuit calls} -body {
    set counts [thrupad::subckt_devices [hand_netlist two {}]]
    list [dict get $counts inner] [dict get $counts outer]
} -result {2 5}

test kit-devices-leaf {a call of a subcircuit that the netlist lacks counts as one device} -body {
    dict get [thrupad::subckt_devices [hand_netlist leaf {"X3 a b kit_cell"}]] outer
} -result 6

test kit-devices-loop {a subcircuit that calls itself fails} -body {
    thrupad::subckt_devices [hand_netlist loop {"X3 a b outer"}]
} -returnCodes error -result {subcircuit outer calls itself through outer}

test kit-devices-pads {the kit's pads hold more devices as they grow, the Input pad the fewest} -body {
    set counts [dict get [thrupad::kit ihp-sg13g2] devices]
    list [expr {[dict get $counts sg13g2_IOPadOut4mA] < [dict get $counts sg13g2_IOPadOut16mA]}] \
        [expr {[dict get $counts sg13g2_IOPadOut16mA] < [dict get $counts sg13g2_IOPadOut30mA]}] \
        [expr {[dict get $counts sg13g2_IOPadOut30mA] < [dict get $counts sg13g2_IOPadInOut30mA]}] \
        [dict get $counts sg13g2_IOPadIn]
} -result {1 1 1 11}

test kit-unknown-corner {an unknown corner fails with the known ones} -body {
    thrupad::corner slow
} -returnCodes error -result {unknown corner 'slow': known corners are typ, min, max}

test kit-bad-option {an unknown option fails} -body {
    thrupad::kit ihp-sg13g2 -net foo
} -returnCodes error -result {thrupad::kit: unknown option '-net' (known: -netlist)}

cleanupTests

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

test kit-unknown-corner {an unknown corner fails with the known ones} -body {
    thrupad::corner slow
} -returnCodes error -result {unknown corner 'slow': known corners are typ, min, max}

test kit-bad-option {an unknown option fails} -body {
    thrupad::kit ihp-sg13g2 -net foo
} -returnCodes error -result {thrupad::kit: unknown option '-net' (known: -netlist)}

cleanupTests

#!/usr/bin/env tclsh
# Netlist copy for fault long_nmos

# This writes a deliberately faulty copy of the kit netlist for the long_nmos
# fault: finger Xclamp_g0 of sg13g2_Clamp_N2N2D gets l=1.2um in place of 0.6um.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "long_nmos: PDK_ROOT is not set"
    exit 1
}
set source [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
set channel [open $source r]
set text [read $channel]
close $channel

# change the one finger inside the 2-finger NMOS clamp
set inside 0
set changed 0
set lines {}
foreach line [split $text \n] {
    if {[regexp {^\.subckt\s+sg13g2_Clamp_N2N2D\s} $line]} {
        set inside 1
    } elseif {[regexp {^\.ends} $line]} {
        set inside 0
    }
    if {$inside && [regexp {^Xclamp_g0\s} $line]} {
        set count [regsub {\ml=0\.6um\M} $line {l=1.2um} line]
        incr changed $count
    }
    lappend lines $line
}
if {$changed != 1} {
    puts stderr "long_nmos: expected one Xclamp_g0 with l=0.6um in sg13g2_Clamp_N2N2D, changed $changed"
    exit 1
}

set target [file join $root build faults long_nmos.spi]
file mkdir [file dirname $target]
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "long_nmos: wrote $target"

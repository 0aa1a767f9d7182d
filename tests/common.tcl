# Shared test set-up

package require tcltest
namespace import ::tcltest::*

set test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $test_root
package require thrupad
set thrupad::build_root [file join $test_root build test]

# Return the kit, loaded once per test file
proc test_kit {} {
    if {![info exists ::test_kit_dict]} {
        set ::test_kit_dict [thrupad::kit ihp-sg13g2]
    }
    return $::test_kit_dict
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc scratch {name} {
    set path [file join $::test_root build test scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

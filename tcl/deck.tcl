# Deck templates and cache keys

namespace eval thrupad {
    variable deck_dir [file join [file dirname [file dirname [file normalize [info script]]]] decks]
}

# Fill @NAME@ fields of a template from decks/
proc thrupad::deck {template values} {
    variable deck_dir
    set path [file join $deck_dir $template.sp]
    if {![file exists $path]} {
        error "deck template $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set map {}
    dict for {name value} $values {
        lappend map @[string toupper $name]@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "deck template $path: field $field has no value"
    }
    return $text
}

# Model section lines of one corner, in the kit's own folder, after the overlay
proc thrupad::deck_libraries {kit corner} {
    set models [dict get $kit models]
    set sections [thrupad::corner $corner]
    set lines [list ".lib overlay.lib substrate"]
    foreach {file key} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerDIO.lib dio} {
        lappend lines ".lib [file join $models $file] [dict get $sections $key]"
    }
    return [join $lines \n]
}

# Overlay library written into each run folder as overlay.lib
#
# The kit netlist names the substrate sub! without a .global line, so every
# subcircuit instance would get a floating node of its own. Section substrate
# makes it global and ties it to ground. It sits in a .lib section because
# spicelib rejects a deck line that names sub!.
proc thrupad::overlay_library {} {
    return [join {
        "* thru-pad overlay library"
        ""
        "* substrate tie"
        ".lib substrate"
        ".global sub!"
        "VSUB sub! 0 0"
        ".endl substrate"
    } \n]\n
}

proc thrupad::read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Key a session on everything that can change its result
proc thrupad::cache_key {kit deck_text {overlay ""}} {
    package require sha256
    set data ""
    foreach {label part} [list \
            deck [encoding convertto utf-8 $deck_text] \
            netlist [read_file [dict get $kit netlist]] \
            overlay [encoding convertto utf-8 $overlay] \
            spiceinit [read_file [dict get $kit spiceinit]] \
            ngspice [dict get $kit ngspice_version] \
            models [dict get $kit model_hash]] {
        append data "$label [string length $part]\n" $part \n
    }
    return [sha2::sha256 -hex -- $data]
}

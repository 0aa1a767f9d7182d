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
    fconfigure $channel -encoding utf-8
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
    set lines [list ".lib overlay.lib substrate" ".lib overlay.lib diodes"]
    foreach {file key} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerDIO.lib dio} {
        lappend lines ".lib [file join $models $file] [dict get $sections $key]"
    }
    return [join $lines \n]
}

# Copy of the kit's diodes.lib with the darea transit time set to zero
#
# With the kit's 0.7 us transit time every output-pad transient stops with
# "Timestep too small" or crawls at femtosecond steps in ngspice 45. The diodes
# stay at or below zero bias while the pad swings between the rails, so the
# diffusion charge that tt sets does not enter the tables.
proc thrupad::diode_overlay {kit} {
    set path [file join [dict get $kit models] diodes.lib]
    if {![file exists $path]} {
        error "the kit has no diode library $path"
    }
    set lines [split [read_file $path] \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.model\s+darea\s} $line]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] .MODEL darea lines, expected exactly one"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    set count [regsub -nocase {(\s)tt\s*=\s*[-+0-9.eE]+} $line {\1tt=0} line]
    if {$count != 1} {
        error "$path: the darea model line holds $count transit times, expected exactly one"
    }
    lset lines $index $line
    return [join $lines \n]
}

# Overlay library written into each run folder as overlay.lib
#
# The kit netlist names the substrate sub! without a .global line, so every
# subcircuit instance would get a floating node of its own. Section substrate
# makes it global and ties it to ground. It sits in a .lib section because
# spicelib rejects a deck line that names sub!. Section diodes comes ahead of
# the kit's corner libraries, and ngspice keeps the first definition.
proc thrupad::overlay_library {kit} {
    return [join [list \
        "* thru-pad overlay library" \
        "" \
        "* substrate tie" \
        ".lib substrate" \
        ".global sub!" \
        "VSUB sub! 0 0" \
        ".endl substrate" \
        "" \
        "* kit diode models, darea transit time zero" \
        ".lib diodes" \
        [string trimright [diode_overlay $kit] \n] \
        ".endl diodes"] \n]\n
}

proc thrupad::read_file {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Write a file whatever the locale: text made here as UTF-8 with LF line ends,
# or with encoding binary the bytes of a string that read_file returned
proc thrupad::write_file {path text {encoding utf-8}} {
    set channel [open $path w]
    if {$encoding eq "binary"} {
        fconfigure $channel -translation binary
    } else {
        fconfigure $channel -encoding $encoding -translation lf
    }
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Key a session on everything that can change its result
proc thrupad::cache_key {kit deck_text {overlay ""}} {
    package require sha256
    return [sha2::sha256 -hex -- [key_data [list deck [encoding convertto utf-8 $deck_text]] $kit $overlay]]
}

# Key of a kit for its surrogate fits: every part of a session's key but the deck
proc thrupad::kit_key {kit} {
    package require sha256
    return [sha2::sha256 -hex -- [key_data {} $kit [overlay_library $kit]]]
}

# Labelled parts of a key: the given ones, then the kit's files and versions
proc thrupad::key_data {parts kit overlay} {
    set data ""
    foreach {label part} [list {*}$parts \
            netlist [read_file [dict get $kit netlist]] \
            overlay [encoding convertto utf-8 $overlay] \
            spiceinit [read_file [dict get $kit spiceinit]] \
            ngspice [dict get $kit ngspice_version] \
            models [dict get $kit model_hash]] {
        append data "$label [string length $part]\n" $part \n
    }
    return $data
}

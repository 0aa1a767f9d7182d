# Cell samples

# cells, written file, surrogate cells and their training sample count of each sample: ci for every
# landing, full before a release. With ten samples every pad met both held-out grids at typ, min and
# max in thrupad::score (reports/surrogate_*.txt). Ten is the least count with the waveform terms
# that the min corner's rising edges at 3.6 V need.
set samples {
    ci {
        file thrupad.ibs
        cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
        trained {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}
        count 10
    }
    full {
        file thrupad-full.ibs
        cells {
            sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
            sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA
            sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
            sg13g2_IOPadIn
        }
        trained {
            sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
            sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA
            sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
            sg13g2_IOPadIn
        }
        count 10
    }
}

# Target cell of each surrogate fault and its model type: the CI cell on which the fault's catch
# was measured. A cell that replaces a target must be of the same type, and the catch is then
# measured again.
set fault_targets {
    surrogate_one_frame {sg13g2_IOPadOut16mA Output}
    surrogate_axes_swapped {sg13g2_IOPadOut16mA Output}
    surrogate_dip_scaled {sg13g2_IOPadTriOut4mA 3-state}
    surrogate_corner_swapped {sg13g2_IOPadOut16mA Output}
}

# Training sample count of a named sample
proc sample_count {name} {
    dict get [sample_settings $name] count
}

# Settings of a named sample
proc sample_settings {name} {
    global samples
    if {![dict exists $samples $name]} {
        error "unknown sample '$name' (known: [join [dict keys $samples] {, }])"
    }
    return [dict get $samples $name]
}

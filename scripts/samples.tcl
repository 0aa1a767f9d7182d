# Cell samples

# cells, written file and surrogate cells of each sample: ci for every landing, full before a release;
# the surrogates of the two 30 mA pads with a driver off miss row surrogate_iv and stand in signoff/pending
set samples {
    ci {
        file thrupad.ibs
        cells {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadInOut30mA sg13g2_IOPadIn}
        trained {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadIn}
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
            sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA
            sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA
            sg13g2_IOPadIn
        }
    }
}

# Settings of a named sample
proc sample_settings {name} {
    global samples
    if {![dict exists $samples $name]} {
        error "unknown sample '$name' (known: [join [dict keys $samples] {, }])"
    }
    return [dict get $samples $name]
}

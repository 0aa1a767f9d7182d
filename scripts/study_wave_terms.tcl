# Waveform term variants of the surrogate study

# the package's waveform terms, and the design's terms alone as before v t
# squared and t cubed were added from 9 samples
set variant_list {
    package {}
    design_terms {
        proc wave_terms {samples} {
            design_terms $samples
        }
    }
}

# Waveform term variants of the surrogate study

# the package's waveform terms; the design's terms alone, without v t squared
# and t cubed; and those two terms from nine samples instead of ten
set variant_list {
    package {}
    design_terms {
        proc wave_terms {samples} {
            design_terms $samples
        }
    }
    from_nine {
        proc wave_terms {samples} {
            set terms [design_terms $samples]
            if {$samples >= 9} {
                lappend terms vt2 t3
            }
            return $terms
        }
    }
}

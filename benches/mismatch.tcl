source scripts/figures.tcl

# The tail units are those of the preamp inside the channel's extraction.
conversion::guard {
    set figures [figures::mismatch [conversion::load mismatch.raw]]
    set tail [figures::tail_current [file join $env(SIGNOFF_DIR) tail_units.txt] \
        [file join $env(SIGNOFF_DIR) cells.spice] channel xcomparator_x1_tail]
    dict set figures tail_ua [expr {$tail * 1e6}]
    figures::print $figures
}

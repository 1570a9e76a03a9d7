source scripts/figures.tcl

conversion::guard {
    set runs [dict create]
    foreach current {1 2 5 10} {
        dict set runs $current [conversion::load linearity_${current}nA.raw]
    }
    figures::print [figures::linearity $runs]
}

source scripts/figures.tcl

conversion::guard {
    figures::print [figures::mismatch [conversion::load mismatch.raw]]
}

source scripts/figures.tcl

conversion::guard {
    figures::print [figures::reset_rejection [conversion::load nominal.raw] [conversion::load lowered.raw]]
}

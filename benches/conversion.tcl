source scripts/figures.tcl

conversion::guard {
    figures::print [figures::conversion [conversion::load conversion.raw]]
}

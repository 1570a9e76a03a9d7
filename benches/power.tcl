source scripts/figures.tcl

conversion::guard {
    figures::print [figures::power [conversion::load power.raw] $env(SIGNOFF_VDD)]
}

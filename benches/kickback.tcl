source scripts/figures.tcl

conversion::guard {
    figures::print [figures::kickback [conversion::load kickback.raw] $env(SIGNOFF_VDD)]
}

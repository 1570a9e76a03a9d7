source scripts/conversion.tcl

conversion::guard {
    set products {}
    foreach current {1 2 5 10} {
        set run [conversion::load linearity_${current}nA.raw]
        set interval [dict get $run interval]
        measure::figure interval_${current}na_ns [expr {$interval * 1e9}]
        lappend products [expr {$interval * $current * 1e-9}]
    }
    measure::figure deviation_pct [measure::spread_pct $products]
}

source scripts/conversion.tcl

conversion::guard {
    set run [conversion::load conversion.raw]
    set interval [dict get $run interval]
    set code [dict get $run code]

    measure::figure interval_ns [expr {$interval * 1e9}]
    measure::figure count $code
    measure::figure count_error_lsb [conversion::count_error $code $interval]
    measure::figure pd_reset_v [dict get $run pd_reset]
    measure::figure first_trip_ns [expr {([dict get $run first] - [dict get $run reset_fall]) * 1e9}]
}

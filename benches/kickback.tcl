source scripts/conversion.tcl

conversion::guard {
    set run [conversion::load kickback.raw]
    set data [dict get $run data]
    set time [dict get $run time]
    set trip [dict get $run first]
    set switch [measure::crossing $time [raw::vector $data v(sel)] [expr {$env(SIGNOFF_VDD) / 2}] rise 1]
    lassign [conversion::kicks $time [raw::vector $data v(pd)] $trip $switch] trip_step switch_step

    measure::figure trip_mv [expr {abs($trip_step) * 1e3}]
    measure::figure switch_mv [expr {abs($switch_step) * 1e3}]
    measure::figure trip_signed_mv [expr {$trip_step * 1e3}]
    measure::figure switch_signed_mv [expr {$switch_step * 1e3}]
    measure::figure switch_after_trip_ns [expr {($switch - $trip) * 1e9}]
}

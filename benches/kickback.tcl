source scripts/conversion.tcl

# Fit windows around each event, in seconds
set guard 2e-9
set before 20e-9
set settle 10e-9
set after 20e-9
set switch_settle 30e-9

conversion::guard {
    set vdd $env(SIGNOFF_VDD)
    set run [conversion::read [file join $env(SIGNOFF_DIR) kickback.raw] $vdd]
    set data [dict get $run data]
    set time [raw::vector $data time]
    set pd [raw::vector $data v(pd)]
    set trip [dict get $run first]
    set switch [measure::crossing $time [raw::vector $data v(sel)] [expr {$vdd / 2}] rise 1]
    if {$switch <= $trip} {
        error "no figure: sel rose before the first trip"
    }

    # The trip's after-window and the switch's before-window must stay
    # clear of each other, since the switch comes 40 to 60 ns after the trip.
    set trip_after [expr {min($after, $switch - $guard - $trip - $settle)}]
    set switch_before [expr {min($before, $switch - $guard - $trip - $settle)}]
    set trip_step [measure::step $time $pd $trip $guard $before $settle $trip_after]
    set switch_step [measure::step $time $pd $switch $guard $switch_before $switch_settle $after]

    measure::figure trip_mv [expr {abs($trip_step) * 1e3}]
    measure::figure switch_mv [expr {abs($switch_step) * 1e3}]
    measure::figure trip_signed_mv [expr {$trip_step * 1e3}]
    measure::figure switch_signed_mv [expr {$switch_step * 1e3}]
    measure::figure switch_after_trip_ns [expr {($switch - $trip) * 1e9}]
}

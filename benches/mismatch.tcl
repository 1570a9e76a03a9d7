source scripts/conversion.tcl

conversion::guard {
    set run [conversion::load mismatch.raw]
    set data [dict get $run data]
    set time [dict get $run time]
    set pd [raw::vector $data v(pd)]
    set selected [raw::vector $data v(xchannel.vsel)]

    measure::figure interval_ns [expr {[dict get $run interval] * 1e9}]
    measure::figure single_interval_ns [expr {([dict get $run first] - [dict get $run reset_fall]) * 1e9}]

    # TRIP POINTS
    set search [dict get $run reset_fall]
    foreach trip {1 2} edge [list [dict get $run first] [dict get $run second]] {
        lassign [conversion::trip_point $time $pd $selected $edge $search] offset delay
        measure::figure trip${trip}_offset_mv [expr {$offset * 1e3}]
        measure::figure trip${trip}_delay_ns [expr {$delay * 1e9}]
        set search [expr {$edge + $conversion::blanking}]
    }
}

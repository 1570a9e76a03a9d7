source scripts/conversion.tcl

conversion::guard {
    set run [conversion::read [file join $env(SIGNOFF_DIR) mismatch.raw] $env(SIGNOFF_VDD)]
    set data [dict get $run data]
    set time [raw::vector $data time]
    set pd [raw::vector $data v(pd)]
    set selected [raw::vector $data v(xchannel.vsel)]
    set difference [lmap node $pd reference $selected {expr {$node - $reference}}]

    measure::figure interval_ns [expr {[dict get $run interval] * 1e9}]
    measure::figure single_interval_ns [expr {([dict get $run first] - [dict get $run reset_fall]) * 1e9}]

    # TRIP POINTS
    # The offset is pd less the selected reference at the comp crossing, so it
    # holds the static offset plus the ramp's travel during the delay.
    set search [dict get $run reset_fall]
    foreach trip {1 2} edge [list [dict get $run first] [dict get $run second]] {
        set crossing {}
        foreach candidate [measure::crossings $time $difference 0 fall] {
            if {$candidate > $search && $candidate < $edge} {
                set crossing $candidate
            }
        }
        if {$crossing eq {}} {
            error "no figure: pd did not cross the reference before trip $trip"
        }
        measure::figure trip${trip}_offset_mv [expr {[measure::at $time $difference $edge] * 1e3}]
        measure::figure trip${trip}_delay_ns [expr {($edge - $crossing) * 1e9}]
        set search [expr {$edge + $conversion::blanking}]
    }
}

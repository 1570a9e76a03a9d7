source scripts/conversion.tcl

conversion::guard {
    set nominal [conversion::load nominal.raw]
    set lowered [conversion::load lowered.raw]

    foreach name {nominal lowered} {
        set run [set $name]
        measure::figure pd_reset_${name}_v [dict get $run pd_reset]
        measure::figure first_trip_${name}_ns [expr {([dict get $run first] - [dict get $run reset_fall]) * 1e9}]
        measure::figure interval_${name}_ns [expr {[dict get $run interval] * 1e9}]

        # A set early gives no figure above, so reaching here means it is low.
        measure::figure early_${name} 0
    }

    set drop [measure::drop [dict get $nominal pd_reset] [dict get $lowered pd_reset] 0.1]
    measure::figure drop_mv [expr {$drop * 1e3}]
    measure::figure shift_pct [conversion::shift_pct [dict get $nominal interval] [dict get $lowered interval]]
}

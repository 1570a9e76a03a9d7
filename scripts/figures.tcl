source [file join [file dirname [info script]] conversion.tcl]

namespace eval figures {}

proc figures::Get {run key} {
    if {![dict exists $run $key]} {
        error "run has no $key"
    }
    dict get $run $key
}

proc figures::conversion {run} {
    set interval [Get $run interval]
    set code [Get $run code]
    dict create \
        interval_ns [expr {$interval * 1e9}] \
        count $code \
        count_error_lsb [conversion::count_error $code $interval] \
        pd_reset_v [Get $run pd_reset] \
        first_trip_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]
}

# Trip offsets and delays against the selected reference. The second trip
# is searched for only after the blanking.
proc figures::mismatch {run} {
    set time [Get $run time]
    set pd [raw::vector [Get $run data] v(pd)]
    set selected [raw::vector [Get $run data] v(xchannel.vsel)]
    set figures [dict create \
        interval_ns [expr {[Get $run interval] * 1e9}] \
        single_interval_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]]

    set search [Get $run reset_fall]
    foreach trip {1 2} edge [list [Get $run first] [Get $run second]] {
        lassign [conversion::trip_point $time $pd $selected $edge $search] offset delay
        dict set figures trip${trip}_offset_mv [expr {$offset * 1e3}]
        dict set figures trip${trip}_delay_ns [expr {$delay * 1e9}]
        set search [expr {$edge + $conversion::blanking}]
    }
    return $figures
}

# Runs is a dictionary from photocurrent in nA to its run.
proc figures::linearity {runs} {
    if {[dict size $runs] < 2} {
        error "linearity needs at least two currents, got [dict size $runs]"
    }
    set figures [dict create]
    set products {}
    dict for {current run} $runs {
        measure::Numbers [list $current]
        if {$current <= 0} {
            error "photocurrent must be positive, not $current nA"
        }
        set interval [Get $run interval]
        dict set figures interval_${current}na_ns [expr {$interval * 1e9}]
        lappend products [expr {$interval * $current * 1e-9}]
    }
    dict set figures deviation_pct [measure::spread_pct $products]
    return $figures
}

# Analog supply power from the fall of rst to the second trip.
proc figures::power {run vdd} {
    set time [Get $run time]
    set current [raw::vector [Get $run data] i(vdd)]
    set power [conversion::average_power $time $current [Get $run reset_fall] [Get $run second] $vdd]
    dict create analog_uw [expr {$power * 1e6}] analog_ua [expr {$power / $vdd * 1e6}]
}

proc figures::reset_rejection {nominal lowered} {
    set figures [dict create]
    foreach name {nominal lowered} run [list $nominal $lowered] {
        dict set figures pd_reset_${name}_v [Get $run pd_reset]
        dict set figures first_trip_${name}_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]
        dict set figures interval_${name}_ns [expr {[Get $run interval] * 1e9}]
        dict set figures early_${name} [Get $run early]
        dict set figures stuck_${name} [Get $run stuck]
    }
    set result [conversion::rejection $nominal $lowered]
    dict set figures drop_mv [expr {[dict get $result drop] * 1e3}]
    dict set figures shift_pct [dict get $result shift_pct]
    return $figures
}

# Steps at the first trip (the comp crossing) and at the reference switch
# (the sel crossing), and the shape of pd after the switch.
proc figures::kickback {run vdd} {
    set time [Get $run time]
    set data [Get $run data]
    set pd [raw::vector $data v(pd)]
    set trip [Get $run first]
    set switch [measure::crossing $time [raw::vector $data v(sel)] [expr {$vdd / 2}] rise 1]
    lassign [conversion::kicks $time $pd $trip $switch] trip_step switch_step
    lassign [conversion::switch_shape $time $pd $trip $switch] peak slope_change

    dict create \
        trip_mv [expr {abs($trip_step) * 1e3}] \
        switch_mv [expr {abs($switch_step) * 1e3}] \
        trip_signed_mv [expr {$trip_step * 1e3}] \
        switch_signed_mv [expr {$switch_step * 1e3}] \
        switch_after_trip_ns [expr {($switch - $trip) * 1e9}] \
        switch_peak_signed_mv [expr {$peak * 1e3}] \
        switch_slope_change_pct $slope_change
}

# A bench's figures are a dictionary of name and value, printed in its order.
proc figures::print {figures} {
    dict for {name value} $figures {
        measure::figure $name $value
    }
}

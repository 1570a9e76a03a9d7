source scripts/conversion.tcl

conversion::guard {
    set run [conversion::load power.raw]
    set time [dict get $run time]
    set current [raw::vector [dict get $run data] i(vdd)]
    set start [dict get $run reset_fall]
    set stop [dict get $run second]

    # TRAPEZOIDAL AVERAGE
    set charge 0.0
    set previous_time $start
    set previous_current [measure::at $time $current $start]
    foreach moment $time value $current {
        if {$moment <= $start} {
            continue
        }
        if {$moment >= $stop} {
            set value [measure::at $time $current $stop]
            set moment $stop
        }
        set charge [expr {$charge + 0.5 * ($value + $previous_current) * ($moment - $previous_time)}]
        set previous_time $moment
        set previous_current $value
        if {$moment >= $stop} {
            break
        }
    }

    # ngspice gives the current into the source, so a drawn current is negative.
    set average [expr {-$charge / ($stop - $start)}]
    measure::figure analog_uw [expr {$average * $env(SIGNOFF_VDD) * 1e6}]
    measure::figure analog_ua [expr {$average * 1e6}]
}

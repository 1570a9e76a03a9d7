source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval conversion {
    variable clock_period 20e-9
    variable blanking 80e-9

    # Fit windows of the kickback steps, in seconds
    variable guard 2e-9
    variable before 20e-9
    variable settle 10e-9
    variable after 20e-9
    variable switch_settle 30e-9
    variable excursion_window 30e-9

    # Least drop of pd at rst fall for a reset rejection figure, in volts
    variable least_drop 0.1
}

# Times and levels of one conversion in a channel testbench raw file. It fails
# with a message that starts with "no figure" when the circuit did not convert.
proc conversion::read {path vdd} {
    variable blanking
    set data [raw::read $path]
    set time [raw::vector $data time]
    set reset [raw::vector $data v(rst)]
    set comp [raw::vector $data v(comp)]
    set pd [raw::vector $data v(pd)]

    # RESET
    set reset_high [measure::at $time $reset 1.9e-6]
    if {$reset_high < 0.5 * $vdd} {
        error "no figure: rst is $reset_high V during reset"
    }
    set reset_fall [measure::crossing $time $reset [expr {$reset_high / 2}] fall 1]

    # SEQUENCER FLAGS
    # Both hold until the next rst, so the last sample tells.
    set end [lindex $time end]
    set early [expr {[measure::at $time [raw::vector $data v(early)] $end] > 0.5}]
    set stuck [expr {[measure::at $time [raw::vector $data v(stuck)] $end] > 0.5}]
    if {$early} {
        error "no figure: early is set"
    }
    if {$stuck} {
        error "no figure: stuck is set, comp did not return high after the reference switch"
    }

    # TRIPS
    set falls {}
    foreach edge [measure::crossings $time $comp [expr {$vdd / 2}] fall] {
        if {$edge > $reset_fall} {
            lappend falls $edge
        }
    }
    if {[llength $falls] == 0} {
        error "no figure: comp never fell after rst"
    }
    set first [lindex $falls 0]
    set second {}
    foreach edge $falls {
        if {$edge > $first + $blanking} {
            set second $edge
            break
        }
    }
    if {$second eq {}} {
        error "no figure: comp fell only once after rst"
    }

    # RESULT
    set done [expr {[measure::at $time [raw::vector $data v(done)] $end] > 0.5}]
    if {!$done} {
        error "no figure: done never rose"
    }
    set code [expr {round([measure::at $time [raw::vector $data v(code)] $end])}]

    dict create data $data time $time reset_fall $reset_fall first $first second $second \
        interval [expr {$second - $first}] pd_reset [measure::at $time $pd $reset_fall] \
        code $code early $early stuck $stuck
}

# One conversion of the run in $SIGNOFF_DIR, at the corner's supply
proc conversion::load {name} {
    global env
    read [file join $env(SIGNOFF_DIR) $name] $env(SIGNOFF_VDD)
}

# Count against the crossing-time interval, in clock periods, as a magnitude
proc conversion::count_error {code interval} {
    variable clock_period
    expr {abs($code - $interval / $clock_period)}
}

# Interval shift of the lowered reset against the nominal one, in percent
proc conversion::shift_pct {nominal lowered} {
    measure::deviation_pct $nominal $lowered
}

# Drop of pd at the fall of rst and the interval shift, from the nominal run
# and the one with the row supply lowered. A drop under 100 mV tests nothing,
# so it gives no figure.
proc conversion::rejection {nominal lowered} {
    variable least_drop
    foreach run [list $nominal $lowered] {
        foreach key {pd_reset interval} {
            if {![dict exists $run $key]} {
                error "run has no $key"
            }
        }
    }
    set high [dict get $nominal pd_reset]
    set low [dict get $lowered pd_reset]
    measure::Numbers [list $high $low]
    if {[catch {measure::drop $high $low $least_drop} drop]} {
        error [format "no figure: pd at rst fall is %.1f mV lower in the lowered run, at least %.0f mV is needed" \
                   [expr {($high - $low) * 1e3}] [expr {$least_drop * 1e3}]]
    }
    dict create drop $drop \
        shift_pct [shift_pct [dict get $nominal interval] [dict get $lowered interval]]
}

# Average power drawn from a supply over [start, stop], in watts. ngspice
# gives the current into the source, so a drawn current is negative.
proc conversion::average_power {time current start stop vdd} {
    measure::Numbers [list $vdd]
    if {$vdd <= 0} {
        error "supply must be positive, not $vdd"
    }
    expr {-[measure::average $time $current $start $stop] * $vdd}
}

# Offset and delay of one trip: pd at the comp edge less the reference, and
# the comp edge less the time pd crossed the reference after search. The
# reference level is read 100 ns ahead of the edge, so a trip that comes
# before pd reaches the reference gives a positive offset and a negative delay.
proc conversion::trip_point {time pd selected edge search} {
    set level [measure::at $time $selected [expr {$edge - 100e-9}]]
    foreach crossing [measure::crossings $time $pd $level fall] {
        if {$crossing > $search} {
            return [list [expr {[measure::at $time $pd $edge] - $level}] [expr {$edge - $crossing}]]
        }
    }
    error "no figure: pd never crossed the reference at [format %.3f $level] V after [format %.3e $search] s"
}

# Steps of pd at the first trip and at the reference switch, in volts. The
# trip's after-window and the switch's before-window are cut short so that
# neither reaches the other event, since the switch comes 40 to 60 ns after
# the trip.
proc conversion::kicks {time pd trip switch} {
    variable guard
    variable before
    variable settle
    variable after
    variable switch_settle
    set between [Between $trip $switch]
    list [measure::step $time $pd $trip $guard $before $settle [expr {min($after, $between)}]] \
         [measure::step $time $pd $switch $guard [expr {min($before, $between)}] $switch_settle $after]
}

# Time from the trip's settling to the guard before the switch, which bounds
# the fit windows that lie between the two events.
proc conversion::Between {trip switch} {
    variable guard
    variable settle
    if {$switch <= $trip} {
        error "no figure: sel rose before the first trip"
    }
    expr {$switch - $guard - $trip - $settle}
}

# Shape of pd around the reference switch against the line fitted before it:
# the signed peak departure within 30 ns, in volts, and the slope after the
# switch less the slope before, in percent of the slope before.
proc conversion::switch_shape {time pd trip switch} {
    variable guard
    variable before
    variable after
    variable switch_settle
    variable excursion_window
    set window [expr {min($before, [Between $trip $switch])}]
    set peak [measure::excursion $time $pd $switch $guard $window $excursion_window]
    lassign [measure::slopes $time $pd $switch $guard $window $switch_settle $after] early late
    # A change of under 1 uV across the fit window is taken as no slope.
    if {abs($early) * $window < 1e-6} {
        error "pd is flat before the switch, so a slope change has no scale"
    }
    list $peak [expr {($late - $early) / $early * 100}]
}

# Runs a post script body, so that a conversion that did not happen prints
# its reason and no figure, while a broken input still fails.
proc conversion::guard {script} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match "no figure*" $message]} {
            puts $message
            exit 0
        }
        puts stderr $message
        exit 1
    }
}

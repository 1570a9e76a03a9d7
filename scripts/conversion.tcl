source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval conversion {
    variable clock_period 20e-9
    variable blanking 80e-9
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

    # SEQUENCER OUTPUTS
    set end [lindex $time end]
    set done [expr {[measure::at $time [raw::vector $data v(done)] $end] > 0.5}]
    set early [expr {[measure::at $time [raw::vector $data v(early)] $end] > 0.5}]
    if {$early} {
        error "no figure: early is set"
    }
    if {!$done} {
        error "no figure: done never rose"
    }
    set code [expr {round([measure::at $time [raw::vector $data code] $end])}]

    dict create data $data reset_fall $reset_fall first $first second $second \
        interval [expr {$second - $first}] pd_reset [measure::at $time $pd $reset_fall] code $code
}

# Count against the crossing-time interval, in clock periods, as a magnitude
proc conversion::count_error {code interval} {
    variable clock_period
    expr {abs($code - $interval / $clock_period)}
}

# Interval shift of the lowered reset against the nominal one, in percent
proc conversion::shift_pct {nominal lowered} {
    if {$nominal <= 0 || $lowered <= 0} {
        error "intervals must be positive: $nominal and $lowered"
    }
    expr {abs($lowered / $nominal - 1) * 100}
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

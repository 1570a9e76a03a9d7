package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversion.tcl]
source [file join $root tests cases channel.tcl]

set folder [makeDirectory conversion_cases]

proc channel_raw {name falls args} {
    channel::write [file join $::folder $name.raw] $falls {*}$args
}

# Each fall lands between grid points, so its crossing is 0.5 ns after the
# grid point before it.
set first 3.0004e-6
set second 5.4004e-6

# NORMAL CONVERSION
test interval-1 {interval is the time between the two falling crossings} -body {
    set run [conversion::read [channel_raw normal [list $first $second]] 1.8]
    format %.3f [expr {[dict get $run interval] * 1e9}]
} -result 2400.000

test interval-2 {pd at rst fall is read at the reset crossing} -body {
    set run [conversion::read [channel_raw normal [list $first $second]] 1.8]
    format %.3f [dict get $run pd_reset]
} -result 1.000

test count-error-1 {count equal to the interval in clocks gives zero} -body {
    set run [conversion::read [channel_raw exact [list $first $second] -code 120] 1.8]
    format %.3f [conversion::count_error [dict get $run code] [dict get $run interval]]
} -result 0.000

test count-error-2 {a count one above gives one} -body {
    set run [conversion::read [channel_raw above [list $first $second] -code 121] 1.8]
    format %.3f [conversion::count_error [dict get $run code] [dict get $run interval]]
} -result 1.000

test count-error-3 {a count far below gives a large positive error} -body {
    set run [conversion::read [channel_raw below [list $first $second] -code 5] 1.8]
    format %.3f [conversion::count_error [dict get $run code] [dict get $run interval]]
} -result 115.000

test trips-1 {a trip before rst falls is not taken as the first one} -body {
    set run [conversion::read [channel_raw before [list 1.5004e-6 $first $second]] 1.8]
    format %.4f [expr {[dict get $run first] * 1e6}]
} -result 3.0005

# The first low pulse ends 60 ns after the trip, and the glitch falls 10 ns
# later, still inside the 80 ns of blanking.
test trips-2 {a glitch after comp is high again, inside the blanking, is not the second trip} -body {
    set run [conversion::read [channel_raw glitch [list $first $second] -glitch 3.0704e-6] 1.8]
    format %.3f [expr {[dict get $run interval] * 1e9}]
} -result 2400.000

test trips-3 {a fall 90 ns after the first trip is past the blanking and is read as the second} -body {
    set run [conversion::read [channel_raw late_glitch [list $first $second] -glitch 3.0904e-6] 1.8]
    format %.3f [expr {[dict get $run interval] * 1e9}]
} -result 90.000

# NO CONVERSION
test missing-1 {one crossing where two are needed gives no figure} -body {
    conversion::read [channel_raw single [list $first]] 1.8
} -returnCodes error -match glob -result {no figure: comp fell only once*}

test missing-2 {no done gives no figure} -body {
    conversion::read [channel_raw undone [list $first $second] -done 0] 1.8
} -returnCodes error -match glob -result {no figure: done*}

test missing-3 {early set gives no figure} -body {
    conversion::read [channel_raw early [list $first $second] -early 1] 1.8
} -returnCodes error -match glob -result {no figure: early*}

test missing-4 {stuck set gives no figure, even with two falls and done} -body {
    conversion::read [channel_raw stuck [list $first $second] -stuck 1] 1.8
} -returnCodes error -match glob -result {no figure: stuck*}

test missing-5 {stuck set after a single fall gives no figure for stuck} -body {
    conversion::read [channel_raw stuck_single [list $first] -stuck 1 -done 0] 1.8
} -returnCodes error -match glob -result {no figure: stuck*}

test flags-1 {early and stuck are read from the raw file} -body {
    set run [conversion::read [channel_raw flags [list $first $second]] 1.8]
    list [dict get $run early] [dict get $run stuck]
} -result {0 0}

test flags-2 {a run without a stuck vector fails, and not as a missing conversion} -body {
    conversion::read [channel_raw no_stuck [list $first $second] -omit v(stuck)] 1.8
} -returnCodes error -match glob -result {no vector "v(stuck)"*}

test flags-3 {a run without an early vector fails, and not as a missing conversion} -body {
    conversion::read [channel_raw no_early [list $first $second] -omit v(early)] 1.8
} -returnCodes error -match glob -result {no vector "v(early)"*}

test broken-1 {a truncated raw file fails, and not as a missing conversion} -body {
    set path [channel_raw truncated [list $first $second]]
    rawgen::truncate $path 800
    conversion::read $path 1.8
} -returnCodes error -match regexp -result {^(?!no figure).*}

test broken-2 {a missing raw file fails} -body {
    conversion::read [file join $folder absent.raw] 1.8
} -returnCodes error -match regexp -result {^(?!no figure).*}

# RESET SHIFT
test shift-1 {a longer lowered interval gives a positive shift} -body {
    format %.3f [conversion::shift_pct 100.0 101.0]
} -result 1.000

test shift-2 {a shorter lowered interval gives a positive shift as well} -body {
    format %.3f [conversion::shift_pct 101.0 100.0]
} -result 0.990

test shift-3 {a shorter lowered interval of 5% is not hidden by its sign} -body {
    format %.3f [conversion::shift_pct 100.0 95.0]
} -result 5.000

test shift-4 {an interval that is not positive fails} -body {
    conversion::shift_pct 0.0 100.0
} -returnCodes error -match glob -result {intervals must be positive*}

# RESET REJECTION
# Runs reduced to the two entries that the rejection reads
proc levels {pd_reset interval} {
    dict create pd_reset $pd_reset interval $interval
}

proc rejection {nominal lowered} {
    set result [conversion::rejection $nominal $lowered]
    format "%.1f %.3f" [expr {[dict get $result drop] * 1e3}] [dict get $result shift_pct]
}

test rejection-1 {120 mV lower and a 1% longer interval} -body {
    rejection [levels 1.00 2400e-9] [levels 0.88 2424e-9]
} -result {120.0 1.000}

test rejection-2 {the two runs exchanged are refused} -body {
    rejection [levels 0.88 2424e-9] [levels 1.00 2400e-9]
} -returnCodes error -match glob -result {no figure: pd at rst fall is -120.0 mV lower*}

test rejection-3 {the nominal run against itself is refused} -body {
    set nominal [levels 1.00 2400e-9]
    rejection $nominal $nominal
} -returnCodes error -match glob -result {no figure: pd at rst fall is 0.0 mV lower*}

test rejection-4 {the intervals exchanged alone change the shift} -body {
    rejection [levels 1.00 2424e-9] [levels 0.88 2400e-9]
} -result {120.0 0.990}

test rejection-5 {a 5% shorter lowered interval reads 5%} -body {
    rejection [levels 1.00 2400e-9] [levels 0.85 2280e-9]
} -result {150.0 5.000}

test rejection-6 {a drop of 80 mV is refused} -body {
    rejection [levels 1.00 2400e-9] [levels 0.92 2424e-9]
} -returnCodes error -match glob -result {no figure: pd at rst fall is 80.0 mV lower*}

test rejection-7 {a run without its interval fails, and not as a missing conversion} -body {
    rejection [levels 1.00 2400e-9] [dict create pd_reset 0.88]
} -returnCodes error -result {run has no interval}

test rejection-8 {a garbled level fails} -body {
    rejection [levels 1.00 2400e-9] [levels 0.88V 2424e-9]
} -returnCodes error -match glob -result {not a finite number*}

test rejection-9 {a garbled interval fails} -body {
    rejection [levels 1.00 2400e-9] [levels 0.88 {}]
} -returnCodes error -match glob -result {not a finite number*}

# AVERAGE POWER
set supplyTime {0 0.4e-6 0.45e-6 1.3e-6 2.0e-6 2.9e-6 3.0e-6}

test power-1 {5 uA drawn at 1.8 V is 9 uW} -body {
    set current [lmap t $supplyTime {expr {-5e-6}}]
    format %.3f [expr {[conversion::average_power $supplyTime $current 0.3e-6 2.7e-6 1.8] * 1e6}]
} -result 9.000

test power-2 {a current into the supply gives a negative power} -body {
    set current [lmap t $supplyTime {expr {5e-6}}]
    format %.3f [expr {[conversion::average_power $supplyTime $current 0.3e-6 2.7e-6 1.8] * 1e6}]
} -result -9.000

test power-3 {a current ramp averages to its middle} -body {
    set current [lmap t $supplyTime {expr {-2e-6 - 1.0 * $t}}]
    list [format %.3f [expr {[conversion::average_power $supplyTime $current 1e-6 2e-6 1.8] * 1e6}]] \
         [format %.3f [expr {[conversion::average_power $supplyTime $current 0.1e-6 0.3e-6 1.8] * 1e6}]]
} -result {6.300 3.960}

test power-4 {a reversed window is refused} -body {
    set current [lmap t $supplyTime {expr {-5e-6}}]
    conversion::average_power $supplyTime $current 2.7e-6 0.3e-6 1.8
} -returnCodes error -match glob -result {*empty or reversed*}

test power-5 {a supply that is not positive is refused} -body {
    set current [lmap t $supplyTime {expr {-5e-6}}]
    conversion::average_power $supplyTime $current 0.3e-6 2.7e-6 0
} -returnCodes error -match glob -result {supply must be positive*}

test power-6 {a garbled current fails} -body {
    conversion::average_power $supplyTime {-5e-6 -5e-6 -5e-6 -5u -5e-6 -5e-6 -5e-6} 0.3e-6 2.7e-6 1.8
} -returnCodes error -match glob -result {*not a finite number*}

# TRIP POINTS
# pd falls from 1 V at 0.2 mV/ns, so it crosses 0.6 V at 2000 ns and 0.2 V
# at 4000 ns. The reference steps from 0.6 V to 0.2 V at 2100 ns.
lassign [rawgen::sample 0 5000e-9 1e-9 {1.0 - 0.2e6 * $t}] rampTime ramp
set reference [lmap t $rampTime {expr {$t < 2100e-9 ? 0.6 : 0.2}}]

test trip-point-1 {a late trip gives a negative offset and a positive delay} -body {
    lassign [conversion::trip_point $rampTime $ramp $reference 2050e-9 0] offset delay
    format "%.2f %.2f" [expr {$offset * 1e3}] [expr {$delay * 1e9}]
} -result {-10.00 50.00}

test trip-point-2 {an early trip gives a positive offset and a negative delay} -body {
    lassign [conversion::trip_point $rampTime $ramp $reference 1950e-9 0] offset delay
    format "%.2f %.2f" [expr {$offset * 1e3}] [expr {$delay * 1e9}]
} -result {10.00 -50.00}

test trip-point-3 {the second trip is taken against the second reference} -body {
    lassign [conversion::trip_point $rampTime $ramp $reference 4030e-9 2200e-9] offset delay
    format "%.2f %.2f" [expr {$offset * 1e3}] [expr {$delay * 1e9}]
} -result {-6.00 30.00}

test trip-point-4 {no crossing after the search start gives no figure} -body {
    conversion::trip_point $rampTime $ramp $reference 4030e-9 4500e-9
} -returnCodes error -match glob -result {no figure: pd never crossed*}

# KICKBACK STEPS
# 10 nA on 60 fF with steps that settle in about 1 ns, at the trip (1000 ns)
# and at the switch, 46 ns later as in the channel.
proc kicked {first second} {
    set slope [expr {-10e-9 / 60e-15}]
    rawgen::sample 0 1300e-9 0.1e-9 [string map [list SLOPE $slope FIRST $first SECOND $second] {
        1.0 + SLOPE * $t
        + ($t > 1000e-9 ? FIRST * (1.0 - exp(-($t - 1000e-9) / 1e-9)) : 0.0)
        + ($t > 1046e-9 ? SECOND * (1.0 - exp(-($t - 1046e-9) / 1e-9)) : 0.0)
    }]
}

test kicks-1 {+3 mV at the trip and -8 mV at the switch read apart} -body {
    lassign [kicked 3e-3 -8e-3] time pd
    lmap step [conversion::kicks $time $pd 1000e-9 1046e-9] {format %.2f [expr {$step * 1e3}]}
} -result {3.00 -8.00}

test kicks-2 {the other signs read apart as well} -body {
    lassign [kicked -3e-3 8e-3] time pd
    lmap step [conversion::kicks $time $pd 1000e-9 1046e-9] {format %.2f [expr {$step * 1e3}]}
} -result {-3.00 8.00}

# The comparator output moves pd before its crossing of vdd/2 gives the
# event time, so each kick here starts 1.5 ns ahead of its event.
proc leading {first second} {
    set slope [expr {-10e-9 / 60e-15}]
    rawgen::sample 0 1300e-9 0.1e-9 [string map [list SLOPE $slope FIRST $first SECOND $second] {
        1.0 + SLOPE * $t
        + ($t > 998.5e-9 ? FIRST * (1.0 - exp(-($t - 998.5e-9) / 1e-9)) : 0.0)
        + ($t > 1044.5e-9 ? SECOND * (1.0 - exp(-($t - 1044.5e-9) / 1e-9)) : 0.0)
    }]
}

test kicks-5 {kicks that start 1.5 ns before their events read whole} -body {
    lassign [leading 3e-3 -8e-3] time pd
    lmap step [conversion::kicks $time $pd 1000e-9 1046e-9] {format %.2f [expr {$step * 1e3}]}
} -result {3.00 -8.00}

test kicks-3 {no steps read zero} -body {
    lassign [kicked 0 0] time pd
    lmap step [conversion::kicks $time $pd 1000e-9 1046e-9] {format %.2f [expr {abs($step) * 1e3}]}
} -result {0.00 0.00}

# SWITCH SHAPE
# The kicked ramp of the steps above, whose slope after the switch is the
# given factor of the slope before it.
proc bent {trip switch factor} {
    set slope [expr {-10e-9 / 60e-15}]
    rawgen::sample 0 1300e-9 0.1e-9 [string map [list SLOPE $slope FIRST $trip SECOND $switch FACTOR $factor] {
        1.0 + SLOPE * $t
        + ($t > 1000e-9 ? FIRST * (1.0 - exp(-($t - 1000e-9) / 1e-9)) : 0.0)
        + ($t > 1046e-9 ? SECOND * (1.0 - exp(-($t - 1046e-9) / 1e-9)) : 0.0)
        + ($t > 1046e-9 ? (FACTOR - 1.0) * SLOPE * ($t - 1046e-9) : 0.0)
    }]
}

# Peak in mV and slope change in percent, each within 0.005
proc shape {time pd} {
    lassign [conversion::switch_shape $time $pd 1000e-9 1046e-9] peak change
    list [expr {$peak * 1e3}] $change
}

proc near {expected actual} {
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.005} {
            return 0
        }
    }
    expr {[llength $expected] == [llength $actual]}
}
customMatch near near

test shape-1 {a -8 mV step peaks at -8 mV and keeps the slope} -body {
    shape {*}[bent 0 -8e-3 1.0]
} -match near -result {-8.00 0.00}

test shape-2 {a slope falling to 0.8 of itself reads -20% and +1 mV after 30 ns} -body {
    shape {*}[bent 0 0 0.8]
} -match near -result {1.00 -20.00}

test shape-3 {a slope rising to 1.25 of itself reads +25% and -1.25 mV after 30 ns} -body {
    shape {*}[bent 0 0 1.25]
} -match near -result {-1.25 25.00}

test shape-4 {a clean ramp reads zero} -body {
    shape {*}[bent 0 0 1.0]
} -match near -result {0.00 0.00}

test shape-5 {a +3 mV step at the trip is not taken for the switch} -body {
    shape {*}[bent 3e-3 0 1.0]
} -match near -result {0.00 0.00}

test shape-6 {a switch before the trip gives no figure} -body {
    lassign [bent 0 0 1.0] time pd
    conversion::switch_shape $time $pd 1046e-9 1000e-9
} -returnCodes error -match glob -result {no figure: sel rose before*}

test shape-7 {a flat pd before the switch has no slope to compare} -body {
    lassign [rawgen::sample 0 1300e-9 0.1e-9 {0.6}] time pd
    conversion::switch_shape $time $pd 1000e-9 1046e-9
} -returnCodes error -match glob -result {pd is flat*}

test kicks-4 {a switch before the trip gives no figure} -body {
    lassign [kicked 0 0] time pd
    conversion::kicks $time $pd 1046e-9 1000e-9
} -returnCodes error -match glob -result {no figure: sel rose before*}

cleanupTests

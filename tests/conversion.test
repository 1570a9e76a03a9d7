package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversion.tcl]
source [file join $root tests cases rawgen.tcl]

set folder [makeDirectory conversion_cases]

# One synthetic conversion on a 1 ns grid: rst falls at 2.0005 us, comp
# falls at the listed times and rises 60 ns later, done and early are
# 0 V or 1 V, and the code steps to its final value with done.
proc channel_raw {name falls args} {
    set options [dict merge {-code 120 -done 1 -early 0 -glitch {}} $args]
    set times {}
    foreach column {reset comp pd done early code selected sel} {
        set $column {}
    }
    set last [lindex $falls end]
    for {set step 0} {$step <= 6000} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend times $t
        lappend reset [expr {$t < 2e-6 ? 1.8 : ($t >= 2.001e-6 ? 0.0 : 1.8 * (2.001e-6 - $t) / 1e-9)}]
        set level 1.8
        foreach fall [concat $falls [dict get $options -glitch]] {
            set width [expr {$fall in [dict get $options -glitch] ? 5e-9 : 60e-9}]
            if {$fall eq $last && $fall ni [dict get $options -glitch]} {
                set width 1
            }
            if {$t >= $fall && $t < $fall + $width} {
                set level 0.0
            }
        }
        lappend comp $level
        lappend pd [expr {$t < 2e-6 ? 1.0 : 1.0 - ($t - 2e-6) * 10e-9 / 60e-15}]
        set finished [expr {$t > $last + 50e-9}]
        lappend done [expr {$finished ? [dict get $options -done] : 0}]
        lappend early [dict get $options -early]
        lappend code [expr {$finished ? [dict get $options -code] : 0}]
        lappend selected 0.6
        lappend sel 0.0
    }
    rawgen::write [file join $::folder $name.raw] \
        {time v(rst) v(comp) v(pd) v(done) v(early) v(code) v(xchannel.vsel) v(sel)} \
        [list $times $reset $comp $pd $done $early $code $selected $sel]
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

test trips-2 {a glitch inside the blanking is not the second trip} -body {
    set run [conversion::read [channel_raw glitch [list $first $second] -glitch 3.0404e-6] 1.8]
    format %.3f [expr {[dict get $run interval] * 1e9}]
} -result 2400.000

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

test kicks-3 {no steps read zero} -body {
    lassign [kicked 0 0] time pd
    lmap step [conversion::kicks $time $pd 1000e-9 1046e-9] {format %.2f [expr {abs($step) * 1e3}]}
} -result {0.00 0.00}

test kicks-4 {a switch before the trip gives no figure} -body {
    lassign [kicked 0 0] time pd
    conversion::kicks $time $pd 1046e-9 1000e-9
} -returnCodes error -match glob -result {no figure: sel rose before*}

cleanupTests

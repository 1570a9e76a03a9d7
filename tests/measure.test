package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root tests cases rawgen.tcl]

# Expected result is a list of numbers followed by the tolerance.
proc near {expected actual} {
    set tolerance [lindex $expected end]
    set wanted [lrange $expected 0 end-1]
    if {[llength $wanted] != [llength $actual]} {
        return 0
    }
    foreach want $wanted got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# SIGNALS
# Triangle 0 to 1.8 V and back over 200 ns, sampled every 1.7 ns so that no
# crossing falls on a sample.
lassign [rawgen::sample 0 204e-9 1.7e-9 {$t <= 100e-9 ? 1.8 * $t / 100e-9 : 1.8 * (200e-9 - $t) / 100e-9}] \
    triangleTime triangle
lassign [rawgen::sample 0 100e-9 1.7e-9 {1.8 * $t / 100e-9}] rampTime ramp

# Pixel slope of 10 nA on 60 fF, with settling steps at 100 ns and 160 ns.
set slope [expr {-10e-9 / 60e-15}]
proc kickback {first second} {
    set expression [string map [list SLOPE $::slope FIRST $first SECOND $second] {
        1.2 + SLOPE * $t
        + ($t > 100e-9 ? FIRST * (1.0 - exp(-($t - 100e-9) / 1e-9)) : 0.0)
        + ($t > 160e-9 ? SECOND * (1.0 - exp(-($t - 160e-9) / 1e-9)) : 0.0)
    }]
    rawgen::sample 0 250e-9 0.1e-9 $expression
}

# CROSSINGS
test crossings-1 {rise and fall of a triangle} -body {
    measure::crossings $triangleTime $triangle 0.45 either
} -match near -result {25e-9 175e-9 1e-15}

test crossings-2 {rise only} -body {
    measure::crossings $triangleTime $triangle 0.45 rise
} -match near -result {25e-9 1e-15}

test crossings-3 {fall only} -body {
    measure::crossings $triangleTime $triangle 0.45 fall
} -match near -result {175e-9 1e-15}

test crossings-4 {first fall comes after the first rise} -body {
    measure::crossing $triangleTime $triangle 0.9 fall 1
} -match near -result {150e-9 1e-15}

test crossings-5 {a rising ramp has no fall} -body {
    measure::crossings $rampTime $ramp 0.9 fall
} -result {}

test crossings-6 {missing fall is an error} -body {
    measure::crossing $rampTime $ramp 0.9 fall 1
} -returnCodes error -match glob -result {*found 0*}

test crossings-7 {second rise of a single rise is an error} -body {
    measure::crossing $triangleTime $triangle 0.9 rise 2
} -returnCodes error -match glob -result {*found 1*}

test crossings-8 {second crossing of either edge} -body {
    measure::crossing $triangleTime $triangle 1.35 either 2
} -match near -result {125e-9 1e-15}

test crossings-9 {RC charge crosses half at tau ln 2} -body {
    lassign [rawgen::sample 0 50e-9 0.05e-9 {1.8 * (1.0 - exp(-$t / 10e-9))}] time values
    measure::crossing $time $values 0.9 rise 1
} -match near -result {6.9315e-9 5e-12}

test crossings-10 {bad edge name} -body {
    measure::crossings $rampTime $ramp 0.9 up
} -returnCodes error -match glob -result {*rise, fall or either*}

test crossings-11 {time and values of unequal length} -body {
    measure::crossings $rampTime [lrange $ramp 1 end] 0.9 rise
} -returnCodes error -match glob -result {*points*}

test crossings-12 {level that is not a number} -body {
    measure::crossings $rampTime $ramp high rise
} -returnCodes error -match glob -result {*not a finite number*}

# SAMPLING
test at-1 {interpolated value between samples} -body {
    measure::at $rampTime $ramp 50e-9
} -match near -result {0.9 1e-12}

test at-2 {value at the last sample} -body {
    measure::at $triangleTime $triangle [lindex $triangleTime end]
} -match near -result [list [lindex $triangle end] 1e-12]

test at-3 {before the record} -body {
    measure::at $rampTime $ramp -1e-9
} -returnCodes error -match glob -result {*outside the record*}

test at-4 {after the record} -body {
    measure::at $rampTime $ramp 101e-9
} -returnCodes error -match glob -result {*outside the record*}

test at-5 {time that is not a number} -body {
    measure::at $rampTime $ramp later
} -returnCodes error -match glob -result {*not a finite number*}

# KICKBACK STEP
test step-1 {+3 mV then -8 mV} -body {
    lassign [kickback 3e-3 -8e-3] time values
    list [measure::step $time $values 100e-9 2e-9 20e-9 10e-9 20e-9] \
         [measure::step $time $values 160e-9 2e-9 20e-9 10e-9 20e-9]
} -match near -result {3e-3 -8e-3 0.3e-3}

test step-2 {-3 mV then +8 mV} -body {
    lassign [kickback -3e-3 8e-3] time values
    list [measure::step $time $values 100e-9 2e-9 20e-9 10e-9 20e-9] \
         [measure::step $time $values 160e-9 2e-9 20e-9 10e-9 20e-9]
} -match near -result {-3e-3 8e-3 0.3e-3}

test step-3 {smooth bend reads no step} -body {
    # Slope eases from the pixel slope to a third of it around 100 ns.
    set expression [string map [list SLOPE $slope] {
        1.2 + SLOPE * ($t - 100e-9)
        - 2.0 / 3.0 * SLOPE * 1e-9 * log(1.0 + exp(($t - 100e-9) / 1e-9))
    }]
    lassign [rawgen::sample 0 250e-9 0.1e-9 $expression] time values
    measure::step $time $values 100e-9 2e-9 20e-9 10e-9 20e-9
} -match near -result {0.0 0.3e-3}

test step-7 {a step that starts 1.5 ns before the event reads whole behind a 2 ns guard} -body {
    set expression [string map [list SLOPE $slope] {
        1.2 + SLOPE * $t + ($t > 98.5e-9 ? 5e-3 * (1.0 - exp(-($t - 98.5e-9) / 1e-9)) : 0.0)
    }]
    lassign [rawgen::sample 0 250e-9 0.1e-9 $expression] time values
    measure::step $time $values 100e-9 2e-9 20e-9 10e-9 20e-9
} -match near -result {5e-3 1e-6}

test step-4 {window before the record} -body {
    lassign [kickback 3e-3 -8e-3] time values
    measure::step $time $values 15e-9 2e-9 20e-9 10e-9 20e-9
} -returnCodes error -match glob -result {*outside the record*}

test step-5 {window after the record} -body {
    lassign [kickback 3e-3 -8e-3] time values
    measure::step $time $values 230e-9 2e-9 20e-9 10e-9 20e-9
} -returnCodes error -match glob -result {*outside the record*}

test step-6 {window with too few points} -body {
    measure::step {0 10e-9 100e-9 110e-9 200e-9} {0 0 0 1 1} 100e-9 2e-9 20e-9 10e-9 20e-9
} -returnCodes error -match glob -result {*at least 3*}

# LINE FIT
test fit-1 {value and slope of a line} -body {
    measure::fit $rampTime $ramp 10e-9 90e-9 50e-9
} -match near -result {0.9 18e6 1e-6}

test fit-2 {garbled value in the window} -body {
    measure::fit {0 1e-9 2e-9 3e-9} {0.0 0.1 x 0.3} 0 3e-9 0
} -returnCodes error -match glob -result {*not a finite number*}

# SLOPES
# Pixel slope that changes to a given factor of itself at 160 ns, with no
# step.
proc bent {factor} {
    set expression [string map [list SLOPE $::slope FACTOR $factor] {
        1.2 + SLOPE * $t + ($t > 160e-9 ? (FACTOR - 1.0) * SLOPE * ($t - 160e-9) : 0.0)
    }]
    rawgen::sample 0 250e-9 0.1e-9 $expression
}

test slopes-1 {slope falls to 0.8 of itself} -body {
    lassign [bent 0.8] time values
    lmap fitted [measure::slopes $time $values 160e-9 2e-9 20e-9 30e-9 20e-9] {expr {$fitted / $::slope}}
} -match near -result {1.0 0.8 1e-9}

test slopes-2 {a step with no bend keeps the slope} -body {
    lassign [kickback 0 -8e-3] time values
    lmap fitted [measure::slopes $time $values 160e-9 2e-9 20e-9 30e-9 20e-9] {expr {$fitted / $::slope}}
} -match near -result {1.0 1.0 1e-6}

# EXCURSION
# Narrow pulses of pd 5 ns and 15 ns after an event at 160 ns, and one
# 40 ns after it, outside a 30 ns window.
proc pulses {first second outside} {
    set expression [string map [list SLOPE $::slope FIRST $first SECOND $second OUTSIDE $outside] {
        1.2 + SLOPE * $t
        + FIRST * exp(-((($t - 165e-9) / 1e-9) ** 2))
        + SECOND * exp(-((($t - 175e-9) / 1e-9) ** 2))
        + OUTSIDE * exp(-((($t - 200e-9) / 1e-9) ** 2))
    }]
    rawgen::sample 0 250e-9 0.1e-9 $expression
}

test excursion-1 {-5 mV then +7 mV gives +7 mV} -body {
    lassign [pulses -5e-3 7e-3 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {7e-3 1e-9}

test excursion-2 {+7 mV then -5 mV gives +7 mV} -body {
    lassign [pulses 7e-3 -5e-3 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {7e-3 1e-9}

test excursion-3 {+5 mV then -7 mV gives -7 mV} -body {
    lassign [pulses 5e-3 -7e-3 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {-7e-3 1e-9}

test excursion-4 {-7 mV then +5 mV gives -7 mV} -body {
    lassign [pulses -7e-3 5e-3 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {-7e-3 1e-9}

test excursion-5 {a pulse 40 ns after the event is outside the window} -body {
    lassign [pulses 2e-3 0 -9e-3] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {2e-3 1e-9}

test excursion-6 {a clean ramp departs by nothing} -body {
    lassign [pulses 0 0 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {0.0 1e-12}

test excursion-9 {a pulse inside the guard, before the event, is outside the window} -body {
    set expression [string map [list SLOPE $slope] {
        1.2 + SLOPE * $t - 9e-3 * exp(-((($t - 159e-9) / 0.2e-9) ** 2))
        + 2e-3 * exp(-((($t - 165e-9) / 1e-9) ** 2))
    }]
    lassign [rawgen::sample 0 250e-9 0.1e-9 $expression] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 30e-9
} -match near -result {2e-3 1e-9}

test excursion-10 {the sample at the event itself is outside the window} -body {
    lassign [pulses 0 0 0] time values
    lset values 1600 [expr {[lindex $values 1600] - 9e-3}]
    measure::excursion $time $values [lindex $time 1600] 2e-9 20e-9 30e-9
} -match near -result {0.0 1e-12}

test excursion-7 {window past the record} -body {
    lassign [pulses 0 0 0] time values
    measure::excursion $time $values 230e-9 2e-9 20e-9 30e-9
} -returnCodes error -match glob -result {*after the record ends*}

test excursion-8 {empty window} -body {
    lassign [pulses 0 0 0] time values
    measure::excursion $time $values 160e-9 2e-9 20e-9 0
} -returnCodes error -match glob -result {*must be positive*}

# AVERAGE
# Samples at uneven times, so that an average of samples differs from the
# average over time.
set unevenTime {0 0.1e-6 0.15e-6 0.5e-6 0.9e-6 1.0e-6}

test average-1 {constant} -body {
    measure::average $unevenTime {-5e-6 -5e-6 -5e-6 -5e-6 -5e-6 -5e-6} 0.05e-6 0.95e-6
} -match near -result {-5e-6 1e-18}

test average-2 {ramp over a window whose ends fall between samples} -body {
    set values [lmap t $unevenTime {expr {-2e-6 - 4.0 * $t}}]
    measure::average $unevenTime $values 0.05e-6 0.95e-6
} -match near -result {-4e-6 1e-18}

# A -8 uA pulse 250 ns long with 1 ns edges on -2 uA.
set pulseTime {0 1.0e-6 1.001e-6 1.25e-6 1.251e-6 2e-6}
set pulse {-2e-6 -2e-6 -10e-6 -10e-6 -2e-6 -2e-6}

test average-3 {a pulse over a quarter of the window} -body {
    measure::average $pulseTime $pulse 0.75e-6 1.75e-6
} -match near -result {-4e-6 1e-18}

test average-4 {the same pulse over an eighth of the record} -body {
    measure::average $pulseTime $pulse 0 2e-6
} -match near -result {-3e-6 1e-18}

test average-5 {reversed window} -body {
    measure::average $unevenTime {1 1 1 1 1 1} 0.9e-6 0.1e-6
} -returnCodes error -match glob -result {*empty or reversed*}

test average-6 {window outside the record} -body {
    measure::average $unevenTime {1 1 1 1 1 1} 0.5e-6 1.5e-6
} -returnCodes error -match glob -result {*outside the record*}

test average-7 {garbled value} -body {
    measure::average $unevenTime {1 1 1 x 1 1} 0.1e-6 0.9e-6
} -returnCodes error -match glob -result {*not a finite number*}

# LEVELS
test drop-1 {equal reset levels} -body {
    measure::drop 0.9 0.9 0.1
} -returnCodes error -match glob -result {*at least 0.1*}

test drop-2 {120 mV lower} -body {
    measure::drop 0.9 0.78 0.1
} -match near -result {0.12 1e-12}

test drop-3 {80 mV lower} -body {
    measure::drop 0.9 0.82 0.1
} -returnCodes error -match glob -result {*at least 0.1*}

test drop-4 {raised instead of lowered} -body {
    measure::drop 0.78 0.9 0.1
} -returnCodes error -match glob -result {*at least 0.1*}

# LISTS
test lists-1 {largest} -body {
    list [measure::largest {1.0 1.25 1.1}] [measure::largest {1.1 1.25 1.0}]
} -result {1.25 1.25}

test lists-2 {smallest} -body {
    list [measure::smallest {1.25 1.0 1.1}] [measure::smallest {1.1 1.25 1.0}]
} -result {1.0 1.0}

test lists-3 {spread in percent} -body {
    list [measure::spread_pct {1.0 1.1 1.25}] [measure::spread_pct {1.25 1.1 1.0}]
} -match near -result {25.0 25.0 1e-9}

test lists-4 {empty list} -body {
    measure::largest {}
} -returnCodes error -match glob -result {*empty*}

test lists-5 {garbled list} -body {
    measure::smallest {1.0 x1.2 1.1}
} -returnCodes error -match glob -result {*x1.2*}

test lists-6 {spread of an empty list} -body {
    measure::spread_pct {}
} -returnCodes error -match glob -result {*empty*}

test lists-7 {spread of a non-positive value} -body {
    measure::spread_pct {1.0 0.0 2.0}
} -returnCodes error -match glob -result {*positive*}

test lists-8 {nan in a list} -body {
    measure::largest {1.0 nan}
} -returnCodes error -match glob -result {*nan*}

# FIGURES
test figure-1 {printed line} -body {
    measure::figure kickback_mv 0.00123456789
} -output "kickback_mv = 0.00123457\n"

test figure-2 {nan} -body {
    measure::figure kickback_mv NaN
} -returnCodes error -match glob -result {*not a finite number*}

test figure-3 {inf} -body {
    measure::figure kickback_mv Inf
} -returnCodes error -match glob -result {*not a finite number*}

test figure-4 {minus inf} -body {
    measure::figure kickback_mv -inf
} -returnCodes error -match glob -result {*not a finite number*}

test figure-5 {text} -body {
    measure::figure kickback_mv fast
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

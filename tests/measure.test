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

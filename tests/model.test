package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

proc near {expected actual} {
    lassign $expected want tolerance
    expr {[string is double -strict $actual] && abs($actual - $want) <= $tolerance}
}
customMatch near near

# MODEL OUTPUT
set output {conversion 0 0 1.000000e-09 2.900000000e-05 3.900000000e-05 1450 0 0 1
conversion 0 1 1.000000e-09 3.100000000e-05 3.900000000e-05 1550 0 0 1
conversion 0 0 1.000000e-08 2.950000000e-06 1.380000000e-06 147 0 0 1
failed 0 0 0.000000e+00 trips=1 done=0 early=0 stuck=0
end of runs
model_tb.sv:91: $finish called at 1 (1ps)}

test model-1.1 {records are read in order with their fields} -body {
    set records [model::records $output]
    list [llength $records] [dict get [lindex $records 1] interval] [dict get [lindex $records 2] count] \
        [dict get [lindex $records 3] converted]
} -result {4 3.100000000e-05 147 0}

test model-1.2 {output cut before its last line fails} -body {
    model::records [join [lrange [split $output \n] 0 2] \n]
} -returnCodes error -match glob -result {*no "end of runs"*}

test model-1.3 {a conversion line with a missing field fails} -body {
    model::records "conversion 0 0 1e-9 2.9e-05 3.9e-05 1450 0 0\nend of runs"
} -returnCodes error -match glob -result {garbled*}

test model-1.4 {a conversion line with a non-number fails} -body {
    model::records "conversion 0 0 1e-9 nan 3.9e-05 1450 0 0 1\nend of runs"
} -returnCodes error -match glob -result {not a finite number*}

test model-1.5 {a negative interval fails} -body {
    model::records "conversion 0 0 1e-9 -2.9e-05 3.9e-05 1450 0 0 1\nend of runs"
} -returnCodes error -match glob -result {*not positive*}

test model-1.6 {records are picked by current} -body {
    set records [model::records $output]
    list [llength [model::at_current $records 1e-9]] [llength [model::at_current $records 1e-8]] \
        [llength [model::at_current $records 0]] [llength [model::at_current $records 2e-9]]
} -result {2 1 1 0}

test model-1.7 {mean interval of two conversions} -body {
    model::mean [model::at_current [model::records $output] 1e-9] interval
} -match near -result {3.0e-05 1e-12}

test model-1.8 {a failed conversion gives no mean} -body {
    model::mean [model::at_current [model::records $output] 0] interval
} -returnCodes error -match glob -result {no figure: the model did not convert*}

# FIGURES
test model-2.1 {agreement of 2% either way} -body {
    lmap model {102.0 98.0} {format %.9f [model::interval_error_pct $model 100.0]}
} -result {2.000000000 2.000000000}

test model-2.2 {a model at twice the transistor interval is 100% off} -body {
    model::interval_error_pct 2.0 1.0
} -match near -result {100.0 1e-9}

test model-2.3 {agreement compares model over transistor, not the reverse} -body {
    model::interval_error_pct 1.0 2.0
} -match near -result {50.0 1e-9}

test model-2.4 {a zero interval fails} -body {
    model::interval_error_pct 0 1e-5
} -returnCodes error -match glob -result {intervals must be positive*}

test model-2.5 {dynamic range of a 10^5 interval ratio is 100 dB} -body {
    model::dynamic_range_db 0.316 3.16e-6
} -match near -result {100.0 1e-9}

test model-2.6 {a ratio of 2 is 6.02 dB} -body {
    model::dynamic_range_db 2.0 1.0
} -match near -result {6.0206 1e-4}

test model-2.7 {swapped dark and bright intervals fail} -body {
    model::dynamic_range_db 3.16e-6 0.316
} -returnCodes error -match glob -result {*must be longer*}

test model-2.8 {sigma over mean of 1, 2 and 3 is 0.5 in either order} -body {
    list [model::spread {1 2 3}] [model::spread {3 1 2}]
} -result {0.5 0.5}

test model-2.9 {a spread of one value fails} -body {
    model::spread {1.0}
} -returnCodes error -match glob -result {*at least 2 values*}

test model-2.10 {a spread with a garbled value fails} -body {
    model::spread {1.0 x 2.0}
} -returnCodes error -match glob -result {not a finite number*}

cleanupTests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow.tcl]
source [file join $root benches logic_reset.tcl]

set slack_names $flow::slack_names
set timing_output {[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef, created 13 layers
setup_slack_slow_ns = 1.3992487564669105
hold_slack_slow_ns = 0.6014924284452914
setup_slack_fast_ns = 1.8119569690866162
hold_slack_fast_ns = -0.02
}

# SLACK READOUT
test flow-1.0 {slack figures are read in the order asked} -body {
    flow::figures $timing_output $slack_names
} -result {setup_slack_slow_ns 1.3992487564669105 hold_slack_slow_ns 0.6014924284452914 setup_slack_fast_ns 1.8119569690866162 hold_slack_fast_ns -0.02}

test flow-1.1 {a missing corner fails} -body {
    flow::figures [string map {hold_slack_fast_ns other_slack} $timing_output] $slack_names
} -returnCodes error -result {no hold_slack_fast_ns in the timing output}

test flow-1.2 {a garbled value fails} -body {
    flow::figures [string map {1.8119569690866162 1.81x} $timing_output] $slack_names
} -returnCodes error -result {setup_slack_fast_ns is not a finite number: 1.81x}

test flow-1.3 {an infinite slack from an untimed corner fails} -body {
    flow::figures [string map {0.6014924284452914 1e+30} $timing_output] $slack_names
} -returnCodes error -result {hold_slack_slow_ns is not a finite number: 1e+30}

test flow-1.4 {a figure printed twice fails} -body {
    flow::figures "$timing_output\nsetup_slack_slow_ns = 2.0\n" $slack_names
} -returnCodes error -result {setup_slack_slow_ns is printed twice}

test flow-1.5 {an empty log fails} -body {
    flow::figures "" $slack_names
} -returnCodes error -result {no setup_slack_slow_ns in the timing output}

# ROUTE METRICS
test flow-2.0 {the final count is read, not an iteration's} -body {
    flow::route_violations {{
    "detailedroute__route__drc_errors__iter:0": 22,
    "detailedroute__route__wirelength": 2210,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__route__vias": 412
}}
} -result 3

test flow-2.1 {a count at the end of its object is read} -body {
    flow::route_violations {{"detailedroute__route__drc_errors": 0}}
} -result 0

test flow-2.2 {metrics without the count fail} -body {
    flow::route_violations {{"detailedroute__route__wirelength": 2210}}
} -returnCodes error -result {no detailedroute__route__drc_errors in the route metrics}

test flow-2.3 {a count that is not an integer fails} -body {
    flow::route_violations {{"detailedroute__route__drc_errors": "ERR"}}
} -returnCodes error -result {detailedroute__route__drc_errors is not a count: "ERR"}

test flow-2.4 {a truncated file fails} -body {
    flow::route_violations "\{\"detailedroute__route__drc_err"
} -returnCodes error -result {no detailedroute__route__drc_errors in the route metrics}

# RESET TESTBENCH OUTPUT
test flow-3.0 {the unknown output count is read} -body {
    logic_reset::figure "unknown_outputs = 2\nlogic_reset finished\n"
} -result 2

test flow-3.1 {a testbench that stopped early fails} -body {
    logic_reset::figure "unknown_outputs = 0\n"
} -returnCodes error -result {the testbench stopped before its end}

test flow-3.2 {a missing count fails} -body {
    logic_reset::figure "logic_reset finished\n"
} -returnCodes error -result {no unknown_outputs line}

test flow-3.3 {a garbled count fails} -body {
    logic_reset::figure "unknown_outputs = x\nlogic_reset finished\n"
} -returnCodes error -result {unknown_outputs is not a count: x}

cleanupTests

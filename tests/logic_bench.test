package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic_bench.tcl]

set clean_output {  0.5 nA: first trip 7.791 us after rst, interval 59.796 us, 2989.80 clocks, count 2990
PASS photocurrent_sweep
PASS trip_before_arming
PASS reset_while_counting
PASS stuck_low_after_switch
  dark: first trip 45.231 ms after rst, interval 347.721 ms, count 16777215
PASS dark_saturation
failures = 0
logic_bench finished
/work/main/benches/logic_bench.sv:376: $finish called at 392954370000 (1ps)
}

set faulty_output [string map [list \
    "PASS stuck_low_after_switch" \
    "FAIL stuck_low_after_switch: count 15, expected 14; stuck rose 15.00 clocks after sel, expected 14" \
    "failures = 0" "failures = 2"] $clean_output]

# FAILURE COUNT
test logic_bench-1.0 {a clean run reads zero} -body {
    logic_bench::figure $clean_output
} -result 0

test logic_bench-1.1 {the count of failed checks is read} -body {
    logic_bench::figure $faulty_output
} -result 2

test logic_bench-1.2 {a missing failures line fails} -body {
    logic_bench::figure [string map {"failures = 0\n" ""} $clean_output]
} -returnCodes error -result {no failures line}

test logic_bench-1.3 {a failures line printed twice fails} -body {
    logic_bench::figure [string map {"failures = 0\n" "failures = 0\nfailures = 0\n"} $clean_output]
} -returnCodes error -result {failures is printed more than once}

test logic_bench-1.4 {a garbled count fails} -body {
    logic_bench::figure [string map {"failures = 0" "failures = 0x"} $clean_output]
} -returnCodes error -result {failures is not a count: 0x}

test logic_bench-1.5 {an empty count fails} -body {
    logic_bench::figure [string map {"failures = 0" "failures = "} $clean_output]
} -returnCodes error -result {failures is not a count: }

# TRUNCATED OR INCOMPLETE RUNS
test logic_bench-2.0 {output cut before the end fails} -body {
    logic_bench::figure [string range $clean_output 0 [string first "failures" $clean_output]+9]
} -returnCodes error -result {the testbench stopped before its end}

test logic_bench-2.1 {a watchdog stop fails} -body {
    logic_bench::figure "PASS photocurrent_sweep\nFAIL watchdog: simulation did not finish\n"
} -returnCodes error -result {the testbench stopped before its end}

test logic_bench-2.2 {an empty log fails} -body {
    logic_bench::figure ""
} -returnCodes error -result {the testbench stopped before its end}

test logic_bench-2.3 {a case that did not report fails} -body {
    logic_bench::figure [string map {"PASS dark_saturation\n" ""} $clean_output]
} -returnCodes error -result {case dark_saturation is reported 0 times}

test logic_bench-2.4 {a case reported twice fails} -body {
    logic_bench::figure [string map {"PASS trip_before_arming\n" "PASS trip_before_arming\nPASS trip_before_arming\n"} $clean_output]
} -returnCodes error -result {case trip_before_arming is reported 2 times}

# CONSISTENCY
test logic_bench-3.0 {a failed case with a zero count fails} -body {
    logic_bench::figure [string map {"failures = 2" "failures = 0"} $faulty_output]
} -returnCodes error -result {a case failed with failures = 0}

test logic_bench-3.1 {a count without a failed case fails} -body {
    logic_bench::figure [string map {"failures = 0" "failures = 3"} $clean_output]
} -returnCodes error -result {failures = 3 with no failed case}

cleanupTests

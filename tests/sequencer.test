package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# HELPERS
proc sequencer_tools {} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH"
        }
    }
    return ok
}

# Runs a command and returns its exit code and combined output.
proc sequencer_run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status 1
    set error [dict get $options -errorcode]
    if {[lindex $error 0] eq "CHILDSTATUS"} {
        set status [lindex $error 2]
    }
    return [list $status $output]
}

# TESTS
test sequencer-1.0 {Icarus tools are on PATH} -body {
    sequencer_tools
} -result ok

test sequencer-1.1 {sequencer testbench compiles and passes} -body {
    sequencer_tools
    set work [file join $root build work logic]
    file mkdir $work
    set image [file join $work sequencer_tb.vvp]
    file delete $image

    set sources [list \
        [file join $root tests cases sequencer_tb.sv] \
        [file join $root rtl sequencer.sv] \
        [file join $root rtl counter.sv] \
        [file join $root rtl synchroniser.sv]]
    lassign [sequencer_run iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources] status output
    if {$status != 0 || ![file exists $image]} {
        error "iverilog failed ($status):\n$output"
    }

    lassign [sequencer_run vvp -n $image] status output
    set failures [regexp -all -line {^FAIL } $output]
    set summary [regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]
    if {$status != 0 || $failures > 0 || !$summary || $failed != 0 || $passed == 0} {
        error "testbench failed (exit $status):\n$output"
    }
    set passed
} -match regexp -result {^[1-9][0-9]*$}

cleanupTests

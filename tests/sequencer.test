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

# Each case of the Icarus testbench, by the name it prints
set cases {
    normal_conversion                {a conversion counts within one clock of its interval}
    trip_one_clock_after_reset       {arming done while rst is high catches a trip one clock after it}
    trip_one_clock_after_short_reset {a trip before arming sets early and counts nothing}
    arming_after_reset               {arming that ends after rst falls is not an early trip}
    trip_before_arming               {early holds through later trips and rst clears it}
    glitch_in_blanking               {a comp glitch inside blanking is not the second trip}
    saturation                       {the counter stops at all ones}
    hold_until_reset                 {count, done and sel hold until the next rst}
    stuck_low_after_switch           {comp low after the switch sets stuck, never done, and holds the count}
    late_return_within_bound         {comp high on the last sample before the bound converts normally}
    late_return_past_bound           {comp high one clock after the bound sets stuck}
    reset_while_counting             {rst while counting clears every output and the next conversion counts}
    reset_while_blanking             {rst while blanking clears every output and the next conversion counts}
    no_unknown_after_reset           {no output is unknown after the first rst}
}

set output {}
test sequencer-1.1 {sequencer testbench compiles and runs to its summary} -body {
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
    lassign [sequencer_run iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources] status compiled
    if {$status != 0 || ![file exists $image]} {
        error "iverilog failed ($status):\n$compiled"
    }

    lassign [sequencer_run vvp -n $image] status ::output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $::output -> passed failed]} {
        error "testbench ended without its summary (exit $status):\n$::output"
    }
    if {$failed == 0 && $status != 0} {
        error "testbench exit $status with no failed case:\n$::output"
    }
    expr {$passed + $failed}
} -result [dict size $cases]

set number 0
dict for {name catches} $cases {
    test sequencer-2.[incr number] "Icarus case $name: $catches" -body {
        if {[regexp -line "^FAIL $name: (.*)\$" $output -> reason]} {
            error $reason
        }
        regexp -line "^PASS $name\$" $output
    } -result 1
}

test sequencer-3.1 {the testbench runs exactly the listed cases} -body {
    set names {}
    foreach {line name} [regexp -all -inline -line {^(?:PASS|FAIL) (\w+)} $output] {
        lappend names $name
    }
    expr {[lsort $names] eq [lsort [dict keys $cases]]}
} -result 1

cleanupTests

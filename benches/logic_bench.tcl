source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval logic_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable finished "logic_bench finished"
    variable cases {
        photocurrent_sweep
        trip_before_arming
        reset_while_counting
        stuck_low_after_switch
        dark_saturation
    }
}

# The testbench must have reached its last line, reported every case once
# and printed the failure count exactly once.
proc logic_bench::figure {text} {
    variable finished
    variable cases
    set lines [split $text \n]
    if {[lsearch -exact $lines $finished] < 0} {
        error "the testbench stopped before its end"
    }

    set matches [regexp -all -inline -line {^failures = (.*)$} $text]
    if {[llength $matches] == 0} {
        error "no failures line"
    }
    if {[llength $matches] > 2} {
        error "failures is printed more than once"
    }
    set value [lindex $matches 1]
    if {![string is entier -strict $value] || $value < 0} {
        error "failures is not a count: $value"
    }

    set failed 0
    foreach name $cases {
        set reports [regexp -all -inline -line "^(PASS|FAIL) ${name}(:.*)?\$" $text]
        if {[llength $reports] != 3} {
            error "case $name is reported [expr {[llength $reports] / 3}] times"
        }
        if {[lindex $reports 1] eq "FAIL"} {
            incr failed
        }
    }
    if {[regexp -line {^FAIL } $text] && $value == 0} {
        error "a case failed with failures = 0"
    }
    if {$failed == 0 && $value > 0} {
        error "failures = $value with no failed case"
    }
    return $value
}

proc logic_bench::main {} {
    variable here
    variable root

    set sources [list [file join $here logic_bench.sv]]
    foreach module {channel_model pixel_model} {
        lappend sources [file join $root model $module.sv]
    }
    foreach module {sequencer counter synchroniser} {
        lappend sources [file join $root rtl $module.sv]
    }

    # The parameter file holds round design values written for this
    # testbench, not figures characterised at a corner. Its reset level of
    # 0.65 V sits just above vref1 to keep the dark conversion short.
    set parameters [file join $root tests cases logic_parameters.txt]
    if {![file isfile $parameters]} {
        error "no parameter file $parameters"
    }
    set output [icarus::simulate [icarus::folder $root logic_bench] logic_bench $sources \
                    +parameters=$parameters +noise_seed=1 +mismatch_seed=1]
    puts "failures = [figure $output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}

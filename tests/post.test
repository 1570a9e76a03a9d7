package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases channel.tcl]

set folder [makeDirectory post_cases]

# Runs a bench's post script from the project's root on the raw files of
# one folder, as signoff does, and returns its exit code and its output.
proc post {bench runs vdd} {
    set here [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $runs
    set ::env(SIGNOFF_VDD) $vdd
    try {
        set code [catch {exec [info nameofexecutable] benches/$bench.tcl 2>@1} output options]
    } finally {
        cd $here
    }
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
    }
    list $code $output
}

# Exit code and figures within 0.01 of the expected ones, names in order.
proc printed {expected actual} {
    lassign $actual code output
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return 0
        }
        lappend figures $name $value
    }
    if {$code != [lindex $expected 0] || [llength $figures] != [llength $expected] - 1} {
        return 0
    }
    foreach {name want} [lrange $expected 1 end] {got_name got} $figures {
        if {$name ne $got_name || ![string is double -strict $got] || abs($got - $want) > 0.01} {
            return 0
        }
    }
    return 1
}
customMatch printed printed

proc case {name} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

set first 3.0004e-6
set second 5.4004e-6
set slope $channel::slope

# CONVERSION
test conversion-1 {conversion prints the figures of its run} -body {
    set runs [case conversion]
    channel::write [file join $runs conversion.raw] [list $first $second] -code 121
    post conversion $runs 1.8
} -match printed -result {0 interval_ns 2400 count 121 count_error_lsb 1 pd_reset_v 1 first_trip_ns 1000}

test conversion-2 {stuck gives no figure and a reason} -body {
    set runs [case stuck]
    channel::write [file join $runs conversion.raw] [list $first] -stuck 1 -done 0
    post conversion $runs 1.8
} -match glob -result {0 {no figure: stuck is set*}}

test conversion-3 {a missing raw file fails} -body {
    lindex [post conversion [case missing] 1.8] 0
} -result 1

# KICKBACK
# +3 mV at the trip, -8 mV at the switch and the slope falling to 0.8 of
# itself there. pd departs most, by -7.784 mV, 5.5 ns after the switch,
# where the step has settled and the bend has not yet grown.
test kickback-1 {kickback prints each step under its own name} -body {
    set runs [case kickback]
    set pd [string map [list SLOPE $slope] {
        $t < 2e-6 ? 1.0 : 1.0 + SLOPE * ($t - 2e-6)
        + ($t > 3000.5e-9 ? 3e-3 * (1.0 - exp(-($t - 3000.5e-9) / 1e-9)) : 0.0)
        + ($t > 3046.5e-9 ? -8e-3 * (1.0 - exp(-($t - 3046.5e-9) / 1e-9)) : 0.0)
        + ($t > 3046.5e-9 ? -0.2 * SLOPE * ($t - 3046.5e-9) : 0.0)
    }]
    channel::write [file join $runs kickback.raw] [list $first $second] -pd $pd
    post kickback $runs 1.8
} -match printed -result {0 trip_mv 3 switch_mv 8 trip_signed_mv 3 switch_signed_mv -8
    switch_after_trip_ns 46 switch_peak_signed_mv -7.784 switch_slope_change_pct -20}

# POWER
test power-1 {power prints the average over the conversion at the corner's supply} -body {
    set runs [case power]
    channel::write [file join $runs power.raw] [list $first $second] \
        -supply {$t >= 4.0e-6 && $t < 4.5e-6 ? -22e-6 : -5e-6}
    post power $runs 1.62
} -match printed -result {0 analog_uw 12.15 analog_ua 7.5}

# RESET REJECTION
proc rejection_runs {name nominal lowered args} {
    set runs [case $name]
    channel::write [file join $runs $nominal.raw] [list $::first $::second]
    channel::write [file join $runs $lowered.raw] {2.9004e-6 5.3244e-6} -reset 0.88 {*}$args
    return $runs
}

test rejection-1 {reset rejection prints each run's early from its raw file} -body {
    post reset_rejection [rejection_runs rejection nominal lowered] 1.8
} -match printed -result {0
    pd_reset_nominal_v 1 first_trip_nominal_ns 1000 interval_nominal_ns 2400 early_nominal 0 stuck_nominal 0
    pd_reset_lowered_v 0.88 first_trip_lowered_ns 900 interval_lowered_ns 2424 early_lowered 0 stuck_lowered 0
    drop_mv 120 shift_pct 1}

test rejection-2 {a lowered run without early fails} -body {
    lindex [post reset_rejection [rejection_runs no_early nominal lowered -omit v(early)] 1.8] 0
} -result 1

test rejection-3 {runs written under each other's names give no figure} -body {
    post reset_rejection [rejection_runs exchanged lowered nominal] 1.8
} -match glob -result {0 {no figure: pd at rst fall is -120.0 mV lower*}}

# LINEARITY
test linearity-1 {linearity reads each current's run} -body {
    set runs [case linearity]
    foreach current {1 2 5 10} stop {31e-6 17e-6 8.5e-6 5.6e-6} product {28.0 28.28 28.56 28.14} {
        set interval [expr {$product * 1e-15 / ($current * 1e-9)}]
        channel::write [file join $runs linearity_${current}nA.raw] \
            [list 2.5004e-6 [expr {2.5004e-6 + $interval}]] -stop $stop
    }
    post linearity $runs 1.8
} -match printed -result {0 interval_1na_ns 28000 interval_2na_ns 14140 interval_5na_ns 5712
    interval_10na_ns 2814 deviation_pct 2}

# MISMATCH
# The run folder holds the netlist and the tail units of the figures test,
# 510 nA in all.
proc mismatch_case {name args} {
    set runs [case $name]
    channel::write [file join $runs mismatch.raw] {4.0124e-6 6.0204e-6} -stop 6.2e-6 \
        -pd {$t < 2e-6 ? 1.0 : 1.0 - 0.2e6 * ($t - 2e-6)}
    foreach {file copy} {tail_netlist.spice cells.spice tail_units.txt tail_units.txt} {
        if {$copy ni $args} {
            file copy [file join $::root tests cases $file] [file join $runs $copy]
        }
    }
    return $runs
}

test mismatch-1 {mismatch prints the intervals, each trip's offset and delay, and the tail current} -body {
    post mismatch [mismatch_case mismatch] 1.8
} -match printed -result {0 interval_ns 2008 single_interval_ns 2012 trip1_offset_mv -2.5
    trip1_delay_ns 12.5 trip2_offset_mv -4.1 trip2_delay_ns 20.5 tail_ua 0.51}

test mismatch-2 {a run without its tail units fails} -body {
    lindex [post mismatch [mismatch_case no_units tail_units.txt] 1.8] 0
} -result 1

test mismatch-3 {a run without its netlist fails} -body {
    lindex [post mismatch [mismatch_case no_netlist cells.spice] 1.8] 0
} -result 1

cleanupTests

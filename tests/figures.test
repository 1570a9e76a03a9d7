package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root tests cases channel.tcl]

set folder [makeDirectory figures_cases]

# Each expected value within its own tolerance: a list of name, value and
# tolerance triples against the figures' dictionary, names in order.
proc figures_near {expected actual} {
    if {[llength $expected] / 3 != [dict size $actual]} {
        return 0
    }
    foreach {name want tolerance} $expected {got_name got} $actual {
        if {$name ne $got_name || ![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch figures figures_near

proc run {name falls args} {
    conversion::read [channel::write [file join $::folder $name.raw] $falls {*}$args] 1.8
}

# Falls land between grid points, so each crossing is 0.5 ns after the grid
# point before it: 3000.5 ns and 5400.5 ns here, and rst falls at 2000.5 ns.
set first 3.0004e-6
set second 5.4004e-6

# CONVERSION
test conversion-1 {figures of a 2400 ns conversion counted as 120} -body {
    figures::conversion [run plain [list $first $second]]
} -match figures -result {
    interval_ns 2400.0 1e-6
    count 120 0
    count_error_lsb 0.0 1e-9
    pd_reset_v 1.0 1e-3
    first_trip_ns 1000.0 1e-6
}

test conversion-2 {a count one short reads one LSB} -body {
    dict filter [figures::conversion [run short [list $first $second] -code 119]] key count_error_lsb
} -match figures -result {count_error_lsb 1.0 1e-9}

# KICKBACK
# Steps that settle in 1 ns at the trip (3000.5 ns) and at the sel crossing
# (3046.5 ns), on a pixel slope of 10 nA on 60 fF.
proc kicked_run {name trip switch} {
    set pd [string map [list TRIP $trip SWITCH $switch SLOPE $channel::slope] {
        $t < 2e-6 ? 1.0 : 1.0 + SLOPE * ($t - 2e-6)
        + ($t > 3000.5e-9 ? TRIP * (1.0 - exp(-($t - 3000.5e-9) / 1e-9)) : 0.0)
        + ($t > 3046.5e-9 ? SWITCH * (1.0 - exp(-($t - 3046.5e-9) / 1e-9)) : 0.0)
    }]
    run $name [list $::first $::second] -pd $pd
}

test kickback-1 {+3 mV at the trip and -8 mV at the switch} -body {
    figures::kickback [kicked_run up_down 3e-3 -8e-3] 1.8
} -match figures -result {
    trip_mv 3.0 0.01
    switch_mv 8.0 0.01
    trip_signed_mv 3.0 0.01
    switch_signed_mv -8.0 0.01
    switch_after_trip_ns 46.0 1e-6
    switch_peak_signed_mv -8.0 0.01
    switch_slope_change_pct 0.0 0.01
}

test kickback-2 {-8 mV at the trip and +3 mV at the switch} -body {
    figures::kickback [kicked_run down_up -8e-3 3e-3] 1.8
} -match figures -result {
    trip_mv 8.0 0.01
    switch_mv 3.0 0.01
    trip_signed_mv -8.0 0.01
    switch_signed_mv 3.0 0.01
    switch_after_trip_ns 46.0 1e-6
    switch_peak_signed_mv 3.0 0.01
    switch_slope_change_pct 0.0 0.01
}

test kickback-3 {a clean ramp reads zero everywhere} -body {
    figures::kickback [kicked_run clean 0 0] 1.8
} -match figures -result {
    trip_mv 0.0 0.01
    switch_mv 0.0 0.01
    trip_signed_mv 0.0 0.01
    switch_signed_mv 0.0 0.01
    switch_after_trip_ns 46.0 1e-6
    switch_peak_signed_mv 0.0 0.01
    switch_slope_change_pct 0.0 0.01
}

test kickback-4 {a run without sel fails} -body {
    figures::kickback [run no_sel [list $first $second] -omit v(sel)] 1.8
} -returnCodes error -match glob -result {no vector "v(sel)"*}

# POWER
# rst falls at 2000.5 ns and the second trip is at 5400.5 ns, a 3400 ns
# window.
test power-1 {5 uA drawn at 1.8 V} -body {
    figures::power [run steady [list $first $second] -supply -5e-6] 1.8
} -match figures -result {analog_uw 9.0 1e-6 analog_ua 5.0 1e-6}

test power-2 {the same current at 1.62 V} -body {
    figures::power [run steady_low [list $first $second] -supply -5e-6] 1.62
} -match figures -result {analog_uw 8.1 1e-6 analog_ua 5.0 1e-6}

test power-3 {current during rst and after the second trip is left out} -body {
    figures::power [run outside [list $first $second] \
        -supply {$t < 2e-6 || $t > 5.5e-6 ? -50e-6 : -5e-6}] 1.8
} -match figures -result {analog_uw 9.0 1e-6 analog_ua 5.0 1e-6}

test power-4 {17 uA more for 500 ns of the window adds 2.5 uA} -body {
    figures::power [run pulse [list $first $second] \
        -supply {$t >= 4.0e-6 && $t < 4.5e-6 ? -22e-6 : -5e-6}] 1.8
} -match figures -result {analog_uw 13.5 1e-6 analog_ua 7.5 1e-6}

test power-5 {a run without the supply current fails} -body {
    figures::power [run no_supply [list $first $second] -omit i(vdd)] 1.8
} -returnCodes error -match glob -result {no vector "i(vdd)"*}

# RESET REJECTION
# The lowered run starts 120 mV lower, trips 100 ns sooner and converts
# over 2424 ns, 1% longer.
set nominal [run nominal [list $first $second]]
set lowered [run lowered {2.9004e-6 5.3244e-6} -reset 0.88]

test rejection-1 {figures of a 120 mV drop and a 1% shift} -body {
    figures::reset_rejection $nominal $lowered
} -match figures -result {
    pd_reset_nominal_v 1.0 1e-3
    first_trip_nominal_ns 1000.0 1e-6
    interval_nominal_ns 2400.0 1e-6
    early_nominal 0 0
    stuck_nominal 0 0
    pd_reset_lowered_v 0.88 1e-3
    first_trip_lowered_ns 900.0 1e-6
    interval_lowered_ns 2424.0 1e-6
    early_lowered 0 0
    stuck_lowered 0 0
    drop_mv 120.0 1e-6
    shift_pct 1.0 1e-6
}

test rejection-2 {the runs exchanged are refused} -body {
    figures::reset_rejection $lowered $nominal
} -returnCodes error -match glob -result {no figure: pd at rst fall is -120.0 mV lower*}

test rejection-3 {the nominal run against itself is refused} -body {
    figures::reset_rejection $nominal $nominal
} -returnCodes error -match glob -result {no figure: pd at rst fall is 0.0 mV lower*}

test rejection-4 {early comes from the run, so a run without it fails} -body {
    figures::reset_rejection $nominal [dict remove $lowered early]
} -returnCodes error -result {run has no early}

# LINEARITY
# Products of interval and current of 28.0, 28.28, 28.56 and 28.14 fC.
proc linearity_runs {pairs} {
    set runs [dict create]
    foreach {current interval} $pairs {
        dict set runs $current [dict create interval $interval]
    }
    return $runs
}

test linearity-1 {a product 2% above the smallest} -body {
    figures::linearity [linearity_runs {1 28.0e-6 2 14.14e-6 5 5.712e-6 10 2.814e-6}]
} -match figures -result {
    interval_1na_ns 28000.0 1e-6
    interval_2na_ns 14140.0 1e-6
    interval_5na_ns 5712.0 1e-6
    interval_10na_ns 2814.0 1e-6
    deviation_pct 2.0 1e-6
}

test linearity-2 {the same runs in the other order} -body {
    dict filter [figures::linearity [linearity_runs {10 2.814e-6 5 5.712e-6 2 14.14e-6 1 28.0e-6}]] key deviation_pct
} -match figures -result {deviation_pct 2.0 1e-6}

test linearity-3 {intervals given to the wrong currents change the answer} -body {
    dict filter [figures::linearity [linearity_runs {1 2.814e-6 2 14.14e-6 5 5.712e-6 10 28.0e-6}]] key deviation_pct
} -match figures -result {deviation_pct 9850.25 0.01}

test linearity-4 {a garbled current fails} -body {
    figures::linearity [linearity_runs {1 28.0e-6 2nA 14.14e-6}]
} -returnCodes error -match glob -result {not a finite number*}

test linearity-5 {a run without its interval fails} -body {
    figures::linearity [dict create 1 [dict create interval 28.0e-6] 2 [dict create]]
} -returnCodes error -result {run has no interval}

# MISMATCH
# pd falls at 0.2 mV/ns from 1 V and crosses 0.6 V at 4000 ns and 0.2 V at
# 6000 ns. comp falls 12.5 ns and 20.5 ns after those crossings, and the
# reference moves to 0.2 V 46 ns after the first.
test mismatch-1 {trip offsets and delays against each reference} -body {
    figures::mismatch [run mismatch {4.0124e-6 6.0204e-6} -stop 6.2e-6 \
        -pd {$t < 2e-6 ? 1.0 : 1.0 - 0.2e6 * ($t - 2e-6)}]
} -match figures -result {
    interval_ns 2008.0 1e-6
    single_interval_ns 2012.0 1e-6
    trip1_offset_mv -2.5 1e-6
    trip1_delay_ns 12.5 1e-6
    trip2_offset_mv -4.1 1e-6
    trip2_delay_ns 20.5 1e-6
}

# TAIL CURRENT
# The case netlist's channel holds three tail units, x3, x7 and x12 (the
# last on a continued line), beside the vbp diode, its dummy, a load gated
# from another net, a shorted dummy, pair devices and a unit of another
# subcircuit. The units file lists 160, 170 and 180 nA.
set tail_netlist [file join $root tests cases tail_netlist.spice]
set tail_units [file join $root tests cases tail_units.txt]

proc units_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc tail {units {subcircuit channel} {net xcomparator_x1_tail}} {
    figures::tail_current $units $::tail_netlist $subcircuit $net
}

test tail-1 {three units sum to 510 nA} -body {
    format %.6g [expr {[tail $tail_units] * 1e9}]
} -result 510

test tail-2 {names in either case and in any order} -body {
    format %.6g [expr {[tail [units_file either "X12 1.8e-7\nx3 1.6e-7\nX7 1.7e-7\n"]] * 1e9}]
} -result 510

test tail-3 {a unit left out fails and is named} -body {
    tail [units_file short "x3 1.6e-7\nx7 1.7e-7\n"]
} -returnCodes error -match glob -result {*missing x12, not tail units {}}

test tail-4 {the vbp diode in place of a unit fails} -body {
    tail [units_file diode "x3 1.6e-7\nx7 1.7e-7\nx5 1.8e-7\n"]
} -returnCodes error -match glob -result {*missing x12, not tail units x5}

test tail-5 {a garbled current fails} -body {
    tail [units_file garbled "x3 1.6e-7\nx7 1,7e-7\nx12 1.8e-7\n"]
} -returnCodes error -match glob -result {*unreadable unit line "x7 1,7e-7"}

test tail-6 {a negative current fails} -body {
    tail [units_file negative "x3 1.6e-7\nx7 -1.7e-7\nx12 1.8e-7\n"]
} -returnCodes error -match glob -result {*unreadable unit line "x7 -1.7e-7"}

test tail-7 {a unit listed twice fails} -body {
    tail [units_file twice "x3 1.6e-7\nx7 1.7e-7\nx12 1.8e-7\nx7 1.7e-7\n"]
} -returnCodes error -match glob -result {*unit x7 appears twice}

test tail-8 {a missing units file fails} -body {
    tail [file join $folder no_units.txt]
} -returnCodes error -match glob -result {*no_units.txt not found}

test tail-9 {a netlist without the subcircuit fails} -body {
    tail $tail_units comparator
} -returnCodes error -match glob -result {*holds no subcircuit comparator}

test tail-10 {another tail net finds no unit} -body {
    tail $tail_units channel xcomparator_x1_dn
} -returnCodes error -match glob -result {channel in * has no tail unit on xcomparator_x1_dn}

# PRINTING
test print-1 {figures print in order, one a line} -body {
    figures::print [dict create b_mv 2.5 a_ns 1000]
} -output "b_mv = 2.5\na_ns = 1000\n"

test print-2 {a figure that is not a number fails} -body {
    figures::print [dict create b_mv 2.5 a_ns {}]
} -output "b_mv = 2.5\n" -returnCodes error -match glob -result {figure a_ns is not a finite number*}

cleanupTests

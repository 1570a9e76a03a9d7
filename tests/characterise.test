package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
source [file join $root tests cases rawgen.tcl]

set folder [makeDirectory characterise_cases]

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

# SYNTHETIC CHANNEL
# Q_fixed of 40 fF plus a 5 fF/V bend, and an input charge that steps by
# 1 fC around x = 0 and is flat beyond the table.
proc fixed {v} {
    expr {40e-15 * $v + 2.5e-15 * $v * $v}
}
set inputTable {}
foreach x [characterise::Grid -0.4 0.6 0.002] {
    lappend inputTable [list $x [expr {0.5e-15 * tanh($x / 0.05)}]]
}
set inputTable [characterise::Table [lmap row $inputTable {lindex $row 0}] \
                    [lmap row $inputTable {lindex $row 1}] 0.0]
set grid [characterise::Grid 0.1 1.4 0.005]

# Charge of one reference run with an arbitrary constant and an optional
# extra term in $v
proc run_charge {vsel constant {extra 0.0}} {
    set charges {}
    foreach v $::grid {
        lappend charges [expr {[fixed $v] + [characterise::lookup $::inputTable [expr {$v - $vsel}]]
                               + $constant + [apply [list v [list expr $extra]] $v]}]
    }
    return $charges
}

proc table_value {table v} {
    characterise::lookup $table $v
}

# GRID
test grid-1 {fixed-charge grid from 0.1 to 1.4 V by 5 mV} -body {
    set grid [characterise::Grid 0.1 1.4 0.005]
    list [llength $grid] [lindex $grid 0] [lindex $grid 1] [lindex $grid end]
} -result {261 0.1 0.105 1.4}

test grid-2 {reversed grid is an error} -body {
    characterise::Grid 1.4 0.1 0.005
} -returnCodes error -match glob -result {*empty*}

# CHARGE INTEGRATION
test integrate-1 {2 nA for 1 us on uneven steps gives 2 fC} -body {
    set time {0 0.1e-6 0.15e-6 0.7e-6 1e-6}
    lindex [characterise::integrate $time {2e-9 2e-9 2e-9 2e-9 2e-9}] end
} -match near -result {2e-15 1e-24}

test integrate-2 {current rising linearly from 0 to 4 nA over 1 us gives 2 fC} -body {
    lassign [rawgen::sample 0 1e-6 1e-8 {4e-9 * $t / 1e-6}] time current
    lindex [characterise::integrate $time $current] end
} -match near -result {2e-15 1e-24}

test integrate-3 {NaN in the current fails} -body {
    characterise::integrate {0 1e-6 2e-6} {1e-9 NaN 1e-9}
} -returnCodes error -match glob -result {*not a finite number*}

# A 50 fF node ramped down at 0.1 V/us from 1.5 V after a 0.5 us hold: ngspice
# gives +5 nA into the source's positive terminal.
proc ramp_run {capacitance} {
    set slope 1e5
    lassign [rawgen::sample 0 15.5e-6 5e-9 {$t < 0.5e-6 ? 1.5 : 1.5 - 1e5 * ($t - 0.5e-6)}] time pd
    set current [lmap t $time {expr {$t < 0.5e-6 ? 0.0 : $capacitance * $slope}}]
    list $time $pd $current
}

test charge-curve-1 {50 fF between 0.6 and 0.2 V holds 20 fC, higher at 0.6 V} -body {
    lassign [ramp_run 50e-15] time pd current
    set charges [characterise::charge_curve $time $pd $current {0.2 0.6} 0.5e-6]
    expr {[lindex $charges 1] - [lindex $charges 0]}
} -match near -result {20e-15 1e-21}

test charge-curve-2 {pd that turns back up is an error} -body {
    lassign [ramp_run 50e-15] time pd current
    lset pd 1000 [expr {[lindex $pd 999] + 0.01}]
    characterise::charge_curve $time $pd $current {0.2 0.6} 0.5e-6
} -returnCodes error -match glob -result {*not strictly monotonic*}

test charge-curve-3 {grid outside the ramp is an error} -body {
    lassign [ramp_run 50e-15] time pd current
    characterise::charge_curve $time $pd $current {0.2 1.6} 0.5e-6
} -returnCodes error -match glob -result {*outside the record*}

# TABLES
test lookup-1 {end segments extended beyond both ends} -body {
    set table {{0.0 1.0} {1.0 3.0} {2.0 4.0}}
    list [characterise::lookup $table -1.0] [characterise::lookup $table 0.25] \
        [characterise::lookup $table 1.5] [characterise::lookup $table 3.0]
} -match near -result {-1.0 1.5 3.5 5.0 1e-12}

test lookup-2 {table of one row fails} -body {
    characterise::lookup {{0.0 1.0}} 0.5
} -returnCodes error -match glob -result {*too short*}

test table-1 {zero at the origin} -body {
    lmap row [characterise::Table {-0.1 0.0 0.1} {5.0 7.0 10.0} 0.0] {lindex $row 1}
} -match near -result {-2.0 0.0 3.0 1e-12}

test clip-1 {rows inside the range only} -body {
    characterise::clip {{-0.4 1} {-0.1 2} {0.3 3} {0.6 4} {0.7 5}} -0.1 0.6
} -result {{-0.1 2} {0.3 3} {0.6 4}}

test worst-1 {largest magnitude keeps its sign} -body {
    list [characterise::worst {1.0 -3.0 2.0}] [characterise::worst {-1.0 3.0 -2.0}]
} -result {-3.0 3.0}

test worst-2 {of two equal magnitudes the first is kept} -body {
    list [characterise::worst {2.0 -2.0}] [characterise::worst {-2.0 2.0}]
} -result {2.0 -2.0}

test sigma-1 {sample sigma of 1 2 3 4} -body {
    characterise::sigma {1 2 3 4}
} -match near -result {1.2909944 1e-7}

test sigma-2 {one sample has no sigma} -body {
    characterise::sigma {1}
} -returnCodes error -match glob -result {*at least 2*}

# FIXED CHARGE
test fixed-1 {separable runs give Q_fixed back whatever their constants} -body {
    set result [characterise::fixed_charge $grid [run_charge 0.6 3e-15] [run_charge 0.2 -7e-15] \
                    $inputTable 0.6 0.2]
    set table [dict get $result table]
    list [table_value $table 0.1] \
        [expr {[table_value $table 0.6] - [table_value $table 0.2]}] \
        [expr {[table_value $table 1.4] - [table_value $table 0.6]}] \
        [dict get $result mismatch]
} -match near -result [list 0.0 [expr {[fixed 0.6] - [fixed 0.2]}] [expr {[fixed 1.4] - [fixed 0.6]}] 0.0 1e-20]

test fixed-2 {sel-low run is taken at and above vref1 only} -body {
    set low [run_charge 0.6 0.0 {$v > 0.6 ? 1e-15 * ($v - 0.6) : 0.0}]
    set table [dict get [characterise::fixed_charge $grid $low [run_charge 0.2 0.0] $inputTable 0.6 0.2] table]
    list [expr {[table_value $table 1.0] - [table_value $table 0.6]}] \
        [expr {[table_value $table 0.6] - [table_value $table 0.2]}]
} -match near -result [list [expr {[fixed 1.0] - [fixed 0.6] + 0.4e-15}] [expr {[fixed 0.6] - [fixed 0.2]}] 1e-20]

test fixed-3 {sel-high run is taken below vref1 only} -body {
    set high [run_charge 0.2 0.0 {$v > 0.6 ? 1e-15 * ($v - 0.6) : 0.5e-15 * (0.6 - $v)}]
    set table [dict get [characterise::fixed_charge $grid [run_charge 0.6 0.0] $high $inputTable 0.6 0.2] table]
    list [expr {[table_value $table 1.0] - [table_value $table 0.6]}] \
        [expr {[table_value $table 0.6] - [table_value $table 0.2]}]
} -match near -result [list [expr {[fixed 1.0] - [fixed 0.6]}] [expr {[fixed 0.6] - [fixed 0.2] - 0.2e-15}] 1e-20]

test fixed-4 {sel-low run above the sel-high one below vref1 gives a positive mismatch} -body {
    set low [run_charge 0.6 0.0 {$v < 0.6 ? 0.1e-15 * (0.6 - $v) / 0.35 : 0.0}]
    dict get [characterise::fixed_charge $grid $low [run_charge 0.2 0.0] $inputTable 0.6 0.2] mismatch
} -match near -result {0.1e-15 1e-20}

test fixed-5 {sel-high run above the sel-low one below vref1 gives a negative mismatch} -body {
    set high [run_charge 0.2 0.0 {$v < 0.6 ? 0.1e-15 * (0.6 - $v) / 0.35 : 0.0}]
    dict get [characterise::fixed_charge $grid [run_charge 0.6 0.0] $high $inputTable 0.6 0.2] mismatch
} -match near -result {-0.1e-15 1e-20}

test fixed-6 {run shorter than the grid fails} -body {
    characterise::fixed_charge $grid [lrange [run_charge 0.6 0.0] 1 end] [run_charge 0.2 0.0] $inputTable 0.6 0.2
} -returnCodes error -match glob -result {*do not match the grid*}

test capacitance-1 {slope of 45 fF at 0.6 V} -body {
    characterise::capacitance $grid [lmap v $grid {expr {45e-15 * $v}}] 0.6 0.01
} -match near -result {45e-15 1e-21}

# TRIP
# pd falls at 1e5 V/s through 0.6 V at 1 us, vsel sits at 0.6 V with a
# 1 mV kick after 1.2 us, and comp falls through 0.9 V at 1.05 us.
proc trip_run {} {
    lassign [rawgen::sample 0 2e-6 1e-9 {0.7 - 1e5 * $t}] time pd
    set vsel [lmap t $time {expr {$t < 1.2e-6 ? 0.6 : 0.601}}]
    set comp [lmap t $time {expr {$t < 1.04e-6 ? 1.8 : ($t < 1.06e-6 ? 1.8 - 1.8 * ($t - 1.04e-6) / 20e-9 : 0.0)}}]
    list $time $pd $vsel $comp
}

test apparent-1 {pd less vsel at the comp fall, 5 mV below} -body {
    characterise::apparent_trip {*}[trip_run] 1.8
} -match near -result {-5e-3 1e-9}

test apparent-2 {comp that starts low fails} -body {
    lassign [trip_run] time pd vsel comp
    characterise::apparent_trip $time $pd $vsel [lmap value $comp {expr {1.8 - $value}}] 1.8
} -returnCodes error -match glob -result {*not high*}

test apparent-3 {comp that never falls fails} -body {
    lassign [trip_run] time pd vsel comp
    characterise::apparent_trip $time $pd $vsel [lmap value $comp {expr {1.8}}] 1.8
} -returnCodes error -match glob -result {*found 0*}

# Offset 2 mV and lag 1e-5 V per sqrt(V/s) at slopes of 1e4 and 1e5 V/s
proc apparent {slope} {
    expr {2e-3 - 1e-5 * sqrt($slope)}
}

test trip-fit-1 {offset and lag from two slopes} -body {
    characterise::trip_fit 1e4 [apparent 1e4] 1e5 [apparent 1e5]
} -match near -result {2e-3 1e-5 1e-12}

test trip-fit-2 {slopes in the other order give the same fit} -body {
    characterise::trip_fit 1e5 [apparent 1e5] 1e4 [apparent 1e4]
} -match near -result {2e-3 1e-5 1e-12}

test trip-fit-3 {a trip that comes earlier at the faster slope gives a negative lag} -body {
    lindex [characterise::trip_fit 1e4 -1e-3 1e5 1e-3] 1
} -match near -result [list [expr {-2e-3 / (sqrt(1e5) - sqrt(1e4))}] 1e-12]

test trip-fit-4 {equal slopes fail} -body {
    characterise::trip_fit 1e4 1e-3 1e4 2e-3
} -returnCodes error -match glob -result {*equal slopes*}

test trip-fit-5 {a signed slope fails} -body {
    characterise::trip_fit -1e4 1e-3 1e5 2e-3
} -returnCodes error -match glob -result {*positive*}

# RECOVERY
proc recovery_run {start} {
    lassign [rawgen::sample 0 200e-9 0.01e-9 {$t < 100e-9 ? 0.0 : ($t < 100.1e-9 ? 1.8 * ($t - 100e-9) / 0.1e-9 : 1.8)}] time sel
    set comp [lmap t $time {expr {$t < 102e-9 ? $start : ($t < 103e-9 ? $start + (1.8 - $start) * ($t - 102e-9) / 1e-9 : 1.8)}}]
    list $time $sel $comp
}

test recovery-1 {comp rises through 0.9 V 2.45 ns after sel} -body {
    characterise::recovery {*}[recovery_run 0.0] 1.8
} -match near -result {2.45e-9 1e-13}

test recovery-2 {comp high before sel fails} -body {
    characterise::recovery {*}[recovery_run 1.8] 1.8
} -returnCodes error -match glob -result {*not low*}

test recovery-3 {comp that stays low fails} -body {
    lassign [recovery_run 0.0] time sel comp
    characterise::recovery $time $sel [lmap value $comp {expr {0.0}}] 1.8
} -returnCodes error -match glob -result {*never rose*}

# RESET LEVEL
# rst falls through 0.9 V at 2.001 us. pd is 1.2 V in reset, starts at
# 1.1 V and falls at 1e5 V/s, with a 5 mV kick that has died out by 100 ns.
proc reset_run {} {
    lassign [rawgen::sample 0 2.8e-6 1e-9 {$t < 2e-6 ? 1.8 : ($t < 2.002e-6 ? 1.8 * (2.002e-6 - $t) / 2e-9 : 0.0)}] time rst
    set pd [lmap t $time {expr {$t < 2.001e-6 ? 1.2
        : 1.1 - 1e5 * ($t - 2.001e-6) - 5e-3 * exp(-($t - 2.001e-6) / 10e-9)}}]
    list $time $pd $rst
}

test reset-1 {line after rst falls, taken back to the fall} -body {
    characterise::reset_level {*}[reset_run] 1.8
} -match near -result {1.1 1e-6}

test reset-2 {record that ends inside the fit window fails} -body {
    lassign [reset_run] time pd rst
    characterise::reset_level [lrange $time 0 2400] [lrange $pd 0 2400] [lrange $rst 0 2400] 1.8
} -returnCodes error -match glob -result {*outside the record*}

# PARAMETER FILE
proc parameters {} {
    dict create \
        fixed_charge {{0.1 0.0} {0.105 2.1e-16} {1.4 5.9e-14}} \
        input_charge {{-0.1 -5.3e-16} {0.0 0.0} {0.6 2.8e-16}} \
        leakage {{0.1 -4.2e-16} {1.4 6.5e-16}} \
        reset_level {{1e-9 1.132} {1e-8 1.074}} \
        trip_offset_1 1.91e-3 trip_lag_1 2.3e-5 trip_offset_2 1.86e-3 trip_lag_2 2.2e-5 \
        recovery_delay 5.15e-10 noise_1 4.7e-4 noise_2 4.5e-4
}

proc write_text {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test parameters-1 {written lines in the contract's order} -body {
    set path [characterise::write_parameters [file join $folder order.txt] [parameters]]
    lmap line [split [string trim [read_text $path]] \n] {lindex $line 0}
} -result {fixed_charge fixed_charge fixed_charge input_charge input_charge input_charge leakage leakage reset_level reset_level trip_offset_1 trip_lag_1 trip_offset_2 trip_lag_2 recovery_delay noise_1 noise_2}

test parameters-2 {numbers in %.9g} -body {
    set path [characterise::write_parameters [file join $folder format.txt] \
                  [dict replace [parameters] trip_offset_1 [expr {1.0 / 3.0}]]]
    lsearch -inline [split [read_text $path] \n] trip_offset_1*
} -result {trip_offset_1 0.333333333}

test parameters-3 {round trip} -body {
    set path [characterise::write_parameters [file join $folder round.txt] \
                  [dict merge [parameters] {sigma_fixed_charge 4.8e-4 sigma_trip_offset_1 4.2e-3 sigma_offset_difference 1.3e-4 sigma_reset_level 1.4e-3}]]
    set back [characterise::read_parameters $path]
    list [dict get $back trip_lag_2] [lindex [dict get $back fixed_charge] 2 1] \
        [lindex [dict get $back leakage] 0 1] [dict get $back sigma_reset_level] [dict size $back]
} -match near -result {2.2e-5 5.9e-14 -4.2e-16 1.4e-3 15 1e-22}

test parameters-4 {NaN is not written} -body {
    characterise::write_parameters [file join $folder nan.txt] [dict replace [parameters] noise_1 NaN]
} -returnCodes error -match glob -result {*not a finite number*}

test parameters-5 {missing table is not written} -body {
    characterise::write_parameters [file join $folder missing.txt] [dict remove [parameters] leakage]
} -returnCodes error -match glob -result {*no leakage*}

test parameters-6 {table keys that do not ascend are not written} -body {
    characterise::write_parameters [file join $folder descending.txt] \
        [dict replace [parameters] reset_level {{1e-8 1.074} {1e-9 1.132}}]
} -returnCodes error -match glob -result {*not ascending*}

test parameters-7 {three sigmas of four are not written} -body {
    characterise::write_parameters [file join $folder sigmas.txt] \
        [dict merge [parameters] {sigma_fixed_charge 1e-3 sigma_trip_offset_1 1e-3 sigma_reset_level 1e-3}]
} -returnCodes error -match glob -result {*3 of the 4*}

proc good_text {} {
    read_text [characterise::write_parameters [file join $::folder good.txt] [parameters]]
}

test read-1 {garbled number fails} -body {
    characterise::read_parameters [write_text garbled.txt [string map {{noise_1 0.00047} {noise_1 0.00047x}} [good_text]]]
} -returnCodes error -match glob -result {*noise_1 needs one finite number*}

test read-2 {NaN in a table fails} -body {
    characterise::read_parameters [write_text nan_row.txt [string map {{leakage 1.4 6.5e-16} {leakage 1.4 nan}} [good_text]]]
} -returnCodes error -match glob -result {*not a finite number*}

test read-3 {missing entry fails} -body {
    set lines [lsearch -all -inline -not [split [string trimright [good_text] \n] \n] recovery_delay*]
    characterise::read_parameters [write_text short.txt "[join $lines \n]\n"]
} -returnCodes error -match glob -result {*no recovery_delay*}

test read-4 {blank line fails} -body {
    characterise::read_parameters [write_text blank.txt [string map {"noise_1" "\nnoise_1"} [good_text]]]
} -returnCodes error -match glob -result {*unreadable line*}

test read-5 {table rows that are not consecutive fail} -body {
    set text [good_text]
    characterise::read_parameters [write_text apart.txt "$text[lindex [split $text \n] 0]\n"]
} -returnCodes error -match glob -result {*not consecutive*}

test read-6 {truncated file fails} -body {
    set text [good_text]
    characterise::read_parameters [write_text truncated.txt [string range $text 0 end-5]]
} -returnCodes error -match glob -result {*does not end with a newline*}

test read-7 {one sigma entry alone fails} -body {
    characterise::read_parameters [write_text one_sigma.txt "[good_text]sigma_reset_level 0.0014\n"]
} -returnCodes error -match glob -result {*1 of the 4 sigma*}

# RAW FILES
proc raw_case {name args} {
    rawgen::write [file join $::folder $name.raw] {time v(pd) i(vpd)} \
        {{0 1e-9 2e-9 3e-9} {1.5 1.4 1.3 1.2} {1e-9 1e-9 1e-9 1e-9}} {*}$args
}

test vectors-1 {vectors of a good raw file} -body {
    raw_case good
    lindex [characterise::Vectors $folder good {v(pd) i(vpd)}] 0
} -result {1.5 1.4 1.3 1.2}

test vectors-2 {missing vector fails} -body {
    raw_case missing
    characterise::Vectors $folder missing {v(pd) v(xchannel.vsel)}
} -returnCodes error -match glob -result {*no vector*}

test vectors-3 {truncated raw file fails} -body {
    rawgen::truncate [raw_case truncated] 12
    characterise::Vectors $folder truncated {v(pd)}
} -returnCodes error -match glob -result {*holds*}

test vectors-4 {NaN in a vector fails} -body {
    rawgen::write [file join $folder nan.raw] {time v(pd)} {{0 1e-9 2e-9} {1.5 NaN 1.3}}
    characterise::Vectors $folder nan {v(pd)}
} -returnCodes error -match glob -result {*not a finite number*}

test vectors-5 {raw file that was never written fails} -body {
    characterise::Vectors $folder absent {v(pd)}
} -returnCodes error -match glob -result {*not found*}

# NGSPICE LOGS
test log-1 {clean log passes} -body {
    characterise::check_log "Note: Compatibility modes selected: hs a\nNo. of Data Rows : 401\ncrossing = 6.004e-01\n"
} -result {}

foreach {index line} {
    2 {Error on line 12 : vpd pd 0 pwl(}
    3 {meas dc crossing failed!}
    4 {Transient op started}
    5 {Warning: Multiple 'option seed=val|random' found!}
    6 {characterise noise = nan}
    7 {doAnalyses: TRAN:  Timestep too small; time = 1e-06}
    8 {Error: no such vector crossing}
} {
    test log-$index "log line \"$line\" fails" -body {
        characterise::check_log "No. of Data Rows : 1\n$line\n"
    } -returnCodes error -match glob -result {ngspice: *}
}

test log-9 {dynamic gmin stepping that true gmin stepping recovers passes} -body {
    characterise::check_log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
} -result {}

test log-10 {dynamic and true gmin stepping both failed fails} -body {
    characterise::check_log "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
} -returnCodes error -match glob -result {ngspice: Warning: Dynamic gmin stepping failed}

test log-11 {failed dynamic gmin stepping at the end of the log fails} -body {
    characterise::check_log "No. of Data Rows : 1\nWarning: Dynamic gmin stepping failed"
} -returnCodes error -match glob -result {ngspice: Warning: Dynamic gmin stepping failed}

# MISMATCH HEADER
test header-1 {seed replaced in a copy of the header} -body {
    set header [write_text header.spice "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 method=gear\n.temp 27\n"]
    set path [characterise::Header [dict create header $header] $folder 7]
    list [lsearch -inline [split [read_text $path] \n] .option*] [read_text $header]
} -result [list {.option seed=7 method=gear} "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 method=gear\n.temp 27\n"]

test header-2 {header without a seed option fails} -body {
    set header [write_text noseed.spice "* tt\n.option method=gear\n"]
    characterise::Header [dict create header $header] $folder 7
} -returnCodes error -match glob -result {*0 seed options*}

test run-1 {one mismatch sample has no sigma} -body {
    characterise::run [file join $folder never] -samples 1
} -returnCodes error -match glob -result {*at least 2*}

cleanupTests

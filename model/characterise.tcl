namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $characterise::root scripts rawfile.tcl]
source [file join $characterise::root scripts measure.tcl]

namespace eval characterise {
    # Bench photodiode, added by the model and kept out of the tables
    variable photodiode 30e-15
    variable dark 100e-15

    variable references {0.6 0.2}
    variable currents {1e-9 1e-8}

    # Node charge and input charge ramps, in V/s
    variable ramp_slope 1e5
    variable fixed_grid {0.1 1.4 0.005}
    # The input charge is swept to -0.4 V so that the sel-low estimate of
    # Q_fixed reaches 0.25 V, and written from -0.1 V
    variable input_grid {-0.4 0.6 0.002}
    variable input_range {-0.1 0.6}
    variable leakage_grid {0.1 1.4 0.1}

    # Half width of the fit for the node capacitance at a reference, in volts
    variable capacitance_window 0.01
    variable mismatch_window {0.25 0.6}

    # Trip ramps start this long before pd reaches the reference and stop
    # this long after it, at least the given span in volts
    variable trip_lead 1.5e-6
    variable trip_tail 0.5e-6
    variable trip_least_lead 0.03
    variable trip_least_tail 0.01

    variable recovery_overdrive 0.002
    variable reset_time 2e-6
    variable reset_window {200e-9 600e-9}
    variable noise_band {10e3 100e6}

    variable tables {fixed_charge input_charge leakage reset_level}
    variable scalars {trip_offset_1 trip_lag_1 trip_offset_2 trip_lag_2 recovery_delay noise_1 noise_2}
    variable sigmas {sigma_fixed_charge sigma_trip_offset_1 sigma_offset_difference sigma_reset_level}
}

# NUMBERS
proc characterise::Grid {first last step} {
    measure::Numbers [list $first $last $step]
    if {$step <= 0 || $last < $first} {
        error "grid from $first to $last by $step is empty"
    }
    set count [expr {int(round(($last - $first) / $step))}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {double([format %.9g [expr {$first + $index * $step}]])}]
    }
    return $grid
}

# Cumulative trapezoidal integral of a current, in coulombs, starting at 0
proc characterise::integrate {time current} {
    measure::Record $time $current
    measure::Numbers $time
    measure::Numbers $current
    set charge 0.0
    set charges [list $charge]
    set previousTime [lindex $time 0]
    set previousCurrent [lindex $current 0]
    foreach t [lrange $time 1 end] value [lrange $current 1 end] {
        if {$t < $previousTime} {
            error "time runs backwards at $t"
        }
        set charge [expr {$charge + 0.5 * ($value + $previousCurrent) * ($t - $previousTime)}]
        lappend charges $charge
        set previousTime $t
        set previousCurrent $value
    }
    return $charges
}

# Both lists in ascending order of xs, which must be strictly monotonic
proc characterise::Ascending {xs ys} {
    measure::Record $xs $ys
    measure::Numbers $xs
    if {[lindex $xs end] < [lindex $xs 0]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "abscissa is not strictly monotonic at $x"
        }
        set previous $x
    }
    list $xs $ys
}

proc characterise::resample {xs ys grid} {
    lassign [Ascending $xs $ys] xs ys
    measure::Numbers $ys
    set values {}
    foreach x $grid {
        lappend values [measure::at $xs $ys $x]
    }
    return $values
}

# Charge drawn from the pd source on a voltage grid. The current is into the
# source's positive terminal, as ngspice gives it, so the charge into pd is
# its negative integral. Samples before start (the initial hold) are left out.
proc characterise::charge_curve {time voltage current grid start} {
    measure::Record $time $voltage
    set charges [integrate $time $current]
    set first [lsearch -real -sorted -bisect $time $start]
    if {$first < 0 || [lindex $time $first] < $start} {
        incr first
    }
    set xs [lrange $voltage $first end]
    set ys {}
    foreach charge [lrange $charges $first end] {
        lappend ys [expr {-$charge}]
    }
    resample $xs $ys $grid
}

# Table of {x y} pairs with y shifted to zero at x = origin
proc characterise::Table {xs ys origin} {
    set zero [lookup [Pairs $xs $ys] $origin]
    set table {}
    foreach x $xs y $ys {
        lappend table [list $x [expr {$y - $zero}]]
    }
    return $table
}

proc characterise::Pairs {xs ys} {
    set pairs {}
    foreach x $xs y $ys {
        lappend pairs [list $x $y]
    }
    return $pairs
}

# Linear interpolation in a table of {x y} pairs. Beyond its ends the end
# segments are extended, as the model's own look-up does, so that Q_fixed is
# built with the input charge that the model will add back.
proc characterise::lookup {table x} {
    measure::Numbers [list $x]
    if {[llength $table] < 2} {
        error "table of [llength $table] rows is too short"
    }
    set xs {}
    set ys {}
    foreach row $table {
        lappend xs [lindex $row 0]
        lappend ys [lindex $row 1]
    }
    if {$x <= [lindex $xs 1]} {
        set index 0
    } elseif {$x >= [lindex $xs end-1]} {
        set index [expr {[llength $xs] - 2}]
    } else {
        return [measure::at $xs $ys $x]
    }
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    if {$x1 <= $x0} {
        error "table keys are not ascending at $x1"
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Value of largest magnitude, with its sign; of two equal magnitudes the first
proc characterise::worst {list} {
    measure::Numbers $list
    set peak [lindex $list 0]
    foreach value $list {
        if {abs($value) > abs($peak)} {
            set peak $value
        }
    }
    return $peak
}

proc characterise::sigma {list} {
    measure::sigma $list
}

# NODE CHARGE
# Q_fixed from the two reference runs less the input charge, the sel-low run
# at and above vref1 and the sel-high run below it, joined at vref1. Returns
# the table, zero at its first point, and the signed worst difference of the
# two estimates inside the mismatch window (sel-low less sel-high).
proc characterise::fixed_charge {grid low high input vref1 vref2} {
    variable mismatch_window
    measure::Numbers $low
    measure::Numbers $high
    if {[llength $low] != [llength $grid] || [llength $high] != [llength $grid]} {
        error "charge runs do not match the grid of [llength $grid] points"
    }
    set fromLow {}
    set fromHigh {}
    foreach v $grid qLow $low qHigh $high {
        lappend fromLow [expr {$qLow - [lookup $input [expr {$v - $vref1}]]}]
        lappend fromHigh [expr {$qHigh - [lookup $input [expr {$v - $vref2}]]}]
    }
    set join [expr {[lookup [Pairs $grid $fromLow] $vref1] - [lookup [Pairs $grid $fromHigh] $vref1]}]

    set joined {}
    set differences {}
    lassign $mismatch_window windowLow windowHigh
    foreach v $grid a $fromLow b $fromHigh {
        set b [expr {$b + $join}]
        lappend joined [expr {$v >= $vref1 ? $a : $b}]
        if {$v >= $windowLow - 1e-12 && $v <= $windowHigh + 1e-12} {
            lappend differences [expr {$a - $b}]
        }
    }
    if {[llength $differences] == 0} {
        error "no grid point inside the mismatch window $mismatch_window"
    }
    dict create table [Table $grid $joined [lindex $grid 0]] mismatch [worst $differences]
}

# Slope of a charge curve at v, fitted over v +- window, in farads
proc characterise::capacitance {grid charges v window} {
    lindex [measure::fit $grid $charges [expr {$v - $window}] [expr {$v + $window}] $v] 1
}

# TRIP
# pd less vsel at the first fall of comp through vdd/2
proc characterise::apparent_trip {time pd vsel comp vdd} {
    set high [lindex $comp 0]
    if {$high < 0.9 * $vdd} {
        error "comp starts at $high V, not high"
    }
    set fall [measure::crossing $time $comp [expr {$vdd / 2}] fall 1]
    expr {[measure::at $time $pd $fall] - [measure::at $time $vsel $fall]}
}

# Offset and lag of V_app(s) = offset - lag * sqrt(s), exactly through two slopes
proc characterise::trip_fit {slope1 apparent1 slope2 apparent2} {
    measure::Numbers [list $slope1 $apparent1 $slope2 $apparent2]
    if {$slope1 <= 0 || $slope2 <= 0} {
        error "slopes must be positive magnitudes: $slope1 and $slope2"
    }
    set spread [expr {sqrt($slope2) - sqrt($slope1)}]
    if {$spread == 0} {
        error "two equal slopes give no lag"
    }
    set lag [expr {($apparent1 - $apparent2) / $spread}]
    list [expr {$apparent1 + $lag * sqrt($slope1)}] $lag
}

# Time from sel rising through vdd/2 to comp rising through vdd/2 after it
proc characterise::recovery {time sel comp vdd} {
    set low [lindex $comp 0]
    if {$low > 0.1 * $vdd} {
        error "comp starts at $low V, not low after the trip"
    }
    set edge [measure::crossing $time $sel [expr {$vdd / 2}] rise 1]
    foreach rise [measure::crossings $time $comp [expr {$vdd / 2}] rise] {
        if {$rise > $edge} {
            return [expr {$rise - $edge}]
        }
    }
    error "comp never rose after sel"
}

# RESET
# Line fitted to pd inside the window after rst falls, taken at the fall
proc characterise::reset_level {time pd rst vdd} {
    variable reset_window
    set fall [measure::crossing $time $rst [expr {$vdd / 2}] fall 1]
    lassign $reset_window start stop
    lindex [measure::fit $time $pd [expr {$fall + $start}] [expr {$fall + $stop}] $fall] 0
}

# PARAMETER FILE
proc characterise::write_parameters {path parameters} {
    variable tables
    variable scalars
    variable sigmas
    set lines {}
    foreach key $tables {
        if {![dict exists $parameters $key]} {
            error "parameters have no $key table"
        }
        set previous {}
        foreach row [dict get $parameters $key] {
            if {[llength $row] != 2} {
                error "$key row \"$row\" is not a pair"
            }
            measure::Numbers $row
            lassign $row x y
            if {$previous ne {} && $x <= $previous} {
                error "$key keys are not ascending at $x"
            }
            set previous $x
            lappend lines [format "%s %.9g %.9g" $key $x $y]
        }
        if {[llength [dict get $parameters $key]] < 2} {
            error "$key table has fewer than 2 rows"
        }
    }
    foreach key $scalars {
        if {![dict exists $parameters $key]} {
            error "parameters have no $key"
        }
        lappend lines [format "%s %.9g" $key [Scalar $key [dict get $parameters $key]]]
    }
    set present 0
    foreach key $sigmas {
        if {[dict exists $parameters $key]} {
            lappend lines [format "%s %.9g" $key [Scalar $key [dict get $parameters $key]]]
            incr present
        }
    }
    if {$present != 0 && $present != [llength $sigmas]} {
        error "parameters hold $present of the [llength $sigmas] sigma entries"
    }
    foreach key [dict keys $parameters] {
        if {$key ni [concat $tables $scalars $sigmas]} {
            error "unknown parameter $key"
        }
    }
    set channel [open $path w]
    try {
        puts -nonewline $channel "[join $lines \n]\n"
    } finally {
        close $channel
    }
    return $path
}

proc characterise::Scalar {key value} {
    if {[llength $value] != 1 || ![measure::Finite $value]} {
        error "$key is not a finite number: \"$value\""
    }
    return $value
}

proc characterise::read_parameters {path} {
    variable tables
    variable scalars
    variable sigmas
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {![string match *\n $text]} {
        error "$path does not end with a newline"
    }
    set parameters [dict create]
    set number 0
    set last {}
    foreach line [split [string range $text 0 end-1] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {$key in $tables} {
            if {[llength $values] != 2} {
                error "$path:$number: $key needs a key and a value"
            }
            if {[dict exists $parameters $key] && $last ne $key} {
                error "$path:$number: $key rows are not consecutive"
            }
            foreach value $values {
                if {![measure::Finite $value]} {
                    error "$path:$number: \"$value\" is not a finite number"
                }
            }
            if {[dict exists $parameters $key]
                    && [lindex $values 0] <= [lindex [dict get $parameters $key] end 0]} {
                error "$path:$number: $key keys are not ascending"
            }
            dict lappend parameters $key $values
        } elseif {$key in $scalars || $key in $sigmas} {
            if {[llength $values] != 1 || ![measure::Finite [lindex $values 0]]} {
                error "$path:$number: $key needs one finite number"
            }
            if {[dict exists $parameters $key]} {
                error "$path:$number: $key is given twice"
            }
            dict set parameters $key [lindex $values 0]
        } else {
            error "$path:$number: unreadable line \"$line\""
        }
        set last $key
    }
    foreach key [concat $tables $scalars] {
        if {![dict exists $parameters $key]} {
            error "$path has no $key"
        }
    }
    foreach key $tables {
        if {[llength [dict get $parameters $key]] < 2} {
            error "$path: $key table has fewer than 2 rows"
        }
    }
    set present [llength [lmap key $sigmas {expr {[dict exists $parameters $key] ? $key : [continue]}}]]
    if {$present != 0 && $present != [llength $sigmas]} {
        error "$path holds $present of the [llength $sigmas] sigma entries"
    }
    return $parameters
}

# SIMULATION
# A log line with any of these words fails the run. ngspice falls back to a
# transient operating point without failing, so that note counts as well.
# The one exception is a failed dynamic gmin stepping that ngspice's next
# method completes within the next two lines: the pA-held well of the input
# pair makes the first method give up at some points of a DC sweep.
proc characterise::check_log {text} {
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        incr index
        set next [join [lrange $lines $index [expr {$index + 1}]] \n]
        if {[string trim $line] eq "Warning: Dynamic gmin stepping failed"
                && [regexp {Note: (True gmin|[Ss]ource) stepping completed} $next]
                && ![regexp -nocase {fail} $next]} {
            continue
        }
        if {[regexp -nocase {error|fail|fatal|warning|too small|transient op|not parsed|unknown|undefined|no such|cannot|can't|unable|singular|\mnan\M|\m-?inf\M} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

proc characterise::Environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "environment has no $name"
        }
    }
    measure::Numbers [list $env(SIGNOFF_VDD)]
    dict create header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)] \
        vdd $env(SIGNOFF_VDD) \
        cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Deck around the channel with the bench's supplies, reference lines, bias
# and comp load. Drives holds the pd, rst and sel sources and anything else
# the run needs, with vref1_source's value as VREF1. These runs start with
# rst low, so the pair's well sits on its pA hold from the operating point
# on, and gmin goes down to 1e-18 to keep ngspice's default of 1e-12 S a
# junction from pulling it off vdd.
proc characterise::Deck {context title drives control args} {
    set options [dict merge {-vref1 0.6 -seed {} -folder {} -options {gmin=1e-18}} $args]
    set deck "$title\n"
    set seed [dict get $options -seed]
    if {$seed eq {}} {
        append deck ".include [dict get $context header]\n"
    } else {
        append deck ".include [Header $context [dict get $options -folder] $seed]\n"
        append deck ".param MC_MM_SWITCH=1\n"
    }
    append deck ".include [dict get $context netlist]\n"
    append deck ".include [dict get $context cells]\n"
    foreach option [dict get $options -options] {
        append deck ".option $option\n"
    }
    append deck [string map [list VREF1 [dict get $options -vref1]] {
* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* REFERENCES
vref1_source vref1_ideal 0 VREF1
rref1 vref1_ideal vref1 5k
cref1 vref1 0 1p
vref2_source vref2_ideal 0 0.2
rref2 vref2_ideal vref2 5k
cref2 vref2 0 1p

* BIAS CURRENT
ibias_source vdd ibias 1u
rbias_shunt vdd ibias 100meg
cbias_shunt vdd ibias 0.5p

* CHANNEL AND ITS LOAD
xchannel vdd 0 pd rst sel vref1 vref2 ibias comp channel
xload comp 0 0 vlogic vlogic comp_buf sky130_fd_sc_hd__buf_1
}]
    append deck "\n$drives\n"
    append deck ".control\nset num_threads=1\n$control\n.endc\n.end\n"
}

# Copy of the corner's header with its seed replaced. ngspice keeps the first
# seed option of a deck and only warns at a second one, so a seed set after
# the header would leave every sample at the header's seed.
proc characterise::Header {context dir seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not \"$seed\""
    }
    set channel [open [dict get $context header] r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line -nocase {^(\.options?\s.*\mseed\s*=\s*)\d+} $text "\\1$seed" text]
    if {$count != 1} {
        error "header [dict get $context header] has $count seed options, one is needed"
    }
    set path [file join $dir header_seed_$seed.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Writes the deck into dir, runs it and returns its log text
proc characterise::Simulate {dir name deck} {
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $dir
    try {
        if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
            error "ngspice on $name.sp: $message"
        }
        set channel [open $name.log r]
        set log [read $channel]
        close $channel
    } finally {
        cd $here
    }
    if {[catch {check_log $log} message]} {
        error "$name.sp: $message"
    }
    return $log
}

# Finite vectors of a raw file written by a run
proc characterise::Vectors {dir name names} {
    set data [raw::read [file join $dir $name.raw]]
    set vectors {}
    foreach vector $names {
        set values [raw::vector $data $vector]
        if {[catch {measure::Numbers $values} message]} {
            error "$name.raw, $vector: $message"
        }
        lappend vectors $values
    }
    return $vectors
}

proc characterise::Sel {reference vref1} {
    expr {$reference == $vref1 ? "0" : "{vdd}"}
}

# NODE CHARGE RUN
# Charge drawn from the ramped pd source on the fixed grid, one reference
proc characterise::node_charge {context dir name reference args} {
    variable ramp_slope
    variable fixed_grid
    variable references
    set options [dict merge {-grid {} -seed {}} $args]
    set grid [dict get $options -grid]
    if {$grid eq {}} {
        set grid [Grid {*}$fixed_grid]
    }
    set top [expr {[lindex $grid end] + 0.1}]
    set bottom [expr {[lindex $grid 0] - 0.05}]
    set hold 0.5e-6
    set stop [expr {$hold + ($top - $bottom) / $ramp_slope}]
    set drives [format {vrst rst 0 0
vsel sel 0 %s
vpd pd 0 pwl(0 %.9g %.9g %.9g %.9g %.9g)} [Sel $reference [lindex $references 0]] $top $hold $top $stop $bottom]
    set control [format {save v(pd) i(vpd)
tran 1n %.9g 0 5n
write %s.raw v(pd) i(vpd)} $stop $name]
    Simulate $dir $name [Deck $context "NESTIC channel node charge, vsel at $reference V" $drives $control \
                             -seed [dict get $options -seed] -folder $dir]
    lassign [Vectors $dir $name {time v(pd) i(vpd)}] time pd current
    charge_curve $time $pd $current $grid $hold
}

# INPUT CHARGE RUN
# Input charge against pd - vsel, pd held at vref1. vref1 is ramped up,
# not down, so that pd - vsel falls through the trip as it does in a
# conversion, because the comparator's kick at the trip depends on the
# direction and a falling ramp leaves a 3 fF bump in Q_fixed at each
# reference. The current at the start is the node's leakage and is taken off.
proc characterise::input_charge {context dir} {
    variable ramp_slope
    variable input_grid
    variable references
    set vref1 [lindex $references 0]
    set grid [Grid {*}$input_grid]
    set bottom [expr {$vref1 - [lindex $grid end] - 0.02}]
    set top [expr {$vref1 - [lindex $grid 0] + 0.05}]
    set hold 0.5e-6
    set stop [expr {$hold + ($top - $bottom) / $ramp_slope}]
    set drives [format {vrst rst 0 0
vsel sel 0 0
vpd pd 0 %.9g} $vref1]
    set control [format {save v(pd) i(vpd) v(xchannel.vsel)
tran 1n %.9g 0 5n
write input.raw v(pd) i(vpd) v(xchannel.vsel)} $stop]
    Simulate $dir input [Deck $context "NESTIC channel input charge against pd - vsel" $drives $control \
                             -vref1 [format {pwl(0 %.9g %.9g %.9g %.9g %.9g)} $bottom $hold $bottom $stop $top]]
    lassign [Vectors $dir input {time v(pd) i(vpd) v(xchannel.vsel)}] time pd current vsel
    set leakage [lindex $current 0]
    set net {}
    foreach value $current {
        lappend net [expr {$value - $leakage}]
    }
    set difference {}
    foreach p $pd v $vsel {
        lappend difference [expr {$p - $v}]
    }
    Table $grid [charge_curve $time $difference $net $grid $hold] 0.0
}

# Rows of a table with keys inside [low, high]
proc characterise::clip {table low high} {
    set rows {}
    foreach row $table {
        set x [lindex $row 0]
        if {$x >= $low - 1e-12 && $x <= $high + 1e-12} {
            lappend rows $row
        }
    }
    if {[llength $rows] < 2} {
        error "fewer than 2 rows between $low and $high"
    }
    return $rows
}

# LEAKAGE RUN
# Leakage from operating points along a DC sweep of the held pd. The kit
# junctions carry gmin in parallel, and the default 1e-12 S would read pA, so
# it is lowered.
proc characterise::leakage {context dir} {
    variable leakage_grid
    lassign $leakage_grid first last step
    set grid [Grid $first $last $step]
    set drives [format {vrst rst 0 0
vsel sel 0 0
vpd pd 0 %.9g} $first]
    set control [format {save v(pd) i(vpd)
dc vpd %.9g %.9g %.9g
write leakage.raw v(pd) i(vpd)} $first $last $step]
    Simulate $dir leakage [Deck $context "NESTIC channel leakage of the held pd node" $drives $control \
                               -options {gmin=1e-18 abstol=1e-18}]
    lassign [Vectors $dir leakage {v(pd) i(vpd)}] pd current
    if {[llength $pd] != [llength $grid]} {
        error "leakage sweep gave [llength $pd] of [llength $grid] points"
    }
    set table {}
    foreach v $grid p $pd i $current {
        if {abs($p - $v) > 1e-6} {
            error "leakage sweep point at $p V, $v V expected"
        }
        lappend table [list $v [expr {-$i}]]
    }
    return $table
}

# TRIP RUN
# pd less vsel at the comp fall, pd ramped through the reference at slope
proc characterise::trip {context dir name reference slope args} {
    variable references
    variable trip_lead
    variable trip_tail
    variable trip_least_lead
    variable trip_least_tail
    set options [dict merge {-seed {}} $args]
    set top [expr {$reference + max($slope * $trip_lead, $trip_least_lead)}]
    set bottom [expr {$reference - max($slope * $trip_tail, $trip_least_tail)}]
    set stop [expr {($top - $bottom) / $slope}]
    set step [expr {min(1e-9, 1e-4 / $slope)}]
    set drives [format {vrst rst 0 0
vsel sel 0 %s
vpd pd 0 pwl(0 %.9g %.9g %.9g)} [Sel $reference [lindex $references 0]] $top $stop $bottom]
    set control [format {save v(pd) v(comp) v(xchannel.vsel)
tran %.9g %.9g 0 %.9g
write %s.raw v(pd) v(comp) v(xchannel.vsel)} [expr {$step / 5}] $stop $step $name]
    Simulate $dir $name [Deck $context "NESTIC channel trip at $reference V, slope [format %.4g $slope] V/s" \
                             $drives $control -seed [dict get $options -seed] -folder $dir]
    lassign [Vectors $dir $name {time v(pd) v(xchannel.vsel) v(comp)}] time pd vsel comp
    apparent_trip $time $pd $vsel $comp [dict get $context vdd]
}

# RECOVERY RUN
# comp recovery after sel rises, pd held 2 mV below the DC trip at vref1
proc characterise::recovery_delay {context dir trip} {
    variable recovery_overdrive
    set hold [expr {$trip - $recovery_overdrive}]
    set drives [format {vrst rst 0 0
vsel sel 0 pwl(0 0 100n 0 100.1n {vdd})
vpd pd 0 %.9g} $hold]
    set control {save v(sel) v(comp)
tran 0.01n 500n 0 0.1n
write recovery.raw v(sel) v(comp)}
    Simulate $dir recovery [Deck $context "NESTIC channel comp recovery after the reference switch" \
                                $drives $control]
    lassign [Vectors $dir recovery {time v(sel) v(comp)}] time sel comp
    recovery $time $sel $comp [dict get $context vdd]
}

# RESET RUN
# pd level at the fall of rst, extrapolated back from the line after it
proc characterise::reset {context dir name current args} {
    variable photodiode
    variable dark
    variable reset_time
    variable reset_window
    set options [dict merge {-seed {}} $args]
    set stop [expr {$reset_time + [lindex $reset_window 1] + 100e-9}]
    set drives [format {vsel sel 0 0
vrow vrow 0 {vdd}
vreset reset_ideal 0 pulse({vdd} 0 %.9g 200p 200p 1 2)
rreset reset_ideal rst_in 100
xrow rst_in 0 0 vrow vrow rst sky130_fd_sc_hd__buf_2
cphoto pd 0 %.9g
idark pd 0 %.9g
iphoto pd 0 %.9g
.ic v(pd)=0.1} $reset_time $photodiode $dark $current]
    set control [format {save v(pd) v(rst)
tran 0.2n %.9g 0 2n
write %s.raw v(pd) v(rst)} $stop $name]
    Simulate $dir $name [Deck $context "NESTIC channel reset level at [format %.3g $current] A" \
                             $drives $control -seed [dict get $options -seed] -folder $dir]
    lassign [Vectors $dir $name {time v(pd) v(rst)}] time pd rst
    reset_level $time $pd $rst [dict get $context vdd]
}

# NOISE RUN
# Input-referred noise at the DC trip point of one reference. This is an
# estimate from .noise, as ngspice has no periodic noise analysis. KLU is
# left off because it breaks .noise.
proc characterise::noise {context dir name reference} {
    variable references
    variable noise_band
    lassign $noise_band low high
    set drives [format {vrst rst 0 0
vsel sel 0 %s
vin pd 0 dc %.9g ac 1} [Sel $reference [lindex $references 0]] $reference]
    # A failed meas keeps the old value, so crossing is set to -1 before
    # each sweep and a sweep that leaves it there stops the run.
    set control [string map [list LOW $low HIGH $high] {op
let half = v(vdd)/2
set half_text = "$&half"
let centre = v(pd)
foreach span 0.04 1e-3 2e-5
  let lo = centre - $span
  let hi = centre + $span
  let stepsize = $span/200
  set lo_text = "$&lo"
  set hi_text = "$&hi"
  set step_text = "$&stepsize"
  let crossing = -1
  dc vin $lo_text $hi_text $step_text
  meas dc crossing when v(comp)=$half_text cross=1
  if crossing < 0
    echo trip search failed
    quit 1
  end
  let centre = crossing
end
set trip_text = "$&centre"
echo characterise trip = $trip_text
alter vin dc = $trip_text
op
echo characterise comp = $&v(comp)
noise v(comp) vin dec 50 LOW HIGH
echo characterise noise = $&inoise_total}]
    set log [Simulate $dir $name [Deck $context "NESTIC channel input-referred noise at $reference V" \
                                      $drives $control]]
    foreach key {trip comp noise} {
        if {[regexp -all "characterise $key = " $log] != 1
                || ![regexp "characterise $key = (\\S+)" $log -> value($key)]} {
            error "$name.log has no single $key line"
        }
        measure::Numbers [list $value($key)]
    }
    set vdd [dict get $context vdd]
    if {abs($value(trip) - $reference) > 0.05} {
        error "$name: trip at $value(trip) V is far from the $reference V reference"
    }
    if {abs($value(comp) - $vdd / 2) > 0.1 * $vdd} {
        error "$name: comp is at $value(comp) V at the trip point, not near vdd/2"
    }
    if {$value(noise) <= 0} {
        error "$name: noise of $value(noise) V is not positive"
    }
    dict create noise $value(noise) trip $value(trip)
}

# MAIN
proc characterise::run {dir args} {
    variable references
    variable currents
    variable photodiode
    variable fixed_grid
    variable input_range
    variable capacitance_window
    set options [dict merge {-samples 0} $args]
    foreach key [dict keys $options] {
        if {$key ne "-samples"} {
            error "unknown option $key, only -samples"
        }
    }
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 0 || $samples == 1} {
        error "-samples must be 0 or at least 2, not \"$samples\""
    }
    set dir [file normalize $dir]
    file mkdir $dir
    set context [Environment]
    set vdd [dict get $context vdd]
    lassign $references vref1 vref2
    set figures {}

    # NODE AND INPUT CHARGE
    set grid [Grid {*}$fixed_grid]
    set low [node_charge $context $dir charge_low $vref1]
    set high [node_charge $context $dir charge_high $vref2]
    set input [input_charge $context $dir]
    set written [clip $input {*}$input_range]
    set fixed [fixed_charge $grid $low $high $input $vref1 $vref2]
    set capacitance1 [capacitance $grid $low $vref1 $capacitance_window]
    set capacitance2 [capacitance $grid $high $vref2 $capacitance_window]
    set table [dict get $fixed table]
    set between [expr {[lookup $table $vref1] - [lookup $table $vref2]}]
    lappend figures capacitance_0v6_ff [expr {$capacitance1 * 1e15}] \
        capacitance_0v2_ff [expr {$capacitance2 * 1e15}] \
        capacitance_0v6_with_photodiode_ff [expr {($capacitance1 + $photodiode) * 1e15}] \
        capacitance_0v2_with_photodiode_ff [expr {($capacitance2 + $photodiode) * 1e15}] \
        charge_between_trips_fc [expr {$between * 1e15}] \
        charge_between_trips_with_photodiode_fc [expr {($between + $photodiode * ($vref1 - $vref2)) * 1e15}] \
        fixed_charge_mismatch_fc [expr {[dict get $fixed mismatch] * 1e15}] \
        fixed_charge_mismatch_pct [expr {[dict get $fixed mismatch] / $between * 100}] \
        input_charge_swing_fc [expr {([lookup $written 0.6] - [lookup $written -0.1]) * 1e15}] \
        input_charge_extrapolation_error_fc [expr {([lookup $written -0.4] - [lookup $input -0.4]) * 1e15}]

    # LEAKAGE
    set leak [leakage $context $dir]
    lappend figures leakage_0v4_fa [expr {[lookup $leak 0.4] * 1e15}] \
        leakage_1v0_fa [expr {[lookup $leak 1.0] * 1e15}]

    # TRIPS
    set parameters [dict create fixed_charge $table input_charge $written leakage $leak]
    foreach reference $references capacitance [list $capacitance1 $capacitance2] index {1 2} {
        set apparent {}
        set slopes {}
        foreach current $currents {
            set slope [expr {$current / ($capacitance + $photodiode)}]
            set name [format trip_%d_%gna $index [expr {$current * 1e9}]]
            lappend slopes $slope
            lappend apparent [trip $context $dir $name $reference $slope]
        }
        lassign [trip_fit [lindex $slopes 0] [lindex $apparent 0] [lindex $slopes 1] [lindex $apparent 1]] offset lag
        dict set parameters trip_offset_$index $offset
        dict set parameters trip_lag_$index $lag
        lappend figures trip_offset_${index}_mv [expr {$offset * 1e3}]
        foreach current $currents slope $slopes value $apparent {
            set label [format %gna [expr {$current * 1e9}]]
            lappend figures trip_apparent_${index}_${label}_mv [expr {$value * 1e3}] \
                trip_delay_${index}_${label}_ns [expr {$lag / sqrt($slope) * 1e9}]
        }
    }

    # NOISE
    foreach reference $references index {1 2} {
        set result [noise $context $dir noise_$index $reference]
        dict set parameters noise_$index [dict get $result noise]
        set trips($index) [dict get $result trip]
        lappend figures noise_${index}_mv [expr {[dict get $result noise] * 1e3}] \
            dc_trip_${index}_mv [expr {([dict get $result trip] - $reference) * 1e3}]
    }

    # RECOVERY
    dict set parameters recovery_delay [recovery_delay $context $dir $trips(1)]
    lappend figures recovery_delay_ns [expr {[dict get $parameters recovery_delay] * 1e9}]

    # RESET LEVEL
    set levels {}
    foreach current $currents {
        set label [format %gna [expr {$current * 1e9}]]
        set level [reset $context $dir reset_$label $current]
        lappend levels [list $current $level]
        lappend figures reset_level_${label}_v $level
    }
    dict set parameters reset_level $levels

    # MISMATCH
    if {$samples > 0} {
        set sigma [mismatch $context $dir $samples $input $grid \
                       [list $capacitance1 $capacitance2] $between]
        set parameters [dict merge $parameters [dict get $sigma parameters]]
        lappend figures {*}[dict get $sigma figures]
    }

    write_parameters [file join $dir parameters.txt] $parameters
    foreach {name value} $figures {
        measure::figure $name $value
    }
    return $parameters
}

# MISMATCH RUNS
# Sigmas over seeds 1 to N with mismatch on. Q_fixed(vref1) - Q_fixed(vref2)
# takes the sel-high run between the references and the nominal input charge,
# and the trip offsets are the apparent trips at the 10 nA slope, their lag
# taken as fixed.
proc characterise::mismatch {context dir samples input grid capacitances between} {
    variable references
    variable currents
    variable photodiode
    lassign $references vref1 vref2
    set current [lindex $currents end]
    set folder [file join $dir mismatch]
    file mkdir $folder
    set short {}
    foreach v $grid {
        if {$v >= $vref2 - 0.05 && $v <= $vref1 + 0.05} {
            lappend short $v
        }
    }
    set correction [expr {[lookup $input [expr {$vref1 - $vref2}]] - [lookup $input 0.0]}]
    foreach seed [Grid 1 $samples 1] {
        set seed [expr {int($seed)}]
        set charges [node_charge $context $folder charge_$seed $vref2 -grid $short -seed $seed]
        set span [expr {[lookup [Pairs $short $charges] $vref1] - [lookup [Pairs $short $charges] $vref2] - $correction}]
        lappend spans [expr {$span / $between}]
        set trips {}
        foreach reference $references capacitance $capacitances index {1 2} {
            set slope [expr {$current / ($capacitance + $photodiode)}]
            lappend trips [trip $context $folder trip_${index}_$seed $reference $slope -seed $seed]
        }
        lappend offsets [lindex $trips 0]
        lappend differences [expr {[lindex $trips 1] - [lindex $trips 0]}]
        lappend levels [reset $context $folder reset_$seed $current -seed $seed]
    }
    foreach name {spans offsets differences levels} {
        if {[sigma [set $name]] == 0} {
            error "mismatch leaves the $name equal over seeds 1 to $samples"
        }
    }
    set parameters [dict create sigma_fixed_charge [sigma $spans] sigma_trip_offset_1 [sigma $offsets] \
                        sigma_offset_difference [sigma $differences] sigma_reset_level [sigma $levels]]
    dict create parameters $parameters figures [list \
        sigma_fixed_charge_pct [expr {[dict get $parameters sigma_fixed_charge] * 100}] \
        sigma_trip_offset_1_mv [expr {[dict get $parameters sigma_trip_offset_1] * 1e3}] \
        sigma_offset_difference_mv [expr {[dict get $parameters sigma_offset_difference] * 1e3}] \
        sigma_reset_level_mv [expr {[dict get $parameters sigma_reset_level] * 1e3}]]
}

# SCRIPT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "environment has no SIGNOFF_DIR"
        }
        characterise::run $env(SIGNOFF_DIR) {*}$argv
    } message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}

source [file join [file dirname [info script]] conversion.tcl]

namespace eval figures {}

proc figures::Get {run key} {
    if {![dict exists $run $key]} {
        error "run has no $key"
    }
    dict get $run $key
}

proc figures::conversion {run} {
    set interval [Get $run interval]
    set code [Get $run code]
    dict create \
        interval_ns [expr {$interval * 1e9}] \
        count $code \
        count_error_lsb [conversion::count_error $code $interval] \
        pd_reset_v [Get $run pd_reset] \
        first_trip_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]
}

# Trip offsets and delays against the selected reference. The second trip
# is searched for only after the blanking.
proc figures::mismatch {run} {
    set time [Get $run time]
    set pd [raw::vector [Get $run data] v(pd)]
    set selected [raw::vector [Get $run data] v(xchannel.vsel)]
    set figures [dict create \
        interval_ns [expr {[Get $run interval] * 1e9}] \
        single_interval_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]]

    set search [Get $run reset_fall]
    foreach trip {1 2} edge [list [Get $run first] [Get $run second]] {
        lassign [conversion::trip_point $time $pd $selected $edge $search] offset delay
        dict set figures trip${trip}_offset_mv [expr {$offset * 1e3}]
        dict set figures trip${trip}_delay_ns [expr {$delay * 1e9}]
        set search [expr {$edge + $conversion::blanking}]
    }
    return $figures
}

# Sum of the mean currents of the preamp's tail units, in amperes. The deck
# writes a line for each unit it probed, with its name and current. The
# netlist as run gives the units of the subcircuit: pfet_01v8 devices with
# the gate on vbp between vdd and the tail net. Both lists must agree, so a
# renumbered extraction fails instead of summing other devices.
proc figures::tail_current {units_path netlist_path subcircuit tail_net} {
    set currents [dict create]
    foreach line [split [ReadFile $units_path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words name current
        if {[llength $words] != 2 || ![measure::Finite $current] || $current < 0} {
            error "$units_path: unreadable unit line \"$line\""
        }
        set name [string tolower $name]
        if {[dict exists $currents $name]} {
            error "$units_path: unit $name appears twice"
        }
        dict set currents $name $current
    }

    set units [TailUnits $netlist_path $subcircuit $tail_net]
    set missing {}
    foreach name $units {
        if {![dict exists $currents $name]} {
            lappend missing $name
        }
    }
    set extra {}
    foreach name [dict keys $currents] {
        if {$name ni $units} {
            lappend extra $name
        }
    }
    if {[llength $missing] > 0 || [llength $extra] > 0} {
        error "$units_path does not list the tail units of $subcircuit in $netlist_path:\
            missing [list $missing], not tail units [list $extra]"
    }
    tcl::mathop::+ {*}[dict values $currents]
}

proc figures::ReadFile {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Names of a subcircuit's tail units, in lower case
proc figures::TailUnits {netlist_path subcircuit tail_net} {
    set text [string map {"\n+" " "} [ReadFile $netlist_path]]
    set inside 0
    set found 0
    set units {}
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subcircuit]}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source - model
        set ends [lsort [list $drain $source]]
        if {$model eq "sky130_fd_pr__pfet_01v8" && $gate eq "vbp"
                && $ends eq [lsort [list vdd [string tolower $tail_net]]]} {
            lappend units $name
        }
    }
    if {$found == 0} {
        error "$netlist_path holds no subcircuit $subcircuit"
    }
    if {[llength $units] == 0} {
        error "$subcircuit in $netlist_path has no tail unit on $tail_net"
    }
    return $units
}

# Runs is a dictionary from photocurrent in nA to its run.
proc figures::linearity {runs} {
    if {[dict size $runs] < 2} {
        error "linearity needs at least two currents, got [dict size $runs]"
    }
    set figures [dict create]
    set products {}
    dict for {current run} $runs {
        measure::Numbers [list $current]
        if {$current <= 0} {
            error "photocurrent must be positive, not $current nA"
        }
        set interval [Get $run interval]
        dict set figures interval_${current}na_ns [expr {$interval * 1e9}]
        lappend products [expr {$interval * $current * 1e-9}]
    }
    dict set figures deviation_pct [measure::spread_pct $products]
    return $figures
}

# Analog supply power from the fall of rst to the second trip.
proc figures::power {run vdd} {
    set time [Get $run time]
    set current [raw::vector [Get $run data] i(vdd)]
    set power [conversion::average_power $time $current [Get $run reset_fall] [Get $run second] $vdd]
    dict create analog_uw [expr {$power * 1e6}] analog_ua [expr {$power / $vdd * 1e6}]
}

proc figures::reset_rejection {nominal lowered} {
    set figures [dict create]
    foreach name {nominal lowered} run [list $nominal $lowered] {
        dict set figures pd_reset_${name}_v [Get $run pd_reset]
        dict set figures first_trip_${name}_ns [expr {([Get $run first] - [Get $run reset_fall]) * 1e9}]
        dict set figures interval_${name}_ns [expr {[Get $run interval] * 1e9}]
        dict set figures early_${name} [Get $run early]
        dict set figures stuck_${name} [Get $run stuck]
    }
    set result [conversion::rejection $nominal $lowered]
    dict set figures drop_mv [expr {[dict get $result drop] * 1e3}]
    dict set figures shift_pct [dict get $result shift_pct]
    return $figures
}

# Steps at the first trip (the comp crossing) and at the reference switch
# (the sel crossing), and the shape of pd after the switch.
proc figures::kickback {run vdd} {
    set time [Get $run time]
    set data [Get $run data]
    set pd [raw::vector $data v(pd)]
    set trip [Get $run first]
    set switch [measure::crossing $time [raw::vector $data v(sel)] [expr {$vdd / 2}] rise 1]
    lassign [conversion::kicks $time $pd $trip $switch] trip_step switch_step
    lassign [conversion::switch_shape $time $pd $trip $switch] peak slope_change

    dict create \
        trip_mv [expr {abs($trip_step) * 1e3}] \
        switch_mv [expr {abs($switch_step) * 1e3}] \
        trip_signed_mv [expr {$trip_step * 1e3}] \
        switch_signed_mv [expr {$switch_step * 1e3}] \
        switch_after_trip_ns [expr {($switch - $trip) * 1e9}] \
        switch_peak_signed_mv [expr {$peak * 1e3}] \
        switch_slope_change_pct $slope_change
}

# A bench's figures are a dictionary of name and value, printed in its order.
proc figures::print {figures} {
    dict for {name value} $figures {
        measure::figure $name $value
    }
}

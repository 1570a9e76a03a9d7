namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable variant base
    variable cores 4
    variable slack_names {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}
}

# READOUT
# Every name must appear exactly once as "name = number". A slack as large
# as OpenSTA's infinity means that no path was timed.
proc flow::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || abs($value) >= 1e9} {
            error "$name is not a finite number: $value"
        }
        dict set found $name $value
    }
    set ordered [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the timing output"
        }
        dict set ordered $name [dict get $found $name]
    }
    return $ordered
}

# The router writes its violation count into its metrics only when it
# finishes, so a missing key fails the run rather than reading as zero.
proc flow::route_violations {json} {
    set pattern {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)}
    set matches [regexp -all -inline $pattern $json]
    if {[llength $matches] == 0} {
        error "no detailedroute__route__drc_errors in the route metrics"
    }
    if {[llength $matches] > 2} {
        error "detailedroute__route__drc_errors appears more than once in the route metrics"
    }
    set value [lindex $matches 1]
    if {![string is entier -strict $value] || $value < 0} {
        error "detailedroute__route__drc_errors is not a count: $value"
    }
    return $value
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::tail {path {lines 40}} {
    if {[catch {read_file $path} text]} {
        return ""
    }
    join [lrange [split [string trimright $text \n] \n] end-[expr {$lines - 1}] end] \n
}

# RUN
proc flow::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc flow::make {work args} {
    variable here
    variable variant
    variable cores
    exec make -C [environment FLOW_HOME] \
        DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$work \
        FLOW_VARIANT=$variant \
        NUM_CORES=$cores \
        {*}$args
}

proc flow::main {} {
    variable here
    variable root
    variable cores
    variable slack_names

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    environment PDK_ROOT
    file mkdir $work

    # Yosys's abc can hang with a long TMPDIR when TERM is unset, as in CI.
    set ::env(TMPDIR) /tmp

    # The flow does not see edits to its configuration, so every run
    # starts from an empty tree.
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    set paths [dict create]
    foreach line [split [make $work -s print-RESULTS_DIR print-LOG_DIR \
                             print-SLOW_LIB_FILES print-FAST_LIB_FILES] \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set paths $name [string trim $value]
        }
    }
    foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
        if {![dict exists $paths $name] || [dict get $paths $name] eq ""} {
            error "the flow does not define $name"
        }
    }

    # FLOW
    set log [file join $work flow.log]
    if {[catch {make $work >& $log} message]} {
        puts stderr [tail $log]
        error "the flow failed, see $log"
    }
    set results [dict get $paths RESULTS_DIR]
    foreach product {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $product]]} {
            error "the flow left no $product in $results"
        }
    }

    # FIGURES
    set violations [route_violations [read_file [file join [dict get $paths LOG_DIR] 5_2_route.json]]]

    set ::env(RESULTS_DIR) $results
    set ::env(SEQUENCER_SDC) [file join $here sequencer.sdc]
    set ::env(SLOW_LIB_FILES) [dict get $paths SLOW_LIB_FILES]
    set ::env(FAST_LIB_FILES) [dict get $paths FAST_LIB_FILES]
    set timing_log [file join $work timing.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads $cores \
                    [file join $here timing.tcl] >& $timing_log} message]} {
        puts stderr [tail $timing_log]
        error "the timing session failed, see $timing_log"
    }
    set slack [figures [read_file $timing_log] $slack_names]

    puts "route_violations = $violations"
    dict for {name value} $slack {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

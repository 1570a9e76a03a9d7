namespace eval logic_reset {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable finished "logic_reset finished"
}

# The testbench must have reached its last line and printed the count
# exactly once.
proc logic_reset::figure {text} {
    variable finished
    if {[lsearch -exact [split $text \n] $finished] < 0} {
        error "the testbench stopped before its end"
    }
    set matches [regexp -all -inline -line {^unknown_outputs = (\S*)$} $text]
    if {[llength $matches] == 0} {
        error "no unknown_outputs line"
    }
    if {[llength $matches] > 2} {
        error "unknown_outputs is printed more than once"
    }
    set value [lindex $matches 1]
    if {![string is entier -strict $value] || $value < 0} {
        error "unknown_outputs is not a count: $value"
    }
    return $value
}

proc logic_reset::main {} {
    variable here
    variable root

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build logic_reset]
    }
    file mkdir $work
    set image [file join $work logic_reset.vvp]
    file delete $image

    # COMPILE
    set sources [list [file join $here logic_reset.sv]]
    foreach module {sequencer counter synchroniser} {
        lappend sources [file join $root rtl $module.sv]
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }

    # RUN
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open [file join $work logic_reset.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "vvp failed:\n$output"
    }
    puts "unknown_outputs = [figure $output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_reset::main} message]} {
        puts stderr "logic_reset: $message"
        exit 1
    }
}

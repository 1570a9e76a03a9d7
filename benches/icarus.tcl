namespace eval icarus {}

# The run folder that signoff gives, else one under build/
proc icarus::folder {root name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build $name]
    }
    file mkdir $work
    return $work
}

# Compiles the sources, runs the image with its plusargs and keeps the
# output in NAME.log. A compile or run error fails with the tool's words.
proc icarus::simulate {work name sources args} {
    set image [file join $work $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }

    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "vvp failed:\n$output"
    }
    return $output
}

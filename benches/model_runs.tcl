set root [pwd]
source [file join $root scripts conversion.tcl]
source [file join $root scripts model.tcl]
source [file join $root model characterise.tcl]

namespace eval model_runs {
    variable root $::root
    variable directory $::env(SIGNOFF_DIR)
    variable sources [concat [lsort [glob [file join $::root model *.sv]]] \
        [lmap name {sequencer counter synchroniser} {file join $::root rtl $name.sv}]]
}

# Runs a tool in the run folder with its output in a log. A non-zero exit
# or a signal is a failed simulation, so the bench stops there.
proc model_runs::logged {log args} {
    variable directory
    if {[catch {exec {*}$args >& [file join $directory $log]} message]} {
        puts stderr "$args failed: $message"
        puts stderr [exec tail -20 [file join $directory $log]]
        exit 1
    }
}

proc model_runs::text {name} {
    variable directory
    set channel [open [file join $directory $name]]
    set text [read $channel]
    close $channel
    return $text
}

# MODEL
# Each run is "pixels conversions current"; pixels above zero draws a new
# mismatch for each pixel. Further arguments are plusargs of the model.
proc model_runs::model {runs {log model.log} args} {
    variable directory
    variable sources
    set channel [open [file join $directory runs.txt] w]
    puts $channel [join $runs \n]
    close $channel
    logged iverilog.log iverilog -g2012 -Wall -Wno-timescale -o [file join $directory model.vvp] {*}$sources
    logged $log vvp -n [file join $directory model.vvp] +runs=[file join $directory runs.txt] \
        +parameters=[file join $directory parameters.txt] +noise_seed=1 +mismatch_seed=1 {*}$args
    model::records [text $log]
}

# TRANSISTORS
# The channel testbench at one photocurrent, started in the background and
# collected by transistor_interval.
proc model_runs::transistor_start {current} {
    variable root
    variable directory
    global env
    set logic [string map [list {$ROOT} $root] [text [file join $root spice logic.spice]]]
    set channel [open [file join $directory logic.spice] w]
    puts -nonewline $channel $logic
    close $channel

    set probes {v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)}
    set channel [open [file join $directory transistor.sp] w]
    puts $channel "NESTIC channel at $current A for the model comparison"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $channel ".include [file join $directory logic.spice]"
    puts $channel ".include [file join $root benches channel_bench.spice]"
    puts $channel ".save $probes v(done_late)"
    puts $channel ".tran 0.2n {tstop} 0 2n"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "alterparam iph=$current"
    puts $channel "reset"
    puts $channel "stop when v(done_late) > 0.5"
    puts $channel "run"
    puts $channel "write [file join $directory transistor.raw] $probes"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    file delete [file join $directory transistor.raw]
    open [list |ngspice -b -o [file join $directory transistor.log] [file join $directory transistor.sp] 2>@1] r
}

proc model_runs::transistor_interval {pipe} {
    variable directory
    global env
    if {[catch {close $pipe} message]} {
        puts stderr "ngspice failed on transistor.sp: $message"
        puts stderr [exec tail -20 [file join $directory transistor.log]]
        exit 1
    }
    dict get [conversion::read [file join $directory transistor.raw] $env(SIGNOFF_VDD)] interval
}

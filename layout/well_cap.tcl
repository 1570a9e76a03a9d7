set cell well_cap
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

# CAPACITOR
# One finger, gate contact on top for nw, both columns down to the ring,
# whose bottom side carries the vss rail.
place capacitor sky130_fd_pr__nfet_01v8 ndc 0 0 {w 15 l 7.5 nf 1 guard 1 topc 1 botc 0 viagb 100}
set left -0.265
set right_edge [expr {[right capacitor] + 0.265}]
horizontal metal1 0 $left $right_edge
tie_to_ring capacitor 0 left
tie_to_ring capacitor 1 right

# NW
set gate_y [expr {([get capacitor top_y1] + [get capacitor top_y2]) / 2.0}]
paint_box metal1 [expr {[gate capacitor 0] - [get capacitor pad_half]}] [get capacitor top_y1] \
    [expr {[gate capacitor 0] + [get capacitor pad_half]}] [get capacitor top_y2]

# PORTS
set index 1
foreach {net layer x y} [list \
    nw metal1 [gate capacitor 0] $gate_y \
    vss metal1 [expr {$left + 0.3}] 0] {
    centre_box $x $y 0.05 0.05
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

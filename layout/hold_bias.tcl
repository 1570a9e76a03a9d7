set cell hold_bias
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# LEG
# Four 0.5/10 rows in series, each ring on the last. Rows 1 and 2 and rows
# 3 and 4 face each other with their gate contacts. From the bottom: vss,
# then the chain alternates right and left, and ends at vh on the left of
# the top row.
set y 0
foreach row {1 2 3 4} pads {top bottom top bottom} {
    set shape [list w 0.5 l 10 nf 1 guard 1 topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}]]
    if {$row == 1} { lappend shape viagb 100 }
    place leg$row $nfet ndc 0 $y $shape
    set y [top leg$row]
}

# DIODE
# Eight 4/0.5 fingers over the leg, gate contacts on top. Its ring carries
# the vdd rail on its bottom side.
set diode_y [expr {[top leg4] + 0.8}]
place diode $pfet pdc 0 $diode_y {w 4 l 0.5 nf 8 guard 1 topc 1 botc 0 viagb 100}

# EDGES AND RAILS
set left -0.265
set right_edge [expr {max([right leg1], [right diode]) + 0.265}]
set vdd_y $diode_y
horizontal metal1 0 $left $right_edge
horizontal metal1 $vdd_y $left $right_edge

# VSS
tie_to_ring leg1 0 left

# CHAIN
# Each link on metal2 between two contact columns, clear of the gate
# contacts between them.
foreach {lower upper index} {leg1 leg2 1 leg2 leg3 0 leg3 leg4 1} {
    set x [column $lower $index]
    via1_at $x [middle $lower] y y
    via1_at $x [middle $upper] y y
    paint_box metal2 [expr {$x - 0.13}] [middle $lower] [expr {$x + 0.13}] [middle $upper]
}

# IBIAS
# Facing gate contacts joined across each pair of rows, the two pairs
# joined over the gates of rows 2 and 3, and a line out on the right, on
# the side of the bias's own ibias pin.
foreach {lower upper} {leg1 leg2 leg3 leg4} {
    paint_box metal1 [expr {[gate $lower 0] - [get $lower pad_half]}] [get $lower top_y1] \
        [expr {[gate $lower 0] + [get $lower pad_half]}] [get $upper bottom_y2]
}
set gate_x [gate leg2 0]
vertical metal1 $gate_x [get leg1 top_y1] [get leg4 bottom_y2]
set ibias_y [expr {([get leg1 top_y2] + [get leg2 bottom_y1]) / 2.0}]
paint_box metal1 [expr {[gate leg1 0] + [get leg1 pad_half] - 0.1}] [expr {$ibias_y - 0.1}] $right_edge [expr {$ibias_y + 0.1}]

# VDD
# Diode sources down to the ring on local interconnect
foreach index {0 2 4 6 8} {
    set x [column diode $index]
    paint_box li [expr {$x - 0.085}] $diode_y [expr {$x + 0.085}] [expr {[get diode column_y1] + 0.04}]
}

# VH
# Gate contacts in one bar, each drain column up into it, and the top
# leg's left column up to it on metal2, which leaves on the left edge.
set bar_x1 [expr {[column diode 0] - 0.2}]
paint_box metal1 $bar_x1 [get diode top_y1] [expr {[gate diode 7] + [get diode pad_half]}] [get diode top_y2]
foreach index {1 3 5 7} {
    vertical metal1 [column diode $index] [get diode column_y1] [get diode top_y1]
}
set vh_x [column leg4 0]
set vh_y [expr {([get diode top_y1] + [get diode top_y2]) / 2.0}]
via1_at $vh_x [middle leg4] y y
via1_at $vh_x $vh_y x x
paint_box metal2 [expr {$vh_x - 0.13}] [middle leg4] [expr {$vh_x + 0.13}] $vh_y
horizontal metal2 $vh_y $left $vh_x

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$right_edge - 0.3}] $vdd_y \
    vss metal1 [expr {$left + 0.3}] 0 \
    ibias metal1 [expr {$right_edge - 0.2}] $ibias_y \
    vh metal2 [expr {$left + 0.2}] $vh_y] {
    centre_box $x $y 0.05 0.05
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

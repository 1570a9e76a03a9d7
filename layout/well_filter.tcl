set cell well_filter
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8

# NFET ROW
# The well capacitor, gate up towards nw.
place capacitor $nfet ndc 0 0 {w 6 l 10 nf 2 guard 1 topc 1 botc 0 grc 0 viagb 100}

# PFET ROW
# Hold stack over the capacitor, then the precharge switch and the
# inverter's pfet. The hold and the switch have their gate contacts on top,
# so their diffusions line up for nw. The stack's two fingers share the middle column, so they
# are in series. Rings abut, with no contacts on the shared sides.
set pfet_y [expr {[top capacitor] + $gap}]
place hold $pfet pdc 0 $pfet_y {w 0.42 l 10 nf 2 guard 1 topc 1 botc 0 grc 0 viagt 100}
place precharge $pfet pdc [right hold] $pfet_y {w 0.42 l 0.5 nf 1 guard 1 topc 1 botc 0 glc 0 grc 0 viagt 100}
place inverter_p $pfet pdc [right precharge] $pfet_y {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 glc 0 viagt 100}

# INVERTER NFET
# Under its pfet, standing on the vss rail, with the gate contacts facing.
set inverter_x [expr {[column inverter_p 0] - [lindex [dict get [probe $nfet ndc {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0}] columns] 0]}]
place inverter_n $nfet ndc $inverter_x 0 {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}

# One n-well over the whole row, so that no notch is left between rings.
paint_box nwell -0.265 [expr {$pfet_y - 0.265}] [expr {[right inverter_p] + 0.265}] \
    [expr {[top hold] + 0.265}]

# EDGES AND RAILS
set left -0.265
set right_edge [expr {max([right inverter_p], [right inverter_n]) + 0.265}]
set vdd_y [top hold]
horizontal metal1 0 $left $right_edge
horizontal metal1 $vdd_y $left $right_edge

# SUPPLY TIES
tie_to_ring capacitor 0 left
tie_to_ring inverter_n 1 right
tie_to_ring hold 0 left
tie_to_ring precharge 1 right
tie_to_ring inverter_p 1 right

# The capacitor's middle column reaches the bottom ring on local
# interconnect, past the gate's missing bottom contacts.
set middle_x [column capacitor 1]
paint_box li [expr {$middle_x - 0.085}] 0 [expr {$middle_x + 0.085}] [get capacitor column_y2]
set right_x [column capacitor 2]
paint_box li [expr {$right_x - 0.085}] 0 [expr {$right_x + 0.085}] [get capacitor column_y2]

# NW
# Stack end and precharge drain on one metal2 line, down the gap to the
# capacitor's gate strap.
set nw_y [middle hold]
set stack_x [column hold 2]
set precharge_x [column precharge 0]
via1_at $stack_x $nw_y y x
via1_at $precharge_x $nw_y y x
paint_box metal2 [expr {$stack_x - 0.13}] [expr {$nw_y - 0.13}] [expr {$precharge_x + 0.13}] [expr {$nw_y + 0.13}]
set gate_y [expr {([get capacitor top_y1] + [get capacitor top_y2]) / 2.0}]
paint_box metal1 [expr {[gate capacitor 0] - [get capacitor pad_half]}] [get capacitor top_y1] \
    [expr {[gate capacitor 1] + [get capacitor pad_half]}] [get capacitor top_y2]
set drop_x [expr {[gate capacitor 1] + [get capacitor pad_half] - 0.2}]
via1_at $drop_x $gate_y y y
paint_box metal2 [expr {$drop_x - 0.13}] $gate_y [expr {$drop_x + 0.13}] $nw_y
horizontal metal2 $nw_y $drop_x $stack_x

# VH
# Both stack gates strapped across their top contacts
paint_box metal1 $left [get hold top_y1] [expr {[gate hold 1] + [get hold pad_half]}] [get hold top_y2]

# RST
# Inverter gates face each other across the gap between the rows.
set rst_x [gate inverter_n 0]
vertical metal1 $rst_x [get inverter_n top_y1] [get inverter_p bottom_y2]
set rst_y [expr {($pfet_y + [top inverter_n]) / 2.0}]

# RSTB
# Inverter drains on metal2 over the gate contacts, then up and left to
# the precharge gate's top contact.
set rstb_x [column inverter_n 0]
set switch_y [expr {([get precharge top_y1] + [get precharge top_y2]) / 2.0}]
via1_at $rstb_x [middle inverter_n] y y
via1_at $rstb_x [middle inverter_p] y y
paint_box metal2 [expr {$rstb_x - 0.13}] [middle inverter_n] [expr {$rstb_x + 0.13}] [expr {$switch_y + 0.13}]
paint_box metal1 [expr {[gate precharge 0] - [get precharge pad_half]}] [get precharge top_y1] \
    [expr {[gate precharge 0] + [get precharge pad_half]}] [get precharge top_y2]
via1_at [gate precharge 0] $switch_y x x
horizontal metal2 $switch_y [gate precharge 0] [expr {$rstb_x + 0.13}]

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$left + 0.3}] $vdd_y \
    vss metal1 [expr {$left + 0.3}] 0 \
    rst metal1 $rst_x $rst_y \
    vh metal1 [expr {$left + 0.2}] [expr {([get hold top_y1] + [get hold top_y2]) / 2.0}] \
    nw metal2 [expr {($drop_x + $stack_x) / 2.0}] $nw_y] {
    centre_box $x $y 0.05 0.05
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

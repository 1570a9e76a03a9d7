set cell well_filter
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8
set inverter_n_shape {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 glc 0 viagb 100}
set inverter_p_shape {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 glc 0}

# NFET ROW
# The well capacitor with its gate contacts up towards nw, and the
# inverter's nfet beside it, gate contact facing the pfet above it. The
# 0.6 um gap puts the pfets above it clear of the hold's ring.
place capacitor $nfet ndc 0 0 {w 12 l 5 nf 2 guard 1 topc 1 botc 0 grc 0 viagb 100}
place inverter_n $nfet ndc [expr {[right capacitor] + 0.6}] 0 $inverter_n_shape

# PFET ROWS
# The hold stack is two single-finger devices, one above the other, with
# their gate contacts facing across the middle. The inverter's pfet stands
# over its nfet, and the precharge switch over the inverter's pfet. All
# share one n-well.
set lower_y [expr {[top capacitor] + $gap}]
place hold_lower $pfet pdc 0 $lower_y {w 0.42 l 10 nf 1 guard 1 topc 1 botc 0 grc 0}
set upper_y [top hold_lower]
place hold_upper $pfet pdc 0 $upper_y {w 0.42 l 10 nf 1 guard 1 topc 0 botc 1 grc 0 viagt 100}
set inverter_x [expr {[column inverter_n 0] - [lindex [dict get [probe $pfet pdc $inverter_p_shape] columns] 0]}]
place inverter_p $pfet pdc $inverter_x $lower_y $inverter_p_shape
place precharge $pfet pdc $inverter_x $upper_y {w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1 glc 0 gbc 0 viagt 100}

paint_box nwell -0.265 [expr {$lower_y - 0.265}] \
    [expr {max([right precharge], [right inverter_p]) + 0.265}] [expr {[top hold_upper] + 0.265}]

# EDGES AND RAILS
set left -0.265
set right_edge [expr {max([right precharge], [right inverter_p], [right inverter_n]) + 0.265}]
set vdd_y [top hold_upper]
horizontal metal1 0 $left $right_edge
horizontal metal1 $vdd_y $left $right_edge

# SUPPLY TIES
tie_to_ring capacitor 0 left
tie_to_ring inverter_n 1 right
tie_to_ring hold_lower 1 right
tie_to_ring precharge 1 right
tie_to_ring inverter_p 1 right

# The capacitor's other columns reach the bottom ring on local
# interconnect, where the gate has no bottom contacts.
foreach index {1 2} {
    set x [column capacitor $index]
    paint_box li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [get capacitor column_y2]
}

# HM
# The stack's middle node: both left columns, joined on metal2 beside the
# gate contacts.
set hm_x [column hold_lower 0]
via1_at $hm_x [middle hold_lower] y y
via1_at $hm_x [middle hold_upper] y y
paint_box metal2 [expr {$hm_x - 0.13}] [middle hold_lower] [expr {$hm_x + 0.13}] [middle hold_upper]

# VH
# The two gate contacts face each other and are joined straight across.
paint_box metal1 [expr {[gate hold_lower 0] - [get hold_lower pad_half]}] [get hold_lower top_y1] \
    [expr {[gate hold_lower 0] + [get hold_lower pad_half]}] [get hold_upper bottom_y2]
set vh_y [expr {([get hold_lower top_y2] + [get hold_upper bottom_y1]) / 2.0}]
paint_box metal1 $left [expr {$vh_y - 0.1}] [expr {[gate hold_lower 0] - [get hold_lower pad_half] + 0.1}] [expr {$vh_y + 0.1}]

# NW
# Upper hold drain and precharge drain on one metal2 line, with a drop to
# the capacitor's gate strap between them.
set nw_y [middle hold_upper]
set stack_x [column hold_upper 1]
set precharge_x [column precharge 0]
via1_at $stack_x $nw_y y x
via1_at $precharge_x $nw_y y x
horizontal metal2 $nw_y [expr {$stack_x - 0.13}] [expr {$precharge_x + 0.13}]
set gate_y [expr {([get capacitor top_y1] + [get capacitor top_y2]) / 2.0}]
paint_box metal1 [expr {[gate capacitor 0] - [get capacitor pad_half]}] [get capacitor top_y1] \
    [expr {[gate capacitor 1] + [get capacitor pad_half]}] [get capacitor top_y2]
set drop_x [expr {[gate capacitor 1] + [get capacitor pad_half] - 0.2}]
via1_at $drop_x $gate_y y y
paint_box metal2 [expr {$drop_x - 0.13}] $gate_y [expr {$drop_x + 0.13}] [expr {$nw_y + 0.13}]

# RST
# Inverter gates face each other across the gap between the rows, and rst
# leaves on the right edge.
set rst_x [gate inverter_n 0]
vertical metal1 $rst_x [get inverter_n top_y1] [get inverter_p bottom_y2]
set rst_y [expr {($lower_y + [top inverter_n]) / 2.0}]
paint_box metal1 $rst_x [expr {$rst_y - 0.1}] $right_edge [expr {$rst_y + 0.1}]

# RSTB
# Inverter drains on metal2 over the gate contacts, then up to the
# precharge gate's bottom contact.
set rstb_x [column inverter_n 0]
set switch_y [expr {([get precharge bottom_y1] + [get precharge bottom_y2]) / 2.0}]
via1_at $rstb_x [middle inverter_n] y y
via1_at $rstb_x [middle inverter_p] y y
paint_box metal2 [expr {$rstb_x - 0.13}] [middle inverter_n] [expr {$rstb_x + 0.13}] [expr {$switch_y + 0.13}]
paint_box metal1 [expr {[gate precharge 0] - [get precharge pad_half]}] [get precharge bottom_y1] \
    [expr {[gate precharge 0] + [get precharge pad_half]}] [get precharge bottom_y2]
via1_at [gate precharge 0] $switch_y x x
horizontal metal2 $switch_y [expr {[gate precharge 0] - 0.13}] [expr {$rstb_x + 0.13}]

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$left + 0.3}] $vdd_y \
    vss metal1 [expr {$left + 0.3}] 0 \
    rst metal1 [expr {$right_edge - 0.2}] $rst_y \
    vh metal1 [expr {$left + 0.2}] $vh_y \
    nw metal2 $drop_x [expr {($gate_y + $nw_y) / 2.0}]] {
    centre_box $x $y 0.05 0.05
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

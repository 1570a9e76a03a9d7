set cell gain_stage
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8

# FILTER RESISTOR
# Bottom row on its own. Its ring carries the vss rail, its gate contact
# faces the rail and its columns leave upwards.
place filter $nfet ndc 0 0 {w 0.42 l 10 nf 1 guard 1 topc 0 botc 1 viagb 100}
set row [top filter]

# COMMON SOURCE AND INVERTER NFET
# Both stand on the filter's ring. The common source sits under the middle
# column of the load, so that x runs straight up.
set load_shape {w 3 l 2 nf 2 guard 1 topc 1 botc 0 grc 0}
set load_probe [probe $pfet pdc $load_shape]
set common_shape {w 1.4 l 0.25 nf 1 guard 1 topc 0 botc 1 gbc 0}
set common_probe [probe $nfet_lvt ndc $common_shape]
set common_x [expr {[lindex [dict get $load_probe columns] 1] - [lindex [dict get $common_probe columns] 1]}]
place common $nfet_lvt ndc $common_x $row $common_shape

set load_width [dict get $load_probe width]
place inverter_n $nfet ndc $load_width $row {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 gbc 0}

# PFET ROW
# Rings abut, with no contacts on the shared sides.
set pfet_y [expr {max([top common], [top inverter_n]) + $gap}]
place load $pfet pdc 0 $pfet_y $load_shape
place inverter_p $pfet pdc [right load] $pfet_y {w 1.26 l 0.15 nf 1 guard 1 topc 0 botc 1 glc 0 grc 0}
place capacitor $pfet pdc [right inverter_p] $pfet_y {w 4 l 4 nf 1 guard 1 topc 1 botc 1 glc 0 viagt 100}

# One n-well over the whole row, since the short inverter pfet would leave
# a notch narrower than the well spacing between its neighbours.
paint_box nwell -0.265 [expr {$pfet_y - 0.265}] [expr {[right capacitor] + 0.265}] \
    [expr {[top capacitor] + 0.265}]

# EDGES AND RAILS
set left -0.265
set tie_x [expr {max([right capacitor], [right filter]) + 0.5}]
set right_edge [expr {$tie_x + 0.4}]
set vdd_y [top capacitor]
horizontal metal1 0 $left $right_edge
horizontal metal1 $vdd_y $left $right_edge

# SUPPLY TIES
tie_to_ring common 0 left
tie_to_ring inverter_n 0 left
tie_to_ring load 0 left
tie_to_ring load 2 right
tie_to_ring inverter_p 0 left
tie_to_ring capacitor 0 left
tie_to_ring capacitor 1 right

# Filter gate to vdd, from the end of its gate contact round the right
# side of the cell
set pad_y1 [get filter bottom_y1]
set pad_y2 [get filter bottom_y2]
paint_box metal1 [expr {[gate filter 0] + [get filter pad_half]}] $pad_y1 [expr {$tie_x + 0.115}] $pad_y2
vertical metal1 $tie_x $pad_y1 [expr {$vdd_y + 0.115}]

# VBP
set vbp_y [middle filter]
via1_at [column filter 0] $vbp_y
horizontal metal2 $vbp_y $left $right_edge

# VBP_FILT
# Filter source straight up to the capacitor's lower gate contact, and the
# load's gates to its upper one over the inverter pfet.
set filter_x [column filter 1]
vertical metal1 $filter_x [get filter column_y1] [get capacitor bottom_y2]
set strap_y1 [get load top_y1]
set strap_y2 [get load top_y2]
set jog_x [right inverter_p]
paint_box metal1 [expr {[gate load 0] - [get load pad_half]}] $strap_y1 [expr {$jog_x + 0.115}] $strap_y2
vertical metal1 $jog_x $strap_y1 [get capacitor top_y2]
paint_box metal1 [expr {$jog_x - 0.115}] [get capacitor top_y1] [gate capacitor 0] [get capacitor top_y2]

# X
# Common-source drain up to the load drain, then across the gap to the
# inverter gates, whose contacts face each other.
set x_column [column common 1]
vertical metal1 $x_column [get common column_y1] [get load column_y2]
set gap_y [expr {($pfet_y + max([top common], [top inverter_n])) / 2.0}]
paint_box metal1 [expr {$x_column - 0.115}] [expr {$gap_y - 0.115}] [gate inverter_n 0] [expr {$gap_y + 0.115}]
vertical metal1 [gate inverter_n 0] [get inverter_n top_y1] [get inverter_p bottom_y2]

# OUT
# The drains pass over the gate contacts on metal2.
set out_x [column inverter_n 1]
via1_at $out_x [middle inverter_n] y y
via1_at $out_x [middle inverter_p] y y
paint_box metal2 [expr {$out_x - 0.13}] [middle inverter_n] [expr {$out_x + 0.13}] [middle inverter_p]
horizontal metal2 $gap_y [expr {$out_x - 0.13}] $right_edge

# IN
paint_box metal1 $left [get common bottom_y1] [expr {[gate common 0] + [get common pad_half]}] [get common bottom_y2]

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set in_y [expr {([get common bottom_y1] + [get common bottom_y2]) / 2.0}]
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$left + 0.3}] $vdd_y \
    vss metal1 [expr {$left + 0.3}] 0 \
    in metal1 [expr {$left + 0.2}] $in_y \
    out metal2 [expr {$right_edge - 0.2}] $gap_y \
    vbp metal2 [expr {$right_edge - 0.2}] $vbp_y] {
    centre_box $x $y 0.1 0.1
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

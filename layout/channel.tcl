set cell channel
source [file join [file dirname [info script]] common open.tcl]

source [file join $common grid.tcl]
proc hline {layer x1 x2 y half} {
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vline {layer x y1 y2 half} {
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with the kit's own pads. A stack goes from metal1 up to metal2,
# metal3 or metal4.
proc via1_at {x y} {
    centre_box $x $y 0.13 0.13
    sky130::via1_draw
}
proc via2_at {x y} {
    centre_box $x $y 0.14 0.14
    sky130::via2_draw
}
proc via3_at {x y} {
    centre_box $x $y 0.16 0.16
    sky130::via3_draw
}
proc stack_at {x y top} {
    via1_at $x $y
    if {$top >= 3} { via2_at $x $y }
    if {$top >= 4} { via3_at $x $y }
}

# A row of stacks along a strap, 0.5 um apart
proc stack_row {x1 x2 y top} {
    for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + 0.5}]} {
        stack_at $x $y $top
    }
}

proc port_label {name layer x y index} {
    centre_box $x $y 0.1 0.1
    label $name c $layer
    if {$index > 0} { port make $index }
}

# LEAF OUTLINES AND PORTS
# Each leaf is read once, in its own coordinates: its outline and the
# centre of every port label.
set leaf_ports {
    reset_switch {vdd pd rst vss}
    pd_cap {pd vss}
    ref_select {vdd vss vref1 vref2 sel out}
    preamp {vdd vss inp inn out vbp nw}
    gain_stage {vdd vss in out vbp}
    bias {vdd vss ibias vbp}
    well_filter {vdd vss rst vh nw}
    hold_bias {vdd vss ibias vh}
    well_cap {nw vss}
}
set first 1
foreach {leaf ports} $leaf_ports {
    load $leaf
    if {$first} {
        cellname delete (UNNAMED)
        set first 0
    }
    select top cell
    set outline($leaf) [lmap value [box values] {magic::i2u $value}]
    select clear
    foreach port $ports {
        findlabel $port
        lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
        set port_box($leaf,$port) [list $x1 $y1 $x2 $y2]
    }
}

load $cell

proc leaf_x {leaf port} {
    lassign $::port_box($leaf,$port) x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}
proc leaf_y {leaf port} {
    lassign $::port_box($leaf,$port) - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}
proc edge {leaf side} {
    return [lindex $::outline($leaf) [lsearch {left bottom right top} $side]]
}

# FLOORPLAN
# The preamp stands in the middle. The reset switch and the node capacitor
# sit on its left at inp, the reference selector on its left at inn and
# below them, the gain stage on its right at out and the bias above the
# gain stage at vbp. The gaps between outlines keep n-wells at least
# 1.27 um apart. On the right the preamp's pair well stops 0.84 um inside
# its outline, so the gain stage comes within 0.49 um of it.
set origin(preamp) {0 0}
set inp_y [leaf_y preamp inp]
set inn_y [leaf_y preamp inn]
set out_y [leaf_y preamp out]
set vbp_y [leaf_y preamp vbp]
set preamp_left [edge preamp left]
set preamp_right [edge preamp right]

set gain_x [expr {$preamp_right + 0.49 - [edge gain_stage left]}]
set gain_y [expr {$out_y - [leaf_y gain_stage in]}]
set origin(gain_stage) [list $gain_x $gain_y]

set bias_x [expr {$preamp_right + 1.34 - [edge bias left]}]
set bias_y [expr {$vbp_y - [leaf_y bias vbp]}]
set origin(bias) [list $bias_x $bias_y]

# The reset switch stands just above the pd run, which passes under its
# ring, and its source column drops onto the run.
set reset_x [expr {$preamp_left - 0.52 - [edge reset_switch right]}]
set reset_y [expr {$inp_y + 0.43}]
set origin(reset_switch) [list $reset_x $reset_y]

# The capacitor's plate is stacked down to the run straight above its
# centre. The stack's metal3 pad keeps 1.4 um from the plate (capm.11
# asks 1.34 um), which sets the capacitor's height.
set plate_half 1.0
set cap_x [expr {$preamp_left - 0.575 - [edge pd_cap right]}]
set stack_x [expr {$cap_x + [leaf_x pd_cap pd]}]
set cap_y [expr {$inp_y - 0.17 - 1.4 - $plate_half - [leaf_y pd_cap pd]}]
set origin(pd_cap) [list $cap_x $cap_y]

# vsel leaves the selector's output strip on metal2 in the free band
# between the upper gate line and the top pads, level with inn.
set select_exit 4.8
set select_x [expr {$preamp_left - 1.37 - [edge ref_select right]}]
set select_y [expr {$inn_y - $select_exit}]
set origin(ref_select) [list $select_x $select_y]

# The well filter and its hold bias stand in a column right of the gain
# stage, under the bias: the filter on the vss strap, the hold bias with
# its vdd rail level with the gain stage's.
set column_x [expr {$gain_x + [edge gain_stage right] + 3.1}]
set origin(well_filter) [list $column_x [expr {-0.5}]]
set gain_vdd_level [expr {$gain_y + [leaf_y gain_stage vdd]}]
set origin(hold_bias) [list $column_x [expr {$gain_vdd_level - [leaf_y hold_bias vdd]}]]

# The second well capacitor fills the corner under the selector, on the
# vss strap.
set origin(well_cap) [list [expr {$preamp_left - 0.6 - [edge well_cap right]}] -0.5]

# PLACEMENT
# Each leaf is placed once, its own origin at its final spot.
foreach leaf {preamp gain_stage bias reset_switch pd_cap ref_select well_filter hold_bias well_cap} {
    lassign $origin($leaf) x y
    set_box $x $y $x $y
    getcell $leaf child 0 0
}

proc at_x {leaf port} { return [expr {[lindex $::origin($leaf) 0] + [leaf_x $leaf $port]}] }
proc at_y {leaf port} { return [expr {[lindex $::origin($leaf) 1] + [leaf_y $leaf $port]}] }
proc box_of {leaf port} {
    lassign $::origin($leaf) x y
    lassign $::port_box($leaf,$port) x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# CHANNEL OUTLINE
set left_edge [expr {$select_x + [edge ref_select left] - 3.95}]
set bottom_edge -1.2
set top_edge [expr {[at_y preamp vdd] + 1.085}]
set right_edge [expr {$bias_x + [edge bias right]}]

# PD
# One metal1 run from the capacitor's stack past the switch's source to
# inp. A vss line runs below it and the switch's vss strap above it.
lassign [box_of reset_switch pd] source_x1 - source_x2 source_y2
hline metal1 [expr {$stack_x - 0.18}] [expr {$preamp_left + 0.2}] $inp_y 0.1
paint_box metal1 $source_x1 [expr {$inp_y - 0.1}] $source_x2 $source_y2
stack_at $stack_x $inp_y 4
hline metal3 [expr {$stack_x - 0.4}] [expr {$stack_x + 0.4}] $inp_y 0.17
set plate_top [expr {$cap_y + [leaf_y pd_cap pd] + $plate_half}]
vline metal4 $stack_x [expr {$plate_top - 0.3}] [expr {$inp_y + 0.165}] 0.2

set shield_y [expr {$inp_y - 0.47}]
lassign [box_of reset_switch vss] switch_vss_x1 - - -
set reset_vss_y [at_y reset_switch vss]
hline metal1 [expr {$stack_x - 1.1}] [expr {$preamp_left - 0.335}] $shield_y 0.15
paint_box metal1 [expr {$stack_x - 1.1}] [expr {$shield_y - 0.15}] \
    [expr {$stack_x - 0.8}] [expr {$reset_vss_y + 0.115}]

# VSEL
# A route of its own from the selector's output strip to inn
set vsel_x [at_x ref_select out]
via2_at $vsel_x $inn_y
set inn_via_x [expr {$preamp_left - 0.635}]
hline metal2 [expr {$vsel_x - 0.14}] [expr {$inn_via_x + 0.13}] $inn_y 0.15
via1_at $inn_via_x $inn_y
hline metal1 [expr {$inn_via_x - 0.18}] [expr {$preamp_left + 0.2}] $inn_y 0.1

# PREAMP OUTPUT
hline metal1 [expr {$preamp_right - 0.15}] [expr {[at_x gain_stage in] + 0.1}] $out_y 0.1

# VBP
# The preamp's tail gate and the bias meet across a short gap. A metal3
# line drops from there to the gain stage's load, beside the preamp.
set gain_vbp_y [at_y gain_stage vbp]
set vbp_drop_x [expr {$preamp_right + 0.855}]
set vbp_via_x [expr {$preamp_right + 0.455}]
hline metal1 [expr {$preamp_right - 0.15}] [expr {$vbp_via_x + 0.18}] $vbp_y 0.25
via1_at $vbp_via_x $vbp_y
hline metal2 [expr {$vbp_via_x - 0.13}] [expr {$bias_x + [edge bias left] + 0.2}] $vbp_y 0.19
via2_at $vbp_drop_x $vbp_y
via2_at $vbp_drop_x $gain_vbp_y
vline metal3 $vbp_drop_x $gain_vbp_y $vbp_y 0.15

# COMP
set comp_y [at_y gain_stage out]
set gain_right [expr {$gain_x + [edge gain_stage right]}]
hline metal2 [expr {$gain_right - 0.2}] [expr {$gain_right + 0.7}] $comp_y 0.13

# IBIAS
set ibias_y [at_y bias ibias]
hline metal2 [expr {$right_edge - 0.2}] [expr {$right_edge + 0.45}] $ibias_y 0.13

# SELECTOR INPUTS
# sel continues its own gate line to the left edge. vref1 leaves its strip
# on metal2 in the upper free band, vref2 in the lower one.
set sel_y [at_y ref_select sel]
hline metal2 $left_edge [expr {$select_x + 0.2}] $sel_y 0.15
set vref1_x [at_x ref_select vref1]
via2_at $vref1_x $inn_y
hline metal2 $left_edge [expr {$vref1_x + 0.14}] $inn_y 0.15
set vref2_x [at_x ref_select vref2]
set vref2_y [expr {$select_y + 1.8}]
via2_at $vref2_x $vref2_y
hline metal2 $left_edge [expr {$vref2_x + 0.14}] $vref2_y 0.15

# RST
set rst_y [at_y reset_switch rst]
lassign [box_of reset_switch rst] rst_x1
hline metal1 $left_edge [expr {$rst_x1 + 0.2}] $rst_y 0.115

# SUPPLY STRAPS
# A vss strap runs along the bottom on the preamp's rail and a vdd strap
# along the top on its rail. A metal3 pair on the left feeds the selector,
# the switch and the capacitor. On the right, metal1 risers join the gain
# stage and the bias to the straps, and a metal3 strap carries vdd from the
# gain stage up to the bias.
set vss_left_x [expr {$left_edge + 2.5}]
set vdd_left_x [expr {$left_edge + 1.0}]
set strap_half 0.5
set preamp_vss_y [at_y preamp vss]
set preamp_vdd_y [at_y preamp vdd]
set vss_strap_right [expr {$gain_right + 2.0}]
paint_box metal1 $left_edge $bottom_edge $vss_strap_right [expr {$preamp_vss_y + 0.115}]
paint_box metal1 $left_edge [expr {$preamp_vdd_y - 0.115}] $right_edge $top_edge
set bottom_strap_y [expr {($bottom_edge + $preamp_vss_y - 0.115) / 2.0}]
set top_strap_y [expr {($top_edge + $preamp_vdd_y + 0.115) / 2.0}]

set select_vss_y [at_y ref_select vss]
set select_vdd_y [at_y ref_select vdd]
set reset_vdd_y [at_y reset_switch vdd]
lassign [box_of reset_switch vdd] reset_vdd_x1
paint_box metal3 [expr {$vss_left_x - $strap_half}] $bottom_edge \
    [expr {$vss_left_x + $strap_half}] [expr {$reset_vss_y + 0.3}]
paint_box metal3 [expr {$vdd_left_x - $strap_half}] [expr {$select_vdd_y - 0.3}] \
    [expr {$vdd_left_x + $strap_half}] $top_edge

hline metal1 [expr {$vss_left_x - $strap_half}] [expr {$select_x + 0.2}] $select_vss_y 0.115
hline metal1 [expr {$vdd_left_x - $strap_half}] [expr {$select_x + 0.2}] $select_vdd_y 0.115
hline metal1 [expr {$vss_left_x - $strap_half}] [expr {$switch_vss_x1 + 0.2}] $reset_vss_y 0.115
hline metal1 [expr {$vdd_left_x - $strap_half}] [expr {$reset_vdd_x1 + 0.2}] $reset_vdd_y 0.135
foreach {x y} [list $vss_left_x $bottom_strap_y $vss_left_x $select_vss_y $vss_left_x $reset_vss_y \
        $vdd_left_x $top_strap_y $vdd_left_x $select_vdd_y $vdd_left_x $reset_vdd_y] {
    stack_row [expr {$x - 0.25}] [expr {$x + 0.25}] $y 3
}

# The capacitor's bottom plate reaches the vss strap on its own metal3.
paint_box metal3 [expr {$vss_left_x - $strap_half}] [expr {$cap_y + 0.6}] $cap_x [expr {$cap_y + 1.8}]

set gain_vss_y [at_y gain_stage vss]
set gain_vdd_y [at_y gain_stage vdd]
set bias_vss_y [at_y bias vss]
set bias_vdd_y [at_y bias vdd]
foreach x [list [expr {$gain_x + 1.5}] [expr {$gain_right - 2.0}]] {
    paint_box metal1 [expr {$x - $strap_half}] $bottom_edge [expr {$x + $strap_half}] [expr {$gain_vss_y + 0.13}]
}
paint_box metal1 [expr {$vss_strap_right - 1.0}] $bottom_edge $vss_strap_right [expr {$bias_vss_y + 0.13}]
foreach x [list [expr {$bias_x + 1.0}] [expr {$vss_strap_right - 0.5}] [expr {$right_edge - 1.0}]] {
    paint_box metal1 [expr {$x - $strap_half}] [expr {$bias_vdd_y - 0.13}] [expr {$x + $strap_half}] $top_edge
}
set riser_x [expr {$gain_right - 2.0}]
paint_box metal3 [expr {$riser_x - $strap_half}] [expr {$gain_vdd_y - 0.2}] \
    [expr {$riser_x + $strap_half}] [expr {$bias_vdd_y + 0.2}]
stack_row [expr {$riser_x - 0.25}] [expr {$riser_x + 0.25}] $gain_vdd_y 3
stack_row [expr {$riser_x - 0.25}] [expr {$riser_x + 0.25}] $bias_vdd_y 3

# PAIR WELL
# nw leaves the preamp on metal3 below the mirror and runs straight to the
# well filter's drop to its capacitor.
set nw_y [at_y preamp nw]
set filter_nw_x [at_x well_filter nw]
hline metal3 [expr {[at_x preamp nw] - 0.2}] [expr {$filter_nw_x + 0.15}] $nw_y 0.15
via2_at $filter_nw_x $nw_y

# The second capacitor's gate takes the same line on across the preamp's
# lower half, under the mirror, and rises to its gate strap.
set cap_gate_x [at_x well_cap nw]
set cap_gate_y [at_y well_cap nw]
hline metal3 [expr {$cap_gate_x - 0.15}] [at_x preamp nw] $nw_y 0.15
vline metal3 $cap_gate_x [expr {$nw_y - 0.15}] [expr {$cap_gate_y + 0.15}] 0.15
stack_at $cap_gate_x $cap_gate_y 3

# WELL FILTER AND HOLD BIAS SUPPLIES
# The vss strap runs on under the filter. The hold bias takes vss from the
# bias's riser beside it. vdd comes down the right edge from the top strap
# on metal3, past the bias, to a metal1 riser that joins the hold bias's
# rail and the filter's top rail. The corridor between the gain stage and
# the bias's vss riser stays free for a route to the left edge.
set filter_right [expr {[lindex $origin(well_filter) 0] + [edge well_filter right]}]
set hold_left [expr {[lindex $origin(hold_bias) 0] + [edge hold_bias left]}]
set hold_right [expr {[lindex $origin(hold_bias) 0] + [edge hold_bias right]}]
paint_box metal1 [expr {$vss_strap_right - 0.5}] $bottom_edge $filter_right [expr {[at_y well_filter vss] + 0.13}]
set hold_vss_y [at_y hold_bias vss]
hline metal1 [expr {$vss_strap_right - 0.2}] [expr {$hold_left + 0.3}] $hold_vss_y 0.13
set filter_vdd_y [at_y well_filter vdd]
set vdd_riser_x [expr {$hold_right + 0.9}]
hline metal1 [expr {$hold_right - 0.3}] [expr {$vdd_riser_x + 0.25}] $gain_vdd_y 0.13
paint_box metal1 [expr {$vdd_riser_x - 0.25}] [expr {$filter_vdd_y - 0.13}] \
    [expr {$vdd_riser_x + 0.25}] [expr {$gain_vdd_y + 0.13}]
vline metal3 $vdd_riser_x [expr {$gain_vdd_y - 0.15}] [expr {$top_strap_y + 0.15}] 0.15
stack_at $vdd_riser_x $gain_vdd_y 3
stack_at $vdd_riser_x $top_strap_y 3

# VH
# From the hold bias's left edge down to the filter's, on metal2 beside
# the column.
set vh_x [expr {$hold_left - 0.25}]
set hold_vh_y [at_y hold_bias vh]
set filter_vh_y [at_y well_filter vh]
set filter_vh_x [at_x well_filter vh]
hline metal2 [expr {$vh_x - 0.13}] [expr {[at_x hold_bias vh] + 0.1}] $hold_vh_y 0.13
vline metal2 $vh_x $filter_vh_y $hold_vh_y 0.13
hline metal2 [expr {$vh_x - 0.13}] [expr {$filter_vh_x + 0.13}] $filter_vh_y 0.13
hline metal1 [expr {$filter_vh_x - 0.2}] [expr {$filter_vh_x + 0.2}] $filter_vh_y 0.1
via1_at $filter_vh_x $filter_vh_y

# HOLD BIAS IBIAS
# The hold bias's gate line joins the ibias pin on metal2, down the right
# edge outside the bias.
set ibias_x [expr {$right_edge + 0.35}]
set hold_ibias_y [at_y hold_bias ibias]
set hold_ibias_x [at_x hold_bias ibias]
via1_at $hold_ibias_x $hold_ibias_y
hline metal2 [expr {$hold_ibias_x - 0.13}] [expr {$ibias_x + 0.13}] $hold_ibias_y 0.13
vline metal2 $ibias_x $hold_ibias_y [expr {$ibias_y + 0.13}] 0.13

# WELL FILTER RST
# From the rst line at the left edge up to metal4, across the channel and
# down to the filter's inverter on the right edge.
set rst_riser_x [expr {$vss_left_x + 1.6}]
set filter_rst_x [at_x well_filter rst]
set filter_rst_y [at_y well_filter rst]
# Each stack's metal3 landing is widened to the layer's minimum area.
foreach {x y} [list $rst_riser_x $rst_y $filter_rst_x $filter_rst_y] {
    stack_at $x $y 4
    centre_box $x $y 0.25 0.25
    paint metal3
}
hline metal4 [expr {$rst_riser_x - 0.2}] [expr {$filter_rst_x + 0.2}] $rst_y 0.2
vline metal4 $filter_rst_x $filter_rst_y $rst_y 0.2

# PORTS
# Labels on top-cell metal in the order of the schematic's ports; vsel and
# vbp are named for probes.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$left_edge + 0.3}] $top_strap_y \
    vss metal1 [expr {$left_edge + 0.3}] $bottom_strap_y \
    pd metal1 [expr {$preamp_left - 0.8}] $inp_y \
    rst metal1 [expr {$left_edge + 0.2}] $rst_y \
    sel metal2 [expr {$left_edge + 0.2}] $sel_y \
    vref1 metal2 [expr {$left_edge + 0.2}] $inn_y \
    vref2 metal2 [expr {$left_edge + 0.2}] $vref2_y \
    ibias metal2 [expr {$right_edge + 0.25}] $ibias_y \
    comp metal2 [expr {$gain_right + 0.5}] $comp_y] {
    port_label $net $layer $x $y $index
    incr index
}
port_label vsel metal2 [expr {$inn_via_x - 0.6}] $inn_y 0
port_label vbp metal3 $vbp_drop_x [expr {($gain_vbp_y + $vbp_y) / 2.0}] 0

select top cell
puts "$cell size [lmap value [box values] {magic::i2u $value}]"
save $cell
gds write $cell
quit -noprompt

set tail_width 3
set tail_length 2
set tail_fingers 7                    ;# per row
set tail_rows 5
set pair_width 5                      ;# per finger, 4 fingers a side
set pair_length 1
set mirror_width 3                    ;# per finger, 4 fingers a side
set mirror_length 0.35
set resistor_width 0.35
set resistor_length 10.26

set cell preamp
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common grid.tcl]

# Guard ring centre lines of an instance, in um
proc ring {instance} {
    return [lmap value [instance list abutment $instance] {magic::i2u $value}]
}

# Bounding box in um of one layer's shapes inside an area given in um
proc extent_in {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}
proc extent {instance layer} {
    return [extent_in $layer {*}[ring $instance]]
}

proc place {instance device x y args} {
    set_box $x $y $x $y
    magic::gencell sky130::$device $instance {*}$args
}

# Ring size of a device, from a copy placed at the origin and removed again
proc probe {device args} {
    place probe $device 0 0 {*}$args
    lassign [ring probe] x1 y1 x2 y2
    select cell probe
    delete
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Via1 with its metal1 and metal2 pads; wide is the axis with 0.03 um more
# enclosure, along the wire it sits on.
proc via1_at {x y {wide x}} {
    centre_box $x $y 0.13 0.13
    paint via1
    if {$wide eq "x"} {
        centre_box $x $y 0.16 0.13
    } else {
        centre_box $x $y 0.13 0.16
    }
    paint metal1
    paint metal2
}

# Contact column up to metal2, for columns drawn without metal1. The
# metal1 pad is 0.34 um tall to clear metal1's minimum area.
proc stack_at {x y} {
    centre_box $x $y 0.085 0.085
    sky130::mcon_draw vert
    via1_at $x $y y
    centre_box $x $y 0.13 0.17
    paint metal1
}

proc hline {layer x1 x2 y {half 0.15}} {
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vline {layer x y1 y2 {half 0.15}} {
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Contact column centres of a placed device, left to right
proc columns {instance contact count} {
    lassign [extent $instance $contact] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / ($count - 1)}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$x1 + 0.085 + $k * $pitch}]
    }
    return $result
}

# DEVICE OPTIONS
# Metal1 goes on a ring side only where no wire crosses it. A lone gate pad
# of the mirror is under metal1's minimum area, so the mirror has top pads
# only. The pair's and the mirror's contact columns carry no metal1 beyond
# one contact under each bar they join: full-length metal1 columns added
# about 1.5 fF from dn and from out to the neighbouring columns.
set tail_options [list w $tail_width l $tail_length nf $tail_fingers m $tail_rows \
    guard 1 viagt 100 viagb 100 viagate 0]
set pair_options [list w $pair_width l $pair_length nf 10 guard 1 viagr 100 \
    viasrc 0 viadrn 0]
set piece_options [list w $mirror_width l $mirror_length nf 2 guard 1 \
    glc 0 grc 0 botc 0 viagt 100 viagb 100 viasrc 0 viadrn 0]
set end_options [list w $mirror_width l $mirror_length nf 1 guard 1 \
    glc 0 grc 0 botc 0 viagt 100 viagb 100]
set resistor_options [list w $resistor_width l $resistor_length nx 4 guard 1 \
    viagt 100 viagb 100]

# SIZES
lassign [probe sky130_fd_pr__pfet_01v8_lvt {*}$pair_options] pair_w pair_h
lassign [probe sky130_fd_pr__nfet_01v8_lvt {*}$piece_options] piece_w piece_h
lassign [probe sky130_fd_pr__nfet_01v8_lvt {*}$end_options] end_w
lassign [probe sky130_fd_pr__res_high_po_0p35 {*}$resistor_options] resistor_w resistor_h

# FLOORPLAN
# One column under the tail: pair, mirror, resistors, centred on the pair.
# Seven fingers a row keep the tail little wider than the pair, so that inp,
# inn and out leave the cell after a short run.
set mirror_w [expr {4 * $piece_w + 2 * $end_w}]
set centre_x [expr {$pair_w / 2.0}]
set mirror_x [expr {$centre_x - $mirror_w / 2.0}]
set resistor_x [expr {$centre_x - $resistor_w / 2.0}]
set resistor_y 0
set mirror_y [expr {$resistor_y + $resistor_h + 1.5}]
set mirror_top [expr {$mirror_y + $piece_h}]
set pair_y [expr {$mirror_top + 2.6}]
set pair_top [expr {$pair_y + $pair_h}]
set tail_y [expr {$pair_top + 2.0}]

# PLACEMENT
place tail sky130_fd_pr__pfet_01v8 0 $tail_y {*}$tail_options
place pair sky130_fd_pr__pfet_01v8_lvt 0 $pair_y {*}$pair_options
set x $mirror_x
foreach name {end_left a_left b_left b_right a_right end_right} {
    if {[string match end_* $name]} {
        place $name sky130_fd_pr__nfet_01v8_lvt $x $mirror_y {*}$end_options
        set x [expr {$x + $end_w}]
    } else {
        place $name sky130_fd_pr__nfet_01v8_lvt $x $mirror_y {*}$piece_options
        set x [expr {$x + $piece_w}]
    }
}
place resistors sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y {*}$resistor_options

lassign [ring tail] - tail_ring_y1 tail_ring_x2 tail_ring_y2
set cell_left [lindex [extent_in nwell -1 $tail_y 1 $tail_ring_y2] 0]
set cell_right [lindex [extent_in nwell [expr {$tail_ring_x2 - 1}] $tail_y \
    [expr {$tail_ring_x2 + 1}] $tail_ring_y2] 2]

# TAIL
# Five rows of seven fingers, with the vbp diode as the centre finger of the
# centre row. Every row ends in a dummy and the diode has a dummy on each side
# gated off from vdd, so the 22 tail units lie point-symmetrically about the
# diode, 11 with their source on each side. Column nets, top row first:
set tail_nets {
    {tail tail vdd tail vdd tail vdd vdd}
    {tail tail vdd tail vdd tail vdd vdd}
    {tail tail vdd vdd vbp vdd tail tail}
    {vdd vdd tail vdd tail vdd tail tail}
    {vdd vdd tail vdd tail vdd tail tail}
}
# Dummy gates, each tied to a column beside it: row, finger, column
set tail_ties {
    0 0 0  0 6 7  1 0 0  1 6 7
    2 0 0  2 2 2  2 4 5  2 6 7
    3 0 0  3 6 7  4 0 0  4 6 7
}

set tail_columns [columns tail pdc [expr {$tail_fingers + 1}]]
lassign [extent tail pdc] - tail_c1 - tail_c2
set row_height [expr {$tail_width - 0.12}]
set row_pitch [expr {($tail_c2 - $tail_c1 - $row_height) / ($tail_rows - 1)}]
set last_column [lindex $tail_columns end]
set riser_x $tail_ring_x2
set tail_pad_half [expr {$tail_length / 2.0}]

proc dummy {row finger} {
    foreach {tie_row tie_finger -} $::tail_ties {
        if {$tie_row == $row && $tie_finger == $finger} { return 1 }
    }
    return 0
}

proc tail_gate {finger} {
    return [expr {([lindex $::tail_columns $finger] + [lindex $::tail_columns [expr {$finger + 1}]]) / 2.0}]
}

# Centre line of a row's gate contacts above (top) or below (bottom) its
# diffusion
proc pad_y {row side} {
    set top [expr {$::tail_c2 - $row * $::row_pitch}]
    if {$side eq "top"} {
        lassign [extent_in pc [lindex $::tail_columns 0] [expr {$top + 0.1}] \
            $::last_column [expr {$top + 0.6}]] - y1 - y2
    } else {
        set bottom [expr {$top - $::row_height}]
        lassign [extent_in pc [lindex $::tail_columns 0] [expr {$bottom - 0.6}] \
            $::last_column [expr {$bottom - 0.1}]] - y1 - y2
    }
    return [expr {($y1 + $y2) / 2.0}]
}

# The generator draws the gate contacts without metal, so each pad that is
# used gets its own mcon and metal1 here.
proc pad_contact {row finger side} {
    centre_box [tail_gate $finger] [pad_y $row $side] [expr {$::tail_pad_half - 0.06}] 0.085
    sky130::mcon_draw horz
}

# A column's metal1 continued past the end of its diffusion to a pad row
proc column_to {row column side} {
    set top [expr {$::tail_c2 - $row * $::row_pitch}]
    set end [expr {$side eq "top" ? $top + 0.06 : $top - $::row_height - 0.06}]
    vline metal1 [lindex $::tail_columns $column] $end [pad_y $row $side] 0.115
}

# Supply and tail bars in metal2 on every row. The vdd bars meet a metal2
# line over the ring's left side, which lands on the ring's top and bottom,
# and the tail bars meet a riser over its right side.
vline metal2 0 $tail_ring_y1 $tail_ring_y2 0.16
via1_at 0 $tail_ring_y1 x
via1_at 0 $tail_ring_y2 x
for {set row 0} {$row < $tail_rows} {incr row} {
    set top [expr {$tail_c2 - $row * $row_pitch}]
    set vdd_y [expr {$top - 0.5}]
    set tail_bar_y [expr {$top - $row_height + 0.5}]
    if {$row == 0} { set riser_top $tail_bar_y }
    set nets [lindex $tail_nets $row]
    set vdd_columns [lsearch -all $nets vdd]
    set tail_net_columns [lsearch -all $nets tail]
    hline metal2 0 [lindex $tail_columns [lindex $vdd_columns end]] $vdd_y 0.16
    foreach k $vdd_columns { via1_at [lindex $tail_columns $k] $vdd_y y }
    hline metal2 [lindex $tail_columns [lindex $tail_net_columns 0]] $riser_x $tail_bar_y 0.16
    foreach k $tail_net_columns { via1_at [lindex $tail_columns $k] $tail_bar_y y }
}

# DUMMY GATES
# Rows 0 to 2 tie theirs on the top pads, rows 3 and 4 on the bottom ones,
# away from the vbp bars.
foreach {row finger column} $tail_ties {
    set side [expr {$row < 3 ? "top" : "bottom"}]
    pad_contact $row $finger $side
    column_to $row $column $side
    set y [pad_y $row $side]
    paint_box metal1 [lindex $tail_columns $column] [expr {$y - 0.115}] [tail_gate $finger] [expr {$y + 0.115}]
}

# VBP
# A metal1 bar across each gap between rows 0 and 1, 2 and 3, and 3 and 4
# covers the inner fingers' pads on both sides, with contacts on the vbp
# gates only. The bars meet over the ring's left side and the upper one
# leaves on the right, each along a pad row that carries no dummy tie.
set last_inner [expr {$tail_fingers - 2}]
set bar_x1 [expr {[tail_gate 1] - $tail_pad_half}]
set bar_x2 [expr {[tail_gate $last_inner] + $tail_pad_half}]
foreach {upper lower run} {0 1 upper 2 3 upper 3 4 lower} {
    set upper_y [pad_y $upper bottom]
    set lower_y [pad_y $lower top]
    paint_box metal1 $bar_x1 [expr {$lower_y - 0.115}] $bar_x2 [expr {$upper_y + 0.115}]
    for {set finger 1} {$finger <= $last_inner} {incr finger} {
        if {![dummy $upper $finger]} { pad_contact $upper $finger bottom }
        if {![dummy $lower $finger]} { pad_contact $lower $finger top }
    }
    set vbp_y($upper) [set ${run}_y]
    hline metal1 -0.115 $bar_x1 $vbp_y($upper) 0.115
}
paint_box metal1 $bar_x2 [expr {$vbp_y(0) - 0.115}] $cell_right [expr {$vbp_y(0) + 0.115}]
vline metal1 0 $vbp_y(0) $vbp_y(3) 0.115

# The diode's drain column joins the bar below it.
column_to 2 [lsearch [lindex $tail_nets 2] vbp] bottom

# PAIR
# Ten fingers: dummy, A A, B B, B B, A A, dummy. A (inp) gates are strapped
# above the device and B (inn) gates below it.
set pair_columns [columns pair pdc 11]
lassign [extent pair pdc] - pair_c1 - pair_c2
lassign [extent pair pc] - pair_pad_y1 - pair_pad_y2
set pair_top_pad [expr {$pair_pad_y2 - 0.085}]
set pair_bottom_pad [expr {$pair_pad_y1 + 0.085}]
set pad_half [expr {$pair_length / 2.0 - 0.02}]
proc pair_gate {finger} {
    return [expr {([lindex $::pair_columns [expr {$finger - 1}]] + [lindex $::pair_columns $finger]) / 2.0}]
}
set pair_middle [expr {($pair_c1 + $pair_c2) / 2.0}]
set pair_tail_y [expr {$pair_middle + 1.6}]
set pair_dn_y $pair_middle
set pair_out_y [expr {$pair_middle - 1.6}]

hline metal2 [lindex $pair_columns 0] $riser_x $pair_tail_y 0.16
foreach k {0 1 3 5 7 9 10} { stack_at [lindex $pair_columns $k] $pair_tail_y }
hline metal2 [lindex $pair_columns 2] [lindex $pair_columns 8] $pair_dn_y 0.16
foreach k {2 8} { stack_at [lindex $pair_columns $k] $pair_dn_y }
hline metal2 [lindex $pair_columns 4] [lindex $pair_columns 6] $pair_out_y 0.16
foreach k {4 6} { stack_at [lindex $pair_columns $k] $pair_out_y }

# Tail riser down to the pair's tail bar
vline metal2 $riser_x $riser_top $pair_tail_y 0.16

# Dummy gates go to their outer column, which is on tail.
foreach {finger column} {1 0 10 10} {
    set x [lindex $pair_columns $column]
    set gate [pair_gate $finger]
    paint_box metal1 [expr {min($x, $gate) - 0.115}] [expr {$pair_top_pad - 0.115}] \
        [expr {max($x, $gate) + 0.115}] [expr {$pair_top_pad + 0.115}]
    paint_box metal1 [expr {$x - 0.115}] [expr {$pair_c2 - 0.3}] \
        [expr {$x + 0.115}] [expr {$pair_top_pad + 0.115}]
    centre_box $x [expr {$pair_c2 - 0.15}] 0.085 0.085
    sky130::mcon_draw vert
}

# inp: pads of fingers 2 and 3, and of 8 and 9, up across the ring top to
# one line that leaves on the left
set inp_y [expr {$pair_top + 1.0}]
foreach {first second} {2 3 8 9} {
    set x1 [expr {[pair_gate $first] - $pad_half}]
    set x2 [expr {[pair_gate $second] + $pad_half}]
    paint_box metal1 $x1 [expr {$pair_top_pad - 0.115}] $x2 [expr {$pair_top_pad + 0.115}]
    set stub_x($first) [expr {($x1 + $x2) / 2.0}]
    vline metal1 $stub_x($first) $pair_top_pad $inp_y 0.1
}
paint_box metal1 $cell_left [expr {$inp_y - 0.1}] [expr {$stub_x(8) + 0.1}] [expr {$inp_y + 0.1}]

# inn: pads of fingers 4 to 7, down across the ring bottom to a line that
# leaves on the left
set inn_y [expr {$pair_y - 0.75}]
paint_box metal1 [expr {[pair_gate 4] - $pad_half}] [expr {$pair_bottom_pad - 0.115}] \
    [expr {[pair_gate 7] + $pad_half}] [expr {$pair_bottom_pad + 0.115}]
vline metal1 [pair_gate 4] $pair_bottom_pad $inn_y 0.1
paint_box metal1 $cell_left [expr {$inn_y - 0.1}] [expr {[pair_gate 4] + 0.1}] [expr {$inn_y + 0.1}]

# WELL TAP
# The pair's ring is the tap of its own well, nw. It drops on metal3 past
# the mirror and leaves on the right edge below it, towards the well filter.
lassign [ring pair] - - pair_ring_x2
set nw_x [expr {($pair_ring_x2 + $tail_ring_x2) / 2.0}]
set nw_exit_y [expr {$mirror_y - 3.05}]
hline metal1 $pair_ring_x2 $nw_x $pair_middle 0.115
via1_at $nw_x $pair_middle x
centre_box $nw_x $pair_middle 0.14 0.14
sky130::via2_draw
paint_box metal3 [expr {$nw_x - 0.15}] [expr {$nw_exit_y - 0.15}] [expr {$nw_x + 0.15}] [expr {$pair_middle + 0.15}]
paint_box metal3 $nw_x [expr {$nw_exit_y - 0.15}] $cell_right [expr {$nw_exit_y + 0.15}]

# MIRROR
# Pieces A B B A with their own source diffusions, an end dummy on each
# side. Gates are strapped along the top pads, and each diode's drain column
# runs up into that strap.
set sources {}
set drains {}
foreach name {a_left b_left b_right a_right} {
    lassign [columns $name ndc 3] left middle right
    dict set sources $name [list $left $right]
    dict set drains $name $middle
}
lassign [extent a_left ndc] - mirror_c1 - mirror_c2
lassign [extent a_left pc] - mirror_pad_y1 - mirror_pad_y2
set mirror_top_pad [expr {$mirror_pad_y2 - 0.085}]
lassign [extent_in pc [lindex [dict get $sources a_left] 0] [expr {$mirror_top_pad - 0.05}] \
    [lindex [dict get $sources a_right] 1] [expr {$mirror_top_pad + 0.05}]] strap_x1 - strap_x2
paint_box metal1 [expr {$strap_x1 - 0.03}] [expr {$mirror_top_pad - 0.115}] \
    [expr {$strap_x2 + 0.03}] [expr {$mirror_top_pad + 0.115}]
foreach name {a_left a_right} {
    set x [dict get $drains $name]
    vline metal1 $x [expr {$mirror_c2 - 0.15}] $mirror_top_pad 0.115
    centre_box $x [expr {$mirror_c2 - 0.15}] 0.085 0.085
    sky130::mcon_draw vert
}

# Source and drain bars in metal2: out on top, then sn and so, which leave
# downwards to the resistors.
set out_bar_y [expr {$mirror_c2 - 0.45}]
set sn_bar_y [expr {$mirror_c2 - 1.2}]
set so_bar_y [expr {$mirror_c2 - 2.05}]

# Ring rails across the pieces, whose own ring metal stops short of the
# next piece's
lassign [ring end_left] mirror_x1 mirror_ring_y1 - mirror_ring_y2
lassign [ring end_right] - - mirror_x2
foreach y [list $mirror_ring_y1 $mirror_ring_y2] {
    paint_box metal1 [expr {$mirror_x1 - 0.115}] [expr {$y - 0.115}] \
        [expr {$mirror_x2 + 0.115}] [expr {$y + 0.115}]
}

# End dummies: gate, source and drain all on the ring (vss)
foreach name {end_left end_right} {
    lassign [extent $name ndc] x1 - x2
    paint_box metal1 [expr {$x1 - 0.03}] [expr {$mirror_ring_y1 - 0.115}] \
        [expr {$x2 + 0.03}] [expr {$mirror_ring_y2 + 0.115}]
}

# out bar on the B drains
set b_drains [list [dict get $drains b_left] [dict get $drains b_right]]
hline metal2 {*}$b_drains $out_bar_y 0.16
foreach x $b_drains { stack_at $x $out_bar_y }

# RESISTORS
# Four strips: dummy, R1 (sn), R2 (so), dummy. so drops straight onto R2,
# sn leaves from the outer source column and turns in above the resistors.
lassign [extent resistors xpc] res_x1 res_y1 res_x2 res_y2
set strip_pitch [expr {($res_x2 - $res_x1 - $resistor_width) / 3.0}]
set strips {}
for {set k 0} {$k < 4} {incr k} {
    lappend strips [expr {$res_x1 + $resistor_width / 2.0 + $k * $strip_pitch}]
}
lassign $strips dummy_left r1_x r2_x dummy_right
lassign [ring resistors] - res_ring_y1 - res_ring_y2

set contact_y [expr {$res_y2 - 0.35}]
set jog_y [expr {($res_ring_y2 + $mirror_ring_y1) / 2.0}]

set sn_columns [concat [dict get $sources a_left] [dict get $sources a_right]]
hline metal2 [lindex $sn_columns 0] [lindex $sn_columns end] $sn_bar_y 0.16
foreach x $sn_columns { stack_at $x $sn_bar_y }
set sn_x [lindex $sn_columns 0]
vline metal2 $sn_x $sn_bar_y $jog_y 0.15
hline metal2 $sn_x $r1_x $jog_y 0.15
vline metal2 $r1_x $jog_y $contact_y 0.15
via1_at $r1_x $contact_y y

set so_columns [concat [dict get $sources b_left] [dict get $sources b_right]]
hline metal2 [lindex $so_columns 0] [lindex $so_columns end] $so_bar_y 0.16
foreach x $so_columns { stack_at $x $so_bar_y }
vline metal2 $r2_x $so_bar_y $contact_y 0.15
via1_at $r2_x $contact_y y

# Dummy strips tie to the top ring and on up to the mirror's ring, every
# bottom contact to the bottom ring.
foreach x [list $dummy_left $dummy_right] {
    paint_box metal1 [expr {$x - 0.125}] [expr {$res_y2 - 0.5}] \
        [expr {$x + 0.125}] [expr {$mirror_ring_y1 + 0.115}]
}
paint_box metal1 [expr {$dummy_left - 0.125}] [expr {$res_ring_y1 - 0.115}] \
    [expr {$dummy_right + 0.125}] [expr {$res_y1 + 2.0}]

# SUPPLY RAILS
# Over the tail's top ring and the resistors' bottom ring, edge to edge
set rail_y $res_ring_y1
paint_box metal1 $cell_left [expr {$rail_y - 0.115}] $cell_right [expr {$rail_y + 0.115}]
paint_box metal1 $cell_left [expr {$tail_ring_y2 - 0.115}] $cell_right [expr {$tail_ring_y2 + 0.115}]

# DRAIN RISERS
# dn from the pair's dn bar lands on the mirror's gate strap above the right
# diode. out comes down the middle and turns right to the cell edge.
set dn_x [dict get $drains a_right]
vline metal2 $dn_x $pair_dn_y $mirror_top_pad 0.15
via1_at $dn_x $mirror_top_pad x
set out_y [expr {$mirror_top + 0.75}]
vline metal2 $centre_x $pair_out_y $out_bar_y 0.15
via1_at $centre_x $out_y x
paint_box metal1 $centre_x [expr {$out_y - 0.1}] $cell_right [expr {$out_y + 0.1}]

# PORTS
# Labels on top-cell metal in the schematic's port order, each at the edge
# that faces its neighbour. tail and dn are labelled for the testbench.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$cell_left + 0.5}] $tail_ring_y2 \
    vss metal1 [expr {$cell_left + 0.5}] $rail_y \
    inp metal1 [expr {$cell_left + 0.2}] $inp_y \
    inn metal1 [expr {$cell_left + 0.2}] $inn_y \
    out metal1 [expr {$cell_right - 0.2}] $out_y \
    vbp metal1 [expr {$cell_right - 0.2}] $vbp_y(0) \
    nw metal3 [expr {$cell_right - 0.2}] $nw_exit_y] {
    centre_box $x $y 0.05 0.05
    label $net c $layer
    port make $index
    incr index
}
foreach {net x y} [list \
    tail [expr {([lindex $pair_columns 2] + [lindex $pair_columns 3]) / 2.0}] $pair_tail_y \
    dn [expr {([lindex $pair_columns 4] + [lindex $pair_columns 5]) / 2.0}] $pair_dn_y] {
    centre_box $x $y 0.05 0.05
    label $net c metal2
}

source [file join $common write.tcl]

set cell bias
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common place.tcl]

# Ties one contact column on local interconnect straight down to the bottom
# of the device's guard ring, or up to its top.
proc tie_down {name index} {
    set x [column $name $index]
    paint_box li [expr {$x - 0.085}] [get $name y] [expr {$x + 0.085}] [expr {[get $name column_y1] + 0.04}]
}
proc tie_up {name index} {
    set x [column $name $index]
    paint_box li [expr {$x - 0.085}] [expr {[get $name column_y2] - 0.04}] [expr {$x + 0.085}] [top $name]
}

# Shorts a dummy finger of an array to vss: its gate contact joins both of
# its columns on local interconnect above the diffusion, and both columns
# run down to the ring.
proc dummy {name finger} {
    set left [column $name [expr {2 * $finger}]]
    set right [column $name [expr {2 * $finger + 1}]]
    paint_box li [expr {$left - 0.085}] [get $name column_y2] [expr {$right + 0.085}] \
        [expr {[get $name top_y2] - 0.03}]
    tie_down $name [expr {2 * $finger}]
    tie_down $name [expr {2 * $finger + 1}]
}

# Joins the upper gate contacts of fingers first to last on metal1.
proc strap {name first last} {
    paint_box metal1 [expr {[gate $name $first] - [get $name pad_half]}] [get $name top_y1] \
        [expr {[gate $name $last] + [get $name pad_half]}] [get $name top_y2]
}

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set gap 0.8

# MIRROR ARRAY
# Nine 2/2 units on separate diffusions, each with its source on the left:
# a dummy, three input units, the output unit, three input units, a dummy.
# Shared diffusion cannot hold this order, since the output unit's drain
# would abut an input unit. The ring carries the vss rail.
set units {dummy input input input output input input input dummy}
place mirror $nfet ndc 0 0 {w 2 l 2 nf 9 doverlap 0 guard 1 topc 1 botc 0 viagb 100}
set row_a [top mirror]

# CASCODE ARRAY
# The same order in 2/0.5 lvt units, on the mirror's ring and flush with
# its right side.
set cascode_shape {w 2 l 0.5 nf 9 doverlap 0 guard 1 topc 1 botc 0 gbc 0}
set cascode_width [dict get [probe $nfet_lvt ndc $cascode_shape] width]
place cascode $nfet_lvt ndc [expr {[right mirror] - $cascode_width}] $row_a $cascode_shape
set row_b [top cascode]

# START DEVICE
# The uncascoded device on the input gate, left of the cascodes. Its gate
# contact faces the mirror's gate strap and its drain leaves upwards.
place start $nfet ndc 0 $row_a {w 0.5 l 8 nf 1 guard 1 topc 0 botc 1 gbc 0}

# BRANCH PAIR AND CASCODE-GATE DIODE
# The branch pair sits above the start device, so that pc runs straight up
# from its drain. The cascode-gate diode stands on the cascode ring with its
# drain under the pair's vcas column, offset to clear the pair's gate
# contact.
set pair_shape {w 0.5 l 2 nf 2 guard 1 topc 0 botc 1 viagt 100}
set pair_probe [probe $pfet pdc $pair_shape]
set pad_right [expr {[lindex [dict get $pair_probe gates] 1] + [dict get $pair_probe pad_half]}]
set vcas_x [expr {$pad_right + 0.14 + 0.115}]
set diode_shape {w 0.5 l 20 nf 1 guard 1 topc 0 botc 1 gbc 0}
set diode_probe [probe $nfet ndc $diode_shape]
place vcas_diode $nfet ndc [expr {$vcas_x - [lindex [dict get $diode_probe columns] 0]}] $row_b $diode_shape

set pfet_y [expr {[top vcas_diode] + $gap}]
place pair $pfet pdc 0 $pfet_y $pair_shape

# EDGES AND RAILS
# Channel for the vertical joins on metal1, right of the arrays
set left -0.265
set channel {a b ibias vbp}
set index 0
foreach net $channel {
    set join($net) [expr {[right mirror] + 0.6 + 0.5 * $index}]
    incr index
}
set right_edge [expr {$join(vbp) + 0.4}]
set vdd_y [top pair]
horizontal metal1 0 $left $right_edge
horizontal metal1 $vdd_y $left $right_edge

# SUPPLY TIES
set finger 0
foreach unit $units {
    if {$unit eq "dummy"} {
        dummy mirror $finger
        dummy cascode $finger
    } else {
        tie_down mirror [expr {2 * $finger}]
    }
    incr finger
}
tie_to_ring start 1 right
tie_to_ring vcas_diode 1 right
tie_up pair 1

# MIRROR DRAINS AND CASCODE TERMINALS
# Metal2 lines over each array reach the joins in the channel.
set line_y(mirror,a) [expr {[get mirror column_y1] + 0.45}]
set line_y(mirror,b) [expr {[get mirror column_y2] - 0.45}]
set line_y(cascode,vbp) [expr {[get cascode column_y1] + 0.3}]
set line_y(cascode,ibias) [expr {[get cascode column_y1] + 0.8}]
set line_y(cascode,b) [expr {[get cascode column_y1] + 1.3}]
set line_y(cascode,a) [expr {[get cascode column_y1] + 1.8}]
set finger 0
foreach unit $units {
    set source [expr {2 * $finger}]
    set drain [expr {2 * $finger + 1}]
    switch $unit {
        input {
            via1_at [column mirror $drain] $line_y(mirror,a)
            via1_at [column cascode $source] $line_y(cascode,a)
            via1_at [column cascode $drain] $line_y(cascode,ibias)
        }
        output {
            via1_at [column mirror $drain] $line_y(mirror,b)
            via1_at [column cascode $source] $line_y(cascode,b)
            via1_at [column cascode $drain] $line_y(cascode,vbp)
        }
    }
    incr finger
}
horizontal metal2 $line_y(mirror,a) [expr {[column mirror 3] - 0.16}] [expr {$join(a) + 0.16}]
horizontal metal2 $line_y(mirror,b) [expr {[column mirror 9] - 0.16}] [expr {$join(b) + 0.16}]
horizontal metal2 $line_y(cascode,a) [expr {[column cascode 2] - 0.16}] [expr {$join(a) + 0.16}]
horizontal metal2 $line_y(cascode,b) [expr {[column cascode 8] - 0.16}] [expr {$join(b) + 0.16}]
horizontal metal2 $line_y(cascode,ibias) [expr {[column cascode 3] - 0.16}] [expr {$join(ibias) + 0.16}]
horizontal metal2 $line_y(cascode,vbp) [expr {[column cascode 9] - 0.16}] [expr {$join(vbp) + 0.16}]

# IBIAS
# Mirror gates strapped on metal1 and taken to the channel on metal2 over
# the dummy. The start device's gate contact is straight above the strap.
strap mirror 1 7
set strap_y [expr {([get mirror top_y1] + [get mirror top_y2]) / 2.0}]
via1_at [gate mirror 7] $strap_y x x
horizontal metal2 $strap_y [expr {[gate mirror 7] - 0.16}] $right_edge
vertical metal1 [gate mirror 1] [get mirror top_y1] [get start bottom_y2]

# VCAS
# Cascode gates strapped on metal1, up to the diode's gate contact, which
# joins its drain; the drain runs on up to the branch pair.
strap cascode 1 7
vertical metal1 [gate cascode 4] [get cascode top_y1] [get vcas_diode bottom_y2]
paint_box metal1 [expr {$vcas_x - 0.115}] [get vcas_diode bottom_y1] \
    [expr {[gate vcas_diode 0] - [get vcas_diode pad_half] + 0.1}] [get vcas_diode bottom_y2]
vertical metal1 $vcas_x [get vcas_diode bottom_y1] [get pair column_y2]

# PC
# Start drain straight up to the branch pair's diode column and gate strap.
set pc_x [column start 0]
vertical metal1 $pc_x [get start column_y1] [get pair column_y1]
paint_box metal1 [expr {$pc_x - 0.115}] [get pair bottom_y1] \
    [expr {[gate pair 1] + [get pair pad_half]}] [get pair bottom_y2]

# VBP
# The output cascode's drain leaves on the left edge, over the branch pair,
# towards the vbp diode in the preamp.
set vbp_y [middle pair]
horizontal metal2 $vbp_y $left [expr {$join(vbp) + 0.16}]

# CHANNEL JOINS
foreach {net low high} [list \
    a $line_y(mirror,a) $line_y(cascode,a) \
    b $line_y(mirror,b) $line_y(cascode,b) \
    ibias $strap_y $line_y(cascode,ibias) \
    vbp $line_y(cascode,vbp) $vbp_y] {
    via1_at $join($net) $low
    via1_at $join($net) $high
    vertical metal1 $join($net) [expr {$low - 0.16}] [expr {$high + 0.16}]
}

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set index 1
foreach {net layer x y} [list \
    vdd metal1 [expr {$left + 0.3}] $vdd_y \
    vss metal1 [expr {$left + 0.3}] 0 \
    ibias metal2 [expr {$right_edge - 0.2}] $strap_y \
    vbp metal2 [expr {$left + 0.2}] $vbp_y] {
    centre_box $x $y 0.1 0.1
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

set cell gain_stage
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
file delete -force [file join $out $cell.mag] [file join $out $cell.gds]
cd $out
load $cell
cellname delete (UNNAMED)

proc um {value} { return [format %.3fum $value] }
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc centre_box {x y half_width half_height} {
    box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
        [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
}

# Bounding box in um of one layer's shapes inside a window
proc extent {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# Geometry of a device relative to the lower left of its guard ring, read
# from a copy placed away from the cell and removed again: ring size,
# contact column centres, gate centres, and the metal1 spans of columns and
# pads.
proc probe {device contact parameters} {
    set away -200
    box values [um $away] [um $away] [um $away] [um $away]
    magic::gencell sky130::$device probe {*}$parameters
    lassign [lmap value [instance list abutment probe] {magic::i2u $value}] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    lassign [extent $contact $x1 $y1 $x2 $y2] cx1 cy1 cx2 cy2
    foreach name {cx1 cx2} { set $name [expr {[set $name] - $x1}] }
    foreach name {cy1 cy2} { set $name [expr {[set $name] - $y1}] }
    set length [dict get $parameters l]
    set fingers [dict get $parameters nf]
    set step [expr {$length + 0.29}]
    set columns {}
    set gates {}
    if {[dict exists $parameters doverlap] && [dict get $parameters doverlap] == 0 && $fingers > 1} {
        set pitch [expr {($cx2 - $cx1 - 0.17 - $step) / ($fingers - 1)}]
        for {set k 0} {$k < $fingers} {incr k} {
            set left [expr {$cx1 + 0.085 + $k * $pitch}]
            lappend columns $left [expr {$left + $step}]
            lappend gates [expr {$left + $step / 2.0}]
        }
    } else {
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend columns [expr {$cx1 + 0.085 + $k * $step}]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            lappend gates [expr {$cx1 + 0.085 + ($k + 0.5) * $step}]
        }
    }
    set result [dict create width $width height $height columns $columns gates $gates \
        column_y1 [expr {$cy1 - 0.06}] column_y2 [expr {$cy2 + 0.06}] \
        pad_half [expr {max($length - 0.16, 0.17) / 2.0 + 0.06}]]
    foreach {side low high} [list top $cy2 $height bottom 0 $cy1] {
        set pads [extent pc $x1 [expr {$y1 + $low}] $x2 [expr {$y1 + $high}]]
        if {[lindex $pads 3] > [lindex $pads 1]} {
            dict set result ${side}_y1 [expr {[lindex $pads 1] - $y1 - 0.03}]
            dict set result ${side}_y2 [expr {[lindex $pads 3] - $y1 + 0.03}]
        }
    }
    select cell probe
    delete
    select clear
    return $result
}

# Places a device with the lower left of its guard ring at x y and keeps
# its geometry in cell coordinates.
proc place {name device contact x y parameters} {
    set shape [probe $device $contact $parameters]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$parameters
    dict set shape x $x
    dict set shape y $y
    foreach key {columns gates} {
        dict set shape $key [lmap value [dict get $shape $key] {expr {$value + $x}}]
    }
    foreach key {column_y1 column_y2 top_y1 top_y2 bottom_y1 bottom_y2} {
        if {[dict exists $shape $key]} {
            dict set shape $key [expr {[dict get $shape $key] + $y}]
        }
    }
    set ::device($name) $shape
}

proc get {name key} { return [dict get $::device($name) $key] }
proc column {name index} { return [lindex [get $name columns] $index] }
proc gate {name index} { return [lindex [get $name gates] $index] }
proc right {name} { return [expr {[get $name x] + [get $name width]}] }
proc top {name} { return [expr {[get $name y] + [get $name height]}] }
proc middle {name} { return [expr {([get $name column_y1] + [get $name column_y2]) / 2.0}] }

# Ties one contact column sideways on local interconnect to a side of the
# device's own guard ring.
proc tie_to_ring {name index side} {
    set x [column $name $index]
    set ring_x [expr {$side eq "left" ? [get $name x] : [right $name]}]
    paint_box li $x [expr {[get $name column_y1] + 0.04}] $ring_x [expr {[get $name column_y2] - 0.04}]
}

# Via1 with metal1 and metal2 pads stretched along each layer's own
# direction (x or y), for the 0.03 um end surround.
proc via1_at {x y {metal1 y} {metal2 x}} {
    centre_box $x $y 0.13 0.13
    paint via1
    if {$metal1 eq "y"} { centre_box $x $y 0.13 0.16 } else { centre_box $x $y 0.16 0.13 }
    paint metal1
    if {$metal2 eq "y"} { centre_box $x $y 0.13 0.16 } else { centre_box $x $y 0.16 0.13 }
    paint metal2
}

proc vertical {layer x y1 y2} { paint_box $layer [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc horizontal {layer y x1 x2} { paint_box $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }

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

select top cell
puts "$cell size [lmap value [box values] {magic::i2u $value}]"
writeall force
gds write $cell
quit -noprompt

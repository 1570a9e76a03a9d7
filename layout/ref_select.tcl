set gate_width 0.84
set dummy_width 0.42
set inverter_width 0.42
set length 0.15

set cell ref_select
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common um.tcl]

# Guard ring centre lines of an instance, in um
proc ring {instance} {
    return [lmap value [instance list abutment $instance] {magic::i2u $value}]
}

# Bounding box in um of one layer's shapes inside an instance's guard ring
proc extent {instance layer} {
    box values {*}[lmap value [instance list abutment $instance] {format %di $value}]
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# Places a device with the lower left of its guard ring at x y. Side
# contacts are left out because neighbouring rings overlap there, and
# contact arrays from two cells would not line up.
proc place {instance device width x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $instance w $width l $::length nf 1 \
        guard 1 glc 0 grc 0 {*}$args
}

# Source, drain and gate contact centres of a placed device
proc terminals {instance contact} {
    lassign [extent $instance $contact] x1 y1 x2 y2
    lassign [extent $instance pc] gate_x1 gate_y1 gate_x2 gate_y2
    return [dict create left [expr {$x1 + 0.085}] right [expr {$x2 - 0.085}] \
        bottom $y1 top $y2 middle [expr {($y1 + $y2) / 2.0}] \
        gate_x [expr {($gate_x1 + $gate_x2) / 2.0}] \
        gate_y [expr {($gate_y1 + $gate_y2) / 2.0}]]
}

# One terminal coordinate of a device, from the terminal array
proc at {row name key} {
    return [dict get $::terminal($row,$name) $key]
}

proc via1_at {x y} {
    centre_box $x $y 0.13 0.13
    paint via1
    centre_box $x $y 0.13 0.18
    paint metal1
    paint metal2
}
proc via2_at {x y} {
    centre_box $x $y 0.14 0.14
    sky130::via2_draw
}

# Height of a device's guard ring, from a copy placed and removed again
proc ring_height {instance device width args} {
    place $instance $device $width 0 0 {*}$args
    set height [lindex [ring $instance] 3]
    select cell $instance
    delete
    select clear
    return $height
}

# PLACEMENT
# Bottom row nfets on a vss tap rail, top row pfets under a vdd tap rail,
# gate lines between them. Left to right: inverter, gate 1 and its dummy,
# then gate 2 and its dummy mirrored, so that the output sits in the middle.
set names {inverter gate1 dummy1 dummy2 gate2}
set widths [list $inverter_width $gate_width $dummy_width $dummy_width $gate_width]
# Gate contacts face the gate lines, tap straps face the rails
set nfet_options {topc 1 botc 0 viagb 50}
set pfet_options {topc 0 botc 1 viagt 50}
set gap 2.4

set x 0
foreach name $names width $widths {
    place n_$name sky130_fd_pr__nfet_01v8 $width $x 0 {*}$nfet_options
    lassign [ring n_$name] x1 y1 x2 y2
    set column($name) $x
    set x [expr {$x + $x2 - $x1}]
}
set row_width $x
set nfet_top [lindex [ring n_gate1] 3]

# The pfet rings line up at the top, so each height is found first.
set pfet_height [ring_height probe sky130_fd_pr__pfet_01v8 $gate_width {*}$pfet_options]
set pfet_top [expr {$nfet_top + $gap + $pfet_height}]
foreach name $names width $widths {
    set height [ring_height probe sky130_fd_pr__pfet_01v8 $width {*}$pfet_options]
    place p_$name sky130_fd_pr__pfet_01v8 $width $column($name) [expr {$pfet_top - $height}] \
        {*}$pfet_options
}

foreach name $names {
    set terminal(n,$name) [terminals n_$name ndc]
    set terminal(p,$name) [terminals p_$name pdc]
}

# SUPPLY RAILS
paint_box metal1 0 -0.115 $row_width 0.115
paint_box metal1 0 [expr {$pfet_top - 0.115}] $row_width [expr {$pfet_top + 0.115}]

# Inverter sources to their own tap rings
foreach row {n p} {
    set ring_x [lindex [ring ${row}_inverter] 2]
    paint_box li [expr {[at $row inverter right] - 0.085}] [at $row inverter bottom] \
        [expr {$ring_x + 0.085}] [at $row inverter top]
}

# OUTPUT
# One metal1 strap in each row runs from gate 1 over both dummies to gate 2,
# and a metal3 link joins the rows in the middle.
set middle_x [lindex [ring n_dummy1] 2]
foreach row {n p} {
    set y1 [expr {[at $row dummy1 bottom] - 0.06}]
    set y2 [expr {[at $row dummy1 top] + 0.06}]
    paint_box metal1 [expr {[at $row gate1 right] - 0.115}] $y1 \
        [expr {[at $row gate2 left] + 0.115}] $y2
    set strap_y($row) [expr {($y1 + $y2) / 2.0}]
    via1_at $middle_x $strap_y($row)
    via2_at $middle_x $strap_y($row)
}

# LINKS BETWEEN THE ROWS
set links [list \
    out $middle_x $strap_y(n) $strap_y(p) \
    vref1 [at n gate1 left] [at n gate1 middle] [at p gate1 middle] \
    vref2 [at n gate2 right] [at n gate2 middle] [at p gate2 middle] \
    sel_b [at n inverter left] [at n inverter middle] [at p inverter middle]]
foreach {net x y1 y2} $links {
    if {$net ne "out"} {
        foreach y [list $y1 $y2] {
            via1_at $x $y
            via2_at $x $y
        }
    }
    paint_box metal3 [expr {$x - 0.19}] [expr {$y1 - 0.165}] [expr {$x + 0.19}] [expr {$y2 + 0.165}]
    set link_x($net) $x
}

# GATE LINES
# sel runs in the middle with a sel_b line on each side, so that the nfet
# and the pfet of a column, whose gates are often on opposite nets, reach
# their lines without crossing.
set line_y(sel_b_low) [expr {$nfet_top + 0.6}]
set line_y(sel) [expr {$nfet_top + 1.2}]
set line_y(sel_b_high) [expr {$nfet_top + 1.8}]
foreach line {sel_b_low sel sel_b_high} {
    paint_box metal2 0 [expr {$line_y($line) - 0.15}] $row_width [expr {$line_y($line) + 0.15}]
}
via2_at $link_x(sel_b) $line_y(sel_b_low)
via2_at $link_x(sel_b) $line_y(sel_b_high)

set gates {
    n inverter sel          p inverter sel
    n gate1 sel_b_low       p gate1 sel
    n dummy1 sel            p dummy1 sel_b_high
    n dummy2 sel_b_low      p dummy2 sel
    n gate2 sel             p gate2 sel_b_high
}
foreach {row name line} $gates {
    set x [at $row $name gate_x]
    set y [at $row $name gate_y]
    paint_box metal1 [expr {$x - 0.13}] [expr {min($y, $line_y($line))}] \
        [expr {$x + 0.13}] [expr {max($y, $line_y($line))}]
    via1_at $x $line_y($line)
}

# PORTS
# Labels go on top-cell metal, in the order of the schematic's ports.
set index 1
foreach {net layer x y} [list \
    vdd metal1 0.3 $pfet_top \
    vss metal1 0.3 0 \
    vref1 metal3 $link_x(vref1) [expr {$nfet_top + $gap / 2.0}] \
    vref2 metal3 $link_x(vref2) [expr {$nfet_top + $gap / 2.0}] \
    sel metal2 0.3 $line_y(sel) \
    out metal3 $link_x(out) [expr {$nfet_top + $gap / 2.0}]] {
    centre_box $x $y 0.1 0.1
    label $net c $layer
    port make $index
    incr index
}

source [file join $common write.tcl]

set switch_width 0.42
set switch_length 4

set cell reset_switch
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common um.tcl]

# Bounding box in um of one layer's shapes inside an instance's guard ring
proc extent {instance layer} {
    box values {*}[lmap value [instance list abutment $instance] {format %di $value}]
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# SWITCH
# One gate contact, on the side away from the substrate strap, and a
# metal1 strap on the bottom of the tap ring for vss.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1 w $switch_width l $switch_length \
    nf 1 guard 1 topc 1 botc 0 viagb 50

lassign [extent m1 ndc] contact_x1 contact_y1 contact_x2 contact_y2
lassign [extent m1 pc] gate_x1 gate_y1 gate_x2 gate_y2
lassign [lmap value [instance list abutment m1] {magic::i2u $value}] ring_x1 ring_y1 ring_x2 ring_y2

# PORTS
# The labels sit on metal1 painted over the device's own terminals, so the
# pd side carries no metal beyond its contact column.
set column_y1 [expr {$contact_y1 - 0.06}]
set column_y2 [expr {$contact_y2 + 0.06}]
paint_box metal1 [expr {$contact_x1 - 0.03}] $column_y1 [expr {$contact_x1 + 0.2}] $column_y2
label vdd c metal1
port make 1
paint_box metal1 [expr {$contact_x2 - 0.2}] $column_y1 [expr {$contact_x2 + 0.03}] $column_y2
label pd c metal1
port make 2
paint_box metal1 [expr {$gate_x1 - 0.06}] [expr {$gate_y1 - 0.03}] [expr {$gate_x2 + 0.06}] [expr {$gate_y2 + 0.03}]
label rst c metal1
port make 3
set middle [expr {($ring_x1 + $ring_x2) / 2.0}]
paint_box metal1 [expr {$middle - 0.5}] [expr {$ring_y1 - 0.115}] [expr {$middle + 0.5}] [expr {$ring_y1 + 0.115}]
label vss c metal1
port make 4

source [file join $common write.tcl]

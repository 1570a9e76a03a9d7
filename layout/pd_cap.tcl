set plate_width 2
set plate_length 2

set cell pd_cap
source [file join [file dirname [info script]] common open.tcl]
load $cell
cellname delete (UNNAMED)

source [file join $common um.tcl]

# Bounding box in um of one layer's shapes inside the capacitor's cell
proc extent {instance layer} {
    select cell $instance
    set outline [box values]
    select clear
    box values {*}[lmap value $outline {format %di $value}]
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# CAPACITOR
# The top plate (capm under metal4) is pd. The generator brings the bottom
# plate up to a metal4 strip on the right, and its metal3 is vss.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w $plate_width l $plate_length
lassign [extent c1 mimcc] top_x1 top_y1 top_x2 top_y2
lassign [extent c1 metal3] bottom_x1 bottom_y1 bottom_x2 bottom_y2

# SUBSTRATE TAP
# A tap beside the bottom plate ties the substrate to vss, so that the
# plates' own capacitance to substrate lands on vss in the extraction.
set tap_x [expr {$bottom_x2 + 0.6}]
set tap_y [expr {($bottom_y1 + $bottom_y2) / 2.0}]
centre_box $tap_x $tap_y 0.085 0.3
sky130::subconn_draw
centre_box $tap_x $tap_y 0.085 0.085
sky130::mcon_draw
centre_box $tap_x $tap_y 0.2 0.2
paint metal1
centre_box $tap_x $tap_y 0.13 0.13
sky130::via1_draw
centre_box $tap_x $tap_y 0.14 0.14
sky130::via2_draw
box values [um [expr {$bottom_x2 - 0.4}]] [um [expr {$tap_y - 0.3}]] \
    [um [expr {$tap_x + 0.3}]] [um [expr {$tap_y + 0.3}]]
paint metal3

# PORTS
# pd gets no metal beyond its own plate.
centre_box [expr {($top_x1 + $top_x2) / 2.0}] [expr {($top_y1 + $top_y2) / 2.0}] 0.5 0.5
paint metal4
label pd c metal4
port make 1
centre_box $tap_x $tap_y 0.3 0.3
label vss c metal3
port make 2

source [file join $common write.tcl]

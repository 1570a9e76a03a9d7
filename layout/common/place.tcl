source [file join $common um.tcl]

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

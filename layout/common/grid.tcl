# Coordinates are in um and go to Magic in internal units, so that every
# edge lands on the 5 nm grid.
proc grid {value} { return [format %di [expr {round($value / 0.005)}]] }
proc set_box {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}
proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}
proc centre_box {x y half_width half_height} {
    set_box [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

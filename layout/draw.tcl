# Drawing primitives shared by the block scripts in layout/ (sourced by each): boxes, wires and vias
# placed by coordinates in um, generated cells placed by their origin, and ports labelled on metal.
# No device or routing is generated here: each block script places the kit's device generators itself.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - ($x1 == $x2 ? $h : 0)}] [expr {min($y1,$y2) - ($y1 == $y2 ? $h : 0)}] \
        [expr {max($x1,$x2) + ($x1 == $x2 ? $h : 0)}] [expr {max($y1,$y2) + ($y1 == $y2 ? $h : 0)}]
}
# vias with the metal enclosure of the kit rules on every side
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.34; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.42; square m4 $x $y 0.34; square via3 $x $y 0.32 }
# place a generated cell with its origin at (x, y)
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

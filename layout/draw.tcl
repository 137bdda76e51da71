proc num {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# vias with pads wide enough for the directional enclosure rules
proc via1 {x y} {
    foreach layer {m1 m2} {rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    foreach layer {m2 m3} {rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    foreach layer {m3 m4} {rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc netlabel {net layer x y} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    label $net c $layer
}

proc place {device name x y args} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

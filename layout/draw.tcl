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

# kit transistor in its own guard ring, ring corner at x0 y0; pads names the sides that carry
# gate contacts, and a side without one lies 0.475 um from the ring
# The generator stretches the finger pitch to 0.48 um when l is under 0.19 um and there are two
# fingers or more, so that neighbouring gate contacts fit. A single finger keeps l + 0.29.
proc fet {device name x0 y0 w l {nf 1} {pads both}} {
    global geometry
    # below l = 0.26 um the generator interleaves the gate contacts of several fingers, and then
    # draws both pads whatever it is asked for
    if {$pads ne "both" && $nf > 1 && $l < 0.26} {
        error "fet $name: $nf fingers at l = $l always have gate pads on both sides"
    }
    set top [expr {$pads ne "bottom"}]
    set bottom [expr {$pads ne "top"}]
    place $device $name $x0 $y0 w $w l $l nf $nf guard 1 topc $top botc $bottom
    set geometry($name) [fet_geometry $device $x0 $y0 $w $l $nf $pads]
}

# what fet records for a device, without drawing it
proc fet_geometry {device x0 y0 w l {nf 1} {pads both}} {
    set contacted [expr {[string match p* $device] ? 0.83 : 0.785}]
    set low [expr {$pads ne "top" ? $contacted : 0.475}]
    set high [expr {$pads ne "bottom" ? $contacted : 0.475}]
    set pitch [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
    return [dict create x0 $x0 y0 $y0 l $l nf $nf pitch $pitch \
        width [expr {1.14 + $nf * $pitch}] height [expr {$w + $low + $high}] \
        low [expr {$y0 + $low}] high [expr {$y0 + $low + $w}] pad [expr {max($l - 0.04, 0.29)}]]
}

proc geo {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# source or drain strip k, counted from the left
proc strip {name k} {
    return [expr {[geo $name x0] + 0.57 + $k * [geo $name pitch]}]
}

proc middle_x {name} {
    return [expr {[geo $name x0] + [geo $name width] / 2.0}]
}

proc middle_y {name} {
    return [expr {([geo $name low] + [geo $name high]) / 2.0}]
}

# gate bar along the bottom or top pads, with a via on each finger unless vias is 0
proc gate {name side {vias 1}} {
    set y [expr {[geo $name y0] + ($side eq "bottom" ? 0.465 : [geo $name height] - 0.465)}]
    set half [expr {[geo $name pitch] / 2.0}]
    set x1 [expr {[strip $name 0] + $half - [geo $name pad] / 2.0}]
    set x2 [expr {[strip $name [geo $name nf]] - $half + [geo $name pad] / 2.0}]
    hwire m1 $x1 $x2 $y 0.32
    if {!$vias} {return $y}
    for {set k 0} {$k < [geo $name nf]} {incr k} {via1 [expr {[strip $name $k] + $half}] $y}
    hwire m2 [expr {[strip $name 0] + $half - 0.16}] [expr {[strip $name [geo $name nf]] - $half + 0.16}] $y 0.32
    return $y
}

# metal strap over the left or right edge of a guard ring, its metal 1 reaching overhang past
# the contacts at each end and on to a rail's y if one is given
proc tie {name side {overhang 0} {rail ""}} {
    set x [expr {[geo $name x0] + ($side eq "left" ? 0 : [geo $name width])}]
    set y1 [expr {[geo $name y0] + 0.3}]
    set y2 [expr {[geo $name y0] + [geo $name height] - 0.3}]
    set low [expr {$y1 - $overhang}]
    set high [expr {$y2 + $overhang}]
    if {$rail ne ""} {
        set low [expr {min($low, $rail)}]
        set high [expr {max($high, $rail)}]
    }
    vwire m1 $x $low $high 0.29
    vwire mcon $x $y1 $y2 0.17
    return $x
}

# a dummy's gate and strips shorted over its bottom pad, up to top above the ring corner, and
# out to the ring edge on side (left, right or none)
proc dummy {name side {top 1.35}} {
    set y0 [geo $name y0]
    set x1 [expr {$side eq "left" ? [geo $name x0] : [strip $name 0] - 0.115}]
    set x2 [expr {$side eq "right" ? [geo $name x0] + [geo $name width] : [strip $name [geo $name nf]] + 0.115}]
    rect m1 $x1 [expr {$y0 + 0.305}] $x2 [expr {$y0 + $top}]
}

drc off
snap internal
load altref_amp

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# transistors: the kit's generator with its guard ring, lower left corner of the ring at x0 y0
proc fet {device name x0 y0 w l nf} {
    global geometry
    box values [num $x0]um [num $y0]um [num $x0]um [num $y0]um
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 1
    set bottom [expr {[string match p* $device] ? 0.83 : 0.785}]
    set pitch [expr {$l + 0.29}]
    set geometry($name) [dict create x0 $x0 y0 $y0 pitch $pitch nf $nf \
        height [expr {$w + 2 * $bottom}] width [expr {1.14 + $nf * $pitch}] \
        pad [expr {max($l - 0.04, 0.29)}]]
}

proc geo {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# strip k of a device: even strips are drains, odd ones sources
proc strip {name k} {
    return [expr {[geo $name x0] + 0.57 + $k * [geo $name pitch]}]
}

proc contact {name side y} {
    set first [expr {$side eq "source"}]
    for {set k $first} {$k <= [geo $name nf]} {incr k 2} {via1 [strip $name $k] $y}
}

# gate bar along the bottom or top pads, with a via on each finger
proc gate {name side} {
    set y [expr {[geo $name y0] + ($side eq "bottom" ? 0.465 : [geo $name height] - 0.465)}]
    set half [expr {[geo $name pitch] / 2.0}]
    set x1 [expr {[strip $name 0] + $half - [geo $name pad] / 2.0}]
    set x2 [expr {[strip $name [geo $name nf]] - $half + [geo $name pad] / 2.0}]
    hwire m1 $x1 $x2 $y 0.32
    for {set k 0} {$k < [geo $name nf]} {incr k} {via1 [expr {[strip $name $k] + $half}] $y}
    return $y
}

# metal strap over the left or right edge of a guard ring
proc tie {name side} {
    set x [expr {[geo $name x0] + ($side eq "left" ? 0 : [geo $name width])}]
    set y1 [expr {[geo $name y0] + 0.3}]
    set y2 [expr {[geo $name y0] + [geo $name height] - 0.3}]
    vwire m1 $x $y1 $y2 0.29
    vwire mcon $x $y1 $y2 0.17
    return $x
}

# input pair: ABBA over BAAB, dummies at the row ends
# A = m1 (inp, drain n1), B = m2 (inn, drain nd)
set pairX 0
set pairY 12
set pairRows {{dummy m1a m2a m2b m1b dummy} {dummy m2c m1c m1d m2d dummy}}
set pairTrack {n1 6.4 tail 13.33 nd 20.26}
set dummyCount 0
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set name [lindex $pairRows $row $column]
        if {$name eq "dummy"} {set name pd[incr dummyCount]}
        fet pfet_01v8_lvt $name [expr {$pairX + $column * 4.3}] [expr {$pairY + $row * 26.66}] 25 0.5 4
        set y0 [geo $name y0]
        if {[string match pd* $name]} {
            rect m1 [expr {[strip $name 0] - 0.115}] [expr {$y0 + 0.305}] [expr {[strip $name 4] + 0.115}] [expr {$y0 + 0.95}]
            continue
        }
        set drain [expr {[string match m1* $name] ? "n1" : "nd"}]
        # each unit takes its gate from the bar next to its own gate line
        gate $name [expr {($drain eq "n1") == ($row == 0) ? "bottom" : "top"}]
        contact $name drain [expr {$y0 + [dict get $pairTrack $drain]}]
        contact $name source [expr {$y0 + [dict get $pairTrack tail]}]
    }
}
set pairRight [expr {$pairX + 6 * 4.3}]
set pairTop [expr {$pairY + 2 * 26.66}]

# pair rails
for {set row 0} {$row < 2} {incr row} {
    dict for {net y} $pairTrack {
        hwire m2 [expr {$pairX - 2.4}] [expr {$pairRight + 2.4}] [expr {$pairY + $row * 26.66 + $y}] 0.6
    }
}
set inpBottom [expr {$pairY + 0.465}]
set inpTop [expr {$pairTop - 0.465}]
hwire m2 [expr {$pairX - 2.4}] [expr {$pairRight + 2.4}] $inpBottom 0.32
hwire m2 [expr {$pairX - 2.4}] [expr {$pairRight + 2.4}] $inpTop 0.32
hwire m2 [expr {$pairX - 0.3}] [expr {$pairRight + 0.3}] [expr {$pairY + 26.66}] 1.25
set ndX [expr {$pairX - 1.0}]
set tailX [expr {$pairX - 2.0}]
set n1X [expr {$pairRight + 1.0}]
set inpX [expr {$pairRight + 2.0}]
foreach {x net} [list $ndX nd $tailX tail $n1X n1] {
    foreach row {0 1} {via2 $x [expr {$pairY + $row * 26.66 + [dict get $pairTrack $net]}]}
}
vwire m3 $tailX [expr {$pairY + 13.0}] [expr {$pairY + 40.3}] 0.6
vwire m3 $inpX [expr {$inpBottom - 0.2}] [expr {$inpTop + 0.2}] 0.6
via2 $inpX $inpBottom
via2 $inpX $inpTop

# n-well ties, and the dummies tied to them
foreach x [list $pairX $pairRight] {
    vwire m1 $x [expr {$pairY + 0.2}] [expr {$pairTop - 0.2}] 0.29
    vwire mcon $x [expr {$pairY + 0.3}] [expr {$pairTop - 0.3}] 0.17
}
foreach y [list $pairY [expr {$pairY + 26.66}]] {
    rect m1 [expr {$pairX - 0.145}] [expr {$y + 0.305}] [expr {$pairX + 0.6}] [expr {$y + 0.95}]
    rect m1 [expr {$pairRight - 0.6}] [expr {$y + 0.305}] [expr {$pairRight + 0.145}] [expr {$y + 0.95}]
}

# mirror: ABBA over BAAB with end dummies, A = m3 (diode), B = m4
set mirrorX 2.61
set mirrorY 2
set mirrorRows {{dummy m3a m4a m4b m3b dummy} {dummy m4c m3c m3d m4d dummy}}
set mirrorTrack {gate 0.465 nd 0.945 vss 1.535 n1 2.125}
set dummyCount 0
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set name [lindex $mirrorRows $row $column]
        if {$name eq "dummy"} {set name nd[incr dummyCount]}
        fet nfet_01v8 $name [expr {$mirrorX + $column * 3.43}] [expr {$mirrorY + $row * 3.07}] 1.5 2 1
        set y0 [geo $name y0]
        if {[string match nd* $name]} {
            rect m1 [expr {[strip $name 1] - 0.3}] [expr {$y0 + 0.395}] [expr {[strip $name 1] + 0.115}] [expr {$y0 + 0.9}]
            contact $name drain [expr {$y0 + [dict get $mirrorTrack vss]}]
        } else {
            gate $name bottom
            set drain [expr {[string match m3* $name] ? "nd" : "n1"}]
            contact $name drain [expr {$y0 + [dict get $mirrorTrack $drain]}]
        }
        contact $name source [expr {$y0 + [dict get $mirrorTrack vss]}]
    }
}
set mirrorRight [expr {$mirrorX + 6 * 3.43}]
set vssX [expr {$mirrorX - 1.1}]

# mirror rails: nd to the left, n1 to the right
foreach x [list $mirrorX $mirrorRight] {
    vwire m1 $x [expr {$mirrorY + 0.3}] [expr {$mirrorY + 6.14 - 0.3}] 0.29
    vwire mcon $x [expr {$mirrorY + 0.3}] [expr {$mirrorY + 6.14 - 0.3}] 0.17
}
foreach row {0 1} {
    set y0 [expr {$mirrorY + $row * 3.07}]
    set gateY [expr {$y0 + [dict get $mirrorTrack gate]}]
    set ndY [expr {$y0 + [dict get $mirrorTrack nd]}]
    set vssY [expr {$y0 + [dict get $mirrorTrack vss]}]
    set n1Y [expr {$y0 + [dict get $mirrorTrack n1]}]
    hwire m2 [expr {$ndX - 0.3}] [expr {$mirrorRight - 0.8}] $gateY 0.32
    hwire m2 [expr {$ndX - 0.3}] [expr {$mirrorRight - 0.8}] $ndY 0.32
    rect m2 [expr {$ndX - 0.3}] [expr {$gateY - 0.16}] [expr {$ndX + 0.3}] [expr {$ndY + 0.16}]
    via2 $ndX [expr {($gateY + $ndY) / 2.0}]
    hwire m2 [expr {$vssX - 0.3}] [expr {$mirrorRight + 0.3}] $vssY 0.32
    via1 $mirrorX $vssY
    via1 $mirrorRight $vssY
    via2 $vssX $vssY
    hwire m2 [expr {$mirrorX + 0.8}] [expr {$n1X + 0.3}] $n1Y 0.32
    via2 $n1X $n1Y
}
vwire m3 $ndX [expr {$mirrorY + 0.2}] [expr {$pairY + 26.66 + [dict get $pairTrack nd] + 0.3}] 0.6
vwire m3 $n1X [expr {$mirrorY + 1.9}] [expr {$pairY + 26.66 + [dict get $pairTrack n1] + 0.3}] 0.6
vwire m3 $vssX [expr {$mirrorY + 1.2}] [expr {$mirrorY + 4.9}] 0.6

pin vdda m1 [expr {$pairX - 0.145}] 30 [expr {$pairX + 0.145}] 32
pin vss m3 [expr {$vssX - 0.3}] 3.5 [expr {$vssX + 0.3}] 4.5
pin inp m3 [expr {$inpX - 0.3}] 30 [expr {$inpX + 0.3}] 32
pin inn m2 10 [expr {$pairY + 26.36}] 12 [expr {$pairY + 26.96}]
pin n1 m3 [expr {$n1X - 0.3}] 40 [expr {$n1X + 0.3}] 42
pin tail m3 [expr {$tailX - 0.3}] 30 [expr {$tailX + 0.3}] 32
pin nd m3 [expr {$ndX - 0.3}] 40 [expr {$ndX + 0.3}] 42

select top cell
gds write altref_amp.gds
quit -noprompt

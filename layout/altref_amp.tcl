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

proc place {device name x y args} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# vias with pads wide enough for the directional enclosure rules
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# input pair: ABBA over BAAB, dummies at the row ends
# A = m1 (inp, drain n1), B = m2 (inn, drain nd)
set pairPitchX 4.3
set pairPitchY 26.66
set pairRows {{dummy m1a m2a m2b m1b dummy} {dummy m2c m1c m1d m2d dummy}}
set pairDrains {0.57 2.15 3.73}
set pairSources {1.36 2.94}
set pairWidth [expr {6 * $pairPitchX}]

set pairTrack {n1 6.4 tail 13.33 nd 20.26}

# each unit takes its gate from the bar next to its own gate line
proc pair_unit {name x0 y0 row} {
    global pairDrains pairSources pairTrack
    if {[string match pd* $name]} {
        rect m1 [expr {$x0 + 0.455}] [expr {$y0 + 0.335}] [expr {$x0 + 3.845}] [expr {$y0 + 0.95}]
        return
    }
    if {[string match m1* $name]} {
        set drain n1
        set bottom [expr {$row == 0}]
    } else {
        set drain nd
        set bottom [expr {$row == 1}]
    }
    set barY [expr {$y0 + ($bottom ? 0.495 : 26.165)}]
    hwire m1 [expr {$x0 + 0.735}] [expr {$x0 + 3.565}] $barY 0.32
    foreach finger {0.965 1.755 2.545 3.335} {via1 [expr {$x0 + $finger}] $barY}
    foreach x $pairDrains {via1 [expr {$x0 + $x}] [expr {$y0 + [dict get $pairTrack $drain]}]}
    foreach x $pairSources {via1 [expr {$x0 + $x}] [expr {$y0 + [dict get $pairTrack tail]}]}
}

set dummyCount 0
for {set row 0} {$row < 2} {incr row} {
    set y0 [expr {$row * $pairPitchY}]
    for {set column 0} {$column < 6} {incr column} {
        set x0 [expr {$column * $pairPitchX}]
        set name [lindex $pairRows $row $column]
        if {$name eq "dummy"} {set name pd[incr dummyCount]}
        place pfet_01v8_lvt $name $x0 $y0 w 25 l 0.5 nf 4 guard 1
        pair_unit $name $x0 $y0 $row
    }
}

# pair rails
for {set row 0} {$row < 2} {incr row} {
    set y0 [expr {$row * $pairPitchY}]
    dict for {net y} $pairTrack {hwire m2 -2.4 [expr {$pairWidth + 2.4}] [expr {$y0 + $y}] 0.6}
}
hwire m2 -2.4 [expr {$pairWidth + 2.4}] 0.495 0.32
hwire m2 -0.3 [expr {$pairWidth + 0.3}] $pairPitchY 1.31
hwire m2 -2.4 [expr {$pairWidth + 2.4}] [expr {2 * $pairPitchY - 0.495}] 0.32
foreach {x net} [list -1.0 n1 -2.0 tail [expr {$pairWidth + 1.0}] nd] {
    set y [dict get $pairTrack $net]
    vwire m3 $x [expr {$y - 0.3}] [expr {$y + $pairPitchY + 0.3}] 0.6
    via2 $x $y
    via2 $x [expr {$y + $pairPitchY}]
}
vwire m3 [expr {$pairWidth + 2.0}] 0.2 [expr {2 * $pairPitchY - 0.2}] 0.6
via2 [expr {$pairWidth + 2.0}] 0.495
via2 [expr {$pairWidth + 2.0}] [expr {2 * $pairPitchY - 0.495}]

# n-well ties and dummies to vdda along the outer ring
foreach x [list 0 $pairWidth] {
    vwire m1 $x 0.2 [expr {2 * $pairPitchY - 0.2}] 0.29
    vwire mcon $x 0.3 [expr {2 * $pairPitchY - 0.3}] 0.17
}
foreach y [list 0 $pairPitchY] {
    rect m1 -0.145 [expr {$y + 0.335}] 0.6 [expr {$y + 0.95}]
    rect m1 [expr {$pairWidth - 0.6}] [expr {$y + 0.335}] [expr {$pairWidth + 0.145}] [expr {$y + 0.95}]
}

pin vdda m1 -0.145 20 0.145 22
pin inp m3 [expr {$pairWidth + 1.7}] 10 [expr {$pairWidth + 2.3}] 12
pin inn m2 10 [expr {$pairPitchY - 0.3}] 12 [expr {$pairPitchY + 0.3}]
pin n1 m3 -1.3 10 -0.7 12
pin tail m3 -2.3 20 -1.7 22
pin nd m3 [expr {$pairWidth + 0.7}] 30 [expr {$pairWidth + 1.3}] 32

select top cell
drc on
drc check
drc catchup
puts "drc count: [drc list count total]"
gds write altref_amp.gds
quit -noprompt

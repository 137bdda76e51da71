drc off
snap internal
load altref_bias

source [file join [file dirname [info script]] draw.tcl]

# channel wiring, each terminal lands on its net's metal 2 track and each track runs between the
# outermost points that reach it
proc reach {channel net x} {
    global landing
    lappend landing($channel,$net) $x
}

proc land {channel net x} {
    global tracks
    reach $channel $net $x
    via1 $x [dict get $tracks $channel $net]
}

proc riser {channel net x} {
    global tracks
    reach $channel $net $x
    via2 $x [dict get $tracks $channel $net]
}

# a channel's tracks, 0.55 um apart from its lowest
proc channel {name base nets} {
    global tracks
    set k 0
    foreach net $nets {
        dict set tracks $name $net [expr {$base + 0.55 * $k}]
        incr k
    }
}

proc run_tracks {} {
    global landing tracks
    foreach key [array names landing] {
        lassign [split $key ,] channel net
        set xs [lsort -real $landing($key)]
        hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [dict get $tracks $channel $net] 0.32
    }
}

# strip or gate carried in metal 1 to a channel track above or below the device
proc drop {name k channel net} {
    global tracks
    set x [strip $name $k]
    set y [dict get $tracks $channel $net]
    if {$y < [geo $name low]} {
        vwire m1 $x [expr {$y - 0.16}] [expr {[geo $name low] + 0.2}] 0.23
    } else {
        vwire m1 $x [expr {[geo $name high] - 0.2}] [expr {$y + 0.16}] 0.23
    }
    land $channel $net $x
}

proc gatedrop {name channel net} {
    global tracks
    set x [middle_x $name]
    set y [dict get $tracks $channel $net]
    set pad [expr {$y > [geo $name high] ? [geo $name y0] + [geo $name height] - 0.51 : [geo $name y0] + 0.51}]
    if {$y > $pad} {
        vwire m1 $x [expr {$pad - 0.1}] [expr {$y + 0.16}] 0.23
    } else {
        vwire m1 $x [expr {$y - 0.16}] [expr {$pad + 0.1}] 0.23
    }
    land $channel $net $x
}

# ring strap carried to a supply track
proc tiedrop {name channel net} {
    global tracks
    set x [tie $name left 0.1]
    set y [dict get $tracks $channel $net]
    if {$y < [geo $name y0]} {
        vwire m1 $x [expr {$y - 0.16}] [expr {[geo $name y0] + 0.4}] 0.29
    } else {
        vwire m1 $x [expr {[geo $name y0] + [geo $name height] - 0.4}] [expr {$y + 0.16}] 0.29
    }
    land $channel $net $x
}

set tracks [dict create]

# risers on metal 3, left of the core
set pgateX -1.5
set ngateX -2.5
set vssX -3.5
set vddaX -4.5
set sourceX -5.5

# core pair in two rows, point-symmetric about the centre so that the diode units (a) and the
# degenerated units (b) share one centroid, the detector's units (c, e) in the middle, dummies at the ends
set unitPitch 2.43
set unitHeight 5.57
set half {b b a b b b b a b b}
set unitRows [list [list d {*}$half c {*}$half d] [list d {*}$half e {*}$half d]]
set columns [llength [lindex $unitRows 0]]
set unitNets {a {ngate vss} b {pgate source} c {da_n vss} e {db_n source}}
dict set tracks row0 {vss 1.1 source 1.8 pgate 2.5 ngate 3.2 da_n 3.9}
dict set tracks row1 {db_n 6.67 ngate 7.37 pgate 8.07 source 8.77 vss 9.47}
set count [dict create]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $unitRows $row $column]
        dict incr count $kind
        set name xmn${kind}[dict get $count $kind]
        fet nfet_01v8 $name [expr {$column * $unitPitch}] [expr {$row * $unitHeight}] 4 1
        if {$kind eq "d"} {
            dummy $name [expr {$column == 0 ? "left" : "right"}]
            tie $name [expr {$column == 0 ? "left" : "right"}] 0.1
            continue
        }
        lassign [dict get $unitNets $kind] drain source
        land row$row $drain [strip $name 1]
        land row$row $source [strip $name 0]
        gate $name [expr {$row == 0 ? "top" : "bottom"}]
    }
}
set coreRight [expr {$columns * $unitPitch}]

# core rails out to the ties and the risers
foreach row {row0 row1} {
    land $row vss 0
    land $row vss $coreRight
    riser $row ngate $ngateX
    riser $row pgate $pgateX
    riser $row source $sourceX
}
riser row1 vss $vssX
rect m2 [expr {$unitPitch - 0.2}] [expr {$unitHeight - 0.625}] [expr {$coreRight - $unitPitch + 0.2}] [expr {$unitHeight + 0.625}]
hwire m2 [expr {$ngateX - 0.2}] $unitPitch $unitHeight 1.25
via2 $ngateX $unitHeight

# core source resistor, drawn upward from the core so that its length changes nothing else
set coreLength 24.4
set resistorX -9.0
place res_high_po_1p41 xrs $resistorX 0 l $coreLength guard 1
set geometry(xrs) [dict create x0 $resistorX y0 0 width 2.54 height [expr {$coreLength + 5.29}]]
set resistorMiddle [expr {$resistorX + 1.27}]
set resistorTop [expr {$coreLength + 5.29 - 1.65}]
set returnX [expr {$resistorX - 1.0}]
land row0 source $resistorMiddle
land row0 vss [tie xrs right 0.1]
via1 $resistorMiddle $resistorTop
hwire m2 [expr {$returnX - 0.3}] $resistorMiddle $resistorTop 0.32
vwire m2 $returnX 1.1 [expr {$resistorTop + 0.16}] 0.6
reach row0 vss $returnX

# pmos mirror, the diode units (a) and the units into ngate (b) in a common centroid between dummies
set mirrorY 12.9
dict set tracks mirror [dict create vdda [expr {$mirrorY + 1.15}] ngate [expr {$mirrorY + 1.83}] \
    pgate [expr {$mirrorY + 2.5}] bar [expr {$mirrorY + 0.465}]]
set mirrorUnits {{d xmpd1} {a xmp2a} {b xmp1a} {b xmp1b} {a xmp2b} {d xmpd2}}
set column 0
foreach unit $mirrorUnits {
    lassign $unit kind name
    fet pfet_01v8_lvt $name [expr {$column * $unitPitch}] $mirrorY 4 1
    if {$kind eq "d"} {
        dummy $name [expr {$column == 0 ? "left" : "right"}]
        land mirror vdda [tie $name [expr {$column == 0 ? "left" : "right"}] 0.1]
    } else {
        land mirror [expr {$kind eq "b" ? "ngate" : "pgate"}] [strip $name 1]
        land mirror vdda [strip $name 0]
        gate $name bottom
        reach mirror bar [middle_x $name]
    }
    incr column
}
riser mirror vdda $vddaX
riser mirror ngate $ngateX
riser mirror pgate $pgateX
riser mirror bar $pgateX

# detector mirror, four diode units (a) about the one copy (b), sources tied to the ring between
# pairs of units that face each other
set detectorX 16.5
set detectorY 12.9
dict set tracks detector [dict create bar [expr {$detectorY + 0.465}] da [expr {$detectorY + 1.04}] \
    trip [expr {$detectorY + 1.62}] vdda [expr {$detectorY + 2.2}]]
set detectorUnits {{xmmd1 -} {xmma1 0} {xmma2 1} {xmmb 0} {xmma3 1} {xmma4 0} {xmmd2 -}}
set column 0
foreach unit $detectorUnits {
    lassign $unit name drain
    fet pfet_01v8_lvt $name [expr {$detectorX + $column * $unitPitch}] $detectorY 1 1
    incr column
    if {$drain eq "-"} {
        dummy $name [expr {$column == 1 ? "left" : "right"}]
        continue
    }
    land detector [expr {$name eq "xmmb" ? "trip" : "da"}] [strip $name $drain]
    set source [strip $name [expr {1 - $drain}]]
    set edge [expr {$drain ? [geo $name x0] : [geo $name x0] + $unitPitch}]
    rect m1 [expr {min($source, $edge) - 0.115}] [expr {[geo $name low] + 0.1}] \
        [expr {max($source, $edge) + 0.115}] [expr {[geo $name high] - 0.1}]
    gate $name bottom
    reach detector bar [middle_x $name]
}
foreach name {xmmd1 xmma1 xmmb xmma4 xmmd2} side {left right right right right} {
    land detector vdda [tie $name $side 0.1]
}
land detector vdda [tie xmpd2 right 0.1]
set daX 24.0
set tripX 26.0
riser detector bar $daX
riser detector da $daX
riser detector trip $tripX

# start-up nmos, in rows of equal height, sources and drains down to the lower channel and gates
# up to the middle one
channel lower 19.6 {vss pgate kick da da_n trip db_n done_b foot done sense_b sense}
channel gates 30.8 {ngate start_b trip start done_b done sense sense_b}
channel upper 38.9 {vdda sense sense_b done_b done}
set logicY 26.4
set x 0
foreach group {
    {0.42 {xmsd 8 kick pgate sense} {xmrt 0.15 vss trip start_b} {xmin 0.15 vss done done_b}
        {xmkn 1 foot done_b done} {xmsm 0.5 vss sense_b sense}}
    {1 {xmsn 0.5 vss sense ngate} {xmst 0.15 kick pgate done_b} {xmen 0.15 vss kick start}
        {xmsa 0.15 da_n da done_b} {xmsb 0.15 db_n trip done_b} {xmset 0.15 foot done_b trip}}
    {2 {xmft 0.5 vss foot ngate nfet_01v8_lvt}}
} {
    set w [lindex $group 0]
    set first [lindex $group 1 0]
    foreach device [lrange $group 1 end] {
        lassign $device name l source drain gate kind
        fet [expr {$kind eq "" ? "nfet_01v8" : $kind}] $name $x $logicY $w $l 1 top
        drop $name 0 lower $source
        drop $name 1 lower $drain
        gatedrop $name gates $gate
        set x [expr {$x + [geo $name width]}]
    }
    tiedrop $first lower vss
    set x [expr {$x + 1.0}]
}

# start-up pmos, gates down to the middle channel and drains up to the upper one
set x 31.5
set logicTopY 35.6
set logicTopHeight 0
foreach group {
    {0.42 {xmpre 0.15 sense start} {xmclr 4 done_b sense_b} {xmkp 1 done_b done}}
    {0.84 {xmsp 0.5 sense_b sense} {xmip 0.15 done done_b}}
    {1 {xmrs 0.15 done_b start}}
} {
    set w [lindex $group 0]
    set first [lindex $group 1 0]
    foreach device [lrange $group 1 end] {
        lassign $device name l drain gate
        fet pfet_01v8 $name $x $logicTopY $w $l 1 bottom
        set logicTopHeight [expr {max($logicTopHeight, [geo $name height])}]
        drop $name 0 upper vdda
        drop $name 1 upper $drain
        gatedrop $name gates $gate
        set x [expr {$x + [geo $name width]}]
    }
    tiedrop $first upper vdda
    set x [expr {$x + 1.0}]
}
# one well under the row, so that the rings' wells keep their spacing
rect nwell [expr {31.5 - 0.265}] [expr {$logicTopY - 0.265}] [expr {$x - 1.0 + 0.265}] [expr {$logicTopY + $logicTopHeight + 0.265}]

# risers between the channels
foreach {net x} {sense 50.0 sense_b 51.0 done_b 52.0 done 53.0} {
    riser lower $net $x
    riser gates $net $x
    riser upper $net $x
    vwire m3 $x [expr {[dict get $tracks lower $net] - 0.2}] [expr {[dict get $tracks upper $net] + 0.2}] 0.6
}
riser lower trip $tripX
riser gates trip $tripX
vwire m3 $tripX [expr {[dict get $tracks detector trip] - 0.2}] [expr {[dict get $tracks gates trip] + 0.2}] 0.6
riser lower da $daX
vwire m3 $daX [expr {[dict get $tracks detector bar] - 0.2}] [expr {[dict get $tracks lower da] + 0.2}] 0.6
set daNX 34.0
set dbNX 35.0
riser row0 da_n $daNX
riser lower da_n $daNX
vwire m3 $daNX [expr {[dict get $tracks row0 da_n] - 0.2}] [expr {[dict get $tracks lower da_n] + 0.2}] 0.6
riser row1 db_n $dbNX
riser lower db_n $dbNX
vwire m3 $dbNX [expr {[dict get $tracks row1 db_n] - 0.2}] [expr {[dict get $tracks lower db_n] + 0.2}] 0.6
riser lower pgate $pgateX
riser lower vss $vssX
riser gates ngate $ngateX
riser upper vdda $vddaX

# sense stack, six long pfets in series in one column of rings, gates on vss
set stackX 31.5
set stackY 42.6
set stack {xms1 xms2 xms3 xms4 xms5 xms6}
foreach name $stack {
    fet pfet_01v8 $name $stackX [expr {$stackY + [lsearch $stack $name] * 2.08}] 0.42 20
    via1 [middle_x $name] [expr {[geo $name y0] + 0.465}]
}
set stackMiddle [middle_x xms1]
set stackTop [expr {$stackY + 6 * 2.08}]
set gateRail 41.9
vwire m2 $stackMiddle [expr {$gateRail - 0.16}] [expr {[geo xms6 y0] + 0.625}] 0.32
hwire m2 [expr {$vssX - 0.2}] [expr {$stackMiddle + 0.16}] $gateRail 0.32
via2 $vssX $gateRail
# sources and drains alternate sides down the column
rect m1 [expr {$stackX - 0.145}] [expr {[geo xms1 low] + 0.05}] [expr {[strip xms1 0] + 0.115}] [expr {[geo xms1 high] - 0.05}]
foreach {lower upper k} {xms1 xms2 1 xms2 xms3 0 xms3 xms4 1 xms4 xms5 0 xms5 xms6 1} {
    set x [strip $lower $k]
    set y1 [expr {([geo $lower low] + [geo $lower high]) / 2.0}]
    set y2 [expr {([geo $upper low] + [geo $upper high]) / 2.0}]
    via1 $x $y1
    via1 $x $y2
    vwire m2 $x $y1 $y2 0.32
}
set senseX 31.0
set senseY [expr {([geo xms6 low] + [geo xms6 high]) / 2.0}]
via1 [strip xms6 0] $senseY
hwire m2 [expr {$senseX - 0.2}] [strip xms6 0] $senseY 0.32
via2 $senseX $senseY
riser upper sense $senseX
vwire m3 $senseX [expr {[dict get $tracks upper sense] - 0.2}] [expr {$senseY + 0.2}] 0.6
foreach side {left right} {
    set x [expr {$stackX + ($side eq "left" ? 0 : [geo xms1 width])}]
    vwire m1 $x [expr {$stackY + 0.2}] [expr {$stackTop - 0.2}] 0.29
    vwire mcon $x [expr {$stackY + 0.3}] [expr {$stackTop - 0.3}] 0.17
    vwire m1 $x [expr {[dict get $tracks upper vdda] - 0.16}] [expr {$stackY + 0.4}] 0.29
    land upper vdda $x
}

# gate line decoupling, top plate (m4) on pgate and bottom plate (m3) on vdda
set capX 0
set capY 35.6
place cap_mim_m3_1 xcd $capX $capY w 22 l 22
set capTap 47.0
via3 $pgateX $capTap
hwire m4 [expr {$pgateX - 0.3}] [expr {$capX + 1.5}] $capTap 0.6
hwire m3 [expr {$vddaX - 0.3}] [expr {$capX + 0.5}] 52.0 0.6

# risers
vwire m3 $pgateX [expr {[dict get $tracks row0 pgate] - 0.2}] [expr {$capTap + 0.3}] 0.6
vwire m3 $ngateX [expr {[dict get $tracks row0 ngate] - 0.2}] [expr {[dict get $tracks gates ngate] + 0.2}] 0.6
vwire m3 $vssX [expr {[dict get $tracks row0 vss] - 0.3}] [expr {$gateRail + 0.2}] 0.6
vwire m3 $vddaX [expr {[dict get $tracks mirror vdda] - 0.2}] 52.3 0.6
vwire m3 $sourceX [expr {[dict get $tracks row0 source] - 0.2}] [expr {[dict get $tracks row1 source] + 0.2}] 0.6
via2 $vssX [dict get $tracks row0 vss]

# ports
set rightEdge $coreRight
foreach net {start start_b} {
    set y [dict get $tracks gates $net]
    reach gates $net $rightEdge
    pin $net m2 [expr {$rightEdge - 0.6}] [expr {$y - 0.16}] $rightEdge [expr {$y + 0.16}]
}
pin vdda m3 [expr {$vddaX - 0.3}] 51.0 [expr {$vddaX + 0.3}] 52.3
pin vss m3 [expr {$vssX - 0.3}] 0.8 [expr {$vssX + 0.3}] 2.0
pin pgate m3 [expr {$pgateX - 0.3}] 24.0 [expr {$pgateX + 0.3}] 25.0
pin ngate m3 [expr {$ngateX - 0.3}] 24.0 [expr {$ngateX + 0.3}] 25.0

run_tracks

# inner nets labelled, so that probes still find them when a layout fault breaks LVS
netlabel source m3 $sourceX 5.0
netlabel sense m3 50.0 29.0
netlabel done_b m3 52.0 29.0
netlabel trip m3 $tripX 22.0
netlabel kick m2 5.0 [dict get $tracks lower kick]

select top cell
gds write altref_bias.gds
quit -noprompt

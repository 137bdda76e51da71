drc off
snap internal
load altref_div

source [file join [file dirname [info script]] draw.tcl]

# unit row in the netlist's order
set pitch 2.54
set units {xrd1 xra1 xrb1 xrb2 xra2 xra3 xrb3 xrb4 xra4 xrd2}
proc cx {i} { return [expr {1.27 + 2.54 * $i}] }

set i 0
foreach name $units {
    place res_high_po_1p41 $name [expr {$i * $pitch}] 0 l 20.5
    incr i
}

# the generator's guard rings overlap at this pitch, so every unit sees the same ring and its
# terminal pads span y 0.595 to 2.7 and 23.09 to 25.195
set pad_top 25.195
set pad_bottom 0.595

# m2 tracks
set track_b2 {26.6 27.4}
set track_tap {28.0 28.8}
set track_vss {29.4 30.2}
set track_top {30.8 31.6}
set track_bottom {-1.4 -0.6}

proc stub {i y1 y2} {
    rect m1 [expr {[cx $i] - 0.3}] $y1 [expr {[cx $i] + 0.3}] $y2
}

proc track {span x1 x2} {
    rect m2 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc drop {i span} {
    via1 [cx $i] [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# upper ends
foreach {i span} [list 0 $track_vss 2 $track_tap 3 $track_b2 6 $track_b2 7 $track_vss 8 $track_tap 9 $track_vss] {
    stub $i $pad_top [lindex $span 1]
    drop $i $span
}
rect m1 [cx 4] 23.6 [cx 5] 24.6
track $track_b2 [expr {[cx 3] - 0.3}] [expr {[cx 6] + 0.3}]
track $track_tap [expr {[cx 2] - 0.3}] [expr {[cx 8] + 0.3}]

# lower ends
foreach i {1 4 5 8} {
    stub $i [lindex $track_bottom 0] $pad_bottom
    drop $i $track_bottom
}
track $track_bottom [expr {[cx 1] - 0.3}] [expr {[cx 4] + 0.3}]
track $track_bottom [expr {[cx 5] - 0.3}] [expr {[cx 8] + 0.3}]
rect m1 [cx 2] 1.2 [cx 3] 2.2
rect m1 [cx 6] 1.2 [cx 7] 2.2

# substrate tap below the row
set left -1.6
set right [expr {10 * $pitch + 1.6}]
rect psubdiff [expr {$left + 0.1}] -3.0 [expr {$right - 0.1}] -2.2
rect li [expr {$left + 0.15}] -2.95 [expr {$right - 0.15}] -2.25
rect psubdiffcont [expr {$left + 0.3}] -2.685 [expr {$right - 0.3}] -2.515
rect viali [expr {$left + 0.3}] -2.9 [expr {$right - 0.3}] -2.3
rect m1 $left -3.05 $right -2.15

# vss frame and dummies
foreach i {0 9} {
    stub $i -2.15 $pad_bottom
}
rect m1 $left -3.05 [expr {$left + 0.6}] [lindex $track_vss 1]
rect m1 [expr {$right - 0.6}] -3.05 $right [lindex $track_vss 1]
track $track_vss $left $right
via1 [expr {$left + 0.3}] 29.8
via1 [expr {$right - 0.3}] 29.8

# feed-forward capacitor, top plate on top
set cap_x 8.5
set cap_y 32.5
place cap_mim_m3_1 xcf $cap_x $cap_y w 8 l 8

stub 1 $pad_top [lindex $track_top 1]
drop 1 $track_top
track $track_top [expr {[cx 1] - 0.3}] 7.0
rect m3 6.0 30.8 7.0 35.7
via2 6.5 31.2
via3 6.5 35.2
rect m4 6.0 34.7 [expr {$cap_x + 1.5}] 35.7

# bottom plate down to the tap track
rect m3 12.0 28.0 13.0 [expr {$cap_y + 1.0}]
via2 12.5 28.4

# ports
pin top m2 3.6 30.9 4.0 31.5
pin tap m2 15.0 28.1 15.4 28.7
pin vss m1 12.0 -2.9 12.4 -2.3

select top cell
gds write altref_div.gds
quit -noprompt

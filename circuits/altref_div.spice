.subckt altref_div top tap vss

* units in placement order, dummy a b b a a b b a dummy
* string a runs from top to tap, string b from tap to vss
* every unit is 5 kohm (w=1.41 l=20.5), four a string, for 30 uA at 1.2 V
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ end dummy, carries no current
xra1 top a1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb1 tap b1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrb4 b3 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xra4 a3 tap vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ end dummy, carries no current

* feed-forward across string a: its zero partly cancels the pole of the tap with the input
* pair's gate, so the far closed-loop poles stay real at ff_hot
xcf top tap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about a third of the pair's gate capacitance at the tap, enough to keep the far poles real
.ends

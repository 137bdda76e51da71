* written for the model bench's test: an extracted-style amplifier with its compensation
.subckt altref_div top tap vss
X1 top tap sky130_fd_pr__cap_mim_m3_1 l=8 w=8
.ends altref_div
.subckt altref_amp vdda vss inp inn out pgate bias_b amp_b chg chg_b
X10 nc out sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X17 out nc sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X42 nc n1 vss sky130_fd_pr__res_high_po_1p41 l=6.5
Cw50 n1 nc 1.8806e-16
Cw58 nc out 1.006e-13
.ends altref_amp

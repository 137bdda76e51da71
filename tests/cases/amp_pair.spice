* written for the model bench's test: an extracted-style amplifier's pair, tail and neighbours
.subckt altref_div top tap vss
X1 n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4
.ends altref_div
.subckt altref_amp vdda vss inp inn out pgate bias_b amp_b chg chg_b
X0 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=99.18 ps=703.14 w=25 l=2
X5 nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X8 tail inn nd vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X9 nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X11 tail inn nd vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X12 rsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X19 tsrc bias_b tail vdda sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.25
X28 n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X31 tail inp n1 vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58
+ as=7.25 ps=50.58 w=25 l=2
X33 n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X47 n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X50 inp inp inp vdda sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=2
X62 tsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X96 vdda pgate tsrc vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X107 tail bias_b tsrc vdda sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.25
X120 n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=3
X130 nc out sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw38 inp tsrc 5.317e-17
Cw76 tail tsrc 2.8671e-15
.ends altref_amp

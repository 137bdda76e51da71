.subckt altref_amp vdda vss inp inn out pgate bias_b amp_b chg chg_b

* tail
xmt tsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, 10 uA
* the series switches are regular vt because an off lvt switch leaks hundreds of nA at ff_hot
xst tail bias_b tsrc vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ under 10 mV at 10 uA, ss_cold

* input pair
* weak inversion at 5 uA a side: gm/Id near 22 /V at tt. l = 0.5 gives W/L = 800 a side within
* 200 um2 of gate, so the gate capacitance at the divider's tap stays near 0.4 pF. The n-well is
* on vdda, so the pair stays saturated at fast pmos and 125 C, at a cost of 30 mV of tail
* headroom at ss_cold.
* four units a side for a two-dimensional common centroid
xm1a n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ 200 um2 a side for offset, gm/Id 22 at 5 uA
xm1b n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m1
xm1c n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m1
xm1d n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m1
xm2a nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ 200 um2 a side for offset, gm/Id 22 at 5 uA
xm2b nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m2
xm2c nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m2
xm2d nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7 $ unit of m2

* mirror load and hold switch
xm3a nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four units a side, 12 um2 a side for offset, l for gain
xm3b nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m3
xm3c nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m3
xm3d nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m3
xm4a n1 nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m4, matched to m3
xm4b n1 nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m4
xm4c n1 nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m4
xm4d n1 nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of m4
xsh n1 amp_b nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mV at 5 uA, ss_cold

* second stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 16 times a mirror side at 80 uA, the mirror's current density, against systematic offset
xml lsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ 22 units, 110 uA
xsl out bias_b lsrc vdda sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ under 30 mV at 110 uA, ss_cold

* compensation
xrz n1 nc vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ 1.7 kohm, 1.6/gm2 at ss_cold and more elsewhere; more splits the far poles into a complex pair
* the generator draws at most 30 um a side, so Cc is four equal units
xcc1 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.53 pF unit, 2.1 pF in all: beta*ft of 2.1 to 4 MHz keeps the lowest poles real, I_M/Cc near 4.8 V/us at tt
xcc2 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc
xcc3 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc
xcc4 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc

* replica charger
xmr rsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 units, 100 uA
xsc rd chg_b rsrc vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ regular vt for leakage
xmd rd rd vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 $ 20 mirror units
xsr nd chg rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm at 100 uA
.ends

.subckt altref_amp vdda vss inp inn out pgate bias_b amp_b chg chg_b

* tail
xmt tsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, 6 to 15 uA
* the series switches are regular vt because an off lvt switch leaks hundreds of nA at ff_hot
xst tail bias_b tsrc vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 5 to 27 mV across it at 6 to 15 uA

* input pair
* Weak inversion at 0.8 to 1.8 uA a unit, gm/Id 14 to 21 /V. Each side is four 50 um2 units, so
* the tap sees about 0.42 pF of gate. l = 2 holds the pair's gds near 0.7 uS a side, and the
* n-well on vdda keeps 0.38 V across the pair at fs_hot_low, where its |VGS| is least.
* four units a side for a two-dimensional common centroid
xm1a n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 200 um2 a side for offset, l for gds
xm1b n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m1
xm1c n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m1
xm1d n1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m1
xm2a nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 200 um2 a side for offset, l for gds
xm2b nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m2
xm2c nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m2
xm2d nd inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of m2

* mirror load and hold switch
* The mirror is the largest source of output noise at 10 kHz. Its low W/L cuts its gm against the
* pair's, and with it the thermal share, while its area holds the flicker share. Narrower units
* raise its VGS, which takes the pair's headroom and lifts nd above the level the charger holds it
* at, so VOUT steps at release. Longer or wider units put more gate on nd, which lowers the
* mirror pole and takes closed-loop damping.
xm3a nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ lvt for the pair's headroom, 40 um2 a side for offset
xm3b nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m3
xm3c nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m3
xm3d nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m3
xm4a n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m4, matched to m3
xm4b n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m4
xm4c n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m4
xm4d n1 nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit of m4
xsh n1 amp_b nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off leakage under 0.1 fA at 125 C, 2 to 7 mV when holding

* second stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ lvt at 6 um fingers, 38 to 122 uA with n1 up to 27 mV below nd; 0.34 pF of gate on n1
* l = 1.5 for gds, and no longer, because the load's gate area slows the bias line and VOUT then
* leads its slew at release at ss_cold. At fs_hot_low the load sits 0.41 V from vdda against a
* vdsat of 0.30 V, and its 36 uS there sets the second stage's gain beside the divider's 25 uS.
xmla lsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=75 l=1.5 nf=10 ad=10.875 as=13.05 pd=77.9 ps=93.48 $ half of the load, 32 to 77 uA
xmlb lsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=75 l=1.5 nf=10 ad=10.875 as=13.05 pd=77.9 ps=93.48 $ other half, stacked above the first in the layout
xsl out bias_b lsrc vdda sky130_fd_pr__pfet_01v8 w=320 l=0.25 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.4 $ 5 to 11 mV at 65 to 154 uA

* compensation
xrz n1 nc vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ 1.7 kohm, 1.4/gm2 at ss_cold and up to 2.6/gm2 at ff_hot; more splits the far poles into a complex pair
* the generator draws at most 30 um a side, so Cc is four equal units
xcc1 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.53 pF unit, 2.1 pF in all: beta*ft of 1.8 to 3.6 MHz keeps the lowest poles real, tail current over Cc 2.9 to 7 V/us
xcc2 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc
xcc3 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc
xcc4 nc out sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit of Cc

* replica charger
xmr rsrc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 units, within 7% of the load's current
xsc rd chg_b rsrc vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ regular vt for leakage
xmd rd rd vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=1 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ 11 of the 12 fingers of m6, so m6 carries the load's current while held
xsr nd chg rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the mirror gate to the charger's diode while held, 0.3 nA off at ff_hot
.ends

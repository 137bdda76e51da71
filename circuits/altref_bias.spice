* altref_bias

.subckt altref_bias vdda vss start start_b pgate ngate

* pmos mirror
* two units a side in a common centroid, each at 5 uA at tt
xmp1a ngate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the amplifier's unit, so each of its sources copies one branch unit
xmp1b ngate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, so the mirror can be a common centroid
xmp2a pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the diode stack inside the lowest supply when cold
xmp2b pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, so the mirror can be a common centroid

* nmos pair, ratio 4
* moderate inversion at 10 uA a branch, l=1 to keep dibl low
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 units, 1.25 uA each
xmn2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 32 units, K = 4

* core source resistor
* one res_high_po device so that its length can be changed in one place
xrs source vss vss sky130_fd_pr__res_high_po w=1.41 l=24.4 $ 5.77 kohm sets the core at 10 uA a branch at tt, l short of half because the contact heads do not scale

* gate line decoupling
xcd pgate vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF to vdda, so the current sources follow the supply

* start-up sense
* long stack with its gates on vss, so that no gate edge couples into the sense node
xms1 sense1 vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least width and long, so the stack stays far weaker than xmsn
xms2 sense2 vss sense1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack unit
xms3 sense3 vss sense2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack unit
xms4 sense4 vss sense3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack unit
xms5 sense5 vss sense4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack unit
xms6 sense vss sense5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack unit
* pull-down far stronger than the stack at every corner
xmsn sense ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the stack as soon as the core conducts
* precharge while start is low, so the starter is armed at once when start rises
xmpre sense start vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, only a switch

* starter
* xmst and xmsd pull pgate down in parallel through the enable xmen. xmst is the strong path and
* holds until the done latch sets, which drives the core past its settled current at first.
xmst pgate done_b kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so pgate falls fast until the latch sets
xmsd pgate sense kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the kick stays weak against the core's diode
xmen kick start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable in series with both, open while start is low so nothing fights the park switches

* landing detector
* compares a unit of the diode with a unit of the degenerated device
xmda da_n ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of the diode
xmdb db_n ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of the degenerated device
xmsa da done_b da_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible at the unit's current
xmsb trip done_b db_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drop negligible at the unit's current
xmma da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units against 1
xmmb trip da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xmrt trip start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, clears trip while start is low

* done latch
* Every pull-down of done_b runs through xmft, whose gate is the core's ngate, so the latch can be
* neither set nor held while the core is off. xmclr clears it once the sense node reads the core off
* and xmft has let go.
xmrs done_b start vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets done_b high while start is low
xmset done_b trip foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls done_b low once trip rises, stronger than xmkp
xmft foot ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so that a core well below its current still holds the latch against xmclr
xmclr done_b sense_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, it only has to beat xmft's leakage once the core is off
xmip done done_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter, twice the nfet for mobility
xmin done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, least size
xmkp done_b done vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, l = 1 so xmset overrides it
xmkn done_b done foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, l = 1 so xmrs overrides it

* sense inverter
xmsp sense_b sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l = 0.5 for low leakage hot and fast
xmsm sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l = 0.5 for low leakage hot and fast

.ends altref_bias

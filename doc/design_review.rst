Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of the plan followed the
first transistor-level cut, and that cut was then reviewed in its own right, as was the drawn
core. Each case that held is listed below with the fix and the bench, row or test that covers
it. Figures in the first three tables are from the schematic of their day. Rows that name a
bench are judged at tt, ss_cold, ss_hot, ff_hot and fs_hot_low by ``signoff run
signoff/altrefbuffer.toml``, with every analog block simulated from its extraction.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The damping budget left out the divider's pole at the inverting input. With ω2 at 4 to
       5·β·ωT the dominant pair came out at ζ = 0.85 to 0.93.
     - serious
     - Cc at 2 pF, divider pole above 10·β·fT. The transistor-level cut also needed a
       feed-forward capacitor across the upper divider string (see doc/failures.rst).
     - damping row (stb)
   * - 2
     - The second-pole estimate dropped C1, so f2 was 40 MHz and not 50 MHz.
     - serious
     - no hand formula is relied on: the stb bench fits the closed-loop poles. C1 is about
       0.45 pF, chiefly the 0.34 pF gate of M6, and the far closed-loop pole lies at 15 to
       21 MHz (records/stb_poles.log)
     - damping and phase_margin rows (stb)
   * - 3
     - Damping read from VREF's closed-loop response includes the pole of the 10 kΩ source with
       the input capacitance, which lies outside the loop.
     - serious
     - the pair is fitted to v(VOUT)/v(non-inverting input)
     - stb bench; ``test_three_pole_response_gives_the_dominant_damping``,
       ``test_pair_with_a_zero_and_two_far_poles``
   * - 4
     - A first-stage output parked at VSS lets VOUT run ahead of the Miller loop.
     - serious
     - the first-stage output is held at the mirror's diode node until en_amp
     - wake_overshoot row; slew_v_per_us of the wake bench against I_M/Cc
   * - 5
     - A bias line parked at VDDA and joined to the core's gate node at en_bias shares charge
       and can stall the core.
     - serious
     - current-source gates stay on the core's gate line, en_bias closes series switches
     - bias_startup row (startup bench, core current after every release step)
   * - 6
     - With EN high while VDDD ramps the flops start at random, and a state above 20 can hold
       READY low for good.
     - serious
     - EN low resets every flop, a state above 20 goes to 20 in one clock
     - sequencer_reset row (logic bench, Icarus test starting with EN high at time 0); fault
       ``ready_at_19``
   * - 7
     - The fault "Rz shorted" cannot fail phase_margin.
     - serious
     - the stability fault is Cc at a quarter of its area
     - faults ``cc_quarter_phase_margin`` and ``cc_quarter_damping``
   * - 8
     - A tail-finger fault moves model and transistors together, so no row fails.
     - serious
     - a project row on model.t_model_us (1.0 us from release to 0.1%), and the model-moving
       fault is the core resistor at a multiple of its length, now twice (doc/failures.rst,
       "Core resistor fault that stops the loop")
     - row model_settle_time and fault ``core_resistor``, which now patches
       layout/altref_bias.tcl
   * - 9
     - A fault patched into a drawn block's netlist never reaches simulation.
     - serious
     - faults in drawn blocks go into their layout scripts
     - faults ``cc_quarter_damping``, ``cc_quarter_phase_margin`` and ``charger_off`` patch
       layout/altref_amp.tcl, ``div_unit_crossed`` patches layout/altref_div.tcl and
       ``core_resistor`` layout/altref_bias.tcl, each rebuilt with ``make layout``
   * - 10
     - The divider's current comes out of the second-stage load, which starves M6 while
       slewing at ss_cold.
     - serious
     - a second-stage load of 65 to 154 uA over the corners (97 uA at tt), so M6 keeps at
       least 37 uA beside the divider's 30 uA
     - wake_overshoot row
   * - 11
     - An AC operating point in the zero-current state reads a high PSRR for a dead buffer.
     - minor
     - AC benches print the core current and VOUT, and no AC figure unless VOUT is within 1.5%
       of 1.2 V
     - ``make psrr-core-off`` (recorded in records/psrr_core_held_off.log: no PSRR figure)
   * - 12
     - Tian's probe cannot go inside the included top.
     - minor
     - the stb deck wires the four leaf blocks
     - stb bench
   * - 13
     - The divider's ratio budget does not hold at usual widths.
     - minor
     - budget in quadrature, units of w = 1.41 um, four a string
     - output_error row (outerr, 30 samples)
   * - 14
     - READY rises with VDDA absent.
     - minor
     - READY reports the sequence, not VDDA
     - datasheet, pin table
   * - 15
     - The CI budget left out the fault reruns.
     - minor
     - faults aim at the short stb bench and the Icarus test
     - CI time printed by .ci/run

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a long off time the held first-stage output starts near 0 V, and the tail cannot
       charge Cc and C1 to M6's gate voltage in the one clock between en_bias and en_amp.
       VOUT then jumps at release instead of slewing from 0 V. The wake bench at tt with the
       charger's join switch tied off showed VOUT at 0.20 V 10 ns after release, against
       0.10 V with the charger. The release lead of the wake bench was 0.14 V at tt and 0.19 V
       at ss_cold without the charger, and 0.024 V and 0.044 V with it.
     - serious (model agreement)
     - a replica charger drives the held node between en_bias and en_amp: 20 units copying
       the second-stage load's current into a diode of 11 of M6's 12 fingers, so that M6
       carries the load's current at release
     - project row release_lead (wake bench, every corner, within ±0.1 V), fault
       ``charger_off``; the model_agreement row once the model exists

Review of the first transistor cut
----------------------------------

Figures in this table are from ``signoff run signoff/altrefbuffer.toml`` with altref_amp and
altref_div extracted and altref_pd and altref_bias from their schematic, at tt, ss_cold, ss_hot
and ff_hot, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input pair ran at gm/Id of about 14 /V at tt, in moderate inversion, where the
       specification names a weak-inversion pair, and the loop's unity-gain frequency was
       1.7 to 3.1 MHz.
     - serious
     - four pfet_01v8_lvt units a side at w = 100 um, nf = 4, l = 0.5 um, in a common
       centroid; gm/Id 22.3 /V at tt (18.3 to 25.5 over the corners), unity-gain frequency 2.1
       to 4.0 MHz. Loop gain fell to 41.8 to 46.4 dB, and psrr_10k and output_error lost
       margin without a row lost (doc/failures.rst, "Input pair in weak inversion costs loop
       gain"). That short pair later lost its saturation hot at low supply (finding 25 below),
       and the pair is now one 25 um finger at l = 2 um a unit, at gm/Id of 14 to 21 /V.
     - stb bench figures pair_gm_over_id and tail_vsd_v at every corner; rows phase_margin,
       damping, psrr_10k, output_error
   * - 2
     - README.md said that higher-order fits read the far poles as a pair near critical
       damping, and presented the wake bench's damping_tail beside the damping row.
     - serious
     - ``make stb-poles`` writes records/stb_poles.log, the closed-loop poles and zeros at every fit
       order from (2,0) to (6,4) at the four corners; README.md states the caveat from that
       record and labels damping_tail as a two-pole model fitted to a response with one
       dominant real pole
     - records/stb_poles.log (outside CI); ``test_pole_record_finds_two_real_poles_and_refuses_garble``
   * - 3
     - The landing detector compares one diode unit against one degenerated unit, so a
       mismatch draw could trip the done latch early and stall the core. The startup bench
       also showed a dip to 3.4 uA one clock after en_bias at ss_cold.
     - serious
     - project row bias_startup_mismatch, 30 fixed-seed samples at tt, least 7.93 uA. The dip
       was the bench reading the ringing current of the gate line's decoupling capacitor at a
       single time point; the bench now takes 20 ns means (doc/failures.rst, "False
       core-current dip after en_bias")
     - rows bias_startup_mismatch and bias_startup (least 7.02 uA, ss_cold)
   * - 4
     - README.md cited an outside plan for block contents and loop targets.
     - minor
     - README.md states the design's own figures and reasons
     - README.md
   * - 5
     - .ci/run stopped on a missing tool and installed none.
     - minor
     - each tool maps to the Debian package that serves it, and apt-get installs what is
       missing; magic and signoff, which no Debian package serves, fail with their names
     - .ci/run

Extraction of the first drawn core
----------------------------------

This section describes the amplifier as first drawn, with the w = 100 um, l = 0.5 um pair and
regular-vt mirror. The amplifier has since been resized and redrawn (finding 25 in the next
section), so its node capacitances differ today. The findings on method (3 and 4) still hold.

altref_amp and altref_div were read from their capacitance-only extraction, the netlists that
``signoff run signoff/altref_amp.toml`` and ``signoff run signoff/altref_div.toml`` write under
build/signoff/, against circuits/altref_amp.spice and circuits/altref_div.spice. The stb, psrr,
wake and outerr benches of signoff/altrefbuffer.toml were then run on both netlists. Figures are
from the layout of commit 46e3ffc, before the fix below, unless a table says otherwise.

Every device of both schematics is drawn at its size. Magic extracts a multi-finger device finger
by finger, and the fingers add up to the schematic's width. The junction areas and perimeters on
every net equal the schematic's, for example 58.0 um² and 404.6 um on each drain of the input
pair and 87.0 um² and 607 um from each side onto the tail. The layout adds only shorted dummies:
four pair units with every terminal on vdda, four mirror units on vss and the divider's two end
units.

.. list-table:: Wiring capacitance of the drawn core (fF)
   :header-rows: 1
   :widths: 14 8 50

   * - Node
     - Total
     - Largest parts
   * - n1
     - 122.1
     - tail 40.9, vss 36.9, inp 19.2, out 9.5, vdda 8.6, nd 5.1
   * - nd
     - 99.4
     - tail 44.3, vss 21.5, inn 15.7, vdda 9.1, n1 5.1
   * - nc
     - 106.0
     - out 100.6, vss 4.2
   * - out
     - 169.9
     - nc 100.6, vss 29.3, lsrc 22.5, n1 9.5, bias_b 5.5
   * - inp
     - 54.1
     - n1 19.2, tail 15.7, vdda 8.5, vss 5.8, inn 2.5
   * - inn
     - 44.2
     - nd 15.7, tail 15.6, vdda 7.6, inp 2.5, vss 1.4
   * - tail
     - 166.0
     - vdda 45.0, nd 44.3, n1 40.9, inp 15.7, inn 15.6
   * - pgate
     - 80.1
     - vdda 46.7, vss 17.1, lsrc 6.2, rsrc 5.7
   * - bias_b
     - 29.2
     - vss 9.7, vdda 7.4, out 5.5, lsrc 4.0, tail 1.3
   * - amp_b
     - 5.7
     - rd 2.4, vss 2.2, chg_b 0.4, n1 0.24, nd 0.16
   * - chg
     - 2.6
     - vss 1.8, pgate 0.4, nd 0.09
   * - chg_b
     - 4.9
     - rd 1.9, vss 1.4, rsrc 0.6, vdda 0.5
   * - tap (altref_div)
     - 14.6
     - vss 7.2, top 6.7, string b 0.6
   * - top (altref_div)
     - 10.1
     - tap 6.7, vss 3.4

Much of this lies inside the devices. One pair unit extracted alone (four fingers of 25 um)
carries 9.26 fF between its drain and source strips and 3.55 fF between its gate and drain, so
about 37 fF of drain to tail and 14 fF of input to drain on each side belong to the pair's own
fingers, and about 7 fF of n1 to out is M6's gate against its own drain strips. One 16 um Cc unit
extracted alone carries 23.3 fF between its own plates, which accounts for 93 fF of nc to out
(finding 3). The switch lines couple at most 0.24 fF into n1 or nd, well under 1 mV on n1 for a
1.8 V edge. The divider's tap carries 14.6 fF beside the pair's 0.4 pF of gate, and the divider's
inner nodes 1.8 to 3.3 fF each.

.. list-table:: The input pair's two sides
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Quantity
     - inp side
     - inn side
     - inp side after the fix
     - inn side after the fix
   * - input to its own drain (fF)
     - 19.21
     - 15.72
     - 17.07
     - 15.82
   * - drain to tail (fF)
     - 40.87
     - 44.30
     - 40.83
     - 42.02
   * - input to tail (fF)
     - 15.65
     - 15.58
     - 15.40
     - 15.58
   * - input to vdda (fF)
     - 8.50
     - 7.59
     - 8.77
     - 7.59
   * - drain to vdda (fF)
     - 8.61
     - 9.14
     - 8.99
     - 9.69
   * - drain junction (um², um)
     - 58.0, 404.6
     - 58.0, 404.6
     - 58.0, 404.6
     - 58.0, 404.6
   * - mirror drain junction (um², um)
     - 1.74, 14.32
     - 1.74, 14.32
     - 1.74, 14.32
     - 1.74, 14.32

.. list-table:: Schematic against extraction
   :header-rows: 1
   :widths: 26 10 12 12 16

   * - Figure
     - Corner
     - Schematic
     - Extracted
     - Extracted, plate term removed
   * - damping
     - tt
     - 1.541
     - 1.360
     - 1.320
   * - damping
     - ss_cold
     - 1.709
     - 1.497
     - 1.460
   * - damping
     - ss_hot
     - 1.628
     - 1.434
     - 1.399
   * - damping
     - ff_hot
     - 1.344
     - 1.221
     - 1.177
   * - phase margin (deg)
     - tt
     - 90.10
     - 89.07
     - 88.75
   * - phase margin (deg)
     - ff_hot
     - 89.70
     - 88.69
     - 88.23
   * - gain margin (dB)
     - ff_hot
     - 17.98
     - 16.73
     - 16.12
   * - unity-gain frequency (MHz)
     - tt
     - 3.18
     - 2.98
     - 3.09
   * - psrr_10k (dB)
     - ss_hot
     - 46.78
     - 46.82
     - 46.82
   * - psrr_1meg (dB)
     - tt
     - 40.32
     - 39.02
     - 39.30
   * - psrr_1meg (dB)
     - ss_cold
     - 36.03
     - 34.42
     - 34.68
   * - wake time (us)
     - tt
     - 0.826
     - 0.843
     - 0.822
   * - wake time (us)
     - ss_cold
     - 1.087
     - 1.123
     - 1.095
   * - wake time (us), layout after the fix
     - ff_hot
     - 0.665
     - 0.672
     - not run
   * - slew rate (V/us)
     - tt
     - 4.29
     - 4.02
     - 4.19
   * - slew rate (V/us)
     - ss_cold
     - 2.51
     - 2.33
     - 2.42
   * - release lead (V)
     - ss_cold
     - 0.029
     - 0.033
     - 0.032
   * - release lead (V), layout after the fix
     - ff_hot
     - -0.042
     - -0.044
     - not run
   * - output error without mismatch (%)
     - tt
     - -0.171
     - -0.171
     - not run
   * - output error without mismatch (%)
     - ss_cold
     - -0.229
     - -0.231
     - not run

The damping row lost the most margin, 0.12 to 0.21 at every corner, and keeps 0.22 over its
limit at ff_hot. Phase margin fell by about 1 degree, gain margin by 1.2 to 2.1 dB and psrr_1meg
by 0.9 to 1.6 dB. Wake-up slowed by 1 to 3% as the slew rate fell by 5 to 7%. psrr_10k and the
output error did not move, because wiring capacitance leaves the operating point alone. The last
column removes the plate term of finding 3. It recovers most of the wake-up loss and half or more
of the slew loss, and it takes a further 0.04 off the damping, so the extraction flatters that
row.

The next table shows where the loss comes from. Each row reruns the deck of a ``signoff sim``
run folder in ngspice with the named wiring capacitors deleted from the extracted netlists, and
reads damping with ``measure.stb`` as the bench does. These runs are a sensitivity study outside
sign-off.

.. list-table:: Extracted figures with parts of the wiring deleted
   :header-rows: 1
   :widths: 40 12 12 16

   * - Wiring deleted
     - damping, tt
     - damping, ff_hot
     - psrr_1meg at ss_cold (dB)
   * - none
     - 1.360
     - 1.221
     - 34.42
   * - all, in both blocks
     - 1.541
     - 1.346
     - 35.81
   * - all of altref_amp
     - 1.529
     - 1.158
     - 35.80
   * - all of altref_div
     - 1.370
     - 1.230
     - 34.43
   * - every capacitor on nd
     - 1.517
     - 1.005
     - 35.38
   * - nd to tail
     - 1.394
     - 1.264
     - not run
   * - nd to inn
     - 1.428
     - 1.280
     - not run
   * - nd to vss
     - 1.380
     - 1.236
     - not run
   * - every capacitor on tail
     - 1.416
     - 0.996
     - 34.41
   * - every capacitor on inp and inn
     - 1.458
     - 1.308
     - 34.51
   * - every capacitor on n1
     - 1.369
     - 1.229
     - 33.79
   * - every capacitor on pgate
     - not run
     - not run
     - 35.34
   * - pgate to vss
     - not run
     - not run
     - 35.02
   * - plate term (93 fF on nc to out, 6 fF on tap to top)
     - 1.320
     - 1.177
     - 34.68

With every wiring capacitor deleted the extracted deck gives the schematic's stb figures to four
digits at tt and within 0.4% at ff_hot, where finding 6 applies, so the loop's loss is wiring. The
divider's wiring is worth 0.01 of damping. Wiring at n1 barely matters, because Cc and M6's gate
dominate that node. Most of the loss sits at the mirror's diode node nd. An AC current injected at
nd, with 1 F from each input to ground and read at 20 MHz, gives 217 fF there on the schematic and
298 fF on the extraction at tt, and 209 fF and 290 fF at ff_hot. That moves the mirror pole from
55 to 40 MHz at tt and from 67 to 49 MHz at ff_hot, towards the loop's second pole near 20 to 32
MHz. At ss_cold the schematic's psrr_1meg of 36.03 dB falls to 35.81 dB with no wiring at all,
which is finding 6, and the wiring takes the rest, chiefly at nd and on pgate.

.. list-table:: Findings on the drawn core
   :header-rows: 1
   :widths: 4 26 30 8 26

   * - No.
     - Finding
     - Evidence
     - Severity
     - Fix, or the reason for none
   * - 1
     - The mirror's diode node nd carries 99 fF of wiring, which lowers the mirror pole and
       costs most of the lost damping. About 51 fF of it is inside the pair's own fingers, and
       most of the rest is the mirror tracks, the riser and the run down to the charger switch.
     - nd reads 217 fF on the schematic and 298 fF extracted at tt. Deleting nd's wiring
       returns the tt damping from 1.360 to 1.517.
     - moderate
     - None. The strip coupling inside the pair scales with its width (400 um a side) and
       comes with the kit's generator. The route's share is worth about 0.02 of damping
       (nd to vss deleted, 1.380 at tt), too little for a redraw while the row keeps 0.22.
   * - 2
     - The pair's risers were drawn unevenly. The inp riser ran 0.4 um from the n1 riser for
       33 um, and the nd riser 0.4 um from the tail riser for 34 um, so each input saw a
       different coupling to its own drain.
     - inp to n1 19.21 fF against inn to nd 15.72 fF, and nd to tail 44.30 fF against n1 to
       tail 40.87 fF.
     - minor
     - Fixed in layout/altref_amp.tcl. The drain risers run over the well ties and the tail
       and inp risers 2.4 um away from them, with the bias_b riser moved out to make room.
       Figures before and after are in the table below.
   * - 3
     - Magic counts metal4 over metal3 across every MIM unit, although the capacitor's top
       plate lies between them and is joined to the metal4. This adds 4.4% to Cc and 4.9% to
       the feed-forward capacitor in every extracted run.
     - A 16 um unit extracted alone gives 23.3 fF between its plates, an 8 um unit 6.2 fF.
       Without the term the tt slew rate is 4.19 V/us (4.02 with it) and the ff_hot damping
       1.177 (1.221 with it).
     - minor
     - None in the design. The term belongs to the sign-off's extraction. Extracted figures
       are pessimistic for wake-up and slew and optimistic by about 0.04 for damping, as the
       comparison table shows.
   * - 4
     - The damping read at ff_hot depends on the fit order that ``measure.stb`` takes, so a
       change that removes capacitance can lower the reading.
     - With nd's or the tail's wiring deleted, ff_hot reads 1.005 and 0.996, from (6,3) fits
       that place a zero within 10% of the lowest pole. The altref_div sign-off reads 1.171 at
       ff_hot from a (5,2) fit with a doublet at 20.1 and 20.8 MHz, while its (6,4) fit reads
       1.225, against 1.235 on the schematic and 1.221 with both blocks extracted.
     - serious (measurement)
     - None here, because the cause is the measurement and not the drawing. Any change to the
       doublet rule in measure/poles.py must be judged against the row's limit first, since
       a wider rule raises some readings. Every layout change to the core must rerun stb at
       ff_hot.
   * - 5
     - pgate has 17.1 fF to vss from its risers and rail over the field, so the gate line
       follows vdda less closely at 1 MHz.
     - Deleting pgate to vss raises psrr_1meg at ss_cold from 34.42 to 35.02 dB.
     - minor
     - None. A metal2 shield on vdda under the left pgate riser would take part of it back,
       and psrr_1meg keeps 14.4 dB over its limit.
   * - 6
     - The schematic's multi-finger devices and the extraction's single fingers differ at the
       process corners, because the kit's corner models scale the threshold shift with the
       instance's w.
     - With the extracted amplifier and no wiring the psrr bench draws 83.01 uA from vdda at
       ss_cold, against 84.52 uA on the schematic, and the same at tt. At one bias point at
       ss_cold the load (w = 88, nf = 22) carries 21.64 uA, and 22 fingers of 4 um 21.01 uA.
     - minor
     - None. The extraction is the intended form, since its finger width equals the bias's
       reference unit (w = 4). altref_bias is now drawn as well, with its beta multiplier's
       multi-finger devices extracted finger by finger in the same way.

The fix of finding 2 was checked with ``make layout`` and ``signoff run
signoff/altref_amp.toml`` (DRC, LVS and pex pass, area 9300.5 um² as before), and the stb and
psrr benches at all four corners. Both planted-fault patches of layout/altref_amp.tcl applied
with five lines of offset after the fix (``patch --dry-run``) and were then renumbered to it.

.. list-table:: Finding 2, before and after the fix
   :header-rows: 1
   :widths: 40 12 14 14

   * - Figure
     - Corner
     - Before
     - After
   * - inp to n1 against inn to nd (fF)
     - none
     - 19.21, 15.72
     - 17.07, 15.82
   * - nd to tail against n1 to tail (fF)
     - none
     - 44.30, 40.87
     - 42.02, 40.83
   * - phase margin, altref_amp sign-off (deg)
     - ff_hot
     - 88.78
     - 88.82
   * - damping
     - tt
     - 1.3603
     - 1.3608
   * - damping
     - ff_hot
     - 1.2206
     - 1.2212
   * - psrr_1meg (dB)
     - ss_cold
     - 34.416
     - 34.442

No figure moved by more than 0.04 deg or 0.03 dB, as expected for 2 fF, and the two sides now
differ by 1.2 fF in each pair of figures.

What was run::

   make build
   signoff run signoff/altref_amp.toml      # before and after the fix
   signoff run signoff/altref_div.toml
   signoff sim signoff/altrefbuffer.toml stb --corner tt,ss_cold,ss_hot,ff_hot [--schematic]
   signoff sim signoff/altrefbuffer.toml psrr --corner tt,ss_cold,ss_hot,ff_hot [--schematic]
   signoff sim signoff/altrefbuffer.toml wake --corner tt,ss_cold [--schematic]
   signoff sim signoff/altrefbuffer.toml wake --corner ff_hot [--schematic]   # after the fix
   signoff sim signoff/altrefbuffer.toml outerr --corner tt,ss_cold --samples 0 [--schematic]
   make layout layout-png

The deletion runs, the node capacitance at nd, the single-unit extractions and the corner
comparison of one device against its fingers were run by hand in ngspice and batch Magic, and
their scripts are not kept. Not run: the whole ``signoff run signoff/altrefbuffer.toml``, the
startup and supply benches, mismatch samples of outerr, the planted faults after the fix, and
any extraction with wire resistance, so no IR drop in the drawn core has been simulated.

Review of the drawn core
------------------------

The drawn core was reviewed once the amplifier and divider were simulated from their extraction.
The review swept every process at both supply ends and both temperature ends, and read the
start-up, the closed-loop step and the enables' edges at transistor level. Figures are from the
benches of signoff/altrefbuffer.toml with every analog block extracted, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At fs, 1.62 V, 125 °C the input pair had 61 mV across it (tail 0.732 V, mirror diode
       0.671 V), the loop gain was 25.6 dB, PSRR at 10 kHz 24.0 dB against the 40 dB row, and
       VOUT 1.186 V, with the amplifier and divider extracted. ff at 1.62 V, 125 °C gave 37.9 dB and fs at 1.98 V, 125 °C 39.4 dB. The
       crossing record had run no psrr and no skewed process hot at low supply.
     - serious
     - mirror, M6 and the charger's diode in nfet_01v8_lvt, the pair at l = 2 um with its 200
       um² a side, the load at 150 um and l = 1.5 um (doc/failures.rst, "First stage out of
       saturation when hot"). Over the 42 crossings of ``make crossings`` the pair keeps at
       least 0.386 V (fs_hot_low), the first stage 35.7 dB and the loop 55.4 dB (ss_cold),
       PSRR at 10 kHz is at least 64.5 dB (fs_hot_low) and VOUT stays within 0.03% of its
       mean, so every budget for headroom and gain holds.
     - rows loop_gain (five corners) and psrr_10k; stb figures pair_vsd_v and
       first_stage_gain_db; fifth corner fs_hot_low; records/crossings.log (42 crossings, psrr
       at each)
   * - Whether a pole-zero doublet sits beside the dominant closed-loop pole was unsettled. The
       (6,4) fit of the pole record read the lowest pole at tt as a pair at 4.27 MHz beside a
       zero at 4.30 MHz, and an independent fit of the same kind of response placed a pole and
       a zero near 1.9 MHz at every corner, whose slow tail would be 0.2 to 0.9% of the step.
     - serious
     - Settled by simulation with ``make small-step``: a 10 mV step on VREF's source after
       settling, the error on a log scale to 0.01%, and runs with the candidate nodes held or
       removed. The doublet is real and is the bias gate line's pole. With the bias core at
       5 uA a branch it lay at 1.6 to 2.0 MHz with 0.4 to 3.1% of the step; with the core
       doubled it moved up to 2.6 to 2.9 MHz, close to the dominant pole, and at ss_cold and
       ss_hot the fit no longer tells it apart. Holding pgate and ngate removes it. It costs no
       settling: with the gate lines free 0.1% settling of the step is shorter at every corner
       (333 ns against 380 ns held at tt, 517 ns against 641 ns at ss_cold), and the wake-up
       rows keep their margin. No mend was made.
     - records/small_step.log and doc/small_step.png (outside CI); datasheet, Stability
   * - In the startup bench's supply ramp at ss_cold the bias's done latch set at VDDA 0.885 V
       with the core off, the starter was disabled, and the core started from leakage only
       after the ramp ended. The bench read that as started.
     - serious
     - Every pull-down of the latch runs through a foot transistor gated by the core's ngate,
       so the latch can be neither set nor held while the core is off, and a weak clear resets
       it once the sense node reads the core off (doc/failures.rst). The startup bench prints
       core_start_us, the time from the ramp's end to a working core. It is 0 at tt, ss_hot,
       ff_hot and fs_hot_low and 0.138 us at ss_cold, and at most 0.138 us over the 42
       crossings.
     - project row core_start (at most 1 us, five corners); rows bias_startup and
       bias_startup_mismatch, bias extracted
   * - VREF is kicked through its 10 kΩ source when en_bias rises, by 24 mV at tt, and leaves
       0.1% for about 110 ns.
     - minor
     - The wake bench prints vref_kick_mv, and the datasheet states the kick beside VREF and
       VOUT's step at en_bias in its operation section. No circuit change: the kick is VREF's
       own source charging the pair's gates and the tap through 10 kΩ, and it has settled long
       before READY. The kick is 11.5 mV at ss_cold and is stated at every corner in the
       datasheet.
     - stretch row vref_kick (at most 0.6 mV), missed and listed in signoff/pending
   * - Size comments and records no longer matched the circuit. The tail switch's comment said
       under 10 mV, and several rows of this document named sizes and currents that had since
       changed.
     - minor
     - Every size comment of altref_amp was read against an operating point of every device at
       the five corners, schematic and extracted, and rewritten. The tail switch drops 5 to 27
       mV at 6 to 15 uA on both netlists. Rows 2, 8, 9, 10 and 14 of the first table, row 1 of
       the second reading and row 1 of the first cut were corrected or extended, and the first
       extraction study is named as such.
     - circuits/altref_amp.spice; this document
   * - The README did not open with the design, the datasheet gave Iq at tt alone and no VDDD
       current, a wrong PDK_ROOT failed late, a failing Magic run hid its log, measure.wake's
       crossing errors did not name the trace, and a binary table raised a decoding error.
     - minor
     - README.md opens with the IP, its block diagram and its results. The datasheet gives Iq
       at every corner (project row iq_on_every_corner) and VDDD power from the flow's report.
       ``make`` stops with "no SKY130 kit under PDK_ROOT", a failing Magic run prints its log's
       tail, crossing errors name their trace, and a non-UTF-8 or binary table is a
       MeasurementError.
     - tests ``test_crossing_error_names_the_trace``,
       ``test_wake_names_the_trace_without_an_edge`` and
       ``test_file_that_is_not_utf8_text_fails``; row iq_on_every_corner; flow figures vddd_power_slow_uw and
       vddd_power_fast_uw

What was run for this table: ``make crossings`` at commit 2064219 (records/crossings.log), ``make
small-step`` and ``make stb-poles`` on the same circuits, the stb, wake, startup, supply and model
benches through ``signoff sim`` at the five corners while the repairs were made, and ``.ci/run``
on a clean clone of commit fcde044. The operating points of every amplifier device were read
with a scratch deck that is not kept, and the fault trials ran on patched copies of the project.
Not run: any extraction with wire resistance, and the crossings with mismatch samples.

Review of the changed plan: second output level
-----------------------------------------------

The plan's section on the second output level was reviewed before it was built, by hand
calculation and a small model of the plan's numbers, with the loop set to the recorded ff_hot
poles. Each finding is listed with what was built and the run that covers it. Figures are from
``.ci/run`` on a clean clone of commit c1ac811 (``signoff run signoff/altrefbuffer.toml``, every
analog block extracted, five corners), unless a row says otherwise. Rows ending in _0v9 run the
benches with sel = 1.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The tap switch's on-resistance lowers the divider's pole inside the loop. At 0.9 V and
       ff_hot a 3 kΩ switch took the damping to 0.98 to 1.00 in the reviewer's model.
     - serious
     - Tap switches of w = 10 um, l = 0.15 um (w = 4 um gave 1.02 kΩ at ss_cold, see
       doc/failures.rst), 0.157 to 0.367 kΩ over the corners. Cc rises by a third at 0.9 V
       through a switched MIM unit. The damping is 1.163 at worst at 0.9 V (fs_hot_low) and
       1.126 at 1.2 V (ff_hot), the phase margin 77.7 and 76.6 degrees (fs_hot_low, ``make
       signoff`` in a clone of commit 4a0a69f).
     - rows tap_switch_resistance, damping_0v9, phase_margin_0v9, damping and phase_margin
       at five corners
   * - 17
     - A mirror lowered in VGS by W/L alone would put about 2.4 pF on the first-stage output
       and take the damping at 0.9 V, ff_hot to 0.98.
     - serious
     - The mirror and M6 are nfet_01v8_lvt at their earlier W/L, as built for the headroom
       budget. The C1 bound was replaced by finding 40. Neither the Rz·C1 pole nor C1 is
       printed by a bench; the damping rows at both levels stand for them.
     - rows damping and damping_0v9; stb figures at five corners
   * - 18
     - The core-resistor fault patched a netlist that no bench simulates once the bias was
       drawn.
     - serious
     - The fault patches layout/altref_bias.tcl and is built with make layout.
     - fault core_resistor (caught, model_settle_time)
   * - 19
     - Re-arming the wake counter for READY after a level change would drop en_amp, park the
       first stage and discharge VOUT, and still pass a 2 us row.
     - serious
     - A level counter of its own. en_start, en_bias and en_amp depend on the wake count
       alone, which never falls while EN is high. VOUT stays between the old and the new level
       within 0.5% of the new one: 0.351 to 0.386% at worst, a spike of a few nanoseconds at
       the edge of a change to 0.9 V.
     - Icarus enable watch (2570 checks, none failed); row level_change_excursion; fault
       ready_through_level
   * - 20
     - The ports table said EN low resets every flop, and the CI budget counted four corners.
     - minor
     - The datasheet says that SEL's two synchroniser flops are not reset by EN.
     - the datasheet's pin table and Sequence section
   * - 21
     - The divider fault "one unit wired into the other string" means nothing with one string.
     - minor
     - tap_0v9_below: the 0.9 V tap's switch and feed-forward capacitor wired to the unit
       below the tap in the layout script.
     - fault tap_0v9_below (caught by lvs of altref_div)
   * - 22
     - The off tap switch's leakage flows from tap to tap; the first bound was wrong as
       written.
     - minor
     - The off switch's gate is at least 0.45 V below its source. The output at 0.9 V is
       0.8997 to 0.8998 V over the corners, and its mismatch error at tt -0.84% to 0.78%
       (mean ± 3σ of 30 samples).
     - rows output_level_0v9 and output_error_0v9
   * - 23
     - READY returns 19 clocks after the taps switch while the row allows 2 us, and the row's
       start edge was unnamed.
     - minor
     - READY returns 20 clocks after the switch (ready_after_level_us, 2.0 us at every
       corner). The rows are timed from the level select at the analog top's sel pin, which
       leads both switches' controls: 0.151 to 0.398 us down to 0.9 V and 0.173 to 0.447 us up
       to 1.2 V.
     - rows level_change_down and level_change_up; sequencer bench checks
   * - 24
     - fs_hot_low took typical passives, though low ones cost about 1 dB more loop gain.
     - minor
     - fs_hot_low uses resistors and capacitors low.
     - the fs_hot_low corner of every configuration

What was run for this table: ``.ci/run`` on clean clones of commits 36101be and c1ac811, and ``signoff
sim`` of the wake, stb, psrr, supply, noise, model and logic benches at one or a few corners on
the schematic and on the extraction while the second level was built, and ``make crossings``
at commit 13cfc3c on the redrawn blocks (records/crossings.log, 42 crossings at 1.2 V, no miss,
the damping at least 1.121). The crossings were not run at 0.9 V. At the five corners the
damping at 0.9 V is above that at 1.2 V at each, which is the reason the 1.2 V crossings are
taken as the binding ones, but this was not shown at the other crossings.

Review of the drawn blocks
--------------------------

The drawn blocks were reviewed with every analog block simulated from its extraction: a sweep
of one input pair unit against its weak-inversion plateau, the model bench at fs_hot_low, a
switched sampling load, .noise of the enabled buffer, mode changes and mismatch at three
corners. The table gives each finding with its repair. Figures are from the benches of
signoff/altrefbuffer.toml at the five corners, every analog block extracted, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The input pair runs in moderate inversion, while the netlist and the datasheet called it
       weak inversion. Against the largest gm/Id that a copy of one unit reaches at the same VSD
       and temperature down to 10 pA, the pair's gm/Id is 0.57 (ss_cold) to 0.68 (ss_hot) of
       it. At ss_cold the kit's curve has no plateau above 10 pA, and 0.8 of its peak needs
       about a hundred times less current density, at the hot corners 7 to 15 times less.
     - serious
     - The stb bench prints pair_wi_ratio, and ``make pair-inversion`` records gm/Id against
       drain current at the five corners with the operating point marked. The row
       pair_weak_inversion (at least 0.8) is pending as out of reach: the three pair cuts in
       doc/failures.rst and the trial points in the plan reached at most 0.76 and lost damping
       or loop gain, and at ss_cold no current that meets the wake-up row reaches 0.8. The
       netlist and the datasheet state the inversion level. The tail headroom that weak
       inversion was chosen for holds (tail_vsd_v at least 0.278 V at ss_cold).
     - stb figure pair_wi_ratio at five corners; records/pair_inversion.log; the crossings
       record prints it at every crossing
   * - The tail current had never been shown against gm1, as the technique asks.
     - minor
     - ``make tail-current`` sweeps I_M in the model at each corner's S, C_K, A0 and τ2, which
       holds β·ω_T, and records the 0.1% settling time against I_M/S at tt and ss_cold. The knee
       (within 10% of the sweep's best) lies at 0.28 V, while today's pair sits at 0.125 V (tt)
       and 0.105 V (ss_cold), in the slew-limited part of the curve. Today's point is kept.
       Moving toward the knee at the same β·ω_T means more current at the same gm1, so the
       pair's gm/Id falls to about half of today's and the pair moves further from the weak
       inversion that the specification names, for 0.11 us at tt and 0.23 us at ss_cold
       against a wake-up margin of 0.8 us.
     - records/tail_current.log and the datasheet's model section (outside CI)
   * - With a large feed-forward capacitance the loop phase never reaches -180° in the sweep,
       the stb deck's measure of that crossing failed, and no figure of the bench was printed.
     - minor
     - The gain margin is read from the loop table by measure.stb, which prints f180_found = 0
       and no gain margin when the phase stays above -180°. Every other figure is printed.
     - tests ``test_gain_margin_of_three_equal_poles`` and
       ``test_gain_margin_is_absent_when_the_phase_never_reaches_180``
   * - Output noise had no bench. At ss_hot .noise of the enabled buffer gave 100.6 nV/√Hz at
       10 kHz against the 100 nV/√Hz budget, and the mirror made 56% of the noise power there,
       16% of it flicker.
     - serious
     - The noise bench prints the density at 10 kHz and 1 MHz, the rms noise from 10 Hz to
       10 MHz and the three largest contributors at 10 kHz and over the band. The mirror units
       went from l = 3 um to l = 4 um, which lowers their gm and adds gate area: 96.9 nV/√Hz
       at ss_hot, at a cost of 0.11 in damping (1.142 at ff_hot) and 1.5 deg of phase margin
       (doc/failures.rst).
     - project row output_noise_10k (five corners); stretch rows output_noise_10k_low and
       output_noise_rms, missed and pending; the noise budget at every crossing
   * - The model bench held a copy of the first cut's pair unit (w = 100 um, l = 0.5 um, nf = 4),
       so its pair_gm_us read 3506 uS at fs_hot_low against 97.6 uS. The decks it wrote lived
       in Python strings, the model's defaults came from an old cut, the model started from 0 V
       where the transistors leave VOUT at 12 to 37 mV, and τ2 came from the phase alone. The
       model row had the least margin of all rows (14.1% at fs_hot_low against 15%).
     - minor
     - The bench reads the pair units and the tail fingers from the netlist as simulated, its
       decks are files in benches/ that measure/model.py fills in, and one runner
       (measure/ngspice.py) serves it and measure/small_step.py. The model holds the
       transistors' VOUT at release (vhold, from a short run up to release), ω_T and τ2 are
       fitted together to the magnitude and the phase near crossover, and its defaults are the
       bench's tt parameters. settle_err_pct at fs_hot_low fell to 12.0%.
     - row model_agreement; stretch row model_agreement_high (at most 10%), missed at
       fs_hot_low and pending; tests in tests/test_model_bench.py
   * - The bias starter's xmst is a strong device in parallel with the weak kick, not a series
       switch, so the core runs at 1.6 to 2.2 times its settled current one clock after start.
     - minor
     - The startup bench prints core_at_bias_ratio, and the comment says what each starter
       device is. The attempts to mend it are recorded in doc/failures.rst: a series path
       with the kick at l = 2.5, 3 and 3.5 um, an lvt sense pull-down, a current push into
       ngate, and a landing detector that trips earlier. None met 0.8 to 1.2 at every corner
       with release_lead still met, so the starter stays as drawn.
     - project row core_at_bias, missed and pending with its figures
   * - When EN falls after settling, VREF dips through its 10 kΩ source, and only the rising
       edges were printed.
     - minor
     - The wake bench takes EN low 4.4 us after it rose and prints vref_fall_kick_mv beside
       vref_rise_kick_mv. The stretch row vref_kick judges the larger of the two, and the
       datasheet states both at every corner.
     - stretch row vref_kick, missed and pending; tests
       ``test_vref_kick_is_the_larger_edge_in_either_order`` and ``test_wake_needs_en_falling``
   * - In a supply ramp at ss_cold the core starts at VDDA ≈ 1.59 V, 30 mV under the supply
       minimum, and the start-up's mismatch run was at tt alone.
     - minor
     - The startup bench prints core_start_vdda_v, and bias_startup_mismatch also runs 30
       samples at ss_cold. At ss_cold the core starts at 1.626 V, at the top of the ramp with
       its 10 mV ripple, 0.138 us after the ramp's end, and the least core current over the
       ss_cold samples is 11.98 uA. No circuit change was made, and the datasheet states the
       small margin.
     - row bias_startup_mismatch at tt and ss_cold; the datasheet's startup figures
   * - The documents had drifted: the datasheet's generated tables named a CI machine's path,
       the crossings section named another commit than the record, the crossings table called
       three wake runs the worst over 42, README gave the ff_hot power-down current as the
       worst, nothing said why signoff prints "met on the schematic" on the wake rows,
       measure.wake's usage named an option it does not have, a failure note gave the load
       switch as 160 um, a VDDA ramp with EN already high was not described, and size comments
       carried corner figures.
     - minor
     - Each corrected. The generated tables name their run folder inside the checkout and its
       commit, the per-corner figures are generated tables, and ``make ramp-enabled`` records
       the ramp with every enable high (records/ramp_enabled.log), which the datasheet states
       as outside the required sequence.
     - test ``test_tables_name_the_run_inside_its_checkout``; this document
   * - Three block scripts defined their own transistor commands, with two finger-pitch rules,
       and the run records sat in doc/ beside the manual.
     - minor
     - layout/draw.tcl holds fet, geo, strip, gate, tie and dummy with the generator's own
       pitch rule, and all four block scripts source it. Every GDS was compared by strmxor
       before and after the move and was unchanged. The records are in records/, each naming
       its generator.
     - lvs of each block in its configuration; ``make layout``

What was run for this table: ``signoff run signoff/altrefbuffer.toml`` at commit 4f4ac20 and
``.ci/run`` on a clean clone of commit fa1faa1 (426 s), every analog block extracted, ``make crossings`` at commit ef5e29e (records/crossings.log, 42
crossings, no miss), ``make pair-inversion``, ``make tail-current`` and ``make ramp-enabled``
on the same circuits, the altref_amp and altref_bias configurations after their changes, and
``signoff sim`` of single benches at single corners while the repairs were made. The schematic
trials of the mirror and of the landing detector ran from scratch configurations that are not
kept. Not run: any extraction with wire resistance, the crossings with mismatch samples, and
``make small-step`` on the resized mirror, so records/small_step.log is still the record of
commit 2064219. records/crossings.log and records/stb_poles.log now hold the runs named here,
and the earlier sections of this document name the runs of their own time.

Review of the plan for the whole macro
--------------------------------------

Four findings of the review of the drawn blocks concern the hard macro, and one came after it
from a probe of the routed sequencer's LVS. Each is listed with what was built and what covers
it. Figures are from ``.ci/run`` on clean clones of commits ee215db and 65b9ba0 unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - There was no hard macro: four block GDS files and a sequencer routed on its own, with no
       top cell, no LEF and no LVS of the whole, and the wake rows ran the sequencer in d_cosim.
     - serious
     - layout/altref_macro.tcl draws the top cell from the blocks' GDS and the routed
       sequencer's GDS with straight wires, the sequencer inside a tap ring of its own, and
       Magic writes its LEF. circuits/altref_macro.spice
       holds the analog top and the sequencer's netlist. signoff/altref_macro.toml runs DRC, LVS,
       extraction, the LEF check and the wake-up row on the extracted macro with the sequencer
       from its transistors.
     - signoff/altref_macro.toml (SIGNOFF PASS); fault macro_enables_swapped
   * - 34
     - The flow's pin placer moved the sequencer's pins on every run from RTL, so wires at typed
       positions would break.
     - serious
     - flow/pins.tcl fixes every pin on met3 at the die edge, the enables and the level on the
       side facing the analog blocks, and the top script reads the positions from the routed
       DEF. Three runs from the RTL gave byte-identical DEF files.
     - lvs of altref_macro in CI, which reruns the flow
   * - 42
     - The sequencer's supplies are VDD and VSS with pins on met5, and its stripes stop 5 to 8 um
       inside its die.
     - minor
     - VDD is joined to VDDD, the straps are drawn to the stripe ends, and the LEF's obstruction
       covers met5.
     - lef and lvs of altref_macro
   * - 45
     - The routed GDS draws its pins on the pin layer alone, off the routed metal, so LVS finds
       those ports open, and the platform's CDL brings conb_1 with ideal shorts.
     - serious
     - flow/views.py copies every pin shape onto its metal's drawing layer and keeps the
       CDL's top circuit alone (build/flow/altref_seq.gds and altref_seq.cdl). With the flow's
       own GDS, LVS left every signal port open.
     - lvs of altref_macro, and flow/run.sh fails if a label lies on no drawn metal

Review of the loop probe
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The stb bench's current loop gain carried a minus sign too many, so phase margin,
       unity-gain frequency and gain margin read wrong, as do those quoted above from earlier
       runs.
     - serious
     - Sign removed, phase margin 76.6 deg at worst
     - ``test_probe_reads_the_margin_of_a_known_loop``

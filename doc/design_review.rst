Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of the plan followed the
first transistor-level cut, and that cut was then reviewed in its own right. Each case that held is listed below with the fix and the bench,
row or test that covers it. Figures are from the schematic. Rows that name a bench are judged at
tt, ss_cold, ss_hot and ff_hot by ``signoff run signoff/altrefbuffer.toml``.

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
     - full pole-splitting formula, C1 from the sized devices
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
     - faults ``cc_quarter_phase_margin`` (not caught, listed in signoff/pending) and
       ``cc_quarter_damping``
   * - 8
     - A tail-finger fault moves model and transistors together, so no row fails.
     - serious
     - a project row on model.t_model_us (1.0 us from release to 0.1%), and the model-moving
       fault is the core resistor at four times its length
     - not built yet (model and fault_core_resistor in signoff/pending)
   * - 9
     - A fault patched into a drawn block's netlist never reaches simulation.
     - serious
     - faults in drawn blocks go into their layout scripts
     - faults ``cc_quarter_damping``, ``cc_quarter_phase_margin`` and ``charger_off`` patch
       layout/altref_amp.tcl, ``div_unit_crossed`` patches layout/altref_div.tcl, each rebuilt
       with ``make layout``
   * - 10
     - The divider's current comes out of the second-stage load, which starves M6 while
       slewing at ss_cold.
     - serious
     - load of 110 uA
     - wake_overshoot row
   * - 11
     - An AC operating point in the zero-current state reads a high PSRR for a dead buffer.
     - minor
     - AC benches print the core current and VOUT, and no AC figure unless VOUT is within 1.5%
       of 1.2 V
     - ``make psrr-core-off`` (recorded in doc/psrr_core_held_off.log: no PSRR figure)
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
     - not built yet (datasheet in signoff/pending)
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
     - a replica charger of 20 tail units into a 20-unit diode at the mirror's current density
       drives the held node between en_bias and en_amp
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
       gain").
     - stb bench figures pair_gm_over_id and tail_vsd_v at every corner; rows phase_margin,
       damping, psrr_10k, output_error
   * - 2
     - README.md said that higher-order fits read the far poles as a pair near critical
       damping, and presented the wake bench's damping_tail beside the damping row.
     - serious
     - ``make stb-poles`` writes doc/stb_poles.log, the closed-loop poles and zeros at every fit
       order from (2,0) to (6,4) at the four corners; README.md states the caveat from that
       record and labels damping_tail as a two-pole model fitted to a response with one
       dominant real pole
     - doc/stb_poles.log (outside CI); ``test_pole_record_finds_two_real_poles_and_refuses_garble``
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

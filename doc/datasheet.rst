altrefbuffer
============

Power-down reference buffer for SKY130
--------------------------------------

altrefbuffer is an analog hard macro that buffers a 0.6 V reference, taken through a source
impedance of up to 10 kΩ, with a non-inverting gain of 2 and holds 1.2 V on a 2 pF sampling
capacitance. SEL selects a second level, 0.9 V (gain 1.5), while the buffer is on or off. It
wakes from EN within 0.1% of its settled output in less than 2 us at either level, and powers
down to well under 1 uA. It runs from 1.62 V to 1.98 V and from -40 °C to 125 °C.

The amplifier is a pole-splitting Miller two-stage with a nulling resistor, designed
slew-then-settle. At release its output slews at I_M/Cc from 0 V, and then settles as a linear
loop whose closed-loop damping is 1 or more at every corner. A clocked sequencer on VDDD
releases the bias start-up, the bias currents and the amplifier one clock apart, and raises
READY at count 20.

::

    VDDD                                         VDDA
    CLK ──┐                                      VREF ──10k──►(+)
    EN ───┤ altref_seq   en_start ─►┌───────────┐          altref_amp ──┬──► VOUT (2 pF)
    SEL ──┤ (sync, count) en_bias ─►│ altref_pd │ park,  ┌──►(-)   Cc  │
          │               en_amp  ─►│           ├───────►│  lvl ──►    │
    READY◄┘               level   ─►│           │ hold,  │  altref_div ◄┘
                                    └─────┬─────┘ lvl    └── tap6 or tap8
                                          │ start
                                    ┌─────▼──────┐ pgate
                                    │ altref_bias├──────────► tail, load, charger
                                    └────────────┘

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - altref_bias
     - Beta multiplier (K = 4) with a res_high_po source resistor, a start-up with a landing
       detector and a done latch that only the core's own current can set or hold, and the
       gate line decoupled to VDDA by 1 pF. Drawn.
   * - altref_amp
     - Input pair of pfet_01v8_lvt in moderate inversion (four units a side at l = 2 um),
       nfet_01v8_lvt mirror load at l = 4 um, nfet_01v8_lvt second stage with a PMOS current
       load, Cc of four 0.53 pF cap_mim_m3_1 units with a 1.7 kΩ nulling resistor, a unit of
       a third of Cc's area switched in at 0.9 V, series switches in the tail and load, the hold switch
       of the first-stage output and its replica charger. Drawn.
   * - altref_div
     - One string of twelve 3.33 kΩ res_high_po units with taps 6 and 8 units above VSS,
       interleaved with end dummies, a switch from each tap to the inverting input, and a
       feed-forward capacitor on each tap. Drawn.
   * - altref_pd
     - VDDA-level enable buffers and level select, charger timing, gate-line parks and the
       VOUT discharge. Drawn.
   * - altref_seq
     - Two-flop synchronisers for EN and SEL, counter held at 20, level register with its own
       counter, registered enables, level and READY. Every flop but SEL's synchroniser is reset
       by EN low. Synthesised and routed on sky130_fd_sc_hd.
   * - altref_macro
     - The hard macro: the four analog blocks and the routed sequencer in one top cell, with
       its LEF abstract (see Macro). Drawn.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 70

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     -
     - Analog supply, 1.62 V to 1.98 V.
   * - VDDD
     - supply
     -
     - Sequencer supply, the same range, within 0.1 V of VDDA.
   * - VSS
     - ground
     -
     - One ground for both domains.
   * - VREF
     - input
     - VDDA
     - 0.6 V reference, source impedance up to 10 kΩ, never switched. Through 10 kΩ it is
       kicked by the input pair's gates and the tap when the enables rise and when EN falls
       (see Wake-up for the kicks at every corner). It has settled long before READY. The
       stretch row vref_kick asks for 0.6 mV at either edge and is not met.
   * - VOUT
     - output
     - VDDA
     - 1.2 V, or 0.9 V with SEL high, into 2 pF, discharged to VSS while EN is low.
   * - EN
     - input
     - VDDD
     - Asynchronous enable. Low powers everything down at once and resets every flop of the
       sequencer. It must be held low until VDDD and VDDA are valid. A supply ramp with every
       enable already high lies outside that sequence: VOUT then overshoots its settled level
       by up to 5.1% (records/ramp_enabled.log).
   * - SEL
     - input
     - VDDD
     - Output level, low for 1.2 V and high for 0.9 V. It may change at any time, and takes
       effect two to three clocks later (see Second output level).
   * - CLK
     - input
     - VDDD
     - 10 MHz housekeeping clock, running whenever VDDD is up.
   * - READY
     - output
     - VDDD
     - High from count 20 until EN falls, and low from a change of the synchronised SEL until
       20 clocks after the taps switch. It reports the sequence, not VDDA.

Operation
---------

Sequence
~~~~~~~~

Every flop of the sequencer but SEL's two synchroniser flops is reset while EN is low. EN is
synchronised by two flops, and once
the synchronised enable is high the counter advances on each rising CLK edge and holds at 20.
A counter state above 20 goes to 20 in one clock. The times below are from EN rising just after
a CLK edge, at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - Output
     - High from
     - After EN, latest
     - Releases
   * - en_start
     - count 0
     - 200 ns
     - The core's gate lines are unparked and the start-up is armed.
   * - en_bias
     - count 1
     - 300 ns
     - The series switches in the tail and the second-stage load close, and the replica
       charger holds the first-stage output at the mirror's diode node.
   * - en_amp
     - count 2
     - 400 ns
     - The first-stage output is released and the VOUT discharge opens.
   * - READY
     - count 20
     - 2.2 us
     - Nothing. It is a flag, and the wake-up limit does not wait for it.

Because the first-stage output is held at the diode node until en_amp, the second stage sits
at its working gate voltage and the Miller loop already exists at release, so VOUT slews at
I_M/Cc from 0 V. The project row release_lead holds any step beyond that slew within 0.1 V,
because the model assumes it.

Between en_bias and en_amp the second-stage load already drives its current into VOUT, which
the discharge switch still holds. VOUT therefore steps up when en_bias rises, and the discharge
switch pulls it back before en_amp. Its step at every corner is in the wake figures below.

The bias core starts by itself once en_start is high. A starter pulls the core's gate line
until the landing detector, which compares one diode unit of the core with one degenerated unit,
finds that the core has landed, and then a done latch turns the starter off. Every pull-down of
that latch runs through a transistor gated by the core's own ngate, so the latch can be neither
set nor held while the core is off, and a supply that ramps up with en_start high cannot leave
the core unstarted. The starter's pull-down is strong, so the core overshoots: one clock after
en_start, when en_bias rises, it carries 1.6 to 2.25 times its settled current, against the
project row core_at_bias (0.8 to 1.2), which is not met. The amplifier's currents follow the
core's, and the wake-up rows hold with it. The startup bench, which ramps VDDA with en_start
high, gives the figures below: the least core current over every step, the time from the ramp's
end to a working core (core_start, at most 1 us), the supply at which the core reaches half its
current during the ramp, and the overshoot at en_bias. At ss_cold the core starts only at the top of the ramp,
with VDDA at its minimum plus the bench's 10 mV ripple, so the start-up there has little margin
below the supply range.

.. startup figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  =======================  ==============================  ======================  ============================
Corner      least core current (uA)  core start after the ramp (us)  VDDA at core start (V)  core at en_bias over settled
==========  =======================  ==============================  ======================  ============================
tt          19.88                    0                               1.235                   1.786
ss_cold     13.92                    0.136                           1.626                   2.045
ss_hot      20.08                    0                               0.7799                  2.245
ff_hot      29.8                     0                               0.7031                  1.603
fs_hot_low  28.47                    0                               0.6882                  1.811
==========  =======================  ==============================  ======================  ============================

.. end of startup figures

EN falling at any count returns every output of the sequencer to 0 without a clock, which opens
every switch of the analog blocks and discharges VOUT. A new EN rise starts again from count 0.

Wake-up
~~~~~~~

.. image:: datasheet_wake.png
   :alt: VOUT and EN against time at five corners

The wake bench wakes the buffer at 1.2 V, changes the level to 0.9 V and back (see Second
output level), and takes EN low 6.9 us after it rose, when VOUT is discharged. The wake-up
figures are read before the first level change. The VREF kicks are its largest excursions from
its 10 kΩ source while EN is high, level changes included, and after EN falls.

.. wake figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ============  ===========  ================  =========================  =======================  ==========================
Corner      wake-up (us)  slew (V/us)  release lead (V)  VOUT step at en_bias (mV)  VREF kick, EN high (mV)  VREF kick, EN falling (mV)
==========  ============  ===========  ================  =========================  =======================  ==========================
tt          0.8961        4.023        -0.0008623        64.07                      16.56                    46.99
ss_cold     1.207         2.369        0.01329           44.38                      11.42                    32.08
ss_hot      0.9876        3.678        0.0169            121                        18.16                    53.26
ff_hot      0.6896        7.098        -0.01946          97.5                       21.89                    76.96
fs_hot_low  0.6962        7.78         -0.04984          137.5                      20.5                     68.58
==========  ============  ===========  ================  =========================  =======================  ==========================

.. end of wake figures

Second output level
-------------------

SEL high selects 0.9 V. The divider is one string of twelve equal res_high_po units, and its
taps 6 and 8 units above VSS give a feedback factor of 0.5 or 2/3 from the same units, so both
ratios match. Each tap reaches the inverting input through its own NMOS switch (w = 10 um,
l = 0.15 um) and has its own feed-forward capacitor. The switch carries no DC current, so its
on-resistance only adds to the tap's source resistance inside the loop. The stb bench holds a
copy of it at the inverting input's voltage with its gate on VDDA (tap_switch_kohm), and the
project row tap_switch_resistance holds it to 1 kΩ. The off switch sees at least 0.45 V below
its source on its gate.

At a feedback factor of 2/3 the loop would be 4/3 faster and less damped, so a unit of a third of
Cc's area is switched in beside Cc at 0.9 V, which keeps β·f_T and the damping close to their
values at 1.2 V. Its switch sits on the nulling resistor's side of Cc, where the swing is small.
While the switch is open a PMOS ties the unit's other plate to VOUT, so the unit holds no charge
and needs no precharge. On a change to 0.9 V it shares its charge with Cc as it closes, which
moves VOUT part of the way toward the new level at once. The slew rate at 0.9 V is 3/4 of that
at 1.2 V, so a wake-up at 0.9 V takes about as long as one at 1.2 V.

altref_pd turns the sequencer's level output (sel at the analog top) into lvl_b and lvl at VDDA.
lvl_b drives the 1.2 V tap's switch, and lvl the 0.9 V tap's switch, the Cc switch and its tie.
The sequencer synchronises SEL with two flops of its own, which EN does not reset. When the
synchronised SEL differs from the level in force while EN is high, READY falls at that clock
edge, the level output switches the taps and Cc at the next one, and READY rises 20 clocks after
the switch, counted by a level counter of its own. en_start, en_bias and en_amp never fall while
EN is high, so a level change neither parks the first stage nor discharges VOUT. While EN is low
the level output is reset to 1.2 V. It takes the synchronised SEL at the first clock edge after
EN rises, a clock before en_start, so a wake-up starts at the level then selected. READY follows
the synchronised SEL, so a change of SEL within two clocks of count 20 can let READY rise for
one clock before it falls for the change.

The level change rows are timed from the edge of the level select at the analog top's sel pin,
which leads both switches' controls by one or two inverter delays, to the last exit from 0.1% of
the new level. The wake bench changes SEL 3.3 us and 5.5 us after the start of its run, once the
output has settled, and each row holds both directions within 2 us. VOUT must stay between the
old level and the new one within 0.5% of the new level. It leaves that span only in a spike one
to two nanoseconds after the switching edge: up to 0.39% on a change to 0.9 V, when the
switches' gates rise, and up to 0.23% on a change back (ff_hot), in the extracted waveforms of
the sign-off run below. A trial that drove the switches make-before-break, with weak pull-downs
in altref_pd, raised the spike at tt from 0.25% to 0.39% (``signoff sim`` of the wake bench on
the schematic), and was not kept.

.. image:: datasheet_level_change.png
   :alt: VOUT through a change from 1.2 V to 0.9 V and back at tt, with the 0.1% band

.. level figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  =================  =================  ====================  ===========================
Corner      1.2 to 0.9 V (us)  0.9 to 1.2 V (us)  outside the span (%)  READY after the change (us)
==========  =================  =================  ====================  ===========================
tt          0.2511             0.2861             0.3673                2
ss_cold     0.3978             0.4471             0.3513                1.999
ss_hot      0.3188             0.3623             0.3719                2
ff_hot      0.1508             0.173              0.36                  2
fs_hot_low  0.1625             0.1852             0.3862                2
==========  =================  =================  ====================  ===========================

.. end of level figures

The rows at 0.9 V are those of 1.2 V at the second level, in the same run (rows ending in _0v9
in the table of Electrical characteristics). Their wake-up, stability and model figures at
every corner follow.

.. wake_0v9 figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ============  =============  ========  ===========  ================
Corner      wake-up (us)  overshoot (%)  VOUT (V)  slew (V/us)  release lead (V)
==========  ============  =============  ========  ===========  ================
tt          0.8995        0.001946       0.8997    3.03         0.002406
ss_cold     1.206         0.001565       0.8998    1.788        0.01324
ss_hot      0.9881        0.002237       0.8998    2.766        0.01723
ff_hot      0.6956        0.002132       0.8997    5.333        -0.009239
fs_hot_low  0.6989        0.002156       0.8997    5.803        -0.02632
==========  ============  =============  ========  ===========  ================

.. end of wake_0v9 figures

.. stb_0v9 figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ==============  ================  ==================  =======  =================
Corner      loop gain (dB)  unity gain (MHz)  phase margin (deg)  damping  tap switch (kohm)
==========  ==============  ================  ==================  =======  =================
tt          63.08           2.776             82.15               1.369    0.1567
ss_cold     60.52           1.891             83.86               1.532    0.3468
ss_hot      62.31           2.19              82.66               1.393    0.3671
ff_hot      64.23           3.972             78.31               1.175    0.1581
fs_hot_low  62.25           3.702             77.71               1.163    0.3631
==========  ==============  ================  ==================  =======  =================

.. end of stb_0v9 figures

.. model_0v9 figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ========  ===============  ============  ===========  ==============
Corner      C_K (pF)  feedback factor  t_model (us)  t_tran (us)  settle_err (%)
==========  ========  ===============  ============  ===========  ==============
tt          2.915     0.6667           0.5178        0.5014       3.266
ss_cold     3.271     0.6667           0.8367        0.8085       3.48
ss_hot      3.271     0.6667           0.6212        0.589        5.462
ff_hot      2.581     0.6667           0.3191        0.2972       7.375
fs_hot_low  2.581     0.6667           0.3337        0.3002       11.19
==========  ========  ===============  ============  ===========  ==============

.. end of model_0v9 figures

Electrical characteristics
--------------------------

Every row is simulated in ngspice at five corners of process, supply and temperature. The
benches feed VREF through 10 kΩ, CLK and EN through 50 Ω with 1 ns edges, and load VOUT with
2 pF. The wake, supply, output-error and start-up benches add 10 mV of 10 kHz ripple to VDDA,
and the model bench runs from a clean supply.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 °C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 °C
   * - ss_hot
     - ss
     - 1.62 V
     - 125 °C
   * - ff_hot
     - ff
     - 1.98 V
     - 125 °C
   * - fs_hot_low
     - fs, resistors and capacitors low
     - 1.62 V
     - 125 °C

The table below is written by ``make datasheet`` from ``make signoff`` in a clone of commit
4a0a69f, and so are the tables of figures at every corner further on. ``.ci/run`` on a clean
clone of commit 5fdd01b with an empty HOME gave the same figure for every row. Least and
greatest are taken over the corners a row runs at. For output_error they are the mean minus and
plus three standard deviations of 30 mismatch samples at tt (output_error_0v9 likewise at
0.9 V), and for bias_startup_mismatch the least and greatest of its 30 samples at tt and 30 at
ss_cold. Typical is the tt figure where the row has one. Rows ending in _0v9 run their benches
with SEL high, at 0.9 V. In rows marked transistors,
altref_amp, altref_div, altref_bias and altref_pd are simulated from their capacitance-only
extraction and the enable buffers from the kit's SPICE. signoff prints the wake rows as met on
the schematic for that reason, because the enable buffers have no layout in the project. Rows
marked goal are printed and gate nothing. Every row of the specification is met. Two project
rows are not, pair_weak_inversion and core_at_bias, and neither are the goals loop_gain_high,
vref_kick, model_agreement_high, output_noise_10k_low and output_noise_rms. Each is listed in
signoff/pending with its figures and reason, and under Not met below.

The quiescent current with the buffer on is held at every corner by the project row
iq_on_every_corner, and is largest at ff_hot. The sequencer draws from VDDD 17.4 uW at the
flow's slow Liberty corner (1.60 V, 10.9 uA) and 26.1 uW at its fast one (1.95 V, 13.4 uA) with
CLK at 10 MHz, from the power report of the routed sequencer at the flow's default switching
activity (vddd_power_slow_uw and vddd_power_fast_uw of the flow bench in the same run).

.. rows, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

======================  ==============================================================================================================================  ===============================  ========  ============  ========  =======  ===============================================================================================
Row                     Condition                                                                                                                       Limit                            Least     Typical (tt)  Greatest  Unit     Netlist
======================  ==============================================================================================================================  ===============================  ========  ============  ========  =======  ===============================================================================================
wake_time               EN rising to the last exit from 0.1% of the settled output, 2 pF load                                                           at most 2                        0.6896    0.8961        1.207     us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
wake_overshoot          peak above the settled output during wake-up                                                                                    at most 0.5                      0.02823   0.03709       0.04046   %        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
phase_margin            loop phase margin at feedback factor 0.5 with 2 pF                                                                              at least 60                      76.56     80.44         82.23     deg      transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
psrr_10k                analog supply to output at 10 kHz, closed loop                                                                                  at least 40                      63.25     79.7          82.81     dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_error            output against 1.2 V with an ideal 0.6 V reference, no trim                                                                     at least -1.5, at most 1.5       -1.015    ..            0.875     %        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
iq_on                   analog supply current, enabled and settled                                                                                      at most 250                      126.4     126.4         126.4     uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
iq_off                  analog supply current with EN low                                                                                               at most 1                        0.2479    ..            0.2479    uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
psrr_1meg               analog supply to output at 1 MHz, closed loop                                                                                   at least 20 (goal)               35.56     41.48         44.64     dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
wake_time_fast          EN rising to the last exit from 0.1% of the settled output                                                                      at most 1 (goal)                 0.8961    0.8961        0.8961    us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
damping                 closed-loop damping ratio at feedback factor 0.5 with 2 pF                                                                      at least 1                       1.126     1.297         1.438     ..       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_level_typical    settled output after wake-up, whole buffer with its sequencer                                                                   at least 1.182, at most 1.218    1.199     1.199         1.199     V        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_level            settled output after wake-up, whole buffer with its sequencer                                                                   at least 1.182, at most 1.218    1.199     1.199         1.2       V        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
bias_startup            least core current after a supply ramp and after a re-enable                                                                    at least 1                       13.92     19.88         29.8      uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
model_agreement         0.1% settling after amplifier release, model against transistors at the same corner                                             at most 15                       3.571     3.688         12.94     %        model against transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
sequencer_bench         failed checks of the self-checking bench around the model                                                                       at most 0                        0         0             0         ..       RTL in d_cosim and the model
sequencer_reset         outputs unknown after reset in Icarus                                                                                           at most 0                        0         0             0         ..       RTL in Icarus
flow_setup_slow         flow.setup_slack_ss_ns                                                                                                          at least 0                       9.422     9.422         9.422     ns       routed sequencer
flow_hold_slow          flow.hold_slack_ss_ns                                                                                                           at least 0                       0.647     0.647         0.647     ns       routed sequencer
flow_setup_fast         flow.setup_slack_ff_ns                                                                                                          at least 0                       9.845     9.845         9.845     ns       routed sequencer
flow_hold_fast          flow.hold_slack_ff_ns                                                                                                           at least 0                       0.159     0.159         0.159     ns       routed sequencer
flow_routing            detailed-route violations of the routed sequencer                                                                               at most 0                        0         0             0         ..       routed sequencer
release_lead            output step at amplifier release beyond slewing from the held level, which the model assumes                                    at least -0.1, at most 0.1       -0.04984  -0.0008623    0.0169    V        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
core_start              time from the end of the supply ramp to a working core current                                                                  at most 1                        0         0             0.136     us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
bias_startup_mismatch   least core current after a supply ramp and after a re-enable, every mismatch sample                                             at least 1                       12.37     ..            22.06     uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
core_at_bias            bias core current when en_bias rises on a re-enable, over its settled value                                                     at least 0.8, at most 1.2        1.603     1.786         2.245     ..       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
iq_on_every_corner      analog supply current, enabled and settled, at every corner                                                                     at most 250                      83.94     126.4         200.4     uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
loop_gain               loop gain at 1 kHz, so that the finite-gain error stays under 0.2%                                                              at least 54                      56.12     59.07         61        dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
loop_gain_high          loop gain at 1 kHz with 6 dB in hand                                                                                            at least 60 (goal)               56.12     59.07         61        dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
pair_weak_inversion     a pair unit's gm/Id at its operating point over the largest that a copy reaches at the same VSD and temperature, down to 10 pA  at least 0.8                     0.566     0.5862        0.6808    ..       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
psrr_10k_high           analog supply to output at 10 kHz, 20 dB above the specification's row                                                          at least 60 (goal)               63.25     79.7          82.81     dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_noise_10k        output noise density at 10 kHz from .noise of the enabled, unclocked buffer, the reference's 10 kohm included                   at most 100                      77.33     80.91         97.19     nV/rtHz  transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_noise_10k_low    output noise density at 10 kHz with margin for a quieter converter                                                              at most 70 (goal)                77.33     80.91         97.19     nV/rtHz  transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_noise_rms        output noise from 10 Hz to 10 MHz, rms                                                                                          at most 150 (goal)               130.2     149.8         182.1     uV       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
model_settle_time       the model's 0.1% settling from amplifier release, with parameters from the transistors at the same corner                       at most 1                        0.3164    0.5162        0.8379    us       model, parameters from transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
model_agreement_high    0.1% settling after amplifier release, model against transistors at the same corner, with 5 points in hand on the locked row    at most 10 (goal)                3.571     3.688         12.94     %        model against transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
vref_kick               largest excursion of VREF from its source when the enables rise or EN falls                                                     at most 0.6 (goal)               32.08     46.99         76.96     mV       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
wake_time_0v9           wake-up from EN to within 0.1% of the settled output at 0.9 V                                                                   at most 2                        0.6956    0.8995        1.206     us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
wake_time_fast_0v9      typical wake-up to 0.1% at 0.9 V                                                                                                at most 1 (goal)                 0.8995    0.8995        0.8995    us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
wake_overshoot_0v9      wake-up overshoot at 0.9 V                                                                                                      at most 0.5                      0.001565  0.001946      0.002237  %        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_level_0v9        settled output at 0.9 V, within 1.5%                                                                                            at least 0.8865, at most 0.9135  0.8997    0.8997        0.8998    V        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
output_error_0v9        untrimmed output error at 0.9 V, mean and 3 sigma of 30 mismatch samples                                                        at least -1.5, at most 1.5       -0.8396   ..            0.7812    %        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
phase_margin_0v9        loop phase margin at feedback factor 2/3 with 2 pF                                                                              at least 60                      77.71     82.15         83.86     deg      transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
damping_0v9             closed-loop damping ratio of the dominant pole pair at feedback factor 2/3                                                      at least 1                       1.163     1.369         1.532     ..       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
loop_gain_0v9           loop gain at 1 kHz at 0.9 V                                                                                                     at least 54                      60.52     63.08         64.23     dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
psrr_10k_0v9            analog supply to output at 10 kHz at 0.9 V                                                                                      at least 40                      73.53     84.15         85.1      dB       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
iq_on_0v9               analog supply current, enabled and settled at 0.9 V                                                                             at most 250                      127.9     127.9         127.9     uA       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
model_agreement_0v9     0.1% settling after amplifier release at 0.9 V, model against transistors at the same corner                                    at most 15                       3.266     3.266         11.19     %        model against transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
level_change_down       from the level select at the analog top to within 0.1% of 0.9 V, after a change from 1.2 V                                      at most 2                        0.1508    0.2511        0.3978    us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
level_change_up         from the level select at the analog top to within 0.1% of 1.2 V, after a change from 0.9 V                                      at most 2                        0.173     0.2861        0.4471    us       transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
level_change_excursion  VOUT outside the span from the old level to the new one during a level change, in % of the new level                            at most 0.5                      0.3513    0.3673        0.3862    %        transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
tap_switch_resistance   on-resistance of a tap switch at the tap's own voltage, counted in the divider's pole                                           at most 1                        0.1566    0.1566        0.3669    kohm     transistors, altref_amp, altref_bias, altref_div and altref_pd extracted
======================  ==============================================================================================================================  ===============================  ========  ============  ========  =======  ===============================================================================================

.. end of rows

.. image:: datasheet_loop.png
   :alt: loop gain and phase at five corners

.. image:: datasheet_psrr.png
   :alt: supply rejection against frequency at five corners

Stability
---------

The loop runs at a feedback factor of 0.5 into 2 pF. The stb bench opens it with Tian's probe
between the divider tap and the inverting input, and reads the phase margin and the loop gain.
The damping row is fitted by measure.poles to the closed-loop response from the non-inverting
input: the lowest order from (2,0) to (6,3) that reproduces it, with doublets within 1%
cancelled, and the damping of the pair that holds the lowest pole.

The stb figures at every corner are in the table below, from the same run. The loop gain row
holds at least 54 dB, and the phase margin and damping rows hold at every corner. The gain
margin is read where the loop phase first falls through -180 degrees, and none is printed when
it never does within the sweep.

.. stb figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ==============  ================  ==================  ================  =======  ================  ============  ============  ================  ======================
Corner      loop gain (dB)  unity gain (MHz)  phase margin (deg)  gain margin (dB)  damping  first stage (dB)  pair VSD (V)  tail VSD (V)  pair gm/Id (1/V)  gm/Id over its plateau
==========  ==============  ================  ==================  ================  =======  ================  ============  ============  ================  ======================
tt          59.07           2.721             80.44               33.59             1.297    37.24             0.6574        0.5777        17.18             0.5862
ss_cold     56.12           1.844             82.23               34.04             1.438    36.32             0.7553        0.2779        20.62             0.566
ss_hot      58.25           2.144             81.44               34.59             1.343    37.59             0.5702        0.5025        14.99             0.6808
ff_hot      61              3.916             76.75               30.8              1.126    37.75             0.5189        0.9057        14.08             0.62
fs_hot_low  56.17           3.585             76.56               29.58             1.129    36.64             0.363         0.6511        13.76             0.6168
==========  ==============  ================  ==================  ================  =======  ================  ============  ============  ================  ======================

.. end of stb figures

In the loop gain plot the phase falls through -180 degrees between 37 MHz (ss_cold) and 51 MHz
(ff_hot), with the gain 29.6 dB or more below 1. Above 200 MHz the loop gain flattens, to
-64 dB to -74 dB at 1 GHz, and never crosses 0 dB again. The high-frequency part was not traced
to its path in the circuit.

``make stb-poles`` records the poles and zeros of the closed loop at every fit order from (2,0)
to (6,4) at the five corners (records/stb_poles.log, every analog block extracted). ``make
small-step`` looks for a doublet in the time domain (records/small_step.log and
doc/small_step.png). Its bench steps VREF's source by 10 mV 3.7 us after en_amp, subtracts the
same run without the step, and splits VOUT's error into exponential modes. A doublet does sit
beside the dominant pole, and it is the pole of the bias gate line pgate: it is gone when pgate
and ngate are held on 1 uF from 100 ns before the step. It costs no settling, because the gate
line's response speeds the dominant mode. That record was made at commit 2064219, before the
mirror was lengthened, and has not been made again.

Input pair
~~~~~~~~~~

The input pair is four pfet_01v8_lvt units a side (w = 25 um, l = 2 um) in moderate inversion.
The stb bench holds a copy of one unit at the pair's own source, drain and gate voltages, and
sweeps its gate until it is off. pair_wi_ratio is its gm/Id at the operating point over the
largest gm/Id it reaches at any current down to 10 pA, and is 0.57 to 0.68 over the corners
(table above). ``make pair-inversion`` records the curves (records/pair_inversion.log).

.. image:: datasheet_pair_gm_id.png
   :alt: gm/Id against drain current of one pair unit at five corners

Deep weak inversion, 0.8 of that largest gm/Id, is out of reach. At ss_cold the kit's curve has
no plateau above 10 pA, and 0.8 of its peak needs about a hundred times less current density
than the pair has, at the hot corners 7 to 15 times less. At a held slew rate the closed-loop
bandwidth rises with the pair's gm/Id, so any gain in gm/Id has to be paid in damping or loop
gain, and the pair cuts tried so far reached at most 0.76 and lost one or the other
(doc/failures.rst). The project row pair_weak_inversion therefore stays pending as out of reach.
The pair's purpose in weak inversion, the tail's headroom at 1.62 V and -40 °C, holds: the tail
keeps 0.278 V across it at ss_cold (tail_vsd_v), against a saturation voltage of about 0.13 V.

Noise
-----

The noise bench runs .noise of the enabled buffer with the clock stopped, VREF through its
10 kΩ source and 2 pF on VOUT. ngspice has no periodic noise analysis and its devices are
silent in transient, so the figure is an estimate for the unclocked buffer. The kit's
res_high_po is modelled with thermal noise alone, with no flicker term, so the divider's and
the nulling resistor's flicker noise is not counted. The table gives the output density at
10 kHz and 1 MHz, the rms noise from 10 Hz to 10 MHz, and the shares of the kit's resistors
and of the 10 kΩ source at 10 kHz, at every corner of the same run. The project row
output_noise_10k holds the density at 10 kHz to 100 nV/√Hz, and two goals ask for 70 nV/√Hz
and 150 uV rms.

.. noise figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ===================  ==================  ========================  ===========================  ============================
Corner      at 10 kHz (nV/rtHz)  at 1 MHz (nV/rtHz)  10 Hz to 10 MHz (uV rms)  kit resistors at 10 kHz (%)  10 kohm source at 10 kHz (%)
==========  ===================  ==================  ========================  ===========================  ============================
tt          80.91                67.74               149.8                     10.34                        10.11
ss_cold     77.33                64.2                130.2                     9.652                        8.592
ss_hot      97.19                82.45               168                       11.35                        9.294
ff_hot      86.29                72.81               181.7                     10.98                        11.8
fs_hot_low  88.49                74.9                182.1                     10.34                        11.21
==========  ===================  ==================  ========================  ===========================  ============================

.. end of noise figures

.. image:: datasheet_noise.png
   :alt: output noise density against frequency at five corners

The mirror load is the largest contributor at every corner, about half of the power at 10 kHz,
followed by the input pair, the divider and the 10 kΩ source. The mirror's units are long
(l = 4 um) for that reason: a lower W/L cuts its gm against the pair's, and the larger gate
area cuts its flicker noise (doc/failures.rst). The bench prints the three largest
contributors at 10 kHz and over the band in its post log.

Mismatch
--------

Mismatch is drawn with fixed seeds, 30 samples a row. The untrimmed output error at tt is held
within 1.5% as the mean plus and minus three standard deviations. The bias start-up compares one
diode unit against one degenerated unit to decide that its core has landed, so a draw could trip
the done latch early. The project row bias_startup_mismatch therefore holds the least core
current at 1 uA or more in every sample, at tt and at ss_cold, where the core starts last.

.. image:: datasheet_output_error.png
   :alt: output error of 30 mismatch samples at tt

Crossings
---------

``make crossings`` runs the stb, psrr, supply, startup and noise benches, outside CI, at 42
crossings of the specification's ranges: every process (tt, ss, ff, sf, fs) at 1.62 V and
1.98 V and at -40 °C and 125 °C, ss and ff there with resistors and capacitors both high and
low, the five corners, and VDDD 0.1 V either side of VDDA at ss_cold and ff_hot. It then runs
the wake bench at three crossings, those with the lowest unity-gain frequency, the least core
current and the lowest loop gain. corners/crossings.py writes its configuration,
corners/crossings.toml, from signoff/altrefbuffer.toml, so that both simulate the same extracted
blocks. Rows at the 0.9 V level are left out, so every crossing runs at 1.2 V.
records/crossings.log is its record at commit 4a0a69f, with every analog block extracted, the
two-tap divider and the switched Cc unit included. It holds no miss of a row or of a budget of
the plan (headroom, gain, damping, PSRR and noise). The rows on signoff/pending are printed
there as pending, and the pair's inversion ratio is printed and not judged.

.. list-table:: Worst figures over the 42 crossings (wake-up at three of them)
   :header-rows: 1
   :widths: 34 16 30 20

   * - Figure
     - Worst
     - Crossing
     - Held to
   * - PSRR at 10 kHz
     - 63.3 dB
     - fs_hot_low
     - 40 dB (row), 46 dB (budget)
   * - loop gain at 1 kHz
     - 56.1 dB
     - ss_cold
     - 54 dB (budget and project row)
   * - input pair VSD
     - 0.363 V
     - fs_hot_low
     - 0.2 V (budget)
   * - first-stage gain
     - 36.3 dB
     - ss_cold
     - 34 dB (budget)
   * - VOUT from its mean over the crossings
     - -0.016%
     - ff at -40 °C, 1.62 V, passives high
     - 0.5% (budget)
   * - phase margin
     - 76.6 deg
     - fs_hot_low
     - 60 deg
   * - damping
     - 1.121
     - ss at 125 °C, 1.98 V, passives low
     - 1 (row), 1.1 (budget)
   * - output noise at 10 kHz
     - 97.2 nV/√Hz
     - ss_hot
     - 100 nV/√Hz (project row and budget)
   * - pair gm/Id over its plateau
     - 0.536
     - ff at -40 °C, 1.98 V, passives low
     - 0.8 (project row, out of reach)
   * - Iq, enabled
     - 200.3 uA
     - ff_hot with VDDD at 2.08 V
     - 250 uA
   * - Iq, EN low
     - 0.347 uA
     - fs at 125 °C, 1.98 V
     - 1 uA
   * - core current
     - 13.9 uA
     - ss_cold
     - 1 uA
   * - core start after the supply ramp
     - 0.138 us
     - ss_cold with VDDD at 1.72 V
     - 1 us (project row)
   * - core at en_bias over settled
     - 2.25
     - ss_hot
     - 0.8 to 1.2 (project row, pending)
   * - wake-up, three crossings
     - 1.21 us
     - ss_cold with VDDD at 1.52 V
     - 2 us
   * - release lead, three crossings
     - 0.013 V
     - ss_cold with VDDD at 1.72 V
     - 0.1 V (project row)

VDDD 0.1 V below VDDA at ss_cold (1.52 V) and above it at ff_hot (2.08 V) lies outside VDDD's own
range, and those two crossings are kept as a margin on the enable levels.

Model
-----

model/altref_amp.va is a Verilog-A model of the amplifier for OpenVAF, after the two-pole model
of the slew-rate paper (Punčochář, "Slew Rate and a Step Response of the Noninverting Structure
with an Operational Amplifier", Sections 1 and 2). ``make model`` compiles it into build/, and
signoff/altrefbuffer.toml loads it through [spice] osdi.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - Equation
   * - First stage
     - i_d = I_M·tanh(S·u_d/I_M) into C_K, with R_i = A0/S beside it
   * - Second pole
     - an R–C of time constant τ2, driven from the C_K node without loading it
   * - Output
     - a follower of 10 Ω, held at vhold through 450 Ω while disabled
   * - Enable
     - e = (1 + tanh((V(en) − V(vdd)/2)/50 mV))/2, which scales the first-stage current and
       the follower, and holds C_K and the output at vhold while low

The enable is a continuous function of its pin voltage, because OpenVAF compiles cross, timer,
transition, idtmod and absdelay into wrong code.

The model bench (measure/model.py) runs at each corner. It fills in the decks
benches/model_loop.sp, benches/model_release.sp and benches/model_alone.sp and runs them through
one ngspice runner (measure/ngspice.py). An operating point and an AC run of the transistors,
the amplifier in its own loop with the loop opened for AC by a large inductor, give its
parameters. The bench stops with an error if the bias core carries less than 1 uA at that
operating point, because it is then not the working one.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Parameter
     - Taken from
   * - I_M
     - the tail current, read from the tail's own fingers, found in the netlist as simulated
   * - A0
     - the open-loop gain at 10 Hz
   * - C_K
     - an AC run of copies of the compensation capacitors found between nc and out in the
       netlist as simulated, parasitic capacitance between those nets included
   * - S
     - ω_T·C_K, with ω_T and τ2 fitted together to the magnitude and the phase of the open
       loop within a factor of 3 of the loop's crossover
   * - τ2
     - see S
   * - vhold
     - VOUT of the transistors at the en_amp edge, from a short run up to release, where the
       discharge switch holds it against the load's current

The pair's gm (pair_gm_us) is read from the pair units found in the netlist, and equals the stb
bench's pair gm/Id at the same corner. The bench then releases the transistors and the model
with the same en_amp, each in its own loop with the divider (feedback factor 0.5), 2 pF and
VREF through 10 kΩ, and runs 4.5 us past release. If either output has not settled by then, the
record is doubled, at most twice. t_tran and t_model are the times from release to the last exit
from 0.1% of each one's settled output, and settle_err is their difference over t_tran (the
model_agreement row, at most 15%, and the goal model_agreement_high, at most 10%). The project
row model_settle_time holds t_model to 1.0 us at every corner. The model's defaults in
model/altref_amp.va are the bench's tt parameters, for the sequencer bench, which runs the
model alone.

.. model figures, generated by make datasheet
.. from build/signoff/altrefbuffer at commit 4a0a69f

==========  ========  ======  ====  ========  =========  ==============  ==============  ============  ===========  ==============
Corner      I_M (uA)  S (uS)  A0    C_K (pF)  tau2 (ns)  held VOUT (mV)  I_M/C_K (V/us)  t_model (us)  t_tran (us)  settle_err (%)
==========  ========  ======  ====  ========  =========  ==============  ==============  ============  ===========  ==============
tt          9.443     75.77   1901  2.188     7.358      16.6            4.316           0.5162        0.4979       3.688
ss_cold     6.013     57.39   1362  2.455     9.27       11.44           2.449           0.8379        0.8091       3.571
ss_hot      9.581     66.83   1764  2.455     8.116      29.53           3.902           0.6251        0.5885       6.217
ff_hot      14.78     97.6    2338  1.936     6.865      27.44           7.632           0.3164        0.2916       8.486
fs_hot_low  14.18     89.44   1307  1.936     7.56       36.44           7.322           0.3362        0.2977       12.94
==========  ========  ======  ====  ========  =========  ==============  ==============  ============  ===========  ==============

.. end of model figures

.. image:: datasheet_model.png
   :alt: model and transistors after release at five corners

The model is slower than the transistors at every corner, most at fs_hot_low, where the goal
model_agreement_high is missed. The largest part of the difference is the linear tail: there
the transistors settle from 1% to 0.1% faster than the model's fitted loop, and the cause has
not been found. The model's settled output lies a little below the transistors', because it has
A0 but no offset. ``make model-sweep`` runs the model bench at tt with the reference at 0.1 V to
0.6 V, so that the release steps run from 0.2 V to 1.2 V. records/model_sweep.log was made with
the earlier bench at commit 140da7b and has not been made again. The buffer is specified at
1.2 V alone.

Tail current against gm1
~~~~~~~~~~~~~~~~~~~~~~~~

In the model the first stage's dynamics depend on ω_T = S/C_K, I_M/S, A0 and τ2 alone, so a
sweep of I_M at each corner's S and C_K is a sweep of I_M/S at a fixed β·ω_T. ``make
tail-current`` runs it at tt and ss_cold and records the model's 0.1% settling time from
release (records/tail_current.log).

.. image:: datasheet_tail_current.png
   :alt: model settling time against I_M/S at tt and ss_cold, today's point marked

Below the knee the settling time is set by the slew, and above it by the linear loop. The knee,
the least I_M/S whose settling time is within 10% of the sweep's best, lies near 0.28 V at both
corners, and the pair sits at about 0.12 V (tt) and 0.10 V (ss_cold), in the slew-limited part.
The tail current is kept there. Moving toward the knee at the same β·ω_T means more tail current
for the same gm1, which halves the pair's gm/Id and takes it further from the weak inversion
that the specification names, and it would save about 0.11 us at tt and 0.23 us at ss_cold
against a wake-up margin of 0.8 us.

Sequencer
---------

rtl/altref_seq.sv is tested in three ways. In the ngspice benches, the wake bench among them,
it runs in Verilator through d_cosim, because Icarus through d_cosim once lost an output edge
under load (doc/failures.rst). The reset test stays in Icarus, which has unknown values.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Test
     - What it checks
   * - Icarus (tests/rtl/altref_seq_tb.sv)
     - Outputs unknown while EN is high from power-up and cleared by EN low with no clock,
       the release counts and their latest times, EN falling at each count, a restart, EN
       rising just before a clock edge, a short low pulse on EN, and counter states above 20.
       SEL changes at every count from 0 to 21 and after READY, while EN is low, in the clock
       of EN rising and of EN falling, and in pulses shorter than a clock. After every clock
       edge and every change of EN or SEL the outputs are compared with a reference model
       written in the testbench, and an enable falling while EN is high is a failure. Any
       unknown output after the first reset counts against the sequencer_reset row. SEL's
       synchroniser has no reset, so SEL is driven for two clocks before the test is armed.
   * - ngspice with d_cosim (benches/sequencer.sp)
     - The sequencer in Verilator drives the amplifier model through sky130_fd_sc_hd__buf_2
       enable buffers. The bench checks itself: en_start, en_bias and en_amp rise one clock
       apart, READY rises at count 20 with VOUT within 0.1% of 1.2 V (1.2 mV) of its settled
       value and that value within 1.5% of 1.2 V, EN falling at counts 0, 1, 2, 10 and 20
       drops every output and VOUT within 25 ns, before the next clock edge, each new EN rise
       starts from count 0, and an EN pulse of 50 ns across a clock edge releases nothing. It
       then changes SEL each way with READY high, once during the count, and wakes at 0.9 V,
       checking READY, the level output and VOUT at each level. It prints failures
       (sequencer_bench row, none allowed).
   * - OpenROAD (flow/run.sh)
     - The stock flow on sky130_fd_sc_hd at 10 MHz, with slow and fast Liberty corners and a
       5% derate, and then slack at each corner with that corner alone loaded.

flow/run.sh takes the sequencer through OpenROAD-flow-scripts on a 60 µm by 60 µm die, in 66 s
on two cores in the CI run of commit ee215db, and gave the same cells and slack in that of
65b9ba0. It gives 103 cells beside the tap and fill cells,
with 18 flops, one fewer than the RTL has, because synthesis merges two registers with the same
input and reset. The slow Liberty corner is ss at -40 °C and 1.60 V
and the fast one ff at -40 °C and 1.95 V, the kit's nearest to the supply range. Each is timed
alone on the final layout with the flow's parasitics and a derate of 0.95 early and 1.05 late.
EN has a 10 ns bound to every reset pin and no removal check, because the flops other than the
synchroniser's first stage keep their reset value until a clock after EN rises. SEL is
asynchronous too, and has the same 10 ns bound to its synchroniser's first flop and no hold
check.

.. list-table:: Flow results (the CI run of commit ee215db)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 9.422 ns
     - 9.845 ns
   * - worst hold slack
     - 0.647 ns
     - 0.159 ns
   * - detailed-route violations
     - 0
     -

The flow's own KLayout DRC was run once on this layout outside CI and reported nothing.

Every signal pin is fixed by flow/pins.tcl at the die edge on met3, 0.8 µm by 0.3 µm on a met3
track, so that the top cell can join them with straight wires and a new run leaves them in
place. The enables and the level face the analog blocks on the left edge. Positions are pin
centres from the die's lower left corner.

.. list-table:: Sequencer pins
   :header-rows: 1

   * - Pin
     - Edge
     - x
     - y
   * - en_start
     - left
     - 0.4 µm
     - 40.46 µm
   * - en_bias
     - left
     - 0.4 µm
     - 33.66 µm
   * - en_amp
     - left
     - 0.4 µm
     - 26.86 µm
   * - level
     - left
     - 0.4 µm
     - 20.06 µm
   * - en
     - right
     - 59.6 µm
     - 40.46 µm
   * - clk
     - right
     - 59.6 µm
     - 33.66 µm
   * - sel
     - right
     - 59.6 µm
     - 26.86 µm
   * - ready
     - right
     - 59.6 µm
     - 20.06 µm

The supplies are the platform's grid of 1.6 µm stripes. VDD is a met5 stripe at y = 32.64 µm
from x = 5.52 µm to 54.28 µm and a met4 stripe at x = 32.66 µm from y = 7.92 µm to 51.92 µm.
VSS is two met5 stripes at y = 19.04 µm and 46.24 µm over the same span and two met4 stripes at
x = 19.09 µm and 46.23 µm from y = 5.2 µm to 54.64 µm. The supply pins are on met5.

flow/run.sh also writes the views that the top cell uses into build/flow. altref_seq.gds is
the final GDS with every pin drawn on its metal's drawing layer as well, because the flow draws
pins on the pin datatype alone and stops the routed metal 0.46 µm inside the die edge, where a
wire landing on the pin would be open in silicon. altref_seq.cdl is OpenROAD's netlist of the
routed design reduced to its top circuit, with ports clk, en, en_amp, en_bias, en_start,
level, ready, sel, VSS and VDD, and the standard cells are taken from the kit. The run fails if
a pin is not fixed where flow/pins.tcl puts it or a label lies on no drawn metal. In a
configuration of kind analog run once outside CI, these two views passed DRC, LVS (1009
devices and 10 ports) and capacitance extraction, while the flow's own GDS left every signal
port open.

.. image:: altref_seq_layout.png
   :alt: routed sequencer
   :width: 300

Layout
------

The four analog blocks are drawn by short Magic Tcl scripts in layout/ that place the kit's
device generators and draw every wire by hand. All four take their drawing commands from
layout/draw.tcl: wires, vias and pins, and the transistor commands (placement at the
generator's own finger pitch, gate bars, ring ties and dummies). ``make layout`` writes their
GDS into build/gds/, and ``make layout-png`` draws the pictures below with KLayout.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Block
     - Area
     - Matching
   * - altref_amp
     - 10691 um²
     - The input pair as a common centroid, ABBA over BAAB, with a dummy at each row end, and
       the mirror drawn the same way below it. Cc is a 2 × 2 array of equal units, with the
       unit switched in at 0.9 V below it in the same metal 3 sheet, and the load is two equal
       halves stacked beside it.
   * - altref_div
     - 1697 um²
     - The twelve units interdigitated (dummy c a c b a c c a b c a c dummy) at one pitch, so
       that each section is placed about the middle of the row, with the tap switches and the
       two feed-forward capacitors above the row.
   * - altref_bias
     - 3865.1 um²
     - The PMOS mirror as a common centroid in one row (dummy A B B A dummy), and the NMOS
       pair's 8 diode and 32 degenerated units in two point-symmetric rows with dummies at the
       ends and the landing detector's two units at the centre.
   * - altref_pd
     - 1669.5 um²
     - Switches and gates in rows with their guard rings; nothing in it needs matching.

Each passes DRC in the kit's KLayout deck and in Magic's full rules, LVS against its schematic,
and capacitance-only extraction, in its own configuration (signoff/altref_amp.toml,
signoff/altref_div.toml, signoff/altref_bias.toml, signoff/altref_pd.toml), and meets its own
row there with its extraction. The areas are the figures lines of those runs in the CI run of
commit ee215db. The whole buffer is simulated with all four blocks extracted and the enable
buffers from the kit's SPICE.

.. image:: altref_amp_layout.png
   :alt: altref_amp layout
   :width: 420

.. image:: altref_div_layout.png
   :alt: altref_div layout
   :width: 300

.. image:: altref_bias_layout.png
   :alt: altref_bias layout
   :width: 360

.. image:: altref_pd_layout.png
   :alt: altref_pd layout
   :width: 300

Macro
-----

altref_macro is the hard macro: one top cell, drawn by layout/altref_macro.tcl, that places the
four analog blocks' GDS and the routed sequencer's GDS and joins them with straight wires. The
amplifier sits above the divider at the left edge, the bias and the power-down block in the
middle, and the sequencer at the right edge, farthest from the input pair and the divider, with
its digital pins facing out. The script reads every block's outline and pin position from its
GDS, and the sequencer's pins from its routed DEF. A tap ring on VSS bounds the macro, and a
second one surrounds the sequencer, 1.2 um outside its die, to keep its switching currents off
the analog blocks' substrate. VDDA and
VSS are full-height met4 straps at the left edge, VDDD a met4 strap to the sequencer's stripes.
Magic writes the LEF abstract with every pin and one obstruction over the rest of the area,
met5 included.

.. macro pins, generated by make datasheet
.. from build/gds/altref_macro.lef at commit 4a0a69f

altref_macro is 274.905 um by 180.43 um (49601 um²), with obstructions on nwell, li1, met1, met2, met3, met4, met5.

=====  =========  ======  ========================
Pin    Direction  Use     Layer and centre (um)
=====  =========  ======  ========================
VDDA   inout      power   met4 at (3.00, 90.22)
VDDD   inout      power   met4 at (258.58, 101.56)
VSS    inout      ground  met4 at (7.00, 90.22)
VREF   input      analog  met3 at (24.19, 175.03)
VOUT   output     analog  met3 at (4.93, 38.03)
EN     input      signal  met3 at (272.65, 84.38)
CLK    input      clock   met3 at (272.65, 77.58)
SEL    input      signal  met3 at (272.65, 70.78)
READY  output     signal  met3 at (272.65, 63.98)
=====  =========  ======  ========================

.. end of macro pins

.. image:: altref_macro_layout.png
   :alt: altref_macro layout
   :width: 560

circuits/altref_macro.spice is the macro's netlist: the analog top, as every bench uses it, and
the sequencer's netlist as the flow writes it (build/flow/altref_seq.cdl), on VDDD. In
signoff/altref_macro.toml the macro passes DRC, LVS of the whole, capacitance-only extraction
and the LEF check, and the wake bench (benches/macro_wake.sp) runs on the extracted macro, the
sequencer from its extracted transistors with no d_cosim. It prints the wake bench's figures,
the VDDD current with EN low and CLK running and with EN high after READY, and takes the clock
period as a parameter. The table below is from the same sign-off run as the rows.

.. macro figures, generated by make datasheet
.. from build/signoff/altref_macro at commit 4a0a69f

==========  ============  ============  ==========  =================  =================  =================  ==================
Corner      wake-up (us)  release (us)  READY (us)  1.2 to 0.9 V (us)  0.9 to 1.2 V (us)  VDDD, EN low (uA)  VDDD, EN high (uA)
==========  ============  ============  ==========  =================  =================  =================  ==================
tt          0.8937        0.3961        2.196       0.2519             0.2863             7.68               10.58
ss_cold     1.205         0.3968        2.197       0.3995             0.448              6.754              9.224
ss_hot      0.9855        0.3966        2.196       0.32               0.3626             6.94               9.592
ff_hot      0.6873        0.3958        2.196       0.1512             0.1729             9.479              12.73
fs_hot_low  0.6941        0.3963        2.196       0.1634             0.1853             7.132              9.597
==========  ============  ============  ==========  =================  =================  =================  ==================

.. end of macro figures

The wake-up row holds with CLK from 5 MHz to 10 MHz. ``make clk-range`` runs the macro's wake
bench at ss_cold, the slowest corner, at both ends (records/clk_range.log, commit 26ff98c, on the
layout before the sequencer's own tap ring was added): the
wake-up takes 1.205 us at 10 MHz and 1.611 us at 5 MHz, where the release comes 0.797 us after
EN. The sequencer is timed by the flow at 10 MHz only, so no faster clock is given. The VDDD
current scales with the clock, 6.8 uA with EN low and 9.2 uA with EN high at 10 MHz against
3.4 uA and 4.6 uA at 5 MHz, all at ss_cold.

EN must be low for at least 55 ns between two wake-ups. ``make en-low`` takes EN low for 55 ns
and for one clock (155 ns) after the wake bench's level changes, raises it again 5 ns after a
clock edge, and times the second wake-up at the five corners and both levels
(records/en_low.log, commit 26ff98c). Every second wake-up takes what the first took, within
2.1 ns (0.689 us at ff_hot to 1.206 us at ss_cold). That run uses the analog top with the
sequencer in d_cosim, not the extracted macro, and no shorter low time was run.

.. list-table:: Views
   :header-rows: 1
   :widths: 26 44 30

   * - View
     - File
     - Made by
   * - GDS
     - build/gds/altref_macro.gds
     - ``make layout``
   * - LEF abstract
     - build/gds/altref_macro.lef
     - ``make layout``
   * - schematic SPICE
     - circuits/altref_macro.spice with build/altref_top.spice, circuits/altref_*.spice and
       build/flow/altref_seq.cdl
     - ``make netlist`` and ``make flow``
   * - extracted SPICE
     - build/extracted/altref_macro.spice, capacitance only
     - ``make extract``
   * - Verilog
     - model/altref_macro.v, with rtl/altref_seq.sv
     - ``make view-test`` runs its test
   * - Verilog-A
     - model/altref_amp.va, the amplifier alone
     - ``make model``

The Verilog view puts VDDA, VDDD and VSS on its ports under USE_POWER_PINS and instances the
sequencer's RTL, so its READY is the sequencer's own. VOUT is a port with no driver. The
output level is the real variable vout_v, which follows the typical figures of this datasheet:
0 V until en_amp, a slew at 4.0 V/us (3.0 V/us at 0.9 V) and then an exponential approach that
is within 0.1% 0.498 us after release, and at a level switch an approach to the new level that
is within 0.1% after 0.251 us going down and 0.286 us going up. Its test
(tests/rtl/altref_macro_tb.sv) compares READY with a separate instance of the sequencer at every
clock edge through a wake-up, both level changes and EN low, and checks that no output is
unknown.

No Liberty view is given, because the macro's only timed paths are inside the sequencer and
its inputs are asynchronous, so a chip's timing needs only the sequencer's own constraints
(flow/altref_seq.sdc). Antenna and ESD checks were not run: signoff does not run antenna rules,
and the macro has no pad or ESD device of its own, which a chip's pad ring must provide.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Patch
     - Must fail
   * - core_resistor
     - layout/altref_bias.tcl, the core's source resistor drawn at twice its length
     - model_settle_time
   * - cc_quarter_damping, cc_quarter_phase_margin
     - layout/altref_amp.tcl, one of the four Cc units drawn
     - damping; phase_margin
   * - charger_off
     - layout/altref_amp.tcl, the charger's join switch gated by VSS
     - release_lead
   * - tap_0v9_below
     - layout/altref_div.tcl, the 0.9 V tap's switch wired to the unit below the tap
     - LVS of altref_div
   * - tap_controls_exchanged
     - layout/altref_div.tcl, the two tap switches' gates on each other's control
     - output_level_0v9
   * - ready_at_19, ready_at_19_bench
     - rtl/altref_seq.sv, READY at count 19
     - the Icarus test; sequencer_bench
   * - ready_through_level, ready_through_level_bench
     - rtl/altref_seq.sv, READY blind to SEL and the level counter
     - the Icarus test; sequencer_bench
   * - macro_enables_swapped
     - layout/altref_macro.tcl, the en_bias and en_amp wires exchanged between the sequencer
       and altref_pd
     - LVS of altref_macro

In the sign-off run above every fault is caught: core_resistor fails model_settle_time,
cc_quarter_damping fails damping, cc_quarter_phase_margin fails phase_margin, charger_off fails
release_lead, tap_0v9_below fails LVS of altref_div, tap_controls_exchanged fails
output_level_0v9 (1.1995 V at 0.9 V), ready_at_19 and ready_through_level fail the Icarus test,
ready_at_19_bench and ready_through_level_bench fail the sequencer bench, and
macro_enables_swapped fails LVS of altref_macro. With one Cc unit the phase margin is 40.8
degrees at ff_hot and at most 57.1 degrees (ss_cold), and the damping 0.39 to 0.59.
core_resistor draws the resistor at twice its length, because at four times the core's current
no longer lets the load carry the divider's current, the buffer stops regulating, and the model
bench has no loop gain to take its parameters from (doc/failures.rst).

Not met
-------

Every row of the specification is met in the sign-off run above, at every corner it runs at, with
all four analog blocks extracted. signoff/pending lists the rest, each with its figures:

- The project row pair_weak_inversion, out of reach (see Input pair).
- The project row core_at_bias, 1.6 to 2.25 against 0.8 to 1.2 (see Sequence). The attempts
  at a weaker starter are in doc/failures.rst.
- The goal loop_gain_high, 56.1 dB at ss_cold against 60 dB at 1.2 V. At ss_cold the first stage gives
  36.3 dB with the tail at 0.278 V, and a cascode for more gain has no room at 1.62 V and
  -40 °C.
- The goal vref_kick, against 0.6 mV at either edge. No circuit change was tried.
- The goal model_agreement_high, missed at fs_hot_low (see Model).
- The goals output_noise_10k_low and output_noise_rms (see Noise).

The first extraction study in doc/design_review.rst found that Magic's extraction adds about 4%
to each capacitor through the metal above its top plate, and that the damping reading at ff_hot
depends on the fit order that measure.poles picks. Neither moves a row past its limit, and
neither was changed. No extraction with wire resistance was simulated.

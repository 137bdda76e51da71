Design failures
===============

Each failure met while designing is kept here with its cause and fix. Unless a note names
another run, its figures are from the schematic, run with ``signoff sim
signoff/altrefbuffer.toml BENCH --corner CORNER`` before the amplifier and divider were drawn.

Series switches leaked at ff_hot
--------------------------------

Series switches of pfet_01v8_lvt (at l = 0.35 um, the least length for that device) leak too
much when off. With them the supply bench gave 1.06 uA with EN low at ff_hot, over the 1 uA row.
The switches became regular-vt pfet_01v8 at l = 0.25 um (w = 20 um in the tail, 160 um in the
load, 24 um in the charger), sized for under 10 mV and 30 mV of drop at ss_cold, and the supply
bench then gave 0.21 uA at ff_hot. The load's switch was widened to 320 um when the load was
lengthened for gain at high temperature (see the failure on loop gain below).

Held first-stage output started near 0 V
----------------------------------------

After a long power-down the held node sits near 0 V, and the 10 uA tail cannot lift it to M6's
gate voltage in the one clock before en_amp. At release VOUT jumped to 0.20 V in 10 ns at tt
instead of slewing. A switched replica charger (20 tail units into a 20-unit diode) now drives
the held node between en_bias and en_amp, and the jump is down to 0.10 V. The wake bench now
prints the release lead, the part of the step not covered by slewing from release. Without the
charger it was 0.14 V at tt, 0.19 V at ss_cold, 0.18 V at ss_hot and 0.05 V at ff_hot, and with
it 0.009 V to 0.047 V. The project row release_lead holds it within 0.1 V at every corner.

Damping measurement paired across a complex pair
------------------------------------------------

The first pole-pair rule took, of the two lowest real poles and every complex pair, the one with
the smallest magnitude product. A real lowest pole could so be paired with a far real pole across
a nearer complex pair, and read as overdamped. The rule now takes the pair that holds the lowest
pole, and a real lowest pole pairs with the next pole by magnitude, so a nearer complex pair is
the one judged. ``test_a_real_pole_is_not_paired_across_a_complex_pair`` holds this. With Cc at
1.15 pF the stb bench at tt read 0.99 from a complex pair at 35 MHz above a real pole at 5.8 MHz.
The new rule judges the same pair, so that reading stood and the circuit was changed.

Complex far pair at tt
----------------------

Cc at 1.15 pF was below the 2 pF that the damping budget needs. At 2 pF with Rz at 2.5 kohm the
dominant pole was real (2.8 MHz) but the next two poles formed a complex pair near 60 MHz with a
damping of 0.90 at tt. Cutting Rz moved the pair apart, so the pole of Rz with C1 takes part in
it. Rz was cut to 1.7 kohm, still 1.6/gm2 at ss_cold and more elsewhere, and the fit taken by the
measurement gave real far poles at tt, ss_cold and ss_hot.

Divider pole at ff_hot
----------------------

With Rz at 1.7 kohm, ff_hot still gave a damping of 0.97 from a complex pair at 39 MHz. The
divider's pole with the input pair's gate capacitance sits too close to the second pole there.
A 0.13 pF MIM capacitor across the upper string adds a zero that partly cancels that pole
(the pair's gate capacitance at the tap is 0.37 pF at tt and 0.43 pF at ff_hot, read from the
stb operating point in one run with the device capacitances printed). ff_hot now gives 1.59,
with the other corners at 1.89 to 2.14.

The two far poles still lie close together (near 35 MHz at tt). Fits of the same stb responses
at higher order, which the measurement does not take, split them into a pair with a damping near
0.96 before the feed-forward capacitor was added. The damping row therefore rests on the
measurement's choice of fit order. The wake bench's damping_tail, fitted to the transient,
reads 0.93 to 0.96 at the four corners in the CI run of fe4f1a5.

Divider resistor extracted as a generic poly resistor
-----------------------------------------------------

A first one-unit test of the divider's layout ran Magic's ``drc check`` in the same session
before ``gds write``. LVS then reported a res_generic_po in the layout that the schematic does not
have. After the DRC check, ``gds write`` dropped the resistor marker layer (86/20), so the unit
was read back as plain poly. The layout scripts now write the GDS without a DRC check of their own
and leave DRC to sign-off.

False core-current dip after en_bias
------------------------------------

The startup bench read 3.4 uA at ss_cold one clock after en_bias, against 7.0 uA settled. The
bench read the bias supply current through vsense at one time point. vsense also carries the
current of the gate line's decoupling capacitor, and after each enable edge the trapezoidal rule
lets that current swing by several uA from one time step to the next. The core's own branches,
printed in a separate ss_cold run of the same deck, carried 8.8 uA at that instant, so the dip
was a reading of the ringing and not a stall of the core. No circuit was changed. The bench now
reads each sample as the mean over the 20 ns before it, and the least sample at ss_cold is
7.0 uA (startup bench of ``signoff run signoff/altrefbuffer.toml``, schematic).

Input pair in weak inversion costs loop gain
--------------------------------------------

The first pair (two units a side of pfet_01v8_lvt, w = 30 um, l = 2.5 um) ran at gm/Id of about
14 /V at tt, in moderate inversion, with a unity-gain frequency of 1.7 to 3.1 MHz. The pair now
has four units a side at w = 100 um (nf = 4), l = 0.5 um, and stb prints gm/Id of 22.3 /V at tt,
25.5 at ss_cold, 18.8 at ss_hot and 18.3 at ff_hot. The unity-gain frequency rose to 2.2 to
4.3 MHz, and wake-up at tt fell from 0.92 us to 0.83 us (the latter with the amplifier's
schematic and the divider extracted, ``signoff sim`` of the wake bench at tt). The short
channel lowers the first stage's output resistance, so the loop gain fell from 58 to 60 dB to
41.8 to 46.6 dB, and every row that rests on loop gain lost margin with it, though none was
lost:

- psrr_10k, worst at ss_hot: 64.5 dB with the first pair, 47.8 dB with the new one (row: at
  least 40 dB).
- output_error at tt over 30 samples: 0.97 % with the first pair, -1.00 % with the new one
  (row: within 1.5 %). The settled output at tt is 1.1979 V (output_level) against 1.1999 V
  with the first pair, so the mean of the samples moved down by about 0.17 %.
- damping, least: 1.59 with the first pair at ff_hot, 1.34 with the new one at ff_hot.

First-pair figures are from the CI run of fe4f1a5, new-pair figures from ``signoff run
signoff/altrefbuffer.toml`` at 76aaecd, both schematic. With the amplifier and divider extracted
the same rows read 46.8 dB, -1.14 % and 1.22 (README's results table). A cascode in the first
stage or a longer pair would win the loop gain back, at the cost of headroom at ss_cold and of
the gm/Id that the weak-inversion pair is for; neither was tried.

Drains on the outer strips of the drawn amplifier
-------------------------------------------------

The first full script of altref_amp contacted the even strips of every multi-finger device as
drains, which puts the drain on both outer strips. The schematic's junction areas (ad below as,
for example ad = 14.5 and as = 21.75 for a pair unit) assume drains on the inner strips, so the
extraction gave each drain the larger junction and each source the smaller one. The contact
rule in layout/altref_amp.tcl now puts drains on the odd, inner strips, and the switches and
charger wiring follow it.

Device probe lost on the extracted amplifier
--------------------------------------------

The stb bench read the pair's gm/Id from the operating point of xm1a inside the amplifier. The
extraction names its devices X0, X1 and so on, so on the extracted amplifier that probe names no
device and the figure could not be printed. The bench now holds a copy of one pair unit at the
pair's gate, source and drain voltages from the operating point and reads gm/Id from the copy,
which runs the same on the schematic and on the extraction.

Model slewing slow with C_K taken from the pair's gm
----------------------------------------------------

The first model bench took S from a copy of one pair unit (four units a side) and C_K as
S/omega_T. At tt it gave S = 107 uS, C_K = 2.50 pF and a slew rate of 3.86 V/us, and the model
settled in 0.497 us against 0.445 us for the transistors (settle_err_pct 11.8, inside the 15 %
row but with little margin). The drawn compensation is 2.19 pF, so the loop's own omega_T is
about 15 % below gm/Cc: near crossover the mirror's pole already takes part of the mirrored
half's current. The bench now reads C_K from copies of the compensation capacitors found in the
netlist as simulated (an ac run on the copies, parasitic capacitance from nc to out included)
and sets S = omega_T C_K. At tt that gives 4.41 V/us and 4.1 % (runs of ``signoff sim
signoff/altrefbuffer.toml model --corner tt``, altref_amp and altref_div extracted).

Model bench record too short under the core-resistor fault
----------------------------------------------------------

In the first CI run with the core_resistor fault, the model bench at ss_cold stopped with "has
not settled by the end of the record", so the row gave no value there and the fault did not
count as caught. With the core resistor four times as long, the bias gives a 2.5 uA tail, the
open-loop gain at that operating point is 6.6 and the model's slowest closed-loop pole is near
0.6 us, so neither output settles within 4.5 us of release. The bench now doubles its record, at
most twice, until both outputs have settled. Under the fault at ss_cold it then reads t_model
5.90 us and t_tran 3.18 us over a 9 us record (``signoff sim signoff/altrefbuffer.toml model
--corner ss_cold`` on a patched copy), and the clean circuit keeps its 4.5 us record.

Sequencer edge lost by the Icarus co-simulation
-----------------------------------------------

In ``.ci/run`` on a clean clone of 51adf03 the wake bench at tt gave no figure: VOUT never rose
and measure.wake found no slewing part. The circuits and deck were those of the CI run of
a0d367e, which passed. The two wake tables are equal to the last digit up to 1.35242 us. At
1.35260 us the passing run takes the time point of en_bias rising at count 1, and the failing
run has no such point, while en_amp and READY rise at their counts in both. So the sequencer's
en_bias edge never reached the circuit. Eleven reruns of the same deck outside signoff, eight of
them at once, all gave the passing result. ngspice's Icarus shim (ivlng) hands control between
ngspice and a VVP thread with condition variables and no predicate, so a wakeup out of turn can
let the two run together. That reading was taken from the shim's source and was not shown in a
debugger. The wake and sequencer benches now run the sequencer in Verilator, built by
benches/sequencer_lib.sh through ngspice's vlnggen, which steps the model in ngspice's own
thread. The wake bench at tt gives the same figures as before (t_wake 0.84271 us, ``signoff
sim signoff/altrefbuffer.toml wake --corner tt``), and the Icarus reset test is unchanged.

First stage out of saturation when hot
--------------------------------------

At fs, 1.62 V, 125 °C the pair of four w = 100 um, l = 0.5 um units a side had 78 mV from tail
to drain, in triode, and the stb bench gave a loop gain of 23 dB. The pair's source follows VREF
up by its |VGS|, which falls to about 0.34 V with fast PMOS in weak inversion at 125 °C, while the
drain sat at the regular-vt mirror's VGS of 0.63 to 0.67 V at every corner. Runs with an
operating-point dump of every amplifier device at that crossing ruled out the other suspects.
The off hold switch leaked 4e-19 A and the off charger switch 6e-11 A, both far below the pair's
gds. The second-stage load at l = 1 had a gds of 37 uS and the divider loads VOUT with 25 uS,
against 13 to 27 uS for M6, so the second stage alone gave about 25 dB.

The mirror, M6 and the charger's diode are now nfet_01v8_lvt, which holds nd at 0.51 to 0.57 V.
The pair keeps its 200 um2 a side at l = 2 um (one 25 um finger a unit), which lowers its gds to
0.17 uS a unit, and the load is 150 um at l = 1.5 um, with its series switch doubled to keep
its drop near 10 mV. With every analog block extracted the pair has at least 0.386 V across it
(fs_hot_low), the first stage gives 35.7 to 37.2 dB and the loop gain is 55.4 to 60.3 dB at the
five corners of signoff/altrefbuffer.toml (stb bench, ``signoff sim`` at each corner).

The load's length was the last choice. At l = 2 um a load of 200 um gave 0.5 to 1 dB more loop
gain, and one of 320 um 2 dB more at fs_hot_low, but their gate area on pgate slowed the bias
line. VOUT then led its slew at release by 0.102 V (200 um) and 0.11 V (320 um) at ss_cold with
the bias drawn, against the 0.1 V of release_lead. The 150 um load at l = 1.5 um gives 0.072 V
there (wake bench at the five corners). A replica charger diode of 10 fingers instead of 11,
which precharges M6 harder, moved that figure by only 0.002 V, so the lead is set by the gate
line's settling and not by the precharge level. The bias core was doubled afterwards (see "Bias
mirror without a common centroid"), which speeds the gate line as well and alone brought the
200 um load's lead to 0.029 V at ss_cold. The 150 um load was kept for its margin.

Ring straps of the power-down switches without metal1 enclosure
---------------------------------------------------------------

The first DRC of altref_pd found 28 errors of met1.4 (metal1 enclosure of mcon, 0.03 um) on the
straps over the guard-ring edges. Each strap's metal1 ended exactly where its mcon strip ended
on the side away from the rail, and in rings whose strip length is a whole number of contact
pitches the last contact lay flush with that end. The metal1 now runs 0.06 um past the mcon strip
at both ends, and ``signoff run signoff/altref_pd.toml`` passes with no DRC error.

Small-step runs stopped on a time step too small
------------------------------------------------

The small-step bench first ran with reltol = 1e-7, vntol = 1e-10 V and abstol = 1e-15 A, so
that the 2 uV band of 0.01% of its step could be read. The five corners ran, but copies of the
tt deck with 30 fF added to a node of the amplifier stopped on "timestep too small" at the
enable buffers' inputs, by the time the first enable rose. An absolute tolerance below 1 pA asks for more
than the solver can give at those nodes. The bench now runs with vntol = 1e-9 V and abstol =
1e-12 A, and every copy runs. The tt figures did not change in their fourth digit (0.1% in
256.3 ns, doublet of 0.819% at 1.880 MHz). The netlist copies of ``make small-step`` are run
with the .spiceinit that signoff wrote for the run, because without its HSPICE compatibility
mode the same extracted netlists gave a dominant pole about 1.5% apart.

Small-step mode fit split the dominant mode
-------------------------------------------

measure.small_step first fitted four exponential modes at every corner. At ff_hot the response
holds three, so the fit split the dominant mode into two at 6.69 and 6.83 MHz with amplitudes of
-375% and +209%, and reported a doublet of 0.025% at 1.44 MHz. The fit now takes the lowest
order from 2 to 6 that matches the error within 1 ppm of the step, and ff_hot reads a doublet
of 0.42% at 2.03 MHz.

Done latch set during the supply ramp with the core off
-------------------------------------------------------

In the startup bench's supply ramp at ss_cold, start follows VDDA from about 0.9 V, well before
the core can run, and the done latch fell into its set state at VDDA 0.89 V with the core still
off. The set latch turns off the starter switch xmst, so the core was raised only through the weak
sense path (xmsd) once the sense stack conducted near the top of the ramp. The core was working
0.85 us after the ramp's end, and the bench, which read the current one clock later, counted it as
started. Every pull-down of done_b now runs through a foot transistor (xmft) whose gate is the
core's ngate, so the latch can be neither set nor held while the core is off. An inverter on the
sense node drives a weak pull-up (xmclr) that clears the latch once the sense node reads the core
off and the foot has let go. The startup bench now prints core_start_us, the time from the ramp's
end to the last rise of the core current, averaged over 20 ns, through half its settled value, and
the project row core_start holds it within 1.0 us. With altref_bias extracted the core is working
before the ramp ends at all five corners, so core_start_us is 0 (``signoff sim
signoff/altrefbuffer.toml startup --corner CORNER``). The least core current over the 30 mismatch
samples at tt is 8.78 uA.

Split bias mirror in another model bin
--------------------------------------

The first drawn bias split xmp1 and xmp2 into halves of w = 2 um for an ABBA row. The kit's
pfet_01v8_lvt model changes bin at w = 3 um, so the halves needed 15 mV more gate drive than the
amplifier's w = 4 um units for the same current, and the amplifier's tail fell from 9.64 uA to
8.49 uA at tt (model bench, altref_amp, altref_div and altref_bias extracted). The mirror is now one
w = 4 um unit a side between dummies, and the tail is 9.64 uA again. A common centroid would need
two units a side, which doubles the core current.

Latch clear fighting a weak core
--------------------------------

The first clear was a strong pull-up driven from the sense node. With the core resistor at four
times its length the core runs at about a quarter of its current, and at ss_cold its ngate (0.59 V)
no longer holds the sense node low against the stack. The clear then fired, the starter kicked,
the latch set again, and the bias oscillated with a period of microseconds, so the model bench's
output never settled. The foot is now an lvt device (w = 2 um, l = 0.5 um) and the clear a long,
weak pfet (l = 4 um), so that a running core holds the latch against the clear and only a core
that is off lets it go. Under that fault the model bench then gave t_model 1.45 us at tt (from
``signoff sim signoff/altrefbuffer.toml model`` on a patched copy, altref_bias extracted). At
ss_cold the faulty amplifier barely regulates (VOUT 1.17 V at its operating point, M6's gate at
0.33 V), and the bench's open-loop run finds no unity crossing, so that corner gives no value.
With the resized amplifier and the doubled core of the next note, the fault gives 1.32 us at
ff_hot and 1.89 us at fs_hot_low, and no value at tt, ss_cold and ss_hot for the same reason.

Bias mirror without a common centroid
-------------------------------------

As first drawn, the bias had its PMOS mirror as one w = 4 um unit a side between dummies, which is
not a common centroid. Halving the units moved them into another pfet_01v8_lvt model bin and the
amplifier's tail fell from 9.64 uA to 8.49 uA at tt, so the core was doubled instead. The mirror
now has two w = 4 um units a side in a row D A B B A D, the NMOS pair has 8 diode units and 32
degenerated units in two point-symmetric rows, and the source resistor is 5.77 kohm. Its length is
24.4 um rather than half of 50 um because the contact heads keep their resistance. At 25 um the core
ran 2.7% under twice its current and the unity-gain frequency fell 1.8% at tt. Every unit keeps its
current density, so pgate and ngate stay where they were and the amplifier's currents do not move.

The figures below are from ``signoff sim signoff/altrefbuffer.toml BENCH --corner CORNER`` with
altref_amp, altref_div, altref_pd and altref_bias extracted, before and after the change.

=======================================  =========  =========  =================
Figure                                   Before     After      Bench and corner
=======================================  =========  =========  =================
core current (op_core_ua)                9.97 uA    19.85 uA   stb, tt
unity-gain frequency                     2.446 MHz  2.449 MHz  stb, tt
loop gain                                58.41 dB   58.41 dB   stb, tt
least phase margin                       86.79 deg  86.75 deg  stb, five corners
least damping                            1.252      1.246      stb, five corners
quiescent current, enabled               109.8 uA   119.7 uA   supply, tt
release lead                             0.102 V    0.029 V    wake, ss_cold
wake time                                1.137 us   1.200 us   wake, ss_cold
least core current, 30 mismatch samples  9.16 uA    18.11 uA   startup, tt
model settle time                        0.521 us   0.520 us   model, tt
=======================================  =========  =========  =================

The wake bench at ss_cold also gave a smaller VREF kick at en_bias (17.4 mV before, 13.6 mV after)
and a smaller VOUT step there (101 mV, 55 mV).

With the resistor drawn at four times its new length (the core_resistor fault on a patched copy),
the model bench gives t_model 1.32 us at ff_hot (1.36 us before the change) and 1.89 us at
fs_hot_low. At tt, ss_cold and ss_hot its open-loop run finds no unity crossing, as it did at tt
before the change, so those corners give no value.

Core resistor fault that stops the loop
---------------------------------------

With the bias drawn, the core_resistor fault drew the source resistor at four times its length.
In the CI run of 2064219 signoff did not count it as caught, because the model bench gave no
figure at tt, ss_cold and ss_hot: the core then carries so little current that the second-stage
load no longer supplies the divider's 30 uA, M6 is cut off, and the amplifier has no loop gain
for the bench to take parameters from ("the loop gain does not cross 1 in the swept band"). At
ff_hot and fs_hot_low the row missed (1.32 us and 1.89 us) but a row with runs that give no value
is an error and not a catch. At three times the length tt and ss_cold still gave no value. At
twice the length every corner gives a figure and model_settle_time misses at ss_cold (1.93 us)
and ss_hot (1.15 us), with 0.96 us at tt, 0.58 us at ff_hot and 0.61 us at fs_hot_low, from
``signoff sim signoff/altrefbuffer.toml model`` on patched copies. The fault now draws the
resistor at twice its length, which is still a slip a designer can make and still moves the
model's figures with the transistors'.

Model bench read a pair unit that no longer exists
--------------------------------------------------

The model bench held a copy of the first cut's pair unit (w = 100 um, l = 0.5 um, nf = 4) and of
the schematic's tail device at the circuit's terminal voltages, so its pair_gm_us read 3506 uS at
fs_hot_low against 97.6 uS for today's four w = 25 um, l = 2 um units a side, and its I_M came
from a single w = 8 um, nf = 2 device where the extraction has two w = 4 um fingers with other
diffusion areas. The bench now finds the pair units (gate on inp, a terminal on tail) and the
tail fingers (gate on pgate, between vdda and tsrc) in the netlist as simulated, counts the units
a side and reads the devices themselves. At tt its gm/Id of 17.18 /V equals the stb bench's
pair_gm_over_id. I_M moved by 1.1% at ss_cold and 0.8% at fs_hot_low, which moved
settle_err_pct from 3.57% to 4.12% at ss_cold and from 14.13% to 13.78% at fs_hot_low before
any other change. The figures are from ``signoff sim`` of the model bench at five corners at
c5af00e and at bfcfba2 (the latter with the model's hold and the new fit switched off) and of
the stb bench at tt, every analog block extracted.

Model held at 0 V although vhold was set
----------------------------------------

After vhold was added to model/altref_amp.va, the model bench still started the model from
0 V, because build/altref_amp.osdi had not been compiled again and ngspice takes an unknown
parameter on an OSDI model without a warning. ``make model`` compiles it. The bench now fails
when the model's VOUT just before release is not vhold.

Bias starter as one series path
-------------------------------

The starter's latch switch xmst is a strong device in parallel with the weak kick xmsd, so pgate
is pulled down hard until the done latch sets. ``signoff sim signoff/altrefbuffer.toml startup``
at 6bc53ae with the starter as drawn at c5af00e, every analog block extracted, gives a
core_at_bias_ratio of 1.79 (tt), 2.06 (ss_cold), 2.21 (ss_hot), 1.60 (ff_hot) and 1.81
(fs_hot_low). A series path from pgate through the kick, the latch switch and the enable to vss
was tried and not kept.

With the kick at its old size (w = 0.42 um, l = 8 um) the done latch never set at tt. The trip
node rose, but xmset could not pull done_b below 1.6 V against the keeper xmkp, because its path
runs through xmft, whose gate is ngate. At the settled core ngate is 0.594 V and the latch needs
0.653 V with xmkp at l = 1 um. The parallel starter only sets the latch because it drives ngate
past that level. With the latch clear the detector and the keeper fight drew 25.3 uA in the
settled state against 19.9 uA, and the core reached 0.13 of its settled current at en_bias. With
xmkp at l = 4 um a DC sweep of xmset, xmft and xmkp puts the latch threshold at an ngate of
0.563 V (tt), 0.603 V (ss_cold), 0.510 V (ss_hot), 0.513 V (ff_hot) and 0.535 V (fs_hot_low),
31 to 40 mV under the settled ngate at each corner, and the latch then sets.

Sizing the kick did not bring the core current at en_bias within 0.8 to 1.2 of its settled value.
The table gives the ratio over the five corners for three kick lengths at w = 0.42 um, with xmkp
at l = 4 um.

==========  ================
Kick l      Ratio at en_bias
==========  ================
2.5 um      0.33 to 2.19
3 um        0.26 to 1.55
3.5 um      0.21 to 1.07
==========  ================

pgate must fall 0.5 to 0.8 V across about 1.1 pF before the mirror conducts, ngate (about 1.4 pF)
lags it, and the landing detector only trips once the core has passed its settled current, which
takes some 30 ns at ss_cold. A kick fast enough for the slow corners drives pgate well past its
settled level at tt and ff_hot, and a slower one has not started the core at ss_hot and
fs_hot_low. An lvt xmsn, which drops the sense node sooner, gave 1.4 to 2.4 at tt and ss_cold.
A pfet pushing current into ngate until the latch set gave 0.79 to 1.20, but at ss_cold and ss_hot
the figure came from the push's own supply current while pgate was still 130 to 200 mV above its
settled level. These figures are from ngspice runs of the startup deck as ``signoff sim`` wrote it
at c5af00e, with the schematic bias in place of its extraction and the other blocks extracted.

The series path was drawn with the kick at l = 3 um and passed DRC and LVS. At 1c46edd, every
analog block extracted, ``signoff sim`` gave the figures below and failed release_lead at
ss_cold (0.173 V against 0.1 V). With the kick at l = 2.5 um release_lead at ss_cold was 0.193 V.
The starter was therefore left as drawn at c5af00e and the core_at_bias row is unmet.

============  ==================  =============  =================  ===============
Corner        core_at_bias_ratio  core_start_us  core_start_vdda_v  release_lead_v
============  ==================  =============  =================  ===============
tt            0.871               0              1.711              0.067
ss_cold       0.561               0.84           1.626              0.173
ss_hot        0.249               0              1.482              -0.019
ff_hot        1.241               0              0.708              0.020
fs_hot_low    0.354               0              0.688              0.028
============  ==================  =============  =================  ===============

The series path also starts the core later in the supply ramp at tt and ss_hot. During the ramp
the sense node only reaches 0.45 to 0.57 V against xmsn's leakage, which cannot open xmsd through
two more devices in series, while the parallel xmst is driven by done_b near VDDA. A cure needs a
stop for the kick that follows pgate itself or a landing detector that trips before the settled
current, and neither has been designed.

A landing detector that trips earlier was tried next, with the parallel starter as drawn. The
detector's copy xmmb was widened from w = 1 um to 1.5, 2 and 2.5 um against the four diode units
of xmma, so that trip rises while the degenerated unit still carries more of the diode unit's
current. The core at en_bias stayed at 1.43 to 1.79 of its settled current at w = 2.5 um against
1.44 to 1.79 at w = 1 um (``signoff sim`` of the startup bench at the five corners with every
block from its schematic, scratch configurations not kept). The overshoot is therefore not the
detector's delay. It is the gate line already driven far past its settled level when the latch
sets, and the core's own loop takes longer than a clock to bring it back. The copy stays at
w = 1 um.

Output noise over its row at ss_hot
-----------------------------------

With every block extracted, the noise bench gave 100.56 nV/rtHz at 10 kHz at ss_hot, over the
100 nV/rtHz of output_noise_10k, and 79.3 to 92.5 nV/rtHz at the other corners. At 10 kHz the
mirror (M3 and M4) made 56.4% of the output noise power, 40.0% as thermal noise and 16.4% as
flicker, and the input pair 24.6%. The mirror's thermal noise follows its gm, and its flicker
noise its gm squared over its gate area.

The mirror units went from w = 2.5 um, l = 3 um to w = 2.5 um, l = 4 um. The lower W/L cuts the
mirror's gm and the longer gate adds area, so at ss_hot its thermal power fell 8% and its flicker
power 23%, and the mirror now makes 53.0% of the output noise power. The units were also tried
at w = 2 um, l = 4 um, which gave nearly the same noise. There the mirror's higher VGS put nd
33 to 52 mV above n1, against 19 to 27 mV at w = 2.5 um and at most 9.4 mV before. The charger
holds nd at n1's level, so VOUT stepped further at release and release_lead reached -0.089 V at
fs_hot_low. The wider unit costs 0.021 of damping at ff_hot against the narrower one.

The drawn mirror keeps its common centroid and end dummies in rows 6 um longer, and the block's
area is 10691 um² in ``signoff run signoff/altref_amp.toml``, which passes.

The figures below are from ``signoff sim signoff/altrefbuffer.toml stb psrr noise --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot_low`` and the wake bench at the same corners, with altref_amp,
altref_div, altref_pd and altref_bias extracted, before the change, at w = 2 um and after it. The
noise shares are from the same noise runs at ss_hot, and the n1 to nd gaps from the stb
benches' operating points.

====================================  =========  ===============  =========  ================
Figure                                Before     w = 2, l = 4     After      Bench and corner
====================================  =========  ===============  =========  ================
output noise at 10 kHz (nV/rtHz)      100.56     97.05            96.93      noise, ss_hot
output noise, 10 Hz to 10 MHz (uV)    185.64     177.95           181.90     noise, highest
least damping                         1.256      1.163            1.142      stb, ff_hot
least phase margin (deg)              86.95      85.83            85.51      stb, fs_hot_low
least loop gain (dB)                  55.355     56.143           55.930     stb, ss_cold
least pair VSD (V)                    0.386      0.337            0.363      stb, fs_hot_low
least PSRR at 10 kHz (dB)             64.53      60.31            63.04      psrr, fs_hot_low
release lead (V)                      0.0037     -0.0891          -0.0500    wake, fs_hot_low
====================================  =========  ===============  =========  ================

The lower mirror pole also moves the cc_quarter fault. With one Cc unit drawn the stb bench now
gives 59.18 deg at ff_hot and 59.73 deg at fs_hot_low (67.4 to 71.6 deg elsewhere), so
phase_margin catches cc_quarter_phase_margin and its row left signoff/pending. These figures and
the fault's damping of 0.369 to 0.568 are from ``signoff run -j 2 signoff/altrefbuffer.toml --only
faults`` with every block extracted, in which charger_off still gives release_lead 0.132 V at
ss_cold.

Input pair called weak inversion
--------------------------------

The netlist and the datasheet called the input pair weak inversion after the resize for
headroom, which had taken it into moderate inversion. The stb bench now sweeps a copy of one
pair unit at the pair's own VSD and temperature down to 10 pA, and prints pair_wi_ratio, its
gm/Id at the operating point over the largest it reaches. With every analog block extracted it
is 0.57 to 0.68 over the five corners (``signoff run signoff/altrefbuffer.toml`` at 4f4ac20).
The documents state that level, and the row pair_weak_inversion (at least 0.8) is pending as out
of reach, with the analysis in the datasheet's section on the input pair.

Crossings counted pending rows as misses
----------------------------------------

The first ``make crossings`` on the resized mirror reported a miss at every crossing for the stb
and startup benches, because signoff sim exits with 1 while pair_weak_inversion or core_at_bias
is missed, and both are pending. Its first line also read "with uncommitted changes", because
the run rewrites corners/crossings.toml, which is tracked. corners/crossings.py now reads
signoff/pending, prints a pending row as pending and counts it as no miss, and leaves its own
configuration out of the check for uncommitted changes. The record was then made again at
ef5e29e with no miss.

Wake plot would have read the discharged output
-----------------------------------------------

Once the wake bench took EN low after settling, measure/plot.py (``make wake``) still took the
settled output as VOUT's last point, which is then discharged to 0 V, so its 0.1% band would
have been drawn at 0 V. It now reads the settled output over the 0.2 us before EN falls. The
fault was found on reading the script after the bench change, before any plot was committed.

Tap switch over 1 kΩ at ss_cold
-------------------------------

The first cut of the two-tap divider used tap switches of w = 4 um, l = 0.15 um, which the plan
put at 0.3 to 0.4 kΩ. A copy held at the inverting input's 0.6 V with its gate on VDDA gave
1.02 kΩ at ss_cold, over the 1 kΩ that the divider's pole allows, because at 1.62 V and -40 °C
the switch's threshold, raised by 0.6 V of source above its body, leaves it about 0.2 V of
overdrive. The switches were widened to w = 10 um (two fingers), which gives 0.35 kΩ at ss_cold
and 0.16 kΩ at ff_hot (stb bench, schematic). The stb bench now prints tap_switch_kohm at every
corner and the project row tap_switch_resistance holds it.

Level change timed from the later control
-----------------------------------------

The first level-change measurement timed each change from lvl, the 0.9 V tap's control. On a
change back to 1.2 V lvl_b rises one inverter delay before lvl falls, so the 1.2 V tap's switch
was already closing and VOUT had left 0.9 V before that edge. The window of the change to 0.9 V
ends at the edge, so the measurement found VOUT outside the band at its end and stopped (wake
bench at tt, schematic). Each change is now timed from the level select at the analog top's sel pin,
which leads both controls.

Old GDS kept after a failed layout run
--------------------------------------

A Tcl error in layout/altref_macro.tcl (the routed sequencer's DEF was missing) left Magic's
exit status at 0, and the GDS from an earlier run passed the Makefile's size check, so ``make
layout`` reported success with a stale top cell. The rule now deletes the GDS before Magic runs,
so a run that writes nothing fails.

Sequencer placed by its painted outline
---------------------------------------

The first top script placed the routed sequencer by the box that Magic's ``select top cell``
gives, which spans only its paint (y from 5.2 to 54.64 um) and not its 60 um die, so the VDDD
strap crossed a VSS stripe. Every block is now placed by its origin, with its outline read for
the spacing alone, and LVS of altref_macro holds the supplies apart.

Noise contributors lost behind the analog top
---------------------------------------------

Once every bench instanced the analog top instead of the four blocks, ngspice named each noise
source inside xtop (xtop.xamp.x0), and measure.noise looked for it as xamp.x0 in the cells
netlist and stopped. The first CI run of the whole macro failed output_noise_10k at every corner
on it. The noise figures drop the top's instance from each source's path, and the unit tests
name their sources as the benches do.

Flow's pin step without klayout in the environment
--------------------------------------------------

flow/views.py imports klayout's Python module. Under make the project's virtual environment
comes first on PATH, and it had no klayout, so the flow would have stopped in CI, where
PYTHON_EXE is not set. This was found before the CI run, by importing the module with the
environment's Python. klayout is now in requirements.txt.

Record lines that lost their first figure
-----------------------------------------

The first cut of ``make en-low`` split each ``signoff sim`` line at its commas and then cut
everything after the corner's colon from the first piece, which dropped the first figure of the
line (t_wake_us) from records/en_low.log. It was seen on reading the record before it was
committed. Both new record targets now break the line after the colon first, and the record was
written again from the same simulation log.

Loop gain read with the wrong sign of the current ratio
-------------------------------------------------------

The stb bench opens the loop with a voltage source from the divider tap to the inverting input
and injects its AC current into the tap, so i(vprobe) flows on into the inverting input and the
rest into the divider. The deck took the current loop gain of the double injection as
-(1 - i(vprobe))/i(vprobe), with a minus sign too many. At low frequency the inverting input
draws almost no current and the result is the voltage loop gain either way, so the loop gain row
was right, but near crossover both gain and phase were wrong. A loop of known margin, an
amplifier of gain -1000 with a pole at 1 kHz driving 1 pF through 20 kΩ (82.95 deg), read 94.93
deg through the deck's lines. The current loop gain is now (1 - i(vprobe))/i(vprobe), and the
same loop reads 82.95 deg in test_probe_reads_the_margin_of_a_known_loop, which runs the bench's
own probe and loop-gain lines. At the five corners the phase margin is now 76.56 to 82.23 deg
where the deck read 86.21 to 88.97 deg, and the gain margin 29.6 to 34.6 dB where it read 16.4
to 21.4 dB (``make signoff`` in a clone of commit 4a0a69f, every analog block extracted).
With one Cc unit the phase margin is now 40.8 to 57.1 deg, so phase_margin catches
cc_quarter_phase_margin. The phase margins, unity-gain frequencies and gain margins in the
earlier notes of this document were read before the fix, and their phase margins are about 6 to
10 degrees high.

Macro wake bench past its time-out
----------------------------------

A clean-clone run of ``.ci/run`` stopped the macro's wake bench at tt after its 20 minutes, so
wake_time of signoff/altref_macro.toml had no value there and the configuration failed. The
bench simulates the whole extracted macro with the sequencer from its transistors. Its five
corners start together, and in that run the other four took 17.5 to 19 minutes. Alone at tt it
took 12.4 minutes (``signoff sim signoff/altref_macro.toml wake --corner tt``). Its time-out is
now 40 minutes, and the bench and its rows are unchanged.

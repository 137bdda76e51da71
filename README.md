# altrefbuffer

altrefbuffer is a power-down reference buffer hard macro on SKY130. It takes a 0.6 V reference
through up to 10 kΩ, applies a non-inverting gain of 2 and holds 1.2 V on a 2 pF sampling
capacitance. From EN rising it is within 0.1% of its settled output in 2 us, from 1.62 V to 1.98 V
and -40 °C to 125 °C. The amplifier is a pole-splitting Miller two-stage with a nulling resistor,
designed slew-then-settle: after release it slews at I_M/Cc, then settles as a linear loop whose
dominant closed-loop pole pair is held at a damping of 1 or more at every corner.

```
 VDDD                                       VDDA
 CLK ──┐                                    VREF ──10k──►(+)
 EN ───┤ altref_seq   en_start ─►┌───────────┐        altref_amp ──┬──► VOUT (2 pF)
       │ (sync, count) en_bias ─►│ altref_pd │ park, ┌──►(-)        │
 READY◄┘               en_amp  ─►│           ├──────►│              │
                                 └─────┬─────┘ hold  │  altref_div ◄┘
                                       │ start       └── tap
                                 ┌─────▼──────┐ pgate
                                 │ altref_bias├──────────► tail, load, charger
                                 └────────────┘
```

| Block | Source | Contents |
|---|---|---|
| altref_bias | circuits/altref_bias.spice | beta multiplier (K = 4, res_high_po source resistor), start-up with a landing detector and a done latch, gate line decoupled to VDDA |
| altref_amp | circuits/altref_amp.spice, drawn in layout/altref_amp.tcl | pfet_01v8_lvt input pair of four units a side in weak inversion, NMOS mirror of four units a side, NMOS second stage with a 110 uA PMOS load, Cc of four 0.53 pF cap_mim_m3_1 units with Rz (res_high_po), series switches in the tail and load, the hold switch and the replica charger of the first-stage output |
| altref_div | circuits/altref_div.spice, drawn in layout/altref_div.tcl | two strings of four 5 kΩ res_high_po units, interleaved with end dummies, and a 0.13 pF feed-forward capacitor across the upper string |
| altref_pd | circuits/altref_pd.spice | VDDA-level enable buffers, charger timing, gate-line parks and the VOUT discharge |
| altref_top | circuits/altref_top.sch | xschem top joining the four blocks, netlisted to build/altref_top.spice |
| altref_seq | rtl/altref_seq.sv | two-flop synchroniser, counter held at 20, registered en_start, en_bias, en_amp and READY, all reset by EN low |

The series switches, the hold switch and the charger sit in altref_amp beside the devices they
switch, so that the drawn amplifier keeps their wiring short; altref_pd only drives them.

## Setting up

```
make wake     # builds everything, runs the typical wake-up and writes doc/wake_tt.png
make check    # pytest, the Icarus test, then signoff run on each configuration and signoff/pending
```

Both need ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Python 3 and the SKY130 kit under PDK_ROOT, and `signoff`,
the project's sign-off command, which the project needs and does not contain. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending. `.ci/run` is what CI runs: it installs the Debian
packages of the tools it misses and stops with the tool's name where no package serves one (Magic,
signoff, OpenROAD and its flow scripts).

![wake-up at tt](doc/wake_tt.png)

The plot is `make wake`: the wake bench at tt with altref_amp and altref_div extracted. VOUT
steps to about 0.07 V when en_bias closes the load switch and rests near 0.03 V until en_amp
releases the amplifier; the release_lead row holds what VOUT gains beyond slewing after that.

## Loop design

The loop runs at a feedback factor β of 0.5 into 2 pF. The input pair carries 5 uA a side and
runs in weak inversion (gm/Id of 22.3 /V at tt, 18.3 to 25.5 /V over the corners, printed by the
stb bench as pair_gm_over_id), so gm1 is close to the most that the tail current can give. Cc of
2.1 pF sets the slew rate I_M/Cc near 4.8 V/us for the 10 uA tail at tt (4.0 V/us measured by
the wake bench), and with gm1 it sets the loop's unity-gain frequency, close to β·fT: 2.1 MHz
at ss_cold to 4.0 MHz at ff_hot (stb bench, both blocks extracted). The second-lowest closed-loop pole lies at 18 to 25 MHz, four to seven
times the lowest (doc/stb_poles.log). The nulling resistor of 1.7 kΩ is 1.6/gm2 at ss_cold and
more elsewhere; a larger one split the far poles into a complex pair. The divider's 10 kΩ with
the pair's 0.4 pF of gate capacitance at the tap makes a pole near 40 MHz, and the 0.13 pF
feed-forward capacitor across the upper string adds a zero near 61 MHz that partly cancels it
(both figures from the element values, not from a simulation). The tail keeps 0.42 V of
source-drain voltage at ss_cold (stb figure tail_vsd_v).

The weak-inversion pair at l = 0.5 um costs loop gain: 41.8 to 46.4 dB, against 58 to 60 dB with
the first, longer pair. The supply rejection at 10 kHz and the untrimmed output error lost margin
with it, and doc/failures.rst gives the figures of both pairs.

## Damping and the pole record

The damping row is fitted by `measure.poles` to the closed-loop response from the non-inverting
input: the lowest order from (2,0) to (6,3) that reproduces it, doublets within 1% cancelled, and
the pair that holds the lowest pole. `make stb-poles` writes doc/stb_poles.log, the poles and
zeros at every order from (2,0) to (6,4) at the four corners (generated, outside CI, with both
blocks extracted). In that record the two lowest poles are real at every order at ss_cold,
ss_hot and ff_hot (2.8 and 18 to 19 MHz at ss_cold, 6.3 and 23 to 25 MHz at ff_hot). At tt they
are real (4.3 and 21.7 to 23.7 MHz) at every order but the highest: the (6,4) fit reads the
lowest pole as a pair at 4.59 MHz with a damping of 0.999, with a zero at 4.98 MHz beside it, a
pole-zero doublet 8% apart that the 1% rule does not cancel. That reading is just under the
row's limit of 1, and it improves the fit's error only from 0.027% to 0.014%. Whether the
doublet is in the circuit or in the fit was not simulated apart. Above about 40 MHz the fits
move, turn complex or cross into the right half-plane from one order to the next, so nothing
is read from them there. The damping row therefore rests on the measurement's choice of order
up to (6,3).

The wake bench also prints damping_tail. It is a two-pole model fitted to the tail of the
transient, which has one dominant real pole, so it is a fit figure and not a reading of the
damping row.

## Layout

altref_amp and altref_div are drawn by short Magic Tcl scripts in layout/, which place the kit's
device generators (`magic::gencell`) and draw every wire by hand. `make layout` runs them in
batch Magic and writes build/gds/. `make layout-png` draws the pictures below with KLayout
(layout/render.py); they are generated and committed with that generator.

- altref_amp (9300.5 um²): the input pair as a common centroid, ABBA over BAAB, with a dummy at
  each row end; the mirror the same way beside it; Cc as a 2 × 2 array of equal units; every
  port labelled on metal in the top cell.
- altref_div (1261.3 um²): the ten units interdigitated in the netlist's order (dummy a b b a a
  b b a dummy) at one pitch, inside one guard ring and one VSS frame, so that both strings see
  the same surroundings, with the feed-forward capacitor above the row.

Areas are the `figures:` lines of `signoff run signoff/altref_amp.toml` and
`signoff/altref_div.toml`. Both pass DRC in the kit's KLayout deck and in Magic's full rules,
LVS and capacitance-only extraction. signoff/altrefbuffer.toml simulates both blocks from their
extraction at every corner; altref_pd and altref_bias are simulated from their schematics.

| altref_amp | altref_div |
|---|---|
| ![altref_amp](doc/altref_amp_layout.png) | ![altref_div](doc/altref_div_layout.png) |

## Sequence

| Output | High from | Releases |
|---|---|---|
| en_start | count 0 | the core's gates, the start-up |
| en_bias | count 1 | the tail and load switches, the charger of the held first-stage output |
| en_amp | count 2 | the first-stage output and VOUT |
| READY | count 20 | nothing (a flag) |

EN low returns every output to 0 without a clock. A counter state above 20 goes to 20 in one clock.

The bias's start-up compares one diode unit against one degenerated unit to decide that the core
has landed, and a done latch then turns the start-up off. A mismatch draw could trip that latch
early and stall the core, so the project row bias_startup_mismatch holds the least core current
at 1 uA or more over 30 fixed-seed mismatch samples at tt.

## Results

The table is the signoff table (build/signoff/altrefbuffer/spec/table.md) of `.ci/run` on a
clean clone of commit f9028bf with an empty HOME, run on 2026-12-25; CI printed a time of 575 s
while `make crossings` shared the machine. In every analog row altref_amp and altref_div are
simulated from their extraction (capacitance only) and altref_pd, altref_bias and the enable
buffers from their schematics, at tt, ss_cold, ss_hot and ff_hot; signoff labels such a mix "on
the schematic", and the Netlist column names what was extracted. Rows marked not measured are
on signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| EN rising to the last exit from 0.1% of the settled output, 2 pF load | at most 2 | 1.1234 | us | ss_cold | 0.67197 | 1.1234 | met | altref_amp, altref_div extracted |
| peak above the settled output during wake-up | at most 0.5 | 4.8286e-05 | % | ss_hot | 1.7564e-05 | 4.8286e-05 | met | altref_amp, altref_div extracted |
| loop phase margin at feedback factor 0.5 with 2 pF | at least 60 | 88.688 | deg | ff_hot | 88.688 | 90.082 | met | altref_amp, altref_div extracted |
| analog supply to output at 10 kHz, closed loop | at least 40 | 46.824 | dB | ss_hot | 46.824 | 55.569 | met | altref_amp, altref_div extracted |
| output against 1.2 V with an ideal 0.6 V reference, no trim | at least -1.5, at most 1.5 | -1.1436 | % | tt, 3sigma of 30 samples | -1.1436 | 0.66907 | met | altref_amp, altref_div extracted |
| analog supply current, enabled and settled | at most 250 | 123.75 | uA | tt | 123.75 | 123.75 | met | altref_amp, altref_div extracted |
| analog supply current with EN low | at most 1 | 0.20902 | uA | ff_hot | 0.20902 | 0.20902 | met | altref_amp, altref_div extracted |
| analog supply to output at 1 MHz, closed loop | at least 20 | 34.416 | dB | ss_cold | 34.416 | 40.767 | met (stretch) | altref_amp, altref_div extracted |
| EN rising to the last exit from 0.1% of the settled output | at most 1 | 0.84285 | us | tt | 0.84285 | 0.84285 | met (stretch) | altref_amp, altref_div extracted |
| closed-loop damping ratio at feedback factor 0.5 with 2 pF | at least 1 | 1.2206 |  | ff_hot | 1.2206 | 1.4971 | met | altref_amp, altref_div extracted |
| settled output after wake-up, whole buffer with its sequencer | at least 1.182, at most 1.218 | 1.198 | V | tt | 1.198 | 1.198 | met | altref_amp, altref_div extracted |
| settled output after wake-up, whole buffer with its sequencer | at least 1.182, at most 1.218 | 1.1972 | V | ss_cold | 1.1972 | 1.1995 | met | altref_amp, altref_div extracted |
| least core current after a supply ramp and after a re-enable | at least 1 | 7.0194 | uA | ss_cold | 7.0194 | 15.034 | met | altref_amp, altref_div extracted |
| 0.1% settling after amplifier release, model against transistors at the same corner | at most 15 |  | % |  |  |  | not measured | none yet |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured | none yet |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | Icarus |
| flow_setup_slow | at least 0 |  | ns |  |  |  | not measured | none yet |
| flow_hold_slow | at least 0 |  | ns |  |  |  | not measured | none yet |
| flow_setup_fast | at least 0 |  | ns |  |  |  | not measured | none yet |
| flow_hold_fast | at least 0 |  | ns |  |  |  | not measured | none yet |
| detailed-route violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured | none yet |
| output step at amplifier release beyond slewing from the held level, which the model assumes | at least -0.1, at most 0.1 | -0.043983 | V | ff_hot | -0.043983 | 0.032785 | met | altref_amp, altref_div extracted |
| least core current after a supply ramp and after a re-enable, every mismatch sample | at least 1 | 7.9307 | uA | tt sample 20 | 7.9307 | 11.244 | met | altref_amp, altref_div extracted |

The same CI run signed off altref_amp and altref_div from their extraction, each on its own
configuration with the other blocks from their schematics: phase margin 88.8 to 90.2 degrees
for altref_amp and damping 1.17 (ff_hot) to 1.69 (ss_cold) for altref_div. Against the
amplifier's schematic with the divider extracted, extraction moved the tt stb figures from
3.18 MHz to 2.98 MHz of unity-gain frequency, 90.0 to 89.1 degrees of phase margin and 1.53 to
1.36 of damping (`signoff sim` of the stb bench at tt on each netlist); the operating point did
not move (VOUT 1.1979 V on both).

The wake bench's slew rate is 4.0 V/us at tt, 2.3 V/us at ss_cold and 7.8 V/us at ff_hot, and
its damping_tail reads 0.89 to 0.91 (post logs of the same run; see "Damping and the pole
record" for what damping_tail is).

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the 14 crossings of
corners/crossings.toml that the specification's ranges allow: ff at -40 °C, ff at 125 °C and
1.62 V, ss at 1.98 V, sf and fs at 27 °C and at both temperature ends, ss with resistors and
capacitors low and ff with them high, and VDDD 0.1 V above VDDA at ss_cold and 0.1 V below it at
ff_hot. stb judges the loop, supply the power-down, startup the bias, and wake the whole buffer
once at the slowest crossing. doc/crossings.log is its output, with altref_amp and altref_div
extracted, and it records no miss. The least figures there are a phase margin of 86.8 degrees
and a damping of 1.22 (ss_cold with resistors and capacitors low, and ff_hot with VDDD low), a
power-down current of 0.251 uA (fs at 125 °C), a core current of 7.0 uA, and a wake-up of
1.124 us at ss_cold with VDDD high.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| wake | benches/wake.sp, post `measure.wake` | whole macro with the sequencer in d_cosim, EN rising 5 ns after a CLK edge |
| stb | benches/stb.sp, post `measure.stb` | leaf blocks with Tian's probe between the divider tap and the inverting input, then the closed-loop response from the non-inverting input; a copy of one pair unit at the pair's terminal voltages gives pair_gm_over_id on either netlist |
| psrr | benches/psrr.sp | leaf blocks, enables high, AC on VDDA (`--at hold_core=1` holds en_start low) |
| supply, outerr | benches/enable.sp | EN low, then the enables stepped high, ideal 0.6 V (outerr with 30 mismatch samples) |
| startup | benches/startup.sp | VDDA ramped with en_start high, each release step, then a re-enable; each core-current sample is the mean over the 20 ns before it |
| logic | benches/logic.sh | the Icarus reset and sequence test, tests/rtl/altref_seq_tb.sv |
| flow | flow/run.sh | the sequencer from RTL to GDS in OpenROAD-flow-scripts on sky130_fd_sc_hd at 10 MHz, then its slack on the final layout at the slow and the fast Liberty corner in turn, with 5% derates |

Every bench feeds VREF through 10 kΩ, CLK and EN through 50 Ω with 1 ns edges, and loads VOUT
with 2 pF. The transient benches add 10 mV of 10 kHz ripple to VDDA. The AC benches print the
core current and VOUT of their operating point, and print no AC figure unless VOUT is within 1.5%
of 1.2 V. The wake bench's release_lead_v is the part of the step that VOUT makes beyond slewing
at the measured rate from release. The project's own row release_lead holds it within 0.1 V,
because the model assumes a slew from the held level.

Runs outside CI, each recorded in doc/ with its generator named in its first line:
`make crossings` (doc/crossings.log), `make stb-poles` (doc/stb_poles.log),
`make psrr-core-off` (doc/psrr_core_held_off.log), `make layout-png` (the layout pictures) and
`make flow-png` (doc/altref_seq_layout.png, the routed sequencer from the flow's final GDS).

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy, never to the product.
Faults in a drawn block patch its layout script and rebuild it with `make layout`.

| Fault | Patch on | Must fail |
|---|---|---|
| cc_quarter_damping, cc_quarter_phase_margin | layout/altref_amp.tcl, one of the four Cc units drawn | damping; phase_margin |
| charger_off | layout/altref_amp.tcl, the charger's join switch gated by VSS | release_lead |
| div_unit_crossed | layout/altref_div.tcl, one unit wired into the other string | lvs of altref_div |
| ready_at_19 | rtl/altref_seq.sv | the Icarus test |

In the CI run above cc_quarter_damping is caught (damping 0.36 to 0.50), charger_off is caught
(release_lead 0.116 V at tt and 0.158 V at ss_cold and ss_hot, against 0.018 V at ff_hot),
div_unit_crossed fails lvs and ready_at_19 fails the Icarus test. cc_quarter_phase_margin is
not caught: with one Cc unit the phase margin is 61.8 degrees at ff_hot and 66.7 to 72.3 degrees
elsewhere, above the 60 degree row, and the fault stays on signoff/pending with that figure.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. At present the Verilog-A
model and its bench, the self-checking bench around the model, the
datasheet and the planted fault in the core resistor are not built.

Design failures met so far are in doc/failures.rst, and the review cases in doc/design_review.rst.

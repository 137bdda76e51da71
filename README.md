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
| altref_amp | circuits/altref_amp.spice | pfet_01v8_lvt input pair, NMOS mirror, NMOS second stage with a 110 uA PMOS load, Cc of 2 pF (cap_mim_m3_1) with Rz (res_high_po), series switches in the tail and load, the hold switch and the replica charger of the first-stage output |
| altref_div | circuits/altref_div.spice | two strings of four 5 kΩ res_high_po units, interleaved with end dummies, and a 0.13 pF feed-forward capacitor across the upper string |
| altref_pd | circuits/altref_pd.spice | VDDA-level enable buffers, charger timing, gate-line parks and the VOUT discharge |
| altref_top | circuits/altref_top.sch | xschem top joining the four blocks, netlisted to build/altref_top.spice |
| altref_seq | rtl/altref_seq.sv | two-flop synchroniser, counter held at 20, registered en_start, en_bias, en_amp and READY, all reset by EN low |

The series switches, the hold switch and the charger sit in altref_amp beside the devices they
switch, and altref_pd drives them. The plan's altref_pd also held those switches.

## Setting up

```
make wake     # builds everything, runs the typical wake-up and writes doc/wake_tt.png
make check    # pytest, the Icarus test, then signoff run on each configuration and signoff/pending
```

Both need ngspice, xschem, Icarus Verilog, Python 3 and the SKY130 kit under PDK_ROOT, and
`signoff`, the project's sign-off command. The last line of `signoff run` is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
`.ci/run` is what CI runs.

![wake-up at tt](doc/wake_tt.png)

## Sequence

| Output | High from | Releases |
|---|---|---|
| en_start | count 0 | the core's gates, the start-up |
| en_bias | count 1 | the tail and load switches, the charger of the held first-stage output |
| en_amp | count 2 | the first-stage output and VOUT |
| READY | count 20 | nothing (a flag) |

EN low returns every output to 0 without a clock. A counter state above 20 goes to 20 in one clock.

## Results

The table is the signoff table (build/signoff/altrefbuffer/spec/table.md) of `.ci/run` on a
clean clone of commit fe4f1a5, run on 2026-12-25 in 43 s. Every figure is from the schematic
(transistors with junction areas and estimated wire loads, no layout extracted), at tt, ss_cold,
ss_hot and ff_hot. Rows marked not measured are on signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| EN rising to the last exit from 0.1% of the settled output, 2 pF load | at most 2 | 1.1974 | us | ss_cold | 0.73341 | 1.1974 | met on the schematic |
| peak above the settled output during wake-up | at most 0.5 | 6.8643e-05 | % | ff_hot | 1.2284e-07 | 6.8643e-05 | met on the schematic |
| loop phase margin at feedback factor 0.5 with 2 pF | at least 60 | 87.57 | deg | ff_hot | 87.57 | 89.479 | met on the schematic |
| analog supply to output at 10 kHz, closed loop | at least 40 | 64.507 | dB | ss_hot | 64.507 | 72.609 | met on the schematic |
| output against 1.2 V with an ideal 0.6 V reference, no trim | at least -1.5, at most 1.5 | 0.96767 | % | tt, 3sigma of 30 samples | -0.95556 | 0.96767 | met on the schematic |
| analog supply current, enabled and settled | at most 250 | 123.48 | uA | tt | 123.48 | 123.48 | met on the schematic |
| analog supply current with EN low | at most 1 | 0.20814 | uA | ff_hot | 0.20814 | 0.20814 | met on the schematic |
| analog supply to output at 1 MHz, closed loop | at least 20 | 31.643 | dB | ss_hot | 31.643 | 37.68 | met on the schematic (stretch) |
| EN rising to the last exit from 0.1% of the settled output | at most 1 | 0.92081 | us | tt | 0.92081 | 0.92081 | met on the schematic (stretch) |
| closed-loop damping ratio at feedback factor 0.5 with 2 pF | at least 1 | 1.5863 |  | ff_hot | 1.5863 | 2.1391 | met on the schematic |
| settled output after wake-up, whole buffer with its sequencer | at least 1.182, at most 1.218 | 1.1999 | V | tt | 1.1999 | 1.1999 | met on the schematic |
| settled output after wake-up, whole buffer with its sequencer | at least 1.182, at most 1.218 | 1.1998 | V | ss_cold | 1.1998 | 1.2001 | met on the schematic |
| least core current after a supply ramp and after a re-enable | at least 1 | 3.38 | uA | ss_cold | 3.38 | 14.734 | met on the schematic |
| 0.1% settling after amplifier release, model against transistors at the same corner | at most 15 |  | % |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_setup_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| flow_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| flow_hold_fast | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| output step at amplifier release beyond slewing from the held level, which the model assumes | at least -0.1, at most 0.1 | 0.046722 | V | ss_hot | 0.0087707 | 0.046722 | met on the schematic |

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| wake | benches/wake.sp, post `measure.wake` | whole macro with the sequencer in d_cosim, EN rising 5 ns after a CLK edge |
| stb | benches/stb.sp, post `measure.stb` | leaf blocks with Tian's probe between the divider tap and the inverting input, then the closed-loop response from the non-inverting input |
| psrr | benches/psrr.sp | leaf blocks, enables high, AC on VDDA (`--at hold_core=1` holds en_start low) |
| supply, outerr | benches/enable.sp | EN low, then the enables stepped high, ideal 0.6 V (outerr with 30 mismatch samples) |
| startup | benches/startup.sp | VDDA ramped with en_start high, each release step, then a re-enable |
| logic | benches/logic.sh | the Icarus reset and sequence test, tests/rtl/altref_seq_tb.sv |

Every bench feeds VREF through 10 kΩ, CLK and EN through 50 Ω with 1 ns edges, and loads VOUT
with 2 pF. The transient benches add 10 mV of 10 kHz ripple to VDDA. The AC benches print the
core current and VOUT of their operating point, and print no AC figure unless VOUT is within 1.5%
of 1.2 V. The wake bench's release_lead_v is the part of the step that VOUT makes beyond slewing
at the measured rate from release. The project's own row release_lead holds it within 0.1 V,
because the model assumes a slew from the held level. The damping is fitted by `measure.poles` to the closed-loop response. It is the damping
of the pole pair that holds the lowest pole, and a real lowest pole pairs with the next pole by
magnitude.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. At present the model,
the bench around the model, the sequencer's flow, the drawn amplifier and divider, the datasheet,
the crossings run and the planted faults in the core resistor and in the layout are not built.
The planted fault with Cc at a quarter of its area is not caught by phase_margin, because the
margin stays above 60° (63.9° at ff_hot in the faults check of the CI run above). The same patch
fails the damping row.

The loop's unity-gain frequency (ugf_mhz of the stb bench in the CI run above, close to β·fT)
is 1.7 MHz to 3.1 MHz across the corners, below the plan's 3 MHz to 7 MHz. The input pair runs
in moderate inversion, with gm/I of about 14 at tt, read from the stb operating point in one run
with the device parameters printed. Wake-up still meets its rows with room at every corner.

The damping row is met with room (1.59 at ff_hot), but the two far closed-loop poles lie close
together, and higher-order fits of the same response can read them as a pair near critical
damping. The transient fit of the wake bench (damping_tail) reads 0.93 to 0.96 in the CI run
above. doc/failures.rst has the details.

On a re-enable at ss_cold the core current one clock after en_bias dips to 3.4 uA against
7.0 uA settled (startup bench of the CI run above, schematic). That is the step that closes the
tail, load and charger switches on the gate line. The current is back at 6.6 uA 1.8 us after
en_amp, and the dip stays above the 1 uA bias_startup row. Its cause has not been simulated
apart yet.

Design failures met so far are in doc/failures.rst, and the review cases in doc/design_review.rst.

# altrefbuffer

altrefbuffer is a power-down reference buffer hard macro on SKY130. It takes a 0.6 V reference
through up to 10 kΩ, applies a non-inverting gain of 2 and holds 1.2 V on a 2 pF sampling
capacitance, or 0.9 V (gain 1.5) with SEL high. From EN rising it is within 0.1% of its settled
output in 2 us at either level, from 1.62 V to 1.98 V and -40 °C to 125 °C. The amplifier is a pole-splitting Miller two-stage with a nulling resistor,
designed slew-then-settle: after release it slews at I_M/Cc, then settles as a linear loop whose
closed-loop damping is 1 or more at every corner. A sequencer on VDDD releases the bias start-up,
the bias currents and the amplifier one clock apart and raises READY at count 20. A change of SEL
switches the divider's tap and a third unit of Cc, so the loop keeps its bandwidth and damping
at 0.9 V, and READY returns 20 clocks after the switch.

```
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
```

## Results

The figures below are from `make signoff` in a clone of commit 4a0a69f, with altref_amp,
altref_bias, altref_div and altref_pd simulated from their capacitance-only extraction at tt,
ss_cold, ss_hot, ff_hot and fs_hot_low (fs, 1.62 V, 125 °C, passives low). The verdicts are from
`.ci/run` on a clean clone of commit 5fdd01b with an empty HOME (1668 s), which gave the same
figure for every row. altref_macro, the whole macro, gives SIGNOFF PASS: DRC, LVS of the whole,
extraction, its LEF and the wake-up row on the extracted macro with the sequencer from its
transistors, 1.205 us at worst (ss_cold). altref_amp, altref_bias, altref_div and altref_pd give
SIGNOFF PASS, and altrefbuffer gives SIGNOFF OPEN: every row of the specification is met at both
levels, and two project rows are not, both on signoff/pending with their figures. The input pair
runs in moderate inversion, at 0.57 to 0.68 of the gm/Id it reaches in weak inversion, against the
project's target of 0.8, which is out of reach within the loop-gain and damping budgets
(pair_weak_inversion). The bias core runs at 1.6 to 2.25 times its settled current one clock after
its start, against 0.8 to 1.2 (core_at_bias). The stretch rows that are not met are listed there
too, and every planted fault is caught.

| Row | Limit | Worst at 1.2 V | Worst at 0.9 V |
|---|---|---|---|
| wake_time | at most 2 us | 1.207 us (ss_cold) | 1.206 us (ss_cold) |
| wake_overshoot | at most 0.5% | 0.040% (ff_hot) | 0.002% (ss_hot) |
| phase_margin | at least 60 deg | 76.6 deg (fs_hot_low) | 77.7 deg (fs_hot_low) |
| damping | at least 1 | 1.126 (ff_hot) | 1.163 (fs_hot_low) |
| psrr_10k | at least 40 dB | 63.3 dB (fs_hot_low) | 73.5 dB (ss_cold) |
| output level | within 1.5% | 1.1993 V (fs_hot_low) | 0.8997 V (ff_hot) |
| output_error | within 1.5% | -1.02% (tt, mean - 3 sigma of 30 samples) | -0.84% (tt, the same) |
| iq_on | at most 250 uA | 126.4 uA (tt; 200.4 uA at ff_hot) | 127.9 uA (tt) |
| iq_off | at most 1 uA | 0.248 uA (ff_hot) | |
| model_agreement | at most 15% | 12.9% (fs_hot_low) | 11.2% (fs_hot_low) |
| loop_gain (project row) | at least 54 dB | 56.1 dB (ss_cold) | 60.5 dB (ss_cold) |
| level change, 1.2 V to 0.9 V (project row) | at most 2 us | 0.398 us (ss_cold) | |
| level change, 0.9 V to 1.2 V (project row) | at most 2 us | 0.447 us (ss_cold) | |
| VOUT outside the span of a level change (project row) | at most 0.5% | 0.386% (fs_hot_low) | |
| tap switch (project row) | at most 1 kohm | 0.367 kohm (ss_hot) | |
| output_noise_10k (project row) | at most 100 nV/√Hz | 97.2 nV/√Hz (ss_hot) | |
| core_start (project row) | at most 1 us | 0.136 us (ss_cold) | |
| release_lead (project row) | within 0.1 V | -0.050 V (fs_hot_low) | |
| model_settle_time (project row) | at most 1 us | 0.84 us (ss_cold) | |
| pair_weak_inversion (project row, pending) | at least 0.8 | 0.566 (ss_cold) | |
| core_at_bias (project row, pending) | 0.8 to 1.2 | 2.25 (ss_hot) | |
| sequencer_bench | no failed check | 0 of 49 (tt) | |
| flow setup and hold slack | at least 0 | 0.159 ns (hold, fast corner) | |
| flow_routing | no violation | 0 | |

signoff prints the wake-up rows as "met on the schematic" although every analog block is
simulated from its extraction, because the three enable buffers between the sequencer and the
analog top (sky130_fd_sc_hd__buf_2) come from the kit's SPICE netlist, which has no layout in
the project. The macro's own wake-up row (signoff/altref_macro.toml) is judged on its
extracted layout, the sequencer included, and signoff prints it as met.

The macro is 274.9 um by 180.4 um (49601 um²), from the figures line of signoff/altref_macro.toml
in the same run. Inside it altref_amp is 10691 um², altref_bias 3865.1 um², altref_div 1697
um², altref_pd 1669.5 um² and the routed sequencer 3600 um². `make crossings` runs the stb, psrr,
supply, startup and noise benches at 42 crossings of the specification's ranges at 1.2 V, outside
CI, and records/crossings.log (commit 4a0a69f, every analog block extracted) holds no miss:
PSRR at 10 kHz is at least 63.3 dB, the loop gain at least 56.1 dB, the phase margin at least
76.6 degrees, the damping at least 1.121 and the noise at 10 kHz at most 97.2 nV/√Hz at every
one.

The reference manual is [doc/datasheet.rst](doc/datasheet.rst): pins, sequence, every row of the
specification with its figures at every corner, stability and the input pair's inversion level,
noise, mismatch, crossings, the model and the tail current, the sequencer's tests and flow, and
the layouts.

## Setting up

```
make wake     # builds everything, runs the typical wake-up and level changes, writes doc/wake_tt.png
make check    # pytest, the Icarus tests, then signoff run on each configuration and signoff/pending
```

Both need ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenVAF, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Python 3 and the SKY130 kit under PDK_ROOT, and `signoff`,
the project's sign-off command, which the project needs and does not contain. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending. `.ci/run` is what CI runs: it installs the Debian
packages of the tools it misses and stops with the tool's name where no package serves one
(Magic, OpenVAF, OpenROAD, signoff).

![wake-up at tt](doc/wake_tt.png)

The plot is `make wake`: the wake bench at tt with every analog block extracted.

## Layout

The macro, altref_macro, is one top cell drawn by layout/altref_macro.tcl: it places the four
analog blocks' GDS and the routed sequencer's GDS and joins them with straight wires, and Magic
writes its LEF abstract. It passes DRC, LVS of the whole and extraction in
signoff/altref_macro.toml, whose wake-up row runs on the extracted macro with the sequencer
from its transistors.

<img src="doc/altref_macro_layout.png" alt="altref_macro layout" width="560">

The four analog blocks are drawn by the Magic scripts in layout/, which take their drawing
commands from layout/draw.tcl, and pass DRC, LVS and extraction in their own configurations
(the same run). From the left: altref_amp,
altref_bias, altref_div and altref_pd, drawn by `make layout-png`.

<img src="doc/altref_amp_layout.png" alt="altref_amp layout" width="260"> <img src="doc/altref_bias_layout.png" alt="altref_bias layout" width="240"> <img src="doc/altref_div_layout.png" alt="altref_div layout" width="180"> <img src="doc/altref_pd_layout.png" alt="altref_pd layout" width="180">

## Sources

| Block | Source | Contents |
|---|---|---|
| altref_bias | circuits/altref_bias.spice, drawn in layout/altref_bias.tcl | beta multiplier with its start-up, landing detector and done latch |
| altref_amp | circuits/altref_amp.spice, drawn in layout/altref_amp.tcl | Miller two-stage amplifier with its switches, hold switch, replica charger and the Cc unit switched in at 0.9 V |
| altref_div | circuits/altref_div.spice, drawn in layout/altref_div.tcl | feedback divider of twelve interleaved res_high_po units with taps for 1.2 V and 0.9 V, their switches and feed-forward capacitors |
| altref_pd | circuits/altref_pd.spice, drawn in layout/altref_pd.tcl | enable buffers and level select, charger timing, gate-line parks and the VOUT discharge |
| altref_top | circuits/altref_top.sch | xschem top of the four blocks, netlisted to build/altref_top.spice; every bench and the macro instance it, with the tap, the inverting input, the bias supply and the gate lines brought out |
| altref_macro | circuits/altref_macro.spice, drawn in layout/altref_macro.tcl | the hard macro: the analog top and the routed sequencer (build/flow/altref_seq.cdl) |
| altref_seq | rtl/altref_seq.sv | sequencer, taken through OpenROAD by flow/run.sh |
| model | model/altref_amp.va | Verilog-A model of the amplifier for OpenVAF |
| altref_macro view | model/altref_macro.v | behavioural Verilog view of the whole macro for a chip's digital simulation, around the sequencer RTL, its output level in the real vout_v; tested in Icarus by `make view-test` |

## Benches

| Bench | Source | What it runs |
|---|---|---|
| wake | benches/wake.sp, post `measure.wake` | whole macro with the sequencer in d_cosim (Verilator), EN rising 5 ns after a CLK edge, SEL changed to the other level and back once settled, EN falling 6.9 us after it rose; also the level changes, VREF's kicks and VOUT's step at en_bias; the rows at 0.9 V run it with `sel = 1` |
| small_step | benches/small_step.sp, post `measure.small_step` | a 10 mV step on VREF's source after wake-up, less the same run without it, for `make small-step`; no row |
| stb | benches/stb.sp, post `measure.stb` | Tian's probe between the divider's switched tap and the inverting input, the loop gain, the pair's VSD and the first stage's gain, the closed-loop response for the damping fit, a copy of one pair unit swept down to 10 pA for its gm/Id against its plateau, and a copy of one tap switch for its resistance |
| psrr | benches/psrr.sp | AC on VDDA with the enables high |
| noise | benches/noise.sp, post `measure.noise` | .noise of the enabled, unclocked buffer with the 10 kΩ source and 2 pF, its largest contributors at 10 kHz and from 10 Hz to 10 MHz |
| supply, outerr | benches/enable.sp | EN low, then the enables stepped high (outerr with 30 mismatch samples) |
| startup | benches/startup.sp | VDDA ramped with en_start high, the time from the ramp's end to a working core and the supply at its start, each release step, then a re-enable and the core's current at its en_bias |
| model | `measure.model` with benches/model_loop.sp, model_release.sp and model_alone.sp | the model's parameters from the transistors, then model and transistors released together, at each corner |
| logic | benches/logic.sh, benches/sequencer.sp | the Icarus reset and sequence test, then the sequencer in d_cosim (Verilator) around the model, self-checking |
| macro wake | benches/macro_wake.sp, post `measure.wake --inside xmacro.` | the extracted macro with the sequencer from its transistors, the wake bench's stimulus with the clock period as a parameter, and the VDDD current with EN low and high; signoff/altref_macro.toml |
| flow | flow/run.sh | OpenROAD-flow-scripts on sky130_fd_sc_hd with the pins fixed by flow/pins.tcl, slack at the slow and fast corners with a 5% derate, and the GDS and CDL for the top cell in build/flow |

Runs outside CI are recorded in records/, each with its generator and commit named in its first
lines: `make crossings` (crossings.log), `make pair-inversion` (pair_inversion.log and
doc/datasheet_pair_gm_id.png), `make tail-current` (tail_current.log and
doc/datasheet_tail_current.png), `make ramp-enabled` (ramp_enabled.log), `make stb-poles`
(stb_poles.log), `make small-step` (small_step.log and doc/small_step.png), `make model-sweep`
(model_sweep.log), `make psrr-core-off` (psrr_core_held_off.log), `make clk-range`
(clk_range.log, the extracted macro's wake-up at 5 MHz and 10 MHz) and `make en-low` (en_low.log,
a second wake-up after a short EN low time). `make datasheet` draws the
datasheet's plots and writes its generated tables from a sign-off run, and `make layout-png` and
`make flow-png` draw the layout pictures.

Design failures met so far are in [doc/failures.rst](doc/failures.rst), and the reviews of the
plan, the first transistor cut, the drawn core and the drawn blocks in
[doc/design_review.rst](doc/design_review.rst).

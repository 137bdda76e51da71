"""Model bench: the Verilog-A model's parameters from the transistors, then both released.

    python3 -m measure.model [--vref V] [--after-us US]

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as a signoff command bench.
The parameters are those of the slew-rate paper's two-pole model (Puncochar, "Slew Rate and a
Step Response of the Noninverting Structure with an Operational Amplifier", Section 1).
"""

import argparse
import os
import subprocess
import sys

import numpy as np

from .settling import settle_time
from .waveform import MeasurementError, crossing, read_table, trace

SETTLE_TOLERANCE = 1e-3

# a slow corner or a faulty circuit gets the record doubled, at most this many times
RECORD_DOUBLINGS = 2


class NotSettled(MeasurementError):
    pass


# the core's supply is sensed, so its current shows whether the bias has started
LEAF_BLOCKS = """\
vsense vdda vdda_core dc 0
xpd vdda 0 en_start en_bias en_amp pgate ngate vout start start_b bias_b amp_b chg chg_b altref_pd
xbias vdda_core 0 start start_b pgate ngate altref_bias
"""

# below the bias_startup row's limit the operating point is not the working one
LEAST_CORE_CURRENT = 1e-6

# One pair unit and the tail device, copied at the circuit's own terminal voltages, give the
# pair's gm and the tail current on an extracted netlist too, where devices are renumbered.
COPIES = """\
vunit_gate unit_gate 0 dc 0
vunit_source unit_source 0 dc 0
vunit_drain unit_drain 0 dc 0
xunit unit_drain unit_gate unit_source vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
vtail_gate tail_gate 0 dc 0
vtail_drain tail_drain 0 dc 0
xtail tail_drain tail_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
"""
PAIR_UNITS_A_SIDE = 4
UNIT = "@m.xunit.msky130_fd_pr__pfet_01v8_lvt"
TAIL = "@m.xtail.msky130_fd_pr__pfet_01v8_lvt"


def compensation(netlist):
    """Copies of the amplifier's compensation capacitors, nc to out, from the netlist as simulated.

    The copies sit from ck_probe to ground, so an ac run reads C_K at the corner with the kit's
    own capacitor model, parasitic capacitance between the two nets included.
    """
    copies = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = fields[1] == "altref_amp"
                continue
            if keyword.startswith(".ends"):
                inside = False
                continue
            if not inside or len(fields) < 4 or sorted(fields[1:3]) != ["nc", "out"]:
                continue
            if keyword.startswith("x") and "cap_mim" in fields[3]:
                copies.append(f"xck{len(copies)} ck_probe 0 " + " ".join(fields[3:]))
            elif keyword.startswith("c"):
                copies.append(f"cck{len(copies)} ck_probe 0 {fields[3]}")
    if not any(copy.startswith("xck") for copy in copies):
        raise MeasurementError(f"{netlist}: no compensation capacitor from nc to out in altref_amp")
    return "vck ck_probe 0 dc 0 ac 1\n" + "\n".join(copies) + "\n"


def enables(vdig, t_start):
    """Enables one 100 ns clock apart, through 50 ohm, as the sequencer releases them."""
    lines = []
    for index, name in enumerate(("en_start", "en_bias", "en_amp")):
        t = t_start + index * 100e-9
        lines.append(f"v{name} {name}_source 0 pwl(0 0 {t:.4g} 0 {t + 1e-9:.4g} {vdig})")
        lines.append(f"r{name} {name}_source {name} 50")
        lines.append(f"c{name} {name} 0 20f")
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vdd, vdig, vref, capacitors):
    """Operating point and open-loop AC of the amplifier in its loop.

    A large inductor closes the loop at dc and opens it for ac, where a large capacitor
    drives the inverting input, so the divider still loads the output.
    """
    return f"""model bench: amplifier in its loop, operating point and open-loop ac
.include {header}
.include {netlist}
vdda vdda 0 dc {vdd}
vref ref_source 0 dc {vref}
rref ref_source vref 10k
ven en_source 0 dc {vdig}
rstart en_source en_start 50
rbias en_source en_bias 50
ramp en_source en_amp 50
{LEAF_BLOCKS}xamp vdda 0 vref inn vout pgate bias_b amp_b chg chg_b altref_amp
xdiv vout tap 0 altref_div
cload vout 0 2p
lbreak tap inn 1e6
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
{COPIES}{capacitors}
.control
save v(vout) v(tap) v(inn) v(vref) i(vck) i(vsense) v(pgate) v(vdda) v(xamp.tsrc) v(xamp.tail) v(xamp.n1) {UNIT}[gm] {UNIT}[id] {TAIL}[id]
op
let op_vout = v(vout)
let op_beta = v(tap)/v(vout)
let op_core = i(vsense)
echo "op_core = $&op_core"
let unit_gate_v = v(vref)
let unit_source_v = v(xamp.tail)
let unit_drain_v = v(xamp.n1)
let tail_gate_v = v(pgate)
let tail_drain_v = v(xamp.tsrc)
echo "op_vout_v = $&op_vout"
echo "op_beta = $&op_beta"
set unit_gate = $&unit_gate_v
set unit_source = $&unit_source_v
set unit_drain = $&unit_drain_v
set tail_gate = $&tail_gate_v
set tail_drain = $&tail_drain_v

ac dec 40 10 1g
let open_loop = -v(vout)/v(inn)
let re = real(open_loop)
let im = imag(open_loop)
set wr_singlescale
set wr_vecnames
wrdata open_loop.dat re im
let ck_admittance = imag(i(vck))/(2*pi*frequency)
meas ac ck_at_1meg find ck_admittance at=1meg
let ck = abs(ck_at_1meg)
echo "ck = $&ck"

alter vunit_gate dc = $unit_gate
alter vunit_source dc = $unit_source
alter vunit_drain dc = $unit_drain
alter vtail_gate dc = $tail_gate
alter vtail_drain dc = $tail_drain
op
let unit_gm = {UNIT}[gm]
let unit_id = {UNIT}[id]
let tail_id = {TAIL}[id]
echo "unit_gm = $&unit_gm"
echo "unit_id = $&unit_id"
echo "tail_id = $&tail_id"
.endc
.end
"""


def release_deck(header, netlist, vdd, vdig, vref, parameters, t_start, t_stop):
    """Transistors and model side by side, released by the same en_amp."""
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""model bench: transistors and model released in the same loop
.include {header}
.include {netlist}
vdda vdda 0 dc {vdd}
{enables(vdig, t_start)}
* transistors
vref ref_source 0 dc {vref}
rref ref_source vref 10k
{LEAF_BLOCKS}xamp vdda 0 vref tap vout pgate bias_b amp_b chg chg_b altref_amp
xdiv vout tap 0 altref_div
cload vout 0 2p

* model
vref_model ref_model_source 0 dc {vref}
rref_model ref_model_source vref_model 10k
nmodel vref_model tap_model vout_model en_amp vdda 0 amp_model
.model amp_model altref_amp_model {card}
xdiv_model vout_model tap_model 0 altref_div
cload_model vout_model 0 2p

.control
save v(vout) v(vout_model) v(en_amp)
tran 0.5n {t_stop:.4g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata release.dat v(vout) v(vout_model) v(en_amp)
.endc
.end
"""


def run(deck, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or fatal:
        raise MeasurementError(f"{name}.sp: ngspice failed (see {name}.log): "
                               + "; ".join(fatal[:3]))
    return result.stdout


def echoed(output, name, source):
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise MeasurementError(f"{source}: no {name} printed")


def dominant_pole(frequency, gain, a0):
    """Frequency where the gain has fallen to A0/sqrt(2)."""
    below = np.flatnonzero(np.abs(gain) < a0 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("open loop: no dominant pole in the swept band")
    k = below[0]
    f0, f1 = np.log(frequency[k - 1]), np.log(frequency[k])
    g0, g1 = np.log(abs(gain[k - 1])), np.log(abs(gain[k]))
    level = np.log(a0 / np.sqrt(2))
    return float(np.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0)))


def parameters_from(op_output, table, path):
    frequency = trace(table, "frequency", path)
    gain = trace(table, "re", path) + 1j * trace(table, "im", path)
    beta = echoed(op_output, "op_beta", "loop.sp")
    core = echoed(op_output, "op_core", "loop.sp")
    if core < LEAST_CORE_CURRENT:
        raise MeasurementError(f"loop.sp: the operating point has {core * 1e6:.3g} uA in the "
                               "bias core, so it is not the working one")

    a0 = float(abs(gain[0]))
    f1 = dominant_pole(frequency, gain, a0)

    # The loop crosses over where |A| = 1/beta. There the gain-bandwidth product is
    # |A| omega over the dominant pole's slope, and the phase beyond the dominant pole's is the
    # second pole's, -atan(omega tau2).
    loop = beta * np.abs(gain)
    if loop[0] <= 1 or loop[-1] >= 1:
        raise MeasurementError("open loop: the loop gain does not cross 1 in the swept band")
    cross = int(np.flatnonzero(loop < 1)[0])
    f_cross = float(np.exp(np.interp(0.0, [np.log(loop[cross]), np.log(loop[cross - 1])],
                                     [np.log(frequency[cross]), np.log(frequency[cross - 1])])))
    band = (frequency >= f_cross / 3) & (frequency <= f_cross * 3)
    omega = 2 * np.pi * frequency[band]
    omega_1 = 2 * np.pi * f1
    excess = np.unwrap(np.angle(gain[band])) + np.arctan(omega / omega_1)
    tau2 = float(np.mean(np.tan(np.clip(-excess, 0.0, None)) / omega))
    omega_t = float(np.median(np.abs(gain[band]) * np.hypot(omega, omega_1)
                              * np.hypot(1.0, omega * tau2)))

    # S is omega_T C_K, the pair's transconductance as the loop sees it near crossover,
    # where the mirror's pole already takes a little of the mirrored half
    ck = echoed(op_output, "ck", "loop.sp")
    pair_gm = PAIR_UNITS_A_SIDE * echoed(op_output, "unit_gm", "loop.sp")
    tail_id = abs(echoed(op_output, "tail_id", "loop.sp"))
    return {
        "im": tail_id,
        "s": omega_t * ck,
        "a0": a0,
        "ck": ck,
        "tau2": tau2,
    }, {"beta": beta, "f_cross": f_cross, "f1": f1, "omega_t": omega_t, "pair_gm": pair_gm,
        "core": core}


def settle_figures(table, path, logic_high, after):
    time = trace(table, "time", path)
    t_release = crossing(time, trace(table, "v(en_amp)", path), logic_high / 2,
                          name="v(en_amp)")
    if time[-1] - t_release < after:
        raise MeasurementError(f"{path}: the record ends less than {after * 1e6:g} us after release")
    figures = {}
    for label, name in (("tran", "v(vout)"), ("model", "v(vout_model)")):
        values = trace(table, name, path)
        tail = time >= time[-1] - 0.2e-6
        final = float(np.mean(values[tail]))
        band = SETTLE_TOLERANCE * abs(final)
        if np.ptp(values[tail]) > 2 * band:
            raise NotSettled(f"{path}: {name} has not settled by the end of the record")
        figures[label] = settle_time(time, values, final, band, t_release)
        figures[label + "_final"] = final
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "0.6")))
    parser.add_argument("--after-us", type=float, default=4.5)
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ.get("SIGNOFF_VDIG", vdd))
    except KeyError as error:
        print(f"measure.model: {error.args[0]} is not set; run as a signoff command bench",
              file=sys.stderr)
        return 1

    try:
        output = run(loop_deck(header, netlist, vdd, vdig, args.vref, compensation(netlist)),
                     "loop", folder)
        path = os.path.join(folder, "open_loop.dat")
        parameters, loop = parameters_from(output, read_table(path), path)

        t_start = 50e-9
        t_release = t_start + 200e-9
        for doubling in range(RECORD_DOUBLINGS + 1):
            t_stop = t_release + args.after_us * 1e-6 * 2 ** doubling
            run(release_deck(header, netlist, vdd, vdig, args.vref, parameters, t_start,
                             t_stop), "release", folder)
            path = os.path.join(folder, "release.dat")
            try:
                settle = settle_figures(read_table(path), path, vdig, 4e-6)
                break
            except NotSettled:
                if doubling == RECORD_DOUBLINGS:
                    raise
    except MeasurementError as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1

    values = {
        "settle_err_pct": 100 * abs(settle["model"] - settle["tran"]) / settle["tran"],
        "t_model_us": settle["model"] * 1e6,
        "t_tran_us": settle["tran"] * 1e6,
        "record_us": (t_stop - t_release) * 1e6,
        "vout_model_v": settle["model_final"],
        "vout_tran_v": settle["tran_final"],
        "im_ua": parameters["im"] * 1e6,
        "s_us": parameters["s"] * 1e6,
        "a0": parameters["a0"],
        "ck_pf": parameters["ck"] * 1e12,
        "tau2_ns": parameters["tau2"] * 1e9,
        "slew_v_per_us": parameters["im"] / parameters["ck"] * 1e-6,
        "pair_gm_us": loop["pair_gm"] * 1e6,
        "op_core_ua": loop["core"] * 1e6,
        "beta": loop["beta"],
        "f_cross_mhz": loop["f_cross"] * 1e-6,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

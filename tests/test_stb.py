import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import stb
from measure.waveform import MeasurementError

UT = 0.02585
SLOPE = 1.3


def ekv_sweep(ic_at_operating_point, lowest=1e-13, specific=1e-7):
    """A unit's drain current and gm from the EKV interpolation, gm/Id = 2/(n UT (1 + sqrt(1 + 4 IC)))."""
    current = np.geomspace(ic_at_operating_point * specific, lowest, 400)
    inversion = current / specific
    gm = current * 2 / (SLOPE * UT * (1 + np.sqrt(1 + 4 * inversion)))
    return {"pair_id": -current, "pair_gm": gm}


@pytest.mark.parametrize("ic, expected", [(1.0, 2 / (1 + 5 ** 0.5)), (4.0, 2 / (1 + 17 ** 0.5)),
                                          (0.05, 2 / (1 + 1.2 ** 0.5))])
def test_inversion_ratio_follows_the_inversion_coefficient(ic, expected):
    values = stb.inversion(ekv_sweep(ic), "sweep")
    assert values["pair_wi_ratio"] == pytest.approx(expected, rel=2e-3)
    assert values["pair_gm_over_id_peak"] == pytest.approx(1 / (SLOPE * UT), rel=2e-3)


def test_inversion_plateau_is_taken_above_the_floor_only():
    table = ekv_sweep(1.0)
    table["pair_gm"] = table["pair_gm"].copy()
    table["pair_gm"][-1] *= 3
    assert stb.inversion(table, "sweep")["pair_gm_over_id_peak"] == pytest.approx(
        1 / (SLOPE * UT), rel=2e-3)


def test_inversion_needs_a_sweep_down_to_the_floor():
    with pytest.raises(MeasurementError, match="short of the plateau"):
        stb.inversion(ekv_sweep(1.0, lowest=1e-9), "sweep")


def test_inversion_refuses_a_current_that_rises():
    table = ekv_sweep(1.0)
    table["pair_id"] = table["pair_id"].copy()
    table["pair_id"][200] = table["pair_id"][150]
    with pytest.raises(MeasurementError, match="rises"):
        stb.inversion(table, "sweep")


def test_inversion_needs_its_traces():
    with pytest.raises(MeasurementError, match="pair_gm"):
        stb.inversion({"pair_id": -np.geomspace(1e-6, 1e-13, 10)}, "sweep")


def loop_table(poles_hz, gain=1000.0):
    frequency = np.geomspace(1e3, 1e9, 961)
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles_hz:
        loop = loop / (1 + 1j * frequency / pole)
    return {"frequency": frequency, "loop_db": 20 * np.log10(np.abs(loop)),
            "loop_deg": np.degrees(np.unwrap(np.angle(loop)))}


def test_gain_margin_of_three_equal_poles():
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |L| = A0/8
    values = stb.gain_margin(loop_table([1e6, 1e6, 1e6], gain=2.0), "loop")
    assert values["f180_found"] == 1.0
    assert values["f180_mhz"] == pytest.approx(3 ** 0.5, rel=1e-3)
    assert values["gm_db"] == pytest.approx(-20 * np.log10(2.0 / 8), abs=0.01)


def test_gain_margin_is_absent_when_the_phase_never_reaches_180():
    values = stb.gain_margin(loop_table([1e4, 1e7]), "loop")
    assert values == {"f180_found": 0.0}


def test_density_cut_for_four_fifths_of_the_plateau():
    # 2/(1 + sqrt(1 + 4 IC)) = 0.8 at IC = 0.3125, so a unit at IC = 1 needs 3.2 times less
    from measure import pair_inversion

    table = ekv_sweep(1.0)
    current = np.abs(table["pair_id"])
    ratio = table["pair_gm"] / current
    cut = pair_inversion.density_cut(current, ratio, float(ratio.max()))
    assert cut == pytest.approx(3.2, rel=0.03)


# known loop of tests/cases/known_loop.sp: a = -1000 with a pole at 1 kHz, driving 1 pF
# through 20 kohm
KNOWN_GAIN = 1000.0
KNOWN_POLES_HZ = (1 / (2 * np.pi * 1e6 * 159.155e-12), 1 / (2 * np.pi * 20e3 * 1e-12))


def known_margin():
    def gain(frequency):
        return KNOWN_GAIN / np.prod([np.hypot(1, frequency / pole) for pole in KNOWN_POLES_HZ])

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    phase = sum(np.degrees(np.arctan(low / pole)) for pole in KNOWN_POLES_HZ)
    return 180 - phase, low


def probe_deck(root):
    """The known loop with the stb bench's probe and its loop-gain lines, from the probe's two
    injections up to the printed margin."""
    bench = (root / "benches" / "stb.sp").read_text().splitlines()
    probe = [line for line in bench if line.split()[:1] in (["vprobe"], ["iprobe"])]
    labels = [line.strip() for line in bench]
    start = labels.index("* voltage injection")
    stop = next(index for index, label in enumerate(labels)
                if label.startswith("* loop gain table"))
    circuit = (root / "tests" / "cases" / "known_loop.sp").read_text()
    return "\n".join(["known loop through the stb probe", circuit, *probe, ".option num_threads=1",
                      ".control", *bench[start:stop], ".endc", ".end", ""])


def test_probe_reads_the_margin_of_a_known_loop(tmp_path):
    root = Path(__file__).resolve().parent.parent
    deck = tmp_path / "known_loop.sp"
    deck.write_text(probe_deck(root))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict(re.findall(r"^(pm_deg|ugf_mhz) = ([-+.\deE]+)$", run.stdout, re.M))
    assert set(printed) == {"pm_deg", "ugf_mhz"}, run.stdout
    margin, crossover = known_margin()
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.1)
    assert float(printed["ugf_mhz"]) * 1e6 == pytest.approx(crossover, rel=1e-3)

"""Trim loop bench tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim_loops  # noqa: E402
from trim import MeasureError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "trim_loops.py")
FREQ = np.logspace(1, 10, 9 * 40 + 1)


def two_pole(dc_gain, first, second, freq=FREQ):
    s = 1j * freq
    return dc_gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc_gain, first, second):
    """Phase margin of the two-pole loop from its exact crossing."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(dc_gain, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def injections(gain, ratio):
    """Both runs of a loop whose driver has output impedance ratio times the load's.

    The driver's open voltage is -gain times the loop input.
    """
    input_v = np.ones_like(gain)
    driven_v = -input_v * (gain + ratio)
    volt_run = (driven_v, input_v, np.zeros_like(gain))
    node = 1 / (1 + (1 + gain) / ratio)
    into_input = node
    current_run = (node, node, -into_input)
    return volt_run, current_run


def write_run(path, freq, columns):
    with open(path, "w") as handle:
        handle.write("frequency a a b b c c\n")
        for index, value in enumerate(freq):
            parts = [f"{value:.9e}"]
            for column in columns:
                parts += [f"{column[index].real:.9e}", f"{column[index].imag:.9e}"]
            handle.write(" ".join(parts) + "\n")


def test_margin_known_answer():
    print("two-pole loop against its exact margin")
    for second in (3e5, 1e6, 1e7):
        gain = two_pole(1000, 1e3, second)
        margin, _ = trim_loops.phase_margin(FREQ, gain)
        assert margin == pytest.approx(two_pole_margin(1000, 1e3, second), abs=0.3)


def test_margin_sees_a_halved_second_pole():
    wide, _ = trim_loops.phase_margin(FREQ, two_pole(1000, 1e3, 2e6))
    narrow, _ = trim_loops.phase_margin(FREQ, two_pole(1000, 1e3, 1e6))
    assert wide - narrow > 10


def crossing_twice(first_phase, second_phase):
    """|T| falls through 1 twice, at the given phases, and ends below 1."""
    freq = np.logspace(2, 8, 7)
    magnitude = np.array([100, 2, 0.5, 2, 0.5, 0.5, 0.5])
    phase = np.radians([0, first_phase, first_phase, second_phase, second_phase, second_phase, second_phase])
    return freq, magnitude * np.exp(1j * phase)


def test_margin_takes_the_worst_crossing_either_order():
    print("a gain that falls through 1 twice")
    for first, second in ((-100, -150), (-150, -100)):
        freq, gain = crossing_twice(first, second)
        margin, _ = trim_loops.phase_margin(freq, gain)
        assert margin == pytest.approx(30, abs=1e-6)


def test_margin_of_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        trim_loops.phase_margin(FREQ, -two_pole(1000, 1e3, 1e6))


def test_margin_without_loop_gain_fails():
    with pytest.raises(MeasureError, match="not working"):
        trim_loops.phase_margin(FREQ, two_pole(0.5, 1e3, 1e6))


def test_margin_without_a_crossing_fails():
    with pytest.raises(MeasureError, match="no crossing"):
        trim_loops.phase_margin(FREQ[:100], two_pole(1000, 1e3, 1e6, FREQ[:100]))


def test_tian_recovers_the_loaded_gain():
    print("Tian's combination against a driver with output impedance")
    gain = two_pole(1000, 1e3, 1e6)
    for ratio in (1e-3, 0.1, 2.0):
        volt_run, current_run = injections(gain, ratio)
        assert np.allclose(trim_loops.tian(volt_run, current_run), gain / (1 + ratio), rtol=1e-9)


def test_tian_differs_from_the_voltage_run_alone():
    gain = two_pole(1000, 1e3, 1e6)
    volt_run, current_run = injections(gain, 1.0)
    both = trim_loops.tian(volt_run, current_run)
    alone = -volt_run[0] / volt_run[1]
    assert np.max(np.abs(both / alone - 1)) > 0.4


def test_tian_with_an_open_probe_fails():
    gain = two_pole(1000, 1e3, 1e6)
    volt_run, current_run = injections(gain, 0.1)
    with pytest.raises(MeasureError):
        trim_loops.tian(volt_run, (current_run[0], current_run[1], np.zeros_like(gain)))


def test_worst_either_order():
    first = {("vi", 0, 0.9): (60.0, 1e5), ("vi", 31, 0.9): (56.0, 1e5)}
    second = dict(reversed(list(first.items())))
    for margins in (first, second):
        assert trim_loops.worst(margins) == (56.0, ("vi", 31, 0.9))


def test_margin_from_files(tmp_path):
    gain = two_pole(1000, 1e3, 1e6)
    volt_run, current_run = injections(gain, 0.5)
    write_run(tmp_path / "loop_v.txt", FREQ, volt_run)
    write_run(tmp_path / "loop_i.txt", FREQ, current_run)
    margin, _ = trim_loops.margin_of(str(tmp_path), "loop")
    assert margin == pytest.approx(trim_loops.phase_margin(FREQ, gain / 1.5)[0], abs=1e-6)


def test_missing_run_fails(tmp_path):
    gain = two_pole(1000, 1e3, 1e6)
    volt_run, _ = injections(gain, 0.5)
    write_run(tmp_path / "loop_v.txt", FREQ, volt_run)
    with pytest.raises(MeasureError, match="cannot read"):
        trim_loops.margin_of(str(tmp_path), "loop")


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "loop_v.txt"
    path.write_text("frequency a a b b c c\n1e3 1 0 1 0 x 0\n")
    with pytest.raises(MeasureError):
        trim_loops.read_run(str(path))


def test_runs_on_other_frequencies_fail(tmp_path):
    gain = two_pole(1000, 1e3, 1e6)
    volt_run, current_run = injections(gain, 0.5)
    write_run(tmp_path / "loop_v.txt", FREQ, volt_run)
    write_run(tmp_path / "loop_i.txt", FREQ * 1.01, current_run)
    with pytest.raises(MeasureError, match="other frequencies"):
        trim_loops.margin_of(str(tmp_path), "loop")


POINT = "loop_point vi 31 0.9 0.9001 0.9003 0.2334 0.9"


def test_points_parsed():
    points = trim_loops.parse_points("Circuit: x\n" + POINT + "\n")
    assert points == {("vi", 31, 0.9): (0.9001, 0.9003, 0.2334, 0.9)}


@pytest.mark.parametrize("line, message", [
    ("loop_point vi 31 0.9 0.95 0.95 0.2334 0.9", "SUM"),
    ("loop_point vi 31 0.9 0.9001 0.85 0.2334 0.9", "FIX"),
    ("loop_point vi 31 0.9 0.9001 0.9003 0.2334 1.0", "VREF pin"),
    ("loop_point vi 31 0.9 0.9001 nan? 0.2334 0.9", "garbled"),
    ("loop_point other 31 0.9 0.9001 0.9003 0.2334 0.9", "garbled"),
    ("loop_point vi 31 0.9 0.9001 0.9003 0.9", "garbled"),
])
def test_bad_points_fail(line, message):
    with pytest.raises(MeasureError, match=message):
        trim_loops.parse_points(line + "\n")


def test_failed_operating_point_fails():
    with pytest.raises(MeasureError, match="did not converge"):
        trim_loops.parse_points(POINT + "\n", "Transient op started\n")


TOP = """\
.subckt lusca_chain VDD VSS SUM
Xbias VDD VSS IBT lusca_bias
Xtrim VDD VSS IBT SUM lusca_trim
.ends lusca_chain
"""


def test_chain_takes_the_probed_trim():
    text = trim_loops.chain_text(TOP, "vi")
    assert text.splitlines()[0] == ".subckt lusca_chain_vi VDD VSS SUM"
    assert "Xtrim VDD VSS IBT SUM lusca_trim_vi_probe" in text
    assert "Xbias VDD VSS IBT lusca_bias" in text
    assert text.splitlines()[-1] == ".ends lusca_chain_vi"


def test_chain_without_the_trim_fails():
    with pytest.raises(MeasureError, match="Xtrim"):
        trim_loops.chain_text(TOP.replace("Xtrim", "Xother"), "vi")


TOY = """\
* toy loop for the probe lines
.subckt toy_trim ref
G1 0 o ref fbp 1m
R1 o 0 1meg
C1 o 0 1p
E2 oi 0 o 0 1
R2 oi out 1k
Rl out 0 10k
Rin fbp 0 100k
Vprobe fbp out dc 0 ac 0
Iprobe 0 out dc 0 ac 0
.ends
.subckt toy_chain ref
Xtrim ref toy_trim
.ends
Vr ref 0 dc 0
Xdut ref toy_chain
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def test_probe_lines_in_ngspice(tmp_path):
    print("Tian's runs through ngspice on a loop with a known gain")
    lines = trim_loops.ac_lines("v.xdut.xtrim.vprobe", "xdut.xtrim.out", "xdut.xtrim.fbp", "toy")
    (tmp_path / "toy.sp").write_text(TOY + "\n".join(lines) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode == 0, result.stderr
    freq, volt_run = trim_loops.read_run(str(tmp_path / "toy_v.txt"))
    _, current_run = trim_loops.read_run(str(tmp_path / "toy_i.txt"))
    gain = trim_loops.tian(volt_run, current_run)
    drive = 1e3 * 1e4 / 1.1e4
    expected = 1000 * (10 / 11) / (1 + 1j * freq * 2 * math.pi * 1e-6) * 1e5 / (1e5 + drive)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_script_fails_without_header(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT], cwd=os.path.join(HERE, ".."), env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "_pm_deg" not in result.stdout

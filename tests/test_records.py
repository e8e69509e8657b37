"""Model record patterns and measurements"""

import math
import os
import sys
import types

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import records  # noqa: E402
from records import RecordError  # noqa: E402

CASES = os.path.join(HERE, "cases")
KNOWN_PARAMS = os.path.join(CASES, "model_known.params")
DUPLICATES = os.path.join(CASES, "records_duplicates.inc")
QUIET = records.QUIET_NS * 1e-9
GRID = np.arange(0, 100_001) * 10e-9


def level_at(points, t):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


# NRZ pattern

@pytest.mark.parametrize("power", [5, 50, 100])
def test_nrz_levels(power):
    print(f"NRZ at {power} uA^2: levels ±sqrt(P) after 50 us at zero")
    points = records.nrz_points(power * 1e-12)
    level = math.sqrt(power) * 1e-6
    currents = np.array([p[1] for p in points])
    assert points[0][0] == 0.0 and points[-1][0] == pytest.approx(1e-3, abs=1e-15)
    assert np.all(np.diff([p[0] for p in points]) > 0)
    assert np.max(np.abs(currents)) == pytest.approx(level, rel=1e-12)
    assert np.max(np.abs(currents)) <= records.INPUT_RANGE_A
    assert set(np.round(currents / level, 9)) <= {-1.0, 0.0, 1.0}
    assert level_at(points, QUIET - 1e-9) == 0.0
    assert {p[2] for p in points} == {0}


def test_nrz_follows_prbs7():
    print("bit 1 is +A, and edges last 25 ns")
    points = records.nrz_points(40e-12)
    level = math.sqrt(40e-12)
    bits = records.pattern.prbs7(20)
    for index, bit in enumerate(bits):
        middle = QUIET + (index + 0.5) * records.BIT_NS * 1e-9
        assert level_at(points, middle) == pytest.approx(level if bit else -level, rel=1e-12)
    first = next(index for index in range(1, 20) if bits[index] != bits[index - 1])
    edge = QUIET + first * records.BIT_NS * 1e-9
    assert level_at(points, edge + 12.5e-9) == pytest.approx(0, abs=1e-12)
    assert abs(level_at(points, edge + 25e-9)) == pytest.approx(level, rel=1e-12)


def test_nrz_mean_square():
    print("NRZ mean square: A^2 less 2/3 of each 25 ns edge's share")
    level = math.sqrt(80e-12)
    points = records.nrz_points(80e-12)
    bits = records.pattern.prbs7(1900)
    edges = sum(1 for index in range(900, 1900) if bits[index] != bits[index - 1])
    expected = level ** 2 * (1 - edges * (2 / 3) * 25e-9 / 500e-6)
    applied = records.pattern.mean_square(records.pwl(points), 500e-6, 1e-3)
    assert applied == pytest.approx(expected, rel=1e-9)
    assert applied == pytest.approx(80e-12, rel=0.03)


def test_nrz_beyond_range_fails():
    with pytest.raises(RecordError, match="input range"):
        records.nrz_points(120e-12)


# sine pattern

@pytest.mark.parametrize("power", [5, 20, 50])
def test_sine_peak_and_mean_square(power):
    print(f"sine at {power} uA^2: peak sqrt(2P), mean square within 0.05 %")
    points = records.sine_points(power * 1e-12)
    currents = np.array([p[1] for p in points])
    assert np.max(currents) == pytest.approx(math.sqrt(2 * power) * 1e-6, rel=1e-12)
    assert np.min(currents) == pytest.approx(-math.sqrt(2 * power) * 1e-6, rel=1e-12)
    assert np.max(np.abs(currents)) <= records.INPUT_RANGE_A
    applied = records.pattern.mean_square(records.pwl(points), 500e-6, 1e-3)
    assert abs(applied / (power * 1e-12) - 1) < 5e-4
    assert level_at(points, QUIET - 1e-9) == 0.0
    assert points[-1][0] == pytest.approx(1e-3, abs=1e-15)


def test_sine_points_per_period():
    points = records.sine_points(10e-12)
    inside = [p for p in points if 500e-6 <= p[0] < 501e-6]
    assert len(inside) >= 100


def test_sparse_sine_fails(monkeypatch):
    print("10 points a period lose several % of the mean square")
    monkeypatch.setattr(records, "SINE_POINTS", 10)
    with pytest.raises(RecordError, match="PWL mean square"):
        records.sine_points(20e-12)


def test_sine_beyond_range_fails():
    with pytest.raises(RecordError, match="input range"):
        records.sine_points(60e-12)


# trim pattern

def test_trim_codes_and_holds():
    print("every code -31..31 in order, 15 us each, ending at 1 ms")
    holds = records.trim_holds()
    assert [code for code, _, _ in holds] == list(range(-31, 32))
    assert all(end - start == 15_000 for _, start, end in holds)
    assert holds[-1][2] == 1_000_000
    assert holds[0][1] == 55_000
    points = records.trim_points()
    assert points[0] == (0.0, 0.0, 0)
    assert [p[2] for p in points[1:-1]] == list(range(-31, 32))
    assert points[-1][0] == pytest.approx(1e-3, abs=1e-15) and points[-1][2] == 31
    assert all(p[1] == 0.0 for p in points)
    assert np.all(np.diff([p[0] for p in points]) > 0)


def test_trim_levels_and_steps():
    print("a staircase of exactly 1 LSB a code, each step settling with 1 us")
    lsb = records.LSB_PCT / 100 * records.FULL_SCALE_V
    holds = records.trim_holds()
    vdet = np.full_like(GRID, 0.002)
    for code, start, _ in holds:
        after = GRID >= start * 1e-9
        target = 0.002 + code * lsb
        vdet[after] = target + (vdet[after][0] - target) * np.exp(-(GRID[after] - start * 1e-9) / 1e-6)
    levels = records.trim_levels(GRID, vdet)
    assert levels[31] == pytest.approx(0.002 + 31 * lsb, abs=1e-7)
    assert levels[-31] == pytest.approx(0.002 - 31 * lsb, abs=3e-6)
    steps = records.trim_steps(levels)
    assert sorted(steps) == list(range(-30, 32))
    assert all(step == pytest.approx(1.0, abs=1e-3) for step in steps.values())


# function pattern

def test_repeated_time_points_dropped():
    print("read a PWL with repeated corners")
    points = records.func_points(DUPLICATES)
    times = [p[0] for p in points]
    assert np.all(np.diff(times) > 0)
    assert points == [(0.0, 0.0, 0), (1e-6, 0.0, 0), (1.025e-6, 5e-6, 0), (2e-6, 5e-6, 0), (3e-6, 0.0, 0)]


def test_function_pattern_strictly_increasing():
    points = records.func_points()
    assert points[0][0] == 0.0 and points[-1][0] == pytest.approx(90e-6)
    assert np.all(np.diff([p[0] for p in points]) > 0)


@pytest.mark.parametrize("pwl", [[(0.0, 0.0), (1e-6, 0.0), (1e-6, 1e-6)],
                                 [(0.0, 0.0), (2e-6, 0.0), (1e-6, 0.0)],
                                 [(1e-6, 0.0), (2e-6, 0.0)]])
def test_step_or_backward_time_fails(pwl):
    with pytest.raises(RecordError):
        records.strictly_increasing(pwl)


# record measurements

def test_window_means_and_errors():
    print("zero level 20 mV, then 1 mV above the ideal after a transient")
    points = records.nrz_points(50e-12)
    applied = records.pattern.mean_square(records.pwl(points), 500e-6, 1e-3)
    final = 0.020 + records.IDEAL_GAIN * applied + 0.001
    vdet = np.where(GRID <= QUIET, 0.020, final)
    vdet[(GRID > 300e-6) & (GRID < 400e-6)] += 0.1
    figures = records.record_figures(GRID, vdet, points, "nrz")
    assert figures["mean_v"] == pytest.approx(final, abs=1e-12)
    assert figures["zero_v"] == pytest.approx(0.020, abs=1e-12)
    assert figures["applied_a2"] == pytest.approx(applied, rel=1e-12)
    assert figures["ideal_err_pct"] == pytest.approx(4.2, abs=1e-6)
    assert figures["zero_err_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["ripple_v"] == pytest.approx(0, abs=1e-12)
    assert figures["settle_s"] == pytest.approx(350e-6, abs=20e-9)


def test_ripple_of_last_100_us():
    print("3 mV amplitude at 2 MHz, with a larger excursion before the window")
    vdet = 0.1 + 0.003 * np.sin(2 * math.pi * 2e6 * GRID)
    vdet[(GRID > 850e-6) & (GRID < 880e-6)] += 0.05
    assert records.ripple(GRID, vdet) == pytest.approx(0.006, rel=0.01)
    vdet[GRID > 950e-6] += 0.004 * (GRID[GRID > 950e-6] > 990e-6)
    assert records.ripple(GRID, vdet) == pytest.approx(0.010, rel=0.01)


@pytest.mark.parametrize("start, final", [(0.0, 0.5), (0.5, 0.1)])
def test_settling_of_exponential(start, final):
    print(f"exponential from {start} to {final} V with 1 us from the 50 us start")
    vdet = np.where(GRID < QUIET, start, final + (start - final) * np.exp(-(GRID - QUIET) / 1e-6))
    expected = 1e-6 * math.log(abs(final - start) / records.SETTLE_BAND_V)
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(expected, rel=2e-3)


def test_settling_ignores_time_before_start():
    vdet = np.where(GRID < QUIET, 0.3, 0.1)
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(0, abs=1e-12)


def test_settling_inside_the_ripple_envelope():
    print("square ripple of ±8 mV at 2 MHz over a 1 us exponential from 0 to 0.4 V")
    square = 0.008 * np.sign(np.sin(2 * math.pi * 2e6 * GRID + 0.1))
    vdet = np.where(GRID < QUIET, 0.0, 0.4 * (1 - np.exp(-(GRID - QUIET) / 1e-6)) + square)
    low, high = records.envelope(GRID, vdet)
    assert low == pytest.approx(0.392 - records.SETTLE_BAND_V, abs=1e-9)
    assert high == pytest.approx(0.408 + records.SETTLE_BAND_V, abs=1e-9)

    # the exponential leaves the envelope while it is more than the band below 0.4 V
    expected = 1e-6 * math.log(0.4 / records.SETTLE_BAND_V)
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(expected, abs=0.3e-6)


def test_settling_after_a_late_excursion():
    print("a 10 mV excursion at 850 us, and one inside the last 100 us")
    vdet = np.where(GRID < QUIET, 0.0, 0.4)
    vdet[(GRID > 850e-6) & (GRID < 851e-6)] = 0.41
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(801e-6, abs=20e-9)
    vdet[(GRID > 850e-6) & (GRID < 851e-6)] = 0.39
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(801e-6, abs=20e-9)
    vdet[(GRID > 850e-6) & (GRID < 851e-6)] = 0.4
    vdet[(GRID > 950e-6) & (GRID < 951e-6)] = 0.41
    assert records.settle_time(GRID, vdet, QUIET) == pytest.approx(0, abs=1e-12)


def test_settling_needs_a_final_window():
    with pytest.raises(records.RecordError):
        records.settle_time(np.array([0.0, 1e-3]), np.array([0.0, 0.1]), 0.0, span_s=1e-9)


# worst of several values

@pytest.mark.parametrize("values, expected", [([-0.4, 0.3], -0.4), ([0.3, -0.4], -0.4),
                                              ([0.4, -0.3], 0.4), ([-0.3, 0.4], 0.4),
                                              ([2e-6, None, 5e-6], 5e-6), ([5e-6, 2e-6], 5e-6)])
def test_worst_either_order(values, expected):
    print(f"worst of {values}")
    assert records.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        records.worst([None])


# inputs that must fail

def test_known_params_read():
    values = records.load_params(KNOWN_PARAMS)
    assert values["r_ohm"] == 2e5 and values["trim_-31_a"] < 0


def test_missing_params_fail(tmp_path):
    print("no parameter file at the corner")
    with pytest.raises(RecordError, match="no parameter file"):
        records.load_params(records.params_path(str(tmp_path), "tt"))


@pytest.mark.parametrize("change", [("r_ohm 2", "r_ohm two"), ("tau_s 1", "tau_s 1 s"),
                                    ("vos_v 3.000000000000e-03\n", ""), ("a1 2", "a1 nan")])
def test_garbled_params_fail(tmp_path, change):
    print(f"parameter file with {change[0]!r} made {change[1]!r}")
    with open(KNOWN_PARAMS) as handle:
        text = handle.read()
    assert change[0] in text
    path = tmp_path / "lusca_power.params"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(RecordError):
        records.load_params(str(path))


def fake_model(output, count):
    model_run = records.model_api()
    return types.SimpleNamespace(simulate=lambda *args, **kwargs: model_run.read_output(str(output), count),
                                 ModelError=model_run.ModelError)


def write_output(path, rows):
    path.write_text("".join(f"{t:.12e} {v:.16e}\n" for t, v in rows))


def test_good_output_read(tmp_path):
    output = tmp_path / "run.out"
    write_output(output, [(n * 10e-9, 0.1) for n in range(101)])
    t, vdet = records.simulate(fake_model(output, 101), "x", "p", "q", str(output), 1e-6)
    assert len(t) == 101 and t[-1] == pytest.approx(1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "short", "backward"])
def test_bad_output_fails(tmp_path, damage):
    print(f"model output {damage}")
    output = tmp_path / "run.out"
    rows = [(n * 10e-9, 0.1) for n in range(101)]
    count = 101
    if damage == "short":
        rows, count = rows[:60], 60
    if damage == "backward":
        rows[50] = (0.2e-6, 0.1)
    if damage != "missing":
        write_output(output, rows)
    if damage == "garbled":
        output.write_text(output.read_text().replace("1.0000000000000001e-01", "1.0O0e-01", 1))
    if damage == "nan":
        output.write_text(output.read_text().replace("1.0000000000000001e-01", "nan", 1))
    with pytest.raises(RecordError):
        records.simulate(fake_model(output, count), "x", "p", "q", str(output), 1e-6)


def test_record_check_needs_whole_pattern():
    with pytest.raises(RecordError, match="covers"):
        records.check_record(GRID[:50_000], GRID[:50_000], 1e-3, 10e-9)
    with pytest.raises(RecordError, match="non-finite"):
        records.check_record(GRID, np.where(GRID > 5e-4, np.inf, 0.0), 1e-3, 10e-9)


@pytest.mark.parametrize("text, expected", [("* lusca_core, extracted by Magic\n.subckt lusca_core VDD VSS IBC X SUM\n",
                                                "extracted"),
                                               ("* lusca_core\n.subckt lusca_core VDD VSS IBC X SUM\n", "schematic")])
def test_core_source(tmp_path, text, expected):
    print(f"core netlist of the run: {expected}")
    (tmp_path / "cells.spice").write_text(text + ".ends\n")
    assert records.core_source(str(tmp_path)) == expected


@pytest.mark.parametrize("text", [None, "* lusca_core, extracted by Magic\n.subckt lusca_ota A B\n.ends\n"])
def test_core_source_missing_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(RecordError):
        records.core_source(str(tmp_path))


def test_transistor_logs(tmp_path):
    print("ngspice's time and the function figures from the transistor run")
    with pytest.raises(RecordError, match="missing"):
        records.ngspice_seconds(str(tmp_path))
    (tmp_path / "run.log").write_text("No. of Data Rows : 18001\n")
    assert records.ngspice_seconds(str(tmp_path)) is None
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 41.250 \n")
    assert records.ngspice_seconds(str(tmp_path)) == 41.25
    with pytest.raises(RecordError, match="missing"):
        records.func_figures(str(tmp_path))
    (tmp_path / "post.log").write_text("gain_err_pct = -2.0012\ntrack_err_pct = 0.4\n")
    assert records.func_figures(str(tmp_path)) == {"gain_err_pct": -2.0012, "track_err_pct": 0.4}
    (tmp_path / "post.log").write_text("gain_err_pct = -2.0O12\ntrack_err_pct = 0.4\n")
    with pytest.raises(RecordError):
        records.func_figures(str(tmp_path))
    (tmp_path / "post.log").write_text("gain_err_pct = -2.0\ngain_err_pct = -1.0\ntrack_err_pct = 0.4\n")
    with pytest.raises(RecordError, match="more than once"):
        records.func_figures(str(tmp_path))
    (tmp_path / "post.log").write_text("gain_err_pct = -2.0\n")
    with pytest.raises(RecordError, match="track_err_pct"):
        records.func_figures(str(tmp_path))


# report

def synthetic_results():
    results = {}
    for corner in records.CORNERS:
        rows = {"nrz": [], "sine": []}
        for kind, powers in (("nrz", records.NRZ_POWERS_UA2), ("sine", records.SINE_POWERS_UA2)):
            for power in powers:
                row = {"name": f"{kind}_{power:03d}", "power_ua2": power, "mean_v": 0.005 * power,
                       "zero_v": 0.001, "applied_a2": power * 1e-12, "ideal_err_pct": 0.1,
                       "zero_err_pct": -0.1, "ripple_v": 0.002, "envelope_v": (0.004 * power, 0.006 * power),
                       "settle_s": 5e-6 if kind == "nrz" else 3e-6 + power * 1e-8}
                rows[kind].append(row)
        trace = (np.linspace(40e-6, 100e-6, 61), np.linspace(0, 0.5, 61))
        results[corner] = dict(rows, trim={code: 0.00387 * code for code in records.CODES},
                               traces={"nrz_100": trace, "sine_050": trace})
    return results


def test_document_and_plots(tmp_path):
    print("page and plots from synthetic figures")
    results = synthetic_results()
    values = records.load_params(KNOWN_PARAMS)
    speed = {"transistors": {"wall_s": 120.0, "ngspice_s": None, "figures": {"gain_err_pct": -2.0, "track_err_pct": 0.4}},
             "model": {"run_s": 0.05, "build_s": 20.0, "points": 3056,
                       "figures": {"gain_err_pct": -1.9, "track_err_pct": 0.3}}}
    run = {"date": "2000-01-01 00:00:00", "script": records.SCRIPT, "simulator": "Verilator 5", "work": "build/records",
           "cores": {"tt": "extracted", "ss_cold": "extracted", "ff_hot": "schematic"}, "func_core": "extracted"}
    paths = {corner: KNOWN_PARAMS for corner in records.CORNERS}
    page = records.document(run, results, speed, paths, {corner: values for corner in records.CORNERS})
    lines = page.splitlines()
    assert lines[0] == "# lusca-power model records"
    assert lines[2].startswith("<!-- generated by scripts/records.py")
    assert "| 3.50 µs |" in page and "| model run | 0.050 s | 2400 |" in page
    assert "| 31 | 119.970 mV | 1.000 |" in page
    assert "(extracted core) at tt" in page and "(schematic core) at ff_hot" in page
    assert "extracted core at tt, extracted core at ss_cold, schematic core at ff_hot" in page
    for path in records.plots(results, str(tmp_path), run):
        assert os.path.getsize(path) < 100_000

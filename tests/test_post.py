"""Bench measurement tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import pattern  # noqa: E402
import post  # noqa: E402

POST = os.path.join(HERE, "..", "benches", "post.py")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# square law

def test_square_law_exact_fit():
    iin = np.linspace(-8e-6, 8e-6, 65)
    k, error = post.fit_square_law(iin, 0.1 + 5e9 * iin ** 2)
    assert k == pytest.approx(5e9, rel=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_square_law_odd_term_is_error():
    iin = np.linspace(-8e-6, 8e-6, 65)
    k, error = post.fit_square_law(iin, 5e9 * iin ** 2 + 1e3 * iin)
    assert k == pytest.approx(5e9, rel=1e-9)
    assert error == pytest.approx(1e3 * 8e-6 / 0.5 * 100, rel=1e-6)


def test_square_law_negative_gain_kept():
    iin = np.linspace(-8e-6, 8e-6, 33)
    k, _ = post.fit_square_law(iin, -5e9 * iin ** 2)
    assert k == pytest.approx(-5e9, rel=1e-9)


def test_square_law_too_few_points():
    iin = np.linspace(-8e-6, 8e-6, 17)
    with pytest.raises(post.MeasureError):
        post.fit_square_law(iin, iin ** 2)


def test_square_law_needs_zero_point():
    iin = np.linspace(-8e-6, 8e-6, 64)
    with pytest.raises(post.MeasureError):
        post.fit_square_law(iin, iin ** 2)


# window average

def test_window_mean_of_ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert post.window_mean(t, 2 * t, 1.0, 3.0) == pytest.approx(4.0)
    assert post.window_mean(t, 2 * t, 0.5, 1.5) == pytest.approx(2.0)


def test_window_outside_run_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(post.MeasureError):
        post.window_mean(t, t, 0.5, 1.5)
    with pytest.raises(post.MeasureError):
        post.window_mean(t, t, 0.6, 0.4)


# second harmonic

def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 4e-6], rng.uniform(0, 4e-6, 4000))))
    y = 1e-6 + 0.3e-6 * np.cos(2 * math.pi * 2e6 * t + 0.4) + 0.2e-6 * np.sin(2 * math.pi * 1e6 * t)
    assert post.tone_amplitude(t, y, 2e6, 8) == pytest.approx(0.3e-6, rel=2e-3)
    assert post.tone_amplitude(t, y, 1e6, 4) == pytest.approx(0.2e-6, rel=2e-3)


def test_tone_record_too_short():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(post.MeasureError):
        post.tone_amplitude(t, t, 2e6, 8)


def write_hd2(folder, freqs, grow):
    """hd2 records of six input periods whose 2f tone grows by `grow` each period."""
    for index, freq in enumerate(freqs):
        t = np.linspace(0, 6 / freq, 1201)
        amplitude = 300e-9 * (1 + grow) ** (t * freq)
        write_table(os.path.join(folder, f"hd2_{index}.txt"), ["time", "iout", "fin_hz"],
                    [t, -2e-7 + amplitude * np.cos(2 * math.pi * 2 * freq * t), np.full_like(t, freq)])


def test_hd2_records_steady(tmp_path):
    write_hd2(tmp_path, [1e6, 2e6, 3e6], 0)
    freqs, amplitudes = post.hd2_records(str(tmp_path))
    assert freqs == [1e6, 2e6, 3e6]
    assert amplitudes == pytest.approx([300e-9] * 3, rel=1e-3)


def test_hd2_records_growing_tone_fails(tmp_path):
    write_hd2(tmp_path, [1e6, 2e6, 3e6], 0.05)
    with pytest.raises(post.MeasureError, match="last two input periods"):
        post.hd2_records(str(tmp_path))


def test_hd2_drift_of_one_record():
    t = np.linspace(0, 6e-6, 2401)
    steady = np.cos(2 * math.pi * 2e6 * t)
    stepped = steady * np.where(t > 5e-6, 1.1, 1.0)
    assert post.period_drift(t, steady, 1e6) == pytest.approx(0, abs=1e-3)
    assert post.period_drift(t, stepped, 1e6) == pytest.approx(0.1, rel=0.02)


def single_pole(freqs, corner):
    return [1 / math.sqrt(1 + (f / corner) ** 2) for f in freqs]


FREQS = [1e6, 1.5e6, 2.2e6, 3.3e6, 5e6, 7e6, 10e6, 14e6, 20e6]


def test_bandwidth_of_single_pole():
    assert post.bandwidth(FREQS, single_pole(FREQS, 12e6)) == pytest.approx(12e6, rel=0.03)
    assert post.bandwidth(FREQS, single_pole(FREQS, 6e6)) == pytest.approx(6e6, rel=0.03)


def test_bandwidth_in_either_order():
    amplitudes = single_pole(FREQS, 12e6)
    forward = post.bandwidth(FREQS, amplitudes)
    backward = post.bandwidth(FREQS[::-1], amplitudes[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_bandwidth_rising_response_has_no_crossing():
    with pytest.raises(post.MeasureError):
        post.bandwidth(FREQS, [1 / a for a in single_pole(FREQS, 12e6)])


def test_bandwidth_wide_gap_fails():
    freqs = [1e6, 2e6, 4e6, 16e6]
    with pytest.raises(post.MeasureError):
        post.bandwidth(freqs, single_pole(freqs, 8e6))


def test_bandwidth_reference_above_1mhz_fails():
    freqs = FREQS[1:]
    with pytest.raises(post.MeasureError):
        post.bandwidth(freqs, single_pole(freqs, 12e6))


# start-up

POWER_TAGS = ("0", "p31", "m31")


def startup_record(tau, start, final=0.02):
    t = np.linspace(0, 60e-6, 6001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.8
    vdet = np.where(t < start, -0.9, final - (final + 0.9) * np.exp(-(t - start) / tau))
    return t, vdd, vdet


def test_settle_of_exponential():
    t, vdd, vdet = startup_record(1e-6, 10e-6)
    expected = 10e-6 + 1e-6 * math.log(0.92 / 0.005) - 9e-6
    settle, settled = post.settle_to(t, vdd, vdet, 0.02, 1.8)
    assert settled and settle == pytest.approx(expected, abs=2e-8)


def test_settle_is_judged_against_the_operating_point():
    # a part that never leaves -0.3 mV is settled on its own last sample, not against +129 mV
    t, vdd, _ = startup_record(1e-6, 10e-6)
    vdet = np.full_like(t, -0.3e-3)
    assert post.settle_to(t, vdd, vdet, float(vdet[-1]), 1.8) == (0.0, True)
    settle, settled = post.settle_to(t, vdd, vdet, 0.129, 1.8)
    assert not settled and settle == pytest.approx(51e-6, abs=1e-8)


def test_settle_takes_last_exit():
    t, vdd, vdet = startup_record(1e-6, 10e-6)
    vdet = vdet + np.where((t > 30e-6) & (t < 31e-6), 0.02, 0.0)
    settle, settled = post.settle_to(t, vdd, vdet, 0.02, 1.8)
    assert settled and settle == pytest.approx(31e-6 - 9e-6, abs=2e-8)


def test_settle_needs_five_time_constants_in_band():
    t, vdd, vdet = startup_record(1e-6, 10e-6)
    late = t > 55e-6
    vdet = np.where(late, vdet, vdet + 0.1)
    settle, settled = post.settle_to(t, vdd, vdet, 0.02, 1.8)
    assert not settled and settle == pytest.approx(51e-6, abs=1e-8)


def test_settle_ending_out_of_band_is_not_settled():
    t, vdd, vdet = startup_record(1e-6, 10e-6)
    vdet[-1] += 0.1
    settle, settled = post.settle_to(t, vdd, vdet, 0.02, 1.8)
    assert not settled and settle == pytest.approx(51e-6, abs=1e-8)


def test_settle_without_ramp_fails():
    t, vdd, vdet = startup_record(1e-6, 10e-6)
    with pytest.raises(post.MeasureError):
        post.settle_to(t, 0.5 * vdd, vdet, 0.02, 1.8)


def release_record(at):
    t = np.linspace(0, 60e-6, 6001)
    rel = np.where(t >= at, 1.8, 0.0)
    ya = 0.5 + 0.1 * np.exp(-t / 5e-6)
    return t, rel, ya


def test_release_point():
    t, rel, ya = release_record(14e-6)
    released, line = post.release_point(t, rel, ya, 1.8)
    assert released == pytest.approx(14e-6, abs=1e-8)
    assert line == pytest.approx(0.5 + 0.1 * math.exp(-14 / 5), abs=1e-4)


def test_release_that_never_comes():
    t, rel, ya = release_record(70e-6)
    assert post.release_point(t, rel, ya, 1.8) == (None, None)


def test_release_that_comes_back_fails():
    t, rel, ya = release_record(14e-6)
    rel[(t > 30e-6) & (t < 31e-6)] = 0.0
    with pytest.raises(post.MeasureError):
        post.release_point(t, rel, ya, 1.8)


def write_power_run(folder, settles, releases, op_offsets=(0.0, 0.0, 0.0), rel_op=1.8, log="Note: fine\n"):
    t = np.linspace(0, 60e-6, 6001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.8
    columns = {"time": t, "idd_0": -np.where(t > 50e-6, 100e-6, 90e-6)}
    op = {"op_vdd": 1.8}
    for tag, settle, release, offset in zip(POWER_TAGS, settles, releases, op_offsets):
        final = {"0": 0.0, "p31": 0.13, "m31": -0.13}[tag]
        columns[f"vdd_{tag}"] = vdd
        columns[f"vdet_{tag}"] = np.where(t < 9e-6 + settle, final + 0.05, final)
        columns[f"ya_{tag}"] = np.full_like(t, 0.5 + offset)
        columns[f"rel_{tag}"] = np.where(t >= release, 1.8, 0.0)
        op[f"op_vdet_{tag}"] = final
        op[f"op_ya_{tag}"] = 0.5
        op[f"op_rel_{tag}"] = rel_op
    names = list(columns)
    write_table(os.path.join(folder, "power.txt"), names, [columns[name] for name in names])
    with open(os.path.join(folder, "power_op.txt"), "w") as handle:
        handle.write(" ".join(op) + "\n" + " ".join(f"{value:.9e}" for value in op.values()) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def run_post(folder, bench):
    return subprocess.run([sys.executable, POST, bench], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("settles", [(3e-6, 12e-6, 7e-6), (12e-6, 3e-6, 7e-6), (3e-6, 7e-6, 12e-6)])
def test_power_prints_the_worst_code(tmp_path, settles):
    write_power_run(tmp_path, settles, (12e-6, 13e-6, 14e-6), op_offsets=(0.001, -0.004, 0.002))
    result = run_post(tmp_path, "power")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(12.0, abs=0.02)
    assert found["settle_code"] == {0: 0, 1: 31, 2: -31}[settles.index(12e-6)]
    assert found["release_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["release_code"] == 31
    assert found["idd_ua"] == pytest.approx(100.0, abs=1e-3)


def test_power_without_a_release_prints_a_failing_settle(tmp_path):
    # the pull-down never lets go and code +31 stays 50 mV off its operating point
    write_power_run(tmp_path, (3e-6, 70e-6, 5e-6), (12e-6, 70e-6, 14e-6))
    result = run_post(tmp_path, "power")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(51.0, abs=0.02)
    assert found["settle_code"] == 31
    assert "release_mv" not in found and "never released" in result.stdout


def test_power_fails_where_the_operating_point_holds_the_pull_down(tmp_path):
    write_power_run(tmp_path, (3e-6, 4e-6, 5e-6), (12e-6, 13e-6, 14e-6), rel_op=0.1)
    assert run_post(tmp_path, "power").returncode != 0


def test_power_fails_on_a_failed_operating_point(tmp_path):
    write_power_run(tmp_path, (3e-6, 4e-6, 5e-6), (12e-6, 13e-6, 14e-6), log="Transient op started\n")
    assert run_post(tmp_path, "power").returncode != 0


def test_power_fails_without_its_operating_point(tmp_path):
    write_power_run(tmp_path, (3e-6, 4e-6, 5e-6), (12e-6, 13e-6, 14e-6))
    os.remove(os.path.join(tmp_path, "power_op.txt"))
    assert run_post(tmp_path, "power").returncode != 0


def test_power_fails_on_a_garbled_operating_point(tmp_path):
    write_power_run(tmp_path, (3e-6, 4e-6, 5e-6), (12e-6, 13e-6, 14e-6))
    with open(os.path.join(tmp_path, "power_op.txt"), "a") as handle:
        handle.write("1 2 3\n")
    assert run_post(tmp_path, "power").returncode != 0


# function pattern

def pattern_response(gain, offset=0.0):
    pts = pattern.points()
    t = np.array([p[0] for p in pts])
    i = np.array([p[1] for p in pts])
    # refine so that linear interpolation of i^2 is close to exact
    fine = np.union1d(t, np.linspace(0, pattern.STOP_S, 400001))
    i_fine = np.interp(fine, t, i)
    return fine, offset + gain * i_fine ** 2, pts


def test_function_ideal_square_law():
    t, vdet, pts = pattern_response(5e9, offset=0.01)
    gain_error, track, k, _ = post.function_figures(t, vdet, pts)
    assert k == pytest.approx(5e9, rel=1e-3)
    assert gain_error == pytest.approx(-0.016, abs=0.02)
    assert track == pytest.approx(0, abs=0.05)


def test_function_double_gain():
    t, vdet, pts = pattern_response(10e9)
    gain_error, track, _, _ = post.function_figures(t, vdet, pts)
    assert gain_error == pytest.approx(100, abs=0.1)
    assert track == pytest.approx(0, abs=0.05)


def test_function_sine_error_counts():
    t, vdet, pts = pattern_response(5e9)
    vdet = vdet + np.where((t > 50e-6) & (t < 60e-6), 0.01, 0.0)
    _, track, _, _ = post.function_figures(t, vdet, pts)
    assert track == pytest.approx(2.0, abs=0.02)


def test_function_inverted_output_fails():
    t, vdet, pts = pattern_response(-5e9)
    with pytest.raises(post.MeasureError):
        post.function_figures(t, vdet, pts)


def test_mean_square_of_pwl():
    pts = [(0.0, 0.0), (1.0, 2.0), (3.0, 2.0)]
    assert pattern.mean_square(pts, 0.0, 1.0) == pytest.approx(4 / 3)
    assert pattern.mean_square(pts, 1.0, 3.0) == pytest.approx(4.0)
    assert pattern.mean_square(pts, 0.5, 1.5) == pytest.approx(7 / 6 + 2)


def test_prbs7_period_and_balance():
    bits = pattern.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_pattern_windows_hold_levels():
    pts = pattern.points()
    assert pattern.mean_square(pts, 25e-6, 30e-6) == pytest.approx(7.07e-6 ** 2)
    assert pattern.mean_square(pts, 55e-6, 60e-6) == pytest.approx(50e-12, rel=3e-4)


# files

def test_read_table_missing_file(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(str(tmp_path / "none.txt"), ["time"])


def test_read_table_garbled_row(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time vdet\n0 1\n1e-6 nan-ish\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path), ["time", "vdet"])


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "data.txt"
    write_table(path, ["time", "other"], [[0, 1], [2, 3]])
    with pytest.raises(post.MeasureError):
        post.read_table(str(path), ["time", "vdet"])


def test_read_pwl_garbled(tmp_path):
    path = tmp_path / "pattern.inc"
    path.write_text("Iin 0 iin pwl(\n+ 0 0\n+ 1e-6 x\n+ )\n")
    with pytest.raises(ValueError):
        pattern.read_pwl(str(path))


def test_command_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, POST, "core_dc"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_command_prints_square_law(tmp_path):
    iin = np.linspace(-8e-6, 8e-6, 65)
    write_table(tmp_path / "core_dc.txt", ["i-sweep", "vdet"], [iin, 0.02 + 5e9 * iin ** 2 + 2e3 * iin])
    result = subprocess.run([sys.executable, POST, "core_dc"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    assert "gain_mv_ua2 = 5.00000" in result.stdout
    assert "sq_err_pct = 3.2000" in result.stdout


def test_window_fit_uses_inner_range(tmp_path):
    iin = np.linspace(-10e-6, 10e-6, 81)
    clipped = np.minimum(5e9 * iin ** 2, 5e9 * (8e-6) ** 2)
    write_table(tmp_path / "window.txt", ["i-sweep", "vdet"], [iin, clipped])
    result = subprocess.run([sys.executable, POST, "window"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    assert "sq_err_pct = 0.0000" in result.stdout


def test_committed_pattern_is_current():
    committed = pattern.read_pwl(pattern.PATTERN_FILE)
    fresh = pattern.points()
    assert len(committed) == len(fresh)
    for (t_old, i_old), (t_new, i_new) in zip(committed, fresh):
        assert t_old == pytest.approx(t_new, abs=1e-15)
        assert i_old == pytest.approx(i_new, abs=1e-12)


# trim settling

def settle_run(folder, taus, unit=19e-9, rel=1.8, ends=None):
    t = np.linspace(0, 14e-6, 2801)
    columns = {"time": t, "supply": np.full_like(t, 1.8)}
    for index, ((first, second), tau) in enumerate(zip(post.SETTLE_STEPS, taus), 1):
        before, after = first * unit, second * unit
        if ends is not None:
            after = ends(index, after)
        rise = np.where(t > post.SETTLE_STEP_S, 1 - np.exp(-(t - post.SETTLE_STEP_S) / tau), 0.0)
        columns[f"step_{index}"] = before + (after - before) * rise
        columns[f"rel_{index}"] = np.full_like(t, rel)
    names = list(columns)
    write_table(os.path.join(folder, "trim_settle.txt"), names, [columns[name] for name in names])


def test_step_tau_of_exponential():
    t = np.linspace(0, 14e-6, 2801)
    current = np.where(t > post.SETTLE_STEP_S, 19e-9 * (1 - np.exp(-(t - post.SETTLE_STEP_S) / 0.7e-6)), 0.0)
    tau, change = post.step_tau(t, current)
    assert tau == pytest.approx(0.7e-6, abs=0.01e-6)
    assert change == pytest.approx(19e-9, rel=1e-4)


@pytest.mark.parametrize("slow", [0, 3, 7])
def test_trim_settle_prints_the_slowest_step(tmp_path, slow):
    taus = [0.3e-6] * len(post.SETTLE_STEPS)
    taus[slow] = 0.9e-6
    taus[(slow + 1) % len(taus)] = 0.6e-6
    settle_run(tmp_path, taus)
    result = run_post(tmp_path, "trim_settle")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["tau_us"] == pytest.approx(0.9, abs=0.01)
    assert (found["tau_from"], found["tau_to"]) == post.SETTLE_STEPS[slow]


def test_trim_settle_fails_on_a_swapped_sign(tmp_path):
    settle_run(tmp_path, [0.3e-6] * 8, ends=lambda index, after: -after if index == 1 else after)
    assert run_post(tmp_path, "trim_settle").returncode != 0


def test_trim_settle_fails_on_a_double_step(tmp_path):
    settle_run(tmp_path, [0.3e-6] * 8, ends=lambda index, after: 2 * after if index == 2 else after)
    assert run_post(tmp_path, "trim_settle").returncode != 0


def test_trim_settle_fails_while_still_moving(tmp_path):
    settle_run(tmp_path, [0.3e-6] * 7 + [5e-6])
    assert run_post(tmp_path, "trim_settle").returncode != 0


def test_trim_settle_fails_with_the_pull_down_on(tmp_path):
    settle_run(tmp_path, [0.3e-6] * 8, rel=0.0)
    assert run_post(tmp_path, "trim_settle").returncode != 0


def test_trim_settle_fails_without_its_record(tmp_path):
    assert run_post(tmp_path, "trim_settle").returncode != 0


def test_trim_settle_ignores_one_stray_point(tmp_path):
    settle_run(tmp_path, [0.4e-6] * 8)
    path = os.path.join(tmp_path, "trim_settle.txt")
    with open(path) as handle:
        lines = handle.readlines()
    words = lines[-3].split()
    words[3] = f"{float(words[3]) * 1.5:.12e}"
    lines[-3] = " ".join(words) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    result = run_post(tmp_path, "trim_settle")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tau_us"] == pytest.approx(0.4, abs=0.01)

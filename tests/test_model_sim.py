"""Model and model runner tests"""

import math
import os
import stat
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import fit  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "model_known.params")
STEP_S = 1e-9


@pytest.fixture(scope="module")
def runnables(tmp_path_factory):
    work = tmp_path_factory.mktemp("model_builds")
    built = {}
    for simulator in run.SIMULATORS:
        print(f"build the model in {simulator}")
        built[simulator] = run.build(simulator, str(work))
    return built


@pytest.fixture(params=run.SIMULATORS)
def model(request, runnables):
    return request.param, runnables[request.param]


def known(**changes):
    values = params.read(KNOWN)
    values.update(changes)
    return values


def write_params(path, values):
    params.write(path, values, "test case")
    return str(path)


def expected_vdet(values, iin_a, code):
    isq = (values["a0_a"] + values["a1"] * iin_a + values["a2_per_a"] * iin_a ** 2
           + values["a3_per_a2"] * iin_a ** 3)
    return values["r_ohm"] * (isq + values[params.trim_key(code)]) + values["vos_v"]


def simulate(model, params_path, points, work, every=1):
    simulator, runnable = model
    pattern = os.path.join(work, "case.pattern")
    run.write_pattern(pattern, points)
    out = os.path.join(work, f"case_{simulator}.out")
    return run.simulate(simulator, runnable, params_path, pattern, out, every)


def at(times, values, time_s):
    index = int(round(time_s / (times[1] - times[0])))
    assert times[index] == pytest.approx(time_s, rel=1e-9)
    return values[index]


# DC transfer

def test_dc_transfer(model, tmp_path):
    simulator, runnable = model
    print(f"{simulator}: held currents and codes against r*(isq + trim) + vos")
    values = known()
    levels = [(0.0, 0), (10e-6, 0), (-10e-6, 0), (-7e-6, 5), (7e-6, -5), (4e-6, 31), (-3e-6, -31),
              (2.5e-6, -17)]
    vdet = run.hold_levels(simulator, runnable, KNOWN, str(tmp_path), levels)
    expected = [expected_vdet(values, iin_a, code) for iin_a, code in levels]
    assert all(values["vdet_min_v"] < value < values["vdet_max_v"] for value in expected)
    print("  " + " ".join(f"{value:.6f}" for value in vdet))
    np.testing.assert_allclose(vdet, expected, rtol=1e-6)


def test_dc_trim_sign(model, tmp_path):
    simulator, runnable = model
    print(f"{simulator}: code +5 raises Vdet by trim_5_a, code -5 lowers it by trim_-5_a")
    values = known()
    levels = [(0.0, 0), (0.0, 5), (0.0, -5)]
    zero, plus, minus = run.hold_levels(simulator, runnable, KNOWN, str(tmp_path), levels)
    r_ohm = values["r_ohm"]
    assert plus - zero == pytest.approx(r_ohm * (values["trim_5_a"] - values["trim_0_a"]), rel=1e-6)
    assert minus - zero == pytest.approx(r_ohm * (values["trim_-5_a"] - values["trim_0_a"]), rel=1e-6)


def test_dc_at_another_step(tmp_path):
    print("icarus at a 2.5 ns step: the same DC transfer")
    runnable = run.build("icarus", str(tmp_path), step_ns=2.5)
    values = known()
    levels = [(10e-6, 0), (-7e-6, 5), (7e-6, -5)]
    vdet = run.hold_levels("icarus", runnable, KNOWN, str(tmp_path), levels)
    np.testing.assert_allclose(vdet, [expected_vdet(values, *level) for level in levels], rtol=1e-6)


# dynamics

@pytest.mark.parametrize("kind", ["code", "current"])
def test_time_constant(model, tmp_path, kind):
    simulator, _ = model
    print(f"{simulator}: a step of {kind} is 1 - 1/e of the way at tau")
    values = known(fp_hz=1e12)
    path = write_params(tmp_path / "fast_pole.params", values)
    start, tau = 1e-6, values["tau_s"]
    if kind == "code":
        before, after = (2e-6, 0), (2e-6, 31)
        points = [(0.0, *before), (start, *after), (start + 3 * tau, *after)]
    else:
        before, after = (0.0, 0), (8e-6, 0)
        points = [(0.0, *before), (start - STEP_S, *before), (start, *after), (start + 3 * tau, *after)]
    times, vdet = simulate(model, path, points, str(tmp_path))
    old, new = expected_vdet(values, *before), expected_vdet(values, *after)
    assert at(times, vdet, start) == pytest.approx(old, rel=1e-12)
    fraction = (at(times, vdet, start + tau) - old) / (new - old)
    print(f"  {fraction:.6f} of the way")
    assert fraction == pytest.approx(1 - 1 / math.e, abs=1e-3)


def test_pole(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: a sine at fp gives half its mean square after the pole")
    fp_hz, amplitude, periods = 1e6, 8e-6, 30
    values = known(fp_hz=fp_hz, a0_a=0.0, a1=0.0, a3_per_a2=0.0)
    path = write_params(tmp_path / "pole.params", values)
    points = [(k / (100 * fp_hz), amplitude * math.sin(2 * math.pi * k / 100), 0)
              for k in range(100 * periods + 1)]
    times, vdet = simulate(model, path, points, str(tmp_path))
    settled = (times >= (periods - 10) / fp_hz - STEP_S / 2) & (times < periods / fp_hz - STEP_S / 2)
    assert np.count_nonzero(settled) == round(10 / fp_hz / STEP_S)
    isq = (np.mean(vdet[settled]) - values["vos_v"]) / values["r_ohm"] - values["trim_0_a"]
    ratio = isq / (values["a2_per_a"] * amplitude ** 2 / 4)
    print(f"  mean isq {isq:.4e} A, {ratio:.4f} of a2*A^2/4")
    assert ratio == pytest.approx(1, abs=0.01)


def sine_points(freq, peak, periods, per_period=200):
    return [(k / (per_period * freq), peak * math.sin(2 * math.pi * k / per_period), 0)
            for k in range(per_period * periods + 1)]


def settled_isq(values, times, vdet, freq, periods, last=10):
    """Mean and complex fundamental of isq over the last periods, Vdet following isq within a step."""
    window = (times >= (periods - last) / freq - STEP_S / 2) & (times < periods / freq - STEP_S / 2)
    isq = (vdet[window] - values["vos_v"]) / values["r_ohm"] - values["trim_0_a"]
    first = 2 * np.mean(isq * np.exp(-2j * math.pi * freq * times[window]))
    return float(np.mean(isq)), complex(first)


def test_splitter_loss(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: a sine 50 times above fs loses |1 - ds s/(1 + s)|^2 of its mean square")
    freq, amplitude, periods = 5e6, 8e-6, 60
    values = known(fs_hz=freq / 50, ds=0.2, fp_hz=1e12, a0_a=0.0, a1=0.0, a3_per_a2=0.0, tau_s=1e-9)
    path = write_params(tmp_path / "loss.params", values)
    times, vdet = simulate(model, path, sine_points(freq, amplitude, periods), str(tmp_path))
    mean, _ = settled_isq(values, times, vdet, freq, periods)
    loss = abs(1 - 0.2 * 50j / (1 + 50j)) ** 2
    print(f"  mean isq {mean:.4e} A, {mean / (values['a2_per_a'] * amplitude ** 2 / 2):.4f} against {loss:.4f}")
    assert mean == pytest.approx(values["a2_per_a"] * loss * amplitude ** 2 / 2, rel=2e-3)


def test_stack_top(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: the stack-top term at fa is ga/sqrt(2) of the input and leads it by 45 degrees")
    freq, amplitude, periods = 1e6, 8e-6, 30
    values = known(fa_hz=freq, ga=0.02, fp_hz=1e12, a0_a=0.0, a1=0.0, a2_per_a=0.0, a3_per_a2=0.0, tau_s=1e-9)
    path = write_params(tmp_path / "top.params", values)
    times, vdet = simulate(model, path, sine_points(freq, amplitude, periods), str(tmp_path))
    _, first = settled_isq(values, times, vdet, freq, periods)
    ratio = first / (-1j * amplitude)
    print(f"  {abs(ratio):.5f} at {math.degrees(math.atan2(ratio.imag, ratio.real)):.2f} degrees")
    assert abs(ratio) == pytest.approx(0.02 / math.sqrt(2), rel=5e-3)
    assert math.degrees(math.atan2(ratio.imag, ratio.real)) == pytest.approx(45, abs=1)


def test_stack_top_compression(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: far above fa the stack-top term shrinks by 3/4 ca A^2")
    freq, amplitude, periods = 1e6, 5e-6, 20
    values = known(fa_hz=1e3, ga=0.02, ca_per_a2=1e10, fp_hz=1e12, a0_a=0.0, a1=0.0, a2_per_a=0.0,
                   a3_per_a2=0.0, tau_s=1e-9)
    path = write_params(tmp_path / "compressed.params", values)
    times, vdet = simulate(model, path, sine_points(freq, amplitude, periods), str(tmp_path))
    _, first = settled_isq(values, times, vdet, freq, periods)
    expected = 0.02 * amplitude * (1 - 0.75 * 1e10 * amplitude ** 2)
    print(f"  {abs(first):.5e} A against {expected:.5e} A")
    assert abs(first) == pytest.approx(expected, rel=5e-3)


def test_model_follows_fitting_replica(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: isq step for step against the replica the bench fits with")
    values = known(fs_hz=0.7e6, ds=0.05, fp_hz=25e6, fa_hz=1.3e6, ga=0.03, ca_per_a2=3e9, tau_s=1e-15)
    path = write_params(tmp_path / "replica.params", values)
    points = sine_points(2e6, 9e-6, 4, per_period=500)
    times, vdet = simulate(model, path, points, str(tmp_path))
    iin = np.array([point[1] for point in points])
    assert len(iin) == len(times)
    base, term = fit.squarer_response(STEP_S, iin, values)
    isq = (vdet - values["vos_v"]) / values["r_ohm"] - values["trim_0_a"]
    np.testing.assert_allclose(isq, base + values["ca_per_a2"] * term, rtol=0, atol=1e-14)


def test_clipping(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: Vdet clips at both ends and recovers from the clipped value")
    high, low = 0.3, -0.05
    values = known(vdet_min_v=low, vdet_max_v=high, fp_hz=1e12)
    path = write_params(tmp_path / "clip.params", values)
    tau = values["tau_s"]
    inside = expected_vdet(values, 0.0, 0)
    assert expected_vdet(values, 10e-6, 0) > high and expected_vdet(values, 0.0, -31) < low
    points = [(0.0, 10e-6, 0), (5e-6 - STEP_S, 10e-6, 0), (5e-6, 0.0, 0), (10e-6, 0.0, -31), (15e-6, 0.0, -31)]
    times, vdet = simulate(model, path, points, str(tmp_path))

    # VOUT - VREF leaves a rounding error of a few 1e-17 V
    exact = 1e-15
    assert at(times, vdet, 0.0) == pytest.approx(high, abs=exact)
    assert at(times, vdet, 5e-6) == pytest.approx(high, abs=exact)
    assert at(times, vdet, 5e-6 + tau) == pytest.approx(inside + (high - inside) / math.e, rel=1e-9)
    assert at(times, vdet, 15e-6) == pytest.approx(low, abs=exact)
    assert np.max(vdet) == pytest.approx(high, abs=exact)
    assert np.min(vdet) == pytest.approx(low, abs=exact)


def test_simulators_agree(runnables, tmp_path):
    print("Icarus and Verilator on one pattern of sine current and switched codes")
    pattern = str(tmp_path / "agree.pattern")
    points = [(k * 1e-6, 10e-6 * math.sin(2 * math.pi * k / 20), (7 * k) % 63 - 31) for k in range(21)]
    run.write_pattern(pattern, points)
    results = {}
    for simulator, runnable in runnables.items():
        out = str(tmp_path / f"agree_{simulator}.out")
        results[simulator] = run.simulate(simulator, runnable, KNOWN, pattern, out)
    (times_a, vdet_a), (times_b, vdet_b) = results.values()
    assert len(vdet_a) == 20001
    np.testing.assert_array_equal(times_a, times_b)
    difference = np.max(np.abs(vdet_a - vdet_b))
    print(f"  largest difference {difference:.3e} V over a swing of {np.ptp(vdet_a):.3f} V")
    assert difference < 1e-9


def test_every(model, tmp_path):
    simulator, _ = model
    print(f"{simulator}: a sample every 7 steps repeats every seventh sample")
    points = [(0.0, 0.0, 0), (1e-6, 5e-6, 3), (2.5e-6, -5e-6, -3)]
    times, vdet = simulate(model, KNOWN, points, str(tmp_path))
    sparse_times, sparse_vdet = simulate(model, KNOWN, points, str(tmp_path), every=7)
    assert len(sparse_times) == 2500 // 7 + 1
    np.testing.assert_array_equal(sparse_vdet, vdet[::7])


# bad inputs

def edited_params(path, edit):
    with open(KNOWN) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(edit(lines)) + "\n")
    return str(path)


def replace_line(key, line):
    return lambda lines: [line if old.startswith(f"{key} ") else old for old in lines]


PARAMS_FAULTS = {
    "missing key": (lambda lines: [line for line in lines if not line.startswith("tau_s ")],
                    "missing parameter tau_s"),
    "missing trim": (lambda lines: [line for line in lines if not line.startswith("trim_-31_a ")],
                     "missing parameter trim_-31_a"),
    "garbled value": (replace_line("vos_v", "vos_v 3.0e-03x"), "vos_v has no number"),
    "bare exponent": (replace_line("a1", "a1 2e"), "a1 has no number"),
    "infinite value": (replace_line("a1", "a1 1e999"), "a1 is not finite"),
    "extra word": (replace_line("a1", "a1 2e-3 A"), "expected 'name value'"),
    "unknown key": (lambda lines: lines + ["trim_32_a 1e-9"], "unknown parameter trim_32_a"),
    "repeated key": (lambda lines: lines + ["vos_v 1e-3"], "vos_v given twice"),
    "zero tau": (replace_line("tau_s", "tau_s 0"), "tau_s must be positive"),
    "negative pole": (replace_line("fp_hz", "fp_hz -1e6"), "fp_hz must be positive"),
    "zero splitter pole": (replace_line("fs_hz", "fs_hz 0"), "fs_hz must be positive"),
    "negative stack top": (replace_line("fa_hz", "fa_hz -2e6"), "fa_hz must be positive"),
    "whole input lost": (replace_line("ds", "ds 1.0"), "ds must lie between -1 and 1"),
    "inverted range": (replace_line("vdet_min_v", "vdet_min_v 0.6"), "vdet_min_v must lie below"),
}


@pytest.mark.parametrize("fault", PARAMS_FAULTS)
def test_bad_params_fail(model, tmp_path, fault):
    simulator, runnable = model
    edit, message = PARAMS_FAULTS[fault]
    print(f"{simulator}: parameter file with a {fault}")
    path = edited_params(tmp_path / "bad.params", edit)
    with pytest.raises(params.ParamError):
        params.read(path)
    with pytest.raises(run.ModelError, match=message):
        simulate(model, path, [(0.0, 0.0, 0), (1e-7, 0.0, 0)], str(tmp_path))


def test_missing_params_fails(model, tmp_path):
    print(f"{model[0]}: no parameter file")
    with pytest.raises(run.ModelError, match="cannot open parameter file"):
        simulate(model, str(tmp_path / "absent.params"), [(0.0, 0.0, 0), (1e-7, 0.0, 0)], str(tmp_path))


PATTERN_FAULTS = {
    "garbled time": ("0 0 0\n1e-7x 0 0\n", "garbled point"),
    "two words": ("0 0 0\n1e-7 0\n", "expected 't_s iin_a code'"),
    "fractional code": ("0 0 0\n1e-7 0 1.5\n", "garbled point"),
    "code out of range": ("0 0 0\n1e-7 0 -32\n", "outside -31..31"),
    "late start": ("1e-9 0 0\n1e-7 0 0\n", "first point is not at 0"),
    "time going back": ("0 0 0\n1e-7 0 0\n1e-7 0 0\n", "time does not increase"),
    "no points": ("# nothing\n", "holds no points"),
}


@pytest.mark.parametrize("fault", PATTERN_FAULTS)
def test_bad_pattern_fails(model, tmp_path, fault):
    simulator, runnable = model
    text, message = PATTERN_FAULTS[fault]
    print(f"{simulator}: pattern with {fault}")
    pattern = tmp_path / "bad.pattern"
    pattern.write_text(text)
    with pytest.raises(run.ModelError, match=message):
        run.simulate(simulator, runnable, KNOWN, str(pattern), str(tmp_path / "bad.out"))


def test_missing_pattern_fails(model, tmp_path):
    simulator, runnable = model
    print(f"{simulator}: no pattern file")
    with pytest.raises(run.ModelError, match="cannot open pattern file"):
        run.simulate(simulator, runnable, KNOWN, str(tmp_path / "absent.pattern"), str(tmp_path / "absent.out"))


def test_stale_output_is_removed(model, tmp_path):
    simulator, runnable = model
    print(f"{simulator}: a failed run leaves no output from an earlier run")
    pattern = tmp_path / "short.pattern"
    run.write_pattern(pattern, [(0.0, 0.0, 0), (1e-7, 0.0, 0)])
    out = tmp_path / "stale.out"
    stale = "".join(f"{k * 1e-9:.6e} 0.1\n" for k in range(101))
    out.write_text(stale)
    with pytest.raises(run.ModelError):
        run.simulate(simulator, runnable, str(tmp_path / "absent.params"), str(pattern), str(out))
    assert not out.exists() or out.read_text() != stale


# runner checks with a stand-in simulator

STAND_IN = """#!{python}
import sys
arguments = dict(word[1:].split("=", 1) for word in sys.argv[1:])
with open(arguments["out"], "w") as handle:
    handle.write({text!r})
print({log!r})
"""


def stand_in(tmp_path, text, log):
    """A runnable that writes the given output and log and exits 0."""
    path = tmp_path / "stand_in"
    path.write_text(STAND_IN.format(python=sys.executable, text=text, log=log))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    (tmp_path / run.STEP_RECORD).write_text("1.0\n")
    pattern = tmp_path / "three.pattern"
    run.write_pattern(pattern, [(0.0, 0.0, 0), (2e-9, 0.0, 0)])
    return str(path), str(pattern)


GOOD_OUTPUT = "0.0 0.1\n1e-9 0.1\n2e-9 0.1\n"
DONE = "tb: done, 3 samples"


def test_stand_in_passes(tmp_path):
    print("a stand-in that writes three good samples")
    runnable, pattern = stand_in(tmp_path, GOOD_OUTPUT, DONE)
    times, vdet = run.simulate("verilator", runnable, KNOWN, pattern, str(tmp_path / "good.out"))
    np.testing.assert_allclose(times, [0, 1e-9, 2e-9])
    np.testing.assert_allclose(vdet, [0.1] * 3)


RUNNER_FAULTS = {
    "fatal with exit 0": (GOOD_OUTPUT, "FATAL: model/lusca_power.sv:1: bad\n" + DONE, "FATAL"),
    "fatal from verilator": (GOOD_OUTPUT, "[0] %Fatal: tb_lusca_power.sv:1: bad\n" + DONE, "%Fatal"),
    "no end of run": (GOOD_OUTPUT, "tb: 2 points", "did not finish"),
    "short count": (GOOD_OUTPUT, "tb: done, 2 samples", "3 samples were due"),
    "short file": ("0.0 0.1\n1e-9 0.1\n", DONE, "2 lines where 3 were due"),
    "garbled line": ("0.0 0.1\n1e-9 0.1x\n2e-9 0.1\n", DONE, "garbled"),
    "missing column": ("0.0 0.1\n1e-9\n2e-9 0.1\n", DONE, "garbled"),
    "not finite": ("0.0 0.1\n1e-9 nan\n2e-9 0.1\n", DONE, "not finite"),
    "wrong times": ("0.0 0.1\n2e-9 0.1\n3e-9 0.1\n", DONE, "sample every"),
    "time going back": ("0.0 0.1\n2e-9 0.1\n1e-9 0.1\n", DONE, "do not increase"),
}


@pytest.mark.parametrize("fault", RUNNER_FAULTS)
def test_runner_faults(tmp_path, fault):
    text, log, message = RUNNER_FAULTS[fault]
    print(f"stand-in run with {fault}")
    runnable, pattern = stand_in(tmp_path, text, log)
    with pytest.raises(run.ModelError, match=message):
        run.simulate("verilator", runnable, KNOWN, pattern, str(tmp_path / "bad.out"))


def test_build_without_tool(tmp_path, monkeypatch):
    print("a build with no simulator on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.ModelError, match="cannot run iverilog"):
        run.build("icarus", str(tmp_path))


@pytest.mark.parametrize("simulator, step_ns, message", [
    ("xcelium", 1.0, "unknown simulator"),
    ("icarus", 0.0, "2 ps"),
    ("icarus", 0.0015, "2 ps"),
    ("icarus", 0.003, "2 ps"),
])
def test_build_refuses(tmp_path, simulator, step_ns, message):
    print(f"build {simulator} at {step_ns} ns")
    with pytest.raises(run.ModelError, match=message):
        run.build(simulator, str(tmp_path), step_ns)


def test_runnable_without_build_record(runnables, tmp_path):
    print("a runnable that build() did not leave")
    runnable = tmp_path / "copy.vvp"
    runnable.write_bytes(open(runnables["icarus"], "rb").read())
    pattern = tmp_path / "short.pattern"
    run.write_pattern(pattern, [(0.0, 0.0, 0), (1e-8, 0.0, 0)])
    with pytest.raises(run.ModelError, match="step record"):
        run.simulate("icarus", str(runnable), KNOWN, str(pattern), str(tmp_path / "copy.out"))


def test_hold_must_be_whole_steps(runnables, tmp_path):
    print("a hold of 2.5 steps")
    with pytest.raises(run.ModelError, match="whole steps"):
        run.hold_levels("icarus", runnables["icarus"], KNOWN, str(tmp_path), [(0.0, 0)], hold_s=2.5e-9)


@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    ([(1e-9, 0.0, 0)], "not at 0"),
    ([(0.0, 0.0, 0), (0.0, 0.0, 0)], "does not increase"),
    ([(0.0, 0.0, 32)], "-31..31"),
    ([(0.0, 0.0, 1.5)], "-31..31"),
    ([(0.0, float("nan"), 0)], "not finite"),
    ([(0.0, 0.0)], "not \\(t_s, iin_a, code\\)"),
])
def test_write_pattern_refuses(tmp_path, points, message):
    print(f"pattern {points}")
    with pytest.raises(run.ModelError, match=message):
        run.write_pattern(str(tmp_path / "refused.pattern"), points)

#!/usr/bin/env python3
"""lusca-power bench measurements"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

FULL_SCALE_V = 0.5
SETTLE_BAND_V = 0.01 * FULL_SCALE_V
IDD_WINDOW_S = 5e-6
SINE_IDEAL_V = 0.25
LEVEL_SQUARE = 50e-12
IDEAL_GAIN = 5e9
# largest change of a 2f amplitude between its last two input periods, as a share of the reference
HD2_DRIFT_SHARE = 0.02
# power bench: each part's code, the averaging time constant at its slowest corner, and how many
# of them the output must stay in band before the run ends
POWER_CODES = (("0", 0), ("p31", 31), ("m31", -31))
TAU_MAX_S = 1.25e-6
FLAT_TAUS = 5
# trim_settle: each part's codes before and after its step, the step's time, and what a unit
# may carry over the corners
SETTLE_STEPS = ((0, 1), (0, -1), (0, 16), (0, -16), (15, 16), (-15, -16), (31, 30), (-31, -30))
SETTLE_STEP_S = 2.005e-6
UNIT_RANGE_A = (12e-9, 30e-9)
# a settled step moves less than this share of itself over the last 2 us
SETTLE_FLAT_SHARE = 0.02
SETTLE_FLAT_S = 2e-6
# ngspice falls back to a transient when every DC method fails
FAILED_OP_MARKS = ("Transient op started", "source stepping failed", "gmin stepping failed")


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row")
            if len(rows[-1]) != len(header):
                raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, header has {len(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return [data[:, header.index(name)] for name in names]


def window_mean(t, y, t0, t1):
    """Time average of a sampled waveform over [t0, t1], linear between samples."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g}..{t1:g} s outside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(tw) * (yw[1:] + yw[:-1]) / 2) / (t1 - t0))


def fit_square_law(iin, vdet):
    """Best-fit k of vdet - vdet(0) = k iin^2 and the largest deviation in %FS."""
    if len(iin) < 33:
        raise MeasureError(f"square law needs at least 33 points, got {len(iin)}")
    zero = np.flatnonzero(np.abs(iin) < 1e-12)
    if len(zero) != 1:
        raise MeasureError("square law needs exactly one point at zero input")
    y = vdet - vdet[zero[0]]
    x2 = iin ** 2
    k = float(np.sum(y * x2) / np.sum(x2 * x2))
    error = y - k * x2
    return k, float(np.max(np.abs(error)) / FULL_SCALE_V * 100)


def tone_amplitude(t, y, freq, periods):
    """Peak amplitude at freq over the last whole periods of a nonuniform record."""
    span = periods / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods")
    count = 64 * periods
    grid = t[-1] - span + span * (np.arange(count) + 0.5) / count
    samples = np.interp(grid, t, y)
    phase = np.exp(-2j * math.pi * freq * grid)
    return float(2 * abs(np.sum(samples * phase)) / count)


def bandwidth(freqs, amplitudes):
    """Input frequency where the amplitude has fallen 3 dB from the first one."""
    order = np.argsort(freqs)
    freqs = np.asarray(freqs, dtype=float)[order]
    amplitudes = np.asarray(amplitudes, dtype=float)[order]
    if freqs[0] > 1e6:
        raise MeasureError(f"reference at {freqs[0]:g} Hz, above 1 MHz")
    if np.any(amplitudes <= 0):
        raise MeasureError("non-positive tone amplitude")
    level = 20 * np.log10(amplitudes / amplitudes[0])
    below = np.flatnonzero(level <= -3)
    if len(below) == 0:
        raise MeasureError(f"no -3 dB point up to {freqs[-1]:g} Hz")
    high = below[0]
    low = high - 1
    if freqs[high] / freqs[low] > 1.5 + 1e-9:
        raise MeasureError(f"points {freqs[low]:g} and {freqs[high]:g} Hz are more than 1.5 apart")
    share = (-3 - level[low]) / (level[high] - level[low])
    return float(10 ** (math.log10(freqs[low]) + share * math.log10(freqs[high] / freqs[low])))


def function_figures(t, vdet, pts):
    """Gain error of the sine in % and the worse tracking error in %FS."""
    means = {name: window_mean(t, vdet, t0, t1) for name, t0, t1 in pattern.WINDOWS}
    squares = {name: pattern.mean_square(pts, t0, t1) for name, t0, t1 in pattern.WINDOWS}
    k = (means["plus"] + means["minus"] - 2 * means["zero"]) / (2 * LEVEL_SQUARE)
    if k <= 0:
        raise MeasureError(f"DC gain k = {k:g} V/A^2 is not positive")
    gain_error = ((means["sine"] - means["zero"]) / SINE_IDEAL_V - 1) * 100
    errors = [means[name] - means["zero"] - k * squares[name] for name in ("sine", "nrz")]
    track = max(abs(error) for error in errors) / FULL_SCALE_V * 100
    return gain_error, track, k, means


def sweep_fit(path, span=None):
    """Square-law fit of a DC sweep file, over |Iin| <= span when given."""
    iin, vdet = read_table(path, ["i-sweep", "vdet"])
    if span is not None:
        inside = np.abs(iin) <= span + 1e-12
        iin, vdet = iin[inside], vdet[inside]
    return fit_square_law(iin, vdet)


def period_drift(t, y, freq):
    """Change of the 2f amplitude from the input period before the last to the last."""
    last = tone_amplitude(t, y, 2 * freq, 2)
    keep = t <= t[-1] - 1 / freq
    before = tone_amplitude(t[keep], y[keep], 2 * freq, 2)
    return abs(last - before)


def hd2_records(folder):
    """Input frequencies and 2f amplitudes of every hd2 record in a run folder."""
    freqs, amplitudes, drifts = [], [], []
    index = 0
    while os.path.isfile(os.path.join(folder, f"hd2_{index}.txt")):
        t, iout, fin = read_table(os.path.join(folder, f"hd2_{index}.txt"), ["time", "iout", "fin_hz"])
        freqs.append(float(fin[0]))
        amplitudes.append(tone_amplitude(t, iout, 2 * freqs[-1], 8))
        drifts.append(period_drift(t, iout, freqs[-1]))
        index += 1
    if index < 3:
        raise MeasureError(f"{folder}: {index} hd2 records, need at least 3")

    # reject a record that has not settled to a periodic response
    reference = amplitudes[int(np.argmin(freqs))]
    for freq, drift in zip(freqs, drifts):
        if drift > HD2_DRIFT_SHARE * reference:
            raise MeasureError(f"{folder}: the 2f output at {freq / 1e6:g} MHz moves {drift * 1e9:.1f} nA "
                               f"between its last two input periods, more than {HD2_DRIFT_SHARE:.0%} of the reference")
    return freqs, amplitudes


def run_core_dc(folder):
    k, error = sweep_fit(os.path.join(folder, "core_dc.txt"))
    print(f"gain_mv_ua2 = {k * 1e-9:.5f}")
    print(f"sq_err_pct = {error:.4f}")


def run_window(folder):
    _, error = sweep_fit(os.path.join(folder, "window.txt"), span=8e-6)
    print(f"sq_err_pct = {error:.4f}")


def run_hd2(folder):
    freqs, amplitudes = hd2_records(folder)
    for freq, amplitude in zip(freqs, amplitudes):
        print(f"hd2: {freq / 1e6:8.3f} MHz input, 2f amplitude {amplitude * 1e9:8.3f} nA")
    print(f"bw_mhz = {bandwidth(freqs, amplitudes) / 1e6:.3f}")


def vdd_cross_time(t, vdd, vdd_final):
    """Time at which VDD first reaches 90 % of its final value."""
    cross = np.flatnonzero(vdd >= 0.9 * vdd_final)
    if len(cross) == 0:
        raise MeasureError("VDD never reaches 90 %")
    n = cross[0]
    if n == 0:
        return float(t[0])
    return float(t[n - 1] + (0.9 * vdd_final - vdd[n - 1]) * (t[n] - t[n - 1]) / (vdd[n] - vdd[n - 1]))


def settle_to(t, vdd, vdet, reference, vdd_final):
    """Time from VDD crossing 90 % to Vdet staying within 1 %FS of reference, and whether it settled.

    A part that has not been in band for FLAT_TAUS averaging time constants when the run ends
    has not settled, and its time is the run's length after VDD crossed 90 %, a lower bound.
    """
    t90 = vdd_cross_time(t, vdd, vdd_final)
    outside = np.flatnonzero(np.abs(vdet - reference) > SETTLE_BAND_V)
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(t) - 1:
        return float(t[-1] - t90), False
    entered = float(t[last + 1])
    if t[-1] - entered < FLAT_TAUS * TAU_MAX_S * (1 - 1e-9):
        return float(t[-1] - t90), False
    return max(entered - t90, 0.0), True


def release_point(t, rel, ya, vdd_final):
    """Time of the pull-down's release and the gate line's voltage then."""
    high = np.flatnonzero(rel >= 0.5 * vdd_final)
    if len(high) == 0:
        return None, None
    n = high[0]
    if n == 0:
        raise MeasureError("the start-up pull-down is released from the first sample")
    if np.any(rel[n:] < 0.5 * vdd_final):
        raise MeasureError("the start-up pull-down re-engages after its release")
    return float(t[n]), float(ya[n])


def check_op_log(folder):
    """The operating points in run.log converged."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    for mark in FAILED_OP_MARKS:
        if mark in text:
            raise MeasureError(f"an operating point did not converge ({mark})")


def read_op(path, names):
    """One row of operating-point values from a wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row")
    header, row = lines
    if len(row) != len(header):
        raise MeasureError(f"{path}: {len(row)} values, header has {len(header)}")
    try:
        values = dict(zip(header, (float(word) for word in row)))
    except ValueError:
        raise MeasureError(f"{path}: not a number row")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in names):
        raise MeasureError(f"{path}: non-finite value")
    return [values[name] for name in names]


def power_figures(folder):
    """Supply current at code 0, worst settling and the gate line's distance at release."""
    check_op_log(folder)
    names = ["time", "idd_0"]
    for tag, _ in POWER_CODES:
        names += [f"vdd_{tag}", f"vdet_{tag}", f"ya_{tag}", f"rel_{tag}"]
    columns = dict(zip(names, read_table(os.path.join(folder, "power.txt"), names)))
    op_names = ["op_vdd"] + [f"op_{kind}_{tag}" for kind in ("vdet", "ya", "rel") for tag, _ in POWER_CODES]
    op = dict(zip(op_names, read_op(os.path.join(folder, "power_op.txt"), op_names)))
    t = columns["time"]
    vdd_final = op["op_vdd"]
    results = []
    for tag, code in POWER_CODES:
        if op[f"op_rel_{tag}"] < 0.5 * vdd_final:
            raise MeasureError(f"code {code:+d}: the operating point holds the pull-down on")
        vdd = columns[f"vdd_{tag}"]
        if abs(vdd[-1] - vdd_final) > 1e-3:
            raise MeasureError(f"code {code:+d}: supply ends at {vdd[-1]:g} V, the operating point is at {vdd_final:g} V")
        settle, settled = settle_to(t, vdd, columns[f"vdet_{tag}"], op[f"op_vdet_{tag}"], vdd_final)
        released, ya = release_point(t, columns[f"rel_{tag}"], columns[f"ya_{tag}"], vdd_final)
        offset = None if released is None else ya - op[f"op_ya_{tag}"]
        results.append((code, settle, settled, released, offset, op[f"op_vdet_{tag}"]))
    mean = window_mean(t, columns["idd_0"], t[-1] - IDD_WINDOW_S, t[-1])
    return abs(mean), results


def run_power(folder):
    idd, results = power_figures(folder)
    for code, settle, settled, released, offset, vdet in results:
        state = "settled" if settled else "not settled when the run ends"
        where = ("never released" if released is None else
                 f"released at {released * 1e6:6.3f} us with the gate line {offset * 1e3:+7.2f} mV from its operating point")
        print(f"power: code {code:+3d}: Vdet {vdet * 1e3:8.3f} mV at its operating point, {state} "
              f"{settle * 1e6:6.3f} us after VDD at 90 %, {where}")
    worst_settle = max(results, key=lambda result: result[1])
    # a part that never settles gives the run's length, a lower bound that fails the row
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"settle_us = {worst_settle[1] * 1e6:.3f}")
    print(f"settle_code = {worst_settle[0]}")
    released = [result for result in results if result[3] is not None]
    if len(released) == len(results):
        worst_release = max(released, key=lambda result: abs(result[4]))
        print(f"release_mv = {abs(worst_release[4]) * 1e3:.3f}")
        print(f"release_code = {worst_release[0]}")


def step_tau(t, current, step_at=SETTLE_STEP_S):
    """Time from the step to the last crossing of 63.2 % of the way to the final current.

    The final current is the mean of the last half of SETTLE_FLAT_S, and it must differ from
    the mean of the half before by less than SETTLE_FLAT_SHARE of the step; means keep a
    single rejected time point from deciding it.
    """
    before_window = (t > step_at - 0.5e-6) & (t < step_at - 0.01e-6)
    if not np.any(before_window) or t[-1] - step_at < 2 * SETTLE_FLAT_S:
        raise MeasureError("the record does not cover the step")
    before = window_mean(t, current, step_at - 0.5e-6, step_at - 0.01e-6)
    half = SETTLE_FLAT_S / 2
    final = window_mean(t, current, t[-1] - half, t[-1])
    earlier = window_mean(t, current, t[-1] - 2 * half, t[-1] - half)
    change = final - before
    if change == 0:
        raise MeasureError("the current does not step")
    if abs(final - earlier) > SETTLE_FLAT_SHARE * abs(change):
        raise MeasureError(f"the current still moves more than {SETTLE_FLAT_SHARE:.0%} of its step "
                           f"over the last {SETTLE_FLAT_S * 1e6:g} us of the run")
    after = t > step_at
    ta = t[after]
    share = (current[after] - before) / change
    short = np.flatnonzero(share < 1 - math.exp(-1))
    if len(short) == 0:
        return 0.0, change
    n = short[-1]
    if n == len(ta) - 1:
        raise MeasureError("the current ends short of 63 % of its step")
    cross = ta[n] + (1 - math.exp(-1) - share[n]) * (ta[n + 1] - ta[n]) / (share[n + 1] - share[n])
    return float(cross - step_at), change


def settle_figures(folder):
    """Each step's time constant and current change, checked against the code step."""
    names = ["time", "supply"] + [f"step_{index + 1}" for index in range(len(SETTLE_STEPS))] + \
        [f"rel_{index + 1}" for index in range(len(SETTLE_STEPS))]
    columns = dict(zip(names, read_table(os.path.join(folder, "trim_settle.txt"), names)))
    t = columns["time"]
    results = []
    for index, (first, second) in enumerate(SETTLE_STEPS, 1):
        if np.any(columns[f"rel_{index}"] < 0.5 * columns["supply"]):
            raise MeasureError(f"step {first:+d} to {second:+d}: the start-up pull-down is not released")
        tau, change = step_tau(t, columns[f"step_{index}"])
        codes = second - first
        # a higher code sinks more from SUM
        if change * codes <= 0:
            raise MeasureError(f"step {first:+d} to {second:+d}: the current moves {change * 1e9:+.2f} nA, the wrong way")
        unit = abs(change / codes)
        if not UNIT_RANGE_A[0] <= unit <= UNIT_RANGE_A[1]:
            raise MeasureError(f"step {first:+d} to {second:+d}: {unit * 1e9:.2f} nA a code, outside "
                               f"{UNIT_RANGE_A[0] * 1e9:g} to {UNIT_RANGE_A[1] * 1e9:g} nA")
        results.append((first, second, change, tau))
    return results


def run_trim_settle(folder):
    results = settle_figures(folder)
    for first, second, change, tau in results:
        print(f"trim_settle: {first:+3d} to {second:+3d}: {change * 1e9:+8.3f} nA more sunk from SUM, tau {tau * 1e6:.3f} us")
    worst = max(results, key=lambda result: result[3])
    print(f"tau_us = {worst[3] * 1e6:.4f}")
    print(f"tau_from = {worst[0]}")
    print(f"tau_to = {worst[1]}")


def run_func(folder):
    t, vdet = read_table(os.path.join(folder, "func.txt"), ["time", "vdet"])
    pts = pattern.read_pwl(pattern.PATTERN_FILE)
    gain_error, track, k, means = function_figures(t, vdet, pts)
    print("func: window   mean Vdet   applied <Iin^2>   detected <Iin^2> at 5 mV/uA^2")
    for name, t0, t1 in pattern.WINDOWS:
        applied = pattern.mean_square(pts, t0, t1)
        detected = (means[name] - means["zero"]) / IDEAL_GAIN
        print(f"func: {name:6s} {means[name] * 1e3:9.3f} mV {applied * 1e12:10.3f} uA^2 {detected * 1e12:12.3f} uA^2")
    print(f"gain_mv_ua2 = {k * 1e-9:.5f}")
    print(f"gain_err_pct = {gain_error:.4f}")
    print(f"track_err_pct = {track:.4f}")


BENCHES = {"core_dc": run_core_dc, "window": run_window, "hd2": run_hd2, "power": run_power,
           "trim_settle": run_trim_settle, "func": run_func}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[0]](folder)
    except (MeasureError, ValueError, OSError) as error:
        print(f"post.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

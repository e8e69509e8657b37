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


def settle_time(t, vdd, vdet, vdd_final):
    """Time from VDD crossing 90 % to Vdet staying within 1 %FS of its end value."""
    cross = np.flatnonzero(vdd >= 0.9 * vdd_final)
    if len(cross) == 0:
        raise MeasureError("VDD never reaches 90 %")
    n = cross[0]
    t90 = t[n - 1] + (0.9 * vdd_final - vdd[n - 1]) * (t[n] - t[n - 1]) / (vdd[n] - vdd[n - 1]) if n else t[0]
    outside = np.flatnonzero(np.abs(vdet - vdet[-1]) > SETTLE_BAND_V)
    if len(outside) == 0:
        return 0.0
    return float(max(t[outside[-1] + 1] - t90, 0.0))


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


def run_power(folder):
    t, vdd, vdet, idd = read_table(os.path.join(folder, "power.txt"), ["time", "v(vdd)", "vdet", "idd"])
    mean = window_mean(t, idd, t[-1] - IDD_WINDOW_S, t[-1])
    print(f"idd_ua = {abs(mean) * 1e6:.3f}")
    print(f"settle_us = {settle_time(t, vdd, vdet, vdd[-1]) * 1e6:.3f}")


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


BENCHES = {"core_dc": run_core_dc, "window": run_window, "hd2": run_hd2, "power": run_power, "func": run_func}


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

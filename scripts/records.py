#!/usr/bin/env python3
"""lusca-power model records"""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import crossings_report  # noqa: E402
import pattern  # noqa: E402
import post  # noqa: E402
import params as model_params  # noqa: E402
import trim  # noqa: E402

SCRIPT = "scripts/records.py"
COMMAND = "make records"
CORNERS = ("tt", "ss_cold", "ff_hot")
PARAMS_DIR = "build/signoff/lusca_power.sim.model/spec/model"
PARAMS_NAME = "lusca_power.params"
WORK = "build/records"
SIMULATOR = "verilator"
CONFIG = "signoff/lusca_power.toml"
FUNC_ARGS = ["sim", CONFIG, "func", "--corner", "tt", "--samples", "0"]
FUNC_RUN = "build/signoff/lusca_power.sim.func/spec/func/tt"

# pattern timing, on a 1 ns grid
STEP_S = 1e-9
RECORD_NS = 1_000_000
QUIET_NS = 50_000
BIT_NS = 500
EDGE_NS = 25
SINE_PERIOD_NS = 1000
SINE_POINTS = 200
SINE_SQUARE_SHARE = 5e-4
TRIM_HOLD_NS = 15_000
TRIM_READ_S = 5e-6
EVERY = 10
INPUT_RANGE_A = 10e-6

# measurement windows
MEAN_WINDOW_S = 500e-6
RIPPLE_WINDOW_S = 100e-6
ZERO_WINDOW_S = 20e-6
SETTLE_VIEW_S = (40e-6, 100e-6)

NRZ_POWERS_UA2 = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100)
SINE_POWERS_UA2 = (5, 10, 20, 30, 40, 50)
FULL_SCALE_V = post.FULL_SCALE_V
IDEAL_GAIN = post.IDEAL_GAIN
SETTLE_BAND_V = post.SETTLE_BAND_V
LSB_PCT = trim.LSB_PCT
CODES = model_params.CODES

NGSPICE_TIME = re.compile(r"Total (?:elapsed|analysis) time.*?([0-9.]+(?:[eE][-+]?\d+)?)")
FUNC_FIGURES = ("gain_err_pct", "track_err_pct")


class RecordError(Exception):
    pass


def seconds(ns):
    return ns * STEP_S


# patterns

def nrz_points(power_a2, start_ns=QUIET_NS, stop_ns=RECORD_NS):
    """Zero input, then PRBS-7 NRZ of ±sqrt(power) at 2 Mb/s with 25 ns linear edges."""
    level = math.sqrt(power_a2)
    if level > INPUT_RANGE_A * (1 + 1e-9):
        raise RecordError(f"NRZ of {power_a2 * 1e12:g} uA^2 needs {level * 1e6:.3f} uA, beyond the input range")
    level = min(level, INPUT_RANGE_A)
    points = [(0, 0.0), (start_ns, 0.0)]
    now = 0.0
    for index, bit in enumerate(pattern.prbs7((stop_ns - start_ns) // BIT_NS)):
        target = level if bit else -level
        edge = start_ns + index * BIT_NS
        if target != now:
            if edge > points[-1][0]:
                points.append((edge, now))
            points.append((edge + EDGE_NS, target))
            now = target
    points.append((stop_ns, now))
    return [(seconds(ns), current, 0) for ns, current in points]


def sine_points(power_a2, start_ns=QUIET_NS, stop_ns=RECORD_NS):
    """Zero input, then a 1 MHz sine of the given mean square, 200 points a period."""
    peak = math.sqrt(2 * power_a2)
    if peak > INPUT_RANGE_A * (1 + 1e-9):
        raise RecordError(f"sine of {power_a2 * 1e12:g} uA^2 needs {peak * 1e6:.3f} uA peak, beyond the input range")
    peak = min(peak, INPUT_RANGE_A)
    if (stop_ns - start_ns) % SINE_PERIOD_NS or SINE_PERIOD_NS % SINE_POINTS:
        raise RecordError("the sine must hold whole periods on the 1 ns grid")
    spacing = SINE_PERIOD_NS // SINE_POINTS
    points = [(0, 0.0), (start_ns, 0.0)]
    for index in range(1, (stop_ns - start_ns) // spacing + 1):
        phase = 2 * math.pi * (index % SINE_POINTS) / SINE_POINTS
        points.append((start_ns + index * spacing, peak * math.sin(phase)))
    points = [(seconds(ns), current, 0) for ns, current in points]

    # check the PWL's own mean square over the averaging window
    stop = seconds(stop_ns)
    applied = pattern.mean_square(pwl(points), stop - MEAN_WINDOW_S, stop)
    if abs(applied / power_a2 - 1) > SINE_SQUARE_SHARE:
        raise RecordError(f"sine of {power_a2 * 1e12:g} uA^2 has a PWL mean square {applied * 1e12:.4f} uA^2")
    return points


def trim_holds(stop_ns=RECORD_NS, hold_ns=TRIM_HOLD_NS):
    """(code, start, end) in ns of each hold; the zero-code lead takes what is left before the first."""
    lead = stop_ns - len(CODES) * hold_ns
    if lead < 0:
        raise RecordError("the trim holds do not fit in the record")
    return [(code, lead + index * hold_ns, lead + (index + 1) * hold_ns) for index, code in enumerate(CODES)]


def trim_points(stop_ns=RECORD_NS, hold_ns=TRIM_HOLD_NS):
    holds = trim_holds(stop_ns, hold_ns)
    points = [(0.0, 0.0, 0)]
    points += [(seconds(start), 0.0, code) for code, start, _ in holds]
    points.append((seconds(stop_ns), 0.0, holds[-1][0]))
    return points


def strictly_increasing(pwl):
    """PWL corners with repeated time points dropped; a step or a time going back fails."""
    if not pwl or pwl[0][0] != 0.0:
        raise RecordError("a pattern must start at time 0")
    kept = [tuple(pwl[0])]
    for t, current in pwl[1:]:
        last_t, last_current = kept[-1]
        if t == last_t:
            if abs(current - last_current) > 1e-15:
                raise RecordError(f"step of {(current - last_current) * 1e6:g} uA at {t:g} s")
            continue
        if t < last_t:
            raise RecordError(f"time goes back from {last_t:g} to {t:g} s")
        kept.append((t, current))
    return kept


def func_points(path=pattern.PATTERN_FILE):
    return [(t, current, 0) for t, current in strictly_increasing(pattern.read_pwl(path))]


def pwl(points):
    return [(t, current) for t, current, _ in points]


# post-processing

def check_record(t, vdet, stop_s, interval_s):
    """A model output that is finite, increasing and covers the pattern from 0 to its end."""
    t = np.asarray(t, dtype=float)
    vdet = np.asarray(vdet, dtype=float)
    if t.ndim != 1 or t.shape != vdet.shape or len(t) < 2:
        raise RecordError("model output holds fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vdet))):
        raise RecordError("model output holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise RecordError("model output times do not increase")
    if t[0] > interval_s * 1.5 or t[-1] < stop_s - interval_s * 1.5:
        raise RecordError(f"model output covers {t[0]:g} to {t[-1]:g} s of a {stop_s:g} s pattern")
    if len(t) < 0.5 * stop_s / interval_s:
        raise RecordError(f"model output holds {len(t)} samples, expected about {stop_s / interval_s:.0f}")
    return t, vdet


def end_window(t, span_s):
    return t[-1] - span_s, t[-1]


def ripple(t, vdet, span_s=RIPPLE_WINDOW_S):
    """Peak-to-peak of Vdet over the last span of the record."""
    inside = t >= t[-1] - span_s
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"fewer than two samples in the last {span_s * 1e6:g} us")
    return float(np.max(vdet[inside]) - np.min(vdet[inside]))


def envelope(t, vdet, band_v=SETTLE_BAND_V, span_s=RIPPLE_WINDOW_S):
    """Range of Vdet over the last span, widened by the band on each side."""
    inside = t >= t[-1] - span_s
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"fewer than two samples in the last {span_s * 1e6:g} us")
    return float(np.min(vdet[inside]) - band_v), float(np.max(vdet[inside]) + band_v)


def settle_time(t, vdet, start_s, band_v=SETTLE_BAND_V, span_s=RIPPLE_WINDOW_S):
    """Time from start until Vdet stays within its final envelope widened by the band.

    The envelope is the range of Vdet over the last span, so the ripple of a modulated input
    does not read as unsettled.
    """
    low, high = envelope(t, vdet, band_v, span_s)
    outside = np.flatnonzero((t >= start_s) & ((vdet < low) | (vdet > high)))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # interpolate the last entry into the envelope
    edge = low if vdet[last] < low else high
    share = (vdet[last] - edge) / (vdet[last] - vdet[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start_s)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [value for value in values if value is not None]
    if not values:
        raise RecordError("no value to pick the worst of")
    return max(values, key=abs)


def record_figures(t, vdet, points, kind):
    """Figures of one NRZ or sine record."""
    t0, t1 = end_window(t, MEAN_WINDOW_S)
    quiet = seconds(QUIET_NS)
    mean = post.window_mean(t, vdet, t0, t1)
    zero = post.window_mean(t, vdet, quiet - ZERO_WINDOW_S, quiet)
    applied = pattern.mean_square(pwl(points), t0, t1)
    figures = {
        "mean_v": mean,
        "zero_v": zero,
        "applied_a2": applied,
        "ideal_err_pct": (mean - IDEAL_GAIN * applied) / FULL_SCALE_V * 100,
        "zero_err_pct": (mean - zero - IDEAL_GAIN * applied) / FULL_SCALE_V * 100,
        "ripple_v": ripple(t, vdet),
        "settle_s": settle_time(t, vdet, quiet),
        "envelope_v": envelope(t, vdet),
    }
    return figures


def trim_levels(t, vdet, holds=None):
    """Vdet of each code, the mean over the last 5 us of its hold."""
    levels = {}
    for code, _, end in holds or trim_holds():
        levels[code] = post.window_mean(t, vdet, seconds(end) - TRIM_READ_S, seconds(end))
    return levels


def trim_steps(levels):
    """Step from each code to the next one up, in LSB."""
    return dict(zip(CODES[1:], trim.steps_lsb(levels)))


# inputs

def params_path(folder, corner):
    return os.path.join(folder, corner, PARAMS_NAME)


def load_params(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no parameter file; run `signoff sim {CONFIG} model --samples 0` first")
    try:
        return model_params.read(path)
    except model_params.ParamError as error:
        raise RecordError(str(error))


def read_text(path):
    """A run file's text; a missing file is an error."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def core_source(folder):
    """Whether a signoff run folder simulated the drawn core's extraction or its schematic."""
    path = os.path.join(folder, "cells.spice")
    text = read_text(path)
    if not re.search(r"^\.subckt\s+lusca_core\b", text, re.M | re.I):
        raise RecordError(f"{path}: no lusca_core")
    return "extracted" if re.search(r"^\*\s*lusca_core, extracted", text, re.M) else "schematic"


def core_words(cores):
    """'extracted core' when every corner agrees, otherwise each corner's."""
    kinds = set(cores.values())
    if len(kinds) == 1:
        return f"{kinds.pop()} core"
    return ", ".join(f"{kind} core at {corner}" for corner, kind in cores.items())


def ngspice_seconds(folder):
    """ngspice's own run time from its log, or None when the log does not give one."""
    times = NGSPICE_TIME.findall(read_text(os.path.join(folder, "run.log")))
    return float(times[-1]) if times else None


def func_figures(folder):
    """gain_err_pct and track_err_pct that the transistor run printed, once each."""
    path = os.path.join(folder, "post.log")
    text = read_text(path)
    try:
        found = crossings_report.parse_figures(text, FUNC_FIGURES)
    except crossings_report.FigureError as error:
        raise RecordError(f"{path}: {error}")
    repeated = [name for name, values in found.items() if len(values) != 1]
    if repeated:
        raise RecordError(f"{path}: {', '.join(repeated)} printed more than once")
    return {name: values[0] for name, values in found.items()}


# model runs

def model_api():
    try:
        import run as model_run
    except ImportError as error:
        raise RecordError(f"cannot load model/run.py: {error}")
    return model_run


def simulate(model_run, runnable, params, pattern_path, out_path, stop_s):
    try:
        t, vdet = model_run.simulate(SIMULATOR, runnable, params, pattern_path, out_path, every=EVERY)
    except model_run.ModelError as error:
        raise RecordError(f"{os.path.basename(out_path)}: {error}")
    return check_record(t, vdet, stop_s, EVERY * STEP_S)


def records():
    """Name, kind, nominal power in uA^2 and points of every 1 ms pattern."""
    entries = [(f"nrz_{power:03d}", "nrz", power, nrz_points(power * 1e-12)) for power in NRZ_POWERS_UA2]
    entries += [(f"sine_{power:03d}", "sine", power, sine_points(power * 1e-12)) for power in SINE_POWERS_UA2]
    entries.append(("trim", "trim", None, trim_points()))
    return entries


def run_records(model_run, runnable, work, params_paths, jobs):
    entries = records()
    pattern_dir = os.path.join(work, "patterns")
    os.makedirs(pattern_dir, exist_ok=True)
    for name, _, _, points in entries:
        model_run.write_pattern(os.path.join(pattern_dir, f"{name}.pat"), points)
    print(f"records: {len(entries)} patterns written to {pattern_dir}", flush=True)

    def one(corner, name, kind, power, points):
        folder = os.path.join(work, corner)
        out = os.path.join(folder, f"{name}.out")
        t, vdet = simulate(model_run, runnable, params_paths[corner], os.path.join(pattern_dir, f"{name}.pat"),
                           out, points[-1][0])
        if kind == "trim":
            figures = {"levels": trim_levels(t, vdet)}
        else:
            figures = record_figures(t, vdet, points, kind)
        view = (t >= SETTLE_VIEW_S[0]) & (t <= SETTLE_VIEW_S[1])
        print(f"records: {corner} {name} done", flush=True)
        return corner, name, kind, power, figures, (t[view], vdet[view])

    for corner in CORNERS:
        os.makedirs(os.path.join(work, corner), exist_ok=True)
    results = {corner: {"nrz": [], "sine": [], "trim": None, "traces": {}} for corner in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, corner, *entry) for corner in CORNERS for entry in entries]
        try:
            done = [future.result() for future in futures]
        except Exception:
            for future in futures:
                future.cancel()
            raise
        for corner, name, kind, power, figures, trace in done:
            entry = results[corner]
            if kind == "trim":
                entry["trim"] = figures["levels"]
            else:
                entry[kind].append(dict(figures, name=name, power_ua2=power))
            entry["traces"][name] = trace
    return results


def time_transistors(work, signoff):
    """Wall clock of the function pattern on transistors at tt, and ngspice's own time if logged."""
    log_path = os.path.join(work, "func_signoff.log")
    command = [signoff, *FUNC_ARGS]
    print("records: run " + " ".join(shlex.quote(word) for word in command), flush=True)
    start = time.perf_counter()
    try:
        with open(log_path, "w") as log:
            status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    except OSError as error:
        raise RecordError(f"cannot run {signoff}: {error.strerror}")
    wall = time.perf_counter() - start
    if status != 0:
        raise RecordError(f"the transistor run of the function pattern failed (exit {status}); see {log_path}")
    folder = os.path.join(ROOT, FUNC_RUN)
    return {"wall_s": wall, "ngspice_s": ngspice_seconds(folder), "figures": func_figures(folder),
            "core": core_source(folder)}


def time_model(model_run, runnable, work, params):
    """Wall clock of the model's run of the function pattern at tt, and its own figures."""
    points = func_points()
    pattern_path = os.path.join(work, "func.pat")
    model_run.write_pattern(pattern_path, points)
    start = time.perf_counter()
    t, vdet = simulate(model_run, runnable, params, pattern_path, os.path.join(work, "func.out"), points[-1][0])
    wall = time.perf_counter() - start
    gain_error, track, _, _ = post.function_figures(t, vdet, pwl(points))
    return {"run_s": wall, "points": len(points), "figures": {"gain_err_pct": gain_error, "track_err_pct": track}}


def simulator_version():
    try:
        result = subprocess.run([SIMULATOR, "--version"], capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"{SIMULATOR}: {error.strerror}")
    if result.returncode != 0 or not result.stdout.strip():
        raise RecordError(f"{SIMULATOR} --version failed")
    return result.stdout.strip().splitlines()[0]


# report

def micro(value, unit="µs"):
    return f"{value * 1e6:.2f} {unit}"


def summary(results):
    """Worst figures of each corner."""
    rows = {}
    for corner in CORNERS:
        entry = results[corner]
        rows[corner] = {
            "nrz_ideal_pct": worst(row["ideal_err_pct"] for row in entry["nrz"]),
            "nrz_zero_pct": worst(row["zero_err_pct"] for row in entry["nrz"]),
            "sine_ideal_pct": worst(row["ideal_err_pct"] for row in entry["sine"]),
            "sine_zero_pct": worst(row["zero_err_pct"] for row in entry["sine"]),
            "nrz_ripple_v": worst(row["ripple_v"] for row in entry["nrz"]),
            "sine_ripple_v": worst(row["ripple_v"] for row in entry["sine"]),
            "nrz_settle_s": worst(row["settle_s"] for row in entry["nrz"]),
            "sine_settle_s": worst(row["settle_s"] for row in entry["sine"]),
        }
    return rows


def provenance(run, corner=None):
    if corner is None:
        where = f"({core_words(run['cores'])}) at each corner"
    else:
        where = f"({run['cores'][corner]} core) at {corner}"
    return f"model in Verilator, parameters measured on the transistors {where}, `{COMMAND}` of {run['date']} UTC"


def document(run, results, speed, params_paths, params_values):
    date = run["date"]
    worst_rows = summary(results)
    lines = [
        "# lusca-power model records",
        "",
        f"<!-- generated by {SCRIPT}; rerun `{COMMAND}` instead of editing -->",
        "",
        "The laser-control loop downstream is designed against the real-number model of lusca-power",
        "(model/lusca_power.sv), and records too long for a transistor simulation are run on it alone.",
        "`make records` first runs the model bench at tt, ss_cold and ff_hot, which measures the model's",
        f"parameters on the blocks (the {core_words(run['cores'])} and the other blocks' schematics). It then builds",
        f"the model once in Verilator and runs 1 ms patterns with each corner's parameters at a fixed",
        "step of 1 ns. Every figure on this page therefore comes from the model, not from the",
        "transistors, and holds only as far as the model agrees with them. A figure out of line is",
        "listed as it came out, and you should rerun `make records` rather than edit the page.",
        "",
        "## Patterns",
        "",
        "Every pattern starts with 50 µs at zero input and TRIM = 0, which gives the model's own",
        "zero-input level (the mean over 30 to 50 µs).",
        "",
        "| pattern | input | levels |",
        "|---|---|---|",
        "| NRZ | PRBS-7 at 2 Mb/s, 25 ns linear edges (20 ns from 10 to 90 %) | ±A with A = √P, "
        + ", ".join(str(power) for power in NRZ_POWERS_UA2) + " µA² |",
        f"| sine | 1 MHz, {SINE_POINTS} points a period | peak √(2P), "
        + ", ".join(str(power) for power in SINE_POWERS_UA2) + " µA² |",
        f"| trim | zero input, codes −31 to 31 held {TRIM_HOLD_NS / 1000:g} µs each after a "
        f"{trim_holds()[0][1] / 1000:g} µs lead at code 0 | Vdet is the mean over the last 5 µs of each hold |",
        "",
        "Vdet is the mean over the last 500 µs, and the applied mean square <Iin²> is computed over the",
        "same window from the pattern's own points. The ideal error is Vdet − 5 mV/µA² · <Iin²>, and",
        "the zero error subtracts the zero-input level as well, both in %FS of 0.5 V. The ripple is",
        "the peak-to-peak of Vdet over the last 100 µs. The settling time runs from the start of the",
        "NRZ or the sine until Vdet stays within its final envelope, the range of Vdet over the last",
        "100 µs widened by 1 %FS on each side, so that the ripple itself does not count as unsettled.",
        "",
        "## Model parameters",
        "",
        "| corner | splitter loss above fs | fp | stack top fa, ga, ca | gain r·a2 | τ | Vos | output range |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        values = params_values[corner]
        lines.append(
            f"| {corner} | {values['ds'] * 100:.3g} % above {values['fs_hz'] / 1e6:.4g} MHz "
            f"| {values['fp_hz'] / 1e6:.4g} MHz "
            f"| {values['fa_hz'] / 1e6:.4g} MHz, {values['ga']:.4g}, {values['ca_per_a2'] * 1e-12:.4g} /µA² "
            f"| {values['r_ohm'] * values['a2_per_a'] * 1e-9:.4g} mV/µA² "
            f"| {values['tau_s'] * 1e6:.4g} µs | {values['vos_v'] * 1e3:.4g} mV "
            f"| {values['vdet_min_v']:.3g} to {values['vdet_max_v']:.3g} V |")

    lines += [
        "",
        "## Summary",
        "",
        "Each entry is the worst over the powers of the corner, sign kept.",
        "",
        "| corner | NRZ ideal error | NRZ zero error | sine ideal error | sine zero error "
        "| NRZ ripple | sine ripple | NRZ settling | sine settling |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        row = worst_rows[corner]
        lines.append(
            f"| {corner} | {row['nrz_ideal_pct']:.3f} %FS | {row['nrz_zero_pct']:.3f} %FS "
            f"| {row['sine_ideal_pct']:.3f} %FS | {row['sine_zero_pct']:.3f} %FS "
            f"| {row['nrz_ripple_v'] * 1e3:.2f} mV | {row['sine_ripple_v'] * 1e3:.2f} mV | {micro(row['nrz_settle_s'])} "
            f"| {micro(row['sine_settle_s'])} |")

    lines += ["", "## Vdet against modulation power", "",
              "![Vdet against modulation power](plots/records_transfer.png)", ""]
    for corner in CORNERS:
        entry = results[corner]
        lines += [
            f"### {corner}",
            "",
            f"From the {provenance(run, corner)}. Zero-input level "
            f"{entry['nrz'][0]['zero_v'] * 1e3:.3f} mV.",
            "",
            "| pattern | P | applied <Iin²> | Vdet | ideal error | zero error | ripple | settling |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for kind in ("nrz", "sine"):
            for row in entry[kind]:
                settle = micro(row["settle_s"])
                lines.append(
                    f"| {kind.upper() if kind == 'nrz' else kind} | {row['power_ua2']} µA² "
                    f"| {row['applied_a2'] * 1e12:.3f} µA² | {row['mean_v'] * 1e3:.3f} mV "
                    f"| {row['ideal_err_pct']:.3f} %FS | {row['zero_err_pct']:.3f} %FS "
                    f"| {row['ripple_v'] * 1e3:.3f} mV | {settle} |")
        lines.append("")

    lines += [
        "## Settling",
        "",
        f"![Vdet against time](plots/records_settling.png)",
        "",
        f"The plot shows the full-scale NRZ (100 µA²) and the 50 µA² sine at tt, from the {provenance(run, 'tt')}.",
        "",
        "## Trim codes",
        "",
        "![Vdet against trim code](plots/records_trim.png)",
        "",
        f"Vdet at zero input for every code, and the step from the code below in LSB of {LSB_PCT} %FS,",
        f"from the {provenance(run)}.",
        "",
        "| code | " + " | ".join(f"{corner} Vdet | {corner} step" for corner in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    steps = {corner: trim_steps(results[corner]["trim"]) for corner in CORNERS}
    for code in CODES:
        cells = []
        for corner in CORNERS:
            cells.append(f"{results[corner]['trim'][code] * 1e3:.3f} mV")
            cells.append(f"{steps[corner][code]:.3f}" if code in steps[corner] else "")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "| corner | smallest step | largest step | span up | span down |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        levels = results[corner]["trim"]
        values = list(steps[corner].values())
        lines.append(
            f"| {corner} | {min(values):.3f} LSB | {max(values):.3f} LSB "
            f"| {(levels[31] - levels[0]) / FULL_SCALE_V * 100:.2f} %FS "
            f"| {(levels[0] - levels[-31]) / FULL_SCALE_V * 100:.2f} %FS |")

    model, transistors = speed["model"], speed["transistors"]
    ngspice = transistors["ngspice_s"]
    lines += [
        "",
        "## Speed against the transistors",
        "",
        f"Both ran the 90 µs function pattern at tt (tests/cases/func_pattern.inc, {model['points']} points",
        "once repeated time points are dropped). The transistor time is the wall clock of the whole",
        f"`signoff {' '.join(FUNC_ARGS)}`, and ngspice's own time where its log gives one.",
        "The model's time is the wall clock of its run alone (the output read back included), and of",
        "the build plus the run.",
        "These are one run's times on a shared machine, and nothing is judged against them.",
        "",
        "| run | wall clock | ratio of transistors to model |",
        "|---|---|---|",
        f"| transistors, signoff sim | {transistors['wall_s']:.1f} s | |",
        f"| transistors, ngspice alone | "
        + (f"{ngspice:.1f} s | |" if ngspice is not None else "not given by the log | |"),
        f"| model run | {model['run_s']:.3f} s | {transistors['wall_s'] / model['run_s']:.0f} |",
        f"| model build and run | {model['build_s'] + model['run_s']:.1f} s "
        f"| {transistors['wall_s'] / (model['build_s'] + model['run_s']):.1f} |",
    ]
    if ngspice is not None:
        lines.append(f"| ngspice alone against model run | | {ngspice / model['run_s']:.0f} |")
    lines += [
        "",
        "The same run's function figures, as a check that both ran the same pattern:",
        "",
        f"| figure | transistors ({run['func_core']} core) | model |",
        "|---|---|---|",
    ]
    for name in ("gain_err_pct", "track_err_pct"):
        lines.append(f"| {name} | {transistors['figures'][name]:.4f} | {model['figures'][name]:.4f} |")

    lines += [
        "",
        "## Run",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{COMMAND}` (`{run['script']}`) |",
        f"| date (UTC) | {date} |",
    ]
    for corner in CORNERS:
        lines.append(f"| parameters at {corner} | {params_paths[corner]} |")
    lines += [
        f"| model simulator | {run['simulator']} |",
        f"| model step and output | 1 ns, a sample every {EVERY} steps |",
        f"| run folder | {run['work']} |",
    ]
    return "\n".join(lines) + "\n"


# plots

def plot_note(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")


def save_plot(plt, figure, axis, title, note, path, **legend):
    """Title, grid, legend and run note, then write the PNG and close it."""
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, **legend)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    plot_note(figure, note)
    figure.savefig(path)
    plt.close(figure)
    return path


def plots(results, out_dir, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(out_dir, exist_ok=True)
    colors = dict(zip(CORNERS, ("C0", "C1", "C2")))
    note = (f"Model in Verilator, parameters measured on the transistors ({core_words(run['cores'])}) at each corner\n"
            f"Run: {COMMAND}, {run['date']} UTC")
    note_tt = (f"Model in Verilator, parameters measured on the transistors ({run['cores']['tt']} core) at tt\n"
               f"Run: {COMMAND}, {run['date']} UTC")
    written = []

    # transfer
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for kind, marker in (("nrz", "o"), ("sine", "s")):
            rows = results[corner][kind]
            axis.plot([row["applied_a2"] * 1e12 for row in rows], [row["mean_v"] * 1e3 for row in rows],
                      marker=marker, linestyle="none", markerfacecolor="none", color=colors[corner],
                      label=f"{corner} {kind.upper() if kind == 'nrz' else kind}")
    ideal = np.array([0.0, 100.0])
    axis.plot(ideal, IDEAL_GAIN * 1e-12 * ideal * 1e3, "k:", label="ideal 5 mV/µA²")
    axis.set_xlabel("applied <Iin²> (µA²)")
    axis.set_ylabel("Vdet, mean of last 500 µs (mV)")
    written.append(save_plot(plt, figure, axis, "Vdet against modulation power, model", note,
                             os.path.join(out_dir, "records_transfer.png"), ncol=2))

    # settling at tt
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    entry = results["tt"]
    for name, label, color in (("nrz_100", "NRZ, 100 µA²", "C0"), ("sine_050", "sine, 50 µA²", "C3")):
        t, vdet = entry["traces"][name]
        axis.plot(t * 1e6, vdet * 1e3, color=color, linewidth=0.6, label=label)
        bounds = next(row["envelope_v"] for row in entry["nrz"] + entry["sine"] if row["name"] == name)
        for bound in bounds:
            axis.axhline(bound * 1e3, color=color, linestyle=":", linewidth=0.8)
    axis.axvline(seconds(QUIET_NS) * 1e6, color="0.5", linewidth=0.8)
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("Vdet (mV)")
    written.append(save_plot(plt, figure, axis, "Settling at tt, model (dotted: final envelope ± 1 %FS)", note_tt,
                             os.path.join(out_dir, "records_settling.png"), loc="lower right"))

    # trim
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        levels = results[corner]["trim"]
        axis.plot(CODES, [levels[code] * 1e3 for code in CODES], marker=".", color=colors[corner], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("Vdet at zero input (mV)")
    written.append(save_plot(plt, figure, axis, "Vdet against trim code, model", note,
                             os.path.join(out_dir, "records_trim.png")))
    return written


# console

def print_figures(results, speed):
    for corner in CORNERS:
        for row in results[corner]["nrz"] + results[corner]["sine"]:
            settle = f", settling {micro(row['settle_s'], 'us')}"
            print(f"records: {corner} {row['name']}: Vdet {row['mean_v'] * 1e3:.3f} mV, "
                  f"<Iin^2> {row['applied_a2'] * 1e12:.3f} uA^2, ideal error {row['ideal_err_pct']:.3f} %FS, "
                  f"zero error {row['zero_err_pct']:.3f} %FS, ripple {row['ripple_v'] * 1e3:.3f} mV{settle}")
        steps = trim_steps(results[corner]["trim"]).values()
        print(f"records: {corner} trim: steps {min(steps):.3f} to {max(steps):.3f} LSB")
    model, transistors = speed["model"], speed["transistors"]
    ngspice = transistors["ngspice_s"]
    print(f"records: transistors {transistors['wall_s']:.1f} s (signoff sim), ngspice alone "
          + (f"{ngspice:.1f} s" if ngspice is not None else "not in its log"))
    print(f"records: model build {model['build_s']:.1f} s, run {model['run_s']:.3f} s")
    print(f"records: speed ratio {transistors['wall_s'] / model['run_s']:.0f} against the run, "
          f"{transistors['wall_s'] / (model['build_s'] + model['run_s']):.1f} against build and run")


def main(argv):
    parser = argparse.ArgumentParser(description="run the model's long records at every corner and write the report")
    parser.add_argument("--params", default=PARAMS_DIR, help="folder holding CORNER/lusca_power.params")
    parser.add_argument("--work", default=WORK, help="run folder")
    parser.add_argument("--doc", default="doc/records.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="model runs at once, at most 2")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")

    try:
        # read every corner's parameters first
        params_paths = {corner: params_path(args.params, corner) for corner in CORNERS}
        params_values = {corner: load_params(path) for corner, path in params_paths.items()}
        cores = {corner: core_source(os.path.dirname(path)) for corner, path in params_paths.items()}
        for corner, path in params_paths.items():
            print(f"records: {corner} parameters from {path} ({cores[corner]} core)")

        # build the model once
        model_run = model_api()
        os.makedirs(args.work, exist_ok=True)
        version = simulator_version()
        print(f"records: build the model in {version}", flush=True)
        start = time.perf_counter()
        try:
            runnable = model_run.build(SIMULATOR, os.path.join(args.work, "model"), step_ns=STEP_S * 1e9)
        except model_run.ModelError as error:
            raise RecordError(f"model build failed: {error}")
        build_s = time.perf_counter() - start

        # time both on the function pattern, one at a time
        transistors = time_transistors(args.work, args.signoff)
        model = time_model(model_run, runnable, args.work, params_paths["tt"])
        model["build_s"] = build_s
        speed = {"transistors": transistors, "model": model}

        results = run_records(model_run, runnable, args.work, params_paths, max(1, min(args.jobs, 2)))
        print_figures(results, speed)

        # write the report, the plots and a copy of the figures
        run = {"date": date, "script": f"{SCRIPT} " + " ".join(argv) if argv else SCRIPT,
               "simulator": version, "work": args.work, "cores": cores, "func_core": transistors["core"]}
        with open(args.doc, "w") as handle:
            handle.write(document(run, results, speed, params_paths, params_values))
        print(f"records: wrote {args.doc}")
        for path in plots(results, args.plots, run):
            print(f"records: wrote {path} ({os.path.getsize(path) // 1024} kB)")
        saved = {corner: {key: value for key, value in results[corner].items() if key != "traces"}
                 for corner in CORNERS}
        with open(os.path.join(args.work, "records.json"), "w") as handle:
            json.dump({"run": run, "speed": speed, "results": saved, "params": params_paths}, handle, indent=1)
    except (RecordError, post.MeasureError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

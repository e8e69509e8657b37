#!/usr/bin/env python3
"""lusca-power model bench"""

import concurrent.futures
import math
import os
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import params  # noqa: E402
import post  # noqa: E402
import run  # noqa: E402
import trim  # noqa: E402

FULL_SCALE_V = 0.5
NOMINAL_R_OHM = 200e3
# the model bench measures the bits and both ends and builds the other codes, as the trim bench does
PARTIAL_CODES = tuple(sorted(set(trim.BIT_CODES + (31, -31))))
CODES = trim.CODES
SUM_V = 0.95
IIN_STEP = 1e-6
IIN_POINTS = 21
IIN_SWEEP = np.linspace(-10e-6, 10e-6, IIN_POINTS)
# The whole chain's points each cost a cold operating point of the full circuit.
CHAIN_STEP = 2e-6
CHAIN_POINTS = 11
CHAIN_SWEEP = np.linspace(-10e-6, 10e-6, CHAIN_POINTS)
SINE_PEAK = 5e-6
POLE_FREQS = (1e6, 15e6)
SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
STEPS_PER_PERIOD = 200
TEST_POINTS = 61
TEST_SWEEP = np.linspace(-7.5e-6, 7.5e-6, TEST_POINTS)
# the splitter and core at 10 uA peak, settled over the slow gate lines
BLOCK_PEAK = 10e-6
BLOCK_FREQS = (1e6, 2.5e6)
BLOCK_SETTLE_S = 2e-6
BLOCK_PERIODS = 2
BLOCK_STEP_S = 1e-9
# 2 ns steps move the block runs' mean, f and 2f currents by at most 0.5 nA at tt
BLOCK_MAX_STEP_S = 2e-9
REPLICA_STEP_S = 0.5e-9
SPLIT_AC_START = 1e3
SPLIT_AC_STOP = 100e6
# test current of the AC run, near mid-scale
AC_TEST = 1.25e-6
AC_POINTS_PER_DECADE = 20
# ngspice runs at a time; signoff already runs the corners side by side
JOBS_VARIABLE = "LUSCA_MODEL_JOBS"
SIMULATORS = ("icarus", "verilator")
# largest gap between a swept input and its grid point
GRID_TOLERANCE = 1e-12

# waveforms through model and transistors, each settled over 8 tau and measured over whole periods
WAVE_SETTLE_S = 8e-6
WAVE_MEASURE_S = 2e-6
WAVE_STEP_S = 1e-9
# The transistors may take 2 ns steps, which moves their means by at most 0.013 %FS and the
# ripple by 0.25 % at tt and costs a third of the time of 1 ns steps.
WAVE_MAX_STEP_S = 2e-9
SQUARE_EDGE_S = 10e-9
MEAN_WAVES = ("sine_2p5mhz", "square_4mhz")
RIPPLE_WAVE = "sine_1mhz"
RIPPLE_HARMONICS = (1, 2)
# samples per period when a nonuniform record is averaged
MEAN_GRID = 1000

BenchErrors = (trim.MeasureError, post.MeasureError, fit.FitError, params.ParamError)


class MeasureError(trim.MeasureError):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr)


def pct(volts):
    return volts / FULL_SCALE_V * 100


class Wave:
    """A periodic input of the waveform comparison, a sine or a square with SQUARE_EDGE_S edges."""

    def __init__(self, shape, freq, peak):
        if shape not in ("sine", "square"):
            raise MeasureError(f"unknown wave shape {shape!r}")
        self.shape, self.freq, self.peak = shape, freq, peak

    @property
    def stop(self):
        return WAVE_SETTLE_S + WAVE_MEASURE_S

    @property
    def periods(self):
        """Whole periods inside the measuring window."""
        return int(math.floor(WAVE_MEASURE_S * self.freq + 1e-9))

    def source(self):
        if self.shape == "sine":
            return f"sin(0 {self.peak:g} {self.freq:g})"
        period = 1 / self.freq
        return (f"pulse({-self.peak:g} {self.peak:g} 0 {SQUARE_EDGE_S:g} {SQUARE_EDGE_S:g} "
                f"{period / 2 - SQUARE_EDGE_S:.6g} {period:.6g})")

    def points(self, step=WAVE_STEP_S):
        """(t_s, iin_a, 0) pattern points that follow the ngspice source, linear between points."""
        if self.shape == "sine":
            count = int(round(self.stop / step))
            times = np.arange(count + 1) * step
            return [(float(t), float(self.peak * math.sin(2 * math.pi * self.freq * t)), 0) for t in times]
        period = 1 / self.freq
        points = []
        for index in range(int(math.ceil(self.stop * self.freq)) + 1):
            start = index * period
            for offset, level in ((0, -1), (SQUARE_EDGE_S, 1), (period / 2, 1), (period / 2 + SQUARE_EDGE_S, -1)):
                if start + offset <= self.stop * (1 + 1e-12):
                    points.append((start + offset, level * self.peak, 0))
        return points


WAVES = {
    "sine_2p5mhz": Wave("sine", 2.5e6, 10e-6),
    "square_4mhz": Wave("square", 4e6, 7.07e-6),
    "sine_1mhz": Wave("sine", 1e6, 10e-6),
}


# decks

def head(title, header, netlist):
    return [
        f"* lusca-power model bench: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'lusca_power.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        "",
        "Vdd vdd 0 {vdd}",
    ]


def blocks(iin_source, split_x="x", core_x="x", core_sum="sum_core", trim_sum="sum_trim", with_trim=True,
           with_squarer=True):
    """The bench pins and every block, joined here rather than through lusca_chain.

    Each bias line drives its own block, which then also loads it. The op-amp closes its loop
    through lusca_fb onto SUM, and the deck decides what else reaches SUM. A deck whose SUM is
    held apart from a block may leave that block out, since it loads only its own copy of the
    bias. The trim is most of the circuit's equations and of each operating point's time.
    """
    trim_lines = [f"Xtrim vdd_pin 0 ibt trim5 trim4 trim3 trim2 trim1 trim0 {trim_sum} lusca_trim"] if with_trim else []
    squarer_lines = [f"Xsplit vdd_pin 0 ibs iin {split_x} lusca_split",
                     f"Xcore vdd_pin 0 ibc {core_x} {core_sum} lusca_core"]
    if not with_squarer:
        # hold the pins that the splitter and core would have held, so that no node floats
        squarer_lines = ["Vhold_iin iin 0 0.23", "Vhold_ibs ibs 0 0.66", "Vhold_ibc ibc 0 0.67"]
    return [
        "",
        "* bench pins",
        ".param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        iin_source,
        "Xpins vdd 0 iin vout vref vdd_pin iref trim5 trim4 trim3 trim2 trim1 trim0 lusca_pins",
        "+ t5={b5} t4={b4} t3={b3} t2={b2} t1={b1} t0={b0}",
        "",
        "* blocks",
        "Xbias vdd_pin 0 iref ibc ibs ibo ibt lusca_bias",
        *squarer_lines,
        *trim_lines,
        "Xota vdd_pin 0 ibo vref sum vout lusca_ota",
        "Xfb vout sum 0 lusca_fb",
    ]


def held(node, name):
    return [f"V{name} {node} 0 {SUM_V}"]


def control(lines):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines,
            ".endc", ".end", ""]


def squarer_lines():
    """Splitter into the core, with ammeters at X and at the core's output into SUM held at VREF."""
    return [
        "",
        "* ammeters into the core's X and out of its output",
        "Vix x_split x_core 0",
        "Viq sum_core sum_held 0",
        *held("sum_held", "sum"),
        *held("sum_trim", "trim"),
    ]


def squarer_deck(header, netlist):
    lines = head("squarer DC transfer", header, netlist)
    lines += blocks("Iin 0 iin dc 0", split_x="x_split", core_x="x_core", with_trim=False)
    lines += squarer_lines()
    lines += control([
        "save i(vix) i(viq)",
        f"dc Iin {IIN_SWEEP[0]:g} {IIN_SWEEP[-1]:g} {IIN_STEP:g}",
        "let ix = i(vix)",
        "let isq = -i(viq)",
        "wrdata squarer.txt ix isq",
    ])
    return "\n".join(lines)


def pole_deck(header, netlist, freq):
    period = 1 / freq
    step = period / STEPS_PER_PERIOD
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    lines = head(f"squarer at {freq / 1e6:g} MHz", header, netlist)
    lines += blocks(f"Iin 0 iin dc 0 sin(0 {SINE_PEAK:g} {freq:g})", split_x="x_split", core_x="x_core", with_trim=False)
    lines += squarer_lines()
    lines += control([
        "save i(viq)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let isq = -i(viq)",
        f"wrdata {pole_name(freq)}.txt isq",
    ])
    return "\n".join(lines)


def pole_name(freq):
    return f"pole_{freq / 1e6:g}mhz"


def split_ac_deck(header, netlist):
    lines = head("splitter and core small-signal transfer", header, netlist)
    lines += blocks("Iin 0 iin dc 0 ac 1", split_x="x_split", core_x="x_core", with_trim=False)
    lines += squarer_lines()
    lines += control([
        "save i(vix) i(viq)",
        f"ac dec {AC_POINTS_PER_DECADE} {SPLIT_AC_START:g} {SPLIT_AC_STOP:g}",
        "let ix_re = real(i(vix))",
        "let ix_im = imag(i(vix))",
        "let isq_re = real(-i(viq))",
        "let isq_im = imag(-i(viq))",
        "wrdata split_ac.txt ix_re ix_im isq_re isq_im",
    ])
    return "\n".join(lines)


def block_stop(freq):
    return BLOCK_SETTLE_S + BLOCK_PERIODS / freq


def block_name(freq):
    return f"block_{freq / 1e6:g}mhz".replace(".", "p")


def block_wave_deck(header, netlist, freq):
    lines = head(f"splitter and core at {freq / 1e6:g} MHz, {BLOCK_PEAK * 1e6:g} uA peak", header, netlist)
    lines += blocks(f"Iin 0 iin dc 0 sin(0 {BLOCK_PEAK:g} {freq:g})", split_x="x_split", core_x="x_core", with_trim=False)
    lines += squarer_lines()
    lines += control([
        "save i(viq)",
        f"tran {BLOCK_STEP_S:g} {block_stop(freq):.6g} 0 {BLOCK_MAX_STEP_S:g}",
        "let isq = -i(viq)",
        f"wrdata {block_name(freq)}.txt isq",
    ])
    return "\n".join(lines)


def opamp_deck(header, netlist, sweep=TEST_SWEEP, ac=True):
    lines = head("op-amp with its R and C", header, netlist)
    lines += blocks("Iin 0 iin dc 0", with_trim=False, with_squarer=False)
    lines += [
        "",
        "* the core and the trim held apart from SUM, and left out",
        *held("sum_core", "core"),
        *held("sum_trim", "trim"),
        "",
        "* test current sunk from SUM in place of the core's",
        "Itest sum 0 dc 0 ac 1",
    ]
    step = (sweep[-1] - sweep[0]) / (len(sweep) - 1)
    steps = [
        "save v(vout) v(vref)",
        f"dc Itest {sweep[0]:g} {sweep[-1]:g} {step:g}",
        "let vdet = v(vout) - v(vref)",
        "wrdata opamp_dc.txt vdet",
    ]
    if ac:
        steps += [
            f"alter Itest dc = {AC_TEST:g}",
            f"ac dec {AC_POINTS_PER_DECADE} 1k 100meg",
            "let zdet = mag(v(vout) - v(vref))",
            "wrdata opamp_ac.txt zdet",
        ]
    lines += control(steps)
    return "\n".join(lines)


def trim_deck(header, netlist, codes=CODES):
    lines = head("trim currents", header, netlist)
    lines += blocks("Iin 0 iin dc 0")
    lines += [
        "",
        "* the core held apart from SUM, the trim into SUM held at VREF through an ammeter",
        *held("sum_core", "core"),
        "Vit sum_trim sum_held 0",
        *held("sum_held", "sum"),
    ]
    steps = []
    for code in codes:
        steps += code_lines(code)
        steps += ["op", "let itrim = -i(vit)", f'echo "trim_op {code} $&itrim"']
    lines += control(["save i(vit)", *steps])
    return "\n".join(lines)


def code_lines(code):
    """Set the pins' trim sources in place.

    alterparam would need a reset, which re-reads the whole netlist and cost more than the
    operating point itself.
    """
    return [f"alter @e.xpins.et{5 - index}[gain] = {bit}" for index, bit in enumerate(trim.code_bits(code))]


def chain_deck(header, netlist):
    lines = head("whole circuit DC transfer", header, netlist)
    lines += [
        "Iin 0 iin dc 0",
        "Xfix vdd 0 iin vout vref lusca_fixture",
    ]
    lines += control([
        "save v(vout) v(vref)",
        f"dc Iin {CHAIN_SWEEP[0]:g} {CHAIN_SWEEP[-1]:g} {CHAIN_STEP:g}",
        "let vdet = v(vout) - v(vref)",
        "wrdata chain.txt vdet",
    ])
    return "\n".join(lines)


def wave_deck(header, netlist, name, wave):
    """The whole circuit on its bench pins with a probe in the core's output."""
    lines = head(f"whole circuit, {name}", header, netlist)
    lines += [
        f"Iin 0 iin dc 0 {wave.source()}",
        "Xfix vdd 0 iin vout vref core sum vout lusca_fixture_open",
        "* probe of the current the core sinks from SUM",
        "Vic core sum 0",
    ]
    lines += control([
        "save v(vout) v(vref) i(vic)",
        f"tran {WAVE_STEP_S:g} {wave.stop:g} 0 {WAVE_MAX_STEP_S:g}",
        "let vdet = v(vout) - v(vref)",
        "let icore = -i(vic)",
        f"wrdata {name}.txt vdet icore",
    ])
    return "\n".join(lines)


# outputs

def check_messages(output, messages):
    """Fail on an ngspice error or an operating point that fell back to a transient."""
    for mark in trim.FAILED_OP_MARKS:
        if mark in output or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    for line in (output + "\n" + messages).splitlines():
        if line.strip().lower().startswith("error"):
            raise MeasureError(f"ngspice reported: {line.strip()}")


def read_sweep(path, names, grid):
    """Columns of a DC sweep whose swept source must step exactly over grid."""
    columns = post.read_table(path, ["i-sweep", *names])
    swept = columns[0]
    if len(swept) != len(grid) or np.max(np.abs(swept - grid)) > GRID_TOLERANCE:
        raise MeasureError(f"{path}: the sweep does not cover the {len(grid)} points "
                           f"{grid[0]:g}..{grid[-1]:g} A")
    return columns[1:]


def read_tran(path, freq):
    """Time and core current of a pole run, which must reach its last period."""
    t, isq = post.read_table(path, ["time", "isq"])
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) / freq
    if abs(t[-1] - stop) > 1e-3 / freq or t[0] != 0:
        raise MeasureError(f"{path}: runs {t[0]:g}..{t[-1]:g} s, not 0..{stop:g} s")
    return t, isq


def read_split_ac(path):
    """Frequencies and the complex transfers from IIN to X and to the core's output."""
    freqs, ix_re, ix_im, isq_re, isq_im = post.read_table(path, ["frequency", "ix_re", "ix_im", "isq_re", "isq_im"])
    if freqs[0] > SPLIT_AC_START * (1 + 1e-9) or freqs[-1] < SPLIT_AC_STOP * (1 - 1e-9):
        raise MeasureError(f"{path}: runs {freqs[0]:g}..{freqs[-1]:g} Hz, not "
                           f"{SPLIT_AC_START:g}..{SPLIT_AC_STOP:g} Hz")
    return freqs, ix_re + 1j * ix_im, isq_re + 1j * isq_im


def read_block(path, freq):
    """Time and core current of a 10 uA-peak block run, which must reach its last period."""
    t, isq = post.read_table(path, ["time", "isq"])
    stop = block_stop(freq)
    if t[0] != 0 or abs(t[-1] - stop) > 1e-3 / freq:
        raise MeasureError(f"{path}: runs {t[0]:g}..{t[-1]:g} s, not 0..{stop:g} s")
    return t, isq


def tone(t, y, freq, periods):
    """Complex amplitude at freq over the last whole periods, linear between samples; the
    amplitude of sin(2 pi f t) reads -1j."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if periods < 1:
        raise MeasureError(f"{periods} periods for a tone")
    span = periods / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods")
    count = MEAN_GRID * periods
    grid = t[-1] - span + span * (np.arange(count) + 0.5) / count
    samples = np.interp(grid, t, y)
    return complex(2 * np.mean(samples * np.exp(-2j * math.pi * freq * grid)))


def read_ac(path):
    freqs, zdet = post.read_table(path, ["frequency", "zdet"])
    if freqs[0] > 1e3 * (1 + 1e-9) or freqs[-1] < 1e8 * (1 - 1e-9):
        raise MeasureError(f"{path}: runs {freqs[0]:g}..{freqs[-1]:g} Hz, not 1 kHz..100 MHz")
    return freqs, zdet


def parse_trim(text, codes=CODES):
    """Trim current of each code, sunk from SUM, from the echoed operating points."""
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "trim_op":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            code, current = int(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"garbled trim line: {line}")
        if code not in codes:
            raise MeasureError(f"trim code {code} was not run")
        if code in currents:
            raise MeasureError(f"trim code {code} given twice")
        if not math.isfinite(current):
            raise MeasureError(f"trim code {code}: current is not finite")
        currents[code] = current
    missing = [code for code in codes if code not in currents]
    if missing:
        raise MeasureError(f"no trim current for codes {missing}")
    return currents


def superposed_currents(currents):
    """Every code's trim current from the bit and carry codes, as the trim bench builds its table.

    The currents are scaled by the nominal R into Vdet, where the trim bench's fit works.
    """
    try:
        table = trim.superposed({code: NOMINAL_R_OHM * current for code, current in currents.items()})
    except trim.MeasureError as error:
        raise MeasureError(str(error))
    return {code: value / NOMINAL_R_OHM for code, value in table.items()}


def read_wave(path, wave):
    """Time, Vdet and core current of a waveform run, which must reach its stop time."""
    t, vdet, icore = post.read_table(path, ["time", "vdet", "icore"])
    if t[0] != 0 or abs(t[-1] - wave.stop) > 1e-3 * WAVE_STEP_S:
        raise MeasureError(f"{path}: runs {t[0]:g}..{t[-1]:g} s, not 0..{wave.stop:g} s")
    return t, vdet, icore


def period_mean(t, y, freq, periods):
    """Mean over the last whole periods of a record, linear between samples."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if periods < 1:
        raise MeasureError(f"{periods} periods to average")
    span = periods / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods")
    count = MEAN_GRID * periods
    grid = t[-1] - span + span * (np.arange(count) + 0.5) / count
    return float(np.mean(np.interp(grid, t, y)))


def wave_mean(t, vdet, wave):
    return period_mean(t, vdet, wave.freq, wave.periods)


def ripple(t, vdet, wave):
    """Peak-to-peak Vdet at each of RIPPLE_HARMONICS of the input frequency."""
    return [2 * post.tone_amplitude(t, vdet, harmonic * wave.freq, wave.periods) for harmonic in RIPPLE_HARMONICS]


def worst_mean_error(reference, model_runs):
    """Largest |model - transistors| of the waveform means in %FS over every wave and simulator."""
    errors = []
    for simulator, means in model_runs.items():
        if set(means) != set(reference):
            raise MeasureError(f"{simulator}: waves {sorted(means)} against {sorted(reference)}")
        errors += [abs(pct(means[name] - reference[name])) for name in reference]
    if not errors:
        raise MeasureError("no waveform runs")
    return max(errors)


def worst_ripple_error(reference, model_runs):
    """Largest |model / transistors - 1| of the ripple amplitudes in %, over harmonics and simulators."""
    reference = np.asarray(reference, dtype=float)
    if reference.size == 0 or np.any(reference <= 0):
        raise MeasureError("the transistors' ripple must be positive at every harmonic")
    errors = []
    for simulator, amplitudes in model_runs.items():
        amplitudes = np.asarray(amplitudes, dtype=float)
        if amplitudes.shape != reference.shape:
            raise MeasureError(f"{simulator}: {amplitudes.size} ripple amplitudes against {reference.size}")
        errors.append(float(np.max(np.abs(amplitudes / reference - 1)) * 100))
    if not errors:
        raise MeasureError("no waveform runs")
    return max(errors)


# block figures

def squarer_figures(iin, ix, isq):
    coefficients, resid = fit.cubic(iin, isq)
    alpha = fit.split_gain(iin, ix)
    return {
        "coefficients": coefficients,
        "alpha": alpha,
        "g_loop": fit.loop_gain(coefficients[2], alpha),
        "fit_resid_pct": resid,
    }


def pole_amplitude(t, isq, freq):
    """2f amplitude over the measured periods, checked to have settled."""
    amplitude = post.tone_amplitude(t, isq, 2 * freq, 2 * MEASURE_PERIODS)
    drift = post.period_drift(t, isq, freq)
    if drift > post.HD2_DRIFT_SHARE * amplitude:
        raise MeasureError(f"the 2f output at {freq / 1e6:g} MHz moves {drift * 1e9:.2f} nA between "
                           f"its last two input periods")
    return amplitude


def dynamic_figures(squarer, pole_amplitudes, split_ac, block_runs):
    """Splitter loss, pre-square pole, stack top and its compression at 10 uA peak.

    The pole runs' 2f amplitudes fall as |H|^2 through both the splitter's loss and the pole, so
    the loss is taken out before the pole is found. The odd transfer at IIN = 0 over the linear
    path gives the stack top's high-pass, and the 10 uA-peak runs give its compression.
    """
    freqs, hx, hq = split_ac
    fs, ds, fx = fit.doublet(freqs, hx)
    losses = [abs(fit.split_transfer(freq, fs, ds)) ** 2 for freq in POLE_FREQS]
    fp = fit.pole(POLE_FREQS[0], pole_amplitudes[0] / losses[0], POLE_FREQS[1], pole_amplitudes[1] / losses[1])

    odd = hq / (fit.split_transfer(freqs, fs, ds) / (1 + 1j * freqs / fp))
    fa, ga = fit.highpass(freqs, odd - odd[0])

    a0, a1, a2, a3 = squarer["coefficients"]
    values = {"fs_hz": fs, "ds": ds, "fp_hz": fp, "fa_hz": fa, "a0_a": a0, "a1": a1, "a2_per_a": a2,
              "a3_per_a2": a3, "ga": ga}
    measured, base, term = [], [], []
    for freq, (t, isq) in block_runs.items():
        measured.append(tone(t, isq, freq, BLOCK_PERIODS))
        grid = np.arange(int(round(t[-1] / REPLICA_STEP_S)) + 1) * REPLICA_STEP_S
        plain, compressed = fit.squarer_response(REPLICA_STEP_S, BLOCK_PEAK * np.sin(2 * math.pi * freq * grid), values)
        base.append(tone(grid, plain, freq, BLOCK_PERIODS))
        term.append(tone(grid, compressed, freq, BLOCK_PERIODS))
    values["ca_per_a2"] = fit.compression(measured, base, term)
    replica = {freq: base[index] + values["ca_per_a2"] * term[index] for index, freq in enumerate(block_runs)}
    return values, fx, replica


def block_tones(block_runs):
    """Mean, fundamental and second harmonic of the core's output in each 10 uA-peak run."""
    return {freq: (period_mean(t, isq, freq, BLOCK_PERIODS), abs(tone(t, isq, freq, BLOCK_PERIODS)),
                   abs(tone(t, isq, 2 * freq, BLOCK_PERIODS)))
            for freq, (t, isq) in block_runs.items()}


def opamp_figures(itest, vdet, freqs, zdet):
    r, vos = fit.transimpedance(itest, vdet)
    vmin, vmax = fit.output_range(itest, vdet, r)
    tau = 1 / (2 * math.pi * fit.corner_frequency(freqs, zdet))
    return {"r_ohm": r, "vos_v": vos, "vdet_min_v": vmin, "vdet_max_v": vmax, "tau_s": tau}


def parameters(dynamic, opamp, trim_currents):
    values = {**dynamic, **opamp}
    values.update({params.trim_key(code): trim_currents[code] for code in CODES})
    return params.check(values)


# model figures

def worst_dc_error(reference, model_runs):
    """Largest |model - transistors| over the sweep in %FS, the worse simulator."""
    reference = np.asarray(reference, dtype=float)
    errors = []
    for simulator, vdet in model_runs.items():
        vdet = np.asarray(vdet, dtype=float)
        if vdet.shape != reference.shape:
            raise MeasureError(f"{simulator}: {vdet.size} model points against {reference.size}")
        errors.append(float(np.max(np.abs(pct(vdet - reference)))))
    if not errors:
        raise MeasureError("no model runs")
    return max(errors)


def simulator_gap(first, second):
    """Largest |first - second| over matching runs, %FS."""
    gaps = []
    for a, b in zip(first, second, strict=True):
        a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
        if a.shape != b.shape:
            raise MeasureError(f"runs of {a.size} and {b.size} points")
        gaps.append(float(np.max(np.abs(pct(a - b)))))
    return max(gaps)


# runs

class Slots:
    """Job slots shared by the ngspice runs and the model builds, some of which take more than one.

    Jobs start in the order of their tickets, so that a build needing two slots is not passed over.
    """

    def __init__(self, count):
        if count < 1:
            raise MeasureError(f"{count} job slots")
        self.count = count
        self.free = count
        self.issued = 0
        self.next = 0
        self.stopped = False
        self.condition = threading.Condition()

    def ticket(self):
        self.issued += 1
        return self.issued - 1

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()

    def run(self, ticket, weight, job, *args):
        weight = min(weight, self.count)
        with self.condition:
            self.condition.wait_for(lambda: self.stopped or (self.next == ticket and self.free >= weight))
            if self.stopped:
                raise MeasureError("not started after an earlier failure")
            self.free -= weight
            self.next += 1
            self.condition.notify_all()
        try:
            return job(*args)
        finally:
            with self.condition:
                self.free += weight
                self.condition.notify_all()


def run_jobs(jobs, slots):
    """Run (weight, function, arguments...) jobs through the slots; returns their results by name."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(slots.run, slots.ticket(), *job) for name, job in jobs.items()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception:
                slots.stop()
                raise
    return results


def run_ngspice(text, work, name):
    """Write the deck into work, run it and keep its log; returns the output, the messages and
    ngspice's own CPU time in seconds."""
    deck_path = os.path.join(work, f"{name}.sp")
    log_path = os.path.join(work, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    with open(os.path.join(work, f"{name}.out"), "w+") as out, open(os.path.join(work, f"{name}.err"), "w+") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path], cwd=work, stdout=out, stderr=err)
        except OSError as error:
            raise MeasureError(f"cannot run ngspice: {error.strerror}")
        # wait4 gives this child's own usage, which RUSAGE_CHILDREN cannot while decks run side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        output, messages = out.read(), err.read()
    os.remove(out.name)
    os.remove(err.name)
    with open(log_path, "w") as handle:
        handle.write(output)
        handle.write(messages)
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {log_path}")
    return output, messages, usage.ru_utime + usage.ru_stime


def spice(text, work, name):
    """Run one deck and check its messages; returns ngspice's output."""
    log(f"{name} started")
    started = time.monotonic()
    output, messages, cpu = run_ngspice(text, work, name)
    check_messages(output, messages)
    log(f"{name} done in {time.monotonic() - started:.0f} s, {cpu:.1f} s of CPU time")
    return output


def transistor_runs(header, netlist, work, slots, wave_names, with_chain=True):
    """The model builds and the decks of the bench; returns the runnables and ngspice's outputs."""
    jobs = {
        "build_verilator": (run.BUILD_JOBS, run.build, "verilator", work),
        "build_icarus": (1, run.build, "icarus", work),
        "trim": (1, spice, trim_deck(header, netlist, PARTIAL_CODES), work, "trim"),
        "opamp": (1, spice, opamp_deck(header, netlist), work, "opamp"),
        "squarer": (1, spice, squarer_deck(header, netlist), work, "squarer"),
    }
    for freq in POLE_FREQS:
        jobs[pole_name(freq)] = (1, spice, pole_deck(header, netlist, freq), work, pole_name(freq))
    jobs["split_ac"] = (1, spice, split_ac_deck(header, netlist), work, "split_ac")
    for freq in BLOCK_FREQS:
        jobs[block_name(freq)] = (1, spice, block_wave_deck(header, netlist, freq), work, block_name(freq))
    if with_chain:
        jobs["chain"] = (1, spice, chain_deck(header, netlist), work, "chain")
    for name in wave_names:
        jobs[name] = (1, spice, wave_deck(header, netlist, name, WAVES[name]), work, name)
    return run_jobs(jobs, slots)


def block_figures(results, work):
    """Squarer, splitter, stack-top, op-amp and trim figures and the whole circuit's sweep from the finished decks."""
    iin = IIN_SWEEP
    ix, isq = read_sweep(os.path.join(work, "squarer.txt"), ["ix", "isq"], iin)
    squarer = squarer_figures(iin, ix, isq)

    amplitudes = []
    for freq in POLE_FREQS:
        t, current = read_tran(os.path.join(work, f"{pole_name(freq)}.txt"), freq)
        amplitudes.append(pole_amplitude(t, current, freq))
    split_ac = read_split_ac(os.path.join(work, "split_ac.txt"))
    block_runs = {freq: read_block(os.path.join(work, f"{block_name(freq)}.txt"), freq) for freq in BLOCK_FREQS}
    dynamic, fx, replica = dynamic_figures(squarer, amplitudes, split_ac, block_runs)

    (vdet,) = read_sweep(os.path.join(work, "opamp_dc.txt"), ["vdet"], TEST_SWEEP)
    freqs, zdet = read_ac(os.path.join(work, "opamp_ac.txt"))
    opamp = opamp_figures(TEST_SWEEP, vdet, freqs, zdet)

    trim_currents = superposed_currents(parse_trim(results["trim"], PARTIAL_CODES))
    return squarer, dynamic, fx, replica, block_tones(block_runs), opamp, trim_currents


def model_runs(runnables, params_path, work, slots):
    """Vdet of each simulator held at every IIN at code 0, then at every code at IIN = 0."""
    levels = [(float(value), 0) for value in CHAIN_SWEEP] + [(0.0, code) for code in CODES]
    jobs = {simulator: (1, run.hold_levels, simulator, runnable, params_path, os.path.join(work, "holds"), levels)
            for simulator, runnable in runnables.items()}
    held = run_jobs(jobs, slots)
    sweeps = {simulator: vdet[:CHAIN_POINTS] for simulator, vdet in held.items()}
    codes = {simulator: vdet[CHAIN_POINTS:] for simulator, vdet in held.items()}
    return sweeps, codes


def model_wave(simulator, runnable, params_path, work, name, wave):
    """Times and Vdet of the model on one waveform, a sample every step."""
    os.makedirs(work, exist_ok=True)
    stem = os.path.join(work, f"{name}_{simulator}")
    run.write_pattern(stem + ".pattern", wave.points())
    run.progress(f"{simulator} runs {name}")
    return run.simulate(simulator, runnable, params_path, stem + ".pattern", stem + ".out")


def wave_runs(runnables, params_path, work, slots, wave_names):
    """Vdet of each simulator on the named waveforms, by simulator and wave."""
    jobs = {(simulator, name): (1, model_wave, simulator, runnable, params_path, os.path.join(work, "waves"), name,
                                WAVES[name])
            for simulator, runnable in runnables.items() for name in wave_names}
    done = run_jobs(jobs, slots)
    return {simulator: {name: done[(simulator, name)] for name in wave_names} for simulator in runnables}


def mean_figures(work, model_waves):
    """Mean error of the model against the whole circuit on the equal-power waves, and the transistors' means."""
    chain_means, model_means = {}, {simulator: {} for simulator in model_waves}
    for name in MEAN_WAVES:
        wave = WAVES[name]
        t, vdet, _ = read_wave(os.path.join(work, f"{name}.txt"), wave)
        chain_means[name] = wave_mean(t, vdet, wave)
        for simulator, runs in model_waves.items():
            model_means[simulator][name] = wave_mean(*runs[name], wave)
            log(f"{name}: mean Vdet {simulator} {model_means[simulator][name]:.5f} V, "
                f"transistors {chain_means[name]:.5f} V")
    figures = {"wave_err_pct": worst_mean_error(chain_means, model_means)}
    for name in MEAN_WAVES:
        figures[f"{name}_vdet_v"] = chain_means[name]
    return figures


def ripple_figures(work, model_waves):
    """Ripple error of the model against the whole circuit at f and 2f, and the transistors' ripple."""
    wave = WAVES[RIPPLE_WAVE]
    t, vdet, _ = read_wave(os.path.join(work, f"{RIPPLE_WAVE}.txt"), wave)
    chain_ripple = ripple(t, vdet, wave)
    model_ripple = {simulator: ripple(*runs[RIPPLE_WAVE], wave) for simulator, runs in model_waves.items()}
    for simulator, amplitudes in model_ripple.items():
        log(f"{RIPPLE_WAVE}: ripple at f and 2f {simulator} "
            + ", ".join(f"{value * 1e3:.3f}" for value in amplitudes) + " mV, transistors "
            + ", ".join(f"{value * 1e3:.3f}" for value in chain_ripple) + " mV peak to peak")
    return {
        "ripple_err_pct": worst_ripple_error(chain_ripple, model_ripple),
        "sine_1mhz_ripple_f_mv": chain_ripple[0] * 1e3,
        "sine_1mhz_ripple_2f_mv": chain_ripple[1] * 1e3,
    }


def sum_shift(work, tones, r_ohm):
    """How far the summing node moves the core's mean output, |whole circuit - SUM held| at 1 MHz, in %FS."""
    wave = WAVES[RIPPLE_WAVE]
    if wave.freq not in tones or wave.peak != BLOCK_PEAK or wave.shape != "sine":
        raise MeasureError(f"no block run matches {RIPPLE_WAVE}")
    t, _, icore = read_wave(os.path.join(work, f"{RIPPLE_WAVE}.txt"), wave)
    whole = period_mean(t, icore, wave.freq, wave.periods)
    held = tones[wave.freq][0]
    log(f"{RIPPLE_WAVE}: core output mean {whole * 1e9:.1f} nA in the whole circuit, {held * 1e9:.1f} nA with SUM held")
    return abs(pct(r_ohm * (whole - held)))


def job_count():
    """ngspice runs at a time, one unless LUSCA_MODEL_JOBS says otherwise."""
    text = os.environ.get(JOBS_VARIABLE, "1")
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"{JOBS_VARIABLE}={text!r} is not a whole number")
    if count < 1:
        raise MeasureError(f"{JOBS_VARIABLE}={count} must be at least 1")
    return count


def main(argv):
    started = time.monotonic()
    # The equal-power waves run as a bench of their own, model_wave, so that neither bench
    # comes near sign-off's time-out on a slow machine.
    means = "--means" in argv
    wave_names = MEAN_WAVES if means else (RIPPLE_WAVE,)
    try:
        header, netlist, work = trim.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        jobs = job_count()
        runs = "the equal-power waves" if means else "the whole circuit's DC transfer and the ripple wave"
        log(f"{corner}: blocks, {runs} and model builds, {jobs} at a time")

        # run the decks and build the model
        slots = Slots(jobs)
        results = transistor_runs(header, netlist, work, slots, wave_names, with_chain=not means)
        runnables = {simulator: results[f"build_{simulator}"] for simulator in SIMULATORS}

        # fit the blocks and write the parameters
        squarer, dynamic, fx, replica, tones, opamp, trim_currents = block_figures(results, work)
        log(f"alpha {squarer['alpha']:.4f}, G {squarer['g_loop']:.4f}, splitter loses {dynamic['ds'] * 100:.2f} % "
            f"above {dynamic['fs_hz'] / 1e6:.3f} MHz (X pole {fx / 1e6:.1f} MHz), fp {dynamic['fp_hz'] / 1e6:.2f} MHz, "
            f"stack top {dynamic['fa_hz'] / 1e6:.3f} MHz, ga {dynamic['ga']:.4g}, "
            f"ca {dynamic['ca_per_a2'] * 1e-12:.4g} /uA^2")
        for freq, (mean, first, second) in tones.items():
            log(f"splitter and core at {freq / 1e6:g} MHz, {BLOCK_PEAK * 1e6:g} uA peak: mean {mean * 1e9:.1f} nA, "
                f"f {first * 1e9:.1f} nA (model {abs(replica[freq]) * 1e9:.1f} nA), 2f {second * 1e9:.1f} nA")
        log(f"r {opamp['r_ohm'] / 1e3:.2f} kohm, tau {opamp['tau_s'] * 1e6:.3f} us, "
            f"Vdet {opamp['vdet_min_v']:.3f}..{opamp['vdet_max_v']:.3f} V")
        values = parameters(dynamic, opamp, trim_currents)
        params_path = os.path.join(work, "lusca_power.params")
        params.write(params_path, values, f"lusca-power model parameters at {corner}")
        log(f"wrote {params_path}")

        # run the waveforms through the model and compare
        waves = wave_runs(runnables, params_path, work, slots, wave_names)
        compared = {simulator: [waves[simulator][name][1] for name in wave_names] for simulator in SIMULATORS}
        if means:
            figures = mean_figures(work, waves)
        else:
            # hold the model at every input and code, and compare with the whole circuit
            (chain,) = read_sweep(os.path.join(work, "chain.txt"), ["vdet"], CHAIN_SWEEP)
            sweeps, codes = model_runs(runnables, params_path, work, slots)
            for simulator, vdet in sweeps.items():
                worst = int(np.argmax(np.abs(vdet - chain)))
                log(f"{simulator}: widest gap at IIN = {CHAIN_SWEEP[worst] * 1e6:g} uA, model {vdet[worst]:.5f} V, "
                    f"transistors {chain[worst]:.5f} V")
            figures = {"dc_err_pct": worst_dc_error(chain, sweeps)}
            figures.update(ripple_figures(work, waves))
            figures["sum_shift_pct"] = sum_shift(work, tones, opamp["r_ohm"])
            for simulator in SIMULATORS:
                compared[simulator] += [sweeps[simulator], codes[simulator]]
        figures["sim_diff_pct"] = simulator_gap(compared["icarus"], compared["verilator"])
        figures.update({
            "alpha": squarer["alpha"],
            "g_loop": squarer["g_loop"],
            "fs_mhz": dynamic["fs_hz"] / 1e6,
            "ds_pct": dynamic["ds"] * 100,
            "fp_mhz": dynamic["fp_hz"] / 1e6,
            "fa_mhz": dynamic["fa_hz"] / 1e6,
            "ga": dynamic["ga"],
            "ca_per_ua2": dynamic["ca_per_a2"] * 1e-12,
            "r_kohm": opamp["r_ohm"] / 1e3,
            "tau_us": opamp["tau_s"] * 1e6,
            "vos_mv": opamp["vos_v"] * 1e3,
            "vdet_min_v": opamp["vdet_min_v"],
            "vdet_max_v": opamp["vdet_max_v"],
            "fit_resid_pct": squarer["fit_resid_pct"],
        })
        for freq, (_, first, second) in tones.items():
            tag = f"{freq / 1e6:g}mhz".replace(".", "p")
            figures[f"block_{tag}_f_na"] = first * 1e9
            figures[f"block_{tag}_2f_na"] = second * 1e9
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (*BenchErrors, run.ModelError) as error:
        log(str(error))
        return 1
    log(f"done in {time.monotonic() - started:.0f} s, {trim.cpu_seconds():.0f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

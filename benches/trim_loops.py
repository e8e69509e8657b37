#!/usr/bin/env python3
"""lusca-power trim loop stability"""

import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "cells"))

import lusca_trim  # noqa: E402
import trim  # noqa: E402
from trim import MeasureError  # noqa: E402

LOOPS = ("buffer", "vi")
FIGURES = {"buffer": "buffer_pm_deg", "vi": "vi_pm_deg"}
CODES = (0, 31, -31)
VREFS = (0.90, 1.00)
AC_START = 10.0
AC_STOP = 10e9
AC_POINTS_PER_DECADE = 40
# a loop with less gain than this at the lowest frequency is taken as broken
MIN_DC_GAIN = 10.0
# the loop must start as negative feedback
DC_PHASE_LIMIT_DEG = 30.0
SUM_WINDOW_V = trim.SUM_WINDOW_V
RUNS = ("v", "i")


def log(text):
    print(f"trim_loops: {text}", file=sys.stderr)


# loop gain

def tian(volt_run, current_run):
    """Loop gain from the two injections.

    Each run holds the driven node, the loop input behind the probe and the probe's current,
    all complex. The probe source runs from the loop input (+) to the driven node (-), and the
    current run injects 1 A into the driven node.
    """
    driven_v, input_v, _ = volt_run
    _, _, probe_i = current_run
    if np.any(input_v == 0) or np.any(probe_i == 0):
        raise MeasureError("a probe read zero, so the loop is not closed through it")
    t_volt = -driven_v / input_v
    into_input = -probe_i
    t_current = (1 - into_input) / into_input
    denominator = t_volt + t_current + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections cancel, the loop gain is undefined")
    return (t_volt * t_current - 1) / denominator


def phase_margin(freq, gain):
    """Smallest phase margin over every fall of |T| through 1, in degrees."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or len(freq) != len(gain):
        raise MeasureError("too few points for a loop gain")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] < MIN_DC_GAIN:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz, the loop is not working")
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {freq[0]:g} Hz, not negative feedback")
    margins = []
    for index in range(len(freq) - 1):
        upper, lower = magnitude[index], magnitude[index + 1]
        if upper >= 1 > lower:
            share = math.log(upper) / (math.log(upper) - math.log(lower))
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180.0 + crossing)
    if not margins:
        raise MeasureError(f"|T| is still {magnitude[-1]:.3g} at {freq[-1]:g} Hz, no crossing in the sweep")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| rises to {magnitude[-1]:.3g} at {freq[-1]:g} Hz")
    return min(margins), float(freq[int(np.argmax(magnitude < 1))])


def read_run(path):
    """frequency and the three complex columns that ac_lines writes."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not header or header[0] != "frequency" or data.shape[1] != 7 or len(data) < 2:
        raise MeasureError(f"{path} is not a three-vector AC record")
    freq = data[:, 0]
    columns = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(3)]
    return freq, columns


def margin_of(work, name):
    freq, volt_run = read_run(os.path.join(work, f"{name}_v.txt"))
    freq_i, current_run = read_run(os.path.join(work, f"{name}_i.txt"))
    if len(freq) != len(freq_i) or np.any(np.abs(freq - freq_i) > 1e-6 * freq):
        raise MeasureError(f"{name}: the two runs have other frequencies")
    return phase_margin(freq, tian(volt_run, current_run))


def worst(margins):
    """The point with the smallest margin: (margin, point)."""
    if not margins:
        raise MeasureError("no margins")
    point = min(margins, key=lambda key: margins[key][0])
    return margins[point][0], point


def parse_points(text, messages=""):
    """Operating point echoes: (loop, code, vref) -> SUM, FIX, V0, VREF pin."""
    for mark in trim.FAILED_OP_MARKS:
        if mark in text or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    for line in (text + "\n" + messages).splitlines():
        if line.strip().lower().startswith("error"):
            raise MeasureError(f"ngspice reported an error: {line.strip()}")
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "loop_point":
            continue
        if len(words) != 8 or words[1] not in LOOPS:
            raise MeasureError(f"garbled point line: {line}")
        try:
            code = int(float(words[2]))
            vref, v_sum, v_fix, v_zero, v_pin = (float(word) for word in words[3:])
        except ValueError:
            raise MeasureError(f"garbled point line: {line}")
        if abs(v_pin - vref) > trim.VREF_TOLERANCE_V:
            raise MeasureError(f"VREF pin at {v_pin} V where {vref} V was set")
        if abs(v_sum - v_pin) > SUM_WINDOW_V:
            raise MeasureError(f"SUM at {v_sum} V is not held at VREF ({v_pin} V)")
        if abs(v_fix - v_sum) > SUM_WINDOW_V:
            raise MeasureError(f"FIX at {v_fix} V does not follow SUM ({v_sum} V)")
        points[(words[1], code, round(vref, 3))] = (v_sum, v_fix, v_zero, v_pin)
    return points


# deck

def cell_text(netlist_text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}[ \t]*$", netlist_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match.group(0) + "\n"


def chain_text(top_text, probe):
    """lusca_chain under its own name with the probed trim in place of lusca_trim."""
    text = cell_text(top_text, "lusca_chain")
    name = f"lusca_trim_{probe}_probe"
    lines = text.splitlines()
    trims = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xtrim"]]
    if len(trims) != 1 or lines[trims[0]].split()[-1] != "lusca_trim":
        raise MeasureError("lusca_chain has no single Xtrim instance of lusca_trim")
    lines[trims[0]] = lines[trims[0]].rsplit(" ", 1)[0] + f" {name}"
    lines[0] = lines[0].replace("lusca_chain", f"lusca_chain_{probe}", 1)
    lines[-1] = lines[-1].replace("lusca_chain", f"lusca_chain_{probe}", 1)
    return "\n".join(lines) + "\n"


def ac_lines(probe, driven, loop_input, name):
    """Both injections at the probe; each writes driven node, loop input and probe current."""
    vectors = f"v({driven}) v({loop_input}) {probe}#branch"
    source = probe.replace("v.", "i.", 1).replace("vprobe", "iprobe")
    sweep = f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}"
    return [
        f"alter @{probe}[acmag] = 1",
        f"alter @{source}[acmag] = 0",
        sweep,
        f"wrdata {name}_v.txt {vectors}",
        "destroy all",
        f"alter @{probe}[acmag] = 0",
        f"alter @{source}[acmag] = 1",
        sweep,
        f"wrdata {name}_i.txt {vectors}",
        "destroy all",
        f"alter @{source}[acmag] = 0",
    ]


def loop_deck(header, netlist, probe_cell, chain, probe):
    node = lusca_trim.PROBES[probe][1]
    base = "xdut.xtrim"
    driven = f"{base}.{node.lower()}"
    loop_input = f"{base}.{node.lower()}_probe"
    lines = [
        f"* lusca-power trim {probe} loop",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'cells', 'lusca_power.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        probe_cell.rstrip("\n"),
        chain.rstrip("\n"),
        ".param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        "Vdd vdd 0 {vdd}",
        "Iin 0 iin dc 0",
        "Xpins vdd 0 iin vout vref vdd_pin iref trim5 trim4 trim3 trim2 trim1 trim0 lusca_pins",
        f"Xdut vdd_pin 0 iin iref vref trim5 trim4 trim3 trim2 trim1 trim0 vout sum sum vout lusca_chain_{probe}",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for vref in VREFS:
        for code in CODES:
            bits = trim.code_bits(code)
            name = f"{probe}_{code}_{vref:g}"
            lines += [f"alter @v.xpins.vref[dc] = {vref:g}"]
            lines += [f"alter @e.xpins.et{5 - index}[gain] = {bit}" for index, bit in enumerate(bits)]
            lines += [
                "op",
                "let vsum = v(sum)",
                f"let vfix = v({base}.fix)",
                f"let vzero = v({base}.d{lusca_trim.V0_TAP})",
                "let vrefpin = v(vref)",
                f'echo "loop_point {probe} {code} {vref:g} $&vsum $&vfix $&vzero $&vrefpin"',
                "destroy all",
            ]
            lines += ac_lines(f"v.{base}.vprobe", driven, loop_input, name)
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    try:
        header, netlist, work = trim.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        with open(netlist) as handle:
            product = cell_text(handle.read(), "lusca_trim")
        with open(os.path.join(ROOT, "cells", "lusca_power.spice")) as handle:
            top = handle.read()
        margins = {}
        for probe in LOOPS:
            log(f"{corner}: {probe} loop broken at {lusca_trim.PROBES[probe][0]}'s gate, "
                f"codes {', '.join(map(str, CODES))} at VREF {', '.join(f'{v:g}' for v in VREFS)} V")
            probe_cell = lusca_trim.probed(product, probe)
            probe_path = os.path.join(work, f"lusca_trim_{probe}_probe.spice")
            with open(probe_path, "w") as handle:
                handle.write(probe_cell)
            deck = loop_deck(header, netlist, probe_cell, chain_text(top, probe), probe)
            output, messages = trim.run_ngspice(deck, work, f"trim_loops_{probe}")
            points = parse_points(output, messages)
            loop_margins = {}
            for vref in VREFS:
                for code in CODES:
                    key = (probe, code, round(vref, 3))
                    if key not in points:
                        raise MeasureError(f"no operating point for {probe} at code {code}, VREF {vref:g} V")
                    loop_margins[key] = margin_of(work, f"{probe}_{code}_{vref:g}")
                    margin, crossing = loop_margins[key]
                    log(f"{probe} code {code:+d} VREF {vref:g} V: {margin:.1f} deg at {crossing:.3g} Hz")
            margin, point = worst(loop_margins)
            margins[probe] = margin
            log(f"{probe}: worst {margin:.1f} deg at code {point[1]:+d}, VREF {point[2]:g} V")
        for probe in LOOPS:
            print(f"{FIGURES[probe]} = {margins[probe]:.6g}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        log(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    except (MeasureError, ValueError) as error:
        print(f"trim_loops: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

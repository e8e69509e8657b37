#!/usr/bin/env python3
"""lusca-power function pattern"""

import argparse
import math
import os
import sys

LEVEL = 7.07e-6
SINE_PEAK = 10e-6
SINE_HZ = 1e6
BIT_S = 500e-9
EDGE_S = 25e-9
SEGMENT_S = 15e-6
NRZ_BITS = 60
SINE_POINTS = 200

# Averaging windows in seconds: (name, start, stop)
WINDOWS = (
    ("zero", 10e-6, 15e-6),
    ("plus", 25e-6, 30e-6),
    ("minus", 40e-6, 45e-6),
    ("sine", 55e-6, 60e-6),
    ("nrz", 70e-6, 90e-6),
)
STOP_S = 90e-6
PATTERN_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "func_pattern.inc")


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1 from an all-ones seed."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def points():
    """PWL corners (time in s, current in A) of the whole sequence."""
    pts = [(0.0, 0.0), (SEGMENT_S, 0.0)]

    # step to the two DC levels
    for index, level in enumerate((LEVEL, -LEVEL), start=1):
        start = index * SEGMENT_S
        pts.append((start + EDGE_S, level))
        pts.append((start + SEGMENT_S, level))

    # sine, sampled finely enough that its PWL mean square is within 0.02 % of the ideal
    start = 3 * SEGMENT_S
    pts.append((start + EDGE_S, 0.0))
    cycles = round(SEGMENT_S * SINE_HZ)
    step = 1.0 / SINE_HZ / SINE_POINTS
    for n in range(1, cycles * SINE_POINTS + 1):
        t = n * step
        if t < EDGE_S:
            continue
        pts.append((start + t, SINE_PEAK * math.sin(2 * math.pi * SINE_HZ * (t - EDGE_S))))

    # PRBS-7 NRZ; a linear 25 ns ramp gives 20 ns from 10 to 90 %
    start = 4 * SEGMENT_S
    level = pts[-1][1]
    for n, bit in enumerate(prbs7(NRZ_BITS)):
        target = LEVEL if bit else -LEVEL
        t = start + n * BIT_S
        if target != level:
            pts.append((t, level))
            pts.append((t + EDGE_S, target))
            level = target
    pts.append((STOP_S, level))
    return pts


def mean_square(pts, t0, t1):
    """Exact mean of i^2 of a PWL waveform over [t0, t1]."""
    if t1 <= t0:
        raise ValueError("empty window")
    total = 0.0
    for (ta, ia), (tb, ib) in zip(pts, pts[1:]):
        lo, hi = max(ta, t0), min(tb, t1)
        if hi <= lo or tb <= ta:
            continue
        slope = (ib - ia) / (tb - ta)
        a = ia + slope * (lo - ta)
        b = ia + slope * (hi - ta)
        total += (hi - lo) * (a * a + a * b + b * b) / 3.0
    return total / (t1 - t0)


def read_pwl(path):
    """PWL corners back from a written include file."""
    numbers = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+"):
                numbers.extend(float(word) for word in line[1:].replace(")", " ").split())
    if len(numbers) < 4 or len(numbers) % 2:
        raise ValueError(f"{path}: no PWL corners found")
    return list(zip(numbers[0::2], numbers[1::2]))


def write_pwl(path):
    pts = points()
    with open(path, "w") as handle:
        handle.write("* lusca-power function pattern, written by benches/pattern.py; do not edit\n")
        handle.write("Iin 0 iin pwl(\n")
        for t, i in pts:
            handle.write(f"+ {t:.9e} {i:.6e}\n")
        handle.write("+ )\n")
    return len(pts)


def main(argv):
    parser = argparse.ArgumentParser(description="write the function bench's input pattern")
    parser.add_argument("output", help="include file to write")
    args = parser.parse_args(argv)
    count = write_pwl(args.output)
    print(f"pattern: {count} corners written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

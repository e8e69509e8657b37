#!/usr/bin/env python3
"""lusca-power model trim bench"""

import importlib.util
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# benches/model.py shares its name with the model folder, so load it under another
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

fit = bench.fit
trim = bench.trim
CODES = bench.CODES

# The op-amp is swept only over its linear window, which is all that R needs.
OPAMP_SWEEP = np.linspace(-0.4e-6, 2.0e-6, 13)


class MeasureError(bench.MeasureError):
    pass


def log(text):
    print(f"model_trim: {text}", file=sys.stderr, flush=True)


def table_levels(currents, r_ohm):
    """Settled Vdet of the model at IIN = 0 for every code, less its common part."""
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise MeasureError(f"no trim current for codes {missing}")
    if not r_ohm > 0:
        raise MeasureError(f"transimpedance {r_ohm:g} ohm is not positive")
    return {code: r_ohm * currents[code] for code in CODES}


def table_steps(currents, r_ohm):
    """Smallest and largest step between adjacent signed codes, in LSB."""
    steps = trim.steps_lsb(table_levels(currents, r_ohm))
    return min(steps), max(steps)


def main():
    started = time.monotonic()
    try:
        header, netlist, work = trim.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        log(f"{corner}: 63 trim codes with SUM held, then the op-amp's transimpedance")

        # measure the trim table
        output = bench.spice(bench.trim_deck(header, netlist), work, "trim")
        currents = bench.parse_trim(output)

        # measure R
        bench.spice(bench.opamp_deck(header, netlist, OPAMP_SWEEP, ac=False), work, "opamp")
        (vdet,) = bench.read_sweep(os.path.join(work, "opamp_dc.txt"), ["vdet"], OPAMP_SWEEP)
        r_ohm, _ = fit.transimpedance(OPAMP_SWEEP, vdet)
        log(f"r {r_ohm / 1e3:.2f} kohm, trim current {currents[-31] * 1e9:.2f} to {currents[31] * 1e9:.2f} nA")

        # step through the table
        smallest, largest = table_steps(currents, r_ohm)
        figures = {
            "trim_step_min_lsb": smallest,
            "trim_step_max_lsb": largest,
            "r_kohm": r_ohm / 1e3,
        }
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except bench.BenchErrors as error:
        log(str(error))
        return 1
    log(f"done in {time.monotonic() - started:.0f} s, {trim.cpu_seconds():.0f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main())

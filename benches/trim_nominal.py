#!/usr/bin/env python3
"""lusca-power trim at the corner's own point"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from trim import MeasureError  # noqa: E402


def parse_log(text, supply, temp, messages=""):
    """Swept Vdet of every code and ngspice's pick, each point checked against the corner."""
    sweep, picked, held = trim.parse_log(text, messages, supply, temp)
    if held:
        raise MeasureError(f"{len(held)} held points in a sweep that holds none")
    return sweep, picked


def figures(sweep, picked):
    return trim.sweep_figures(sweep, picked)


def deck(header, netlist, root):
    """Sweep every code at the header's supply and temperature and pick the nearest."""
    lines = trim.sweep_lines("* lusca-power trim sweep at the corner's own point", header, netlist, root, "vdd")
    return "\n".join(lines + [".endc", ".end", ""])


def corner_point():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must hold the corner's supply and temperature")


def main():
    try:
        header, netlist, work = trim.environment()
        supply, temp = corner_point()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"trim_nominal: {corner}: 63 codes at {supply:g} V, {temp:g} C", file=sys.stderr)
        output, messages = trim.run_ngspice(deck(header, netlist, os.getcwd()), work, "trim_nominal")
        sweep, picked = parse_log(output, supply, temp, messages)
        for name, value in figures(sweep, picked).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"trim_nominal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

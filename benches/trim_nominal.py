#!/usr/bin/env python3
"""lusca-power trim at the corner's own point"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from trim import MeasureError  # noqa: E402


def parse_log(text, supply, temp, messages=""):
    """Searched points and ngspice's pick, each point checked against the corner."""
    found, picks = trim.parse_log(text, messages, {"pick": (supply, temp)})
    for tag in ("own", "sweep", "hold"):
        if found[tag]:
            raise MeasureError(f"{len(found[tag])} {tag} points in a run that has none")
    return found["pick"], picks.get("pick")


def figures(vdet, picked):
    found = trim.point_figures(vdet, picked)
    return {name: found[name] for name in ("span_pos_pct", "span_neg_pct", "resid_pct", "code")}


def deck(header, netlist, root, supply, temp):
    """Spans and the nearest code at the header's supply and temperature."""
    lines = trim.head_lines("* lusca-power trim at the corner's own point", header, netlist, root)
    lines += trim.point_lines("pick", supply, temp)
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    try:
        header, netlist, work = trim.environment()
        supply, temp = trim.corner_point()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"trim_nominal: {corner}: spans and search at {supply:g} V, {temp:g} C", file=sys.stderr)
        output, messages = trim.run_ngspice(deck(header, netlist, os.getcwd(), supply, temp), work, "trim_nominal")
        vdet, picked = parse_log(output, supply, temp, messages)
        for name, value in figures(vdet, picked).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"trim_nominal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

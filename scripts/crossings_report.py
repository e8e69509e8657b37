#!/usr/bin/env python3
"""lusca-power crossings report"""

import argparse
import json
import math
import os
import re
import sys

SCRIPT = "scripts/crossings_report.py"

# name, process, supply, temperature, resistor and capacitor corner
CORNERS = [
    ("fs_cold", "fs", 1.71, 0, "typical"),
    ("sf_cold", "sf", 1.71, 0, "typical"),
    ("ss_hot", "ss", 1.71, 85, "typical"),
    ("ff_cold", "ff", 1.71, 0, "typical"),
    ("ff_hot_low", "ff", 1.71, 85, "typical"),
    ("ff_res_high", "ff", 1.89, 85, "high"),
    ("ss_res_low", "ss", 1.71, 0, "low"),
]


class Figure:
    def __init__(self, row, bench, name, unit, minimum=None, maximum=None, note=""):
        self.row = row
        self.bench = bench
        self.name = name
        self.unit = unit
        self.minimum = minimum
        self.maximum = maximum
        self.note = note

    def margin(self, value):
        """Distance inside the limit, negative when the value misses it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == -self.maximum:
                return f"±{fmt(self.maximum)} {self.unit}"
            return f"{fmt(self.minimum)} to {fmt(self.maximum)} {self.unit}"
        if self.minimum is not None:
            return f"≥ {fmt(self.minimum)} {self.unit}"
        return f"≤ {fmt(self.maximum)} {self.unit}"


FIGURES = [
    Figure("square_law", "core_dc", "sq_err_pct", "%FS", maximum=3),
    Figure("offset", "offset", "offset_pct", "%FS", minimum=-5, maximum=5),
    Figure("opamp_gain", "loop", "gain_db", "dB", minimum=60),
    Figure("opamp_pm", "loop", "pm_deg", "deg", minimum=55),
    Figure("supply_current", "power", "idd_ua", "µA", maximum=180, note="typical corner only"),
    Figure("startup", "power", "settle_us", "µs", maximum=20),
    Figure("trim_residue", "trim", "resid_pct", "%FS", maximum=0.45),
    Figure("trim_span_pos", "trim", "span_pos_pct", "%FS", minimum=24),
    Figure("trim_span_neg", "trim", "span_neg_pct", "%FS", minimum=24),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class FigureError(Exception):
    pass


def fmt(value):
    return f"{value:.4g}"


def parse_figures(text, names):
    """Every value printed as `name = number` for the wanted names; each must appear."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        words = match.group(2).split()
        if len(words) != 1:
            raise FigureError(f"garbled figure line: {line.strip()}")
        try:
            value = float(words[0])
        except ValueError:
            raise FigureError(f"garbled figure line: {line.strip()}")
        if not math.isfinite(value):
            raise FigureError(f"non-finite figure: {line.strip()}")
        found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise FigureError(f"no figure {', '.join(missing)}")
    return found


def worst(figure, values):
    """The value with the least margin to the figure's limit."""
    if not values:
        raise FigureError(f"no value of {figure.name}")
    return min(values, key=figure.margin)


def run_text(folder, bench, corner):
    """What one run printed: a deck's run.log and post.log, or a command's command.log."""
    texts = []
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, "spec", bench, corner, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
    return "\n".join(texts) if texts else None


def collect(folder, corners=None):
    """Result of every figure at every crossing: (value, met) or (None, reason)."""
    results = {}
    for corner in corners or [entry[0] for entry in CORNERS]:
        for bench in sorted({figure.bench for figure in FIGURES}):
            wanted = [figure for figure in FIGURES if figure.bench == bench]
            text = run_text(folder, bench, corner)
            if text is None:
                for figure in wanted:
                    results[(figure.row, corner)] = (None, "not run")
                continue
            try:
                values = parse_figures(text, [figure.name for figure in wanted])
            except FigureError as error:
                for figure in wanted:
                    results[(figure.row, corner)] = (None, f"failed ({error})")
                continue
            for figure in wanted:
                value = worst(figure, values[figure.name])
                results[(figure.row, corner)] = (value, figure.met(value))
    return results


def cell(result):
    value, status = result
    if value is None:
        return status
    return f"{fmt(value)} {'met' if status else 'missed'}"


def read_record(folder):
    path = os.path.join(folder, "run.json")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return json.load(handle)


def document(folder, results, record):
    names = [entry[0] for entry in CORNERS]
    lines = [
        "# lusca-power at the crossings",
        "",
        f"<!-- generated by {SCRIPT}; rerun `make crossings` instead of editing -->",
        "",
        "lusca-power is signed off at tt, ss_cold and ff_hot. The specification's supply and",
        "temperature ranges also allow the crossings below, which those three corners do not reach.",
        "`make crossings` runs the short bench of every block (core_dc, offset, loop, power and",
        "the trim) at each crossing on the extracted core, build/extracted/lusca_core.spice, and",
        "writes this page. The trim is searched at the crossing's own supply and temperature,",
        "with no drift sweep. These runs gate nothing. A missed or missing figure is listed as",
        "such, and you should rerun `make crossings` rather than edit the page.",
        "",
        "## Corners",
        "",
        "| corner | process | VDD | temperature | resistor and capacitor |",
        "|---|---|---|---|---|",
    ]
    for name, process, supply, temp, rescap in CORNERS:
        lines.append(f"| {name} | {process} | {supply} V | {temp} °C | {rescap} |")

    lines += [
        "",
        "## Results",
        "",
        "Each entry is the figure and whether it meets the specification's limit.",
        "",
        "| row | limit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for figure in FIGURES:
        limit = figure.limit() + (f" ({figure.note})" if figure.note else "")
        entries = [cell(results[(figure.row, corner)]) for corner in names]
        lines.append(f"| {figure.row} | {limit} | " + " | ".join(entries) + " |")

    misses = [(figure, corner, results[(figure.row, corner)]) for figure in FIGURES for corner in names
              if results[(figure.row, corner)][0] is None or not results[(figure.row, corner)][1]]
    lines += ["", "## Missed and missing figures", ""]
    if not misses:
        lines.append("Every figure was measured and meets its limit.")
    else:
        lines += ["| row | corner | result |", "|---|---|---|"]
        for figure, corner, result in misses:
            lines.append(f"| {figure.row} | {corner} | {cell(result)} |")
        if any(figure.row == "supply_current" and result[0] is not None for figure, _, result in misses):
            lines += ["", "The specification states supply current at tt only, so its entries here are for information."]

    lines += ["", "## Run", ""]
    if record is None:
        lines.append(f"No run is recorded in {folder}.")
    else:
        lines += [
            "| item | value |",
            "|---|---|",
            f"| command | `{record.get('command', '?')}` |",
            f"| date (UTC) | {record.get('date', '?')} |",
            f"| core netlist | {record.get('netlist', '?')} ({record.get('core', '?')}) |",
            f"| signoff exit status | {record.get('status', '?')} (1 also when a row is missed) |",
            f"| run folder | {folder} |",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="write the crossings table from a run folder")
    parser.add_argument("folder", help="signoff's out folder of the crossings run")
    parser.add_argument("--output", default="doc/crossings.md")
    args = parser.parse_args(argv)

    print(f"crossings_report: reading {args.folder}")
    results = collect(args.folder)
    record = read_record(args.folder)
    with open(args.output, "w") as handle:
        handle.write(document(args.folder, results, record))
    print(f"crossings_report: wrote {args.output}")

    # summary on the console
    missing = missed = 0
    for figure in FIGURES:
        for name, *_ in CORNERS:
            value, status = results[(figure.row, name)]
            if value is None:
                missing += 1
                print(f"crossings_report: {figure.row} at {name}: {status}")
            elif not status:
                missed += 1
                print(f"crossings_report: {figure.row} at {name}: {fmt(value)} {figure.unit} missed ({figure.limit()})")
    if record is None:
        print("crossings_report: no run record", file=sys.stderr)
        return 1
    if missing:
        print(f"crossings_report: {missing} figures missing", file=sys.stderr)
        return 1
    print(f"crossings_report: every figure measured, {missed} missed its limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""lusca-power crossings report"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

SCRIPT = "scripts/crossings_report.py"
CONFIG = "benches/crossings.toml"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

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


def run_text(folder, bench, corner):
    """What one run printed: a deck's run.log and post.log, or a command's command.log."""
    texts = []
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, "spec", bench, corner, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
    return "\n".join(texts) if texts else None


def read_config(path):
    """Corners and rows of the crossings configuration: names and words only, no limits."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise FigureError(f"{path} has no corners or no rows")
    abouts = [row["about"] for row in rows]
    if len(set(abouts)) != len(abouts):
        raise FigureError(f"two rows of {path} share their words, so the table can't name them")
    return corners, rows


def read_table(path):
    """Sign-off's table of rows, keyed by each row's words."""
    if not os.path.isfile(path):
        raise FigureError(f"no sign-off table at {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_COLUMNS:
        raise FigureError(f"{path} does not start with the columns {' | '.join(TABLE_COLUMNS)}")
    table = {}
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise FigureError(f"garbled table line in {path}: {line}")
        table[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return table


def split_row(line):
    """Cells of one markdown table line; a cell's own bar is written \\|."""
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_values(path):
    """Every value of sign-off's run, keyed by row and corner."""
    if not os.path.isfile(path):
        raise FigureError(f"no sign-off values at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise FigureError(f"{path} does not have the columns {','.join(VALUE_COLUMNS)}")
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise FigureError(f"garbled value in {path}: {entry}")
            key = (entry["row"], entry["where"])
            if key in values:
                raise FigureError(f"{path} gives {entry['row']} at {entry['where']} twice")
            values[key] = (value, entry["unit"], entry["netlist"])
    return values


def collect(folder, config=CONFIG):
    """Each row with sign-off's verdict and its value at every crossing (None where missing)."""
    corners, rows = read_config(config)
    table = read_table(os.path.join(folder, "spec", "table.md"))
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    results = []
    for row in rows:
        verdict = table.get(row["about"])
        entries = {corner["name"]: values.get((row["name"], corner["name"])) for corner in corners}
        results.append({"row": row["name"], "verdict": verdict, "values": entries})
    return corners, results


def missing(results):
    """(row, corner or None) of every verdict or value that the run did not give."""
    gaps = []
    for result in results:
        if result["verdict"] is None:
            gaps.append((result["row"], None))
        gaps += [(result["row"], corner) for corner, entry in result["values"].items() if entry is None]
    return gaps


def not_met(results):
    return [result for result in results
            if result["verdict"] is not None and not result["verdict"]["Status"].startswith("met")]


def value_cell(entry):
    return "missing" if entry is None else fmt(entry[0])


def read_record(folder):
    path = os.path.join(folder, "run.json")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return json.load(handle)


def document(folder, corners, results, record):
    names = [corner["name"] for corner in corners]
    lines = [
        "# lusca-power at the crossings",
        "",
        f"<!-- generated by {SCRIPT}; rerun `make crossings` instead of editing -->",
        "",
        "lusca-power is signed off at tt, ss_cold and ff_hot. The specification's supply and",
        "temperature ranges also allow the crossings below, which those three corners do not reach.",
        "`make crossings` runs five benches (core_dc, offset, loop, power and the trim at the",
        "crossing's own supply and temperature) at each crossing on the extracted core, and writes",
        "this page from sign-off's own table of that run (spec/table.md and spec/values.csv in the",
        "run folder). The limits and verdicts are sign-off's, from benches/crossings.toml. Sign-off",
        "writes \"on the schematic\" because the core comes in as a netlist. That netlist is the core's",
        "extraction with resistance from `signoff extract`, named under Run, and the other blocks are",
        "schematics. The trim runs at VREF = 0.95 V. These runs gate nothing. Rerun `make crossings`",
        "rather than edit the page.",
        "",
        "## Corners",
        "",
        "| corner | process | VDD | temperature | resistor and capacitor |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} °C "
                     f"| {corner.get('res', 'typical')} |")

    lines += [
        "",
        "## Results",
        "",
        "Each row gives the value at every crossing, then sign-off's limit, worst value and verdict.",
        "",
        "| row | " + " | ".join(names) + " | limit | worst | where | verdict |",
        "|---|" + "---|" * len(names) + "---|---|---|---|",
    ]
    for result in results:
        verdict = result["verdict"]
        entries = [value_cell(result["values"][name]) for name in names]
        if verdict is None:
            tail = ["missing"] * 4
        else:
            tail = [verdict["Limit"] + " " + verdict["Unit"], verdict["Worst"], verdict["Where"], verdict["Status"]]
        lines.append(f"| {result['row']} | " + " | ".join(entries + tail) + " |")

    lines += ["", "## Rows not met and figures missing", ""]
    short = not_met(results)
    gaps = missing(results)
    if not short and not gaps:
        lines.append("Sign-off marks every row met, and every figure was measured.")
    for result in short:
        verdict = result["verdict"]
        lines.append(f"- {result['row']}: {verdict['Status']}, worst {verdict['Worst']} {verdict['Unit']} "
                     f"at {verdict['Where']} against {verdict['Limit']} {verdict['Unit']}.")
    for row, corner in gaps:
        lines.append(f"- {row}: no verdict in the table." if corner is None else f"- {row}: no value at {corner}.")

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
    parser = argparse.ArgumentParser(description="write the crossings page from sign-off's table of a run")
    parser.add_argument("folder", help="signoff's out folder of the crossings run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default="doc/crossings.md")
    args = parser.parse_args(argv)

    print(f"crossings_report: reading {args.folder}")
    try:
        corners, results = collect(args.folder, args.config)
    except FigureError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 1
    record = read_record(args.folder)
    with open(args.output, "w") as handle:
        handle.write(document(args.folder, corners, results, record))
    print(f"crossings_report: wrote {args.output}")

    # summary on the console
    for result in not_met(results):
        verdict = result["verdict"]
        print(f"crossings_report: {result['row']}: {verdict['Status']}, worst {verdict['Worst']} at {verdict['Where']}")
    gaps = missing(results)
    for row, corner in gaps:
        print(f"crossings_report: {row}: " + ("no verdict" if corner is None else f"no value at {corner}"))
    if record is None:
        print("crossings_report: no run record", file=sys.stderr)
        return 1
    if gaps:
        print(f"crossings_report: {len(gaps)} verdicts or values missing", file=sys.stderr)
        return 1
    print(f"crossings_report: every figure measured, {len(not_met(results))} rows not met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""CI time by part and bench"""

import argparse
import json
import os
import re
import sys

# part: configuration, its checks (None for every check but those named elsewhere), budget in minutes
PARTS = (
    ("lusca_core", "lusca_core", None, 10),
    ("lusca_power rows", "lusca_power", None, 15),
    ("lusca_power faults", "lusca_power", ("faults",), 3),
)
COMMAND_LIMIT_S = 300
CPU_LINE = re.compile(r"^\w+: done in \d+ s, ([0-9.]+) s of CPU time\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")


class TimeError(Exception):
    pass


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TimeError(f"cannot read {path}: {error.strerror}")
    except ValueError:
        raise TimeError(f"{path} is not JSON")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise TimeError(f"{path} lists no checks")
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise TimeError(f"{path}: check {name} has no time")
        seconds[name] = float(value)
    return seconds


def part_seconds(reports):
    """Seconds of each part from the checks of each configuration's report."""
    named = {}
    for _, config, checks, _ in PARTS:
        if checks:
            named.setdefault(config, set()).update(checks)
    result = {}
    for part, config, checks, budget in PARTS:
        if config not in reports:
            raise TimeError(f"no report of {config} for the part {part}")
        seconds = reports[config]
        chosen = checks if checks else [name for name in seconds if name not in named.get(config, ())]
        missing = [name for name in chosen if name not in seconds]
        if missing:
            raise TimeError(f"{config} has no check {', '.join(missing)}")
        result[part] = (sum(seconds[name] for name in chosen), budget)
    return result


def logged_cpu(path):
    """The CPU time that a bench writes as its last line of the kind, or None."""
    try:
        with open(path, errors="replace") as handle:
            found = CPU_LINE.findall(handle.read())
    except OSError as error:
        raise TimeError(f"cannot read {path}: {error.strerror}")
    return float(found[-1]) if found else None


def run_seconds(folder):
    """(seconds, how) of one run folder: the bench's own CPU time, or else the time from its
    command line to its last log, which for one ngspice thread is its CPU time."""
    for stem in ("command", "run"):
        started = os.path.join(folder, f"{stem}.log.cmd")
        if os.path.isfile(started):
            break
    else:
        raise TimeError(f"{folder}: no command line of a run")
    log = os.path.join(folder, f"{stem}.log")
    if not os.path.isfile(log):
        raise TimeError(f"{folder}: the run left no {stem}.log")
    if stem == "command":
        cpu = logged_cpu(log)
        if cpu is not None:
            return cpu, "command", "cpu"
    logs = [log] + [os.path.join(folder, "post.log")] * os.path.isfile(os.path.join(folder, "post.log"))
    elapsed = max(os.path.getmtime(path) for path in logs) - os.path.getmtime(started)
    if elapsed < 0:
        raise TimeError(f"{folder}: the log is older than the command line")
    return elapsed, stem if stem == "command" else "deck", "elapsed"


def bench_seconds(folder):
    """{(bench, corner): [runs, total, longest, kind, how]} under a run's spec folder."""
    spec = os.path.join(folder, "spec")
    table = {}
    if not os.path.isdir(spec):
        return table
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for point in sorted(os.listdir(path)):
            if not os.path.isdir(os.path.join(path, point)):
                continue
            seconds, kind, how = run_seconds(os.path.join(path, point))
            entry = table.setdefault((bench, SAMPLE.sub("", point)), [0, 0.0, 0.0, kind, how])
            entry[0] += 1
            entry[1] += seconds
            entry[2] = max(entry[2], seconds)
            if how == "elapsed":
                entry[4] = how
    return table


def fault_folders(folder):
    faults = os.path.join(folder, "faults")
    if not os.path.isdir(faults):
        return []
    return [(name, os.path.join(faults, name, "run")) for name in sorted(os.listdir(faults))
            if os.path.isdir(os.path.join(faults, name, "run"))]


def print_parts(parts):
    print("ci: time by part")
    print(f"  {'part':<20} {'minutes':>8} {'budget':>7}")
    for part, (seconds, budget) in parts.items():
        mark = "  over budget" if seconds > budget * 60 else ""
        print(f"  {part:<20} {seconds / 60:8.1f} {budget:7d}{mark}")


def print_benches(title, table):
    print(f"ci: {title}, seconds per corner")
    print(f"  {'bench':<12} {'corner':<24} {'runs':>4} {'total':>8} {'longest':>8}  measure")
    for (bench, corner), (runs, total, longest, kind, how) in table.items():
        mark = ""
        if kind == "command" and longest > COMMAND_LIMIT_S:
            mark = f"  over {COMMAND_LIMIT_S / 60:g} CPU-minutes"
        print(f"  {bench:<12} {corner:<24} {runs:4d} {total:8.1f} {longest:8.1f}  {how}{mark}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff's output folder")
    args = parser.parse_args(argv)
    configs = sorted({config for _, config, _, _ in PARTS})
    folders = {config: os.path.join(args.root, config) for config in configs}
    reports, failed = {}, False

    # read each report, carrying on past a missing one
    for config, folder in folders.items():
        try:
            reports[config] = read_report(folder)
        except TimeError as error:
            print(f"ci_times: {error}", file=sys.stderr)
            failed = True
    try:
        if not failed:
            print_parts(part_seconds(reports))
        for config in reports:
            print(f"ci: {config} checks: " + ", ".join(f"{name} {seconds:.0f} s"
                                                       for name, seconds in reports[config].items()))
            print_benches(f"{config} benches", bench_seconds(folders[config]))
            for name, run in fault_folders(folders[config]):
                seconds = sum(read_report(run).values())
                print(f"ci: {config} fault {name}: {seconds:.0f} s")
                print_benches(f"{config} fault {name} benches", bench_seconds(run))
    except TimeError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""lusca-power runs outside sign-off"""

import argparse
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings_report  # noqa: E402
from crossings_report import FigureError, parse_figures  # noqa: E402

EXTRACTED = "build/extracted/lusca_core.spice"
SCHEMATIC = "cells/lusca_core.spice"
GDS = "build/layout/lusca_core.gds"
WORK = "build/work_cross"
PORTS = ["VDD", "VSS", "IBC", "X", "SUM"]
BENCHES = ["core_dc", "offset", "loop", "power", "trim"]
JUNCTION_MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
SUBSTRATE_NETS = {"vss", "vsubs", "0", "gnd"}


class RunError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined, as (first line index, words)."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1].extend(stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            lines.append((index, stripped.split()))
    return lines


def core_block(text):
    """Words of the lusca_core subcircuit: its header and the lines up to .ends."""
    block = None
    for index, words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "lusca_core":
            block = [(index, words)]
        elif block is not None:
            block.append((index, words))
            if keyword == ".ends":
                return block
    raise RunError("no .subckt lusca_core ... .ends in the core netlist")


def check_ports(text):
    """The core's ports must be VDD VSS IBC X SUM in this order, as lusca_chain places it."""
    header = core_block(text)[0][1]
    ports = [word for word in header[2:] if "=" not in word]
    if [port.upper() for port in ports] != PORTS:
        raise RunError(f"lusca_core has ports {' '.join(ports)}, lusca_chain expects {' '.join(PORTS)}")
    return ports


def well_nets(text):
    """Body nets of the core's lvt devices that are not the substrate: M2's (B) and M4's (X)."""
    ports = check_ports(text)
    x_net = ports[PORTS.index("X")]
    bodies = set()
    for _, words in core_block(text)[1:-1]:
        if words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_01v8_lvt":
            # take a resistance extraction's NET__piece back to NET
            bodies.add(words[4].split("__")[0])
    wells = {net for net in bodies if net.lower() not in SUBSTRATE_NETS}
    if x_net not in wells:
        raise RunError("no lvt device in lusca_core has its body on X (M4)")
    others = sorted(wells - {x_net})
    if len(others) != 1:
        raise RunError(f"expected one isolated body net besides X (M2's, B), found {others or 'none'}")
    return others[0], x_net


def add_junctions(text, wells):
    """The core netlist with each p-well's junction to VDD as a capacitor, before .ends."""
    block = core_block(text)
    vdd = check_ports(text)[PORTS.index("VDD")]
    ends = block[-1][0]
    lines = text.splitlines()
    added = [f"* {JUNCTION_MODEL} capacitance of each isolated p-well to the deep n-well, tied to VDD"]
    for label, (net, farads) in zip(("b", "x"), wells):
        added.append(f"Cpw_{label} {net} {vdd} {farads * 1e15:.4g}f")
    return "\n".join(lines[:ends] + added + lines[ends:]) + "\n"


def junction_farads(area_um2, perimeter_um, cj_area_af_um2, cj_perim_af_um):
    """A well's junction capacitance from its area and perimeter."""
    return (area_um2 * cj_area_af_um2 + perimeter_um * cj_perim_af_um) * 1e-18


def core_netlist(schematic):
    path = SCHEMATIC if schematic else EXTRACTED
    if not os.path.isfile(path):
        raise RunError(f"no extracted core at {path}; run `signoff extract signoff/lusca_core.toml lusca_core` first"
                       " (SCHEMATIC=1 runs the schematic for a dry run)")
    with open(path) as handle:
        check_ports(handle.read())
    return path


def run_signoff(command, log_path):
    """Run signoff, echo its output and keep a copy; returns its exit status."""
    print("run: " + " ".join(shlex.quote(word) for word in command), flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
        return process.wait()


def record(folder, command, netlist, schematic, status, started):
    entry = {
        "command": " ".join(shlex.quote(word) for word in command),
        "date": started,
        "core": "schematic" if schematic else "extracted",
        "netlist": netlist,
        "status": status,
    }
    with open(os.path.join(folder, "run.json"), "w") as handle:
        json.dump(entry, handle, indent=1)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")


def signoff():
    return os.environ.get("SIGNOFF", "signoff")


def run_crossings(args):
    netlist = core_netlist(args.schematic)
    kind = "schematic" if args.schematic else "extracted"
    folder = os.path.join(WORK, "crossings", kind)
    corners = ",".join(corner["name"] for corner in crossings_report.read_config(crossings_report.CONFIG)[0])
    command = [signoff(), "sim", crossings_report.CONFIG, *BENCHES, "--corner", corners, "--samples", "0",
               "-j", str(args.jobs), "-D", f"core={netlist}", "--out", folder]
    started = now()
    os.makedirs(os.path.dirname(folder), exist_ok=True)

    # signoff empties its out folder first, so its log goes beside it
    log_path = os.path.join(WORK, "crossings", f"{kind}.log")
    status = run_signoff(command, log_path)
    record(folder, command, netlist, args.schematic, status, started)
    print(f"crossings: signoff exited with {status} on the {kind} core")

    # a schematic run never overwrites the page that holds the extracted results
    output = os.path.join(WORK, "crossings", "schematic.md") if args.schematic else "doc/crossings.md"
    # signoff exits 1 on a missed row as well, so only a missing figure fails here
    return crossings_report.main([folder, "--output", output])


def measured_wells(args):
    """Area and perimeter of B's and X's p-wells, from the options or from the GDS."""
    given = [args.b_area, args.b_perim, args.x_area, args.x_perim]
    if all(given):
        values = [float(value) for value in given]
        source = "given"
    elif any(given):
        raise RunError("give all four of PW_B_AREA, PW_B_PERIM, PW_X_AREA and PW_X_PERIM, or none")
    elif os.path.isfile(GDS):
        python = os.environ.get("PYTHON_EXE", "python3")
        result = subprocess.run([python, "scripts/pwell_junction.py", GDS, "--json"],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode:
            raise RunError("pwell_junction.py could not measure the p-wells")
        wells = json.loads(result.stdout)
        values = [wells["B"]["area_um2"], wells["B"]["perimeter_um"], wells["X"]["area_um2"], wells["X"]["perimeter_um"]]
        source = f"measured in {GDS}"
    else:
        raise RunError(f"no {GDS} to measure the p-wells from; give PW_B_AREA, PW_B_PERIM, PW_X_AREA and PW_X_PERIM")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise RunError(f"p-well area and perimeter must be positive, got {values}")
    return values, source


def one_each(folder, bench, corner, names):
    """The one value of each named figure that a run printed."""
    text = crossings_report.run_text(folder, bench, corner)
    if text is None:
        raise FigureError(f"no log of {bench} at {corner} in {folder}")
    found = parse_figures(text, names)
    repeated = [name for name, values in found.items() if len(values) != 1]
    if repeated:
        raise FigureError(f"{', '.join(repeated)} printed more than once")
    return {name: values[0] for name, values in found.items()}


def junction_density(kind, netlist):
    """Area and perimeter capacitance of the kit's pw2dn junction at ff_hot, from the pw2dn bench."""
    folder = os.path.join(WORK, "hd2_junction", f"{kind}_pw2dn")
    command = [signoff(), "sim", "benches/hd2_junction.toml", "pw2dn", "--corner", "ff_hot", "--samples", "0",
               "-j", "1", "-D", f"core={netlist}", "--out", folder]
    status = run_signoff(command, os.path.join(WORK, "hd2_junction", f"{kind}_pw2dn.log"))
    if status:
        raise RunError(f"the pw2dn run failed (exit {status}); see {folder}")
    try:
        figures = one_each(folder, "pw2dn", "ff_hot", ["cj_area_af_um2", "cj_perim_af_um"])
    except FigureError as error:
        raise RunError(f"pw2dn: {error}")
    return figures["cj_area_af_um2"], figures["cj_perim_af_um"]


def run_hd2_junction(args):
    netlist = core_netlist(args.schematic)
    kind = "schematic" if args.schematic else "extracted"
    (b_area, b_perim, x_area, x_perim), source = measured_wells(args)
    with open(netlist) as handle:
        text = handle.read()
    b_net, x_net = well_nets(text)
    os.makedirs(os.path.join(WORK, "hd2_junction"), exist_ok=True)

    # the kit's diode stops ngspice inside the core, so its capacitance at the corner goes in
    area_af, perim_af = junction_density(kind, netlist)
    b_farads = junction_farads(b_area, b_perim, area_af, perim_af)
    x_farads = junction_farads(x_area, x_perim, area_af, perim_af)

    # the core with its junctions goes beside the out folder, which signoff empties
    core_folder = os.path.join(WORK, "hd2_junction", f"{kind}_core")
    os.makedirs(core_folder, exist_ok=True)
    core = os.path.join(core_folder, "lusca_core_pw2dn.spice")
    with open(core, "w") as handle:
        handle.write(add_junctions(text, [(b_net, b_farads), (x_net, x_farads)]))
    print(f"hd2-junction: {JUNCTION_MODEL} at 1.0 V reverse, {area_af:.1f} aF/um2 and {perim_af:.1f} aF/um: "
          f"{b_farads * 1e15:.1f} fF on {b_net} ({b_area:g} um2, {b_perim:g} um) and "
          f"{x_farads * 1e15:.1f} fF on {x_net} ({x_area:g} um2, {x_perim:g} um), {source}, into {core}")

    folder = os.path.join(WORK, "hd2_junction", kind)
    command = [signoff(), "sim", "benches/hd2_junction.toml", "hd2", "--corner", "ff_hot", "--samples", "0",
               "-j", "1", "-D", f"core={core}", "--out", folder]
    started = now()
    status = run_signoff(command, os.path.join(WORK, "hd2_junction", f"{kind}.log"))
    record(folder, command, netlist, args.schematic, status, started)
    try:
        bandwidth = one_each(folder, "hd2", "ff_hot", ["bw_mhz"])["bw_mhz"]
    except FigureError as error:
        raise RunError(f"hd2: {error}")
    print(f"hd2-junction: bw_mhz = {bandwidth:.3f} at ff_hot on the {kind} core with the pw2dn junction")
    return 0


def run_offset_samples(args):
    folder = os.path.join(WORK, "offset_samples")
    command = [signoff(), "sim", "signoff/lusca_power.toml", "offset", "--corner", "tt",
               "--samples", str(args.samples), "-j", str(args.jobs), "--out", folder]
    if args.schematic:
        command.append("--schematic")
    started = now()
    os.makedirs(WORK, exist_ok=True)
    status = run_signoff(command, os.path.join(WORK, "offset_samples.log"))
    record(folder, command, "from signoff/lusca_power.toml", args.schematic, status, started)

    values, failed = [], []
    for sample in range(1, args.samples + 1):
        try:
            values.append(one_each(folder, "offset", f"tt_sample_{sample}", ["offset_pct"])["offset_pct"])
        except FigureError as error:
            failed.append(f"sample {sample}: {error}")
    for line in failed:
        print(f"offset-samples: {line}")
    if len(values) < 2:
        print(f"offset-samples: {len(values)} of {args.samples} samples gave an offset", file=sys.stderr)
        return 1
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    print(f"offset-samples: {len(values)} of {args.samples} samples at tt, "
          f"{'schematic' if args.schematic else 'layout key of signoff/lusca_power.toml'}")
    print(f"offset-samples: mean = {mean:.4f} %FS, sigma = {sigma:.4f} %FS, "
          f"least {min(values):.4f}, greatest {max(values):.4f}")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(description="lusca-power runs outside sign-off")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("crossings", "hd2-junction", "offset-samples"):
        command = commands.add_parser(name)
        command.add_argument("--schematic", action="store_true", help="the core's schematic, for a dry run")
        command.add_argument("-j", "--jobs", type=int, default=4)
        if name == "hd2-junction":
            for option in ("--b-area", "--b-perim", "--x-area", "--x-perim"):
                command.add_argument(option, default="")
        if name == "offset-samples":
            command.add_argument("--samples", type=int, default=200)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("use 1 to 4 jobs")

    run = {"crossings": run_crossings, "hd2-junction": run_hd2_junction, "offset-samples": run_offset_samples}
    try:
        return run[args.command](args)
    except RunError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

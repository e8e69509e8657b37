#!/usr/bin/env python3
"""lusca-power trim at the corner's own point"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from trim import CODES, MeasureError  # noqa: E402


def parse_log(text, supply, temp, messages=""):
    """Swept Vdet of every code and ngspice's pick, each point checked against the corner."""
    for mark in trim.FAILED_OP_MARKS:
        if mark in text or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    if re.search(r"^\s*error", text + "\n" + messages, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("ngspice reported an error")
    sweep = {}
    picked = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "trim_sweep":
            if len(words) != 7:
                raise MeasureError(f"garbled sweep line: {line}")
            code = int(float(words[1]))
            if code in sweep:
                raise MeasureError(f"code {code} swept twice")
            sweep[code] = trim.check_point(words[2:], supply, temp)
        elif words[0] == "trim_pick":
            if len(words) != 2:
                raise MeasureError(f"garbled pick line: {line}")
            picked = int(float(words[1]))
    if len(sweep) != len(CODES):
        raise MeasureError(f"{len(sweep)} of {len(CODES)} codes swept")
    if picked is None:
        raise MeasureError("ngspice picked no code")
    return sweep, picked


def figures(sweep, picked):
    code = trim.nearest_code(sweep)
    if code != picked:
        # echo keeps six digits, so a near tie may print as a tie the other way
        if picked not in sweep or abs(abs(sweep[picked]) - abs(sweep[code])) > trim.ECHO_RESOLUTION_V:
            raise MeasureError(f"ngspice picked code {picked}, the sweep says {code}")
        code = picked
    steps = trim.steps_lsb(sweep)
    return {
        "code": code,
        "resid_pct": abs(trim.pct(sweep[code])),
        "span_pos_pct": trim.pct(sweep[31] - sweep[0]),
        "span_neg_pct": trim.pct(sweep[0] - sweep[-31]),
        "step_min_lsb": min(steps),
        "step_max_lsb": max(steps),
    }


def deck(header, netlist, root):
    """Sweep every code at the header's supply and temperature and pick the nearest."""
    lines = [
        "* lusca-power trim sweep at the corner's own point",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'cells', 'lusca_power.spice')}",
        f".include {os.path.join(root, 'benches', 'fixture.spice')}",
        ".param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        "Vdd vdd 0 {vdd}",
        "Iin 0 iin dc 0",
        "Xfix vdd 0 iin vout vref lusca_fixture t5={b5} t4={b4} t3={b3} t2={b2} t1={b1} t0={b0}",
        "* circuit temperature as a node voltage, to check every point",
        "Btemp tsense 0 V=temper",
        "Rtemp tsense 0 1meg",
        ".control",
        "set num_threads=1",
        "setplot const",
        f"let sweep = vector({len(CODES)})",
    ]
    for index, code in enumerate(CODES):
        lines += trim.set_code_lines(trim.code_bits(code))
        lines.append("reset")
        lines += trim.point_lines("trim_sweep", str(code))
        lines.append(f"let sweep[{index}] = vdet")

    # pick the nearest code in the session, as the full bench does
    lines += [
        "let best = 0",
        "let k = 1",
        f"while k < {len(CODES)}",
        "  if abs(sweep[k]) < abs(sweep[best])",
        "    let best = k",
        "  end",
        "  let k = k + 1",
        "end",
        f"let picked = best - {-CODES[0]}",
        'echo "trim_pick $&picked"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
        deck_path = os.path.join(work, "trim_nominal.sp")
        log_path = os.path.join(work, "trim_nominal.log")
        with open(deck_path, "w") as handle:
            handle.write(deck(header, netlist, os.getcwd()))

        print(f"trim_nominal: {corner}: 63 codes at {supply:g} V, {temp:g} C", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=work,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        with open(log_path, "w") as handle:
            handle.write(result.stdout)
            handle.write(result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}, see {log_path}")

        sweep, picked = parse_log(result.stdout, supply, temp, result.stderr)
        for name, value in figures(sweep, picked).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"trim_nominal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

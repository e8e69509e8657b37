#!/usr/bin/env python3
"""lusca-power trim bench"""

import os
import re
import subprocess
import sys

FULL_SCALE_V = 0.5
LSB_PCT = 0.774
CODES = list(range(-31, 32))
PICK_SUPPLY = 1.8
PICK_TEMP = 27.0
DRIFT_SUPPLIES = (1.71, 1.8, 1.89)
DRIFT_TEMPS = (0.0, 27.0, 85.0)
SUM_WINDOW_V = 0.02
SUPPLY_TOLERANCE_V = 1e-4
TEMP_TOLERANCE = 1e-3
REPEAT_TOLERANCE_V = 2e-5
ECHO_RESOLUTION_V = 2e-6

# ngspice falls back to a transient when every DC method fails
FAILED_OP_MARKS = ("Transient op started", "source stepping failed")


class MeasureError(Exception):
    pass


def code_bits(code):
    """TRIM5..TRIM0 of a signed code, TRIM5 = 1 for a positive code."""
    if code not in CODES:
        raise MeasureError(f"code {code} outside -31..31")
    magnitude = abs(code)
    return [1 if code > 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def pct(volts):
    return volts / FULL_SCALE_V * 100


def nearest_code(vdet):
    """Signed code whose Vdet is nearest 0; the first in -31..31 on a tie."""
    missing = [code for code in CODES if code not in vdet]
    if missing:
        raise MeasureError(f"no Vdet for codes {missing}")
    return min(CODES, key=lambda code: abs(vdet[code]))


def steps_lsb(vdet):
    """Vdet steps between adjacent signed codes, in nominal LSB, signed."""
    return [pct(vdet[code + 1] - vdet[code]) / LSB_PCT for code in CODES[:-1]]


def drift_pct(held):
    """Largest move of Vdet from its 1.8 V, 27 C value over the held points, %FS."""
    key = (PICK_SUPPLY, PICK_TEMP)
    if key not in held:
        raise MeasureError("no held point at 1.8 V, 27 C")
    wanted = {(supply, temp) for supply in DRIFT_SUPPLIES for temp in DRIFT_TEMPS}
    if set(held) != wanted:
        raise MeasureError(f"held points {sorted(held)} are not the 3 x 3 grid")
    return max(abs(pct(value - held[key])) for value in held.values())


def check_point(words, supply, temp):
    """Unpack one echoed point: Vdet, SUM, VREF pin, measured supply, measured temperature."""
    try:
        vdet, v_sum, v_ref, v_supply, v_temp = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"garbled point: {' '.join(words)}")
    if abs(v_supply - supply) > SUPPLY_TOLERANCE_V:
        raise MeasureError(f"supply {v_supply} V where {supply} V was set")
    if abs(v_temp - temp) > TEMP_TOLERANCE:
        raise MeasureError(f"temperature {v_temp} C where {temp} C was set")
    if abs(v_sum - v_ref) > SUM_WINDOW_V:
        raise MeasureError(f"SUM at {v_sum} V is not held at VREF ({v_ref} V)")
    return vdet


def parse_log(text, messages="", supply=PICK_SUPPLY, temp=PICK_TEMP):
    """Sweep, picked code and held points from the ngspice output and its messages."""
    for mark in FAILED_OP_MARKS:
        if mark in text or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    if re.search(r"^\s*error", text + "\n" + messages, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("ngspice reported an error")
    sweep = {}
    held = {}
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
            sweep[code] = check_point(words[2:], supply, temp)
        elif words[0] == "trim_pick":
            if len(words) != 2:
                raise MeasureError(f"garbled pick line: {line}")
            picked = int(float(words[1]))
        elif words[0] == "trim_hold":
            if len(words) != 8:
                raise MeasureError(f"garbled hold line: {line}")
            supply, temp = float(words[1]), float(words[2])
            key = (supply, temp)
            if key in held:
                raise MeasureError(f"point {key} held twice")
            held[key] = check_point(words[3:], supply, temp)
    if len(sweep) != len(CODES):
        raise MeasureError(f"{len(sweep)} of {len(CODES)} codes swept")
    if picked is None:
        raise MeasureError("ngspice picked no code")
    return sweep, picked, held


def sweep_figures(sweep, picked):
    """Code, residue, spans and steps of a sweep, checking ngspice's pick against it."""
    code = nearest_code(sweep)
    if code != picked:
        # echo keeps six digits, so a near tie may print as a tie the other way
        if picked not in sweep or abs(abs(sweep[picked]) - abs(sweep[code])) > ECHO_RESOLUTION_V:
            raise MeasureError(f"ngspice picked code {picked}, the sweep says {code}")
        code = picked
    steps = steps_lsb(sweep)
    return {
        "code": code,
        "resid_pct": abs(pct(sweep[code])),
        "span_pos_pct": pct(sweep[31] - sweep[0]),
        "span_neg_pct": pct(sweep[0] - sweep[-31]),
        "step_min_lsb": min(steps),
        "step_max_lsb": max(steps),
    }


def figures(sweep, picked, held):
    """The bench's figures: the sweep's, and the drift of the held code."""
    found = sweep_figures(sweep, picked)
    reference = held.get((PICK_SUPPLY, PICK_TEMP))
    if reference is None or abs(reference - sweep[found["code"]]) > REPEAT_TOLERANCE_V:
        raise MeasureError("the held code does not repeat its swept Vdet at 1.8 V, 27 C")
    return {"drift_pct": drift_pct(held), **found}


def point_lines(tag, extra):
    """Control lines that print one operating point."""
    return [
        "op",
        "let vdet = v(vout) - v(vref)",
        "let vsum = v(xfix.xdut.sum)",
        "let vrefpin = v(vref)",
        "let vsupply = v(vdd)",
        "let vtemp = v(tsense)",
        f'echo "{tag} {extra} $&vdet $&vsum $&vrefpin $&vsupply $&vtemp"',
    ]


def set_code_lines(bits):
    return [f"alterparam b{5 - index} = {bit}" for index, bit in enumerate(bits)]


def sweep_lines(title, header, netlist, root, supply, temp=None, params=()):
    """Deck head and control lines that sweep every code and pick the nearest in the session.

    supply is the Vdd value, a number or a parameter's name; temp, where given, is set at every code.
    """
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'cells', 'lusca_power.spice')}",
        f".include {os.path.join(root, 'benches', 'fixture.spice')}",
        *params,
        ".param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        f"Vdd vdd 0 {{{supply}}}",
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
        lines += set_code_lines(code_bits(code))
        lines.append("reset")
        if temp is not None:
            lines.append(f"set temp = {temp:g}")
        lines += point_lines("trim_sweep", str(code))
        lines.append(f"let sweep[{index}] = vdet")

    # pick the nearest code inside the session, keeping one mismatch draw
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
    ]
    return lines


def deck(header, netlist, root):
    """One ngspice session: sweep every code, pick the nearest, hold it over supply and temperature."""
    lines = sweep_lines("* lusca-power trim sweep and drift", header, netlist, root, "supply", PICK_TEMP,
                        [f".param supply={PICK_SUPPLY}"])
    for bit in range(6):
        column = [code_bits(code)[bit] for code in CODES]
        lines.append(f"compose pick{5 - bit} values " + " ".join(str(value) for value in column))
        lines.append(f"let bit = pick{5 - bit}[best]")
        lines.append(f"alterparam b{5 - bit} = $&bit")

    for supply in DRIFT_SUPPLIES:
        for temp in DRIFT_TEMPS:
            lines += [f"alterparam supply = {supply}", "reset", f"set temp = {temp:g}"]
            lines += point_lines("trim_hold", f"{supply} {temp:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, work, name):
    """Write the deck into work, run it, keep its log; returns ngspice's output and messages."""
    deck_path = os.path.join(work, f"{name}.sp")
    log_path = os.path.join(work, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log_path}")
    return result.stdout, result.stderr


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    values = [os.environ.get(name) for name in names]
    missing = [name for name, value in zip(names, values) if not value]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    for name, value in zip(names[:2], values[:2]):
        if not os.path.isfile(value):
            raise MeasureError(f"{name}: no file {value}")
    return values


def main():
    try:
        header, netlist, work = environment()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        seed = os.environ.get("SIGNOFF_SEED", "?")
        print(f"trim: {corner}, seed {seed}: 63 codes at 1.8 V, 27 C, then 9 held points", file=sys.stderr)
        output, messages = run_ngspice(deck(header, netlist, os.getcwd()), work, "trim")

        sweep, picked, held = parse_log(output, messages)
        print(f"trim: code {picked} picked, drift read at {len(held)} points", file=sys.stderr)
        for name, value in figures(sweep, picked, held).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

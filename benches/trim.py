#!/usr/bin/env python3
"""lusca-power trim bench"""

import os
import subprocess
import sys

FULL_SCALE_V = 0.5
LSB_PCT = 0.774
LSB_V = LSB_PCT / 100 * FULL_SCALE_V
CODES = list(range(-31, 32))
SPAN_CODES = (0, 31, -31)
PICK_SUPPLY = 1.8
PICK_TEMP = 27.0
DRIFT_SUPPLIES = (1.71, 1.8, 1.89)
DRIFT_TEMPS = (0.0, 27.0, 85.0)
# the upper end of the VREF window gives the widest steps, so the full sweep runs there
WIDE_VREF = 1.00
SUM_WINDOW_V = 0.02
SUPPLY_TOLERANCE_V = 1e-4
TEMP_TOLERANCE = 1e-3
VREF_TOLERANCE_V = 2e-3
REPEAT_TOLERANCE_V = 2e-5
ECHO_RESOLUTION_V = 2e-6

# ngspice falls back to a transient when every DC method fails
FAILED_OP_MARKS = ("Transient op started", "source stepping failed")

# echoed point: tag, code, Vdet, SUM, VREF pin, supply, temperature
POINT_WORDS = 8
TAGS = ("pick", "own", "sweep", "hold")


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


def spans_pct(vdet):
    """Span each way from code 0, %FS."""
    missing = [code for code in SPAN_CODES if code not in vdet]
    if missing:
        raise MeasureError(f"no Vdet for span codes {missing}")
    return pct(vdet[31] - vdet[0]), pct(vdet[0] - vdet[-31])


def searched_code(vdet):
    """Nearest code from a search: the better side of a measured sign change, or an end code.

    Vdet rises with the code, so the code nearest 0 sits next to the sign change.
    """
    codes = sorted(vdet)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and vdet[low] <= 0 <= vdet[high]:
            return low if abs(vdet[low]) <= abs(vdet[high]) else high
    if 31 in vdet and vdet[31] < 0:
        return 31
    if -31 in vdet and vdet[-31] > 0:
        return -31
    raise MeasureError(f"the search measured no sign change next to codes {codes}")


def drift_pct(held):
    """Largest move of Vdet from its 1.8 V, 27 C value over the held points, %FS."""
    key = (PICK_SUPPLY, PICK_TEMP)
    if key not in held:
        raise MeasureError("no held point at 1.8 V, 27 C")
    wanted = {(supply, temp) for supply in DRIFT_SUPPLIES for temp in DRIFT_TEMPS}
    if set(held) != wanted:
        raise MeasureError(f"held points {sorted(held)} are not the 3 x 3 grid")
    return max(abs(pct(value - held[key])) for value in held.values())


def check_point(words, supply, temp, vref):
    """Unpack one echoed point: Vdet, SUM, VREF pin, measured supply, measured temperature."""
    try:
        vdet, v_sum, v_ref, v_supply, v_temp = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"garbled point: {' '.join(words)}")
    if abs(v_supply - supply) > SUPPLY_TOLERANCE_V:
        raise MeasureError(f"supply {v_supply} V where {supply} V was set")
    if abs(v_temp - temp) > TEMP_TOLERANCE:
        raise MeasureError(f"temperature {v_temp} C where {temp} C was set")
    if vref is not None and abs(v_ref - vref) > VREF_TOLERANCE_V:
        raise MeasureError(f"VREF pin at {v_ref} V where {vref} V was set")
    if abs(v_sum - v_ref) > SUM_WINDOW_V:
        raise MeasureError(f"SUM at {v_sum} V is not held at VREF ({v_ref} V)")
    return vdet, v_supply, v_temp


def add_point(table, code, vdet):
    if code in table and abs(table[code] - vdet) > REPEAT_TOLERANCE_V:
        raise MeasureError(f"code {code} measured twice with different Vdet")
    table[code] = vdet


def parse_log(text, messages="", points=None, vref=None):
    """Points of every tag and ngspice's picks from the ngspice output and its messages.

    points maps the tags pick and own to the supply and temperature they were run at.
    """
    points = points or {"pick": (PICK_SUPPLY, PICK_TEMP)}
    for mark in FAILED_OP_MARKS:
        if mark in text or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    for line in (text + "\n" + messages).splitlines():
        if line.strip().lower().startswith("error"):
            raise MeasureError(f"ngspice reported an error: {line.strip()}")
    found = {tag: {} for tag in TAGS}
    sweep_point = None
    picks = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "trim_point":
            if len(words) != POINT_WORDS or words[1] not in TAGS:
                raise MeasureError(f"garbled point line: {line}")
            tag = words[1]
            try:
                code = int(float(words[2]))
            except ValueError:
                raise MeasureError(f"garbled code: {line}")
            if code not in CODES:
                raise MeasureError(f"code {code} outside -31..31")
            if tag in points:
                supply, temp = points[tag]
            else:
                supply, temp = (float(word) for word in words[6:8])
            vdet, supply, temp = check_point(words[3:], supply, temp, vref)
            if tag == "hold":
                key = (round(supply, 3), round(temp, 1))
                if key in found["hold"]:
                    raise MeasureError(f"point {key} held twice")
                found["hold"][key] = (code, vdet)
            elif tag == "sweep":
                if sweep_point not in (None, (supply, temp)):
                    raise MeasureError("the sweep ran at two points")
                sweep_point = (supply, temp)
                if code in found["sweep"]:
                    raise MeasureError(f"code {code} swept twice")
                found["sweep"][code] = vdet
            else:
                add_point(found[tag], code, vdet)
        elif words[0] == "trim_pick":
            if len(words) != 3 or words[1] not in points:
                raise MeasureError(f"garbled pick line: {line}")
            try:
                picks[words[1]] = int(float(words[2]))
            except ValueError:
                raise MeasureError(f"garbled pick line: {line}")
    for tag in points:
        if not found[tag]:
            raise MeasureError(f"no points measured at the {tag} point")
    return found, picks, sweep_point


def point_figures(vdet, picked=None, spans=True):
    """Spans and residue of one point; picked, if given, is ngspice's own choice."""
    code = searched_code(vdet)
    if picked is not None and picked != code:
        # echo keeps six digits, so a near tie may print as a tie the other way
        if picked not in vdet or abs(abs(vdet[picked]) - abs(vdet[code])) > ECHO_RESOLUTION_V:
            raise MeasureError(f"ngspice picked code {picked}, the search says {code}")
        code = picked
    figures = {"code": code, "resid_pct": abs(pct(vdet[code]))}
    if spans:
        figures["span_pos_pct"], figures["span_neg_pct"] = spans_pct(vdet)
    return figures


def sweep_figures(sweep):
    """Smallest and largest step of a full sweep, in nominal LSB."""
    if len(sweep) != len(CODES):
        raise MeasureError(f"{len(sweep)} of {len(CODES)} codes swept")
    steps = steps_lsb(sweep)
    return {"step_min_lsb": min(steps), "step_max_lsb": max(steps)}


def window_figures(found, picks, own, wide):
    """Figures of a run at one VREF: both points, and the steps where the window is widest."""
    figures = point_figures(found["pick"], picks.get("pick"))
    own_figures = point_figures(found["own"], picks.get("own")) if own else figures
    result = {
        "span_pos_pct": figures["span_pos_pct"],
        "span_neg_pct": figures["span_neg_pct"],
        "resid_pct": figures["resid_pct"],
        "code": figures["code"],
        "span_pos_own_pct": own_figures["span_pos_pct"],
        "span_neg_own_pct": own_figures["span_neg_pct"],
        "resid_own_pct": own_figures["resid_pct"],
        "code_own": own_figures["code"],
    }
    if wide:
        result.update(sweep_figures(found["sweep"]))
    elif found["sweep"]:
        raise MeasureError("a sweep ran away from the widest VREF")
    return result


def drift_figures(found, picks):
    """The held code's drift; it must be the searched code and repeat its Vdet at 1.8 V, 27 C."""
    figures = point_figures(found["pick"], picks.get("pick"), spans=False)
    held = found["hold"]
    codes = {code for code, _ in held.values()}
    if codes != {figures["code"]}:
        raise MeasureError(f"held codes {sorted(codes)} where the search found {figures['code']}")
    values = {key: vdet for key, (_, vdet) in held.items()}
    reference = values.get((PICK_SUPPLY, PICK_TEMP))
    if reference is None or abs(reference - found["pick"][figures["code"]]) > REPEAT_TOLERANCE_V:
        raise MeasureError("the held code does not repeat its searched Vdet at 1.8 V, 27 C")
    return {"drift_pct": drift_pct(values), "code": figures["code"]}


# deck

# The code, supply and temperature are altered in place, since a reset re-reads the
# whole netlist and took three times as long as the operating point itself.

def set_code_lines(bits):
    return [f"alterparam b{5 - index} = {bit}" for index, bit in enumerate(bits)]


def head_lines(title, header, netlist, root, vref=None):
    fixture_vref = f" vref={vref:g}" if vref is not None else ""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'cells', 'lusca_power.spice')}",
        f".include {os.path.join(root, 'benches', 'fixture.spice')}",
        f".param supply={PICK_SUPPLY}",
        ".param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        "Vdd vdd 0 {supply}",
        "Iin 0 iin dc 0",
        f"Xfix vdd 0 iin vout vref lusca_fixture{fixture_vref} t5={{b5}} t4={{b4}} t3={{b3}} t2={{b2}} t1={{b1}} t0={{b0}}",
        "* circuit temperature as a node voltage, to check every point",
        "Btemp tsense 0 V=temper",
        "Rtemp tsense 0 1meg",
        ".control",
        "set num_threads=1",
        # KLU takes about a third off each operating point of this circuit
        "option klu",
        "setplot const",
        # ngspice cannot index a one-element vector
        "let solved = vector(2)",
    ] + [f"compose bits{5 - bit} values " + " ".join(str(code_bits(code)[bit]) for code in CODES)
         for bit in range(5, -1, -1)]


def measure_lines(tag, supply, temp, code="k"):
    """Control lines that hold the code in vector `code`, solve and echo it; Vdet lands in vdet."""
    return [
        f"let idx = {code} + 31",
        *[line for bit in range(5, -1, -1)
          for line in (f"let bit = bits{bit}[idx]", f"alter @e.xfix.xpins.et{bit}[gain] = $&bit")],
        f"alter vdd dc = {supply:g}",
        f"option temp = {temp:g}",
        "op",
        "let vdet = v(vout) - v(vref)",
        "let vsum = v(xfix.xdut.sum)",
        "let vrefpin = v(vref)",
        "let vsupply = v(vdd)",
        "let vtemp = v(tsense)",
        f'echo "trim_point {tag} $&{code} $&vdet $&vsum $&vrefpin $&vsupply $&vtemp"',
        # carry Vdet back to the constants and drop the solution, so that the search's
        # vectors stay in one plot
        "let solved[0] = vdet",
        "destroy all",
        "let vdet = solved[0]",
    ]


def point_lines(tag, supply, temp, span=True):
    """Spans from three codes, then a walk from the estimated code to the sign change."""
    lines = []
    if span:
        for code, name in ((0, "v0"), (31, "vtop"), (-31, "vbottom")):
            lines += [f"let k = {code}", *measure_lines(tag, supply, temp), f"let {name}_{tag} = vdet"]
        lines.append(f"let lsb = (vtop_{tag} - vbottom_{tag}) / 62")
    else:
        lines += ["let k = 0", *measure_lines(tag, supply, temp), f"let v0_{tag} = vdet",
                  f"let lsb = {LSB_V:.6g}"]
    lines += [
        "if lsb < 1e-4",
        "  let lsb = 1e-4",
        "end",
        f"let k = floor(0.5 - v0_{tag} / lsb)",
        "if k > 31",
        "  let k = 31",
        "end",
        "if k < -31",
        "  let k = -31",
        "end",
        *measure_lines(tag, supply, temp),
        "let vk = vdet",
        "let step = 1",
        "if vk > 0",
        "  let step = -1",
        "end",
        "let kk = k",
        "let n = 0",
        "while n < 63",
        "  let kn = kk + step",
        "  if abs(kn) > 31",
        "    break",
        "  end",
        *["  " + line for line in measure_lines(tag, supply, temp, "kn")],
        "  if vdet * vk <= 0",
        "    if abs(vdet) < abs(vk)",
        "      let kk = kn",
        "    end",
        "    break",
        "  end",
        "  let kk = kn",
        "  let vk = vdet",
        "  let n = n + 1",
        "end",
        f"let pick_{tag} = kk",
        f'echo "trim_pick {tag} $&kk"',
    ]
    return lines


def sweep_lines(supply, temp):
    return [
        "let k = -31",
        "while k < 32",
        *["  " + line for line in measure_lines("sweep", supply, temp)],
        "  let k = k + 1",
        "end",
    ]


def window_deck(header, netlist, root, vref, own):
    """Spans and residue at 1.8 V, 27 C and at the corner's own point; the steps at the wider one."""
    lines = head_lines(f"* lusca-power trim at VREF = {vref:g} V", header, netlist, root, vref)
    lines += point_lines("pick", PICK_SUPPLY, PICK_TEMP)
    if own:
        lines += point_lines("own", *own)
    if vref >= WIDE_VREF - 1e-9:
        if own:
            lines += [f"if (vtop_own - vbottom_own) > (vtop_pick - vbottom_pick)",
                      *sweep_lines(*own), "else", *sweep_lines(PICK_SUPPLY, PICK_TEMP), "end"]
        else:
            lines += sweep_lines(PICK_SUPPLY, PICK_TEMP)
    return "\n".join(lines + [".endc", ".end", ""])


def drift_deck(header, netlist, root):
    """Search the nearest code at 1.8 V, 27 C, hold it over supply and temperature."""
    lines = head_lines("* lusca-power trim search and drift", header, netlist, root)
    lines += point_lines("pick", PICK_SUPPLY, PICK_TEMP, span=False)
    for supply in DRIFT_SUPPLIES:
        for temp in DRIFT_TEMPS:
            lines += measure_lines("hold", supply, temp, "pick_pick")
    return "\n".join(lines + [".endc", ".end", ""])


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


def corner_point():
    """The corner's own supply and temperature."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must hold the corner's supply and temperature")


def window_vref():
    """VREF of a run inside the window, or None for the plain run at the fixture's VREF."""
    text = os.environ.get("SIGNOFF_VREF")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VREF is not a number: {text}")


def own_of(supply, temp):
    """The own point, or None where it is the 1.8 V, 27 C point."""
    if abs(supply - PICK_SUPPLY) < SUPPLY_TOLERANCE_V and abs(temp - PICK_TEMP) < TEMP_TOLERANCE:
        return None
    return (supply, temp)


def main():
    try:
        header, netlist, work = environment()
        own = own_of(*corner_point())
        vref = window_vref()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        seed = os.environ.get("SIGNOFF_SEED", "?")
        points = {"pick": (PICK_SUPPLY, PICK_TEMP)}
        if own:
            points["own"] = own
        if vref is None:
            print(f"trim: {corner}, seed {seed}: search at 1.8 V, 27 C, then 9 held points", file=sys.stderr)
            output, messages = run_ngspice(drift_deck(header, netlist, os.getcwd()), work, "trim")
            found, picks, _ = parse_log(output, messages, {"pick": points["pick"]})
            result = drift_figures(found, picks)
        else:
            wide = vref >= WIDE_VREF - 1e-9
            print(f"trim: {corner}, seed {seed}, VREF {vref:g} V: spans and search at {len(points)} "
                  f"point(s){', then 63 codes' if wide else ''}", file=sys.stderr)
            output, messages = run_ngspice(window_deck(header, netlist, os.getcwd(), vref, own), work, "trim")
            found, picks, sweep_point = parse_log(output, messages, points, vref)
            result = window_figures(found, picks, own, wide)
            if wide:
                print(f"trim: steps swept at {sweep_point[0]:g} V, {sweep_point[1]:g} C", file=sys.stderr)
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

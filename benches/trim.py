#!/usr/bin/env python3
"""lusca-power trim bench"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

FULL_SCALE_V = 0.5
LSB_PCT = 0.774
LSB_V = LSB_PCT / 100 * FULL_SCALE_V
CODES = list(range(-31, 32))
SPAN_CODES = (0, 31, -31)
PICK_SUPPLY = 1.8
PICK_TEMP = 27.0
DRIFT_SUPPLIES = (1.71, 1.8, 1.89)
DRIFT_TEMPS = (0.0, 27.0, 85.0)
# where a start-up search may trim, besides 1.8 V, 27 C
END_POINTS = {"cold": (1.71, 0.0), "hot": (1.89, 85.0)}
TRIM_POINTS = {"pick": (PICK_SUPPLY, PICK_TEMP), **END_POINTS}
# codes that a sample's steps are built from
BIT_CODES = (0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16)
CARRY_CODES = (7, 8, 15, 16, 31, -7, -8, -15, -16, -31)
SUPERPOSITION_TOLERANCE_LSB = 0.05
# powers of the sink mirror's transfer, through the origin
MIRROR_POWERS = (1, 2, 3)
# The part of about 20 %FS offset (-19.8 %FS at tt): this seed's draw with the kit's mismatch
# factor raised. The draw moves when a device is added to any block, so check the offset
# again after such an edit.
BIG_SEED = 1
BIG_MISMATCH_FACTOR = 4.2
SUM_WINDOW_V = 0.02
SUPPLY_TOLERANCE_V = 1e-4
TEMP_TOLERANCE = 1e-3
VREF_TOLERANCE_V = 2e-3
REPEAT_TOLERANCE_V = 2e-5
ECHO_RESOLUTION_V = 2e-6

# ngspice falls back to a transient when every DC method fails
FAILED_OP_MARKS = ("Transient op started", "source stepping failed")
KLU_LINE = "option klu"

# echoed point: tag, code, Vdet, SUM, VREF pin, supply, temperature
POINT_WORDS = 8
TAGS = ("pick", "own", "cold", "hot", "sweep", "hold")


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


def drift_pct(held, key=(PICK_SUPPLY, PICK_TEMP)):
    """Largest move of Vdet from its value at the trim point key over the held points, %FS."""
    if key not in held:
        raise MeasureError(f"no held point at {key[0]:g} V, {key[1]:g} C")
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

    points maps the searched tags (pick, own, cold, hot) to the supply and temperature they
    were run at. Held points are keyed by code, supply and temperature, swept points by
    supply and temperature, and a sweep must run at one of the searched points.
    """
    points = points or {"pick": (PICK_SUPPLY, PICK_TEMP)}
    for mark in FAILED_OP_MARKS:
        if mark in text or mark in messages:
            raise MeasureError(f"an operating point did not converge ({mark})")
    for line in (text + "\n" + messages).splitlines():
        if line.strip().lower().startswith("error"):
            raise MeasureError(f"ngspice reported an error: {line.strip()}")
    found = {tag: {} for tag in TAGS}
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
            elif tag in ("pick", "own", "cold", "hot"):
                raise MeasureError(f"a {tag} point in a run that has none")
            else:
                try:
                    supply, temp = (float(word) for word in words[6:8])
                except ValueError:
                    raise MeasureError(f"garbled point line: {line}")
            vdet, supply, temp = check_point(words[3:], supply, temp, vref)
            key = (round(supply, 3), round(temp, 1))
            if tag == "hold":
                if (code,) + key in found["hold"]:
                    raise MeasureError(f"code {code} held twice at {key}")
                found["hold"][(code,) + key] = vdet
            elif tag == "sweep":
                if not any(abs(supply - at[0]) < SUPPLY_TOLERANCE_V and abs(temp - at[1]) < TEMP_TOLERANCE
                           for at in points.values()):
                    raise MeasureError(f"a sweep ran at {key}, which is no searched point")
                swept = found["sweep"].setdefault(key, {})
                if code in swept:
                    raise MeasureError(f"code {code} swept twice at {key}")
                swept[code] = vdet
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
    return found, picks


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


def superposed(vdet):
    """Every code's Vdet from the measured codes.

    Negative codes source the units straight into SUM, so their bits add. Positive codes pass
    the sink mirror, whose gain on a mismatch sample depends on its current, so each positive
    code is a cubic in the current of the same magnitude, fitted to the measured positive codes.
    """
    missing = [code for code in BIT_CODES if code not in vdet]
    if missing:
        raise MeasureError(f"no Vdet for bit codes {missing}")
    base = vdet[0]

    def drawn(magnitude):
        return sum(base - vdet[-(1 << bit)] for bit in range(5) if (magnitude >> bit) & 1) / LSB_V

    positive = sorted(code for code in vdet if code > 0)
    currents = np.array([drawn(code) for code in positive])
    rises = np.array([(vdet[code] - base) / LSB_V for code in positive])
    powers = np.vstack([currents ** power for power in MIRROR_POWERS]).T
    coefficients = np.linalg.lstsq(powers, rises, rcond=None)[0]
    table = {0: base}
    for magnitude in range(1, 32):
        current = drawn(magnitude)
        table[-magnitude] = base - current * LSB_V
        table[magnitude] = base + LSB_V * sum(coefficient * current ** power
                                             for coefficient, power in zip(coefficients, MIRROR_POWERS))
    return table


def superposition_error_lsb(vdet, reference, codes):
    """Largest miss of the table built from vdet against the reference at codes, in nominal LSB."""
    table = superposed(vdet)
    missing = [code for code in codes if code not in reference]
    if missing:
        raise MeasureError(f"no Vdet for check codes {missing}")
    return max(abs(pct(table[code] - reference[code])) / LSB_PCT for code in codes)


def superposed_figures(vdet):
    """Steps from the bit codes, each carry step from its two measured codes.

    Mixing a measured code into the superposed table would put the superposition's error
    into one step, so only steps whose two codes are both measured are taken as measured.
    """
    error = superposition_error_lsb(vdet, vdet, [code for code in vdet])
    if error > SUPERPOSITION_TOLERANCE_LSB:
        raise MeasureError(f"superposition misses a measured code by {error:.3f} LSB")
    table = superposed(vdet)
    steps = []
    for low, high in zip(CODES, CODES[1:]):
        pair = vdet if low in vdet and high in vdet else table
        steps.append(pct(pair[high] - pair[low]) / LSB_PCT)
    return {"step_min_lsb": min(steps), "step_max_lsb": max(steps)}


def sweep_figures(sweep):
    """Smallest and largest step of a full sweep, in nominal LSB."""
    if len(sweep) != len(CODES):
        raise MeasureError(f"{len(sweep)} of {len(CODES)} codes swept")
    steps = steps_lsb(sweep)
    return {"step_min_lsb": min(steps), "step_max_lsb": max(steps)}


def window_figures(found, picks, own, full, swept_at):
    """Figures of a run at one VREF: both points, and the steps of every swept point.

    swept_at holds the points whose steps were taken, full those swept over all 63 codes; the
    others are taken by superposition.
    """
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
    swept = found["sweep"]
    if set(swept) != {(round(supply, 3), round(temp, 1)) for supply, temp in swept_at}:
        raise MeasureError(f"swept at {sorted(swept)}, where {sorted(swept_at)} were wanted")
    steps = []
    errors = []
    for key, sweep in swept.items():
        if key in {(round(supply, 3), round(temp, 1)) for supply, temp in full}:
            steps.append(sweep_figures(sweep))
            subset = {code: sweep[code] for code in partial_codes()}
            errors.append(superposition_error_lsb(subset, sweep, CODES))
        else:
            steps.append(superposed_figures(sweep))
    result["step_min_lsb"] = min(step["step_min_lsb"] for step in steps)
    result["step_max_lsb"] = max(step["step_max_lsb"] for step in steps)
    if errors:
        result["superposition_lsb"] = max(errors)
    return result


def drift_figures(found, picks, ends=True):
    """Drift of the code searched at each trim point, held over the grid.

    Every searched code must repeat its searched Vdet where it is held at its own trim point.
    """
    tags = ("pick", "cold", "hot") if ends else ("pick",)
    drifts = {}
    codes = {}
    for tag in tags:
        code = point_figures(found[tag], picks.get(tag), spans=False)["code"]
        supply, temp = TRIM_POINTS[tag]
        key = (round(supply, 3), round(temp, 1))
        held = {point[1:]: vdet for point, vdet in found["hold"].items() if point[0] == code}
        if abs(held.get(key, math.inf) - found[tag][code]) > REPEAT_TOLERANCE_V:
            raise MeasureError(f"code {code} held at {supply:g} V, {temp:g} C does not repeat its searched Vdet")
        drifts[tag] = drift_pct(held, key)
        codes[tag] = code
    stray = {point[0] for point in found["hold"]} - set(codes.values())
    if stray:
        raise MeasureError(f"held codes {sorted(stray)} that no search found")
    result = {"drift_pct": drifts["pick"], "code": codes["pick"]}
    if ends:
        result.update({"drift_ends_pct": max(drifts["cold"], drifts["hot"]),
                       "code_cold": codes["cold"], "code_hot": codes["hot"]})
    return result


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
        KLU_LINE,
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


def sweep_lines(supply, temp, codes=None):
    """Every code in turn, or only the given codes."""
    codes = CODES if codes is None else codes
    return [
        # compose reads "-31 -30" as a difference, so every value is bracketed
        "compose sweep_codes values " + " ".join(f"({code})" for code in codes),
        "let n = 0",
        f"while n < {len(codes)}",
        "  let k = sweep_codes[n]",
        *["  " + line for line in measure_lines("sweep", supply, temp)],
        "  let n = n + 1",
        "end",
    ]


def partial_codes():
    return sorted(set(BIT_CODES + CARRY_CODES))


def window_deck(header, netlist, root, vref, own, full, swept_at):
    """Spans and residue at 1.8 V, 27 C and at the corner's own point, then the steps.

    full lists the points swept over all 63 codes; the others in swept_at get the bit and
    carry codes.
    """
    lines = head_lines(f"* lusca-power trim at VREF = {vref:g} V", header, netlist, root, vref)
    lines += point_lines("pick", PICK_SUPPLY, PICK_TEMP)
    if own:
        lines += point_lines("own", *own)
    for point in [(PICK_SUPPLY, PICK_TEMP)] + ([own] if own else []):
        if point in swept_at:
            lines += sweep_lines(*point, None if point in full else partial_codes())
    return "\n".join(lines + [".endc", ".end", ""])


def hold_lines(code):
    return [line for supply in DRIFT_SUPPLIES for temp in DRIFT_TEMPS
            for line in measure_lines("hold", supply, temp, code)]


def drift_deck(header, netlist, root, ends=True):
    """Search the nearest code at each trim point and hold every code found over the grid."""
    lines = head_lines("* lusca-power trim search and drift", header, netlist, root)
    lines += point_lines("pick", PICK_SUPPLY, PICK_TEMP, span=False)
    lines += hold_lines("pick_pick")
    if ends:
        lines += point_lines("cold", *END_POINTS["cold"], span=False)
        lines += point_lines("hot", *END_POINTS["hot"], span=False)
        # a code already held is not held again
        lines += ["if abs(pick_cold - pick_pick) > 0.5", *hold_lines("pick_cold"), "end",
                  "if abs(pick_hot - pick_pick) > 0.5",
                  "  if abs(pick_hot - pick_cold) > 0.5", *hold_lines("pick_hot"), "  end",
                  "end"]
    return "\n".join(lines + [".endc", ".end", ""])


def big_header(header, work):
    """The corner's header with mismatch on, the kit's factor raised and the big part's seed."""
    with open(header) as handle:
        text = handle.read()
    replaced = 0
    for pattern, line in ((r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1"),
                          (r"^\.param mismatch_factor=\S+", f".param mismatch_factor={BIG_MISMATCH_FACTOR:g}"),
                          (r"^\.option seed=\S+", f".option seed={BIG_SEED}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        replaced += count
    if replaced != 3:
        raise MeasureError(f"{header} lacks the mismatch switch, factor or seed")
    path = os.path.join(work, "big_header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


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


def solve(text, work, name):
    """Run a deck; where an operating point fell back to a transient, run it again without KLU.

    On one mismatch sample at ss_cold every DC method failed at one code under KLU, and the
    transient fallback gave a false point, while the default sparse solver converged.
    """
    output, messages = run_ngspice(text, work, name)
    failed = any(mark in output or mark in messages for mark in FAILED_OP_MARKS)
    if failed and KLU_LINE in text.splitlines():
        print(f"trim: {name}: an operating point did not converge with KLU, run again with the default solver",
              file=sys.stderr)
        lines = [line for line in text.splitlines() if line != KLU_LINE]
        output, messages = run_ngspice("\n".join(lines) + "\n", work, f"{name}_sparse")
    return output, messages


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


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def drift_run(header, netlist, work, name, ends=True):
    output, messages = solve(drift_deck(header, netlist, os.getcwd(), ends), work, name)
    points = TRIM_POINTS if ends else {"pick": TRIM_POINTS["pick"]}
    found, picks = parse_log(output, messages, points)
    return found, drift_figures(found, picks, ends)


def main():
    full_sweep = "--full-sweep" in sys.argv[1:]
    ends_on_samples = "--ends-on-samples" in sys.argv[1:]
    try:
        header, netlist, work = environment()
        own = own_of(*corner_point())
        vref = window_vref()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        seed = os.environ.get("SIGNOFF_SEED", "")
        nominal = seed == ""
        points = {"pick": (PICK_SUPPLY, PICK_TEMP)}
        if own:
            points["own"] = own
        name = f"{corner}, {'nominal' if nominal else f'seed {seed}'}"
        if vref is None:
            # The end searches on samples run outside CI, where they fit the time budget.
            ends = nominal or ends_on_samples
            searched = "1.8 V, 27 C, 1.71 V, 0 C and 1.89 V, 85 C" if ends else "1.8 V, 27 C"
            print(f"trim: {name}: search at {searched}, each code held on the 3 x 3 grid", file=sys.stderr)
            _, result = drift_run(header, netlist, work, "trim", ends)
            if nominal:
                print(f"trim: {name}: the part of seed {BIG_SEED} at mismatch factor "
                      f"{BIG_MISMATCH_FACTOR:g}, searched and held alike", file=sys.stderr)
                found, big = drift_run(big_header(header, work), netlist, work, "trim_big")
                result.update({
                    "offset_big_pct": pct(found["pick"][0]),
                    "code_big": big["code"],
                    "drift_big_pct": max(big["drift_pct"], big["drift_ends_pct"]),
                })
        else:
            # A sample takes its steps at the corner's own point alone, where the search
            # trims and the sink mirror has least headroom, to keep its run short.
            if full_sweep:
                full = swept_at = set(points.values())
            elif nominal:
                full = {own or points["pick"]}
                swept_at = set(points.values())
            else:
                full = set()
                swept_at = {own or points["pick"]}
            swept = ", ".join(f"{supply:g} V, {temp:g} C over {'63' if (supply, temp) in full else len(partial_codes())} codes"
                              for supply, temp in points.values() if (supply, temp) in swept_at)
            print(f"trim: {name}, VREF {vref:g} V: spans and search, then steps at {swept}", file=sys.stderr)
            output, messages = solve(window_deck(header, netlist, os.getcwd(), vref, own, full, swept_at),
                                     work, "trim")
            found, picks = parse_log(output, messages, points, vref)
            result = window_figures(found, picks, own, full, swept_at)
        for key, value in result.items():
            print(f"{key} = {value:.6g}")
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim: {cpu_seconds():.0f} s of CPU time", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

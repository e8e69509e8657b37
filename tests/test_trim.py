"""Trim bench tests"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim  # noqa: E402

TRIM = os.path.join(HERE, "..", "benches", "trim.py")
LSB_V = trim.LSB_V
GRID = [(supply, temp) for supply in trim.DRIFT_SUPPLIES for temp in trim.DRIFT_TEMPS]
OWN = (1.71, 0.0)
POINTS = {"pick": (trim.PICK_SUPPLY, trim.PICK_TEMP), "own": OWN}
BOTH = {(trim.PICK_SUPPLY, trim.PICK_TEMP), OWN}


def linear(offset_v, lsb_v=LSB_V, codes=trim.CODES):
    return {code: offset_v + code * lsb_v for code in codes}


def searched(offset_v, lsb_v=LSB_V):
    """The points a search measures: the span codes and the two codes around the sign change."""
    full = linear(offset_v, lsb_v)
    low = max(code for code in trim.CODES if full[code] <= 0)
    codes = {0, 31, -31, low, min(low + 1, 31)}
    return {code: full[code] for code in codes}


def point(tag, code, vdet, supply, temp, vref=0.95):
    return f"trim_point {tag} {code} {vdet:.9g} {vref:.6g} {vref + 1e-4:.6g} {supply:g} {temp:g}"


def log_text(points, picks=None, vref=0.95):
    """points: (tag, supply, temp) -> {code: vdet}; picks: tag -> code."""
    lines = ["Circuit: trim"]
    for (tag, supply, temp), table in points.items():
        lines += [point(tag, code, vdet, supply, temp, vref) for code, vdet in table.items()]
    lines += [f"trim_pick {tag} {code}" for tag, code in (picks or {}).items()]
    return "\n".join(lines) + "\n"


def held_log(offset_v, code, moves=None):
    """A drift run at 1.8 V, 27 C alone: the search, then the code held on the grid."""
    table = searched(offset_v)
    moves = moves or {}
    points = {("pick", 1.8, 27.0): table}
    text = log_text(points, {"pick": code})
    for supply, temp in GRID:
        vdet = table[code] + moves.get((supply, temp), 0.0)
        text += point("hold", code, vdet, supply, temp) + "\n"
    return text


def offset_at(temp, offset_v, slope):
    """An offset that moves by slope per degree from its 27 C value."""
    return offset_v * (1 + slope * (temp - 27.0))


def ends_log(offset_v, slope=0.0, codes=None):
    """A drift run with all three trim points; each distinct code is held once on the grid."""
    tables = {tag: searched(offset_at(temp, offset_v, slope)) for tag, (_, temp) in trim.TRIM_POINTS.items()}
    picks = codes or {tag: trim.searched_code(table) for tag, table in tables.items()}
    points = {(tag,) + trim.TRIM_POINTS[tag]: table for tag, table in tables.items()}
    text = log_text(points, picks)
    for code in dict.fromkeys(picks.values()):
        for supply, temp in GRID:
            vdet = offset_at(temp, offset_v, slope) + code * LSB_V
            text += point("hold", code, vdet, supply, temp) + "\n"
    return text


def window_log(pick, own, vref=1.0, sweeps=None):
    """sweeps: (supply, temp) -> {code: vdet}."""
    points = {("pick", 1.8, 27.0): pick, ("own",) + OWN: own}
    for at, sweep in (sweeps or {}).items():
        points[("sweep",) + at] = sweep
    return log_text(points, {"pick": trim.searched_code(pick), "own": trim.searched_code(own)}, vref)


# sign-magnitude code

def test_code_bits_sign_and_magnitude():
    print("codes 0, 5, -5, 31 and -16 to pins")
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(5) == [1, 0, 0, 1, 0, 1]
    assert trim.code_bits(-5) == [0, 0, 0, 1, 0, 1]
    assert trim.code_bits(31) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(-16) == [0, 1, 0, 0, 0, 0]


def test_code_bits_out_of_range():
    with pytest.raises(trim.MeasureError):
        trim.code_bits(32)


# spans

def test_spans_known_answer():
    print("a linear trim of 1.1 nominal LSB")
    span_pos, span_neg = trim.spans_pct(linear(0.003, 1.1 * LSB_V))
    assert span_pos == pytest.approx(31 * 1.1 * trim.LSB_PCT)
    assert span_neg == pytest.approx(31 * 1.1 * trim.LSB_PCT)


def test_spans_catch_half_lsb_and_swapped_sign():
    print("a trim of half the LSB, and one whose TRIM5 lowers Vdet")
    span_pos, _ = trim.spans_pct(linear(0.0, LSB_V / 2))
    assert span_pos == pytest.approx(31 * trim.LSB_PCT / 2)
    span_pos, span_neg = trim.spans_pct(linear(0.0, -LSB_V))
    assert span_pos < 0 and span_neg < 0


def test_spans_each_side_alone():
    table = linear(0.0)
    table[31] = 0.6 * table[31]
    span_pos, span_neg = trim.spans_pct(table)
    assert span_pos == pytest.approx(0.6 * 31 * trim.LSB_PCT)
    assert span_neg == pytest.approx(31 * trim.LSB_PCT)


def test_spans_need_the_end_codes():
    table = linear(0.0)
    del table[-31]
    with pytest.raises(trim.MeasureError):
        trim.spans_pct(table)


# nearest code

def test_searched_code_cancels_offset():
    print("10 mV of offset needs about -2.6 LSB, so -3 is nearest")
    assert trim.searched_code(searched(0.010)) == -3


def test_searched_code_sign_follows_offset():
    assert trim.searched_code(searched(-0.010)) == 3


def test_searched_code_either_side():
    print("the nearer of the two codes around the sign change, both orders")
    assert trim.searched_code({4: -0.001, 5: 0.002, 0: -0.02, 31: 0.1, -31: -0.1}) == 4
    assert trim.searched_code({4: -0.002, 5: 0.001, 0: -0.02, 31: 0.1, -31: -0.1}) == 5


def test_searched_code_at_the_end():
    print("an offset beyond the span ends on code 31")
    assert trim.searched_code(searched(-0.2)) == 31


def test_searched_code_needs_a_sign_change():
    with pytest.raises(trim.MeasureError):
        trim.searched_code({0: 0.01, 31: 0.13, -31: -0.11, -2: 0.003})


def test_nearest_code_either_order():
    table = {code: 1.0 for code in trim.CODES}
    table[4], table[-7] = 0.002, -0.001
    assert trim.nearest_code(table) == -7
    table[4], table[-7] = 0.001, -0.002
    assert trim.nearest_code(table) == 4


# steps

def test_steps_in_lsb():
    steps = trim.steps_lsb(linear(0.003, 1.1 * LSB_V))
    assert len(steps) == 62
    assert min(steps) == pytest.approx(1.1)
    assert max(steps) == pytest.approx(1.1)


def test_step_reversal_is_negative():
    table = linear(0.0)
    table[16] = table[15] - 0.5 * LSB_V
    steps = trim.steps_lsb(table)
    assert min(steps) == pytest.approx(-0.5)
    assert max(steps) == pytest.approx(2.5)


def test_sweep_figures_need_every_code():
    table = linear(0.0)
    del table[17]
    with pytest.raises(trim.MeasureError):
        trim.sweep_figures(table)


# drift

def test_drift_largest_move_either_sign():
    held = {key: 0.002 for key in GRID}
    held[(1.71, 0.0)] = 0.002 + 0.004
    held[(1.89, 85.0)] = 0.002 - 0.006
    assert trim.drift_pct(held) == pytest.approx(1.2)
    held[(1.71, 0.0)] = 0.002 + 0.006
    held[(1.89, 85.0)] = 0.002 - 0.004
    assert trim.drift_pct(held) == pytest.approx(1.2)


def test_drift_is_from_the_typical_point():
    held = {key: 0.010 for key in GRID}
    held[(1.8, 27.0)] = 0.0
    assert trim.drift_pct(held) == pytest.approx(2.0)


def test_drift_needs_the_whole_grid():
    held = {key: 0.0 for key in GRID}
    del held[(1.89, 0.0)]
    with pytest.raises(trim.MeasureError):
        trim.drift_pct(held)


# drift run from its log

def test_drift_run_figures():
    print("offset 10 mV, code -3 held, 3 mV move at 1.89 V, 85 C")
    found, picks = trim.parse_log(held_log(0.010, -3, {(1.89, 85.0): 0.003}))
    result = trim.drift_figures(found, picks, ends=False)
    assert result["code"] == -3
    assert result["drift_pct"] == pytest.approx(0.6, rel=1e-6)


def test_drift_run_rejects_a_wrong_pick():
    found, picks = trim.parse_log(held_log(0.010, -2))
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks, ends=False)


def test_drift_run_rejects_a_held_code_that_moved():
    text = held_log(0.010, -3).replace("trim_point hold -3 ", "trim_point hold -2 ", 1)
    found, picks = trim.parse_log(text)
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks, ends=False)


def test_drift_run_accepts_a_tie_within_echo_digits():
    table = {-1: -0.0010005, 0: 0.0010000, 31: 0.12, -31: -0.12}
    text = log_text({("pick", 1.8, 27.0): table}, {"pick": -1})
    found, picks = trim.parse_log(text)
    assert trim.point_figures(found["pick"], picks["pick"], spans=False)["code"] == -1


# drift from the ends

def test_drift_ends_known_answer():
    print("a 60 mV offset falling 0.15 % a degree, trimmed at 0 C and at 85 C")
    offset_v, slope = 0.060, -0.0015
    found, picks = trim.parse_log(ends_log(offset_v, slope), points=trim.TRIM_POINTS)
    result = trim.drift_figures(found, picks)
    cold = trim.searched_code(searched(offset_at(0.0, offset_v, slope)))
    hot = trim.searched_code(searched(offset_at(85.0, offset_v, slope)))
    assert (result["code_cold"], result["code_hot"]) == (cold, hot)
    span_v = offset_at(0.0, offset_v, slope) - offset_at(85.0, offset_v, slope)
    assert result["drift_ends_pct"] == pytest.approx(span_v / 0.5 * 100, rel=1e-6)
    assert result["drift_pct"] == pytest.approx(offset_v * 58 * 0.0015 / 0.5 * 100, rel=1e-6)


def test_drift_ends_either_end():
    print("the larger end wins whichever way the offset moves")
    for slope in (-0.0015, 0.0015):
        found, picks = trim.parse_log(ends_log(0.060, slope), points=trim.TRIM_POINTS)
        result = trim.drift_figures(found, picks)
        assert result["drift_ends_pct"] == pytest.approx(0.060 * 85 * 0.0015 / 0.5 * 100, rel=1e-6)


def test_drift_ends_one_code_held_once():
    found, picks = trim.parse_log(ends_log(0.001), points=trim.TRIM_POINTS)
    assert {point[0] for point in found["hold"]} == {0}
    assert trim.drift_figures(found, picks)["drift_ends_pct"] == pytest.approx(0.0, abs=1e-9)


def test_drift_ends_need_the_end_searches():
    text = "\n".join(line for line in ends_log(0.060, -0.0015).splitlines() if " hot " not in line)
    with pytest.raises(trim.MeasureError, match="hot"):
        trim.parse_log(text, points=trim.TRIM_POINTS)


def test_drift_ends_need_every_held_code():
    offset_v, slope = 0.060, -0.0015
    cold = trim.searched_code(searched(offset_at(0.0, offset_v, slope)))
    text = "\n".join(line for line in ends_log(offset_v, slope).splitlines()
                     if not line.startswith(f"trim_point hold {cold} "))
    found, picks = trim.parse_log(text, points=trim.TRIM_POINTS)
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks)


def test_drift_ends_reject_a_stray_held_code():
    text = ends_log(0.001) + point("hold", 5, 0.001, 1.8, 27.0) + "\n"
    found, picks = trim.parse_log(text, points=trim.TRIM_POINTS)
    with pytest.raises(trim.MeasureError, match="no search"):
        trim.drift_figures(found, picks)


def test_end_point_at_the_wrong_temperature_fails():
    text = ends_log(0.060, -0.0015).replace(" 1.89 85\n", " 1.89 27\n")
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text, points=trim.TRIM_POINTS)


def test_big_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n")
    text = open(trim.big_header(str(header), str(tmp_path))).read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert f".param mismatch_factor={trim.BIG_MISMATCH_FACTOR:g}\n" in text
    assert f".option seed={trim.BIG_SEED} \n" in text


def test_big_header_without_the_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param mismatch_factor=1\n.option seed=1\n")
    with pytest.raises(trim.MeasureError):
        trim.big_header(str(header), str(tmp_path))


# superposition

def bank(offset_v, weights, mirror=lambda current: current):
    """A bank whose units add, each bit's weight in LSB; positive codes pass mirror(current in LSB)."""
    table = {0: offset_v}
    for magnitude in range(1, 32):
        current = sum(weights[bit] for bit in range(5) if (magnitude >> bit) & 1)
        table[-magnitude] = offset_v - current * LSB_V
        table[magnitude] = offset_v + mirror(current) * LSB_V
    return table


UNEVEN = [1.1, 2.0, 4.2, 7.9, 16.3]


def compressing(current):
    """A sink mirror whose gain falls 0.1 % an LSB of current."""
    return 1.03 * current * (1 - 0.001 * current)


def partial(table):
    return {code: table[code] for code in trim.partial_codes()}


def test_superposition_rebuilds_a_bank():
    print("uneven bits through a linear and a compressing sink mirror")
    for mirror in (lambda current: 1.05 * current, compressing):
        table = bank(0.004, UNEVEN, mirror)
        rebuilt = trim.superposed(partial(table))
        assert all(rebuilt[code] == pytest.approx(table[code], abs=1e-6 * LSB_V) for code in trim.CODES)


def test_superposed_steps_match_the_full_sweep():
    table = bank(0.004, UNEVEN, compressing)
    assert trim.superposed_figures(partial(table)) == pytest.approx(trim.sweep_figures(table), abs=1e-6)
    # the narrowest step is the carry from 23 to 24, where the mirror has compressed most
    assert trim.sweep_figures(table)["step_min_lsb"] == pytest.approx(1.03 * (0.6 - 0.001 * (24.2 ** 2 - 23.6 ** 2)))


def test_superposition_sees_a_mirror_that_adds_no_bits():
    print("a sink mirror that doubles: the positive steps double, the negative do not")
    table = bank(0.0, [1, 2, 4, 8, 16], lambda current: 2 * current)
    figures = trim.superposed_figures(partial(table))
    assert figures["step_min_lsb"] == pytest.approx(1)
    assert figures["step_max_lsb"] == pytest.approx(2)


def test_superposition_fails_on_a_missed_carry():
    print("code +15 sits 0.15 LSB off the mirror's curve, then code -15 off the sum of its bits")
    for code in (15, -15):
        table = partial(bank(0.0, UNEVEN, compressing))
        table[code] += 0.15 * LSB_V
        with pytest.raises(trim.MeasureError, match="misses"):
            trim.superposed_figures(table)


def test_superposition_error_against_a_full_sweep():
    table = bank(0.0, UNEVEN, compressing)
    table[-23] -= 0.03 * LSB_V
    assert trim.superposition_error_lsb(partial(table), table, trim.CODES) == pytest.approx(0.03, rel=1e-4)


def test_superposition_needs_the_bit_codes():
    table = partial(bank(0.0, UNEVEN))
    del table[-4]
    with pytest.raises(trim.MeasureError, match="bit codes"):
        trim.superposed(table)


# window runs from their logs

def test_window_run_figures():
    print("pick point 2 mV offset at 1.1 LSB; own point -3 mV at 0.9 LSB; both swept")
    pick = searched(0.002, 1.1 * LSB_V)
    own = searched(-0.003, 0.9 * LSB_V)
    sweeps = {(1.8, 27.0): linear(0.002, 1.1 * LSB_V), OWN: linear(-0.003, 0.9 * LSB_V)}
    found, picks = trim.parse_log(window_log(pick, own, 1.0, sweeps), points=POINTS, vref=1.0)
    result = trim.window_figures(found, picks, OWN, {OWN}, BOTH)
    assert result["span_pos_pct"] == pytest.approx(31 * 1.1 * trim.LSB_PCT, rel=1e-6)
    assert result["span_neg_own_pct"] == pytest.approx(31 * 0.9 * trim.LSB_PCT, rel=1e-6)
    assert result["code"] == 0
    assert result["resid_pct"] == pytest.approx(0.4, rel=1e-6)
    assert result["code_own"] == 1
    assert result["resid_own_pct"] == pytest.approx(abs(-0.003 + 0.9 * LSB_V) / 0.5 * 100, rel=1e-6)
    assert result["step_min_lsb"] == pytest.approx(0.9)
    assert result["step_max_lsb"] == pytest.approx(1.1)
    assert result["superposition_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_window_run_steps_from_either_point():
    print("the narrow and the wide steps each come from the other point, both orders")
    pick = searched(0.002)
    for narrow_at, wide_at in (((1.8, 27.0), OWN), (OWN, (1.8, 27.0))):
        sweeps = {narrow_at: linear(0.0, 0.8 * LSB_V), wide_at: linear(0.0, 1.3 * LSB_V)}
        found, picks = trim.parse_log(window_log(pick, pick, 0.9, sweeps), points=POINTS, vref=0.9)
        result = trim.window_figures(found, picks, OWN, {OWN}, BOTH)
        assert result["step_min_lsb"] == pytest.approx(0.8)
        assert result["step_max_lsb"] == pytest.approx(1.3)


def test_window_run_on_a_sample_takes_superposition_at_its_own_point():
    pick = searched(0.002)
    sweeps = {OWN: partial(linear(0.0, 1.2 * LSB_V))}
    found, picks = trim.parse_log(window_log(pick, pick, 0.9, sweeps), points=POINTS, vref=0.9)
    result = trim.window_figures(found, picks, OWN, set(), {OWN})
    assert result["step_min_lsb"] == pytest.approx(1.2)
    assert "superposition_lsb" not in result
    with pytest.raises(trim.MeasureError):
        trim.window_figures(found, picks, OWN, {OWN}, {OWN})


def test_window_run_needs_every_wanted_sweep():
    pick = searched(0.002)
    sweeps = {OWN: linear(0.002)}
    found, picks = trim.parse_log(window_log(pick, pick, 1.0, sweeps), points=POINTS, vref=1.0)
    with pytest.raises(trim.MeasureError, match="swept"):
        trim.window_figures(found, picks, OWN, {OWN}, BOTH)


def test_window_run_sweep_off_the_searched_points_fails():
    pick = searched(0.002)
    sweeps = {(1.89, 85.0): linear(0.002)}
    with pytest.raises(trim.MeasureError, match="no searched point"):
        trim.parse_log(window_log(pick, pick, 1.0, sweeps), points=POINTS, vref=1.0)


def test_window_run_at_another_vref_fails():
    pick = searched(0.002)
    with pytest.raises(trim.MeasureError, match="VREF"):
        trim.parse_log(window_log(pick, pick, 0.95), points=POINTS, vref=0.9)


def test_window_run_without_its_own_point_fails():
    pick = searched(0.002)
    text = "\n".join(line for line in window_log(pick, pick, 0.9).splitlines() if " own " not in line)
    with pytest.raises(trim.MeasureError, match="own"):
        trim.parse_log(text, points=POINTS, vref=0.9)


def test_window_run_own_point_at_the_wrong_temperature_fails():
    pick = searched(0.002)
    text = window_log(pick, pick, 0.9).replace(" 1.71 0\n", " 1.71 27\n")
    with pytest.raises(trim.MeasureError, match="temperature"):
        trim.parse_log(text, points=POINTS, vref=0.9)


# broken logs

def test_log_empty():
    with pytest.raises(trim.MeasureError):
        trim.parse_log("Circuit: trim\n")


def test_log_garbled_value():
    text = held_log(0.0, 0).replace("trim_point pick 31 ", "trim_point pick 31 nan(x) ", 1)
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_garbled_code():
    text = held_log(0.0, 0).replace("trim_point pick 31 ", "trim_point pick 3x1 ", 1)
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_repeated_code_that_disagrees():
    text = held_log(0.0, 0) + point("pick", 31, 0.5, 1.8, 27) + "\n"
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_failed_operating_point():
    with pytest.raises(trim.MeasureError):
        trim.parse_log(held_log(0.0, 0), "Note: Transient op started\n")


def test_log_ngspice_error():
    with pytest.raises(trim.MeasureError):
        trim.parse_log(held_log(0.0, 0), "Error: no such vector vdet\n")


def test_log_sum_not_held():
    text = held_log(0.0, 0).replace(" 0.95 0.9501 ", " 1.4 0.9501 ", 1)
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_hold_off_the_grid():
    text = held_log(0.0, 0).replace(" 1.71 85\n", " 1.7 85\n")
    found, picks = trim.parse_log(text)
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks, ends=False)


# the script as signoff runs it

def run_script(tmp_path, header, vref=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_SEED="0",
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    env.pop("SIGNOFF_VREF", None)
    if vref is not None:
        env["SIGNOFF_VREF"] = vref
    return subprocess.run([sys.executable, TRIM], cwd=os.path.join(HERE, ".."), env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_script_fails_without_header(tmp_path):
    result = run_script(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "drift_pct" not in result.stdout


def test_script_fails_on_broken_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models left out on purpose\n.temp 27\n.param vdd=1.8\n")
    result = run_script(tmp_path, header)
    assert result.returncode != 0
    assert "drift_pct" not in result.stdout


def test_script_fails_on_a_garbled_vref(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n.param vdd=1.8\n")
    result = run_script(tmp_path, header, vref="0.9V")
    assert result.returncode != 0
    assert "span_pos_pct" not in result.stdout


def test_sweep_codes_reach_ngspice_signed(tmp_path):
    print("the partial sweep's codes through ngspice's compose")
    lines = [line for line in trim.sweep_lines(1.8, 27.0, trim.partial_codes()) if line.startswith("compose")]
    deck = ["* compose", ".control", *lines, "let n = 0", f"while n < {len(trim.partial_codes())}",
            "  let k = sweep_codes[n]", '  echo "code $&k"', "  let n = n + 1", "end", ".endc", ".end"]
    (tmp_path / "compose.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "compose.sp"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    codes = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]
    assert codes == trim.partial_codes()


def test_drift_deck_without_ends_searches_one_point():
    print("drift deck without the end searches")
    with_ends = trim.drift_deck("h.spice", "n.spice", "/root", ends=True)
    without = trim.drift_deck("h.spice", "n.spice", "/root", ends=False)
    assert 'trim_pick cold' in with_ends and 'trim_pick hot' in with_ends
    assert 'trim_pick cold' not in without and 'trim_pick hot' not in without
    assert 'trim_pick pick' in without


def test_solve_runs_again_without_klu_after_a_transient_fallback(monkeypatch, tmp_path):
    print("a deck whose operating point fell back to a transient runs again without KLU")
    decks = []

    def fake(text, work, name):
        decks.append((text, name))
        if len(decks) == 1:
            return "trim_point pick 0 0.2 0.9 0.9 1.8 27\nNote: Transient op started\n", ""
        return "trim_point pick 0 0.001 0.9 0.9 1.8 27\n", ""

    monkeypatch.setattr(trim, "run_ngspice", fake)
    output, _ = trim.solve("title\noption klu\nop\n", str(tmp_path), "trim")
    assert len(decks) == 2
    assert "option klu" in decks[0][0].splitlines()
    assert "option klu" not in decks[1][0].splitlines() and "op" in decks[1][0].splitlines()
    assert decks[1][1] == "trim_sparse"
    assert "Transient op" not in output


def test_solve_keeps_a_clean_run_and_a_second_failure(monkeypatch, tmp_path):
    print("a clean run is not repeated, and a second failure is handed on")
    calls = []

    def clean(text, work, name):
        calls.append(name)
        return "trim_point pick 0 0.001 0.9 0.9 1.8 27\n", ""

    monkeypatch.setattr(trim, "run_ngspice", clean)
    trim.solve("title\noption klu\nop\n", str(tmp_path), "trim")
    assert calls == ["trim"]

    def failing(text, work, name):
        calls.append(name)
        return "Note: Transient op started\n", ""

    calls.clear()
    monkeypatch.setattr(trim, "run_ngspice", failing)
    output, messages = trim.solve("title\noption klu\nop\n", str(tmp_path), "trim")
    assert calls == ["trim", "trim_sparse"]
    with pytest.raises(trim.MeasureError):
        trim.parse_log(output, messages)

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
    """A drift run: the search at 1.8 V, 27 C, then the code held on the grid."""
    table = searched(offset_v)
    moves = moves or {}
    points = {("pick", 1.8, 27.0): table}
    text = log_text(points, {"pick": code})
    for supply, temp in GRID:
        vdet = table[code] + moves.get((supply, temp), 0.0)
        text += point("hold", code, vdet, supply, temp) + "\n"
    return text


def window_log(pick, own, vref=1.0, sweep=None, sweep_at=(1.8, 27.0)):
    points = {("pick", 1.8, 27.0): pick, ("own",) + OWN: own}
    if sweep is not None:
        points[("sweep",) + sweep_at] = sweep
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
    found, picks, _ = trim.parse_log(held_log(0.010, -3, {(1.89, 85.0): 0.003}))
    result = trim.drift_figures(found, picks)
    assert result["code"] == -3
    assert result["drift_pct"] == pytest.approx(0.6, rel=1e-6)


def test_drift_run_rejects_a_wrong_pick():
    found, picks, _ = trim.parse_log(held_log(0.010, -2))
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks)


def test_drift_run_rejects_a_held_code_that_moved():
    text = held_log(0.010, -3).replace("trim_point hold -3 ", "trim_point hold -2 ", 1)
    found, picks, _ = trim.parse_log(text)
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks)


def test_drift_run_accepts_a_tie_within_echo_digits():
    table = {-1: -0.0010005, 0: 0.0010000, 31: 0.12, -31: -0.12}
    text = log_text({("pick", 1.8, 27.0): table}, {"pick": -1})
    found, picks, _ = trim.parse_log(text)
    assert trim.point_figures(found["pick"], picks["pick"], spans=False)["code"] == -1


# window runs from their logs

def test_window_run_figures():
    print("pick point 2 mV offset at 1.1 LSB; own point -3 mV at 0.9 LSB; a sweep at 1.8 V, 27 C")
    pick = searched(0.002, 1.1 * LSB_V)
    own = searched(-0.003, 0.9 * LSB_V)
    sweep = linear(0.002, 1.1 * LSB_V)
    found, picks, at = trim.parse_log(window_log(pick, own, 1.0, sweep), points=POINTS, vref=1.0)
    result = trim.window_figures(found, picks, OWN, wide=True)
    assert at == (1.8, 27.0)
    assert result["span_pos_pct"] == pytest.approx(31 * 1.1 * trim.LSB_PCT, rel=1e-6)
    assert result["span_neg_own_pct"] == pytest.approx(31 * 0.9 * trim.LSB_PCT, rel=1e-6)
    assert result["code"] == 0
    assert result["resid_pct"] == pytest.approx(0.4, rel=1e-6)
    assert result["code_own"] == 1
    assert result["resid_own_pct"] == pytest.approx(abs(-0.003 + 0.9 * LSB_V) / 0.5 * 100, rel=1e-6)
    assert result["step_min_lsb"] == pytest.approx(1.1)


def test_window_run_at_the_narrow_end_has_no_steps():
    pick = searched(0.002)
    found, picks, _ = trim.parse_log(window_log(pick, pick, 0.9), points=POINTS, vref=0.9)
    result = trim.window_figures(found, picks, OWN, wide=False)
    assert "step_min_lsb" not in result
    assert result["span_pos_own_pct"] == pytest.approx(31 * trim.LSB_PCT, rel=1e-6)


def test_window_run_at_the_wide_end_needs_its_sweep():
    pick = searched(0.002)
    found, picks, _ = trim.parse_log(window_log(pick, pick, 1.0), points=POINTS, vref=1.0)
    with pytest.raises(trim.MeasureError):
        trim.window_figures(found, picks, OWN, wide=True)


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
    found, picks, _ = trim.parse_log(text)
    with pytest.raises(trim.MeasureError):
        trim.drift_figures(found, picks)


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

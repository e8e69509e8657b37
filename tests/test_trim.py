"""Trim bench tests"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim  # noqa: E402

TRIM = os.path.join(HERE, "..", "benches", "trim.py")
LSB_V = trim.LSB_PCT / 100 * trim.FULL_SCALE_V
GRID = [(supply, temp) for supply in trim.DRIFT_SUPPLIES for temp in trim.DRIFT_TEMPS]


def linear_sweep(offset_v, lsb_v=LSB_V):
    return {code: offset_v + code * lsb_v for code in trim.CODES}


def point(vdet, supply=1.8, temp=27):
    return f"{vdet:.9g} 0.95 0.9501 {supply} {temp:g}"


def log_text(sweep, picked, held):
    lines = ["Circuit: trim sweep"]
    lines += [f"trim_sweep {code} {point(vdet)}" for code, vdet in sweep.items()]
    lines.append(f"trim_pick {picked}")
    lines += [f"trim_hold {supply} {temp:g} {point(vdet, supply, temp)}"
              for (supply, temp), vdet in held.items()]
    return "\n".join(lines) + "\n"


def flat_hold(value):
    return {key: value for key in GRID}


# sign-magnitude code

def test_code_bits_sign_and_magnitude():
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(5) == [1, 0, 0, 1, 0, 1]
    assert trim.code_bits(-5) == [0, 0, 0, 1, 0, 1]
    assert trim.code_bits(31) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(-16) == [0, 1, 0, 0, 0, 0]


def test_code_bits_out_of_range():
    with pytest.raises(trim.MeasureError):
        trim.code_bits(32)


# nearest code

def test_nearest_code_cancels_offset():
    # 10 mV of offset needs about -2.6 LSB, so -3 is nearest
    assert trim.nearest_code(linear_sweep(0.010)) == -3


def test_nearest_code_sign_follows_offset():
    assert trim.nearest_code(linear_sweep(-0.010)) == 3


def test_nearest_code_either_order():
    sweep = {code: 1.0 for code in trim.CODES}
    sweep[4], sweep[-7] = 0.002, -0.001
    assert trim.nearest_code(sweep) == -7
    sweep[4], sweep[-7] = 0.001, -0.002
    assert trim.nearest_code(sweep) == 4


def test_nearest_code_missing_code():
    sweep = linear_sweep(0.0)
    del sweep[17]
    with pytest.raises(trim.MeasureError):
        trim.nearest_code(sweep)


# steps

def test_steps_in_lsb():
    steps = trim.steps_lsb(linear_sweep(0.003, 1.1 * LSB_V))
    assert len(steps) == 62
    assert min(steps) == pytest.approx(1.1)
    assert max(steps) == pytest.approx(1.1)


def test_step_reversal_is_negative():
    sweep = linear_sweep(0.0)
    sweep[16] = sweep[15] - 0.5 * LSB_V
    steps = trim.steps_lsb(sweep)
    assert min(steps) == pytest.approx(-0.5)
    assert max(steps) == pytest.approx(2.5)


# drift

def test_drift_largest_move_either_sign():
    held = flat_hold(0.002)
    held[(1.71, 0.0)] = 0.002 + 0.004
    held[(1.89, 85.0)] = 0.002 - 0.006
    assert trim.drift_pct(held) == pytest.approx(1.2)
    held[(1.71, 0.0)] = 0.002 + 0.006
    held[(1.89, 85.0)] = 0.002 - 0.004
    assert trim.drift_pct(held) == pytest.approx(1.2)


def test_drift_is_from_the_typical_point():
    held = flat_hold(0.010)
    held[(1.8, 27.0)] = 0.0
    assert trim.drift_pct(held) == pytest.approx(2.0)


def test_drift_needs_the_whole_grid():
    held = flat_hold(0.0)
    del held[(1.89, 0.0)]
    with pytest.raises(trim.MeasureError):
        trim.drift_pct(held)


# parsing and figures

def test_figures_from_log():
    sweep = linear_sweep(0.010)
    held = flat_hold(sweep[-3])
    held[(1.89, 85.0)] = sweep[-3] + 0.003
    parsed = trim.parse_log(log_text(sweep, -3, held))
    result = trim.figures(*parsed)
    assert result["code"] == -3
    assert result["resid_pct"] == pytest.approx(abs(0.010 - 3 * LSB_V) / 0.5 * 100, rel=1e-6)
    assert result["span_pos_pct"] == pytest.approx(31 * trim.LSB_PCT, rel=1e-6)
    assert result["span_neg_pct"] == pytest.approx(31 * trim.LSB_PCT, rel=1e-6)
    assert result["drift_pct"] == pytest.approx(0.6, rel=1e-6)


def test_figures_reject_a_different_pick():
    sweep = linear_sweep(0.010)
    parsed = trim.parse_log(log_text(sweep, -2, flat_hold(sweep[-2])))
    with pytest.raises(trim.MeasureError):
        trim.figures(*parsed)


def test_figures_accept_a_tie_within_echo_digits():
    sweep = linear_sweep(0.0)
    sweep[-1], sweep[1] = -0.0010005, 0.0010000
    sweep[0] = 0.5
    parsed = trim.parse_log(log_text(sweep, -1, flat_hold(sweep[-1])))
    assert trim.figures(*parsed)["code"] == -1


def test_log_missing_code():
    sweep = linear_sweep(0.0)
    del sweep[30]
    with pytest.raises(trim.MeasureError):
        trim.parse_log(log_text(sweep, 0, flat_hold(0.0)))


def test_log_garbled_value():
    text = log_text(linear_sweep(0.0), 0, flat_hold(0.0)).replace("trim_sweep 5 ", "trim_sweep 5 nan(x) ", 1)
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_failed_operating_point():
    text = log_text(linear_sweep(0.0), 0, flat_hold(0.0))
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text, "Note: Transient op started\n")


def test_log_wrong_temperature():
    text = log_text(linear_sweep(0.0), 0, flat_hold(0.0))
    text = text.replace("trim_hold 1.71 85 0 0.95 0.9501 1.71 85", "trim_hold 1.71 85 0 0.95 0.9501 1.71 27")
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


def test_log_sum_not_held():
    text = log_text(linear_sweep(0.0), 0, flat_hold(0.0)).replace(" 0.95 0.9501 ", " 1.4 0.9501 ", 1)
    with pytest.raises(trim.MeasureError):
        trim.parse_log(text)


# the script as signoff runs it

def run_script(tmp_path, header):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_SEED="0")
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

"""Model trim bench tests"""

import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "model_trim.py")

spec = importlib.util.spec_from_file_location("model_trim_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

R_OHM = 200e3
LSB_V = 0.774 / 100 * 0.5
LSB_A = LSB_V / R_OHM


def even_table(step_a=LSB_A, offset_a=-40e-9):
    return {code: offset_a + code * step_a for code in bench.CODES}


def test_even_table_steps_one_lsb():
    smallest, largest = bench.table_steps(even_table(), R_OHM)
    assert smallest == pytest.approx(1.0) and largest == pytest.approx(1.0)


def test_steps_scale_with_r():
    smallest, largest = bench.table_steps(even_table(), 2 * R_OHM)
    assert smallest == pytest.approx(2.0) and largest == pytest.approx(2.0)


def test_falling_table_gives_negative_steps():
    smallest, largest = bench.table_steps(even_table(-LSB_A), R_OHM)
    assert smallest == pytest.approx(-1.0) and largest == pytest.approx(-1.0)


def test_wiring_slip_shows_as_negative_step():
    # the 2-LSB group's second unit moved into the 1-LSB group: groups carry 2 and 1 LSB
    table = {}
    for code in bench.CODES:
        magnitude = abs(code)
        units = 2 * (magnitude & 1) + (magnitude >> 1 & 1) + (magnitude & ~3)
        table[code] = (1 if code >= 0 else -1) * units * LSB_A
    smallest, largest = bench.table_steps(table, R_OHM)
    assert smallest == pytest.approx(-1.0)
    assert largest == pytest.approx(2.0)


def test_smallest_and_largest_step_either_place():
    for low, high in ((-20, 10), (10, -20)):
        table = even_table()
        for code in bench.CODES:
            if code > low:
                table[code] -= 0.3 * LSB_A
            if code > high:
                table[code] += 0.4 * LSB_A
        smallest, largest = bench.table_steps(table, R_OHM)
        assert smallest == pytest.approx(0.7)
        assert largest == pytest.approx(1.4)


def test_missing_code_fails():
    table = even_table()
    del table[17]
    with pytest.raises(bench.MeasureError):
        bench.table_steps(table, R_OHM)


def test_non_positive_r_fails():
    for r_ohm in (0.0, -R_OHM, float("nan")):
        with pytest.raises(bench.MeasureError):
            bench.table_steps(even_table(), r_ohm)


def test_opamp_sweep_stays_linear_at_every_corner_resistor():
    # at least ten points inside the fit's window for R from 160 to 240 kohm
    for r_ohm in (160e3, 200e3, 240e3):
        vdet = [r_ohm * current for current in bench.OPAMP_SWEEP]
        inside = [v for v in vdet if bench.fit.LINEAR_LOW_V + 0.01 <= v <= bench.fit.LINEAR_HIGH_V - 0.01]
        assert len(inside) >= bench.fit.LINEAR_MIN_POINTS


def test_bench_without_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, BENCH], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

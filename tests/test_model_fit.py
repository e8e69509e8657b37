"""Model fitting tests"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import fit  # noqa: E402

IIN = np.linspace(-10e-6, 10e-6, 81)
ITEST = np.linspace(-8e-6, 8e-6, 81)
R = 2e5
VOS = 3e-3


def transfer(a0=2e-9, a1=-3e-3, a2=2.5e4, a3=4e6):
    return a0 + a1 * IIN + a2 * IIN ** 2 + a3 * IIN ** 3


def opamp_sweep(vmin=-0.94, vmax=0.83, r=R):
    return np.clip(r * ITEST + VOS, vmin, vmax)


def single_pole(freqs, corner, gain=R):
    return gain / np.sqrt(1 + (freqs / corner) ** 2)


def off_cubic(peak):
    """A residue orthogonal to 1, x, x^2 and x^3 on the sweep, scaled to the given peak."""
    basis = np.vstack([(IIN / 1e-5) ** power for power in range(4)]).T
    raw = np.cos(7 * np.arange(len(IIN)))
    coefficients = np.linalg.lstsq(basis, raw, rcond=None)[0]
    residue = raw - basis @ coefficients
    return residue * peak / np.max(np.abs(residue))


# squarer

def test_cubic_recovers_known_transfer():
    coefficients, resid = fit.cubic(IIN, transfer())
    assert coefficients[0] == pytest.approx(2e-9, rel=1e-6)
    assert coefficients[1] == pytest.approx(-3e-3, rel=1e-6)
    assert coefficients[2] == pytest.approx(2.5e4, rel=1e-6)
    assert coefficients[3] == pytest.approx(4e6, rel=1e-6)
    assert resid == pytest.approx(0, abs=1e-6)


def test_cubic_keeps_sign_of_square():
    coefficients, _ = fit.cubic(IIN, transfer(a2=-2.5e4))
    assert coefficients[2] == pytest.approx(-2.5e4, rel=1e-6)


def test_cubic_residual_in_squarer_full_scale():
    # 25 nA off the cubic is 1 %FS of the 2.5 uA squarer output
    coefficients, resid = fit.cubic(IIN, transfer() + off_cubic(25e-9))
    assert coefficients[2] == pytest.approx(2.5e4, rel=1e-6)
    assert resid == pytest.approx(1.0, rel=1e-6)


def test_cubic_too_few_points():
    with pytest.raises(fit.FitError):
        fit.cubic(IIN[:5], transfer()[:5])


def test_cubic_non_finite_point():
    isq = transfer()
    isq[40] = math.nan
    with pytest.raises(fit.FitError):
        fit.cubic(IIN, isq)


def test_cubic_sweep_out_of_order():
    with pytest.raises(fit.FitError):
        fit.cubic(IIN[::-1], transfer())


def test_split_gain_is_magnitude():
    assert fit.split_gain(IIN, -0.956 * IIN + 4e-9) == pytest.approx(0.956, rel=1e-9)
    assert fit.split_gain(IIN, 0.956 * IIN) == pytest.approx(0.956, rel=1e-9)


def test_loop_gain_from_square_term():
    # a2 = alpha^2 G / (8 IB) at alpha = 0.956, G = 1.098, IB = 5 uA
    a2 = 0.956 ** 2 * 1.098 / (8 * 5e-6)
    assert fit.loop_gain(a2, 0.956) == pytest.approx(1.098, rel=1e-9)


def test_loop_gain_needs_positive_alpha():
    with pytest.raises(fit.FitError):
        fit.loop_gain(2.5e4, 0.0)


# pre-square pole

def test_pole_from_known_pole():
    fp = 28e6
    low, high = 1 / (1 + (1e6 / fp) ** 2), 1 / (1 + (15e6 / fp) ** 2)
    assert fit.pole(1e6, 0.3e-6 * low, 15e6, 0.3e-6 * high) == pytest.approx(fp, rel=1e-9)


def test_pole_below_the_high_frequency():
    fp = 8e6
    low, high = 1 / (1 + (1e6 / fp) ** 2), 1 / (1 + (15e6 / fp) ** 2)
    assert fit.pole(1e6, low, 15e6, high) == pytest.approx(fp, rel=1e-9)


def test_pole_rising_amplitude_has_no_pole():
    with pytest.raises(fit.FitError):
        fit.pole(1e6, 1.0, 15e6, 1.01)


def test_pole_equal_amplitudes_have_no_pole():
    with pytest.raises(fit.FitError):
        fit.pole(1e6, 1.0, 15e6, 1.0)


def test_pole_fall_steeper_than_one_pole_has_no_pole():
    # below (f_low / f_high)^2 no single pole fits
    with pytest.raises(fit.FitError):
        fit.pole(1e6, 1.0, 15e6, 0.5 * (1 / 15) ** 2)


def test_pole_swapped_frequencies():
    with pytest.raises(fit.FitError):
        fit.pole(15e6, 0.8, 1e6, 1.0)


def test_pole_non_positive_amplitude():
    with pytest.raises(fit.FitError):
        fit.pole(1e6, 0.0, 15e6, 0.5)


# op-amp line and range

def test_transimpedance_line():
    r, vos = fit.transimpedance(ITEST, opamp_sweep())
    assert r == pytest.approx(R, rel=1e-9)
    assert vos == pytest.approx(VOS, abs=1e-9)


def test_transimpedance_negative_offset():
    r, vos = fit.transimpedance(ITEST, opamp_sweep() - 2 * VOS)
    assert vos == pytest.approx(-VOS, abs=1e-9)


def test_transimpedance_falling_output_fails():
    with pytest.raises(fit.FitError):
        fit.transimpedance(ITEST, np.clip(-R * ITEST, -0.94, 0.83))


def test_transimpedance_bend_inside_window_fails():
    # an output that stops at 0.3 V bends inside the linear window
    with pytest.raises(fit.FitError):
        fit.transimpedance(ITEST, opamp_sweep(vmax=0.3))


def test_transimpedance_too_few_points():
    with pytest.raises(fit.FitError):
        fit.transimpedance(ITEST, opamp_sweep(r=2e6))


def test_output_range_of_saturated_sweep():
    vmin, vmax = fit.output_range(ITEST, opamp_sweep(), R)
    assert vmin == pytest.approx(-0.94, abs=1e-12)
    assert vmax == pytest.approx(0.83, abs=1e-12)


def test_output_range_never_saturates():
    with pytest.raises(fit.FitError):
        fit.output_range(ITEST, R * ITEST + VOS, R)


def test_output_range_saturates_low_only():
    with pytest.raises(fit.FitError):
        fit.output_range(ITEST, opamp_sweep(vmax=10.0), R)


def test_output_range_saturates_high_only():
    with pytest.raises(fit.FitError):
        fit.output_range(ITEST, opamp_sweep(vmin=-10.0), R)


# -3 dB read

def test_corner_frequency_of_single_pole():
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    corner = 1 / (2 * math.pi * 1e-6)
    assert fit.corner_frequency(freqs, single_pole(freqs, corner)) == pytest.approx(corner, rel=2e-3)


def test_corner_frequency_ignores_gain():
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    found = [fit.corner_frequency(freqs, single_pole(freqs, 2e5, gain)) for gain in (1.0, 2e5)]
    assert found[0] == pytest.approx(found[1], rel=1e-12)


def test_corner_frequency_beyond_sweep():
    freqs = 1e3 * 10 ** (np.arange(41) / 20)
    with pytest.raises(fit.FitError):
        fit.corner_frequency(freqs, single_pole(freqs, 1e8))


def test_corner_frequency_at_sweep_start():
    freqs = 1e3 * 10 ** (np.arange(41) / 20)
    with pytest.raises(fit.FitError):
        fit.corner_frequency(freqs, single_pole(freqs, 1e2))


def test_corner_frequency_non_positive_magnitude():
    freqs = 1e3 * 10 ** (np.arange(41) / 20)
    mags = single_pole(freqs, 1e5)
    mags[3] = 0.0
    with pytest.raises(fit.FitError):
        fit.corner_frequency(freqs, mags)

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


# splitter loss, stack top and compression

AC_FREQS = 1e3 * 10 ** (np.arange(101) / 20)


def splitter(freqs, alpha=0.955, fs=3e6, ds=0.03, fx=60e6):
    s = 1j * freqs
    return alpha * (1 - ds * (s / fs) / (1 + s / fs)) / (1 + s / fx)


def stack_top(freqs, ga=0.027, fa=1.4e6):
    s = 1j * freqs / fa
    return ga * s / (1 + s)


@pytest.mark.parametrize("ds", [0.03, 0.15, -0.04])
def test_doublet_recovers_known_splitter(ds):
    print(f"splitter losing {ds} above 3 MHz")
    fs, found, fx = fit.doublet(AC_FREQS, splitter(AC_FREQS, ds=ds))
    assert fs == pytest.approx(3e6, rel=1e-6)
    assert found == pytest.approx(ds, rel=1e-5)
    assert fx == pytest.approx(60e6, rel=1e-5)


def test_doublet_ignores_gain():
    found = [fit.doublet(AC_FREQS, splitter(AC_FREQS, alpha=alpha))[:2] for alpha in (0.5, 0.955)]
    assert found[0] == pytest.approx(found[1], rel=1e-9)


def test_doublet_sign_of_input_does_not_flip_loss():
    # an inverted splitter would give a zero in the right half-plane
    with pytest.raises(fit.FitError):
        fit.doublet(AC_FREQS, -splitter(AC_FREQS))


def test_doublet_needs_points_below_top():
    with pytest.raises(fit.FitError):
        fit.doublet(AC_FREQS[:5], splitter(AC_FREQS[:5]))


def test_doublet_non_finite_point():
    response = splitter(AC_FREQS)
    response[7] = complex("nan")
    with pytest.raises(fit.FitError):
        fit.doublet(AC_FREQS, response)


def test_doublet_frequencies_out_of_order():
    with pytest.raises(fit.FitError):
        fit.doublet(AC_FREQS[::-1], splitter(AC_FREQS)[::-1])


def test_split_transfer_limits():
    low, high = fit.split_transfer(np.array([1.0, 1e12]), 3e6, 0.2)
    assert low == pytest.approx(1, abs=1e-6)
    assert high == pytest.approx(0.8, abs=1e-5)
    assert fit.split_transfer(3e6, 3e6, 0.2) == pytest.approx(1 - 0.2 * 1j / (1 + 1j))


@pytest.mark.parametrize("ga", [0.027, -0.013])
def test_highpass_recovers_stack_top(ga):
    print(f"stack top gain {ga} at 1.4 MHz")
    fa, found = fit.highpass(AC_FREQS, stack_top(AC_FREQS, ga=ga))
    assert fa == pytest.approx(1.4e6, rel=1e-6)
    assert found == pytest.approx(ga, rel=1e-6)


def test_highpass_refuses_a_dc_term():
    with pytest.raises(fit.FitError, match="DC"):
        fit.highpass(AC_FREQS, stack_top(AC_FREQS) + 2e-3)


def test_highpass_garbled_columns():
    with pytest.raises(fit.FitError):
        fit.highpass(AC_FREQS, stack_top(AC_FREQS)[:-1])


def dynamic_values(**changes):
    values = {"fs_hz": 3e6, "ds": 0.0, "fp_hz": 1e12, "fa_hz": 1.4e6, "a0_a": 0.0, "a1": 0.0, "a2_per_a": 0.0,
              "a3_per_a2": 0.0, "ga": 0.0}
    values.update(changes)
    return values


def sine_tone(step, freq, peak, periods, values):
    t = np.arange(int(round(periods / freq / step)) + 1) * step
    base, term = fit.squarer_response(step, peak * np.sin(2 * math.pi * freq * t), values)
    last = t >= t[-1] - 10 / freq
    phase = np.exp(-2j * math.pi * freq * t[last][:-1])
    return 2 * np.mean(base[last][:-1] * phase), 2 * np.mean(term[last][:-1] * phase), base, t


def test_squarer_response_settles_at_first_sample():
    values = dynamic_values(a0_a=1e-9, a1=2e-3, a2_per_a=2.5e4, a3_per_a2=3e7, ga=0.02)
    base, term = fit.squarer_response(1e-9, np.full(50, 4e-6), values)
    expected = 1e-9 + 2e-3 * 4e-6 + 2.5e4 * 16e-12 + 3e7 * 64e-18
    assert base == pytest.approx(np.full(50, expected), rel=1e-12)
    assert term == pytest.approx(np.zeros(50), abs=1e-30)


def test_squarer_response_mean_square_after_splitter_loss():
    print("a 5 MHz sine 50 times above fs loses |D|^2 of its mean square")
    values = dynamic_values(fs_hz=0.1e6, ds=0.2, a2_per_a=2.5e4)
    _, _, base, t = sine_tone(0.5e-9, 5e6, 8e-6, 60, values)
    last = t >= t[-1] - 10 / 5e6
    loss = abs(fit.split_transfer(5e6, 0.1e6, 0.2)) ** 2
    assert np.mean(base[last][:-1]) == pytest.approx(2.5e4 * loss * 32e-12, rel=2e-3)
    assert loss == pytest.approx(0.64, abs=0.01)


def test_squarer_response_stack_top_leads_at_its_pole():
    print("the stack top term at fa: ga/sqrt(2) of the input, 45 degrees ahead")
    values = dynamic_values(fa_hz=1e6, ga=0.02)
    first, _, _, _ = sine_tone(0.5e-9, 1e6, 8e-6, 30, values)
    reference = -1j * 8e-6
    ratio = first / reference
    assert abs(ratio) == pytest.approx(0.02 / math.sqrt(2), rel=2e-3)
    assert math.degrees(math.atan2(ratio.imag, ratio.real)) == pytest.approx(45, abs=0.5)


def test_squarer_response_compressed_term():
    print("far above fa the compressed term is -3/4 ga A^3 at the fundamental")
    values = dynamic_values(fa_hz=1e3, ga=0.02)
    _, term, _, _ = sine_tone(0.5e-9, 1e6, 5e-6, 20, values)
    assert abs(term) == pytest.approx(0.75 * 0.02 * 5e-6 ** 3, rel=5e-3)
    assert (term / (-1j)).real < 0


def test_squarer_response_refuses_garbled_input():
    with pytest.raises(fit.FitError):
        fit.squarer_response(1e-9, np.array([0.0, float("nan"), 1e-6]), dynamic_values())
    with pytest.raises(fit.FitError):
        fit.squarer_response(0.0, np.zeros(10), dynamic_values())


def test_compression_recovers_known_factor():
    base = np.array([100e-9 + 20e-9j, 150e-9 - 60e-9j])
    term = np.array([-3e-17 + 1e-17j, -4e-17 - 2e-17j])
    ca = 3.1e9
    assert fit.compression(base + ca * term, base, term) == pytest.approx(ca, rel=1e-9)
    assert fit.compression(base - ca * term, base, term) == pytest.approx(-ca, rel=1e-9)


def test_compression_without_term():
    with pytest.raises(fit.FitError):
        fit.compression([1e-7], [1e-7], [0.0])


def test_compression_length_mismatch():
    with pytest.raises(fit.FitError):
        fit.compression([1e-7, 2e-7], [1e-7], [1e-17])

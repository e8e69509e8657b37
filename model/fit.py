"""lusca-power model fitting"""

import math

import numpy as np

IB = 5e-6
SQUARER_FS_A = 2.5e-6
LINEAR_LOW_V = -0.1
LINEAR_HIGH_V = 0.55
LINEAR_MIN_POINTS = 10
# largest departure from the line allowed inside the linear window
LINEAR_RESID_V = 0.005
SATURATION_POINTS = 5
# an end of the sweep counts as saturated below this share of the linear slope
SATURATION_SLOPE_SHARE = 0.05
FLAT_SPAN = 10
# frequency unit of the rational fits, and their upper ends
LEVY_SCALE_HZ = 1e6
LEVY_MIN_POINTS = 8
DOUBLET_TOP_HZ = 20e6
HIGHPASS_TOP_HZ = 3e6
# largest DC term a high-pass fit may leave, as a share of its gain at the top frequency
HIGHPASS_DC_SHARE = 0.02


class FitError(Exception):
    pass


def _columns(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"columns of {x.shape} and {y.shape} points")
    if len(x) < least:
        raise FitError(f"{len(x)} points, need at least {least}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("non-finite point")
    if np.any(np.diff(x) <= 0):
        raise FitError("sweep is not strictly increasing")
    return x, y


def cubic(iin, isq):
    """Least-squares a0..a3 of isq against IIN and the largest residual in %FS of the squarer."""
    iin, isq = _columns(iin, isq, 8)
    basis = np.vstack([iin ** power for power in range(4)]).T
    # scale the columns so that the solve is well conditioned
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise FitError("sweep has no spread")
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, isq, rcond=None)
    if rank < 4:
        raise FitError("cubic fit is rank deficient")
    coefficients = solution / scale
    resid = isq - basis @ coefficients
    return [float(value) for value in coefficients], float(np.max(np.abs(resid)) / SQUARER_FS_A * 100)


def line(x, y):
    """Slope and intercept of the least-squares line."""
    x, y = _columns(x, y, 2)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def split_gain(iin, ix):
    """Magnitude of the splitter's slope from IIN to the current into the core's X."""
    slope, _ = line(iin, ix)
    if slope == 0:
        raise FitError("no current reaches X")
    return abs(slope)


def loop_gain(a2, alpha, ib=IB):
    """G of the loop over the ideal square law, from a2 = alpha^2 G / (8 IB)."""
    if alpha <= 0:
        raise FitError(f"alpha = {alpha:g} is not positive")
    return a2 * 8 * ib / alpha ** 2


def pole(f_low, amp_low, f_high, amp_high):
    """Pole fp of 1/(1 + jf/fp) from 2f amplitudes that fall as |H(f)|^2 at two input frequencies."""
    if not 0 < f_low < f_high:
        raise FitError(f"frequencies {f_low:g} and {f_high:g} Hz are not increasing")
    if amp_low <= 0 or amp_high <= 0:
        raise FitError("non-positive 2f amplitude")
    ratio = amp_high / amp_low
    # ratio = (1 + (f_low/fp)^2) / (1 + (f_high/fp)^2), so fp^2 = (ratio f_high^2 - f_low^2) / (1 - ratio)
    square = (ratio * f_high ** 2 - f_low ** 2) / (1 - ratio) if ratio != 1 else -1.0
    if not ratio < 1 or square <= 0:
        raise FitError(f"2f amplitude ratio {ratio:.6g} between {f_low:g} and {f_high:g} Hz gives no real pole")
    return math.sqrt(square)


def transimpedance(itest, vdet, low=LINEAR_LOW_V, high=LINEAR_HIGH_V):
    """r and vos of Vdet = r itest + vos over the points with Vdet inside [low, high]."""
    itest, vdet = _columns(itest, vdet, 2)
    inside = (vdet >= low) & (vdet <= high)
    if np.count_nonzero(inside) < LINEAR_MIN_POINTS:
        raise FitError(f"{np.count_nonzero(inside)} points with Vdet in {low:g}..{high:g} V, "
                       f"need {LINEAR_MIN_POINTS}")
    slope, intercept = line(itest[inside], vdet[inside])
    if slope <= 0:
        raise FitError(f"transimpedance {slope:g} ohm is not positive")
    resid = np.max(np.abs(vdet[inside] - (slope * itest[inside] + intercept)))
    if resid > LINEAR_RESID_V:
        raise FitError(f"Vdet leaves the line by {resid * 1e3:.2f} mV inside {low:g}..{high:g} V")
    return slope, intercept


def output_range(itest, vdet, r):
    """Lowest and highest Vdet, each from an end of the sweep that has saturated."""
    itest, vdet = _columns(itest, vdet, 2 * SATURATION_POINTS)
    ends = {"low": slice(0, SATURATION_POINTS), "high": slice(-SATURATION_POINTS, None)}
    for name, end in ends.items():
        slope = abs(line(itest[end], vdet[end])[0])
        if slope > SATURATION_SLOPE_SHARE * r:
            raise FitError(f"Vdet does not saturate at the {name} end of the sweep "
                           f"({slope:.4g} ohm against r = {r:.4g} ohm)")
    return float(np.min(vdet)), float(np.max(vdet))


def corner_frequency(freqs, mags):
    """Frequency where the magnitude has fallen to 1/sqrt(2) of its first value, log-log between points."""
    freqs, mags = _columns(freqs, mags, 3)
    if np.any(mags <= 0) or np.any(freqs <= 0):
        raise FitError("non-positive frequency or magnitude")
    level = mags / mags[0] * math.sqrt(2)
    below = np.flatnonzero(level <= 1)
    if len(below) == 0:
        raise FitError(f"no -3 dB point up to {freqs[-1]:g} Hz")
    high = below[0]
    # the first point is the reference, so it must sit on the flat part
    if freqs[high] < FLAT_SPAN * freqs[0]:
        raise FitError(f"-3 dB point at {freqs[high]:g} Hz, less than a decade above the sweep's start")
    low = high - 1
    share = math.log(level[low]) / math.log(level[low] / level[high])
    return float(math.exp(math.log(freqs[low]) + share * math.log(freqs[high] / freqs[low])))


def _response(freqs, response, top):
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.shape != response.shape or freqs.ndim != 1:
        raise FitError(f"columns of {freqs.shape} and {response.shape} points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(response))):
        raise FitError("non-finite point")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise FitError("frequencies are not positive and increasing")
    inside = freqs <= top
    if np.count_nonzero(inside) < LEVY_MIN_POINTS:
        raise FitError(f"{np.count_nonzero(inside)} points up to {top:g} Hz, need {LEVY_MIN_POINTS}")
    return freqs[inside], response[inside]


def levy(freqs, response, poles, zeros):
    """Numerator and denominator coefficients, lowest power first, of the rational function
    N(s)/D(s) with D(0) = 1 that fits a response by Levy's linear least squares, s = jf / 1 MHz."""
    s = 1j * np.asarray(freqs, dtype=float) / LEVY_SCALE_HZ
    response = np.asarray(response, dtype=complex)
    columns = [-response * s ** power for power in range(1, poles + 1)]
    columns += [s ** power for power in range(zeros + 1)]
    matrix = np.vstack(columns).T
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([response.real, response.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise FitError("response has no spread")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("rational fit is rank deficient")
    solution = solution / scale
    return list(solution[poles:]), [1.0, *solution[:poles]]


def doublet(freqs, response, top=DOUBLET_TOP_HZ):
    """fs, ds and the high pole fx of alpha (1 - ds (s/fs)/(1 + s/fs)) / (1 + s/fx), fitted to the
    splitter's transfer from IIN to X up to top. The pole-zero pair at fs and fs / (1 - ds)
    takes the share ds of the input away above fs."""
    freqs, response = _response(freqs, response, top)
    numerator, denominator = levy(freqs, response, 2, 1)
    roots = np.roots(denominator[::-1])
    if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)) or np.any(roots.real >= 0):
        raise FitError(f"splitter poles {roots * LEVY_SCALE_HZ} Hz are not real and in the left half-plane")
    fs, fx = sorted(float(-root.real) * LEVY_SCALE_HZ for root in roots)
    if numerator[0] <= 0 or numerator[1] <= 0:
        raise FitError(f"splitter zero from {numerator} is not in the left half-plane")
    fz = numerator[0] / numerator[1] * LEVY_SCALE_HZ
    ds = 1 - fs / fz
    if not -1 < ds < 1:
        raise FitError(f"splitter loss share {ds:.4g} outside -1..1")
    return fs, ds, fx


def split_transfer(freqs, fs, ds):
    """1 - ds (s/fs)/(1 + s/fs): the splitter's transfer over its DC gain below the X pole."""
    s = 1j * np.asarray(freqs, dtype=float) / fs
    return 1 - ds * s / (1 + s)


def highpass(freqs, response, top=HIGHPASS_TOP_HZ):
    """fa and ga of ga (s/fa)/(1 + s/fa) fitted to a response up to top."""
    freqs, response = _response(freqs, response, top)
    numerator, denominator = levy(freqs, response, 1, 1)
    if abs(numerator[0]) > HIGHPASS_DC_SHARE * abs(numerator[1]) * freqs[-1] / LEVY_SCALE_HZ:
        raise FitError(f"response does not vanish at DC ({numerator[0]:.4g})")
    if denominator[1] <= 0:
        raise FitError(f"high-pass pole from {denominator} is not in the left half-plane")
    fa = LEVY_SCALE_HZ / denominator[1]
    return fa, numerator[1] / denominator[1]


def squarer_response(step_s, iin, values):
    """isq of the model's input stages and squarer with ca = 0, and the term that ca multiplies,
    for IIN held over each step of a uniform grid and settled at the first sample.
    This follows the update of model/lusca_power.sv step for step."""
    iin = np.asarray(iin, dtype=float)
    if iin.ndim != 1 or iin.size < 2 or not np.all(np.isfinite(iin)):
        raise FitError("input is not a finite record of two or more samples")
    if not step_s > 0:
        raise FitError(f"step {step_s:g} s is not positive")
    split_decay = math.exp(-2 * math.pi * values["fs_hz"] * step_s)
    pole_decay = math.exp(-2 * math.pi * values["fp_hz"] * step_s)
    top_decay = math.exp(-2 * math.pi * values["fa_hz"] * step_s)
    ds = values["ds"]
    slow = ix = top = iin[0]
    xs, tops = np.empty_like(iin), np.empty_like(iin)
    xs[0] = tops[0] = iin[0]
    for index in range(1, iin.size):
        held = iin[index - 1]
        slow = held + (slow - held) * split_decay
        entry = held - ds * (held - slow)
        ix = entry + (ix - entry) * pole_decay
        top = ix + (top - ix) * top_decay
        xs[index], tops[index] = ix, top
    polynomial = values["a0_a"] + values["a1"] * xs + values["a2_per_a"] * xs ** 2 + values["a3_per_a2"] * xs ** 3
    swing = values["ga"] * (xs - tops)
    return polynomial + swing, -xs ** 2 * swing


def compression(measured, base, term):
    """ca of measured = base + ca term, least squares over complex tones."""
    measured, base, term = (np.atleast_1d(np.asarray(value, dtype=complex)) for value in (measured, base, term))
    if not measured.shape == base.shape == term.shape or measured.size == 0:
        raise FitError(f"tones of {measured.shape}, {base.shape} and {term.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(base)) and np.all(np.isfinite(term))):
        raise FitError("non-finite tone")
    weight = float(np.sum(np.abs(term) ** 2))
    if weight == 0:
        raise FitError("the compressed term has no tone")
    return float(np.sum((np.conj(term) * (measured - base)).real) / weight)

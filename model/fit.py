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

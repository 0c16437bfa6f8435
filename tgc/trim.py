import math

import numpy as np
from scipy.optimize import brentq

from .errors import DataError, TrimError
from .measure import line_error_db, max_abs

# GAIN LAW

TIA_M, TIA_N = 11, 3
CA_M, CA_N = 6, 2
PLATEAUS_Y = (-1.0, -0.5, 0.0, 0.5, 1.0)

CODE_MAX = 15
LOW_BASE, LOW_RANGE = 0.1, 0.2  # V at scale 1
HIGH_BASE, HIGH_RANGE = 1.45, 0.4  # V at scale 1

SCALE_BRACKET = (0.7, 1.4)
SCALE_LIMITS = (0.5, 2.0)
VC_LIMITS = (0.0, 3.6)
SCAN_POINTS = 1401


def stage_ratio(y, m, n):
    """Cout/Cin of one stage, ((m + n) + (m - n) y) / ((m + n) - (m - n) y)."""
    half_sum = (m + n) / 2
    half_difference = (m - n) / 2
    return (half_sum + half_difference * y) / (half_sum - half_difference * y)


def law_db(y):
    """Channel gain in dB relative to y = 0, for y in [-1, 1]."""
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise DataError(f"y must be numeric, got {y!r}") from None
    if not np.all(np.isfinite(y)) or np.any(np.abs(y) > 1):
        raise DataError("y must be finite and within -1 .. 1")
    ratio = stage_ratio(y, TIA_M, TIA_N) * stage_ratio(y, CA_M, CA_N)
    return 20 * np.log10(ratio)


def interval_weights():
    """dB step of each of the four intervals between the five plateaus."""
    return np.diff(law_db(np.array(PLATEAUS_Y)))


# LADDER


def _code(name, value):
    if isinstance(value, (bool, np.bool_)) or value is None:
        raise DataError(f"{name} must be an integer 0..{CODE_MAX}, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{name} must be an integer 0..{CODE_MAX}, got {value!r}") from None
    if not number.is_integer() or not 0 <= number <= CODE_MAX:
        raise DataError(f"{name} must be an integer 0..{CODE_MAX}, got {value!r}")
    return int(number)


def _number(name, value, low=-math.inf, high=math.inf):
    if isinstance(value, (bool, np.bool_)) or value is None:
        raise DataError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or not low <= number <= high:
        raise DataError(f"{name} = {value!r} is outside {low:g} .. {high:g}")
    return number


def ladder_ends(scale, code_low, code_high):
    """Low and high ladder ends in volts."""
    scale = _number("scale", scale, *SCALE_LIMITS)
    code_low = _code("code_low", code_low)
    code_high = _code("code_high", code_high)
    v_lo = scale * (LOW_BASE + code_low * LOW_RANGE / CODE_MAX)
    v_hi = scale * (HIGH_BASE + code_high * HIGH_RANGE / CODE_MAX)
    return v_lo, v_hi


def ladder_intervals(scale, code_low, code_high):
    """Start and width of the four intervals, graded by the dB steps of the law."""
    v_lo, v_hi = ladder_ends(scale, code_low, code_high)
    weights = interval_weights()
    widths = (v_hi - v_lo) * weights / weights.sum()
    starts = v_lo + np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    return starts, widths


def references(scale, code_low, code_high):
    """vref1..vref4, the centres of the intervals."""
    starts, widths = ladder_intervals(scale, code_low, code_high)
    return starts + widths / 2


def switching_fraction(u, softness=0.0):
    """Fraction of one pair at u = (VC - vref) / width, from 0 to 1.

    softness = 0 gives clip(u + 0.5, 0, 1). Above 0 the corners are
    rounded by x / (1 + |x|^p)^(1/p) with x = 2 u and p = 1 / softness,
    which keeps the value 0.5 and the slope 1 at the centre.
    """
    softness = _number("softness", softness, 0.0, 0.5)
    u = np.asarray(u, dtype=float)
    if softness == 0:
        return np.clip(u + 0.5, 0.0, 1.0)
    p = 1.0 / softness
    x = np.abs(2 * u)
    with np.errstate(over="ignore", divide="ignore"):
        inner = np.where(x <= 1, x / (1 + x**p) ** (1 / p), 1 / (x ** (-p) + 1) ** (1 / p))
    return 0.5 + 0.5 * np.sign(u) * inner


def _control_voltages(vc):
    if vc is None or isinstance(vc, (bool, np.bool_)):
        raise DataError(f"vc must be numeric, got {vc!r}")
    try:
        array = np.atleast_1d(np.asarray(vc, dtype=float))
    except (TypeError, ValueError):
        raise DataError(f"vc must be numeric, got {vc!r}") from None
    if array.size == 0 or array.ndim != 1:
        raise DataError("vc must be a number or a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise DataError("vc contains non-finite values")
    if np.any(array < VC_LIMITS[0]) or np.any(array > VC_LIMITS[1]):
        raise DataError(f"vc outside {VC_LIMITS[0]} .. {VC_LIMITS[1]} V")
    return array


def steering_y(vc, scale, code_low, code_high, softness=0.0):
    """Interpolation variable y(VC) = -1 + 0.5 * sum of the four pair fractions."""
    scalar = np.ndim(vc) == 0
    vc = _control_voltages(vc)
    starts, widths = ladder_intervals(scale, code_low, code_high)
    u = (vc[:, None] - (starts + widths / 2)) / widths
    y = -1.0 + 0.5 * switching_fraction(u, softness).sum(axis=-1)
    return float(y[0]) if scalar else y


def gain_db(vc, scale, z0_db, code_low, code_high, softness=0):
    """Model channel gain in dB at control voltage vc (z0_db is the gain at y = 0)."""
    scalar = np.ndim(vc) == 0
    z0_db = _number("z0_db", z0_db)
    y = steering_y(_control_voltages(vc), scale, code_low, code_high, softness)
    gain = z0_db + law_db(y)
    return float(gain[0]) if scalar else gain


def _relative_db(vc, scales, code_low, code_high, softness):
    # The ladder scales as a whole, so the gain depends on vc / scale only.
    starts, widths = ladder_intervals(1.0, code_low, code_high)
    normalised = np.divide.outer(np.asarray(vc, dtype=float), np.asarray(scales, dtype=float))
    u = (normalised[..., None] - (starts + widths / 2)) / widths
    return law_db(-1.0 + 0.5 * switching_fraction(u, softness).sum(axis=-1))


# TRIM PROCEDURE


def solve(g_low_db, g_high_db, vc_low=0.3, vc_high=1.5, code_low=0, code_high=15, softness=0):
    """Ladder scale and z0_db from the gains measured at vc_low and vc_high.

    The difference of the two gains depends on the scale alone and is
    solved over the bracket 0.7 to 1.4. A scale that puts vc_high past
    the high end of the ladder flattens the top, so the difference is not
    monotonic over the whole bracket. Every sign change on a fine scan is
    therefore refined, and more than one root raises as ambiguous, as does
    none (swapped or equal inputs).
    """
    g_low_db = _number("g_low_db", g_low_db)
    g_high_db = _number("g_high_db", g_high_db)
    vc_low = _number("vc_low", vc_low, *VC_LIMITS)
    vc_high = _number("vc_high", vc_high, *VC_LIMITS)
    if vc_high <= vc_low:
        raise DataError("vc_high must lie above vc_low")
    code_low = _code("code_low", code_low)
    code_high = _code("code_high", code_high)
    measured_rise = g_high_db - g_low_db

    def mismatch(scales):
        ends = _relative_db([vc_low, vc_high], scales, code_low, code_high, softness)
        return ends[1] - ends[0] - measured_rise

    scan = np.linspace(*SCALE_BRACKET, SCAN_POINTS)
    values = mismatch(scan)
    roots = [float(scan[k]) for k in np.nonzero(values == 0)[0]]
    for k in np.nonzero(values[:-1] * values[1:] < 0)[0]:
        roots.append(brentq(mismatch, scan[k], scan[k + 1], xtol=1e-14, rtol=1e-14))
    roots.sort()
    if not roots:
        raise TrimError(
            f"no ladder scale in {SCALE_BRACKET} gives a rise of {measured_rise:.3f} dB "
            "from vc_low to vc_high (swapped, equal or out-of-range gains)"
        )
    if len(roots) > 1:
        found = ", ".join(f"{root:.4f}" for root in roots)
        raise TrimError(f"the gains fit more than one ladder scale ({found})")
    scale = roots[0]

    model = gain_db([vc_low, vc_high], scale, 0.0, code_low, code_high, softness)
    z0_db = 0.5 * ((g_low_db - model[0]) + (g_high_db - model[1]))
    return scale, float(z0_db)


def choose_codes(scale, z0_db, vc_low=0.3, vc_high=1.5, span_db=34.0, softness=0):
    """The code pair whose model end gains lie closest to z0_db -/+ span_db / 2.

    All 256 pairs are tried and scored by the sum of squares of the two
    end errors. Ties go to the lower code_low, then the lower code_high.
    """
    z0_db = _number("z0_db", z0_db)
    span_db = _number("span_db", span_db, 0.0, 200.0)
    vc_low = _number("vc_low", vc_low, *VC_LIMITS)
    vc_high = _number("vc_high", vc_high, *VC_LIMITS)
    if vc_high <= vc_low:
        raise DataError("vc_high must lie above vc_low")
    targets = np.array([z0_db - span_db / 2, z0_db + span_db / 2])

    best = None
    for code_low in range(CODE_MAX + 1):
        for code_high in range(CODE_MAX + 1):
            ends = gain_db([vc_low, vc_high], scale, z0_db, code_low, code_high, softness)
            score = float(np.sum((ends - targets) ** 2))
            if best is None or score < best[0] - 1e-12:
                best = (score, code_low, code_high)
    return best[1], best[2]


def trim(
    g_low_db,
    g_high_db,
    vc_low=0.3,
    vc_high=1.5,
    code_low=0,
    code_high=15,
    span_db=34.0,
    softness=0,
    error_points=25,
):
    """Production trim from the two gains measured on the ladder (code_low, code_high).

    Returns scale, z0_db, the chosen code_low and code_high, and the model's
    prediction for them: gain_low_db and gain_high_db at vc_low and
    vc_high, span_db, and error_db, the largest deviation from the line
    through the end points over error_points equally spaced VC points.
    """
    error_points = _number("error_points", error_points, 3, 10000)
    if not error_points.is_integer():
        raise DataError("error_points must be a whole number")
    scale, z0_db = solve(g_low_db, g_high_db, vc_low, vc_high, code_low, code_high, softness)
    chosen_low, chosen_high = choose_codes(scale, z0_db, vc_low, vc_high, span_db, softness)
    vc = np.linspace(vc_low, vc_high, int(error_points))
    gains = gain_db(vc, scale, z0_db, chosen_low, chosen_high, softness)
    return {
        "scale": scale,
        "z0_db": z0_db,
        "code_low": chosen_low,
        "code_high": chosen_high,
        "gain_low_db": float(gains[0]),
        "gain_high_db": float(gains[-1]),
        "span_db": float(gains[-1] - gains[0]),
        "error_db": max_abs(line_error_db(vc, gains)),
    }

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .errors import DataError, TrimError
from .measure import line_error_db, max_abs

# GAIN LAW

TIA_M, TIA_N = 11, 3
CA_M, CA_N = 6, 2

CODE_MAX = 15
LOW_BASE, LOW_RANGE = 0.02, 0.30  # V at scale 1
HIGH_BASE, HIGH_RANGE = 1.40, 0.70  # V at scale 1

# Staggered steering law. Both stages have four intervals graded outer :
# inner = 1.06 : 1, and the CA's start half an outer interval above the
# TIA's, so each CA transition falls between two TIA transitions and the two
# stages' interval waves cancel at their fundamental. The TIA's intervals run
# from the low end, the CA's up to the high end.
INTERVAL_WEIGHTS = np.array([1.06, 1.0, 1.0, 1.06])
CA_SHIFT = INTERVAL_WEIGHTS[0] / 2
LADDER_UNITS = INTERVAL_WEIGHTS.sum() + CA_SHIFT

# Transition shapes (softness, stretch, offset) of the TIA and the CA: corners
# rounded by softness, each transition stretch times as wide as its interval
# and its centre offset from the reference by offset interval widths. Fitted
# to the channel's 10 MHz gain at tt by fit_channel_shape (trim testbench).
SHAPE = ((0.185, 1.438, -0.016), (0.344, 1.012, 0.106))
IDEAL = (0.0, 1.0, 0.0)

SCALE_BRACKET = (0.7, 1.4)
SCALE_LIMITS = (0.5, 2.0)
VC_LIMITS = (0.0, 3.6)
SCAN_POINTS = 1401


def stage_ratio(y, m, n):
    """Cout/Cin of one stage, ((m + n) + (m - n) y) / ((m + n) - (m - n) y)."""
    half_sum = (m + n) / 2
    half_difference = (m - n) / 2
    return (half_sum + half_difference * y) / (half_sum - half_difference * y)


def _interpolation(name, y):
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise DataError(f"{name} must be numeric, got {y!r}") from None
    if not np.all(np.isfinite(y)) or np.any(np.abs(y) > 1):
        raise DataError(f"{name} must be finite and within -1 .. 1")
    return y


def law_db(y_tia, y_ca=None):
    """Channel gain in dB relative to y = 0 in both stages, for y in [-1, 1].

    Without y_ca both stages take y_tia.
    """
    y_tia = _interpolation("y_tia", y_tia)
    y_ca = y_tia if y_ca is None else _interpolation("y_ca", y_ca)
    return 20 * np.log10(stage_ratio(y_tia, TIA_M, TIA_N) * stage_ratio(y_ca, CA_M, CA_N))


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


def stage_intervals(v_lo, v_hi):
    """Starts and widths of the TIA's and the CA's four intervals on the ladder v_lo .. v_hi."""
    v_lo = _number("v_lo", v_lo)
    v_hi = _number("v_hi", v_hi)
    if v_hi <= v_lo:
        raise DataError("the ladder's high end must lie above its low end")
    unit = (v_hi - v_lo) / LADDER_UNITS
    widths = unit * INTERVAL_WEIGHTS
    tia_starts = v_lo + np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    return (tia_starts, widths), (tia_starts + unit * CA_SHIFT, widths.copy())


def ladder_intervals(scale, code_low, code_high):
    """stage_intervals of the ladder that scale and the two codes give."""
    return stage_intervals(*ladder_ends(scale, code_low, code_high))


def tap_fractions():
    """The TIA's and the CA's references as fractions of the ladder span (the interval centres)."""
    (tia_starts, widths), (ca_starts, _) = stage_intervals(0.0, 1.0)
    return tia_starts + widths / 2, ca_starts + widths / 2


def references(scale, code_low, code_high):
    """vref1..vref4 of the TIA and of the CA, the centres of their intervals."""
    (tia_starts, tia_widths), (ca_starts, ca_widths) = ladder_intervals(scale, code_low, code_high)
    return tia_starts + tia_widths / 2, ca_starts + ca_widths / 2


# TRANSITION SHAPE


def switching_fraction(u, softness=0.0, stretch=1.0):
    """Fraction of one pair at u = (VC - vref) / width, from 0 to 1.

    softness = 0 and stretch = 1 give clip(u + 0.5, 0, 1). stretch widens the
    transition about its centre. Above 0, softness rounds the corners by
    x / (1 + |x|^p)^(1/p) with x = 2 u / stretch and p = 1 / softness, which
    keeps the value 0.5 and the slope 1 / stretch at the centre.
    """
    softness = _number("softness", softness, 0.0, 0.5)
    stretch = _number("stretch", stretch, 0.5, 3.0)
    u = np.asarray(u, dtype=float) / stretch
    if softness == 0:
        return np.clip(u + 0.5, 0.0, 1.0)
    p = 1.0 / softness
    x = np.abs(2 * u)
    with np.errstate(over="ignore", divide="ignore"):
        inner = np.where(x <= 1, x / (1 + x**p) ** (1 / p), 1 / (x ** (-p) + 1) ** (1 / p))
    return 0.5 + 0.5 * np.sign(u) * inner


SHAPE_LIMITS = ((0.0, 0.5), (0.5, 3.0), (-0.5, 0.5))


def stage_shapes(shape):
    """The (softness, stretch, offset) of the TIA and of the CA; a single triple serves both stages."""
    try:
        array = np.asarray(shape, dtype=float)
    except (TypeError, ValueError):
        raise DataError(f"a shape is (softness, stretch, offset) or a (TIA, CA) pair of them, got {shape!r}") from None
    if array.shape == (3,):
        array = np.array([array, array])
    if array.shape != (2, 3):
        raise DataError(f"a shape is (softness, stretch, offset) or a (TIA, CA) pair of them, got {shape!r}")
    names = ("softness", "stretch", "offset")
    return tuple(tuple(_number(name, value, *limits) for name, value, limits in zip(names, row, SHAPE_LIMITS))
                 for row in array)


def tail(softness=0.0, stretch=1.0, level=0.05):
    """How far, in interval widths, a transition reaches past its interval before it is within level of its plateau."""
    level = _number("level", level, 1e-6, 0.4)
    edge = -0.5 - brentq(lambda u: switching_fraction(u, softness, stretch) - level, -50.0, 0.0, xtol=1e-12)
    return max(edge, 0.0)


def fit_shape(u, share):
    """softness and stretch of the shape that fits a measured share against u = (VC - vref) / width.

    Least squares over a grid refined once; u and share are equal-length
    arrays with at least eight finite points that reach both plateaus.
    """
    try:
        u = np.asarray(u, dtype=float)
        share = np.asarray(share, dtype=float)
    except (TypeError, ValueError):
        raise DataError("u and share must be numeric") from None
    if u.ndim != 1 or u.shape != share.shape or u.size < 8:
        raise DataError("u and share must be 1-D arrays of the same length, at least 8 points")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(share))):
        raise DataError("u and share must be finite")
    if share.min() > 0.1 or share.max() < 0.9:
        raise DataError("the share must reach both plateaus (below 0.1 and above 0.9)")

    def residual(softness, stretch):
        return float(np.sum((switching_fraction(u, softness, stretch) - share) ** 2))

    softness_grid, stretch_grid = np.linspace(0.0, 0.5, 51), np.linspace(0.5, 3.0, 126)
    best = min((residual(s, t), s, t) for s in softness_grid for t in stretch_grid)
    fine_soft = np.clip(best[1] + np.linspace(-0.01, 0.01, 21), 0.0, 0.5)
    fine_stretch = np.clip(best[2] + np.linspace(-0.02, 0.02, 41), 0.5, 3.0)
    best = min((residual(s, t), s, t) for s in fine_soft for t in fine_stretch)
    return float(best[1]), float(best[2])


def fit_channel_shape(vc, gains_db, scale, code_low, code_high, start=SHAPE):
    """z0_db and the (TIA, CA) shape that fit a measured channel gain sweep on a known ladder.

    Least squares over z0_db and the six shape values within SHAPE_LIMITS.
    Returns z0_db, the shape and the rms residual in dB.
    """
    vc = _control_voltages(vc)
    try:
        gains_db = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError):
        raise DataError("gains_db must be numeric") from None
    if gains_db.shape != vc.shape or vc.size < 10:
        raise DataError("vc and gains_db must be 1-D arrays of the same length, at least 10 points")
    if not np.all(np.isfinite(gains_db)):
        raise DataError("gains_db must be finite")
    start = np.ravel(stage_shapes(start))
    limits = np.array(SHAPE_LIMITS * 2)

    def residual(values):
        return gain_db(vc, scale, values[0], code_low, code_high, values[1:].reshape(2, 3)) - gains_db

    first = np.concatenate(([np.mean(gains_db)], start))
    first[0] -= np.mean(residual(first))
    lower = np.concatenate(([-np.inf], limits[:, 0]))
    upper = np.concatenate(([np.inf], limits[:, 1]))
    result = least_squares(residual, np.clip(first, lower + 1e-9, upper - 1e-9), bounds=(lower, upper), max_nfev=2000)
    if not result.success:
        raise TrimError(f"the shape fit did not converge: {result.message}")
    shape = tuple(tuple(float(value) for value in row) for row in result.x[1:].reshape(2, 3))
    return float(result.x[0]), shape, float(np.sqrt(np.mean(result.fun**2)))


# STEERING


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


def _stage_y(vc, starts, widths, softness, stretch, offset):
    u = (vc[..., None] - (starts + widths / 2)) / widths - offset
    return -1.0 + 0.5 * switching_fraction(u, softness, stretch).sum(axis=-1)


def steering_y(vc, scale, code_low, code_high, shape=IDEAL):
    """Interpolation variables (y_tia, y_ca), each -1 + 0.5 * the sum of its stage's four pair fractions."""
    scalar = np.ndim(vc) == 0
    vc = _control_voltages(vc)
    tia, ca = ladder_intervals(scale, code_low, code_high)
    tia_shape, ca_shape = stage_shapes(shape)
    y_tia = _stage_y(vc, *tia, *tia_shape)
    y_ca = _stage_y(vc, *ca, *ca_shape)
    return (float(y_tia[0]), float(y_ca[0])) if scalar else (y_tia, y_ca)


def gain_db(vc, scale, z0_db, code_low, code_high, shape=IDEAL):
    """Model channel gain in dB at control voltage vc (z0_db is the gain at y = 0 in both stages)."""
    scalar = np.ndim(vc) == 0
    z0_db = _number("z0_db", z0_db)
    y_tia, y_ca = steering_y(_control_voltages(vc), scale, code_low, code_high, shape)
    gain = z0_db + law_db(y_tia, y_ca)
    return float(gain[0]) if scalar else gain


def _relative_db(vc, scales, code_low, code_high, shape):
    # The ladder scales as a whole, so the gain depends on vc / scale only.
    tia, ca = ladder_intervals(1.0, code_low, code_high)
    tia_shape, ca_shape = stage_shapes(shape)
    normalised = np.divide.outer(np.asarray(vc, dtype=float), np.asarray(scales, dtype=float))
    return law_db(_stage_y(normalised, *tia, *tia_shape), _stage_y(normalised, *ca, *ca_shape))


# TRIM PROCEDURE

# The 30 dB limit plus the 0.5 dB that the span loses from 27 to 85 C
SPAN_FLOOR_DB = 30.5


def solve(g_low_db, g_high_db, vc_low=0.3, vc_high=1.5, code_low=0, code_high=15, shape=SHAPE):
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
    stage_shapes(shape)
    measured_rise = g_high_db - g_low_db

    def mismatch(scales):
        ends = _relative_db([vc_low, vc_high], scales, code_low, code_high, shape)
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

    model = gain_db([vc_low, vc_high], scale, 0.0, code_low, code_high, shape)
    z0_db = 0.5 * ((g_low_db - model[0]) + (g_high_db - model[1]))
    return scale, float(z0_db)


def code_table(scale, z0_db, vc_low=0.3, vc_high=1.5, shape=SHAPE, error_points=25):
    """Model span, gain error and reach of every code pair, each a 16 x 16 array indexed [code_low, code_high].

    A pair reaches when both judged ends lie at least one transition tail
    inside its ladder ends, clear of the curved start of the first TIA
    transition and the curved end of the last CA transition.
    """
    z0_db = _number("z0_db", z0_db)
    vc_low = _number("vc_low", vc_low, *VC_LIMITS)
    vc_high = _number("vc_high", vc_high, *VC_LIMITS)
    if vc_high <= vc_low:
        raise DataError("vc_high must lie above vc_low")
    error_points = _number("error_points", error_points, 3, 10000)
    if not error_points.is_integer():
        raise DataError("error_points must be a whole number")
    vc = np.linspace(vc_low, vc_high, int(error_points))
    tia_shape, ca_shape = stage_shapes(shape)
    # an offset moves the transition, and with it the reach of its tail
    reach_low = tail(*tia_shape[:2]) - tia_shape[2]
    reach_high = tail(*ca_shape[:2]) + ca_shape[2]
    size = CODE_MAX + 1
    spans, errors = np.zeros((size, size)), np.zeros((size, size))
    reaches = np.zeros((size, size), dtype=bool)
    for code_low in range(size):
        for code_high in range(size):
            (_, tia_widths), (_, ca_widths) = ladder_intervals(scale, code_low, code_high)
            v_lo, v_hi = ladder_ends(scale, code_low, code_high)
            gains = gain_db(vc, scale, z0_db, code_low, code_high, shape)
            spans[code_low, code_high] = gains[-1] - gains[0]
            errors[code_low, code_high] = max_abs(line_error_db(vc, gains))
            reaches[code_low, code_high] = (v_lo + reach_low * tia_widths[0] <= vc_low
                                            and v_hi - reach_high * ca_widths[-1] >= vc_high)
    return spans, errors, reaches


def code_steps(spans):
    """Largest span change of one step of either code from each pair."""
    steps = np.zeros_like(spans)
    for axis in (0, 1):
        difference = np.abs(np.diff(spans, axis=axis))
        pad = [(0, 0), (0, 0)]
        pad[axis] = (1, 0)
        steps = np.maximum(steps, np.pad(difference, pad))
        pad[axis] = (0, 1)
        steps = np.maximum(steps, np.pad(difference, pad))
    return steps


def choose_codes(scale, z0_db, vc_low=0.3, vc_high=1.5, span_db=SPAN_FLOOR_DB, shape=SHAPE, error_points=25):
    """The reaching code pair with the least model gain error whose span clears span_db by one code step.

    Ties go to the lower code_low, then the lower code_high.
    """
    span_db = _number("span_db", span_db, 0.0, 200.0)
    spans, errors, reaches = code_table(scale, z0_db, vc_low, vc_high, shape, error_points)
    allowed = reaches & (spans >= span_db + code_steps(spans))
    if not allowed.any():
        raise TrimError(f"no code pair reaches past both judged ends with a span of {span_db:g} dB and one code step")
    best = None
    for code_low, code_high in zip(*np.nonzero(allowed)):
        score = errors[code_low, code_high]
        if best is None or score < best[0] - 1e-12:
            best = (score, int(code_low), int(code_high))
    return best[1], best[2]


def trim(
    g_low_db,
    g_high_db,
    vc_low=0.3,
    vc_high=1.5,
    code_low=0,
    code_high=15,
    span_db=SPAN_FLOOR_DB,
    shape=SHAPE,
    error_points=25,
):
    """Production trim from the two gains measured on the ladder (code_low, code_high).

    Returns scale, z0_db, the chosen code_low and code_high, and the model's
    prediction for them: gain_low_db and gain_high_db at vc_low and
    vc_high, span_db, and error_db, the largest deviation from the line
    through the end points over error_points equally spaced VC points.
    """
    scale, z0_db = solve(g_low_db, g_high_db, vc_low, vc_high, code_low, code_high, shape)
    chosen_low, chosen_high = choose_codes(scale, z0_db, vc_low, vc_high, span_db, shape, error_points)
    vc = np.linspace(vc_low, vc_high, int(error_points))
    gains = gain_db(vc, scale, z0_db, chosen_low, chosen_high, shape)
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

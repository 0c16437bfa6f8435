import math

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import DataError, MeasurementError

# INPUT CHECKS


def _vector(name, values, complex_ok=False, min_length=2):
    if values is None:
        raise DataError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise DataError(f"{name} is not an array: {error}") from None
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise DataError(f"{name} is not numeric")
    if array.ndim != 1:
        raise DataError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise DataError(f"{name} needs at least {min_length} points, got {array.size}")
    if array.dtype.kind == "c":
        if not complex_ok:
            raise DataError(f"{name} must be real")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise DataError(f"{name} contains non-finite values")
    return array


def _scalar(name, value, positive=False):
    if value is None:
        raise DataError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)):
        raise DataError(f"{name} must be a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise DataError(f"{name} is not finite")
    if positive and number <= 0:
        raise DataError(f"{name} must be positive, got {number}")
    return number


def _increasing(name, x):
    if np.any(np.diff(x) <= 0):
        raise DataError(f"{name} must be strictly increasing")


def _same_length(names, *arrays):
    if len({array.size for array in arrays}) != 1:
        sizes = ", ".join(f"{n}={a.size}" for n, a in zip(names, arrays))
        raise DataError(f"length mismatch: {sizes}")


# BASICS


def value_at(x, y, x0):
    """Linear interpolation of y(x) at x0 (x strictly increasing, y real or complex)."""
    x = _vector("x", x)
    y = _vector("y", y, complex_ok=True)
    _same_length(("x", "y"), x, y)
    _increasing("x", x)
    x0 = _scalar("x0", x0)
    if x0 < x[0] or x0 > x[-1]:
        raise MeasurementError(f"x0 = {x0:g} lies outside the data ({x[0]:g} to {x[-1]:g})")
    return np.interp(x0, x, y)


def db(h):
    """20 log10 |h| of a number or an array; zero or non-finite input raises."""
    scalar = np.ndim(h) == 0
    values = _vector("h", np.atleast_1d(h) if scalar else h, complex_ok=True, min_length=1)
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasurementError("db of zero")
    result = 20 * np.log10(magnitude)
    return float(result[0]) if scalar else result


# FREQUENCY RESPONSE


def _log_frequency(freq):
    freq = _vector("freq", freq)
    _increasing("freq", freq)
    if freq[0] <= 0:
        raise DataError("freq must be positive")
    return freq


def _first_fall(log_f, gain, target):
    """Log frequency where the points first fall to target, interpolated in log f and dB."""
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        return None
    k = below[0]
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1])


def bandwidth_3db(freq, h, ref_freq=1e6):
    """First frequency above ref_freq where |h| is 3.0 dB below |h(ref_freq)|.

    The reference and the crossing are interpolated linearly in log
    frequency and dB. The drop is exactly 3.0 dB (not 3.01 dB).
    """
    freq = _log_frequency(freq)
    h = _vector("h", h, complex_ok=True)
    _same_length(("freq", "h"), freq, h)
    ref_freq = _scalar("ref_freq", ref_freq, positive=True)
    if ref_freq < freq[0] or ref_freq >= freq[-1]:
        raise MeasurementError(f"ref_freq {ref_freq:g} Hz lies outside the sweep")
    log_f = np.log10(freq)
    gain = db(h)
    log_ref = math.log10(ref_freq)
    target = np.interp(log_ref, log_f, gain) - 3.0

    above = np.nonzero(freq > ref_freq)[0]
    points_f = np.concatenate(([log_ref], log_f[above]))
    points_g = np.concatenate(([target + 3.0], gain[above]))
    crossing = _first_fall(points_f, points_g, target)
    if crossing is None:
        raise MeasurementError(f"|h| never falls 3 dB below its {ref_freq:g} Hz value")
    return float(10**crossing)


def bandwidth_peak(freq, h):
    """First frequency above the passband peak where |h| is 3.0 dB below the peak.

    The peak is the largest sampled |h|, so a sharp resonance needs a sweep
    dense enough to catch its top. The crossing is interpolated as in
    bandwidth_3db, which reads high wherever |h(ref_freq)| sits below the
    peak.
    """
    freq = _log_frequency(freq)
    h = _vector("h", h, complex_ok=True)
    _same_length(("freq", "h"), freq, h)
    gain = db(h)
    top = int(np.argmax(gain))
    crossing = _first_fall(np.log10(freq[top:]), gain[top:], gain[top] - 3.0)
    if crossing is None:
        raise MeasurementError(f"|h| never falls 3 dB below its peak at {freq[top]:g} Hz within the sweep")
    return float(10**crossing)


# LOOP GAIN


def _run_vectors(run, label, node, probe):
    if isinstance(run, dict):
        voltage_key = f"v({node})"
        current_keys = (f"i({probe})", f"{probe}#branch")
        if voltage_key not in run:
            raise DataError(f"{label}: no vector {voltage_key!r}")
        current_key = next((key for key in current_keys if key in run), None)
        if current_key is None:
            raise DataError(f"{label}: no vector {current_keys[0]!r}")
        return run[voltage_key], run[current_key], run.get("frequency")
    try:
        voltage, current = run
    except (TypeError, ValueError):
        raise DataError(f"{label} must be a dict or a (v_x, i_probe) pair") from None
    return voltage, current, None


def tian_loop_gain(v_run, i_run, node="x", probe="vprobe"):
    """Loop gain T(f) from Tian's double injection (Tian et al., 2001).

    Probe convention in the deck: the loop wire is cut between node x (the
    driving side, where the feedback returns) and node y (the loaded side,
    the amplifier input), and

        vprobe x y dc 0 ac {1 in run 1, 0 in run 2}
        iprobe 0 x dc 0 ac {0 in run 1, 1 in run 2}

    so the voltage source has its positive terminal at x and the current
    source pushes current into x. Run 1 (voltage injection) and run 2
    (current injection) each save v(x) and i(vprobe), ngspice's current
    into the positive terminal, from x through the source to y.

    Each run is a dict from read_wrdata (keys 'v(x)' and 'i(vprobe)', or
    '<probe>#branch', for the given node and probe names; the 'frequency'
    vectors must agree if both are there) or a (v_x, i_probe) pair.

    With A = i(vprobe) and B = v(x) of run 1, C = i(vprobe) and D = v(x) of
    run 2, D_T = 2 (A D - B C) + B + C and T = D_T / (1 - D_T), the same as
    T = -1 / (1 - 1 / D_T). T is positive real at low frequency for a
    negative-feedback loop with DC gain, the closed loop is 1 / (1 + T),
    and T does not depend on the impedances on either side of the cut.
    """
    v_x1, i_1, freq_1 = _run_vectors(v_run, "v_run", node, probe)
    v_x2, i_2, freq_2 = _run_vectors(i_run, "i_run", node, probe)
    v_x1 = _vector("v_run v(x)", v_x1, complex_ok=True, min_length=1)
    i_1 = _vector("v_run i(probe)", i_1, complex_ok=True, min_length=1)
    v_x2 = _vector("i_run v(x)", v_x2, complex_ok=True, min_length=1)
    i_2 = _vector("i_run i(probe)", i_2, complex_ok=True, min_length=1)
    _same_length(("v_run v", "v_run i", "i_run v", "i_run i"), v_x1, i_1, v_x2, i_2)
    if freq_1 is not None and freq_2 is not None:
        freq_1 = np.real(np.asarray(freq_1))
        freq_2 = np.real(np.asarray(freq_2))
        if freq_1.shape != freq_2.shape or not np.allclose(freq_1, freq_2, rtol=1e-9, atol=0):
            raise DataError("the two runs have different frequency points")
    if not np.any(v_x1) or not np.any(i_2):
        raise MeasurementError("a probe run is all zero; check the probe sources' ac values")

    double_injection = 2 * (i_1 * v_x2 - v_x1 * i_2) + v_x1 + i_2
    denominator = 1 - double_injection
    if np.any(denominator == 0):
        raise MeasurementError("loop gain is infinite at some frequency")
    return double_injection / denominator


def phase_margins(freq, T):
    """Every unity-gain crossing of |T| as (frequency, margin in degrees).

    Downward and upward crossings are both listed, in frequency order.
    |T| is interpolated linearly in log frequency and dB, arg T linearly
    in log frequency along the shorter way between neighbouring points,
    and the margin is 180 - |arg T| with arg T wrapped to (-180, 180].
    A point exactly at 0 dB counts as above unity.
    """
    freq = _log_frequency(freq)
    T = _vector("T", T, complex_ok=True)
    _same_length(("freq", "T"), freq, T)
    gain = db(T)
    log_f = np.log10(freq)
    phase = np.degrees(np.angle(T))
    above = gain >= 0

    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = gain[k] / (gain[k] - gain[k + 1])
        frequency = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        step = (phase[k + 1] - phase[k] + 180.0) % 360.0 - 180.0
        angle = phase[k] + fraction * step
        angle = 180.0 - (180.0 - angle) % 360.0
        crossings.append((float(frequency), float(180.0 - abs(angle))))
    if not crossings:
        raise MeasurementError("|T| never crosses unity within the sweep")
    return crossings


def least_margin(freq, T):
    """The smallest phase margin in degrees over every unity-gain crossing."""
    return min(margin for _, margin in phase_margins(freq, T))


def encirclements(freq, T, max_step_deg=20.0, end_deg=10.0, min_distance=0.05):
    """Net clockwise encirclements N of -1 by T(j omega), omega from -inf to +inf.

    T is sampled at positive frequencies and mirrored by conjugation. The
    curve is closed at zero and at infinite frequency by the straight segment
    between T and its conjugate, so 1 + T at both ends must lie within
    end_deg of the real axis (T real there, or small). The count is then
    Z = N + P, with Z the closed-loop right-half-plane poles and P those of T.

    Raises DataError rather than count when arg(1 + T) moves more than
    max_step_deg between neighbouring samples, when the sampled curve comes
    closer than min_distance to -1, or when an end does not close.
    """
    freq = _log_frequency(freq)
    T = _vector("T", T, complex_ok=True)
    _same_length(("freq", "T"), freq, T)
    max_step_deg = _scalar("max_step_deg", max_step_deg, positive=True)
    end_deg = _scalar("end_deg", end_deg, positive=True)
    min_distance = _scalar("min_distance", min_distance, positive=True)
    F = 1 + T

    # closest approach of each chord to the origin
    start, stop = F[:-1], F[1:]
    chord = stop - start
    length = np.abs(chord) ** 2
    along = np.clip(-np.real(start * np.conj(chord)) / np.where(length > 0, length, 1), 0, 1)
    nearest = np.abs(start + along * chord)
    k = int(np.argmin(nearest))
    if nearest[k] < min_distance:
        raise DataError(f"T passes {nearest[k]:.3g} from -1 near {freq[k]:.4g} Hz, "
                        f"closer than {min_distance:g}, so the count is uncertain")

    step = np.degrees(np.angle(stop / start))
    k = int(np.argmax(np.abs(step)))
    if abs(step[k]) > max_step_deg:
        raise DataError(f"arg(1 + T) moves {step[k]:.1f} deg between {freq[k]:.4g} and {freq[k + 1]:.4g} Hz, "
                        f"more than {max_step_deg:g} deg, so the sweep is too coarse to count")

    ends = (np.degrees(np.angle(F[[0, -1]])) + 90.0) % 180.0 - 90.0
    for end, where, angle in zip(("lowest", "highest"), freq[[0, -1]], ends):
        if abs(angle) > end_deg:
            raise DataError(f"1 + T at the {end} frequency ({where:.4g} Hz) lies {angle:.1f} deg off "
                            f"the real axis, more than {end_deg:g} deg, so the curve does not close")

    # both half curves, the segment at zero and the one at infinity
    turn = 2 * np.sum(step) + 2 * ends[0] - 2 * ends[1]
    counterclockwise = turn / 360.0
    count = round(counterclockwise)
    if abs(counterclockwise - count) > 1e-6:
        raise DataError(f"the closed curve turns {turn:.6g} deg, not a whole number of turns")
    return -int(count)


# TRANSIENTS


def uniform(t, v, dt):
    """Resample v(t) linearly onto t[0], t[0] + dt, ... up to t[-1]; returns (t, v)."""
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(("t", "v"), t, v)
    _increasing("t", t)
    dt = _scalar("dt", dt, positive=True)
    span = t[-1] - t[0]
    if dt > span:
        raise DataError(f"dt = {dt:g} exceeds the data span {span:g}")
    count = int(math.floor(span / dt * (1 + 1e-12))) + 1
    grid = t[0] + dt * np.arange(count)
    grid[-1] = min(grid[-1], t[-1])
    return grid, np.interp(grid, t, v)


def envelope(t, v, f0, periods=1, points_per_period=64):
    """Amplitude envelope of a tone at f0 by I/Q demodulation; returns (t_env, amp).

    v is resampled by a cubic spline to points_per_period samples a period,
    multiplied by cos and sin of 2 pi f0 t, and averaged by a sliding
    window of exactly `periods` whole periods, which removes the 2 f0
    product exactly for a steady tone. amp = 2 |I + jQ|, so a steady tone
    of amplitude A gives A. Each point is placed at the centre of its
    window, so there is no lag in time, but the envelope reacts half a
    window (periods / (2 f0)) after the signal does. On an exponential
    decay with rate a the window average reads high by sinh(x) / x with
    x = a periods / (2 f0), negligible for receive-window decays.
    """
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(("t", "v"), t, v)
    _increasing("t", t)
    f0 = _scalar("f0", f0, positive=True)
    grid, samples, window = _periodic_samples(t, v, f0, periods, points_per_period)

    # demodulate
    phase = 2 * np.pi * f0 * (grid - t[0])
    centres, mean = _sliding_mean(grid, samples * np.exp(-1j * phase), window)
    return centres, 2 * np.abs(mean)


def _periodic_samples(t, v, f0, periods, points_per_period):
    """v resampled by a cubic spline onto points_per_period samples a period of f0.

    Returns the grid, the samples and the number of samples in `periods` periods.
    """
    if int(periods) != periods or periods < 1:
        raise DataError(f"periods must be a whole number of at least 1, got {periods!r}")
    if int(points_per_period) != points_per_period or points_per_period < 8:
        raise DataError("points_per_period must be a whole number of at least 8")
    periods = int(periods)
    points_per_period = int(points_per_period)

    dt = 1.0 / (f0 * points_per_period)
    window = periods * points_per_period
    count = int(math.floor((t[-1] - t[0]) / dt * (1 + 1e-12))) + 1
    if count < window + 1:
        raise MeasurementError(f"data spans less than {periods} period(s) of {f0:g} Hz")
    grid = t[0] + dt * np.arange(count)
    grid[-1] = min(grid[-1], t[-1])
    return grid, CubicSpline(t, v)(grid), window


def _sliding_mean(grid, samples, window):
    """Mean over every run of `window` samples, placed at the centre of its run."""
    cumulative = np.concatenate(([0], np.cumsum(samples)))
    mean = (cumulative[window:] - cumulative[:-window]) / window
    centres = grid[: mean.size] + (window - 1) * (grid[1] - grid[0]) / 2
    return centres, mean


def baseline_step(t, v, f0, cycles=20):
    """Largest step in the baseline under a tone at f0; returns (t_step, step).

    The baseline is the mean of v over each whole period from t[0], taken
    from the integral of a cubic spline through the samples. Each period's
    mean is compared with the median of the `cycles` periods before it, and
    the difference of largest magnitude is returned with its sign, together
    with the middle of its period. The median looks back rather than around
    the period, because a centred median follows a lasting step and would
    read it as zero. A lasting step reads the same for about cycles / 2
    periods, so the time is that of the first period of the run that reaches
    half the largest difference. A steady drift at rate r reads as
    r (cycles + 1) / (2 f0). The first `cycles` periods only serve as reference.
    """
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(("t", "v"), t, v)
    _increasing("t", t)
    f0 = _scalar("f0", f0, positive=True)
    if isinstance(cycles, (bool, np.bool_)) or int(cycles) != cycles or cycles < 1:
        raise DataError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    cycles = int(cycles)

    period = 1.0 / f0
    count = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if count < cycles + 1:
        raise DataError(f"data spans {count} whole period(s) of {f0:g} Hz, "
                        f"fewer than the {cycles + 1} that one comparison needs")
    edges = t[0] + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    integral = CubicSpline(t, v).antiderivative()(edges)
    means = np.diff(integral) / np.diff(edges)

    # each period against the periods before it
    history = np.lib.stride_tricks.sliding_window_view(means[:-1], cycles)
    steps = means[cycles:] - np.median(history, axis=1)
    k = int(np.argmax(np.abs(steps)))
    first = k
    while first > 0 and steps[first - 1] * steps[k] > 0 and abs(steps[first - 1]) >= abs(steps[k]) / 2:
        first -= 1
    return float(edges[cycles + first] + period / 2), float(steps[k])


# LINE ERROR AND SETTLING


def line_error_db(x, g_db):
    """Deviation of g_db from the straight line through its first and last points."""
    x = _vector("x", x, min_length=3)
    g_db = _vector("g_db", g_db, min_length=3)
    _same_length(("x", "g_db"), x, g_db)
    _increasing("x", x)
    line = g_db[0] + (g_db[-1] - g_db[0]) * (x - x[0]) / (x[-1] - x[0])
    return g_db - line


def cycle_mean(t, v, f0, points_per_period=64):
    """Mean of v over a sliding window of exactly one period of f0; returns (t_mean, mean).

    v is resampled as in envelope, and each mean is placed at the centre of
    its window, so a steady tone at f0 leaves only the level it rides on.
    """
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(("t", "v"), t, v)
    _increasing("t", t)
    f0 = _scalar("f0", f0, positive=True)
    grid, samples, window = _periodic_samples(t, v, f0, 1, points_per_period)
    return _sliding_mean(grid, samples, window)


def largest_offset(t, signals, reference, f0):
    """The largest distance of any signal from reference, both taken as cycle means at f0.

    signals maps names to waveforms on the time points t. Returns the
    signed offset (signal less reference) of largest magnitude, the time
    of its window centre and the name of its signal.
    """
    if not isinstance(signals, dict) or not signals:
        raise DataError("signals must be a non-empty dict of waveforms")
    t = _vector("t", t)
    reference = _vector("reference", reference)
    _same_length(("t", "reference"), t, reference)
    worst = None
    for name, values in signals.items():
        values = _vector(f"signal {name}", values)
        _same_length(("t", f"signal {name}"), t, values)
        centres, offset = cycle_mean(t, values - reference, f0)
        k = int(np.argmax(np.abs(offset)))
        if worst is None or abs(offset[k]) > abs(worst[0]):
            worst = (float(offset[k]), float(centres[k]), name)
    return worst


def max_abs(err):
    """The largest |value| of err, as a float."""
    err = _vector("err", err, min_length=1)
    return float(np.max(np.abs(err)))


def settle_time(t, x, tol, t_start, final=None, allow_zero=False):
    """Time from t_start until x stays within tol of final to the end of the data.

    final defaults to the last value of x. The moment x last enters the
    band is interpolated linearly between samples. Raises if x is outside
    the band at the end, and, unless allow_zero is set, if x never leaves
    the band after t_start, because a signal that never moves usually
    means the wrong node.
    """
    t = _vector("t", t)
    x = _vector("x", x)
    _same_length(("t", "x"), t, x)
    _increasing("t", t)
    tol = _scalar("tol", tol, positive=True)
    t_start = _scalar("t_start", t_start)
    if t_start < t[0] or t_start >= t[-1]:
        raise MeasurementError(f"t_start = {t_start:g} lies outside the data")
    final = x[-1] if final is None else _scalar("final", final)

    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    deviation = np.concatenate(([np.interp(t_start, t, x)], x[later])) - final
    outside = np.abs(deviation) > tol
    if outside[-1]:
        raise MeasurementError(
            f"x ends {deviation[-1]:+.4g} from final, outside tol {tol:g}: never settles"
        )
    if not np.any(outside):
        if allow_zero:
            return 0.0
        raise MeasurementError("x never leaves the tolerance band after t_start")
    k = np.nonzero(outside)[0][-1]
    edge = math.copysign(tol, deviation[k])
    fraction = (edge - deviation[k]) / (deviation[k + 1] - deviation[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t_start)

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from tgc import DataError, MeasurementError
from tgc.measure import (
    bandwidth_3db,
    bandwidth_peak,
    baseline_step,
    cycle_mean,
    db,
    encirclements,
    envelope,
    largest_offset,
    least_margin,
    line_error_db,
    max_abs,
    phase_margins,
    settle_time,
    tian_loop_gain,
    uniform,
    value_at,
)
from tgc.spice import read_wrdata, run_ngspice

from .helpers import needs_ngspice


def sweep(start=1e3, stop=1e10, per_decade=20):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


# BASICS


def test_value_at_interpolates_real_and_complex():
    x = np.array([0.0, 1.0, 3.0])
    assert value_at(x, [0.0, 2.0, 6.0], 2.0) == pytest.approx(4.0)
    assert value_at(x, [0j, 2j, 6 + 6j], 2.0) == pytest.approx(3 + 4j)
    assert value_at(x, [1.0, 2.0, 3.0], 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "x, y, x0",
    [
        ([0.0, 1.0], [0.0, 1.0], 1.5),
        ([0.0, 1.0], [0.0, 1.0], -0.1),
        ([1.0, 0.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0], [0.0, np.nan], 0.5),
        ([], [], 0.0),
        (None, [0.0], 0.0),
        ([0.0, 1.0], [0.0, 1.0], None),
        ([0.0, 1.0], ["a", "b"], 0.5),
        ([0.0, 1.0], [0.0, 1.0], float("nan")),
    ],
)
def test_value_at_bad_input_raises(x, y, x0):
    with pytest.raises(ValueError):
        value_at(x, y, x0)


def test_db():
    assert db(10) == pytest.approx(20.0)
    assert db(-0.1j) == pytest.approx(-20.0)
    assert db([1.0, 100.0]) == pytest.approx([0.0, 40.0])
    for bad in (0.0, [1.0, 0.0], float("inf"), [], None):
        with pytest.raises(ValueError):
            db(bad)


# BANDWIDTH


def one_pole(freq, fc, gain=1e4):
    return gain / (1 + 1j * freq / fc)


@pytest.mark.parametrize("per_decade, tolerance", [(20, 2e-3), (200, 1e-4)])
def test_bandwidth_one_pole(per_decade, tolerance):
    freq = sweep(1e5, 1e9, per_decade)
    fc = 12e6
    expected = fc * math.sqrt(10**0.3 * (1 + (1e6 / fc) ** 2) - 1)
    result = bandwidth_3db(freq, one_pole(freq, fc))
    assert result == pytest.approx(expected, rel=tolerance)
    assert result == pytest.approx(fc, rel=5e-3)


def test_bandwidth_two_poles_catches_factor_of_two():
    freq = sweep(1e5, 1e9, 50)
    h = 1 / ((1 + 1j * freq / 30e6) * (1 + 1j * freq / 30e6))
    expected = 30e6 * math.sqrt(10**0.15 * (1 + (1 / 30) ** 2) - 1)
    assert bandwidth_3db(freq, h) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_takes_first_fall_above_reference():
    freq = sweep(1e5, 1e9, 50)
    notch = 1 - 0.5 / (1 + ((np.log10(freq) - math.log10(5e6)) / 0.05) ** 2)
    h = notch * one_pole(freq, 100e6)
    result = bandwidth_3db(freq, h)
    assert 4e6 < result < 5e6


def test_bandwidth_bad_input_raises():
    freq = sweep(1e5, 1e9)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth_3db(freq, one_pole(freq, 10e9))
    with pytest.raises(MeasurementError, match="outside"):
        bandwidth_3db(freq, one_pole(freq, 12e6), ref_freq=1e4)
    with pytest.raises(DataError):
        bandwidth_3db(freq[::-1], one_pole(freq, 12e6))
    with pytest.raises(DataError):
        bandwidth_3db(freq, one_pole(freq, 12e6)[:-1])
    with pytest.raises(DataError):
        bandwidth_3db([], [])


def band_pass(freq, f_high_pass, f_low_pass):
    return (1j * freq / f_high_pass) / (1 + 1j * freq / f_high_pass) / (1 + 1j * freq / f_low_pass)


def crossing_below_peak(response, peak_db, start, stop):
    return brentq(lambda f: 20 * math.log10(abs(response(f))) - peak_db + 3.0, start, stop, xtol=1.0)


def test_bandwidth_peak_band_pass():
    freq = sweep(1e3, 1e10, 100)
    h = band_pass(freq, 10e3, 20e6)
    # peak near sqrt(10 kHz x 20 MHz), 0.0043 dB below unity
    peak_db = float(np.max(20 * np.log10(np.abs(h))))
    expected = crossing_below_peak(lambda f: band_pass(f, 10e3, 20e6), peak_db, 1e6, 1e9)
    result = bandwidth_peak(freq, h)
    assert result == pytest.approx(expected, rel=2e-3)
    assert result == pytest.approx(20e6, rel=1e-2)


def test_bandwidth_peak_at_lowest_frequency():
    freq = sweep(1e5, 1e9, 50)
    result = bandwidth_peak(freq, one_pole(freq, 12e6))
    expected = 12e6 * math.sqrt(10**0.3 * (1 + (1e5 / 12e6) ** 2) - 1)
    assert result == pytest.approx(expected, rel=2e-3)


def resonant(freq, f_high_pass, f_natural, quality):
    s = 1j * freq / f_natural
    return band_pass(freq, f_high_pass, 1e12) / (1 + s / quality + s**2)


def test_bandwidth_peak_below_reference_figure_when_1mhz_droops():
    # high-pass droop at 1 MHz and a resonant roll-off: the 1 MHz level sits under the peak
    freq = sweep(1e4, 1e10, 100)
    h = resonant(freq, 300e3, 25e6, 0.85)
    gain = 20 * np.log10(np.abs(h))
    peak_db = float(np.max(gain))
    droop = peak_db - value_at(freq, gain, 1e6)
    assert 0.7 < droop < 0.9

    expected = crossing_below_peak(lambda f: resonant(f, 300e3, 25e6, 0.85), peak_db,
                                   float(freq[np.argmax(gain)]), 1e9)
    against_peak = bandwidth_peak(freq, h)
    against_1mhz = bandwidth_3db(freq, h, 1e6)
    assert against_peak == pytest.approx(expected, rel=2e-3)
    assert against_peak < against_1mhz
    assert against_1mhz / against_peak == pytest.approx(1.068, abs=0.01)


def two_bumps(freq, first_db, second_db):
    """Gaussian bumps in log frequency at 1 and 10 MHz, 0.1 decade wide, on a flat 0 dB."""
    log_f = np.log10(freq)
    bumps = 1.0
    for centre, height_db in ((6.0, first_db), (7.0, second_db)):
        bumps = bumps + (10 ** (height_db / 20) - 1) * np.exp(-(((log_f - centre) / 0.1) ** 2))
    return bumps * one_pole(freq, 1e9, gain=1.0)


@pytest.mark.parametrize("first_db, second_db, centre", [(4.0, 2.0, 1e6), (2.0, 4.0, 10e6)])
def test_bandwidth_peak_takes_the_larger_bump_in_either_order(first_db, second_db, centre):
    freq = sweep(1e5, 1e10, 100)
    h = two_bumps(freq, first_db, second_db)
    peak_db = float(np.max(20 * np.log10(np.abs(h))))
    assert peak_db == pytest.approx(4.0, abs=0.01)
    expected = crossing_below_peak(lambda f: two_bumps(np.array([f]), first_db, second_db)[0], peak_db,
                                   centre, centre * 10**0.3)
    assert bandwidth_peak(freq, h) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_peak_bad_input_raises():
    freq = sweep(1e5, 1e9)
    h = band_pass(freq, 10e3, 20e6)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth_peak(freq, one_pole(freq, 10e9))
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth_peak(freq, band_pass(freq, 10e9, 1e12))
    for bad_freq, bad_h in [
        (None, h),
        (freq, None),
        ([], []),
        (freq, h[:-1]),
        (freq[::-1], h),
        (-freq, h),
        (freq, np.where(freq > 1e7, np.nan, h)),
        (freq.astype(str), h),
        (freq, np.zeros_like(freq)),
    ]:
        with pytest.raises((DataError, MeasurementError)):
            bandwidth_peak(bad_freq, bad_h)


# TIAN PROBE

# element values of tests/cases/tian_loop.sp
GM1, RA, CA = 1e-3, 10e3, 15.915494e-12
GM2, RO, CO = 1e-3, 10e3, 0.2e-12
RIN, CIN = 10e3, 0.11831e-12


def probe_runs(admittance):
    """v(x) and i(vprobe) of both runs for a cut described by its 2x2 admittance.

    admittance[f] gives the currents into the circuit at x and y from vx, vy.
    """
    runs = []
    for v_ac, i_ac in ((1.0, 0.0), (0.0, 1.0)):
        v_x, current = [], []
        for matrix in admittance:
            system = np.array(
                [
                    [matrix[0, 0], matrix[0, 1], 1],
                    [matrix[1, 0], matrix[1, 1], -1],
                    [1, -1, 0],
                ],
                dtype=complex,
            )
            solution = np.linalg.solve(system, np.array([i_ac, 0, v_ac], dtype=complex))
            v_x.append(solution[0])
            current.append(solution[2])
        runs.append((np.array(v_x), np.array(current)))
    return runs


def two_pole_loop(freq):
    s = 2j * np.pi * freq
    forward = GM1 * GM2 * RA / (1 + s * RA * CA)
    y_out = 1 / RO + s * CO
    y_in = 1 / RIN + s * CIN
    admittance = np.zeros((freq.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = y_out
    admittance[:, 0, 1] = forward
    admittance[:, 1, 1] = y_in
    return admittance, forward / (y_out + y_in)


def test_tian_matches_unilateral_loop():
    freq = sweep()
    admittance, expected = two_pole_loop(freq)
    v_run, i_run = probe_runs(admittance)
    loop = tian_loop_gain(v_run, i_run)
    assert loop == pytest.approx(expected, rel=1e-9)
    assert loop[0].real == pytest.approx(50, rel=1e-3)
    assert abs(loop[0].imag) < 1e-2 * loop[0].real


def test_tian_positive_feedback_gives_negative_gain():
    freq = sweep()
    admittance, expected = two_pole_loop(freq)
    admittance[:, 0, 1] *= -1
    loop = tian_loop_gain(*probe_runs(admittance))
    assert loop == pytest.approx(-expected, rel=1e-9)
    assert loop[0].real < 0


def test_tian_bilateral_cut_is_independent_of_split():
    rng = np.random.default_rng(3)
    admittance = rng.normal(size=(8, 2, 2)) + 1j * rng.normal(size=(8, 2, 2))
    forward = admittance[:, 0, 1] + admittance[:, 1, 0]
    expected = forward / (admittance[:, 0, 0] + admittance[:, 1, 1])
    assert tian_loop_gain(*probe_runs(admittance)) == pytest.approx(expected, rel=1e-9)

    shifted = admittance.copy()
    moved = rng.normal(size=8) + 1j * rng.normal(size=8)
    shifted[:, 0, 0] += moved
    shifted[:, 1, 1] -= moved
    assert tian_loop_gain(*probe_runs(shifted)) == pytest.approx(expected, rel=1e-9)


def test_tian_reads_wrdata_dicts():
    freq = sweep(1e3, 1e6, 5)
    (v_x1, i_1), (v_x2, i_2) = probe_runs(two_pole_loop(freq)[0])
    v_run = {"frequency": freq, "v(x)": v_x1, "i(vprobe)": i_1}
    i_run = {"frequency": freq, "v(x)": v_x2, "vprobe#branch": i_2}
    assert tian_loop_gain(v_run, i_run) == pytest.approx(tian_loop_gain((v_x1, i_1), (v_x2, i_2)))

    renamed = {"frequency": freq, "v(fb)": v_x1, "i(vloop)": i_1}
    renamed_i = {"frequency": freq, "v(fb)": v_x2, "i(vloop)": i_2}
    assert tian_loop_gain(renamed, renamed_i, node="fb", probe="vloop") == pytest.approx(
        tian_loop_gain(v_run, i_run)
    )


def test_tian_bad_input_raises():
    freq = sweep(1e3, 1e6, 5)
    (v_x1, i_1), (v_x2, i_2) = probe_runs(two_pole_loop(freq)[0])
    with pytest.raises(DataError, match="no vector"):
        tian_loop_gain({"v(x)": v_x1}, {"v(x)": v_x2, "i(vprobe)": i_2})
    with pytest.raises(DataError, match="different frequency"):
        tian_loop_gain(
            {"frequency": freq, "v(x)": v_x1, "i(vprobe)": i_1},
            {"frequency": freq * 2, "v(x)": v_x2, "i(vprobe)": i_2},
        )
    with pytest.raises(DataError, match="length"):
        tian_loop_gain((v_x1, i_1), (v_x2[:-1], i_2))
    with pytest.raises(MeasurementError, match="all zero"):
        tian_loop_gain((np.zeros_like(v_x1), i_1), (v_x2, i_2))
    with pytest.raises(DataError):
        tian_loop_gain((v_x1, i_1), None)
    with pytest.raises(DataError):
        tian_loop_gain((v_x1, i_1, i_1), (v_x2, i_2))
    bad = v_x1.copy()
    bad[2] = np.nan
    with pytest.raises(DataError, match="non-finite"):
        tian_loop_gain((bad, i_1), (v_x2, i_2))


@needs_ngspice
def test_tian_on_ngspice_loop(case_folder):
    folder = case_folder("tian_loop.sp")
    run_ngspice("tian_loop.sp", folder)
    v_run = read_wrdata(folder / "tian_vrun.txt")
    i_run = read_wrdata(folder / "tian_irun.txt")
    freq = v_run["frequency"]
    loop = tian_loop_gain(v_run, i_run)
    expected = two_pole_loop(freq)[1]
    assert loop == pytest.approx(expected, rel=1e-4)

    crossings = phase_margins(freq, loop)
    assert len(crossings) == 1
    reference = phase_margins(freq, expected)[0]
    assert crossings[0][0] == pytest.approx(reference[0], rel=1e-3)
    assert crossings[0][1] == pytest.approx(reference[1], abs=0.1)


# PHASE MARGIN


def analytic_crossings(transfer, start, stop):
    grid = np.logspace(math.log10(start), math.log10(stop), 20001)
    level = np.abs(transfer(grid)) - 1
    result = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        f = brentq(lambda f: abs(transfer(f)) - 1, grid[k], grid[k + 1], xtol=1e-3)
        result.append((f, 180 - abs(math.degrees(np.angle(transfer(f))))))
    return result


def test_margin_integrator_and_pole():
    pole = 2 * math.pi * 10e6
    crossover = 2 * math.pi * 5e6
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)

    def transfer(f):
        s = 2j * np.pi * np.asarray(f)
        return gain / (s * (1 + s / pole))

    freq = sweep(1e3, 1e10)
    crossings = phase_margins(freq, transfer(freq))
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(5e6, rel=2e-3)
    assert crossings[0][1] == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.5)
    assert least_margin(freq, transfer(freq)) == pytest.approx(63.435, abs=0.5)


def band_loop(low_order, high_order, gain=10.0, f_low=1e4, f_high=1e7):
    def transfer(f):
        s = 2j * np.pi * np.asarray(f)
        high_pass = (s / (2 * np.pi * f_low) / (1 + s / (2 * np.pi * f_low))) ** low_order
        low_pass = 1 / (1 + s / (2 * np.pi * f_high)) ** high_order
        return gain * high_pass * low_pass

    return transfer


@pytest.mark.parametrize("low_order, high_order, least_index", [(2, 1, 0), (1, 2, 1)])
def test_margin_two_crossings_both_orders(low_order, high_order, least_index):
    transfer = band_loop(low_order, high_order)
    freq = sweep(1e1, 1e10)
    expected = analytic_crossings(transfer, 1e1, 1e10)
    assert len(expected) == 2
    crossings = phase_margins(freq, transfer(freq))
    assert len(crossings) == 2
    for (f, margin), (f_ref, margin_ref) in zip(crossings, expected):
        assert f == pytest.approx(f_ref, rel=5e-3)
        assert margin == pytest.approx(margin_ref, abs=0.5)
    margins = [margin for _, margin in crossings]
    assert margins[least_index] < margins[1 - least_index] - 40
    assert least_margin(freq, transfer(freq)) == pytest.approx(expected[least_index][1], abs=0.5)


def test_margin_wraps_phase_beyond_180():
    freq = sweep(1e3, 1e10)

    def transfer(f):
        s = 2j * np.pi * np.asarray(f)
        return 100 / (1 + s / (2 * np.pi * 1e4)) ** 3 * np.exp(-s * 2e-6)

    crossings = phase_margins(freq, transfer(freq))
    for f, margin in crossings:
        angle = math.degrees(np.angle(transfer(f)))
        assert margin == pytest.approx(180 - abs(angle), abs=0.5)
        assert -1e-9 <= margin <= 180


def test_margin_bad_input_raises():
    freq = sweep(1e3, 1e6)
    with pytest.raises(MeasurementError, match="never crosses"):
        phase_margins(freq, 0.5 * np.ones(freq.size, dtype=complex))
    with pytest.raises(MeasurementError):
        least_margin(freq, 2 * np.ones(freq.size, dtype=complex))
    with pytest.raises(DataError):
        phase_margins(freq[::-1], np.ones(freq.size))
    with pytest.raises(DataError):
        phase_margins(freq, np.ones(freq.size - 1))
    with pytest.raises(DataError):
        phase_margins(-freq, np.ones(freq.size))


# NYQUIST COUNT

POLE = 2 * math.pi * 1e5


def rational(numerator, denominator):
    def transfer(f):
        s = 2j * np.pi * np.asarray(f)
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    return transfer


# stable two-pole, three-pole with gain 20 (above 8), and K / (s - a) with K = 10 a
LOOPS = {
    "two_pole": ([10 * POLE * 10 * POLE], np.polymul([1, POLE], [1, 10 * POLE])),
    "three_pole": ([20 * POLE**3], np.polymul(np.polymul([1, POLE], [1, POLE]), [1, POLE])),
    "unstable_pole": ([10 * POLE], [1, -POLE]),
}


@pytest.mark.parametrize(
    "name, sign, count",
    [("two_pole", 1, 0), ("three_pole", 1, 2), ("unstable_pole", 1, -1),
     ("two_pole", -1, 1), ("three_pole", -1, 1), ("unstable_pole", -1, 0)],
)
def test_encirclements_of_rational_loops(name, sign, count):
    numerator, denominator = LOOPS[name]
    numerator = sign * np.asarray(numerator)
    closed = np.polyadd(denominator, numerator)
    assert np.sum(np.roots(closed).real > 0) - np.sum(np.roots(denominator).real > 0) == count
    freq = sweep(1e2, 1e9, per_decade=100)
    assert encirclements(freq, rational(numerator, denominator)(freq)) == count


def test_encirclements_bad_input_raises():
    numerator, denominator = LOOPS["three_pole"]
    freq = sweep(1e2, 1e9, per_decade=100)
    T = rational(numerator, denominator)(freq)
    coarse = sweep(1e2, 1e9, per_decade=20)
    with pytest.raises(DataError, match="too coarse"):
        encirclements(coarse, rational(numerator, denominator)(coarse))
    with pytest.raises(DataError, match="does not close"):
        encirclements(freq[300:], T[300:])
    with pytest.raises(DataError, match="does not close"):
        encirclements(freq[:330], T[:330])
    with pytest.raises(DataError, match="from -1"):
        encirclements(freq, 0.4 * T)
    garbled = T.copy()
    garbled[400] = np.nan
    for bad_freq, bad_T in [(freq, garbled), (freq[::-1], T), (freq[:-1], T), (freq[:1], T[:1]), ([], [])]:
        with pytest.raises(DataError):
            encirclements(bad_freq, bad_T)


# TRANSIENTS


def jittered_time(stop, low_step, high_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low_step, high_step, int(stop / low_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def test_uniform_resamples_linear_data():
    t = jittered_time(1e-6, 1e-9, 5e-9)
    grid, values = uniform(t, 3 * t + 1, 1e-8)
    assert grid[0] == 0.0
    assert np.diff(grid) == pytest.approx(1e-8)
    assert grid[-1] <= t[-1]
    assert values == pytest.approx(3 * grid + 1)
    with pytest.raises(DataError):
        uniform(t, 3 * t, 2e-6)
    with pytest.raises(DataError):
        uniform(t, 3 * t, 0.0)
    with pytest.raises(DataError):
        uniform(t[::-1], 3 * t, 1e-8)


def test_envelope_steady_tone():
    t = jittered_time(4e-6, 1e-9, 5e-9)
    f0 = 10e6
    centres, amplitude = envelope(t, 0.3 * np.sin(2 * np.pi * f0 * t + 0.4) + 0.8, f0)
    assert amplitude == pytest.approx(0.3, rel=1e-2)
    assert centres[0] == pytest.approx(0.5 / f0, rel=0.02)


def test_envelope_follows_exponential_decay():
    f0 = 10e6
    t = jittered_time(40e-6, 1e-9, 5e-9)
    rate = 30 / 40e-6 / (20 * math.log10(math.e))
    signal = 0.5 * np.exp(-rate * t) * np.sin(2 * np.pi * f0 * t + 1.0) + 0.8
    centres, amplitude = envelope(t, signal, f0)
    truth = 0.5 * np.exp(-rate * centres)
    error = db(amplitude) - db(truth)
    assert max_abs(error) < 0.2
    slope = np.polyfit(centres, db(amplitude), 1)[0]
    assert slope * 40e-6 == pytest.approx(-30, abs=0.2)


def test_envelope_places_a_step_at_the_window_centre():
    f0 = 10e6
    t = jittered_time(4e-6, 1e-9, 5e-9)
    amplitude_in = np.where(t < 2e-6, 1.0, 2.0)
    centres, amplitude = envelope(t, amplitude_in * np.sin(2 * np.pi * f0 * t), f0)
    middle = centres[np.nonzero(amplitude > 1.5)[0][0]]
    assert middle == pytest.approx(2e-6, abs=0.2 / f0)


def test_envelope_bad_input_raises():
    t = np.linspace(0, 50e-9, 20)
    with pytest.raises(MeasurementError, match="less than"):
        envelope(t, np.sin(2 * np.pi * 10e6 * t), 10e6)
    t = np.linspace(0, 1e-6, 500)
    with pytest.raises(DataError):
        envelope(t, np.sin(t), 0.0)
    with pytest.raises(DataError):
        envelope(t, np.sin(t), 10e6, periods=1.5)
    with pytest.raises(DataError):
        envelope(t, np.sin(t)[:-1], 10e6)


def stepped_tone(t, steps, f0=10e6, amplitude=0.3, rise=5e-9):
    """A tone on a baseline of 1.2 V with smooth steps given as (time, size) pairs."""
    baseline = 1.2 + sum(size * 0.5 * (1 + np.tanh((t - at) / rise)) for at, size in steps)
    return baseline + amplitude * np.sin(2 * np.pi * f0 * t + 0.7)


def test_baseline_step_reads_a_known_step():
    t = jittered_time(8e-6, 1e-9, 5e-9)
    at, step = baseline_step(t, stepped_tone(t, [(5.03e-6, -0.036)]), 10e6)
    assert step == pytest.approx(-0.036, rel=0.03)
    assert at == pytest.approx(5.03e-6, abs=1.5e-7)


def test_baseline_step_of_a_steady_tone_and_a_drift():
    t = jittered_time(8e-6, 1e-9, 5e-9)
    assert abs(baseline_step(t, stepped_tone(t, []), 10e6)[1]) < 1e-5
    rate = 0.01 / 8e-6
    step = baseline_step(t, stepped_tone(t, []) - rate * t, 10e6)[1]
    assert step == pytest.approx(-rate * 21 / 2 / 10e6, rel=0.03)


@pytest.mark.parametrize("first, second", [(0.004, -0.012), (-0.012, 0.004), (0.012, 0.005)])
def test_baseline_step_picks_the_larger_of_two(first, second):
    t = jittered_time(12e-6, 1e-9, 5e-9)
    at, step = baseline_step(t, stepped_tone(t, [(4.02e-6, first), (8.05e-6, second)]), 10e6)
    larger = first if abs(first) > abs(second) else second
    assert step == pytest.approx(larger, rel=0.03)
    assert at == pytest.approx(4.02e-6 if larger == first else 8.05e-6, abs=1.5e-7)


def test_baseline_step_bad_input_raises():
    t = jittered_time(8e-6, 1e-9, 5e-9)
    out = stepped_tone(t, [(5e-6, 0.01)])
    short = t <= 2.05e-6
    with pytest.raises(DataError, match="fewer than"):
        baseline_step(t[short], out[short], 10e6)
    with pytest.raises(DataError):
        baseline_step([], [], 10e6)
    with pytest.raises(DataError):
        baseline_step(None, out, 10e6)
    with pytest.raises(DataError):
        baseline_step(t, np.where(t > 3e-6, np.nan, out), 10e6)
    with pytest.raises(DataError):
        baseline_step(t, out[:-1], 10e6)
    with pytest.raises(DataError):
        baseline_step(t[::-1], out, 10e6)
    with pytest.raises(DataError):
        baseline_step(t, out, 0.0)
    with pytest.raises(DataError):
        baseline_step(t, out, 10e6, cycles=2.5)


# LINE ERROR


def test_line_error_of_parabola():
    x = np.linspace(0.3, 1.5, 25)
    u = (x - 0.3) / 1.2
    g = 70 + 34 * u + 4 * u**2
    error = line_error_db(x, g)
    assert error == pytest.approx(4 * (u**2 - u), abs=1e-12)
    assert error[12] == pytest.approx(-1.0)
    assert max_abs(error) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "bump, dip, largest", [(2.0, -1.0, 2.0), (1.0, -2.0, 2.0), (0.5, -0.25, 0.5)]
)
def test_line_error_picks_largest_of_either_sign(bump, dip, largest):
    x = np.linspace(0.0, 1.0, 9)
    offset = np.zeros(9)
    offset[2] = bump
    offset[6] = dip
    g = 10 + 5 * x + offset
    error = line_error_db(x, g)
    assert error[2] == pytest.approx(bump)
    assert error[6] == pytest.approx(dip)
    assert max_abs(error) == pytest.approx(largest)
    assert isinstance(max_abs(error), float)


def test_line_error_bad_input_raises():
    with pytest.raises(DataError):
        line_error_db([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(DataError):
        line_error_db([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(DataError):
        line_error_db([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(DataError):
        line_error_db([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0])
    with pytest.raises(DataError):
        max_abs([])
    with pytest.raises(DataError):
        max_abs([1.0, float("inf")])


# CYCLE MEAN AND OFFSET


def test_cycle_mean_removes_the_tone():
    f0 = 10e6
    t = np.linspace(0, 2e-6, 801)
    level = 0.8 + 1e5 * t
    centres, mean = cycle_mean(t, level + 0.3 * np.sin(2 * np.pi * f0 * t + 0.4), f0)
    assert centres[0] == pytest.approx(0.5 / f0, rel=0.02)
    assert mean == pytest.approx(0.8 + 1e5 * centres, abs=1e-6)


def bump(t, centre, height, width=0.4e-6):
    return height * np.exp(-(((t - centre) / width) ** 2))


@pytest.mark.parametrize("first, second", [(0.5, -0.3), (0.3, -0.5), (-0.3, 0.5), (-0.5, 0.3)])
def test_largest_offset_picks_the_larger_of_either_sign(first, second):
    f0 = 10e6
    t = np.linspace(0, 6e-6, 2401)
    reference = 1.5 + 0.05 * np.sin(2 * np.pi * f0 * t)
    swing = 0.2 * np.sin(2 * np.pi * f0 * t + 1.0)
    signals = {
        "b1": reference + swing + bump(t, 2e-6, first),
        "b2": reference - swing + bump(t, 4e-6, second),
    }
    expected = ("b1", first, 2e-6) if abs(first) > abs(second) else ("b2", second, 4e-6)
    for order in (signals, dict(reversed(list(signals.items())))):
        offset, when, name = largest_offset(t, order, reference, f0)
        assert name == expected[0]
        assert offset == pytest.approx(expected[1], rel=0.01)
        assert when == pytest.approx(expected[2], abs=0.5 / f0)


def test_largest_offset_is_signal_less_reference():
    f0 = 10e6
    t = np.linspace(0, 2e-6, 801)
    offset, _, name = largest_offset(t, {"low": np.full(t.size, 1.2)}, np.full(t.size, 1.5), f0)
    assert name == "low"
    assert offset == pytest.approx(-0.3)


def test_cycle_mean_and_offset_bad_input_raise():
    f0 = 10e6
    t = np.linspace(0, 2e-6, 801)
    level = np.ones(t.size)
    with pytest.raises(MeasurementError, match="less than"):
        cycle_mean(t[:20], level[:20], f0)
    with pytest.raises(DataError):
        cycle_mean(t, level[:-1], f0)
    with pytest.raises(DataError):
        cycle_mean(t, level, 0.0)
    with pytest.raises(DataError):
        largest_offset(t, {}, level, f0)
    with pytest.raises(DataError):
        largest_offset(t, [level], level, f0)
    with pytest.raises(DataError):
        largest_offset(t, {"b1": level[:-1]}, level, f0)
    with pytest.raises(DataError):
        largest_offset(t, {"b1": np.where(t > 1e-6, np.nan, 1.0)}, level, f0)
    with pytest.raises(DataError):
        largest_offset(t, {"b1": level}, None, f0)
    with pytest.raises(DataError):
        largest_offset(t, {"b1": ["a"] * t.size}, level, f0)


# SETTLING


def test_settle_exponential():
    t = np.linspace(0, 20e-6, 20001)
    x = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / 1e-6))
    expected = 1e-6 * math.log(100)
    assert settle_time(t, x, 0.01, 2e-6, final=1.0) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, x, 0.01, 2e-6) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, x, 0.01, 1e-6) == pytest.approx(expected + 1e-6, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, math.pi])
def test_settle_ringing_takes_last_excursion(phase):
    tau, frequency, tol = 1e-6, 2e6, 0.01
    omega = 2 * math.pi * frequency

    def deviation(time):
        return np.exp(-time / tau) * np.cos(omega * time + phase)

    t = np.linspace(0, 20e-6, 40001)
    x = 1 + deviation(t)
    fine = np.linspace(0, 20e-6, 2_000_001)
    last = np.nonzero(np.abs(deviation(fine)) > tol)[0][-1]
    edge = math.copysign(tol, deviation(fine[last]))
    expected = brentq(lambda time: deviation(time) - edge, fine[last], fine[last + 1])
    assert settle_time(t, x, tol, 0.0, final=1.0) == pytest.approx(expected, rel=1e-3)


def test_settle_bad_input_raises():
    t = np.linspace(0, 10e-6, 1001)
    x = 1 - np.exp(-t / 5e-6)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(t, x, 0.001, 0.0, final=1.0)
    with pytest.raises(MeasurementError, match="never leaves"):
        settle_time(t, np.ones(t.size), 0.01, 0.0)
    assert settle_time(t, np.ones(t.size), 0.01, 0.0, allow_zero=True) == 0.0
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(t, x, 0.01, 20e-6)
    with pytest.raises(DataError):
        settle_time(t, x, 0.0, 0.0)
    with pytest.raises(DataError):
        settle_time(t, x[:-1], 0.01, 0.0)
    with pytest.raises(DataError):
        settle_time(t, x, 0.01, 0.0, final=float("nan"))

import math

import numpy as np
import pytest

from tgc import DataError, TrimError
from tgc.trim import (
    CA_SHIFT,
    INTERVAL_WEIGHTS,
    LADDER_UNITS,
    choose_codes,
    code_steps,
    code_table,
    fit_channel_shape,
    fit_shape,
    stage_shapes,
    gain_db,
    ladder_ends,
    law_db,
    references,
    solve,
    stage_intervals,
    steering_y,
    switching_fraction,
    tail,
    tap_fractions,
    trim,
)

TOP_DB = 20 * math.log10(11 / 3 * 6 / 2)


def stage_db(y, m, n):
    return 20 * math.log10(((m + n) + (m - n) * y) / ((m + n) - (m - n) * y))


# GAIN LAW AND LADDER


def test_law_plateaus_and_separate_stages():
    assert law_db([-1.0, -0.5, 0.0, 0.5, 1.0]) == pytest.approx(
        [-TOP_DB, 20 * math.log10(1 / 3), 0.0, 20 * math.log10(3), TOP_DB]
    )
    # TIA on its top, CA on its bottom, and the other way round
    assert law_db(1.0, -1.0) == pytest.approx(20 * math.log10(11 / 3 * 2 / 6))
    assert law_db(-1.0, 1.0) == pytest.approx(20 * math.log10(3 / 11 * 6 / 2))
    assert law_db(0.5, -0.25) == pytest.approx(stage_db(0.5, 11, 3) + stage_db(-0.25, 6, 2))
    with pytest.raises(DataError):
        law_db(0.0, 1.5)


def test_ladder_ends_follow_codes_and_scale():
    assert ladder_ends(1.0, 0, 15) == pytest.approx((0.02, 2.1))
    assert ladder_ends(1.0, 15, 0) == pytest.approx((0.32, 1.4))
    assert ladder_ends(1.1, 0, 15) == pytest.approx((0.022, 2.31))
    low, high = ladder_ends(0.9, 7, 8)
    assert low == pytest.approx(0.9 * (0.02 + 7 * 0.3 / 15))
    assert high == pytest.approx(0.9 * (1.4 + 8 * 0.7 / 15))


def test_stages_are_staggered_by_half_an_outer_interval():
    (tia_starts, tia_widths), (ca_starts, ca_widths) = stage_intervals(0.2, 1.6)
    unit = 1.4 / (2 * 1.06 + 2 + 0.53)
    assert tia_widths == pytest.approx(unit * np.array([1.06, 1, 1, 1.06]))
    assert ca_widths == pytest.approx(tia_widths)
    assert tia_starts[0] == pytest.approx(0.2)
    assert ca_starts == pytest.approx(tia_starts + 0.53 * unit)
    # the TIA ends half an outer interval short of the high end, the CA on it
    assert tia_starts[-1] + tia_widths[-1] == pytest.approx(1.6 - 0.53 * unit)
    assert ca_starts[-1] + ca_widths[-1] == pytest.approx(1.6)
    assert LADDER_UNITS == pytest.approx(4.65) and CA_SHIFT == pytest.approx(0.53)
    with pytest.raises(DataError):
        stage_intervals(1.6, 0.2)


def test_references_are_interval_centres():
    tia, ca = references(1.0, 0, 15)
    (tia_starts, widths), (ca_starts, _) = stage_intervals(0.02, 2.1)
    assert tia == pytest.approx(tia_starts + widths / 2)
    assert ca == pytest.approx(ca_starts + widths / 2)
    assert np.all(tia < ca) and np.all(ca[:-1] < tia[1:])
    tia_fraction, ca_fraction = tap_fractions()
    assert tia_fraction[0] == pytest.approx(0.53 / 4.65)
    assert ca_fraction[0] == pytest.approx(1.06 / 4.65)
    assert ca_fraction[-1] == pytest.approx(1 - 0.53 / 4.65)


def test_steering_y_on_plateaus_and_centres():
    tia, ca = references(1.0, 0, 15)
    assert steering_y(0.0, 1.0, 0, 15) == pytest.approx((-1.0, -1.0))
    assert steering_y(2.2, 1.0, 0, 15) == pytest.approx((1.0, 1.0))
    for k in range(4):
        assert steering_y(tia[k], 1.0, 0, 15)[0] == pytest.approx(-1 + 0.5 * (k + 0.5))
        assert steering_y(ca[k], 1.0, 0, 15)[1] == pytest.approx(-1 + 0.5 * (k + 0.5))
    # the first CA centre is the end of the first TIA interval, the CA half done
    assert steering_y(ca[0], 1.0, 0, 15) == pytest.approx((-0.5, -0.75))
    assert gain_db(ca[0], 1.0, 87.0, 0, 15) == pytest.approx(87 + stage_db(-0.5, 11, 3) + stage_db(-0.75, 6, 2))


def test_softness_and_stretch_keep_centre():
    u = np.array([-1e-6, 0.0, 1e-6])
    for softness in (0.0, 0.1, 0.25, 0.5):
        for stretch in (1.0, 1.5):
            s = switching_fraction(u, softness, stretch)
            assert s[1] == pytest.approx(0.5)
            assert (s[2] - s[0]) / 2e-6 == pytest.approx(1.0 / stretch, rel=1e-5)
    assert switching_fraction([-3.0, -0.5, 0.5, 3.0], 0.0) == pytest.approx([0, 0, 1, 1])
    assert switching_fraction([-0.5, -0.25, 0.5], 0.0, 2.0) == pytest.approx([0.25, 0.375, 0.75])
    rounded = switching_fraction([-0.5, 0.5], 0.25)
    assert 0 < rounded[0] < 0.1 and 0.9 < rounded[1] < 1
    mirrored = 1 - switching_fraction([0.4, -0.4], 0.25)
    assert switching_fraction([-0.4, 0.4], 0.25) == pytest.approx(mirrored)
    assert switching_fraction(np.array([-1e6, 1e6]), 0.1) == pytest.approx([0, 1])
    assert np.all(np.diff(switching_fraction(np.linspace(-2, 2, 401), 0.3)) > 0)


def test_tail_of_hard_and_stretched_ramps():
    assert tail(0.0, 1.0) == pytest.approx(0.0, abs=1e-9)
    # a hard ramp twice as wide reaches half an interval past each end, 5% short of it at 0.4
    assert tail(0.0, 2.0) == pytest.approx(0.4)
    assert tail(0.3, 1.0) > tail(0.2, 1.0) > 0


def test_fit_shape_returns_known_shape():
    u = np.linspace(-1.2, 1.2, 61)
    softness, stretch = fit_shape(u, switching_fraction(u, 0.2, 1.3))
    assert softness == pytest.approx(0.2, abs=0.01)
    assert stretch == pytest.approx(1.3, abs=0.02)
    softness, stretch = fit_shape(u, switching_fraction(u, 0.05, 0.8))
    assert stretch == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize(
    "u, share",
    [
        (np.linspace(-1, 1, 5), np.linspace(0, 1, 5)),
        (np.linspace(-1, 1, 20), np.linspace(0.3, 0.7, 20)),
        (np.linspace(-1, 1, 20), np.full(20, np.nan)),
        (np.linspace(-1, 1, 20), np.linspace(0, 1, 19)),
        ("u", "share"),
    ],
)
def test_fit_shape_garbled_input_raises(u, share):
    with pytest.raises(DataError):
        fit_shape(u, share)


@pytest.mark.parametrize(
    "arguments",
    [
        (0.5, 1.0, 87.0, 16, 15),
        (0.5, 1.0, 87.0, -1, 15),
        (0.5, 1.0, 87.0, 7.5, 15),
        (0.5, 1.0, 87.0, True, 15),
        (0.5, 1.0, 87.0, "7", None),
        (0.5, 0.0, 87.0, 0, 15),
        (0.5, 1.0, float("nan"), 0, 15),
        (float("nan"), 1.0, 87.0, 0, 15),
        (-0.1, 1.0, 87.0, 0, 15),
        ([], 1.0, 87.0, 0, 15),
    ],
)
def test_gain_db_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        gain_db(*arguments)


def test_gain_db_rejects_bad_shape():
    with pytest.raises(DataError):
        gain_db(0.5, 1.0, 87.0, 0, 15, shape=(0.8, 1.0, 0.0))


# TRIM PROCEDURE

SHAPE = ((0.15, 1.4, -0.02), (0.3, 1.0, 0.1))


@pytest.mark.parametrize("scale", [0.9, 1.0, 1.1])
@pytest.mark.parametrize("z0_db", [80.0, 87.0, 93.5])
def test_round_trip(scale, z0_db):
    g_low, g_high = gain_db([0.3, 1.5], scale, z0_db, 0, 15, shape=SHAPE)
    solved_scale, solved_z0 = solve(g_low, g_high, shape=SHAPE)
    assert solved_scale == pytest.approx(scale, rel=2e-3)
    assert solved_z0 == pytest.approx(z0_db, abs=0.05)

    result = trim(g_low, g_high, shape=SHAPE)
    ends = gain_db([0.3, 1.5], scale, z0_db, result["code_low"], result["code_high"], shape=SHAPE)
    assert result["gain_low_db"] == pytest.approx(ends[0], abs=0.05)
    assert result["gain_high_db"] == pytest.approx(ends[1], abs=0.05)
    assert 30.5 < result["span_db"] < 34.0
    assert result["error_db"] < 0.7


def test_stagger_and_stage_offsets_are_read_from_the_measurement():
    # a synthetic staggered channel, written out from the law without the module's ladder
    scale, z0_db = 1.05, 86.0
    v_lo, v_hi = scale * 0.02, scale * 2.1
    unit = (v_hi - v_lo) / 4.65
    edges = v_lo + unit * np.array([0.0, 1.06, 2.06, 3.06, 4.12])
    widths = np.diff(edges)

    def channel(vc):
        tia = sum(np.clip((vc - edges[k]) / widths[k], 0, 1) for k in range(4))
        ca = sum(np.clip((vc - edges[k] - 0.53 * unit) / widths[k], 0, 1) for k in range(4))
        return z0_db + stage_db(-1 + 0.5 * tia, 11, 3) + stage_db(-1 + 0.5 * ca, 6, 2)

    g_low, g_high = channel(0.3), channel(1.5)
    solved_scale, solved_z0 = solve(g_low, g_high, shape=(0.0, 1.0, 0.0))
    assert solved_scale == pytest.approx(scale, rel=1e-3)
    assert solved_z0 == pytest.approx(z0_db, abs=0.02)
    for vc in np.linspace(0.3, 1.5, 13):
        assert gain_db(vc, scale, z0_db, 0, 15) == pytest.approx(channel(vc), abs=1e-6)


def test_stage_offset_moves_its_own_stage_upward():
    # the CA's centres 0.1 of an interval higher: at the first CA reference the CA is 0.4 done
    (_, _), (ca_starts, widths) = stage_intervals(0.02, 2.1)
    centre = ca_starts[0] + widths[0] / 2
    shape = ((0.0, 1.0, 0.0), (0.0, 1.0, 0.1))
    assert steering_y(centre, 1.0, 0, 15, shape) == pytest.approx((-0.5, -1 + 0.5 * 0.4))
    assert steering_y(centre, 1.0, 0, 15, ((0.0, 1.0, 0.0), (0.0, 1.0, -0.1)))[1] == pytest.approx(-1 + 0.5 * 0.6)


def test_fit_channel_shape_returns_known_shape():
    vc = np.linspace(0.3, 1.5, 25)
    gains = gain_db(vc, 1.02, 86.0, 3, 10, SHAPE)
    z0_db, shape, rms = fit_channel_shape(vc, gains, 1.02, 3, 10, start=((0.1, 1.2, 0.0), (0.2, 1.2, 0.0)))
    assert rms < 0.01
    assert z0_db == pytest.approx(86.0, abs=0.05)
    assert shape[0][1] == pytest.approx(1.4, abs=0.05)
    assert shape[1][2] == pytest.approx(0.1, abs=0.02)


@pytest.mark.parametrize(
    "vc, gains",
    [
        (np.linspace(0.3, 1.5, 5), np.linspace(70, 100, 5)),
        (np.linspace(0.3, 1.5, 25), np.linspace(70, 100, 24)),
        (np.linspace(0.3, 1.5, 25), np.full(25, np.nan)),
        (np.linspace(0.3, 1.5, 25), "gains"),
    ],
)
def test_fit_channel_shape_garbled_input_raises(vc, gains):
    with pytest.raises(DataError):
        fit_channel_shape(vc, gains, 1.0, 3, 10)


def test_shapes_for_one_or_both_stages():
    assert stage_shapes((0.1, 1.2, 0.0)) == ((0.1, 1.2, 0.0), (0.1, 1.2, 0.0))
    assert stage_shapes(SHAPE) == SHAPE
    for bad in ((0.1, 1.2), ((0.1, 1.2, 0.0),) * 3, (0.1, 5.0, 0.0), "shape"):
        with pytest.raises(DataError):
            stage_shapes(bad)


def test_codes_stay_inside_their_ranges_over_the_resistor_spread():
    for scale in (0.9, 1.0, 1.1):
        code_low, code_high = choose_codes(scale, 87.0, shape=SHAPE)
        assert 0 < code_low < 15 and 0 < code_high < 15


def test_chosen_codes_clear_the_span_and_reach_the_judged_ends():
    spans, errors, reaches = code_table(1.0, 87.0, shape=SHAPE)
    code_low, code_high = choose_codes(1.0, 87.0, shape=SHAPE)
    assert reaches[code_low, code_high]
    assert spans[code_low, code_high] >= 30.5 + code_steps(spans)[code_low, code_high]
    allowed = reaches & (spans >= 30.5 + code_steps(spans))
    assert errors[code_low, code_high] == pytest.approx(errors[allowed].min())


def test_code_steps_take_the_largest_neighbour():
    spans = np.array([[30.0, 31.0], [33.0, 31.5]])
    assert code_steps(spans) == pytest.approx(np.array([[3.0, 1.0], [3.0, 1.5]]))
    assert code_steps(spans.T) == pytest.approx(code_steps(spans).T)


def test_choose_codes_moves_with_scale():
    low_codes = [choose_codes(scale, 87.0, shape=SHAPE)[0] for scale in (0.9, 1.0, 1.1)]
    high_codes = [choose_codes(scale, 87.0, shape=SHAPE)[1] for scale in (0.9, 1.0, 1.1)]
    assert high_codes == sorted(high_codes, reverse=True)
    assert high_codes[0] > high_codes[-1]
    assert low_codes[0] >= low_codes[-1]


def test_no_code_pair_raises():
    with pytest.raises(TrimError, match="no code pair"):
        choose_codes(1.0, 87.0, span_db=45.0, shape=SHAPE)


def test_solve_other_measurement_codes():
    g_low, g_high = gain_db([0.3, 1.5], 1.2, 85.0, 3, 12, shape=SHAPE)
    scale, z0_db = solve(g_low, g_high, code_low=3, code_high=12, shape=SHAPE)
    assert scale == pytest.approx(1.2, rel=2e-3)
    assert z0_db == pytest.approx(85.0, abs=0.05)


@pytest.mark.parametrize(
    "g_low, g_high",
    [
        (104.0, 70.0),
        (87.0, 87.0),
        (70.0, 70.0 + 60.0),
        (70.0, 70.0 + 5.0),
    ],
)
def test_solve_without_root_raises(g_low, g_high):
    with pytest.raises(TrimError, match="no ladder scale"):
        solve(g_low, g_high)


@pytest.mark.parametrize(
    "arguments",
    [
        (float("nan"), 100.0),
        (70.0, None),
        (70.0, "104"),
        (70.0, 100.0, 1.5, 0.3),
        (70.0, 100.0, 0.3, 1.5, 16, 15),
    ],
)
def test_solve_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        solve(*arguments)


def test_choose_codes_bad_input_raises():
    with pytest.raises(ValueError):
        choose_codes(1.0, 87.0, 1.5, 0.3)
    with pytest.raises(ValueError):
        choose_codes(float("inf"), 87.0)
    with pytest.raises(ValueError):
        choose_codes(1.0, 87.0, span_db=-1.0)


def test_trim_swapped_inputs_raise():
    g_low, g_high = gain_db([0.3, 1.5], 1.0, 87.0, 0, 15, shape=SHAPE)
    with pytest.raises(TrimError):
        trim(g_high, g_low, shape=SHAPE)

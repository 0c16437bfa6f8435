import math

import numpy as np
import pytest

from tgc import DataError, TrimError
from tgc.trim import (
    choose_codes,
    gain_db,
    interval_weights,
    ladder_ends,
    law_db,
    references,
    solve,
    steering_y,
    switching_fraction,
    trim,
)

TOP_DB = 20 * math.log10(11 / 3 * 6 / 2)


# GAIN LAW AND LADDER


def test_law_plateaus_and_weights():
    assert law_db([-1.0, -0.5, 0.0, 0.5, 1.0]) == pytest.approx(
        [-TOP_DB, 20 * math.log10(1 / 3), 0.0, 20 * math.log10(3), TOP_DB]
    )
    assert interval_weights() == pytest.approx([11.285, 9.542, 9.542, 11.285], abs=1e-3)


def test_ladder_ends_follow_codes_and_scale():
    assert ladder_ends(1.0, 0, 15) == pytest.approx((0.1, 1.85))
    assert ladder_ends(1.0, 15, 0) == pytest.approx((0.3, 1.45))
    assert ladder_ends(1.1, 0, 15) == pytest.approx((0.11, 2.035))
    low, high = ladder_ends(0.9, 7, 8)
    assert low == pytest.approx(0.9 * (0.1 + 7 * 0.2 / 15))
    assert high == pytest.approx(0.9 * (1.45 + 8 * 0.4 / 15))


def test_references_are_graded_interval_centres():
    vref = references(1.0, 0, 15)
    weights = interval_weights()
    edges = 0.1 + 1.75 * np.concatenate(([0.0], np.cumsum(weights))) / weights.sum()
    assert vref == pytest.approx((edges[:-1] + edges[1:]) / 2)
    assert np.diff(vref)[0] == pytest.approx(1.75 * (weights[0] + weights[1]) / 2 / weights.sum())


def test_steering_y_on_plateaus_and_centres():
    vref = references(1.0, 0, 15)
    assert steering_y(0.05, 1.0, 0, 15) == pytest.approx(-1.0)
    assert steering_y(1.9, 1.0, 0, 15) == pytest.approx(1.0)
    for k, centre in enumerate(vref):
        assert steering_y(centre, 1.0, 0, 15) == pytest.approx(-1 + 0.5 * (k + 0.5))
    assert gain_db(vref[1], 1.0, 87.0, 0, 15) == pytest.approx(87 + law_db(-0.25))


def test_softness_keeps_centre_and_slope():
    u = np.array([-1e-6, 0.0, 1e-6])
    for softness in (0.0, 0.1, 0.25, 0.5):
        s = switching_fraction(u, softness)
        assert s[1] == pytest.approx(0.5)
        assert (s[2] - s[0]) / 2e-6 == pytest.approx(1.0, rel=1e-5)
    assert switching_fraction([-3.0, -0.5, 0.5, 3.0], 0.0) == pytest.approx([0, 0, 1, 1])
    rounded = switching_fraction([-0.5, 0.5], 0.25)
    assert 0 < rounded[0] < 0.1 and 0.9 < rounded[1] < 1
    mirrored = 1 - switching_fraction([0.4, -0.4], 0.25)
    assert switching_fraction([-0.4, 0.4], 0.25) == pytest.approx(mirrored)
    assert switching_fraction(np.array([-1e6, 1e6]), 0.1) == pytest.approx([0, 1])
    assert np.all(np.diff(switching_fraction(np.linspace(-2, 2, 401), 0.3)) > 0)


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


def test_gain_db_rejects_bad_softness():
    with pytest.raises(DataError):
        gain_db(0.5, 1.0, 87.0, 0, 15, softness=0.8)


# TRIM PROCEDURE


@pytest.mark.parametrize("scale", [0.9, 1.0, 1.1])
@pytest.mark.parametrize("z0_db", [80.0, 87.0, 93.5])
def test_round_trip(scale, z0_db):
    g_low, g_high = gain_db([0.3, 1.5], scale, z0_db, 0, 15)
    solved_scale, solved_z0 = solve(g_low, g_high)
    assert solved_scale == pytest.approx(scale, rel=2e-3)
    assert solved_z0 == pytest.approx(z0_db, abs=0.05)

    result = trim(g_low, g_high)
    assert result["span_db"] == pytest.approx(34.0, abs=0.8)
    ends = gain_db([0.3, 1.5], scale, z0_db, result["code_low"], result["code_high"])
    assert ends == pytest.approx([z0_db - 17, z0_db + 17], abs=0.6)
    assert result["gain_low_db"] == pytest.approx(ends[0], abs=0.05)
    assert result["gain_high_db"] == pytest.approx(ends[1], abs=0.05)
    assert result["error_db"] < 0.3


def test_round_trip_with_softness():
    g_low, g_high = gain_db([0.3, 1.5], 1.05, 87.0, 0, 15, softness=0.2)
    scale, z0_db = solve(g_low, g_high, softness=0.2)
    assert scale == pytest.approx(1.05, rel=2e-3)
    assert z0_db == pytest.approx(87.0, abs=0.05)


def test_typical_targets():
    result = trim(*gain_db([0.3, 1.5], 1.0, 87.0, 0, 15))
    assert result["gain_low_db"] == pytest.approx(70.0, abs=0.4)
    assert result["gain_high_db"] == pytest.approx(104.0, abs=0.6)


def test_mid_codes_read_flat_top_but_widest_ladder_solves():
    scale = 0.9
    for code_high in (7, 8):
        assert ladder_ends(scale, 7, code_high)[1] < 1.5
    untrimmed = [gain_db(1.5, s, 87.0, 7, 8) for s in (0.85, 0.88, 0.9)]
    assert untrimmed == pytest.approx([87 + TOP_DB] * 3, abs=1e-9)

    g_low, g_high = gain_db([0.3, 1.5], scale, 87.0, 0, 15)
    assert g_high < 87 + TOP_DB - 3
    solved_scale, solved_z0 = solve(g_low, g_high)
    assert solved_scale == pytest.approx(scale, rel=2e-3)
    assert solved_z0 == pytest.approx(87.0, abs=0.05)


def test_solve_other_measurement_codes():
    g_low, g_high = gain_db([0.3, 1.5], 1.2, 85.0, 3, 12)
    scale, z0_db = solve(g_low, g_high, code_low=3, code_high=12)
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


def test_solve_ambiguous_raises():
    g_low, g_high = gain_db([0.3, 1.5], 0.825, 87.0, 0, 15)
    with pytest.raises(TrimError, match="more than one"):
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


def test_choose_codes_ties_go_to_lower_codes():
    assert choose_codes(1.0, 87.0, vc_low=0.0, vc_high=3.0) == (0, 0)


def test_choose_codes_moves_with_scale():
    low_codes = [choose_codes(scale, 87.0)[0] for scale in (0.9, 1.0, 1.1)]
    high_codes = [choose_codes(scale, 87.0)[1] for scale in (0.9, 1.0, 1.1)]
    assert low_codes == sorted(low_codes, reverse=True)
    assert high_codes == sorted(high_codes, reverse=True)
    assert high_codes[0] > high_codes[-1]


def test_choose_codes_bad_input_raises():
    with pytest.raises(ValueError):
        choose_codes(1.0, 87.0, 1.5, 0.3)
    with pytest.raises(ValueError):
        choose_codes(float("inf"), 87.0)
    with pytest.raises(ValueError):
        choose_codes(1.0, 87.0, span_db=-1.0)


def test_trim_swapped_inputs_raise():
    g_low, g_high = gain_db([0.3, 1.5], 1.0, 87.0, 0, 15)
    with pytest.raises(TrimError):
        trim(g_high, g_low)

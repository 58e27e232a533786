# ==============================================================================
# test_budget.py : quasi-analytic error rate against closed forms
# ==============================================================================

import math

import numpy as np
import pytest

from arox import budget
from arox.responses import EdgeResponses

UI = 625e-12
PER_BIT = 8
STEP = UI / PER_BIT
MIDDLE = (4 * STEP, 4 * STEP)

# PRBS7 holds the pairs (d(k), d(k-1)) = 11, 10 and 01 32 times each and 00
# 31 times, so the equal weights of a closed form become 32/127 and 31/127.
PAIRS = {(1, 1): 32, (1, 0): 32, (0, 1): 32, (0, 0): 31}


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def one_post_cursor(g0, g1, neighbours=None):
    """Edge responses whose samples at mid-UI are exactly d(k) g0 + d(k-1) g1."""
    rise = np.zeros(4 * PER_BIT)
    rise[1:PER_BIT + 1] = g0
    rise[PER_BIT + 1:] = g0 + g1
    return EdgeResponses(step=STEP, ui=UI, low=0.0, high=g0 + g1, rise=rise, fall=-rise,
                         neighbours=neighbours or {})


def bump(height):
    """Crosstalk edge response that moves only the sample of the bit the edge launches."""
    shape = np.zeros(4 * PER_BIT)
    shape[3:6] = [height / 2, height, height / 2]
    return shape


def largest(passes, high=1.0):
    low = 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    return low


# ------------------------------------------------------------------------------
# Gaussian tail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x", [-3.0, -0.5, 0.0, 0.7, 2.0, 5.0, 7.0, 9.5])
def test_erfc_matches_math(x):
    assert budget.erfc(x) == pytest.approx(math.erfc(x), rel=2e-7)


# ------------------------------------------------------------------------------
# Closed forms of "A Decision Feedback Equalizer for Dispersion Compensation in
# High Speed Optical Transmission Systems", section V
# ------------------------------------------------------------------------------

def test_eq15_one_post_cursor_without_dfe():
    g0, g1, sigma = 0.2, 0.06, 0.012
    root = 2 * math.sqrt(2) * sigma
    eq15 = 0.25 * (math.erfc((g0 - g1) / root) + math.erfc((g0 + g1) / root))
    result = budget.single_threshold_margin(one_post_cursor(g0, g1), MIDDLE, sigma, 0.0,
                                            threshold=(g0 + g1) / 2, neighbours=False)
    weighted = sum(count * q(abs(bit * g0 + last * g1 - (g0 + g1) / 2) / sigma)
                   for (bit, last), count in PAIRS.items()) / 127
    assert result.rate == pytest.approx(weighted, rel=1e-5)
    assert result.rate == pytest.approx(eq15, rel=0.015)
    assert result.rate_propagated == result.rate


def test_trained_vref_sits_between_the_mean_levels():
    g0, g1 = 0.2, 0.06
    result = budget.single_threshold_margin(one_post_cursor(g0, g1), MIDDLE, 0.012, 0.0, neighbours=False)
    expected = (g0 + g1 * 32 / 64 + g1 * 32 / 63) / 2
    for phase in budget.PHASES:
        assert list(result.thresholds[phase].values()) == [pytest.approx(expected, abs=1e-12)] * 4


def test_eq16_one_post_cursor_with_first_order_dfe():
    g0, g1, sigma = 0.2, 0.06, 0.03
    root = 2 * math.sqrt(2) * sigma
    numerator = 0.5 * math.erfc(g0 / root)
    eq16 = numerator / (1 - 0.25 * math.erfc((g0 - 2 * g1) / root))
    result = budget.margin(one_post_cursor(g0, g1), MIDDLE, sigma, 0.0, neighbours=False)
    assert result.thresholds["even"] == {(0, 0): pytest.approx(g0 / 2), (0, 1): pytest.approx(g0 / 2),
                                         (1, 0): pytest.approx(g0 / 2 + g1), (1, 1): pytest.approx(g0 / 2 + g1)}
    assert result.rate == pytest.approx(numerator, rel=1e-5)
    assert result.rate_propagated == pytest.approx(eq16, rel=2e-3)
    assert result.rate_propagated > 1.04 * result.rate


def test_swapped_thresholds_raise_the_rate_both_orders():
    g0, g1, sigma = 0.2, 0.06, 0.012
    right = {(0, 0): g0 / 2, (0, 1): g0 / 2, (1, 0): g0 / 2 + g1, (1, 1): g0 / 2 + g1}
    swapped = {"s00": g0 / 2, "s10": g0 / 2, "s01": g0 / 2 + g1, "s11": g0 / 2 + g1}
    responses = one_post_cursor(g0, g1)
    good = budget.margin(responses, MIDDLE, sigma, 0.0, thresholds=right, neighbours=False)
    bad = budget.margin(responses, MIDDLE, sigma, 0.0, thresholds=swapped, neighbours=False)
    assert good.rate == pytest.approx(q(g0 / 2 / sigma), rel=1e-5)
    assert bad.rate > 1e3 * good.rate

    falling = one_post_cursor(g0, -g1)
    mirrored = {(0, 0): g0 / 2, (0, 1): g0 / 2, (1, 0): g0 / 2 - g1, (1, 1): g0 / 2 - g1}
    assert budget.margin(falling, MIDDLE, sigma, 0.0, thresholds=mirrored, neighbours=False).rate == \
        pytest.approx(good.rate, rel=1e-5)
    assert budget.margin(falling, MIDDLE, sigma, 0.0, thresholds=right, neighbours=False).rate > 1e3 * good.rate


# ------------------------------------------------------------------------------
# Margin of a known eye
# ------------------------------------------------------------------------------

def test_margin_of_an_open_eye():
    height, sigma = 0.3, 0.002
    ones, zeros = 64 / 127, 63 / 127

    def rate(offset):
        return ones * q((height / 2 - offset) / sigma) + zeros * q((height / 2 + offset) / sigma)

    expected = min(largest(lambda m: rate(m) <= 1e-12), largest(lambda m: rate(-m) <= 1e-12))
    responses = one_post_cursor(height, 0.0)
    result = budget.margin(responses, MIDDLE, sigma, 6e-12, neighbours=False)
    assert result.margin_v == pytest.approx(expected, abs=3e-6)
    assert 0.135 < result.margin_v < 0.137
    assert result.limited_by == "+"
    assert result.phases["even"]["inner_eye_v"] == pytest.approx(height)
    single = budget.single_threshold_margin(responses, MIDDLE, sigma, 6e-12, neighbours=False)
    assert single.margin_v == pytest.approx(expected, abs=3e-6)


def test_dead_band_comes_off_the_margin_of_an_open_eye():
    height, sigma, band = 0.3, 0.002, 0.012
    ones, zeros = 64 / 127, 63 / 127

    def rate(offset):
        return ones * q((height / 2 - band - offset) / sigma) + zeros * q((height / 2 - band + offset) / sigma)

    expected = min(largest(lambda m: rate(m) <= 1e-12), largest(lambda m: rate(-m) <= 1e-12))
    responses = one_post_cursor(height, 0.0)
    plain = budget.margin(responses, MIDDLE, sigma, 0.0, neighbours=False)
    banded = budget.margin(responses, MIDDLE, sigma, 0.0, neighbours=False, dead_band_v=band)
    assert banded.margin_v == pytest.approx(expected, abs=3e-6)
    assert banded.margin_v == pytest.approx(plain.margin_v - band, abs=3e-6)
    assert banded.dead_band_v == band
    assert banded.rate == pytest.approx(rate(0.0), rel=1e-5)


def test_dead_band_raises_the_rate_of_one_post_cursor_with_dfe():
    g0, g1, sigma, band = 0.2, 0.06, 0.03, 0.01
    responses = one_post_cursor(g0, g1)
    result = budget.margin(responses, MIDDLE, sigma, 0.0, neighbours=False, dead_band_v=band)
    assert result.rate == pytest.approx(q((g0 / 2 - band) / sigma), rel=1e-5)


def test_a_negative_or_garbled_dead_band_fails():
    responses = one_post_cursor(0.3, 0.0)
    for band in (-1e-3, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            budget.margin(responses, MIDDLE, 0.002, 0.0, neighbours=False, dead_band_v=band)


def test_closed_eye_gives_a_negative_margin():
    g0, g1, sigma = 0.2, 0.18, 0.002
    result = budget.single_threshold_margin(one_post_cursor(g0, g1), MIDDLE, sigma, 0.0,
                                            threshold=(g0 + g1) / 2, neighbours=False)
    needed = largest(lambda gain: 64 / 127 * q(((g0 - g1) / 2 + gain) / sigma)
                     + 63 / 127 * q(((g0 + g1) / 2 + gain) / sigma) > 1e-12)
    assert result.rate > 1e-8
    assert result.margin_v < 0
    assert result.margin_v == pytest.approx(-needed, abs=3e-6)


@pytest.mark.parametrize("rise, fall, side", [(0.03, -0.015, "-"), (-0.03, 0.015, "+")])
def test_neighbour_patterns_both_orders(rise, fall, side):
    height, sigma = 0.3, 0.002
    ones, zeros = 64 / 127, 63 / 127
    crosstalk = {rise: 0.25, fall: 0.25, 0.0: 0.5}

    def rate(offset):
        return sum(weight * (ones * q((height / 2 - offset + value) / sigma)
                             + zeros * q((height / 2 + offset - value) / sigma))
                   for value, weight in crosstalk.items())

    expected = min(largest(lambda m: rate(m) <= 1e-12), largest(lambda m: rate(-m) <= 1e-12))
    responses = one_post_cursor(height, 0.0, neighbours={"a": (bump(rise), bump(fall))})
    switching = budget.margin(responses, MIDDLE, sigma, 0.0)
    quiet = budget.margin(responses, MIDDLE, sigma, 0.0, neighbours=False)
    assert switching.margin_v == pytest.approx(expected, abs=3e-6)
    assert switching.limited_by == side
    assert quiet.margin_v - switching.margin_v == pytest.approx(0.03, abs=2e-3)
    assert switching.patterns == 4


def test_slope_at_the_sampling_instant():
    height = 0.2
    rise = height * np.clip(np.arange(4 * PER_BIT) / (2 * PER_BIT), 0, 1)
    responses = EdgeResponses(step=STEP, ui=UI, low=0.0, high=height, rise=rise, fall=-rise)
    samples = budget.victim_samples(responses, {"even": 4 * STEP, "odd": 4 * STEP})["even"]
    lone = (samples["bit"] == 1) & (samples["last"] == 0) & (samples["before"] == 0)
    assert np.allclose(samples["value"][lone], height / 4)
    assert np.allclose(samples["slope"][lone], height / (2 * UI), rtol=1e-6)

    flat = one_post_cursor(height, 0.0)
    still = budget.margin(flat, MIDDLE, 0.002, 0.0, neighbours=False).margin_v
    assert budget.margin(flat, MIDDLE, 0.002, 20e-12, neighbours=False).margin_v == pytest.approx(still, abs=2e-6)
    steady = budget.margin(responses, (12 * STEP, 12 * STEP), 0.002, 0.0, neighbours=False).margin_v
    shaken = budget.margin(responses, (12 * STEP, 12 * STEP), 0.002, 20e-12, neighbours=False).margin_v
    assert shaken < steady - 1e-3


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_garbled_inputs_fail():
    responses = one_post_cursor(0.2, 0.06)
    with pytest.raises(KeyError):
        budget.margin(responses, {"even": 4 * STEP}, 0.002, 0.0, neighbours=False)
    with pytest.raises(ValueError):
        budget.margin(responses, (4 * STEP,), 0.002, 0.0, neighbours=False)
    with pytest.raises(ValueError):
        budget.margin(responses, (float("nan"), 0.0), 0.002, 0.0, neighbours=False)
    with pytest.raises(ValueError):
        budget.margin(responses, MIDDLE, 0.0, 0.0, neighbours=False)
    with pytest.raises(ValueError):
        budget.margin(responses, MIDDLE, 0.002, -1e-12, neighbours=False)
    with pytest.raises(KeyError):
        budget.margin(responses, MIDDLE, 0.002, 0.0, thresholds={(0, 0): 0.1, (0, 1): 0.1, (1, 0): 0.16},
                      neighbours=False)
    with pytest.raises(KeyError):
        budget.margin(responses, MIDDLE, 0.002, 0.0, thresholds={"s00": 0.1, "s01": 0.1, "s10": 0.2, "s12": 0.2},
                      neighbours=False)
    with pytest.raises(ValueError):
        budget.margin(responses, MIDDLE, 0.002, 0.0)

    broken = one_post_cursor(0.2, 0.06)
    broken.rise[5] = np.nan
    with pytest.raises(ValueError):
        budget.margin(broken, MIDDLE, 0.002, 0.0, neighbours=False)
    noisy = one_post_cursor(0.2, 0.06, neighbours={"a": (bump(0.01), bump(np.nan))})
    with pytest.raises(ValueError):
        budget.margin(noisy, MIDDLE, 0.002, 0.0)

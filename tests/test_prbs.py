# ==============================================================================
# test_prbs.py : PRBS period, runs, seeds and PWL points
# ==============================================================================

import numpy as np
import pytest

from arox.prbs import TAPS, prbs, pwl, pwl_text


def cyclic_runs(period):
    """Lengths of the runs of ones and of zeros in one period, read as a cycle."""
    start = int(np.flatnonzero(period != np.roll(period, 1))[0])
    rotated = np.roll(period, -start)
    edges = np.flatnonzero(np.diff(rotated)) + 1
    runs = {0: [], 1: []}
    for chunk in np.split(rotated, edges):
        runs[int(chunk[0])].append(len(chunk))
    return runs


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_prbs7_first_bits():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert prbs(7, 20, seed=1).tolist() == expected


@pytest.mark.parametrize("order", sorted(TAPS))
def test_recurrence_of_taps(order):
    first, second = TAPS[order]
    bits = prbs(order, 3 * 2 ** order, seed=5).astype(int)
    shift = first - second
    assert np.array_equal(bits[order:], bits[:-order] ^ bits[shift:len(bits) - order + shift])


@pytest.mark.parametrize("order", sorted(TAPS))
def test_period_is_maximal(order):
    period = 2 ** order - 1
    bits = prbs(order, 2 * period + 1, seed=1)
    assert np.array_equal(bits[period:2 * period], bits[:period])
    for divisor in range(1, period):
        if period % divisor == 0:
            assert not np.array_equal(bits[divisor:divisor + period], bits[:period])

    # 2^(n-1) ones and one zero fewer
    assert int(bits[:period].sum()) == 2 ** (order - 1)


@pytest.mark.parametrize("order", sorted(TAPS))
def test_run_lengths(order):
    period = 2 ** order - 1
    runs = cyclic_runs(prbs(order, period, seed=3))
    assert max(runs[1]) == order
    assert max(runs[0]) == order - 1
    for length in range(1, order - 1):
        assert runs[1].count(length) == 2 ** (order - length - 2)
        assert runs[0].count(length) == 2 ** (order - length - 2)
    assert runs[1].count(order - 1) == 0
    assert len(runs[0]) + len(runs[1]) == 2 ** (order - 1)


def test_seed_shifts_the_same_cycle():
    reference = prbs(7, 254, seed=1)
    other = prbs(7, 127, seed=0x55)
    assert not np.array_equal(other, reference[:127])
    assert any(np.array_equal(other, reference[shift:shift + 127]) for shift in range(127))


# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [0, 128, 256])
def test_zero_seed_refused(seed):
    with pytest.raises(ValueError):
        prbs(7, 10, seed=seed)


def test_unknown_order_refused():
    with pytest.raises(ValueError):
        prbs(8, 10)


# ------------------------------------------------------------------------------
# PWL points
# ------------------------------------------------------------------------------

def test_pwl_edges_centred_on_bit_boundaries():
    points = pwl([0, 1, 1, 0], ui=1.0, edge=0.2, low=0.75, high=1.8, delay=0.5)
    expected = [(0.0, 0.75), (1.4, 0.75), (1.6, 1.8), (3.4, 1.8), (3.6, 0.75)]
    assert len(points) == len(expected)
    for (time, volts), (want_time, want_volts) in zip(points, expected):
        assert time == pytest.approx(want_time)
        assert volts == want_volts


def test_pwl_starts_high_on_a_one():
    assert pwl([1, 1, 1], ui=1.0, edge=0.1, low=0.0, high=1.0) == [(0.0, 1.0)]


def test_pwl_text():
    assert pwl_text([(0.0, 0.75), (6.25e-10, 1.8)]) == "0 0.75 6.25e-10 1.8"

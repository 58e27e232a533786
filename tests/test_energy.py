# ==============================================================================
# test_energy.py : energy per bit from supply current
# ==============================================================================

import numpy as np
import pytest

from arox.energy import delivered, mean_current, per_bit

RATE = 1.6e9


def test_constant_current():
    # 1 mA from 1.8 V is 1.8 mW, and 1.8 mW / 1.6 Gb/s = 1.125 pJ
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, 1e-3)
    assert per_bit(time, current, 1.8, RATE, 2e-9, 8e-9) == pytest.approx(1.125, rel=1e-12)
    assert per_bit(time, current, 1.71, RATE, 2e-9, 8e-9) == pytest.approx(1.06875, rel=1e-12)
    assert per_bit(time, current, 1.8, 2.0e9, 2e-9, 8e-9) == pytest.approx(0.9, rel=1e-12)


def test_ramp_between_samples():
    # i = 1 mA/ns x t is linear, so the mean over 0.3 to 1.7 ns is 1 mA whatever the sample points
    time = np.array([0.0, 0.5e-9, 1.1e-9, 2.0e-9])
    current = time * 1e6
    assert mean_current(time, current, 0.3e-9, 1.7e-9) == pytest.approx(1e-3, rel=1e-12)
    assert per_bit(time, current, 1.8, RATE, 0.3e-9, 1.7e-9) == pytest.approx(1.125, rel=1e-12)


def test_window_picks_its_own_part():
    # 4 mA burst from 1 to 2 ns, 1 ps edges, quiet elsewhere
    time = np.array([0.0, 1.0e-9, 1.001e-9, 2.0e-9, 2.001e-9, 4.0e-9])
    current = np.array([0.0, 0.0, 4e-3, 4e-3, 0.0, 0.0])
    charge = 4e-3 * 1.0e-9
    assert mean_current(time, current, 0.0, 4.0e-9) == pytest.approx(charge / 4.0e-9, rel=1e-12)
    assert mean_current(time, current, 0.5e-9, 3.0e-9) == pytest.approx(charge / 2.5e-9, rel=1e-12)
    assert mean_current(time, current, 2.5e-9, 4.0e-9) == 0.0
    assert mean_current(time, current, 1.2e-9, 1.8e-9) == pytest.approx(4e-3, rel=1e-12)


def test_ngspice_source_current_flipped():
    time = np.linspace(0, 10e-9, 101)
    source = np.full(101, -1e-3)
    assert np.all(delivered(source) == 1e-3)
    assert per_bit(time, delivered(source), 1.8, RATE, 1e-9, 9e-9) == pytest.approx(1.125, rel=1e-12)
    with pytest.raises(ValueError):
        per_bit(time, source, 1.8, RATE, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_window_outside_data(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        per_bit(time, np.full(11, 1e-3), 1.8, RATE, start, stop)


def test_garbled_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, 1e-3)
    with pytest.raises(ValueError):
        per_bit(time[:-1], current, 1.8, RATE, 1e-9, 9e-9)
    broken = current.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        per_bit(time, broken, 1.8, RATE, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        per_bit(time[::-1], current, 1.8, RATE, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        per_bit(time, current, 0.0, RATE, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        per_bit(time, current, 1.8, -RATE, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Several runs
# ------------------------------------------------------------------------------

def test_runs_weighted_by_duration():
    # 1 mA over 6 ns and 3 mA over 2 ns average 1.5 mA, which is 1.6875 pJ at 1.8 V and 1.6 Gb/s
    from arox.energy import per_bit_over_runs
    time = np.linspace(0, 10e-9, 11)
    runs = [(time, np.full(11, 1e-3), 2e-9, 8e-9), (time, np.full(11, 3e-3), 1e-9, 3e-9)]
    assert per_bit_over_runs(runs, 1.8, RATE) == pytest.approx(1.6875, rel=1e-12)
    assert per_bit_over_runs(runs[::-1], 1.8, RATE) == pytest.approx(1.6875, rel=1e-12)
    with pytest.raises(ValueError):
        per_bit_over_runs([], 1.8, RATE)
    with pytest.raises(ValueError):
        per_bit_over_runs(runs + [(time, np.full(11, 1e-3), 9e-9, 12e-9)], 1.8, RATE)

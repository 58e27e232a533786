# ==============================================================================
# test_dac.py : threshold extraction of the DAC bench
# ==============================================================================

import numpy as np
import pytest

from arox import dac

SWEPT = np.arange(-dac.SWEEP, dac.SWEEP + dac.SWEEP_STEP / 2, dac.SWEEP_STEP)


def summer_transfer(threshold):
    """A compressive summer: differential output against input, zero at the threshold."""
    return 0.4 * np.tanh((SWEPT - threshold) / 0.4)


def sweeps(threshold_of):
    swept, output, code = [], [], []
    for value in dac.CODES:
        swept.append(SWEPT)
        output.append(summer_transfer(threshold_of(value)))
        code.append(np.full(SWEPT.size, value))
    return np.concatenate(swept), np.concatenate(output), np.concatenate(code)


def measured(threshold_of):
    return dac.figures(dac.thresholds(*sweeps(threshold_of)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_linear_dac_gives_its_step_range_and_reach():
    result = measured(lambda code: code * 2.5e-3)
    assert result["step_mv"] == pytest.approx(2.5, abs=0.01)
    assert result["range_mv"] == pytest.approx(250.0, abs=0.2)
    assert result["reach_mv"] == pytest.approx(637.5, abs=0.5)
    assert result["reversals"] == 0


def test_double_step_is_reported_as_double():
    result = measured(lambda code: code * 1.25e-3)
    assert result["step_mv"] == pytest.approx(1.25, abs=0.01)
    assert result["range_mv"] == pytest.approx(125.0, abs=0.2)


def test_offset_is_taken_out_of_range_and_reach():
    result = measured(lambda code: 0.03 + code * 2e-3)
    assert result["range_mv"] == pytest.approx(200.0, abs=0.2)
    assert result["reach_mv"] == pytest.approx(510.0, abs=0.5)


def test_swapped_sign_shows_as_reversals_and_negative_range():
    result = measured(lambda code: -code * 2.5e-3)
    assert result["reversals"] == 2 * dac.FULL
    assert result["range_mv"] < 0
    assert result["reach_mv"] < 0


def test_smaller_side_sets_range_in_both_orders():
    upper = measured(lambda code: code * (2.5e-3 if code > 0 else 2e-3))
    lower = measured(lambda code: code * (2e-3 if code > 0 else 2.5e-3))
    assert upper["range_mv"] == pytest.approx(200.0, abs=0.2)
    assert lower["range_mv"] == pytest.approx(200.0, abs=0.2)


def test_largest_step_is_found_on_either_side():
    def carry(at):
        return lambda code: code * 2e-3 + (3e-3 if code >= at else 0.0)
    assert measured(carry(128))["step_mv"] == pytest.approx(5.0, abs=0.02)
    assert measured(carry(-127))["step_mv"] == pytest.approx(5.0, abs=0.02)


def test_one_reversal_is_counted():
    result = measured(lambda code: code * 2e-3 - (3e-3 if code >= 128 else 0.0))
    assert result["reversals"] == 1


def test_crossing_is_interpolated_between_sweep_points():
    assert dac.crossing(SWEPT, 0.9 * (SWEPT - 0.1234)) == pytest.approx(0.1234, abs=1e-6)
    assert dac.crossing(SWEPT, summer_transfer(-0.3071)) == pytest.approx(-0.3071, abs=1e-4)


def test_pin_levels_follow_the_sign_convention():
    raised = dac.levels(5, 1.8)
    lowered = dac.levels(-5, 1.8)
    assert raised["vsign"] == 0.0 and lowered["vsign"] == 1.8
    assert [raised[f"vmag{bit}"] for bit in range(8)] == [1.8, 0, 1.8, 0, 0, 0, 0, 0]
    assert [lowered[f"vmag{bit}"] for bit in range(8)] == [1.8, 0, 1.8, 0, 0, 0, 0, 0]


def test_single_pole_bandwidth():
    frequency = np.logspace(6, 10.3, 173)
    for pole in (1e9, 2e9):
        gain = 0.98 / np.sqrt(1 + (frequency / pole) ** 2)
        assert dac.bandwidth(frequency, gain) == pytest.approx(pole, rel=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_code_fails():
    swept, output, code = sweeps(lambda value: value * 2e-3)
    keep = code != 37
    with pytest.raises(dac.MeasurementError):
        dac.figures(dac.thresholds(swept[keep], output[keep], code[keep]))


def test_falling_output_fails():
    with pytest.raises(dac.MeasurementError):
        dac.crossing(SWEPT, -summer_transfer(0.05))


def test_output_without_crossing_fails():
    with pytest.raises(dac.MeasurementError):
        dac.crossing(SWEPT, summer_transfer(-1.5))


def test_garbled_sweep_fails():
    output = summer_transfer(0.0)
    broken = output.copy()
    broken[10] = np.nan
    with pytest.raises(dac.MeasurementError):
        dac.crossing(SWEPT, broken)
    with pytest.raises(dac.MeasurementError):
        dac.crossing(SWEPT[::-1], output)
    with pytest.raises(dac.MeasurementError):
        dac.crossing(SWEPT[:-1], output)
    with pytest.raises(dac.MeasurementError):
        dac.thresholds(SWEPT, output, np.full(SWEPT.size, 2.5))


def test_bandwidth_without_roll_off_fails():
    frequency = np.logspace(6, 9, 50)
    with pytest.raises(dac.MeasurementError):
        dac.bandwidth(frequency, np.ones(50))
    gain = 1 / np.sqrt(1 + (frequency / 1e8) ** 2)
    gain[5] = np.nan
    with pytest.raises(dac.MeasurementError):
        dac.bandwidth(frequency, gain)

# ==============================================================================
# test_dac.py : threshold, glitch and settling extraction of the DAC bench
# ==============================================================================

import numpy as np
import pytest

from arox import dac

SWEPT = np.arange(-dac.SWEEP, dac.SWEEP + dac.SWEEP_STEP / 2, dac.SWEEP_STEP)
UNIT = 2.3e-3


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
    assert raised["sign"] == 0.0 and lowered["sign"] == 1.8
    assert [raised[f"mag{bit}"] for bit in range(8)] == [1.8, 0, 1.8, 0, 0, 0, 0, 0]
    assert [lowered[f"mag{bit}"] for bit in range(8)] == [1.8, 0, 1.8, 0, 0, 0, 0, 0]


def test_gain_at_threshold():
    output = 0.8 * (SWEPT - 0.1)
    code = np.zeros(SWEPT.size)
    assert dac.slopes(SWEPT, output, code, {0: 0.1})[0] == pytest.approx(0.8, rel=1e-6)


def test_transfer_stimulus_reads_every_step_at_its_settled_end():
    codes = [-3, 0, 3]
    centres = {code: code * UNIT for code in codes}
    text, samples = dac.transfer_stimulus(codes, 1.8, centres, dac.FINE_SPAN)
    assert len(samples) == 3 * 4
    assert [sample[1] for sample in samples[:4]] == [-3] * 4
    assert samples[0][2] == pytest.approx(-3 * UNIT - 0.09)
    assert samples[3][2] == pytest.approx(-3 * UNIT + 0.09)
    assert samples[0][0] == pytest.approx(dac.CODE_SETTLE)
    assert samples[1][0] - samples[0][0] == pytest.approx(dac.STEP_SETTLE)
    assert "Vmag0 mag0 0 pwl(" in text and "Vdiff inp inn pwl(" in text and ".param transfer_stop=" in text


def test_sampled_table_follows_the_input_steps():
    codes = [0, 1]
    text, samples = dac.transfer_stimulus(codes, 1.8, {0: 0.0, 1: UNIT}, dac.FINE_SPAN)
    time = np.union1d(np.linspace(0, samples[-1][0], 2001), [sample[0] for sample in samples])
    level = np.interp(time, [sample[0] for sample in samples], [sample[2] for sample in samples])
    table = dac.sampled({"time": time, "difference": level - 0.001}, samples)
    assert table["difference"] == pytest.approx(table["swept"] - 0.001, abs=1e-9)
    with pytest.raises(dac.MeasurementError):
        dac.sampled({"time": time[:-100], "difference": level[:-100]}, samples)


# ------------------------------------------------------------------------------
# Glitch and settling
# ------------------------------------------------------------------------------

TIME = np.arange(0, 12e-9 + 2.5e-12, 5e-12)
EDGE = 3e-9


def step_output(size, tau=0.3e-9, glitch=0.0, start=-0.1576, step=-2.3e-3):
    """A one-code step at EDGE with an exponential settling and a decaying glitch of known peak."""
    after = TIME >= EDGE
    output = np.full(TIME.size, start)
    age = TIME[after] - EDGE
    output[after] = start + step * (1 - np.exp(-age / tau)) + glitch * np.exp(-age / size)
    return output


def test_glitch_of_known_size_is_referred_through_the_gain():
    output = step_output(0.1e-9, glitch=0.100)
    found = dac.step_response(TIME, output, EDGE, 12e-9, gain=1.0, band=2.3e-3)
    assert found["glitch"] == pytest.approx(0.100, abs=0.003)
    halved = dac.step_response(TIME, output, EDGE, 12e-9, gain=2.0, band=2.3e-3)
    assert halved["glitch"] == pytest.approx(0.050, abs=0.002)


def test_settling_time_of_a_known_decay():
    # A 100 mV glitch decaying with 0.5 ns falls under 2.3 mV after 0.5 ln(100 / 2.3) ns
    output = step_output(0.5e-9, glitch=0.100, tau=1e-12)
    found = dac.step_response(TIME, output, EDGE, 12e-9, gain=1.0, band=2.3e-3)
    assert found["settle"] == pytest.approx(0.5e-9 * np.log(100 / 2.3), abs=20e-12)


def test_clean_step_settles_at_once():
    output = step_output(0.1e-9, tau=1e-12)
    found = dac.step_response(TIME, output, EDGE, 12e-9, gain=1.0, band=2.3e-3)
    assert found["settle"] < 0.02e-9
    assert found["glitch"] == pytest.approx(2.3e-3, abs=1e-4)


def test_worst_step_is_picked_in_both_orders():
    small = ((63, 64), {"glitch": 0.05, "settle": 2e-9})
    large = ((127, 128), {"glitch": 0.2, "settle": 1e-9})
    for order in ([small, large], [large, small]):
        worst = dac.worst_steps(order)
        assert worst["glitch"] == 0.2 and worst["glitch_step"] == (127, 128)
        assert worst["settle"] == 2e-9 and worst["settle_step"] == (63, 64)


def test_code_sources_hold_each_code_through_its_window():
    threshold = {code: code * UNIT for code in dac.CODES}
    text = dac.code_sources([(63, 64), (64, 63)], 1.8, threshold)
    line = next(row for row in text.split("\n") if row.startswith("Vmag6 "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert (dac.WINDOW, 1.8) in points
    assert (dac.START + dac.WINDOW, 1.8) in points
    assert (dac.START + dac.WINDOW + dac.EDGE, 0.0) in points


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


def test_unsettled_step_fails():
    output = step_output(20e-9, glitch=0.100)
    with pytest.raises(dac.MeasurementError):
        dac.step_response(TIME, output, EDGE, 12e-9, gain=1.0, band=2.3e-3)


def test_garbled_step_response_fails():
    output = step_output(0.1e-9, glitch=0.1)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(dac.MeasurementError):
        dac.step_response(TIME, broken, EDGE, 12e-9, gain=1.0, band=2.3e-3)
    with pytest.raises(dac.MeasurementError):
        dac.step_response(TIME, output, EDGE, 20e-9, gain=1.0, band=2.3e-3)
    with pytest.raises(dac.MeasurementError):
        dac.step_response(TIME, output, EDGE, 12e-9, gain=-1.0, band=2.3e-3)
    with pytest.raises(dac.MeasurementError):
        dac.worst_steps([])


def test_code_beyond_full_scale_fails():
    with pytest.raises(dac.MeasurementError):
        dac.levels(256, 1.8)


# ------------------------------------------------------------------------------
# First pass shared by the transfer and settle sweeps
# ------------------------------------------------------------------------------

def test_given_first_pass_centres_the_sweep_and_runs_no_other(monkeypatch, tmp_path):
    passes = []

    def sweep_pass(corner, folder, codes, centres, span):
        passes.append((folder, list(codes), centres, span))
        return None, None

    monkeypatch.setattr(dac, "sweep_pass", sweep_pass)
    found = ([-255, 0, 255], [-0.60, 0.01, 0.62])
    dac.sweep_table("tt", tmp_path, [-100, 0, 100], found)
    assert len(passes) == 1
    folder, codes, centres, span = passes[0]
    assert folder == tmp_path and codes == [-100, 0, 100] and span == dac.FINE_SPAN
    assert centres[0] == pytest.approx(0.01)
    assert centres[100] == pytest.approx(0.01 + 0.61 * 100 / 255)
    assert centres[-100] == pytest.approx(0.01 - 0.61 * 100 / 255)


def test_first_pass_runs_the_coarse_codes_in_its_own_folder(monkeypatch, tmp_path):
    passes = []

    def sweep_pass(corner, folder, codes, centres, span):
        passes.append((folder, list(codes), span))
        swept, output, code = [], [], []
        for value in codes:
            levels = dac.input_levels(centres[value], span)
            swept.append(levels)
            output.append(0.4 * np.tanh((levels - value * 2.5e-3) / 0.4))
            code.append(np.full(levels.size, value))
        return None, {"swept": np.concatenate(swept), "difference": np.concatenate(output),
                      "code": np.concatenate(code)}

    monkeypatch.setattr(dac, "sweep_pass", sweep_pass)
    codes, levels_found = dac.first_pass("tt", tmp_path)
    assert passes[0][0] == tmp_path / "coarse" and passes[0][2] == dac.COARSE_SPAN
    assert codes == list(range(-dac.FULL, dac.FULL + 1, dac.COARSE))
    assert levels_found == pytest.approx([code * 2.5e-3 for code in codes], abs=1e-5)


def test_garbled_first_pass_fails():
    good = ([-255, 0, 255], [-0.60, 0.01, 0.62])
    assert dac.check_first_pass(good) is good
    for bad in (([-255, 0, 255], [-0.60, 0.62, 0.01]), ([-255, 0, 255], [-0.60, np.nan, 0.62]),
                ([255, 0, -255], [-0.60, 0.01, 0.62]), ([0, 255], [0.01, 0.62, 0.7]), ([0], [0.01])):
        with pytest.raises(dac.MeasurementError):
            dac.check_first_pass(bad)

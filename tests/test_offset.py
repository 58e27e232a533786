# ==============================================================================
# test_offset.py : decisions, searches, flips and trim code of the offset bench
# ==============================================================================

import numpy as np
import pytest

from arox import offset

VDD = 1.8


def slicer_run(stimulus, threshold, hysteresis=0.0):
    """Ideal slicer answers to the reads of a ramp stimulus: q and qb at every read instant."""
    previous, time, q, qb = 0, [], [], []
    for at, value, tag in stimulus.reads:
        level = threshold + (-hysteresis / 2 if previous else hysteresis / 2)
        bit = int(value > level)
        previous = bit
        time += [at - 0.1e-9, at + 0.1e-9]
        q += [VDD * bit] * 2
        qb += [VDD * (1 - bit)] * 2
    return np.array(time), np.array(q), np.array(qb)


def loop_run(stimulus, thresholds, hysteresis=0.0):
    """Ideal slicer in the loop of a stimulus with searches: time, q, qb and the test input.

    thresholds gives the threshold of each read tag. A search moves its level by its next step against
    the decision before, as the integrator of the deck does.
    """
    plan_time, plan_value = zip(*stimulus.input)
    steps = {tag: list(search["steps"]) for tag, search in stimulus.searches.items()}
    time, q, qb, test = [], [], [], []
    previous, level, last_tag = 0, 0.0, None
    for at, value, tag in stimulus.reads:
        edge = at - offset.READ_AT * offset.PERIOD
        if value is not None:
            level = value
        elif tag == last_tag:
            step = steps[tag].pop(0)
            level += step if previous == 0 else -step
        else:
            level = float(np.interp(edge, plan_time, plan_value))
        bit = int(level > thresholds[tag] + (-hysteresis / 2 if previous else hysteresis / 2))
        previous, last_tag = bit, tag
        time += [edge - 1e-12, at + 0.1e-9]
        q += [VDD * bit] * 2
        qb += [VDD * (1 - bit)] * 2
        test += [level] * 2
    return np.array(time), np.array(q), np.array(qb), np.array(test)


def trim_figures(raw, residual, hysteresis=0.0):
    stimulus = offset.trim_stimulus(VDD)
    thresholds = {"warmup": raw, "raw": raw, "residual": residual}
    time, q, qb, test = loop_run(stimulus, thresholds, hysteresis)
    found = offset.decisions(time, q, qb, stimulus.reads, VDD, test)
    return offset.search_figures(found, stimulus.searches)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.0012, -0.0021])
def test_ramps_give_offset_and_no_hysteresis(threshold):
    stimulus = offset.systematic_stimulus(VDD)
    found = offset.decisions(*slicer_run(stimulus, threshold), stimulus.reads, VDD)
    result = offset.ramp_figures(found)
    assert result["offset"] == pytest.approx(threshold, abs=offset.FINE_STEP / 2)
    assert result["hysteresis"] == pytest.approx(0.0, abs=1e-12)


def test_hysteresis_has_its_sign_and_size():
    stimulus = offset.systematic_stimulus(VDD)
    found = offset.decisions(*slicer_run(stimulus, 0.0004, hysteresis=0.002), stimulus.reads, VDD)
    result = offset.ramp_figures(found)
    assert result["hysteresis"] == pytest.approx(0.002, abs=offset.FINE_STEP)
    assert result["offset"] == pytest.approx(0.0004, abs=offset.FINE_STEP / 2)


@pytest.mark.parametrize("raw", [-0.0123, 0.0271, 0.0597, -0.0609, 0.0003])
def test_raw_search_brackets_the_threshold(raw):
    result = trim_figures(raw, 0.0)
    assert result["raw"] == pytest.approx(raw, abs=offset.RAW_STEP / 2)
    assert result["raw"] / offset.RAW_STEP - 0.5 == pytest.approx(round(result["raw"] / offset.RAW_STEP - 0.5))


def test_binary_search_of_a_known_sequence():
    steps = [0.004, 0.002, 0.001]
    assert offset.bracket([0.0, 0.004, 0.002, 0.001], [0, 1, 1, 0], steps) == pytest.approx(0.0015)
    assert offset.bracket([0.0, -0.004, -0.002, -0.003], [1, 0, 1, 1], steps) == pytest.approx(-0.0035)


@pytest.mark.parametrize("residual", [0.0011, -0.0037, 0.0138, -0.0002])
def test_residual_search_gives_offset_and_no_hysteresis(residual):
    result = trim_figures(0.02, residual)
    assert result["offset"] == pytest.approx(residual, abs=offset.FINE_STEP / 2)
    assert result["hysteresis"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("hysteresis", [0.0006, 0.0009])
def test_residual_hysteresis_has_its_sign_and_size(hysteresis):
    result = trim_figures(-0.01, 0.0013, hysteresis)
    assert result["hysteresis"] == pytest.approx(hysteresis, abs=offset.FINE_STEP)
    assert result["hysteresis"] > 0
    assert result["offset"] == pytest.approx(0.0013, abs=offset.FINE_STEP / 2)


def test_dither_flips_of_a_known_sequence():
    steps = [0.002, 0.001, 0.0005, 0.0005, 0.0005, 0.0005]
    values = [0.0, 0.002, 0.001, 0.0005, 0.001, 0.0005, 0.001]
    bits = [0, 1, 1, 0, 1, 0, 1]
    rising, falling = offset.dither_flips(values, bits, steps)
    assert rising == pytest.approx([0.00075, 0.00075])
    assert falling == pytest.approx([0.00075, 0.00075])


def test_rate_pulses_move_by_their_steps_between_clock_edges():
    stimulus = offset.trim_stimulus(VDD)
    for search in stimulus.searches.values():
        corners = search["rate"][1:]
        pulses = [corners[index:index + 4] for index in range(0, len(corners), 4)]
        assert len(pulses) == len(search["steps"])
        for pulse, step in zip(pulses, search["steps"]):
            time, rate = np.array(pulse).T
            area = float(np.sum((rate[1:] + rate[:-1]) / 2 * np.diff(time)))
            assert area / offset.SEEK_CAP == pytest.approx(step, rel=1e-6)
            phase = (time / offset.PERIOD) % 1
            assert phase.min() > 0.5 and phase.max() < 0.7


def test_aperture_flip_in_time():
    stimulus = offset.aperture_stimulus(VDD)
    delays = [value for _, value, tag in stimulus.reads if tag == "aperture"]
    found = [(value, int(value < 0.07e-9), "aperture") for value in delays]
    assert offset.aperture_figure(found) == pytest.approx(0.07e-9, abs=0.011e-9)


def test_trim_strobes_follow_the_bits_from_the_top():
    stimulus = offset.trim_stimulus(VDD)
    bits = range(offset.TRIM_BITS - 1, -1, -1)
    sets = [stimulus.strobes[f"set{bit}"][0][0] for bit in bits]
    takes = [stimulus.strobes[f"take{bit}"][0][0] for bit in bits]
    assert stimulus.strobes["take_s"][0][0] < sets[0]
    assert all(first < second for first, second in zip(sets, takes))
    assert all(take < following for take, following in zip(takes, sets[1:]))
    assert all(take - set_ > 2 * offset.PERIOD for set_, take in zip(sets, takes))
    assert not any(stimulus.strobes[f"{kind}{bit}"] for kind in ("set", "take")
                   for bit in range(offset.TRIM_BITS, offset.BITS))


def test_sign_from_the_first_raw_read_loaded_after_the_raw_search():
    stimulus = offset.trim_stimulus(VDD)
    raw = [at for at, _, tag in stimulus.reads if tag == "raw"]
    residual = [at for at, _, tag in stimulus.reads if tag == "residual"]
    warmup = [at for at, value, tag in stimulus.reads if tag == "warmup"]
    assert len(raw) == len(offset.RAW_STEPS) + 1
    assert len(residual) == len(offset.RESIDUAL_STEPS) + 1
    assert warmup and max(warmup) < min(raw)
    assert stimulus.strobes["sample_s"][0][0] == pytest.approx(min(raw))
    assert stimulus.strobes["take_s"][0][0] == pytest.approx(max(raw))
    assert min(residual) > stimulus.strobes["take0"][0][0] + offset.SETTLE * offset.PERIOD


def test_trim_code_in_sign_and_magnitude():
    assert offset.trim_code(0.0, [0, 0, 0, 0, 1.8, 0, 0, 0], VDD) == 8
    assert offset.trim_code(1.8, [1.8, 0, 0, 0, 0, 0, 0, 1.8], VDD) == -129


def test_worst_in_both_orders():
    assert offset.worst([0.001, -0.004, 0.003]) == (-0.004, 1)
    assert offset.worst([0.003, -0.004, 0.001]) == (-0.004, 1)
    assert offset.worst([-0.002, 0.005])[0] == 0.005
    assert offset.worst([0.005, -0.002])[0] == 0.005


def test_unmoved_corners_are_dropped():
    points = [(0.0, 0.0), (1.0, 0.0), (1.1, 0.0), (2.0, 0.0), (2.1, 0.5), (3.0, 0.5), (3.1, 0.5)]
    assert offset.changes(points) == [(0.0, 0.0), (2.0, 0.0), (2.1, 0.5), (3.1, 0.5)]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_flip_inside_the_ramp_fails():
    stimulus = offset.systematic_stimulus(VDD)
    found = offset.decisions(*slicer_run(stimulus, 0.02), stimulus.reads, VDD)
    with pytest.raises(offset.MeasurementError):
        offset.ramp_figures(found)


def test_chattering_decision_fails():
    with pytest.raises(offset.MeasurementError):
        offset.flip([0, 1, 2, 3, 4], [0, 1, 0, 1, 1])


def test_thresholds_beyond_the_searches_fail():
    with pytest.raises(offset.MeasurementError, match="reach"):
        trim_figures(0.07, 0.0)
    with pytest.raises(offset.MeasurementError, match="flip"):
        trim_figures(0.01, 0.025)


def test_search_that_does_not_follow_the_slicer_fails():
    steps = [0.004, 0.002, 0.001]
    with pytest.raises(offset.MeasurementError, match="move"):
        offset.bracket([0.0, 0.004, 0.002, 0.003], [0, 1, 1, 0], steps)
    with pytest.raises(offset.MeasurementError, match="move"):
        offset.dither_flips([0.0, 0.004, 0.0021, 0.0011], [0, 1, 1, 0], [0.004, 0.001, 0.001])
    with pytest.raises(offset.MeasurementError):
        offset.dither_flips([0.0, 0.004], [0, 1, 1], steps)


def test_spread_dither_flips_fail():
    with pytest.raises(offset.MeasurementError, match="spread"):
        offset.threshold([0.0005, 0.0015], 0.0005, "rising")
    with pytest.raises(offset.MeasurementError, match="no rising"):
        offset.threshold([], 0.0005, "rising")


def test_undecided_slicer_fails():
    stimulus = offset.systematic_stimulus(VDD)
    time, q, qb = slicer_run(stimulus, 0.0)
    q[40:44] = VDD / 2
    qb[40:44] = VDD / 2
    with pytest.raises(offset.MeasurementError):
        offset.decisions(time, q, qb, stimulus.reads, VDD)


def test_short_or_garbled_run_fails():
    stimulus = offset.systematic_stimulus(VDD)
    time, q, qb = slicer_run(stimulus, 0.0)
    with pytest.raises(offset.MeasurementError):
        offset.decisions(time[:-10], q[:-10], qb[:-10], stimulus.reads, VDD)
    broken = q.copy()
    broken[3] = np.nan
    with pytest.raises(offset.MeasurementError):
        offset.decisions(time, broken, qb, stimulus.reads, VDD)
    with pytest.raises(offset.MeasurementError):
        offset.ramp_figures([])
    with pytest.raises(offset.MeasurementError):
        offset.search_figures([], {})
    with pytest.raises(offset.MeasurementError):
        offset.trim_code(0.0, [2.5] + [0] * 7, VDD)
    with pytest.raises(offset.MeasurementError):
        offset.worst([])


def test_search_reads_need_the_test_input():
    stimulus = offset.trim_stimulus(VDD)
    time, q, qb, test = loop_run(stimulus, {"warmup": 0.01, "raw": 0.01, "residual": 0.0})
    with pytest.raises(offset.MeasurementError, match="test input"):
        offset.decisions(time, q, qb, stimulus.reads, VDD)
    test[5] = np.nan
    with pytest.raises(offset.MeasurementError):
        offset.decisions(time, q, qb, stimulus.reads, VDD, test)


def test_clock_delay_of_a_known_shift():
    time = np.arange(0, 10e-9, 1e-12)
    delay = 47e-12
    phase = ((time - delay) % offset.PERIOD) / offset.PERIOD
    clock = np.where((phase < 0.5) & (time >= offset.PERIOD), VDD, 0.0)
    assert offset.clock_delay({"time": time, "clk": clock}, VDD) == pytest.approx(delay, abs=2e-12)


def test_stimulus_text_holds_every_source():
    text = offset.trim_stimulus(VDD).text()
    for name in ["Vclk clk_src", "Btestp inp ctlep", "Btestn ctlen inn", "Btest test", "Vrate_raw",
                 "Bseek_residual", "Vclear clear", "Vtake_s take_s", "Vset4 set4", "Vtake0 take0", ".tran"]:
        assert name in text
    assert text.strip().endswith(f"0 {offset.MAX_STEP:.4e}")
    ramps = offset.systematic_stimulus(VDD).text()
    assert "Vtestp inp ctlep" in ramps and "Btest" not in ramps


def test_aperture_holds_its_code_and_centres_the_step():
    stimulus = offset.aperture_stimulus(1.8, code=48, centre=0.12)
    set_bits = sorted(int(name[3:]) for name, pulses in stimulus.strobes.items()
                      if name.startswith("set") and pulses)
    assert set_bits == [4, 5]
    # A positive sign is loaded from two clocks of a large input, then the step moves about the centre
    assert stimulus.strobes["sample_s"] and stimulus.strobes["take_s"]
    assert stimulus.strobes["sample_s"][0][0] < stimulus.strobes["take_s"][0][0]
    steps = [value for _, value in stimulus.input if value not in (0.0, offset.SIGN_INPUT)]
    assert set(round(value, 9) for value in steps) == {round(0.12 - offset.STEP_SIZE / 2, 9),
                                                       round(0.12 + offset.STEP_SIZE / 2, 9)}
    assert min(steps) == pytest.approx(0.12 - offset.STEP_SIZE / 2)
    assert max(steps) == pytest.approx(0.12 + offset.STEP_SIZE / 2)


@pytest.mark.parametrize("code", [0, -48])
def test_aperture_at_code_zero_or_negative_loads_no_sign(code):
    stimulus = offset.aperture_stimulus(1.8, code=code)
    assert not stimulus.strobes["take_s"]
    assert bool(stimulus.strobes["set4"]) == (code != 0)


@pytest.mark.parametrize("code", [256, -256, -2.5])
def test_aperture_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        offset.aperture_stimulus(1.8, code=code)

# ==============================================================================
# test_offset.py : decisions, flips and trim code of the offset bench
# ==============================================================================

import numpy as np
import pytest

from arox import offset

VDD = 1.8


def slicer_run(stimulus, threshold, hysteresis=0.0):
    """Ideal slicer answers to the reads of a stimulus: q and qb at every read instant."""
    decided, previous, time, q, qb = [], 0, [], [], []
    for at, value, tag in stimulus.reads:
        level = threshold + (-hysteresis / 2 if previous else hysteresis / 2)
        bit = int(value > level)
        previous = bit
        time += [at - 0.1e-9, at + 0.1e-9]
        q += [VDD * bit] * 2
        qb += [VDD * (1 - bit)] * 2
    return np.array(time), np.array(q), np.array(qb)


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


def test_raw_offset_from_the_coarse_ramp():
    stimulus = offset.trim_stimulus(VDD)
    time, q, qb = slicer_run(stimulus, -0.0125)
    raw = [item for item in offset.decisions(time, q, qb, stimulus.reads, VDD) if item[2] == "raw"]
    values, bits = zip(*[(value, bit) for value, bit, _ in raw])
    assert offset.flip(values, bits) == pytest.approx(-0.0125, abs=offset.RAW_STEP / 2)


def test_aperture_flip_in_time():
    stimulus = offset.aperture_stimulus(VDD)
    delays = [value for _, value, tag in stimulus.reads if tag == "aperture"]
    found = [(value, int(value < 0.07e-9), "aperture") for value in delays]
    assert offset.aperture_figure(found) == pytest.approx(0.07e-9, abs=0.011e-9)


def test_trim_strobes_follow_the_bits_from_the_top():
    stimulus = offset.trim_stimulus(VDD)
    sets = [stimulus.strobes[f"set{bit}"][0][0] for bit in range(offset.BITS - 1, -1, -1)]
    takes = [stimulus.strobes[f"take{bit}"][0][0] for bit in range(offset.BITS - 1, -1, -1)]
    assert stimulus.strobes["take_s"][0][0] < sets[0]
    assert all(first < second for first, second in zip(sets, takes))
    assert all(take < following for take, following in zip(takes, sets[1:]))
    assert takes[0] - sets[0] > 2 * offset.PERIOD


def test_trim_code_in_sign_and_magnitude():
    assert offset.trim_code(0.0, [0, 0, 0, 0, 1.8, 0, 0, 0], VDD) == 8
    assert offset.trim_code(1.8, [1.8, 0, 0, 0, 0, 0, 0, 1.8], VDD) == -129


def test_worst_in_both_orders():
    assert offset.worst([0.001, -0.004, 0.003]) == (-0.004, 1)
    assert offset.worst([0.003, -0.004, 0.001]) == (-0.004, 1)
    assert offset.worst([-0.002, 0.005])[0] == 0.005
    assert offset.worst([0.005, -0.002])[0] == 0.005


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
        offset.trim_code(0.0, [2.5] + [0] * 7, VDD)
    with pytest.raises(offset.MeasurementError):
        offset.worst([])


def test_clock_delay_of_a_known_shift():
    time = np.arange(0, 10e-9, 1e-12)
    delay = 47e-12
    phase = ((time - delay) % offset.PERIOD) / offset.PERIOD
    clock = np.where((phase < 0.5) & (time >= offset.PERIOD), VDD, 0.0)
    assert offset.clock_delay({"time": time, "clk": clock}, VDD) == pytest.approx(delay, abs=2e-12)


def test_offset_beyond_the_fine_steps_is_still_found():
    stimulus = offset.trim_stimulus(VDD)
    found = offset.decisions(*slicer_run(stimulus, -0.0081), stimulus.reads, VDD)
    assert offset.ramp_figures(found)["offset"] == pytest.approx(-0.0081, abs=offset.WIDE_STEP / 2)


def test_stimulus_text_holds_every_source():
    text = offset.trim_stimulus(VDD).text()
    for name in ["Vclk clk_src", "Vtestp inp ctlep", "Vtestn ctlen inn", "Vclear clear", "Vtake_s take_s",
                 "Vset7 set7", "Vtake0 take0", ".tran"]:
        assert name in text

# ==============================================================================
# test_lane.py : strobe delay, sampling offset and code choice of the lane bench
# ==============================================================================

import numpy as np
import pytest

from arox import lane, spice

UI = 625e-12
VDD = 1.8


def clock(delay, stop=28 * UI, step=1e-12):
    """clk_even high from the start, following DQS_t (rises at odd UI, falls at even UI) after delay."""
    time = np.arange(0, stop, step)
    dqs = np.where(time < 2 * UI, 1, (np.floor(time / UI) % 2 == 1).astype(int))
    late = np.interp(time - delay, time, dqs, left=1)
    return {"time": time, "v_xlane_clk_even": VDD * late}


@pytest.mark.parametrize("delay", [0.8e-9, 1.3e-9, 2.65e-9, 4.1e-9])
def test_strobe_delay_keeps_whole_periods(delay):
    assert lane.strobe_delay(clock(delay), UI, VDD) == pytest.approx(delay, abs=3e-12)


def test_strobe_delay_tells_a_half_period():
    assert lane.strobe_delay(clock(1.0e-9), UI, VDD) != pytest.approx(lane.strobe_delay(clock(1.625e-9), UI, VDD), abs=100e-12)


def test_strobe_delay_fails_without_a_clock():
    table = {"time": np.arange(0, 28 * UI, 1e-12), "v_xlane_clk_even": np.full(int(28 * UI / 1e-12), VDD)}
    with pytest.raises(spice.SimulationError):
        lane.strobe_delay(table, UI, VDD)


@pytest.mark.parametrize("offset", [-120e-12, 0.0, 40e-12, 200e-12])
def test_sampling_offset_is_signed(offset, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    table = clock(1.0e-9, stop=60 * UI)
    rising = lane._crossings(table["time"], table["v_xlane_clk_even"], VDD / 2, rising=True)
    centre = rising[-1] - offset
    assert lane.sampling_offset(table, centre, UI, 20) == pytest.approx(offset, abs=2e-12)


def test_code_choice_lands_on_the_eye_centre():
    ui, step = UI, UI / 50
    rise = np.clip((np.arange(0, 16 * ui, step) - 2.0e-9) / 100e-12, 0, 1) * 0.5
    response = {"low": -0.25, "high": 0.25, "rise": rise, "fall": -rise, "step": step}
    codes = np.array([0, 40, 80, 120, 160])
    delays = 3.0e-9 + codes * 12e-12
    transfer = {code: code * 2.3e-3 for code in range(-160, 161, 16)}
    chosen = lane.choose_codes(response, (codes, delays), ui, transfer)

    # The eye centre of an ideal step lies half a UI after its edge, and the code samples there
    centre = (2.0e-9 + 50e-12 + ui / 2) % ui
    sampled = (3.0e-9 + chosen["dqs_code"] * 12e-12) % ui
    assert abs((sampled - centre + ui / 2) % ui - ui / 2) < 15e-12
    assert all(code == 0 for code in chosen["slicer_codes"].values())

# ==============================================================================
# test_frontend.py : front-end bench measurement code
# ==============================================================================

import numpy as np
import pytest

from arox import frontend, spice

UI = 625e-12
SWING = 1.8
STEP = 2.5e-12
DELAY = 1.1e-9


def logistic(time, start, width):
    return 0.5 * (1 + np.tanh((time - start - 4 * width) / (2 * width)))


def synthetic(low=-0.25, high=0.26, rise_width=40e-12, fall_width=70e-12, crosstalk=None, ripple=0.003,
              stop=None):
    """A transient table with known victim steps, neighbour bumps and a 2-UI kickback ripple."""
    times = frontend.event_times(UI)
    stop = stop if stop is not None else times[-1] + frontend.SPACING * UI
    time = np.arange(0, stop + STEP / 2, STEP)
    crosstalk = crosstalk or {("a", 1): -0.007, ("a", 0): 0.010, ("b", 1): -0.004, ("b", 0): 0.006}
    table = {"time": time}
    for line, node in frontend.SOURCES.items():
        own = [moment for moment, (name, _) in zip(times, frontend.EVENTS) if name == line]
        wave = np.zeros_like(time)
        wave += SWING * np.clip((time - own[0]) / frontend.EDGE + 0.5, 0, 1)
        wave -= SWING * np.clip((time - own[1]) / frontend.EDGE + 0.5, 0, 1)
        table[node] = wave
    event = dict(zip(frontend.EVENTS, times))
    vod = np.full_like(time, low)
    vod += (high - low) * logistic(time, event[("victim", 1)] + DELAY, rise_width)
    vod -= (high - low) * logistic(time, event[("victim", 0)] + DELAY, fall_width)
    for key, size in crosstalk.items():
        start = event[key] + DELAY
        vod += size * np.exp(-((time - start - 100e-12) / 80e-12) ** 2)
    vod += ripple * np.sin(2 * np.pi * time / (2 * UI))
    table["outp"] = 1.2 + vod / 2
    table["outn"] = 1.2 - vod / 2
    return table, event


def test_levels_and_edges_match_the_known_steps():
    table, event = synthetic()
    found = frontend.measure(table, UI, SWING)
    assert found.low == pytest.approx(-0.25, abs=1e-4)
    assert found.high == pytest.approx(0.26, abs=1e-4)
    assert found.common == pytest.approx(1.2, abs=1e-9)
    assert found.step == pytest.approx(UI / 50)
    assert len(found.rise) >= 16 * 50

    span = np.arange(len(found.rise)) * found.step
    rise = 0.51 * logistic(span, DELAY, 40e-12)
    fall = -0.51 * logistic(span, DELAY, 70e-12)
    assert np.max(np.abs(found.rise - rise)) < 1e-3
    assert np.max(np.abs(found.fall - fall)) < 1e-3


def test_unequal_edges_are_not_swapped():
    table, _ = synthetic(rise_width=30e-12, fall_width=90e-12)
    found = frontend.measure(table, UI, SWING)
    middle = int(round((DELAY + 4 * 30e-12) / found.step))
    # At the rising edge's midpoint the slow fall has moved far less than half the swing
    assert found.rise[middle] == pytest.approx(0.51 * logistic(middle * found.step, DELAY, 30e-12), abs=0.002)
    assert 0.2 < found.rise[middle] < 0.31
    assert abs(found.fall[middle]) < 0.2


def test_crosstalk_responses_and_peaks_in_both_orders():
    for sizes in ({("a", 1): -0.007, ("a", 0): 0.010, ("b", 1): 0.004, ("b", 0): -0.002},
                  {("a", 1): 0.010, ("a", 0): -0.007, ("b", 1): -0.002, ("b", 0): 0.004}):
        table, _ = synthetic(crosstalk=sizes)
        found = frontend.measure(table, UI, SWING)
        for name in ("a", "b"):
            rise, fall = found.neighbours[name]
            assert rise[np.argmax(np.abs(rise))] == pytest.approx(sizes[(name, 1)], abs=3e-4)
            assert fall[np.argmax(np.abs(fall))] == pytest.approx(sizes[(name, 0)], abs=3e-4)
        peaks = frontend.crosstalk_peaks(found)
        assert peaks["a"] == pytest.approx(0.010, abs=3e-4)
        assert peaks["b"] == pytest.approx(0.004, abs=3e-4)


def test_kickback_ripple_is_taken_off_the_responses():
    table, _ = synthetic(ripple=0.005)
    found = frontend.measure(table, UI, SWING)
    early = int(0.8e-9 / found.step)
    for rise, fall in found.neighbours.values():
        assert np.max(np.abs(rise[:early])) < 2e-4
        assert np.max(np.abs(fall[:early])) < 2e-4


def test_cursors_of_a_known_pulse():
    table, _ = synthetic(rise_width=60e-12, fall_width=60e-12)
    found = frontend.measure(table, UI, SWING)
    cursors = frontend.cursors(found)

    # The same isolated 1 from the closed-form steps, on the response grid
    grid = np.arange(0, 12 * UI, found.step)
    pulse = 0.51 * (logistic(grid, DELAY, 60e-12) - logistic(grid, DELAY + UI, 60e-12))
    per_bit = 50
    peak = int(np.argmax(pulse))
    assert cursors["main"] == pytest.approx(pulse[peak], abs=2e-3)
    assert cursors["pre1"] == pytest.approx(pulse[peak - per_bit], abs=2e-3)
    assert cursors["post1"] == pytest.approx(pulse[peak + per_bit], abs=2e-3)
    assert cursors["post2"] == pytest.approx(pulse[peak + 2 * per_bit], abs=2e-3)
    assert cursors["main"] > 0.3


def test_truncated_run_fails():
    table, _ = synthetic(stop=frontend.event_times(UI)[-1] + 8 * UI)
    with pytest.raises(spice.SimulationError, match="ends at"):
        frontend.measure(table, UI, SWING)


def test_missing_column_fails():
    table, _ = synthetic()
    del table["nb_src"]
    with pytest.raises(spice.SimulationError, match="nb_src"):
        frontend.measure(table, UI, SWING)


def test_source_without_its_edge_fails():
    table, _ = synthetic()
    table["na_src"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError, match="crossings"):
        frontend.measure(table, UI, SWING)


def test_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no data file"):
        spice.read_table(tmp_path / "frontend_tran.txt", frontend.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0\n1e-12 0 0 0 0 0\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(garbled, frontend.COLUMNS)


def test_stimulus_edges_sit_on_the_event_times():
    text = frontend.stimulus("tt", 1.6e9)
    times = frontend.event_times(UI)
    line = next(row for row in text.split("\n") if row.startswith("Vdin_src "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    points = np.array(values).reshape(-1, 2)
    victim = [moment for moment, (name, _) in zip(times, frontend.EVENTS) if name == "victim"]
    middle = [(points[k, 0] + points[k + 1, 0]) / 2 for k in range(1, len(points) - 1, 2)]
    assert middle == pytest.approx(victim, abs=1e-15)
    assert points[2, 1] == pytest.approx(spice.supply_q("tt"))
    assert ".tran" in text


def test_dc_figures_need_every_printed_value():
    names = frontend.DC_NAMES + frontend.FORWARD
    log = "\n".join(f"{name} = 0.5" for name in names)
    ac = {"frequency": np.logspace(6, 10, 201), "gain": np.full(201, 0.5)}
    figures = frontend.dc_figures(log, ac)
    assert figures["vref_error_mv"] == pytest.approx(0.0)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.5))
    with pytest.raises(spice.SimulationError, match="gain_low"):
        frontend.dc_figures(log.replace("gain_low = 0.5", "gain_low = nan"), ac)


def test_forward_bias_is_the_largest_junction():
    values = {name: -0.5 for name in frontend.DC_NAMES + frontend.FORWARD}
    values["fwd_mg2_high"] = 0.18
    values["fwd_mg4_cal"] = -0.02
    log = "\n".join(f"{name} = {value}" for name, value in values.items())
    ac = {"frequency": np.logspace(6, 10, 201), "gain": np.full(201, 0.5)}
    assert frontend.dc_figures(log, ac)["forward_mv"] == pytest.approx(180.0)


def test_phase_load_leaves_out_only_the_deserialiser(tmp_path):
    text = frontend.phase_load(tmp_path).read_text()
    assert ".subckt RX_PHASE_LOAD " in text
    lines = [line for line in text.replace("\n+", " ").split("\n") if line and not line.startswith("*")]
    assert not [line for line in lines if line.lower().startswith("xdeser") or line.endswith(" deser4")]
    assert len([line for line in lines if line.endswith(" thr_dac")]) == 5
    assert len([line for line in lines if line.endswith(" quartet")]) == 1


def test_phase_load_without_a_deserialiser_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/rx_phase.spice").write_text(".subckt RX_PHASE vdd vss\nXq vdd vss quartet\n.ends RX_PHASE\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="Xdeser"):
        frontend.phase_load(tmp_path)

# ==============================================================================
# test_quartet.py : measurement code of the drawn quartet bench
# ==============================================================================

import numpy as np
import pytest

from arox import decision, quartet, spice

THRESHOLD = {"00": -0.050, "01": -0.010, "10": 0.030, "11": 0.070}


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_levels_sit_beyond_the_selected_threshold():
    bits = [1, 0, 1, 1, 0, 0]
    values = quartet.levels(bits, THRESHOLD)
    assert values[0] == pytest.approx(0.170)
    assert values[1] == pytest.approx(-0.170)
    # the bit before names the first digit of the selected threshold, the one before that the second
    assert values[2] == pytest.approx(-0.010 + 0.010)
    assert values[3] == pytest.approx(0.030 + 0.010)
    assert values[4] == pytest.approx(0.070 - 0.010)
    assert values[5] == pytest.approx(-0.010 - 0.010)


# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------

def network(source, taps, offset=0.0):
    source = np.asarray(source, dtype=float)
    out = []
    for k in range(source.size):
        earlier = [source[max(k - j, 0)] for j in range(len(taps))]
        out.append(float(np.dot(taps, earlier)) + offset)
    return np.array(out)


def test_fit_and_predistortion_give_the_targets_back():
    rng = np.random.default_rng(7)
    sent = rng.uniform(-0.08, 0.08, 30)
    taps = np.array([0.82, 0.15, 0.03, 0.0, 0.0])
    fitted, offset = quartet.fit_network(sent, network(sent, taps, 0.001))
    assert fitted == pytest.approx(taps, abs=1e-9)
    assert offset == pytest.approx(0.001, abs=1e-9)
    targets = rng.uniform(-0.08, 0.08, 30)
    source = quartet.predistort(targets, fitted, offset)
    assert network(source, taps, 0.001)[4:] == pytest.approx(targets[4:], abs=1e-9)


def test_fit_fails_with_too_few_levels_or_a_dead_network():
    with pytest.raises(quartet.BenchError):
        quartet.fit_network([0.1, -0.1, 0.1], [0.1, -0.1, 0.1])
    sent = np.tile([0.05, -0.05, 0.02], 10)
    with pytest.raises(quartet.BenchError):
        quartet.fit_network(sent, np.zeros(sent.size))


# ------------------------------------------------------------------------------
# Clock delay and sampled inputs
# ------------------------------------------------------------------------------

def clock_wave(edges, vdd=1.8, width=0.3e-9):
    time = np.arange(0.0, edges[-1] + 1e-9, 1e-12)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + width)] = vdd
    return time, clock


def test_clock_delay_is_the_mean_edge_delay():
    sources = [1.25e-9, 2.5e-9, 3.75e-9]
    time, clock = clock_wave([edge + 120e-12 for edge in sources])
    assert quartet.clock_delay(time, clock, 1.8, sources) == pytest.approx(120e-12, abs=2e-12)


def test_clock_delay_fails_on_missing_or_spread_edges():
    sources = [1.25e-9, 2.5e-9, 3.75e-9]
    time, clock = clock_wave([1.37e-9, 2.62e-9])
    with pytest.raises(quartet.BenchError):
        quartet.clock_delay(time, clock, 1.8, sources)
    time, clock = clock_wave([1.37e-9, 2.62e-9, 3.90e-9])
    with pytest.raises(quartet.BenchError):
        quartet.clock_delay(time, clock, 1.8, sources)


def test_sampled_inputs_are_read_at_each_phase_clock():
    delay = 100e-12
    count = 4
    even = [decision.START + k * decision.UI + delay for k in range(0, count, 2)]
    odd = [decision.START + k * decision.UI + delay for k in range(1, count, 2)]
    time, clk_even = clock_wave(even)
    _, clk_odd = clock_wave(odd + [odd[-1] + 2 * decision.UI])
    clk_odd = clk_odd[:time.size]
    level = np.zeros_like(time)
    for k in range(count):
        start = decision.START + k * decision.UI
        level[time >= start] = 0.01 * (k + 1) * (-1) ** k
    table = {"time": time, "clk_even": clk_even, "clk_odd": clk_odd, "input": level}
    assert quartet.sampled_inputs(table, 1.8, count, delay) == pytest.approx([0.01, -0.02, 0.03, -0.04])
    table["clk_odd"] = np.zeros_like(time)
    with pytest.raises(quartet.BenchError):
        quartet.sampled_inputs(table, 1.8, count, delay)


# ------------------------------------------------------------------------------
# Clocked thresholds from the closed-loop searches
# ------------------------------------------------------------------------------

def search_table(starts, truth, vdd=1.8):
    """The waveforms that the searches of search_stimulus give on slicers whose thresholds are truth."""
    _, reads = quartet.search_stimulus(starts, vdd)
    time = np.arange(0.0, reads[-1][0] + 1e-9, 5e-12)
    table = {"time": time, "test": np.zeros_like(time)}
    for name in decision.SLICERS:
        table[f"q{name}"] = np.zeros_like(time)
        table[f"qb{name}"] = np.full_like(time, vdd)
    for name in decision.SLICERS:
        level = starts[name]
        mine = [at for at, tag in reads if tag == name]
        for index, at in enumerate(mine):
            edge = at - quartet.READ_AT * quartet.PERIOD
            window = (time >= edge - quartet.PERIOD / 2) & (time < edge + quartet.PERIOD / 2)
            table["test"][window] = level
            high = level > truth[name]
            table[f"q{name}"][(time >= edge) & (time < edge + quartet.PERIOD)] = vdd if high else 0.0
            table[f"qb{name}"][(time >= edge) & (time < edge + quartet.PERIOD)] = 0.0 if high else vdd
            if index < len(quartet.STEPS):
                level += -quartet.STEPS[index] if high else quartet.STEPS[index]
    return table, reads


def test_clocked_thresholds_find_each_slicer():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    truth = {"00": -0.0487, "01": -0.0093, "10": 0.0311, "11": 0.0702}
    table, reads = search_table(starts, truth)
    found = quartet.clocked_thresholds(table, reads, 1.8)
    for name in decision.SLICERS:
        assert found[name] == pytest.approx(truth[name], abs=0.6e-3)


def test_clocked_thresholds_fail_beyond_the_reach_or_out_of_order():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    far = {"00": -0.020, "01": -0.0093, "10": 0.0311, "11": 0.0702}
    table, reads = search_table(starts, far)
    with pytest.raises(Exception):
        quartet.clocked_thresholds(table, reads, 1.8)
    swapped = {"00": -0.0487, "01": 0.0093, "10": -0.0011, "11": 0.0702}
    table, reads = search_table({"00": -0.064, "01": 0.005, "10": 0.0, "11": 0.064}, swapped)
    with pytest.raises(quartet.BenchError):
        quartet.clocked_thresholds(table, reads, 1.8)


def test_an_undecided_slicer_fails():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    table, reads = search_table(starts, {"00": -0.05, "01": -0.01, "10": 0.03, "11": 0.07})
    table["q10"][:] = 0.9
    table["qb10"][:] = 0.9
    with pytest.raises(quartet.BenchError):
        quartet.clocked_thresholds(table, reads, 1.8)


# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

def test_setup_without_a_quartet_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt summer a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setattr(spice, "cell_netlist", lambda: [cells])
    with pytest.raises(quartet.BenchError):
        quartet.setup(tmp_path, "tt")

# ==============================================================================
# test_quartet.py : measurement code of the drawn quartet bench
# ==============================================================================

from pathlib import Path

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

def search_table(starts, truth, vdd=1.8, hysteresis=0.0):
    """The waveforms that the searches of search_stimulus give on slicers whose thresholds are truth."""
    _, reads = quartet.search_stimulus(starts, vdd)
    time = np.arange(0.0, reads[-1][0] + 1e-9, 5e-12)
    table = {"time": time, "test": np.zeros_like(time)}
    for name in decision.SLICERS:
        table[f"q{name}"] = np.zeros_like(time)
        table[f"qb{name}"] = np.full_like(time, vdd)
    for name in decision.SLICERS:
        level, high = starts[name], False
        mine = [at for at, tag in reads if tag == name]
        for index, at in enumerate(mine):
            edge = at - quartet.READ_AT * quartet.PERIOD
            window = (time >= edge - quartet.PERIOD / 2) & (time < edge + quartet.PERIOD / 2)
            table["test"][window] = level
            high = level > truth[name] + (-hysteresis if high else hysteresis) / 2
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


def test_search_brackets_a_threshold_anywhere_in_its_reach():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    for shift in (-0.0307, -0.0123, -0.0004, 0.0, 0.00049, 0.0078, 0.0306):
        truth = {name: start + shift for name, start in starts.items()}
        found = quartet.clocked_thresholds(*search_table(starts, truth), 1.8)
        for name in decision.SLICERS:
            assert found[name] == pytest.approx(truth[name], abs=0.51e-3)


def test_search_averages_a_small_hysteresis_and_fails_on_a_large_one():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    truth = {"00": -0.0487, "01": -0.0093, "10": 0.0311, "11": 0.0702}
    found = quartet.clocked_thresholds(*search_table(starts, truth, hysteresis=0.0009), 1.8)
    for name in decision.SLICERS:
        assert found[name] == pytest.approx(truth[name], abs=0.6e-3)
    with pytest.raises(Exception, match="flip"):
        quartet.clocked_thresholds(*search_table(starts, truth, hysteresis=0.004), 1.8)


def test_clocked_thresholds_fail_on_nan_or_a_missing_column():
    starts = {"00": -0.064, "01": -0.022, "10": 0.022, "11": 0.064}
    truth = {"00": -0.0487, "01": -0.0093, "10": 0.0311, "11": 0.0702}
    table, reads = search_table(starts, truth)
    table["test"][len(table["test"]) // 2] = np.nan
    with pytest.raises(quartet.BenchError, match="test"):
        quartet.clocked_thresholds(table, reads, 1.8)
    table, reads = search_table(starts, truth)
    table["q01"][len(table["q01"]) // 3] = np.inf
    with pytest.raises(quartet.BenchError, match="q01"):
        quartet.clocked_thresholds(table, reads, 1.8)
    table, reads = search_table(starts, truth)
    del table["qb11"]
    with pytest.raises(quartet.BenchError, match="qb11"):
        quartet.clocked_thresholds(table, reads, 1.8)


def test_clocked_run_keeps_its_short_step_and_the_network_run_a_longer_one():
    values = [0.05, -0.05, 0.05]
    clocked = quartet.stimulus(values, 4e-9, 1.8).strip().split("\n")[-1].split()
    alone = quartet.stimulus(values, 4e-9, 1.8, clocked=False).strip().split("\n")[-1].split()
    assert clocked[0] == alone[0] == ".tran"
    assert float(clocked[-1]) == pytest.approx(20e-12)
    assert float(alone[-1]) == pytest.approx(50e-12)
    assert float(clocked[2]) == float(alone[2]) == pytest.approx(4e-9)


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


# ------------------------------------------------------------------------------
# Setup of the other phase's latch
# ------------------------------------------------------------------------------

def test_boundary_lies_between_the_last_fail_and_the_first_pass():
    leads = [279e-12, 151e-12, 215e-12, 183e-12, 199e-12, 207e-12, 211e-12, 213e-12, 214e-12]
    passes = [lead > 213.5e-12 for lead in leads]
    assert quartet.boundary(leads, passes) == pytest.approx(213.5e-12, abs=1e-15)
    # the order of the trials does not matter
    assert quartet.boundary(leads[::-1], passes[::-1]) == pytest.approx(213.5e-12, abs=1e-15)


def test_boundary_fails_beyond_reach_out_of_order_or_on_nan():
    with pytest.raises(quartet.BenchError):
        quartet.boundary([100e-12, 200e-12], [True, True])
    with pytest.raises(quartet.BenchError):
        quartet.boundary([100e-12, 200e-12], [False, False])
    with pytest.raises(quartet.BenchError):
        quartet.boundary([100e-12, 200e-12], [True, False])
    with pytest.raises(quartet.BenchError):
        quartet.boundary([100e-12, float("nan"), 200e-12], [False, True, True])


def latch_table(setups, vdd=1.8, delay=40e-12, leads=None):
    """Clock, dother and d of the setup run for a latch whose setup is setups[rising]; each trial's
    lead at the pin is taken from leads, or spread around the setup."""
    trials = quartet.latch_trials()
    time = np.arange(0.0, trials[-1][0] + quartet.PERIOD, 1e-12)
    clock = np.zeros_like(time)
    dother = np.zeros_like(time)
    d = np.full_like(time, vdd)
    level = 0.0
    for index, (rise, fall, rising) in enumerate(trials):
        clock[(time >= rise + delay) & (time < fall + delay)] = vdd
        lead = leads[index] if leads else setups[rising] + (index - len(trials) / 2 + 0.5) * 2e-12
        edge = fall + delay - lead
        new = vdd if rising else 0.0
        dother[time >= edge] = new
        settled = vdd - new if lead > setups[rising] else new
        d[time >= fall + delay] = settled
        level = new
    return {"time": time, "clk": clock, "dother": dother, "d": d}, trials


def test_latch_setup_reads_each_edge_direction():
    table, trials = latch_table({True: 180e-12, False: 240e-12})
    rising, falling = quartet.latch_setup(table, 1.8, trials)
    assert rising == pytest.approx(180e-12, abs=4e-12)
    assert falling == pytest.approx(240e-12, abs=4e-12)
    # swapped directions give swapped figures
    table, trials = latch_table({True: 240e-12, False: 180e-12})
    rising, falling = quartet.latch_setup(table, 1.8, trials)
    assert rising == pytest.approx(240e-12, abs=4e-12)
    assert falling == pytest.approx(180e-12, abs=4e-12)


def test_latch_setup_measures_against_the_falling_clock():
    # a clock that lags its source by 40 ps more moves every lead, and so the boundary, by 40 ps
    early, trials = latch_table({True: 180e-12, False: 240e-12}, delay=40e-12)
    found = quartet.latch_setup(early, 1.8, trials)
    late = dict(early)
    late["clk"] = np.interp(early["time"] - 40e-12, early["time"], early["clk"])
    moved = quartet.latch_setup(late, 1.8, trials)
    assert moved[0] - found[0] == pytest.approx(40e-12, abs=2e-12)


def test_latch_setup_fails_on_a_missing_edge_or_a_mid_level_read():
    table, trials = latch_table({True: 180e-12, False: 240e-12})
    flat = dict(table, dother=np.zeros_like(table["time"]))
    with pytest.raises(quartet.BenchError):
        quartet.latch_setup(flat, 1.8, trials)
    stuck = dict(table, d=np.full_like(table["time"], 0.9))
    with pytest.raises(quartet.BenchError):
        quartet.latch_setup(stuck, 1.8, trials)


def test_latch_stimulus_names_both_searches_and_every_ramp():
    text = quartet.latch_stimulus(1.8)
    assert text.count("min(max((time") == len(quartet.latch_trials())
    assert "Bseek_rise" in text and "Bseek_fall" in text
    assert "v(d) - 0.45" in text and "1.35 - v(d)" in text


# ------------------------------------------------------------------------------
# Loop margin
# ------------------------------------------------------------------------------

UI = decision.UI


def loop_table(bits, arrival, delay=100e-12, vdd=1.8, late=None):
    """Both phases' clocks and held outputs, each decision crossing VDD/2 arrival after its own clock,
    or late[k] after it for the bits listed there."""
    late = late or {}
    stop = decision.START + (len(bits) + 2) * UI
    time = np.arange(0.0, stop, 1e-12)
    table = {"time": time}
    for parity, phase in enumerate(decision.PHASES):
        phase_of = ((time - decision.START - delay) // UI).astype(int)
        table[f"clk_{phase}"] = np.where((phase_of >= 0) & (phase_of % 2 == parity), vdd, 0.0)
        held = np.zeros_like(time)
        for k in range(parity, len(bits), 2):
            edge = decision.START + k * UI + delay + late.get(k, arrival)
            held[time >= edge] = vdd * bits[k]
        table[f"d_{phase}"] = held
    return table


def test_loop_margin_is_the_deadline_less_arrival_and_setup():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    table = loop_table(bits, 400e-12)
    margin, moved = quartet.loop_margin(table, 1.8, 200e-12, len(bits), 100e-12)
    assert margin == pytest.approx(2 * UI - 400e-12 - 200e-12, abs=2e-12)
    assert moved == 4


def test_loop_margin_takes_the_worst_decision_of_either_phase():
    bits = [1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    for k in (4, 5):
        table = loop_table(bits, 300e-12, late={k: 700e-12})
        margin, _ = quartet.loop_margin(table, 1.8, 200e-12, len(bits), 100e-12)
        assert margin == pytest.approx(2 * UI - 700e-12 - 200e-12, abs=2e-12)


def test_loop_margin_counts_a_move_after_the_own_clock_falls():
    bits = [1, 0, 0, 1, 1, 0, 0, 1]
    table = loop_table(bits, 300e-12, late={4: UI + 120e-12})
    margin, _ = quartet.loop_margin(table, 1.8, 200e-12, len(bits), 100e-12)
    assert margin == pytest.approx(UI - 120e-12 - 200e-12, abs=2e-12)


def test_loop_margin_deadline_is_the_falling_edge_of_the_other_clock():
    # the other phase's clock inverted moves its falling edges by a UI
    bits = [1, 0, 0, 1, 1, 0, 0, 1]
    table = loop_table(bits, 400e-12)
    margin, _ = quartet.loop_margin(table, 1.8, 0.0, len(bits), 100e-12)
    assert margin == pytest.approx(2 * UI - 400e-12, abs=2e-12)
    swapped = dict(table, clk_odd=1.8 - table["clk_odd"], clk_even=1.8 - table["clk_even"])
    swapped["clk_odd"][table["time"] < decision.START + 100e-12] = 0.0
    swapped["clk_even"][table["time"] < decision.START + 100e-12] = 0.0
    with pytest.raises(quartet.BenchError):
        quartet.loop_margin(swapped, 1.8, 0.0, len(bits), 100e-12)


def test_loop_margin_fails_on_nan_or_no_move():
    bits = [1, 0, 0, 1, 1, 0, 0, 1]
    table = loop_table(bits, 400e-12)
    with pytest.raises(quartet.BenchError):
        quartet.loop_margin(table, 1.8, float("nan"), len(bits), 100e-12)
    broken = dict(table, d_even=table["d_even"].copy())
    broken["d_even"][5000] = np.nan
    with pytest.raises(quartet.BenchError):
        quartet.loop_margin(broken, 1.8, 200e-12, len(bits), 100e-12)
    still = dict(table, d_even=np.zeros_like(table["time"]), d_odd=np.zeros_like(table["time"]))
    with pytest.raises(quartet.BenchError):
        quartet.loop_margin(still, 1.8, 200e-12, len(bits), 100e-12)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def source_points(text, name):
    line = next(line for line in text.split("\n") if line.startswith(name + " "))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def recorded_runs(tmp_path, arrival=400e-12, delay=150e-12, setups=None, vdd=1.8):
    """A fake simulator that writes, for each deck of the bench, the table that a quartet of known
    thresholds, clock delay, loop time and latch setup gives."""
    dc = {"00": -0.06, "01": -0.02, "10": 0.02, "11": 0.06}
    truth = {"00": -0.0495, "01": -0.0095, "10": 0.0255, "11": 0.0625}
    setups = setups or {True: 200e-12, False: 250e-12}
    bits = decision.sequence()

    def write(folder, name, table, columns):
        data = np.column_stack([value for column in columns for value in (table["time"], table[column])])
        np.savetxt(folder / name, data)

    def run(deck, folder, name="run", minutes=30):
        folder = Path(folder)
        if name == "thresholds":
            sweep = np.arange(-0.2, 0.2001, 0.002)
            table = {"time": sweep, "input": sweep}
            table.update({slicer: 3.0 * (sweep - dc[slicer]) for slicer in decision.SLICERS})
            write(folder, "thresholds.txt", table, ["input"] + list(decision.SLICERS))
        elif name == "threshold":
            starts = {slicer: dc[slicer] for slicer in decision.SLICERS}
            table, _ = search_table(starts, truth, vdd)
            points = [(0.0, 0.0)]
            for index in range(int(table["time"][-1] / quartet.PERIOD)):
                rise = (index + 1) * quartet.PERIOD + delay
                points += [(rise - 10e-12, 0.0), (rise + 10e-12, vdd), (rise + quartet.PERIOD / 2 - 10e-12, vdd),
                           (rise + quartet.PERIOD / 2 + 10e-12, 0.0)]
            table["clk"] = np.interp(table["time"], *zip(*points))
            write(folder, "threshold.txt", table,
                  ["clk", "test"] + [f"{kind}{slicer}" for slicer in decision.SLICERS for kind in ("q", "qb")])
        elif name in ("network", "quartet"):
            text = (folder / "stimulus.inc").read_text()
            stop = quartet.stop_time(bits)
            time = np.arange(0.0, stop, 2e-12)
            table = {"time": time}
            table["input"] = (np.interp(time, *source_points(text, "Vinp"))
                              - np.interp(time, *source_points(text, "Vinn")))
            clocked = name == "quartet"
            after = time - decision.START - delay
            index = np.floor(after / decision.UI).astype(int)
            for parity, phase in enumerate(decision.PHASES):
                high = (after >= 0) & (index % 2 == parity)
                table[f"clk_{phase}"] = np.where(high & clocked, vdd, 0.0)
                held = np.zeros_like(time)
                for k in range(parity, len(bits), 2):
                    held[time >= decision.START + k * decision.UI + delay + arrival] = vdd * bits[k]
                table[f"d_{phase}"] = held if clocked else np.zeros_like(time)
            write(folder, "quartet.txt", table, ["clk_even", "clk_odd", "d_even", "d_odd", "input"])
        elif name == "latch":
            table, _ = latch_table(setups, vdd)
            write(folder, "latch.txt", table, ["clk", "dother", "d"])
        return ""

    return run


def bench_lines(output):
    return dict(line.split(" = ") for line in output.strip().split("\n"))


def test_main_prints_the_figures_of_a_recorded_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(quartet, "setup", lambda folder, corner: None)
    monkeypatch.setattr(spice, "run", recorded_runs(tmp_path))
    assert quartet.main(["--corner", "tt"]) == 0
    printed = bench_lines(capsys.readouterr().out)
    assert printed["errors"] == "0"
    assert printed["decisions"] == str(len(decision.sequence()))
    assert float(printed["threshold_10_mv"]) == pytest.approx(25.5, abs=0.6)
    assert float(printed["dc_threshold_10_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["clock_to_d_ps"]) == pytest.approx(400.0, abs=3)
    assert float(printed["setup_rise_ps"]) == pytest.approx(200.0, abs=3)
    assert float(printed["setup_fall_ps"]) == pytest.approx(250.0, abs=3)
    assert float(printed["loop_margin_ps"]) == pytest.approx(2 * UI * 1e12 - 400.0 - 250.0, abs=4)


def test_main_takes_the_later_loop_and_fails_on_a_garbled_latch_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(quartet, "setup", lambda folder, corner: None)

    # a later loop lowers the margin by as much, and a falling setup above the rising one is the one taken
    monkeypatch.setattr(spice, "run", recorded_runs(tmp_path, arrival=0.9 * UI, setups={True: 280e-12, False: 230e-12}))
    assert quartet.main(["--corner", "tt"]) == 0
    printed = bench_lines(capsys.readouterr().out)
    assert float(printed["loop_margin_ps"]) == pytest.approx(1.1 * UI * 1e12 - 280.0, abs=4)

    recorded = recorded_runs(tmp_path)

    def garbled(deck, folder, name="run", minutes=30):
        recorded(deck, folder, name, minutes)
        if name == "latch":
            text = (Path(folder) / "latch.txt").read_text().split("\n")
            text[len(text) // 2] = "nan " * 6
            (Path(folder) / "latch.txt").write_text("\n".join(text))
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(quartet.BenchError, match="NaN"):
        quartet.main(["--corner", "tt"])


def test_latch_setup_fails_on_nan():
    table, trials = latch_table({True: 180e-12, False: 240e-12})
    table["d"][len(table["d"]) // 3] = np.nan
    with pytest.raises(quartet.BenchError):
        quartet.latch_setup(table, 1.8, trials)

# ==============================================================================
# test_decision.py : decision bench measurement and comparison
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from arox import decision, spice

VDD = 1.8
UI = decision.UI
THRESHOLD = {"00": -0.046, "01": -0.016, "10": 0.016, "11": 0.046}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def held_waveform(bits, phase, rail=VDD):
    """A held output that takes each decision of one phase a quarter UI after its sampling edge."""
    parity = decision.PHASES.index(phase)
    time = np.arange(0.0, decision.START + (len(bits) + 3) * UI, 5e-12)
    value = np.zeros_like(time)
    for k in range(parity, len(bits), 2):
        start = decision.START + k * UI + UI / 4
        value[time >= start] = rail * bits[k]
    return time, value


def square_clock(periods, high_first=True):
    time = np.arange(0.0, periods * 2 * UI, 1e-12)
    phase = (time // UI).astype(int) % 2
    clock = np.where(phase == (0 if high_first else 1), VDD, 0.0)
    return time, clock


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_compare_counts_exactly_the_wrong_bits():
    sent = [1, 0, 1, 1, 0, 0]
    assert decision.compare(sent, dict(enumerate(sent))) == (0, 6)
    flipped = dict(enumerate(sent))
    flipped[3] = 0
    assert decision.compare(sent, flipped) == (1, 6)


def test_compare_catches_a_swapped_pair():
    sent = [1, 0, 1, 1, 0, 0]
    read = dict(enumerate(sent))
    read[0], read[1] = read[1], read[0]
    assert decision.compare(sent, read) == (2, 6)


def test_missing_or_unreadable_decisions_are_errors():
    sent = [1, 0, 1, 1]
    read = {0: 1, 1: 0, 2: None}
    assert decision.compare(sent, read) == (2, 4)
    with pytest.raises(decision.BenchError):
        decision.compare([], {})
    with pytest.raises(decision.BenchError):
        decision.compare([1, 2], {0: 1, 1: 1})
    with pytest.raises(decision.BenchError):
        decision.compare([1], {0: 1, 5: 0})


def test_read_bit_needs_a_clear_level():
    assert decision.read_bit(1.75, VDD) == 1
    assert decision.read_bit(0.05, VDD) == 0
    assert decision.read_bit(0.9, VDD) is None
    assert decision.read_bit(float("nan"), VDD) is None
    assert decision.read_bit(None, VDD) is None


def test_read_decisions_of_each_phase():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    read = {}
    for phase in decision.PHASES:
        time, value = held_waveform(bits, phase)
        read.update(decision.read_decisions(time, value, VDD, len(bits), phase))
    assert decision.compare(bits, read) == (0, len(bits))

    # the phases swapped read every bit from the wrong latch
    swapped = {}
    for phase, other in zip(decision.PHASES, reversed(decision.PHASES)):
        time, value = held_waveform(bits, other)
        swapped.update(decision.read_decisions(time, value, VDD, len(bits), phase))
    assert decision.compare(bits, swapped)[0] > 0


def test_read_past_the_end_is_an_error():
    bits = [1, 0, 1, 1]
    time, value = held_waveform(bits, "even")
    cut = time < decision.START + 2 * UI
    read = decision.read_decisions(time[cut], value[cut], VDD, len(bits), "even")
    assert read == {0: 1, 2: None}
    assert decision.compare(bits, {**read, 1: 0, 3: 1}) == (1, 4)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_code_sign_and_magnitude():
    assert decision.code(0.060) == (0, 26)
    assert decision.code(-0.060) == (1, 26)
    assert decision.code(-0.020) == (1, 9)
    with pytest.raises(decision.BenchError):
        decision.code(0.7)


def test_sequence_covers_every_pattern_on_both_phases():
    bits = decision.sequence()
    patterns = {(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    assert decision.covered(bits, 2) == {(pattern, parity) for pattern in patterns for parity in (0, 1)}
    assert len(decision.covered([0, 0, 0, 0], 2)) == 2


def test_levels_lie_between_the_thresholds():
    bits = decision.sequence()
    values = decision.levels(bits, THRESHOLD, 0.15)
    ordered = sorted(THRESHOLD.values())
    for k in range(2, len(bits)):
        selected = THRESHOLD[f"{bits[k - 1]}{bits[k - 2]}"]
        value = values[k]
        if bits[k]:
            assert value > selected
            assert all(value < other for other in ordered if other > selected)
        else:
            assert value < selected
            assert all(value > other for other in ordered if other < selected)
    assert values[0] == 0.15 and values[1] == -0.15


def test_r1_case_is_sent_on_both_phases():
    bits = decision.sequence()
    values = decision.levels(bits, THRESHOLD, 0.15)
    phases = set()
    for k in range(3, len(bits)):
        if bits[k - 2:k + 1] == [0, 1, 1]:
            b = bits[k - 3]
            assert THRESHOLD[f"0{b}"] < values[k - 1] < THRESHOLD[f"1{b}"]
            phases.add(k % 2)
    assert phases == {0, 1}
    assert decision.r1_cases(bits, THRESHOLD) >= 2


def test_pwl_source_carries_the_points_of_the_wave():
    points = decision.input_points([0.1, -0.1, 0.1], "p")
    line = decision.pwl_source("inp", "inp_src", points)
    assert line.startswith("Binp inp_src vss V=pwl(time, ")
    numbers = [float(value) for value in line[line.index("time,") + 5:-1].split(",")]
    assert numbers[0::2] == pytest.approx([time for time, _ in points], abs=1e-15)
    assert numbers[1::2] == pytest.approx([value for _, value in points], abs=1e-6)
    assert max(numbers[1::2]) == pytest.approx(decision.INPUT_CM + 0.05, abs=1e-6)


def test_pwl_source_fails_on_a_wave_that_does_not_end_flat():
    with pytest.raises(decision.BenchError):
        decision.pwl_source("inp", "inp_src", [(0.0, 1.2), (1e-9, 1.3)])
    with pytest.raises(decision.BenchError):
        decision.pwl_source("inp", "inp_src", [(0.0, 1.2)])


def test_pattern_deck_steps_and_sources():
    bits = decision.sequence()
    values = decision.levels(bits, THRESHOLD, 0.15)
    deck = decision.pattern_deck(values, decision.START + (len(bits) + 2) * UI, VDD)
    step = f"{decision.PATTERN_STEP * 1e12:.0f}p"
    assert re.search(rf"(?m)^tran {step} \S+ 0 {step}$", deck)
    assert re.search(r"(?m)^Binp inp_src vss V=pwl\(time, ", deck)
    assert not re.search(r"(?m)^Vin[pn] ", deck)
    assert re.search(r"(?m)^Vclk_even clk_even_src vss pwl\(", deck)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.linspace(0.0, 1.0, 1001)
    value = np.sin(2 * np.pi * time)
    assert decision.crossings(time, value, 0.5, +1) == pytest.approx([1 / 12], abs=1e-4)
    assert decision.crossings(time, value, 0.5, -1) == pytest.approx([5 / 12], abs=1e-4)
    assert len(decision.crossings(time, value, 2.0)) == 0


def test_threshold_values_known_answer_and_faults():
    swept = np.arange(-0.2, 0.2005, 0.0005)
    table = {"input": swept}
    for name, value in THRESHOLD.items():
        table[name] = 0.9 * (swept - value)
    found = decision.threshold_values(table)
    for name, value in THRESHOLD.items():
        assert found[name] == pytest.approx(value, abs=1e-5)

    inverted = {**table, "10": -table["10"]}
    with pytest.raises(decision.BenchError):
        decision.threshold_values(inverted)
    swapped = {**table, "00": table["11"], "11": table["00"]}
    with pytest.raises(decision.BenchError):
        decision.threshold_values(swapped)
    flat = {**table, "01": np.ones_like(swept)}
    with pytest.raises(decision.BenchError):
        decision.threshold_values(flat)


@pytest.mark.parametrize("delays", [(200e-12, 300e-12), (300e-12, 200e-12)])
def test_loop_delay_takes_the_worst_window(delays):
    time, clock = square_clock(4)
    held = np.zeros_like(time)
    level = 0.0
    for period in range(4):
        start = period * 2 * UI
        level = VDD - level
        held[time >= start + delays[period % 2]] = level
    assert decision.loop_delay(time, clock, held, VDD) == pytest.approx(300e-12, abs=2e-12)

    # an edge after the latch has closed counts in no window
    late = np.where(time >= 2 * UI + UI + 50e-12, VDD, 0.0)
    with pytest.raises(decision.BenchError):
        decision.loop_delay(time, clock, late, VDD)


def test_loop_delay_fails_on_a_stuck_output():
    time, clock = square_clock(3)
    with pytest.raises(decision.BenchError):
        decision.loop_delay(time, clock, np.zeros_like(time), VDD)


def test_clock_to_output_known_answer_and_faults():
    time, clock = square_clock(8)
    output = np.zeros_like(time)
    level = 0.0
    for period in range(8):
        level = VDD - level
        delay = 150e-12 if period % 2 else 190e-12
        output[time >= period * 2 * UI + delay] = level
    assert decision.clock_to_output(time, clock, output, VDD) == pytest.approx(190e-12, abs=2e-12)

    stuck = np.zeros_like(time)
    with pytest.raises(decision.BenchError):
        decision.clock_to_output(time, clock, stuck, VDD)


def test_finite_passes_a_clean_table_and_fails_on_nan_inf_or_no_rows():
    table = {"time": np.arange(4.0), "q": np.array([0.0, 1.8, 1.8, 0.0])}
    assert decision.finite(table, "run.txt") is table
    for bad in (np.nan, np.inf):
        garbled = {**table, "q": np.array([0.0, bad, 1.8, 0.0])}
        with pytest.raises(decision.BenchError, match="NaN or inf in q"):
            decision.finite(garbled, "run.txt")
    with pytest.raises(decision.BenchError, match="no rows"):
        decision.finite({"time": np.array([]), "q": np.array([])}, "run.txt")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

KNOWN = {"00": -0.050, "01": -0.018, "10": 0.021, "11": 0.055}


def ramp(time, edges, low, high, width):
    """A level that steps from low to high and back at each listed edge, with linear edges of width."""
    value = np.full_like(time, low)
    level = low
    for edge in edges:
        start = level
        level = high if level == low else low
        fraction = np.clip((time - edge) / width + 0.5, 0.0, 1.0)
        value = np.where(time >= edge - width / 2, start + (level - start) * fraction, value)
    return value


def held_output(time, bits, phase, delay):
    """Held decisions of one phase, each crossing VDD/2 at delay after its clock's rising crossing."""
    parity = decision.PHASES.index(phase)
    value = np.zeros_like(time)
    for k in range(parity, len(bits), 2):
        centre = decision.START + k * UI + delay
        fraction = np.clip((time - centre) / 40e-12 + 0.5, 0.0, 1.0)
        previous = bits[k - 2] if k >= 2 else 0
        value = np.where(time >= centre - 20e-12, VDD * (previous + (bits[k] - previous) * fraction), value)
    return value


def write(path, table, columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (table["time"], table[column])]))


def recorded_runs(loops, slicers, flipped=None, garble=None):
    """A fake simulator writing, for each deck, a table with known thresholds, loop and slicer delays,
    sampled at the deck's own maximum step."""

    def run(deck, folder, name="run", minutes=30):
        folder = Path(folder)
        if name == "thresholds":
            sweep = np.arange(-decision.SWEEP, decision.SWEEP + 1e-6, decision.SWEEP_STEP)
            table = {"time": sweep, "input": sweep}
            table.update({slicer: 2.0 * (sweep - KNOWN[slicer]) for slicer in decision.SLICERS})
            columns = ["input"] + list(decision.SLICERS)
        elif name == "pattern":
            step, stop = re.search(r"tran \S+ (\S+) 0 (\d+)p", deck).group(2, 1)
            time = np.arange(0.0, float(stop), float(step) * 1e-12)
            bits = decision.sequence()
            if flipped is not None:
                bits = list(bits)
                bits[flipped] = 1 - bits[flipped]
            edges = [decision.START + k * UI for k in range(len(bits) + 2)]
            table = {"time": time, "clk_even": ramp(time, edges, 0.0, VDD, 60e-12)}
            table["clk_odd"] = VDD - table["clk_even"]
            for phase in decision.PHASES:
                table[f"d_{phase}"] = held_output(time, bits, phase, loops[phase])
            columns = ["clk_even", "clk_odd", "d_even", "d_odd"]
        else:
            time = np.arange(0.0, decision.START + 12 * UI, 5e-12)
            edges = [decision.START + k * UI for k in range(12)]
            table = {"time": time, "clk": ramp(time, edges, 0.0, VDD, 60e-12)}
            table["q"] = ramp(time, [edge + slicers[name] for edge in edges[::2]], 0.0, VDD, 30e-12)
            columns = ["clk", "q"]
        if garble == name:
            table[columns[-1]][len(table["time"]) // 2] = np.nan
        if garble != f"no {name}":
            write(folder / f"{name}.txt", table, columns)
        return ""

    return run


def bench_figures(tmp_path, monkeypatch, capsys, run):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spice, "run", run)
    assert decision.main(["--corner", "tt"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


SLICERS_KNOWN = {"slicer_1.00": 160e-12, "slicer_1.35": 185e-12, "slicer_small": 210e-12}


@pytest.mark.parametrize("loops", [{"even": 500e-12, "odd": 440e-12}, {"even": 440e-12, "odd": 500e-12}])
def test_main_prints_known_figures_of_a_recorded_run(tmp_path, monkeypatch, capsys, loops):
    printed = bench_figures(tmp_path, monkeypatch, capsys, recorded_runs(loops, SLICERS_KNOWN))
    assert printed["corner"] == "tt"
    for name, value in KNOWN.items():
        assert float(printed[f"threshold_{name}_mv"]) == pytest.approx(value * 1e3, abs=0.01)
    assert printed["errors"] == "0"
    assert printed["decisions"] == str(len(decision.sequence()))
    assert float(printed["loop_ps"]) == pytest.approx(500.0, abs=1.0)
    assert float(printed["loop_margin_ps"]) == pytest.approx((UI - decision.BUDGET_SKEW) * 1e12 - 500.0, abs=1.0)
    assert float(printed["slicer_ps"]) == pytest.approx(185.0, abs=1.0)
    assert float(printed["slicer_2mv_ps"]) == pytest.approx(210.0, abs=1.0)


def test_main_takes_the_slower_slicer_in_either_order(tmp_path, monkeypatch, capsys):
    swapped = {**SLICERS_KNOWN, "slicer_1.00": 185e-12, "slicer_1.35": 160e-12}
    printed = bench_figures(tmp_path, monkeypatch, capsys, recorded_runs({"even": 500e-12, "odd": 440e-12}, swapped))
    assert float(printed["slicer_ps"]) == pytest.approx(185.0, abs=1.0)


def test_main_counts_a_wrong_decision(tmp_path, monkeypatch, capsys):
    run = recorded_runs({"even": 500e-12, "odd": 440e-12}, SLICERS_KNOWN, flipped=11)
    printed = bench_figures(tmp_path, monkeypatch, capsys, run)
    assert printed["errors"] == "1"


@pytest.mark.parametrize("garble", ["thresholds", "pattern", "slicer_1.35", "slicer_small"])
def test_main_fails_on_nan(tmp_path, monkeypatch, capsys, garble):
    run = recorded_runs({"even": 500e-12, "odd": 440e-12}, SLICERS_KNOWN, garble=garble)
    with pytest.raises(decision.BenchError, match="NaN"):
        bench_figures(tmp_path, monkeypatch, capsys, run)


@pytest.mark.parametrize("garble", ["no pattern", "no slicer_small"])
def test_main_fails_on_a_missing_table(tmp_path, monkeypatch, capsys, garble):
    run = recorded_runs({"even": 500e-12, "odd": 440e-12}, SLICERS_KNOWN, garble=garble)
    with pytest.raises(spice.SimulationError, match="no data file"):
        bench_figures(tmp_path, monkeypatch, capsys, run)

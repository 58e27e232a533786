# ==============================================================================
# test_decision.py : decision bench measurement and comparison
# ==============================================================================

import numpy as np
import pytest

from arox import decision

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

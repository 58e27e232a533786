# ==============================================================================
# test_eye.py : conditional eyes on synthetic PWL waveforms
# ==============================================================================

import numpy as np
import pytest

from arox.eye import PATTERNS, best_thresholds, conditional_eye, sampled_eye
from arox.prbs import prbs

UI   = 625e-12
EDGE = 0.8
BITS = prbs(7, 300, seed=1)

# Centre and half opening of each conditional eye, keyed by (d(k-1), d(k-2))
CENTRES    = {(0, 0): -0.03, (0, 1): -0.06, (1, 0): 0.06, (1, 1): 0.03}
HALF_FIRST = {(0, 0): 0.10,  (0, 1): 0.13,  (1, 0): 0.15, (1, 1): 0.12}
HALF_LAST  = {(0, 0): 0.13,  (0, 1): 0.13,  (1, 0): 0.15, (1, 1): 0.10}


def levels_of(centres, halves):
    """Settled level of bit k for each (d(k), d(k-1), d(k-2))."""
    return {(d, a, b): centres[(a, b)] + (1 if d else -1) * halves[(a, b)]
            for d in (0, 1) for a, b in PATTERNS}


def synthetic(bits, levels, ui=UI, edge=EDGE, t0=0.0, tail=0.0):
    """PWL waveform that settles to the level of each bit, with linear edges centred on bit boundaries.

    A tail adds +-tail for d(k-3) to the ones and +-0.3 tail to the zeros.
    """
    history = np.concatenate(([0, 0, 0], bits))
    settled = []
    for k in range(len(bits)):
        d, a, b, c = history[k + 3], history[k + 2], history[k + 1], history[k]
        settled.append(levels[(d, a, b)] + tail * (1 if c else -1) * (1.0 if d else 0.3))
    times, values = [t0], [settled[0]]
    for k in range(1, len(bits)):
        boundary = t0 + k * ui
        times += [boundary - edge * ui / 2, boundary + edge * ui / 2]
        values += [settled[k - 1], settled[k]]
    times.append(t0 + len(bits) * ui)
    values.append(settled[-1])
    return np.array(times), np.array(values)


def analytic_widths(levels, thresholds, edge=EDGE):
    """Open span of each conditional eye from the edge crossings, within the UI of the bit."""
    widths = {}
    for a, b in PATTERNS:
        level = thresholds[(a, b)]
        left, right = 0.0, 1.0
        for d in (0, 1):
            settled = levels[(d, a, b)]

            # incoming edge from bit k-1, whose own history is (b, c)
            for c in (0, 1):
                previous = levels[(a, b, c)]
                if (previous - level) * (settled - level) < 0:
                    left = max(left, -edge / 2 + edge * (level - previous) / (settled - previous))

            # outgoing edge to bit k+1, whose history is (d, a)
            for n in (0, 1):
                following = levels[(n, d, a)]
                if (following - level) * (settled - level) < 0:
                    right = min(right, 1 - edge / 2 + edge * (settled - level) / (settled - following))
        widths[(a, b)] = right - left
    return widths


# ------------------------------------------------------------------------------
# Plain NRZ, worked by hand
# ------------------------------------------------------------------------------

def test_nrz_eye_against_offset_threshold():
    # Levels of +-A with edges of 0.2 UI cross 0.3 A at 0.15 x 0.2 UI inside each boundary: 0.94 UI open
    amplitude = 0.1
    levels = {(d, a, b): amplitude if d else -amplitude for d in (0, 1) for a, b in PATTERNS}
    time, wave = synthetic(BITS, levels, edge=0.2)
    thresholds = dict.fromkeys(PATTERNS, 0.3 * amplitude)
    eye = conditional_eye(time, wave, BITS, 0.0, UI, thresholds, settle=4, points=250)
    assert eye.eye_height == pytest.approx(1.4 * amplitude, abs=1e-9)
    assert eye.eye_width_ui == pytest.approx(0.94, abs=1e-9)
    assert eye.phase == pytest.approx(0.5, abs=1e-9)
    for pattern in PATTERNS:
        assert eye.tops[pattern] == pytest.approx(amplitude)
        assert eye.bottoms[pattern] == pytest.approx(-amplitude)


def test_t0_follows_the_waveform():
    levels = levels_of(CENTRES, HALF_FIRST)
    delay = 3.3 * UI
    time, wave = synthetic(BITS, levels, t0=delay)
    eye = conditional_eye(time, wave, BITS, delay, UI, CENTRES, settle=4)
    assert eye.eye_height == pytest.approx(0.20, abs=1e-9)

    # Half a UI late puts the edges in the middle of every sampling window
    late = conditional_eye(time, wave, BITS, delay + UI / 2, UI, CENTRES, settle=4)
    assert late.eye_width_ui < 0.6 * eye.eye_width_ui


# ------------------------------------------------------------------------------
# Smallest pattern, first and last
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("halves, smallest", [(HALF_FIRST, (0, 0)), (HALF_LAST, (1, 1))])
def test_smallest_pattern_sets_height_and_width(halves, smallest):
    levels = levels_of(CENTRES, halves)
    time, wave = synthetic(BITS, levels)
    points = 256
    eye = conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=4, points=points)

    assert eye.eye_height == pytest.approx(2 * halves[smallest], abs=1e-9)
    assert min(eye.heights, key=eye.heights.get) == smallest
    for pattern in PATTERNS:
        assert eye.heights[pattern] == pytest.approx(2 * halves[pattern], abs=1e-9)
        assert eye.tops[pattern] == pytest.approx(CENTRES[pattern] + halves[pattern], abs=1e-9)
        assert eye.bottoms[pattern] == pytest.approx(CENTRES[pattern] - halves[pattern], abs=1e-9)
        ones, zeros = eye.counts[pattern]
        assert ones > 10 and zeros > 10

    # Widths are counted in grid steps, so each lies within one step of the crossings
    expected = analytic_widths(levels, CENTRES)
    assert len(set(round(value, 3) for value in expected.values())) > 1
    for pattern in PATTERNS:
        assert eye.widths[pattern] == pytest.approx(expected[pattern], abs=1 / points)
    assert eye.eye_width_ui == min(eye.widths.values())
    assert eye.eye_width_ui == pytest.approx(min(expected.values()), abs=1 / points)
    assert abs(eye.phase - 0.5) <= 2 / points


def test_counts_add_up_to_bits_used():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    eye = conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=10)
    assert sum(ones + zeros for ones, zeros in eye.counts.values()) == len(BITS) - 10


# ------------------------------------------------------------------------------
# Wrong thresholds, reversed edges, settling
# ------------------------------------------------------------------------------

def test_thresholds_swapped_between_patterns():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    right = conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=4)

    # d(k-1) and d(k-2) taken the wrong way round
    crossed = dict(CENTRES)
    crossed[(0, 1)], crossed[(1, 0)] = CENTRES[(1, 0)], CENTRES[(0, 1)]
    wrong = conditional_eye(time, wave, BITS, 0.0, UI, crossed, settle=4)
    assert right.eye_height == pytest.approx(0.20, abs=1e-9)
    assert wrong.eye_height == pytest.approx(0.02, abs=1e-9)

    opposite = dict(CENTRES)
    opposite[(0, 0)], opposite[(1, 1)] = CENTRES[(1, 1)], CENTRES[(0, 0)]
    assert conditional_eye(time, wave, BITS, 0.0, UI, opposite, settle=4).eye_height == pytest.approx(0.08, abs=1e-9)


def test_single_threshold_gives_a_smaller_eye():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    eye = conditional_eye(time, wave, BITS, 0.0, UI, dict.fromkeys(PATTERNS, 0.0), settle=4)
    assert eye.eye_height == pytest.approx(0.14, abs=1e-9)


def test_threshold_outside_the_eye_is_negative():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    outside = dict(CENTRES)
    outside[(1, 0)] = CENTRES[(1, 0)] + HALF_FIRST[(1, 0)] + 0.01
    eye = conditional_eye(time, wave, BITS, 0.0, UI, outside, settle=4)
    assert eye.heights[(1, 0)] == pytest.approx(-0.02, abs=1e-9)
    assert eye.eye_height == pytest.approx(-0.02, abs=1e-9)


def test_reversed_edges_caught():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    assert conditional_eye(time, -wave, BITS, 0.0, UI, CENTRES, settle=4).eye_height < 0

    # Flipping the record in time swaps history for future bits
    flipped = conditional_eye(time, wave[::-1], BITS, 0.0, UI, CENTRES, settle=4)
    assert flipped.eye_height < 0


def test_settle_skips_start_up():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    wave = wave.copy()
    wave[time < 6 * UI] = 0.5
    assert conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=8).eye_height == pytest.approx(0.20, abs=1e-9)
    assert conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=0).eye_height < 0


# ------------------------------------------------------------------------------
# Threshold centring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("halves", [HALF_FIRST, HALF_LAST])
def test_best_thresholds_centre_each_eye(halves):
    time, wave = synthetic(BITS, levels_of(CENTRES, halves))
    found = best_thresholds(time, wave, BITS, 0.0, UI, phase=0.5, settle=4)
    for pattern in PATTERNS:
        assert found[pattern] == pytest.approx(CENTRES[pattern], abs=1e-9)

    # Shifted levels move every threshold by the same amount
    shifted = best_thresholds(time, wave + 0.05, BITS, 0.0, UI, phase=0.5, settle=4)
    for pattern in PATTERNS:
        assert shifted[pattern] == pytest.approx(CENTRES[pattern] + 0.05, abs=1e-9)


def test_best_thresholds_with_unequal_spread():
    # d(k-3) spreads the ones by 20 mV and the zeros by 6 mV, which moves each centre down by 7 mV
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST), tail=0.02)
    found = best_thresholds(time, wave, BITS, 0.0, UI, phase=0.5, settle=4)
    for pattern in PATTERNS:
        assert found[pattern] == pytest.approx(CENTRES[pattern] - 0.007, abs=1e-9)


def test_best_thresholds_feed_a_centred_eye():
    offset = {(0, 0): 0.03, (0, 1): -0.02, (1, 0): 0.015, (1, 1): -0.005}
    centres = {pattern: CENTRES[pattern] + offset[pattern] for pattern in PATTERNS}
    time, wave = synthetic(BITS, levels_of(centres, HALF_FIRST))
    found = best_thresholds(time, wave, BITS, 0.0, UI, phase=0.5, settle=4)
    assert conditional_eye(time, wave, BITS, 0.0, UI, found, settle=4).eye_height == pytest.approx(0.20, abs=1e-9)
    assert conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=4).eye_height == pytest.approx(0.14, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_mismatched_lengths_refused():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    with pytest.raises(ValueError):
        conditional_eye(time[:-1], wave, BITS, 0.0, UI, CENTRES)
    with pytest.raises(ValueError):
        best_thresholds(time, wave[:-1], BITS, 0.0, UI, phase=0.5)


def test_short_record_refused():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    short = time < 8 * UI
    with pytest.raises(ValueError):
        conditional_eye(time[short], wave[short], BITS, 0.0, UI, CENTRES)
    with pytest.raises(ValueError):
        conditional_eye(time, wave, BITS, 0.0, UI, CENTRES, settle=len(BITS))
    with pytest.raises(ValueError):
        best_thresholds(time, wave, BITS, 0.0, UI, phase=0.5, settle=len(BITS) - 3)


def test_garbled_input_refused():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    with pytest.raises(KeyError):
        conditional_eye(time, wave, BITS, 0.0, UI, {(0, 0): 0.0, (0, 1): 0.0, (1, 0): 0.0})
    garbled = wave.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        conditional_eye(time, garbled, BITS, 0.0, UI, CENTRES)
    with pytest.raises(ValueError):
        conditional_eye(time[::-1], wave, BITS, 0.0, UI, CENTRES)
    with pytest.raises(ValueError):
        conditional_eye(time, wave, np.where(BITS, 2, 0), 0.0, UI, CENTRES)
    with pytest.raises(ValueError):
        conditional_eye(time, wave, BITS, 0.0, -UI, CENTRES)
    with pytest.raises(ValueError):
        best_thresholds(time, wave, BITS, 0.0, UI, phase=1.2)


# ------------------------------------------------------------------------------
# Eye at the measured sampling instants
# ------------------------------------------------------------------------------

HALF_ODD = {(0, 0): 0.12, (0, 1): 0.09, (1, 0): 0.15, (1, 1): 0.14}


def phase_instants(bits, start, ui, lead=0.0, t0=0.0):
    """Even bits sampled at the centre of their UI plus lead, odd bits as given by start."""
    index = np.arange(start, len(bits) - 4)
    return index, t0 + (index + 0.5) * ui + lead


@pytest.mark.parametrize("halves, worst", [(HALF_FIRST, 0.20), (HALF_ODD, 0.18)])
def test_sampled_eye_at_the_centre(halves, worst):
    # Even and odd bits see their own thresholds; a half opening of h at the centre gives 2 h
    levels = levels_of(CENTRES, halves)
    time, wave = synthetic(BITS, levels)
    index, when = phase_instants(BITS, 6, UI)
    even, odd = index % 2 == 0, index % 2 == 1
    eye = sampled_eye(time, wave, BITS, {"even": (index[even], when[even]), "odd": (index[odd], when[odd])},
                      {"even": CENTRES, "odd": CENTRES}, UI)
    assert eye.eye_height == pytest.approx(worst, abs=1e-9)
    assert eye.best_height == pytest.approx(worst, abs=1e-9)
    assert abs(eye.best_offset) <= UI / 64
    expected = analytic_widths(levels, CENTRES)
    assert eye.eye_width_ui == pytest.approx(min(expected.values()), abs=2 / 128)


def test_sampled_eye_off_centre_is_smaller_than_the_best():
    # Edges of 0.8 UI: sampling 0.3 UI late leaves 0.1 UI of flat top, so the eye shrinks
    levels = levels_of(CENTRES, HALF_FIRST)
    time, wave = synthetic(BITS, levels)
    index, when = phase_instants(BITS, 6, UI, lead=0.3 * UI)
    eye = sampled_eye(time, wave, BITS, {"even": (index, when)}, {"even": CENTRES}, UI)
    assert eye.best_height == pytest.approx(0.20, abs=1e-9)
    assert eye.eye_height < 0.75 * eye.best_height
    assert eye.best_offset == pytest.approx(-0.3 * UI, abs=UI / 64)

    early = sampled_eye(time, wave, BITS, {"even": (index, when - 0.6 * UI)}, {"even": CENTRES}, UI)
    assert early.best_offset == pytest.approx(0.3 * UI, abs=UI / 64)


def test_sampled_eye_uses_each_phase_thresholds():
    levels = levels_of(CENTRES, HALF_FIRST)
    time, wave = synthetic(BITS, levels)
    index, when = phase_instants(BITS, 6, UI)
    crossed = dict(CENTRES)
    crossed[(0, 1)], crossed[(1, 0)] = CENTRES[(1, 0)], CENTRES[(0, 1)]
    even, odd = index % 2 == 0, index % 2 == 1
    phases = {"even": (index[even], when[even]), "odd": (index[odd], when[odd])}
    right = sampled_eye(time, wave, BITS, phases, {"even": CENTRES, "odd": CENTRES}, UI)
    wrong = sampled_eye(time, wave, BITS, phases, {"even": CENTRES, "odd": crossed}, UI)
    assert right.eye_height == pytest.approx(0.20, abs=1e-9)
    assert wrong.eye_height == pytest.approx(0.02, abs=1e-9)
    assert wrong.heights[("even", (0, 1))] == pytest.approx(0.26, abs=1e-9)


def test_sampled_eye_with_intersymbol_interference():
    # d(k-3) spreads the ones by +-20 mV and the zeros by +-6 mV, so the ones side sets the height
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST), tail=0.02)
    index, when = phase_instants(BITS, 6, UI)
    eye = sampled_eye(time, wave, BITS, {"even": (index, when)}, {"even": CENTRES}, UI)
    assert eye.eye_height == pytest.approx(2 * (0.10 - 0.02), abs=1e-9)


def test_sampled_eye_refuses_bad_input():
    time, wave = synthetic(BITS, levels_of(CENTRES, HALF_FIRST))
    index, when = phase_instants(BITS, 6, UI)
    with pytest.raises(ValueError):
        sampled_eye(time, wave, BITS, {"even": (index, when)}, {"odd": CENTRES}, UI)
    with pytest.raises(ValueError):
        sampled_eye(time, wave, BITS, {"even": (index[:-1], when)}, {"even": CENTRES}, UI)
    with pytest.raises(ValueError):
        sampled_eye(time, wave, BITS, {"even": (index - 6, when)}, {"even": CENTRES}, UI)

    # A record that ends in the middle of the last bit sampled
    cut = time < when[-1] + 0.2 * UI
    with pytest.raises(ValueError):
        sampled_eye(time[cut], wave[cut], BITS, {"even": (index, when)}, {"even": CENTRES}, UI)
    with pytest.raises(KeyError):
        sampled_eye(time, wave, BITS, {"even": (index, when)}, {"even": {(0, 0): 0.0}}, UI)

# ==============================================================================
# eye.py : conditional eyes of the speculative decision thresholds
# ==============================================================================

from dataclasses import dataclass

import numpy as np

# Keys are (a, b) with a = d(k-1) and b = d(k-2)
PATTERNS = ((0, 0), (0, 1), (1, 0), (1, 1))


@dataclass(frozen=True)
class Eye:
    phase:        float
    eye_height:   float
    eye_width_ui: float
    tops:         dict
    bottoms:      dict
    heights:      dict
    widths:       dict
    counts:       dict


# ------------------------------------------------------------------------------
# Conditional samples
# ------------------------------------------------------------------------------

def samples(time, wave, bits, t0, ui, phases, settle):
    """Samples of each bit at each phase, split by pattern into {(a, b): (ones, zeros)}."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError(f"time and waveform differ in shape: {time.shape} against {wave.shape}")
    if time.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    if not ui > 0:
        raise ValueError(f"UI must be positive, not {ui}")

    # Bits whose whole UI lies inside the record, after settling and two bits of history
    slack = 1e-9 * ui
    index = np.arange(max(int(settle), 2), bits.size)
    inside = (t0 + index * ui >= time[0] - slack) & (t0 + (index + 1) * ui <= time[-1] + slack)
    index = index[inside]

    values = np.interp(t0 + (index[:, None] + phases[None, :]) * ui, time, wave)
    current, last, before = bits[index], bits[index - 1], bits[index - 2]
    found = {}
    for a, b in PATTERNS:
        chosen = (last == a) & (before == b)
        ones = values[chosen & (current == 1)]
        zeros = values[chosen & (current == 0)]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError(f"no samples of d(k) = {0 if len(zeros) == 0 else 1} after {a}{b}: "
                             f"the record is too short for {bits.size} bits from {t0:.4g} s")
        found[(a, b)] = (ones, zeros)
    return found


def check_thresholds(thresholds):
    missing = [pattern for pattern in PATTERNS if pattern not in thresholds]
    if missing:
        raise KeyError(f"no threshold for patterns {missing}")
    values = {pattern: float(thresholds[pattern]) for pattern in PATTERNS}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("thresholds must be finite")
    return values


def grid(points):
    if int(points) < 8:
        raise ValueError(f"at least 8 phases across the UI, not {points}")
    return np.arange(int(points)) / int(points)


# ------------------------------------------------------------------------------
# Eye height and width against the selected thresholds
# ------------------------------------------------------------------------------

def conditional_eye(time, wave, bits, t0, ui, thresholds, settle=0, points=128):
    """Worst conditional eye over the four patterns, at the phase that makes it largest.

    Phases run from 0 to 1 UI after the start of each bit in steps of 1/points, so a width is good to one
    step. An eye is cut at both ends of that UI, so t0 must place the crossings near phase 0.
    """
    thresholds = check_thresholds(thresholds)
    phases = grid(points)
    found = samples(time, wave, bits, t0, ui, phases, settle)

    tops, bottoms, heights, passing = {}, {}, {}, {}
    for pattern, (ones, zeros) in found.items():
        level = thresholds[pattern]
        tops[pattern] = ones.min(axis=0)
        bottoms[pattern] = zeros.max(axis=0)
        heights[pattern] = 2 * np.minimum(tops[pattern] - level, level - bottoms[pattern])
        passing[pattern] = (tops[pattern] > level) & (bottoms[pattern] < level)

    # Best phase is the middle of the flat run that holds the first maximum
    worst = np.min([heights[pattern] for pattern in PATTERNS], axis=0)
    peak = int(np.argmax(worst))
    plateau = worst >= worst[peak] - 1e-12 * max(1.0, abs(worst[peak]))
    low, high = span(plateau, peak)
    best = (low + high) // 2

    widths = {}
    for pattern in PATTERNS:
        if passing[pattern][best]:
            low, high = span(passing[pattern], best)
            widths[pattern] = (high - low + 1) / len(phases)
        else:
            widths[pattern] = 0.0

    return Eye(phase=float(phases[best]),
               eye_height=float(worst[best]),
               eye_width_ui=min(widths.values()),
               tops={pattern: float(tops[pattern][best]) for pattern in PATTERNS},
               bottoms={pattern: float(bottoms[pattern][best]) for pattern in PATTERNS},
               heights={pattern: float(heights[pattern][best]) for pattern in PATTERNS},
               widths=widths,
               counts={pattern: (len(found[pattern][0]), len(found[pattern][1])) for pattern in PATTERNS})


def span(flags, index):
    """First and last index of the run of True in flags that holds index."""
    low = index
    while low > 0 and flags[low - 1]:
        low -= 1
    high = index
    while high < len(flags) - 1 and flags[high + 1]:
        high += 1
    return low, high


def best_thresholds(time, wave, bits, t0, ui, phase, settle=0):
    """Threshold that centres each conditional eye at one phase, (top + bottom) / 2."""
    if not 0 <= phase < 1:
        raise ValueError(f"phase must lie in [0, 1) UI, not {phase}")
    found = samples(time, wave, bits, t0, ui, np.array([float(phase)]), settle)
    return {pattern: float((ones.min() + zeros.max()) / 2) for pattern, (ones, zeros) in found.items()}

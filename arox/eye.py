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


# ------------------------------------------------------------------------------
# Eye at the measured sampling instants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SampledEye:
    eye_height:   float
    eye_width_ui: float
    best_height:  float
    best_offset:  float
    heights:      dict
    widths:       dict
    counts:       dict


def sampled_eye(time, wave, bits, instants, thresholds, ui, points=128):
    """Conditional eyes where each phase samples, against that phase's selected thresholds.

    instants maps a phase name to (bit indices, sampling times), one time for each bit that phase
    decided. thresholds maps the same names to {(a, b): volts}. Every bit is also sampled at offsets of
    k / points UI from its own instant, k from -points to points. The height is the worst of all phases
    and patterns at offset 0. The width is the narrowest run of open offsets that holds offset 0, within
    the UI centred on the best offset.
    best_height is the worst over phases at the best common offset within half a UI, and best_offset
    is that offset in seconds (positive when the eye centre lies after the sampling instants).
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError(f"time and waveform differ in shape or are too short: {time.shape}, {wave.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) < 0):
        raise ValueError("waveform holds NaN values or its time is not monotonic")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    if not ui > 0 or int(points) < 8:
        raise ValueError(f"UI {ui} and points {points} must be positive, points at least 8")
    if not instants or set(instants) != set(thresholds):
        raise ValueError(f"phases {sorted(instants)} and thresholds {sorted(thresholds)} differ")

    steps = np.arange(-int(points), int(points) + 1)
    offsets = steps * ui / int(points)
    centre = int(points)
    heights, openings, counts, curves = {}, {}, {}, []
    for phase, (index, when) in instants.items():
        index = np.asarray(index, dtype=int)
        when = np.asarray(when, dtype=float)
        if index.ndim != 1 or index.shape != when.shape or not np.all(np.isfinite(when)):
            raise ValueError(f"{phase} instants are garbled")
        if np.any(index < 2) or np.any(index >= bits.size):
            raise ValueError(f"{phase} samples bits outside the pattern, or without two bits of history")
        if when.min() - ui < time[0] or when.max() + ui > time[-1]:
            raise ValueError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not hold every {phase} "
                             f"sampling instant within a UI")
        levels = check_thresholds(thresholds[phase])
        values = np.interp(when[:, None] + offsets[None, :], time, wave)
        current, last, before = bits[index], bits[index - 1], bits[index - 2]
        worst = np.full(offsets.size, np.inf)
        for a, b in PATTERNS:
            chosen = (last == a) & (before == b)
            ones, zeros = values[chosen & (current == 1)], values[chosen & (current == 0)]
            if len(ones) == 0 or len(zeros) == 0:
                raise ValueError(f"{phase} phase has no samples of d(k) = {0 if len(zeros) == 0 else 1} "
                                 f"after {a}{b}")
            top, bottom = ones.min(axis=0), zeros.max(axis=0)
            height = 2 * np.minimum(top - levels[(a, b)], levels[(a, b)] - bottom)
            open_ = (top > levels[(a, b)]) & (bottom < levels[(a, b)])
            heights[(phase, (a, b))] = float(height[centre])
            openings[(phase, (a, b))] = open_
            counts[(phase, (a, b))] = (len(ones), len(zeros))
            worst = np.minimum(worst, height)
        curves.append(worst)

    # Best common offset within half a UI, middle of its flat run
    worst = np.min(curves, axis=0)
    near = np.abs(steps) <= int(points) // 2
    masked = np.where(near, worst, -np.inf)
    peak = int(np.argmax(masked))
    plateau = near & (worst >= worst[peak] - 1e-12 * max(1.0, abs(worst[peak])))
    low, high = span(plateau, peak)
    best = (low + high) // 2

    # Widths within the UI centred on the best offset, since a threshold is right for its own bit only
    inside = np.abs(steps - steps[best]) < int(points) / 2
    widths = {}
    for key, open_ in openings.items():
        if open_[centre] and inside[centre]:
            low, high = span(open_ & inside, centre)
            widths[key] = (high - low + 1) / int(points)
        else:
            widths[key] = 0.0
    return SampledEye(eye_height=float(worst[centre]), eye_width_ui=min(widths.values()),
                      best_height=float(worst[best]), best_offset=float(offsets[best]),
                      heights=heights, widths=widths, counts=counts)

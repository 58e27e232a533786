# ==============================================================================
# budget.py : quasi-analytic error rate and vertical margin
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from . import prbs
from .responses import superpose

PATTERNS = ((0, 0), (0, 1), (1, 0), (1, 1))
PHASES = ("even", "odd")
VICTIM_ORDER = 7
VICTIM_SEED = 1
PERIOD = (1 << VICTIM_ORDER) - 1

WINDOW = 10               # neighbour bits enumerated at each sample
NEGLIGIBLE = 1e-5         # V; a neighbour edge moving a sample less is left to the residual
GRID = 2e-5               # V; crosstalk values are merged onto this grid
RESOLUTION = 1e-6         # V; margin search stops here


@dataclass
class Margin:
    """Vertical margin at the target rate, with the figures it rests on."""

    margin_v: float
    rate: float
    rate_propagated: float
    thresholds: dict
    phases: dict
    neighbours: bool
    target: float
    limited_by: str
    bits: int
    patterns: int = 0
    dead_band_v: float = 0.0
    notes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Gaussian tail
# ------------------------------------------------------------------------------

def erfc(x):
    """Complementary error function, relative error below 1.2e-7 everywhere (Chebyshev fit)."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * z)
    poly = (-1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (
        0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))))
    value = t * np.exp(-z * z + poly)
    return np.where(x >= 0, value, 2.0 - value)


def tail(distance, sigma):
    """Probability that Gaussian noise of sigma carries a sample across a threshold distance away."""
    return 0.5 * erfc(np.asarray(distance) / (np.sqrt(2.0) * sigma))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _times(sample_times):
    if isinstance(sample_times, dict):
        missing = [phase for phase in PHASES if phase not in sample_times]
        if missing:
            raise KeyError(f"no sampling instant for phase {missing}")
        times = {phase: float(sample_times[phase]) for phase in PHASES}
    else:
        values = list(sample_times)
        if len(values) != 2:
            raise ValueError(f"two sampling instants (even, odd) are needed, not {len(values)}")
        times = dict(zip(PHASES, (float(value) for value in values)))
    for phase, time in times.items():
        if not np.isfinite(time) or time < 0:
            raise ValueError(f"sampling instant of the {phase} phase is {time}")
    return times


def _pattern(key):
    if isinstance(key, str):
        digits = key.lower().lstrip("s")
        if len(digits) != 2 or any(digit not in "01" for digit in digits):
            raise KeyError(f"threshold name {key!r} is not S00, S01, S10 or S11")
        return int(digits[0]), int(digits[1])
    return tuple(int(bit) for bit in key)


def _four(values):
    found = {_pattern(key): float(value) for key, value in values.items()}
    missing = [pattern for pattern in PATTERNS if pattern not in found]
    if missing:
        raise KeyError(f"no threshold for patterns {missing}")
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError("thresholds must be finite")
    return {pattern: found[pattern] for pattern in PATTERNS}


def _thresholds(thresholds):
    """{phase: {(a, b): volts}} from one set for both phases or one set per phase."""
    if set(thresholds) >= set(PHASES):
        return {phase: _four(thresholds[phase]) for phase in PHASES}
    return {phase: _four(thresholds) for phase in PHASES}


def _check(responses, noise_sigma_v, jitter_sigma_s, target, dead_band_v=0.0):
    for name, array in [("rise", responses.rise), ("fall", responses.fall)] + [
            (f"neighbour {name}", np.concatenate(pair)) for name, pair in responses.neighbours.items()]:
        if not np.all(np.isfinite(array)):
            raise ValueError(f"the {name} response holds NaN or infinite values")
    if abs(responses.per_bit * responses.step - responses.ui) > 1e-6 * responses.ui:
        raise ValueError("the response step must divide the UI")
    if not (np.isfinite(noise_sigma_v) and noise_sigma_v > 0):
        raise ValueError(f"noise sigma must be positive, not {noise_sigma_v}")
    if not (np.isfinite(jitter_sigma_s) and jitter_sigma_s >= 0):
        raise ValueError(f"jitter sigma must be zero or positive, not {jitter_sigma_s}")
    if not 0 < target < 0.5:
        raise ValueError(f"target rate must lie between 0 and 0.5, not {target}")
    if not (np.isfinite(dead_band_v) and dead_band_v >= 0):
        raise ValueError(f"the slicer dead band must be zero or positive, not {dead_band_v}")


# ------------------------------------------------------------------------------
# Victim samples over a PRBS7
# ------------------------------------------------------------------------------

def victim_samples(responses, times):
    """Sample value, slope, bit and the two previous bits of every PRBS7 bit at both phases.

    Two whole periods are kept, so every bit of the pattern is sampled once by each phase.
    """
    memory = len(responses.rise) * responses.step + max(times.values())
    settle = int(np.ceil(memory / (PERIOD * responses.ui))) + 1
    bits = prbs.prbs(VICTIM_ORDER, (settle + 3) * PERIOD, VICTIM_SEED).astype(int)
    time, wave = superpose(responses, bits)
    slope = np.gradient(wave, responses.step)

    index = np.arange(settle * PERIOD, (settle + 2) * PERIOD)
    found = {}
    for parity, phase in enumerate(PHASES):
        chosen = index[index % 2 == parity]
        instants = chosen * responses.ui + times[phase]
        if instants[-1] > time[-1]:
            raise ValueError(f"the {phase} sampling instant lies beyond the superposed record")
        found[phase] = {"value": np.interp(instants, time, wave), "slope": np.interp(instants, time, slope),
                        "bit": bits[chosen], "last": bits[chosen - 1], "before": bits[chosen - 2]}
    return found


def conditional_midpoints(samples):
    """Thresholds halfway between the mean one and mean zero levels after each pattern (a, b)."""
    chosen = {}
    for pattern in PATTERNS:
        match = (samples["last"] == pattern[0]) & (samples["before"] == pattern[1])
        ones = samples["value"][match & (samples["bit"] == 1)]
        zeros = samples["value"][match & (samples["bit"] == 0)]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError(f"no ones or no zeros after pattern {pattern}")
        chosen[pattern] = float(ones.mean() + zeros.mean()) / 2
    return chosen


# ------------------------------------------------------------------------------
# Neighbour patterns
# ------------------------------------------------------------------------------

def _lags(responses, shape, instant):
    """Edge response of one neighbour at the sample, for its edges launched m UI before the sampled bit."""
    reach = len(shape) * responses.step
    first = -int(np.floor(instant / responses.ui))
    last = int(np.ceil((reach - instant) / responses.ui))
    lags = np.arange(first, last + 1)
    grid = np.arange(len(shape)) * responses.step
    return lags, np.interp(instant + lags * responses.ui, grid, shape, left=0.0, right=shape[-1])


def neighbour_values(responses, name, instant):
    """Every pattern of one neighbour's bits that matters at one sampling instant.

    Returns the deviation of the victim's sample for each pattern (all equally likely) and a residual
    that bounds what the bits left out and the settled tails can add.
    """
    rise, fall = responses.neighbours[name]
    lags, rise_at = _lags(responses, rise, instant)
    _, fall_at = _lags(responses, fall, instant)
    moving = np.maximum(np.abs(rise_at - rise[-1]), np.abs(fall_at - fall[-1]))
    if not np.any(moving > NEGLIGIBLE):
        return np.zeros(1), float(max(abs(rise[-1]), abs(fall[-1])))

    # Contiguous window of the strongest edges, at most WINDOW bits
    kept = np.nonzero(moving > NEGLIGIBLE)[0]
    start, stop = kept[0], kept[-1] + 1
    while stop - start > WINDOW:
        if moving[start] < moving[stop - 1]:
            start += 1
        else:
            stop -= 1
    residual = float(moving[:start].sum() + moving[stop:].sum() + max(abs(rise[-1]), abs(fall[-1])))

    # Bits from the oldest edge kept, plus the bit before it that sets the first transition
    count = stop - start
    table = (np.arange(1 << (count + 1))[:, None] >> np.arange(count + 1)[None, :]) & 1
    edges = table[:, 1:] != table[:, :-1]
    lag_rise = rise_at[start:stop][::-1]
    lag_fall = fall_at[start:stop][::-1]
    values = np.where(table[:, 1:] == 1, lag_rise[None, :], lag_fall[None, :]) * edges
    return values.sum(axis=1), residual


def crosstalk(responses, instant):
    """Distribution of the summed deviation of every neighbour at one instant: values, weights, residual."""
    values, weights, residual, patterns = np.zeros(1), np.ones(1), 0.0, 1
    for name in sorted(responses.neighbours):
        own, own_residual = neighbour_values(responses, name, instant)
        patterns *= len(own)
        total = np.add.outer(values, own).ravel()
        share = np.multiply.outer(weights, np.full(len(own), 1.0 / len(own))).ravel()
        merged = np.round(total / GRID).astype(np.int64)
        unique, inverse = np.unique(merged, return_inverse=True)
        weights = np.bincount(inverse, weights=share)
        values = np.bincount(inverse, weights=share * total) / weights
        residual += own_residual
    return values, weights, residual, patterns


# ------------------------------------------------------------------------------
# Error rate and margin
# ------------------------------------------------------------------------------

class _Phase:
    """Everything the rate of one phase needs, ready for repeated evaluation."""

    def __init__(self, samples, thresholds, noise, jitter, spread, dead_band=0.0):
        selected = np.array([thresholds[(a, b)] for a, b in zip(samples["last"], samples["before"])])
        flipped = np.array([thresholds[(1 - a, b)] for a, b in zip(samples["last"], samples["before"])])
        self.sign = np.where(samples["bit"] == 1, 1.0, -1.0)
        self.value = samples["value"]
        self.selected, self.flipped = selected, flipped
        self.sigma = np.sqrt(noise ** 2 + (samples["slope"] * jitter) ** 2)
        self.values, self.weights, self.residual = spread
        self.dead_band = dead_band

    def distance(self, offset, flip=False):
        threshold = (self.flipped if flip else self.selected) + offset
        level = self.value[:, None] + self.values[None, :]
        return self.sign[:, None] * (level - threshold[:, None]) - self.residual - self.dead_band

    def rate(self, offset=0.0, shrink=0.0, flip=False):
        terms = tail(self.distance(offset, flip) - shrink, self.sigma[:, None])
        return float(np.mean(terms @ self.weights))

    def inner_eye(self):
        """Smallest one minus largest zero over the four patterns, worst neighbours and residual included."""
        level = self.value[:, None] + self.values[None, :]
        lowest, highest = level.min(axis=1) - self.residual, level.max(axis=1) + self.residual
        heights = []
        for pattern in np.unique(self.selected):
            match = self.selected == pattern
            ones, zeros = match & (self.sign > 0), match & (self.sign < 0)
            heights.append(lowest[ones].min() - highest[zeros].max())
        return float(min(heights))


def _rates(phases, offset=0.0, shrink=0.0, propagate=True):
    rate = float(np.mean([phase.rate(offset, shrink) for phase in phases]))
    if not propagate:
        return rate, rate
    wrong = float(np.mean([phase.rate(offset, shrink, flip=True) for phase in phases]))
    return rate, rate / (1.0 - wrong)


def _largest(passes, high):
    """Largest x in [0, high] for which passes(x) holds, given that passes(0) holds."""
    if passes(high):
        return high
    low = 0.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def _margin(phases, target, swing, propagate):
    """Largest extra threshold offset of either sign that keeps the rate at or below target.

    When the rate at zero offset is already above target, the result is negative: the opening that
    every sample would have to gain for the rate to reach target.
    """
    def rate(offset=0.0, shrink=0.0):
        return _rates(phases, offset, shrink, propagate)[1]

    if rate() > target:
        need = _largest(lambda gain: rate(shrink=-gain) > target, swing)
        return -(need + RESOLUTION), "eye"
    upward = _largest(lambda offset: rate(offset) <= target, swing)
    downward = _largest(lambda offset: rate(-offset) <= target, swing)
    return (upward, "+") if upward <= downward else (downward, "-")


def _evaluate(responses, sample_times, noise_sigma_v, jitter_sigma_s, chosen, neighbours, target, propagate,
              dead_band_v=0.0):
    times = _times(sample_times)
    _check(responses, noise_sigma_v, jitter_sigma_s, target, dead_band_v)
    if neighbours and not responses.neighbours:
        raise ValueError("neighbours switching was asked for, but the responses hold no crosstalk")
    samples = victim_samples(responses, times)
    thresholds = chosen(samples)

    phases, figures, patterns = [], {}, 0
    for phase in PHASES:
        if neighbours:
            values, weights, residual, count = crosstalk(responses, times[phase])
            patterns = max(patterns, count)
        else:
            values, weights, residual = np.zeros(1), np.ones(1), 0.0
        prepared = _Phase(samples[phase], thresholds[phase], noise_sigma_v, jitter_sigma_s,
                          (values, weights, residual), dead_band_v)
        phases.append(prepared)
        alone, _ = _margin([prepared], target, responses.high - responses.low, propagate)
        figures[phase] = {"rate": prepared.rate(), "margin_v": alone, "inner_eye_v": prepared.inner_eye(),
                          "residual_v": residual, "crosstalk_span_v": float(np.ptp(values)),
                          "sample_time_s": times[phase]}

    rate, propagated = _rates(phases, propagate=propagate)
    margin_v, limited_by = _margin(phases, target, responses.high - responses.low, propagate)
    return Margin(margin_v=margin_v, rate=rate, rate_propagated=propagated, thresholds=thresholds,
                  phases=figures, neighbours=neighbours, target=target, limited_by=limited_by,
                  bits=sum(len(samples[phase]["bit"]) for phase in PHASES), patterns=patterns,
                  dead_band_v=dead_band_v)


def margin(responses, sample_times, noise_sigma_v, jitter_sigma_s, thresholds=None, neighbours=True,
           target=1e-12, dead_band_v=0.0):
    """Margin of the four-threshold decision, S_ab selected by the two previous decisions.

    Thresholds are {(a, b): volts} for both phases or {"even": {...}, "odd": {...}}, with (a, b) the
    decisions d(k-1), d(k-2); None places each halfway between its conditional mean levels. The rate
    averages per-sample erfc terms over the PRBS7 victim and every neighbour pattern that matters.
    rate assumes correct previous decisions; rate_propagated adds error propagation as a geometric
    series over a wrong d(k-1), and the margin is taken on it.

    A sample inside the slicer's dead band of its threshold is a wrong or late decision whatever the
    noise, so dead_band_v is taken off every sample's distance to its threshold.
    """
    def chosen(samples):
        if thresholds is None:
            return {phase: conditional_midpoints(samples[phase]) for phase in PHASES}
        return _thresholds(thresholds)

    return _evaluate(responses, sample_times, noise_sigma_v, jitter_sigma_s, chosen, neighbours, target, True,
                     dead_band_v)


def single_threshold_margin(responses, sample_times, noise_sigma_v, jitter_sigma_s, threshold=None,
                            neighbours=True, target=1e-12):
    """Margin of one comparator against a trained VREF on the same responses.

    threshold is one level for both phases; None places it halfway between the mean one and mean zero
    levels over both phases, where training would settle.
    """
    def chosen(samples):
        if threshold is None:
            values = np.concatenate([samples[phase]["value"] for phase in PHASES])
            bits = np.concatenate([samples[phase]["bit"] for phase in PHASES])
            if np.all(bits == 1) or np.all(bits == 0):
                raise ValueError("the victim pattern holds only one level")
            level = float(values[bits == 1].mean() + values[bits == 0].mean()) / 2
        else:
            level = float(threshold)
            if not np.isfinite(level):
                raise ValueError("the threshold must be finite")
        return {phase: {pattern: level for pattern in PATTERNS} for phase in PHASES}

    return _evaluate(responses, sample_times, noise_sigma_v, jitter_sigma_s, chosen, neighbours, target, False)

# ==============================================================================
# responses.py : edge responses at the CTLE output and their superposition
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from .spice import SimulationError


@dataclass
class EdgeResponses:
    """Differential CTLE output (outp - outn) for single edges launched at t = 0 by the DRAM driver.

    rise and fall go from 0 to (high - low) and (low - high). Each neighbour's entry holds the victim's
    deviation for one rising and one falling edge of that neighbour, victim held. Every array is sampled
    every step seconds from the driver input's edge.
    """

    step: float
    ui: float
    low: float
    high: float
    rise: np.ndarray
    fall: np.ndarray
    neighbours: dict = field(default_factory=dict)
    common: float = 0.0

    def __post_init__(self):
        self.rise = np.asarray(self.rise, dtype=float)
        self.fall = np.asarray(self.fall, dtype=float)
        if self.step <= 0 or self.ui <= 0:
            raise ValueError("step and ui must be positive")
        if len(self.rise) < 2 or len(self.fall) < 2:
            raise ValueError("edge responses need at least two samples")
        if not self.high > self.low:
            raise ValueError(f"high level {self.high} is not above low level {self.low}")
        for name, (rise, fall) in self.neighbours.items():
            self.neighbours[name] = (np.asarray(rise, dtype=float), np.asarray(fall, dtype=float))

    @property
    def per_bit(self):
        return int(round(self.ui / self.step))


def _add_edges(wave, bits, rise, fall, per_bit):
    count = len(wave)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shape = rise if bits[index] else fall
        start = index * per_bit
        if start >= count:
            break
        end = min(count, start + len(shape))
        wave[start:end] += shape[:end - start]
        wave[end:] += shape[-1]


def superpose(responses, victim, neighbours=None):
    """CTLE output that the edge responses predict for a bit sequence, sampled every step from bit 0."""
    victim = np.asarray(victim, dtype=int)
    per_bit = responses.per_bit
    count = len(victim) * per_bit
    wave = np.full(count, responses.high if victim[0] else responses.low, dtype=float)
    _add_edges(wave, victim, responses.rise, responses.fall, per_bit)

    # Neighbour edges add their own deviation, the victim's levels unchanged
    for name, bits in (neighbours or {}).items():
        if name not in responses.neighbours:
            raise KeyError(f"no crosstalk response for neighbour {name!r}")
        bits = np.asarray(bits, dtype=int)
        if len(bits) != len(victim):
            raise ValueError(f"neighbour {name!r} has {len(bits)} bits against the victim's {len(victim)}")
        rise, fall = responses.neighbours[name]
        _add_edges(wave, bits, rise, fall, per_bit)
    return np.arange(count) * responses.step, wave


def settled(response, final):
    """Taper a response's tail onto the step between the levels, so that sums of many edges cannot drift."""
    response = np.asarray(response, dtype=float)
    moving = np.nonzero(np.abs(response) > 0.1 * abs(final))[0]
    if len(moving) == 0:
        raise SimulationError("the CTLE output never moved for a victim edge")
    start = moving[0]
    taper = np.clip((np.arange(len(response)) - start) / (len(response) - 1 - start), 0, 1)
    return response + (final - response[-1]) * taper

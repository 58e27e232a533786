# ==============================================================================
# prbs.py : PRBS patterns and PWL sources
# ==============================================================================

import numpy as np

# Feedback taps of x^n + x^m + 1
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}


def prbs(order, count, seed=1):
    """count bits of PRBS(order) from a Fibonacci LFSR started at seed (non-zero)."""
    if order not in TAPS:
        raise ValueError(f"no taps for PRBS{order}")
    width = order
    state = seed & ((1 << width) - 1)
    if state == 0:
        raise ValueError("a PRBS seed must be non-zero")
    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = state >> (width - 1) & 1
        state = ((state << 1) | feedback) & ((1 << width) - 1)
    return bits


def pwl(bits, ui, edge, low, high, delay=0.0):
    """PWL points (time, volts) of an NRZ pattern with linear edges of 0-100% time edge."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = delay + index * ui - edge / 2
            points.append((start, high if bits[index - 1] else low))
            points.append((start + edge, high if bits[index] else low))
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)

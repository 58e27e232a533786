# ==============================================================================
# energy.py : supply energy per bit from a transient run
# ==============================================================================

import numpy as np


def delivered(source_current):
    """Current into the circuit from an ngspice voltage source current, which is negative when it delivers."""
    return -np.asarray(source_current, dtype=float)


def mean_current(time, current, start, stop):
    """Trapezoidal mean of current over [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise ValueError(f"time and current differ in shape: {time.shape} against {current.shape}")
    if time.size < 2:
        raise ValueError("current has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("current holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not stop > start:
        raise ValueError(f"window from {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window from {start:.4g} s to {stop:.4g} s lies outside the data "
                         f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def per_bit(time, current, volts, bit_rate, start, stop):
    """Energy per bit in pJ from a supply's delivered current (positive into the circuit)."""
    if not volts > 0 or not bit_rate > 0:
        raise ValueError(f"supply {volts} V and bit rate {bit_rate} b/s must be positive")
    average = mean_current(time, current, start, stop)
    if average < 0:
        raise ValueError(f"mean supply current is {average:.4g} A, negative: pass the current into the "
                         f"circuit (delivered() flips an ngspice source current)")
    return average * volts / bit_rate * 1e12


def per_bit_over_runs(runs, volts, bit_rate):
    """Energy per bit in pJ over several runs, each (time, current, start, stop), weighted by duration."""
    if not runs:
        raise ValueError("no runs to average")
    charge, duration = 0.0, 0.0
    for time, current, start, stop in runs:
        charge += per_bit(time, current, volts, bit_rate, start, stop) * (stop - start)
        duration += stop - start
    return charge / duration

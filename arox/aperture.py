# ==============================================================================
# aperture.py : slicer sampling instant under the lane's clock
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import dac, dqs, offset, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

DECK       = spice.ROOT / "benches/aperture.sp"
PINS       = spice.ROOT / "benches/strobe_pins.sp"
LEVELS     = ["spice/rx_phase.spice"]
PERIOD     = offset.PERIOD
DQS_EDGE   = 60e-12     # s, 20 to 80 % of the delay line's output, as a PWL edge
RELEASE    = 2          # clocks of dqs_late before div_reset falls
PILOT      = 4          # clocks of the run that finds clock_buffer's delay
SLICERS    = ("s00", "s01", "s10", "s11", "err")

# Lane wires on the nets of this bench that the even RX_PHASE does not hold: (subcircuit, net, count).
# The odd phase is its clock pins, so its share of the clock wires comes with them.
WIRES = {
    "clk_even":   [("arox_lane", "clk_even", 1)],
    "clk_odd":    [("arox_lane", "clk_odd", 1), ("rx_phase", "clk", 1)],
    "deser_clk":  [("arox_lane", "deser_clk", 1), ("rx_phase", "deser_clk", 1)],
    "dqs_late":   [("arox_lane", "dqs_late", 1)],
    "ctlep":      [("arox_lane", "outp", 1)],
    "ctlen":      [("arox_lane", "outn", 1)],
    "nbias_sum":  [("arox_lane", "nbias_sum", 1)],
    "nbias_ctle": [("arox_lane", "nbias_ctle", 1)],
    "vref":       [("arox_lane", "vref", 1)],
}


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def code_lines(code):
    """DC code pins of every slicer of the phase at one signed code."""
    if not -255 <= code <= 255 or int(code) != code:
        raise ValueError(f"aperture code {code!r} is not a code from -255 to 255")
    lines = []
    for slicer in SLICERS:
        lines.append(f"V{slicer}_sign {slicer}_sign 0 {{vdd*{int(code < 0)}}}")
        for bit in range(offset.BITS - 1, -1, -1):
            lines.append(f"V{slicer}_mag{bit} {slicer}_mag{bit} 0 {{vdd*{(abs(int(code)) >> bit) & 1}}}")
    return lines


def clock_lines(clocks, lead, vdd):
    """dqs_late rising lead ahead of each planned slicer edge, and div_reset released after RELEASE clocks."""
    points, time = [(0.0, 0.0)], PERIOD - lead
    while time < 0:
        time += PERIOD
    stop = (clocks + 1) * PERIOD + PERIOD / 2
    while time < stop:
        points += [(time - DQS_EDGE / 2, 0.0), (time + DQS_EDGE / 2, vdd),
                   (time + PERIOD / 2 - DQS_EDGE / 2, vdd), (time + PERIOD / 2 + DQS_EDGE / 2, 0.0)]
        time += PERIOD
    release = (RELEASE + 0.75) * PERIOD - lead
    return [f"Vdqs dqs_late 0 {offset.pwl(points)}",
            f"Vreset reset_src 0 {offset.pwl([(0.0, vdd), (release, vdd), (release + DQS_EDGE, 0.0)])}",
            "Rreset reset_src div_reset 1k"]


def stimulus_text(stimulus, code, lead, vdd):
    half = [(time, value / 2) for time, value in stimulus.input]
    stop = stimulus.edge(stimulus.clocks) + PERIOD / 2
    lines = code_lines(code) + clock_lines(stimulus.clocks, lead, vdd)
    lines += [f"Vtestp inp ctlep {offset.pwl(half)}", f"Vtestn ctlen inn {offset.pwl(half)}",
              f".tran 25p {stop:.4e}"]
    return "\n".join(lines) + "\n"


def step_stimulus(vdd, centre):
    """Warm-up clocks below the threshold, then one step across it each clock, earlier to later."""
    stimulus = offset.Stimulus(vdd)
    for _ in range(offset.WARMUP_RAMP):
        stimulus.hold(centre - offset.STEP_SIZE / 2, "warmup")
    for delay in offset.APERTURE:
        stimulus.step(centre - offset.STEP_SIZE / 2, centre + offset.STEP_SIZE / 2, float(delay), "aperture")
    return stimulus


def pilot_stimulus(vdd, centre):
    stimulus = offset.Stimulus(vdd)
    for _ in range(PILOT):
        stimulus.hold(centre, "pilot")
    return stimulus


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def edge_offsets(crossings, edges):
    """For each planned edge, the clock crossing within half a period of it, less the edge."""
    crossings = np.asarray(crossings, dtype=float)
    found = []
    for edge in edges:
        near = crossings[np.abs(crossings - edge) < PERIOD / 2]
        if len(near) != 1:
            raise MeasurementError(f"{len(near)} clock crossings within half a period of {edge:.4e} s")
        found.append(float(near[0] - edge))
    return np.array(found)


def balance_instant(found, limit=2):
    """Step instant at which the decision turns from 1 (step before the sampling) to 0: the first step
    instant less half a step, plus one step for every decision of 1. A clean flip gives the middle between
    the last 1 and the first 0, and a decision that dithers near the flip counts on its own side.
    """
    delays = np.array([value for value, _, tag in found if tag == "aperture"], dtype=float)
    bits = np.array([bit for _, bit, tag in found if tag == "aperture"], dtype=int)
    if delays.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasurementError("an aperture scan needs three finite step instants or more")
    spacing = np.diff(delays)
    if np.any(np.abs(spacing - spacing[0]) > 1e-15) or spacing[0] <= 0:
        raise MeasurementError("the step instants are not evenly spaced and rising")
    if bits[0] != 1 or bits[-1] != 0:
        raise MeasurementError("the scan does not straddle the sampling instant")
    changes = int(np.count_nonzero(np.diff(bits)))
    if changes > 1 + limit:
        raise MeasurementError(f"the decision changes {changes} times inside the scan")
    return float(delays[0] - spacing[0] / 2 + spacing[0] * np.count_nonzero(bits))


def lead_from_pilot(crossings, dqs_rises):
    """clock_buffer's delay from dqs_late's rise to the rise of clk_even, from the last pilot clocks."""
    crossings, dqs_rises = np.asarray(crossings, dtype=float), np.asarray(dqs_rises, dtype=float)
    delays = []
    for crossing in crossings[-2:]:
        earlier = dqs_rises[dqs_rises < crossing]
        if not len(earlier):
            raise MeasurementError("a clk_even rise before any dqs_late rise")
        delays.append(crossing - earlier[-1])
    if len(delays) < 2 or abs(delays[0] - delays[1]) > 5e-12:
        raise MeasurementError("clk_even does not follow dqs_late steadily in the pilot")
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setup_text(corner):
    lines = [f'.include "{spice.model_header(corner)}"'] + dqs.clock_loads(WIRES)
    lines += [f'.include "{spice.ROOT / path}"' for path in LEVELS]
    lines += [f'.lib "{PINS}" pins', f".param vddq={spice.supply_q(corner)}"]
    return "\n".join(lines) + "\n"


def run(stimulus, code, lead, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(corner)
    (folder / "setup.inc").write_text(setup_text(corner))
    (folder / "stimulus.inc").write_text(stimulus_text(stimulus, code, lead, vdd))
    stale = folder / "aperture.txt"
    if stale.exists():
        stale.unlink()
    spice.run(DECK.read_text(), folder, name="aperture", minutes=20)
    return spice.read_table(folder / "aperture.txt", ["clk", "q", "qb", "input"])


def measure(corner, folder, code, centre):
    """Effective sampling instant after the rise of clk_even at the slicers, in seconds, for a step across
    the threshold of code (within STEP_SIZE / 2 of centre volts) at the CTLE outputs."""
    offset._corner(corner)
    vdd = spice.supply(corner)
    folder = Path(folder)

    # pilot: clock_buffer's delay, so that the steps straddle clk_even's rise
    pilot = pilot_stimulus(vdd, centre)
    table = run(pilot, code, 0.0, corner, folder / "pilot")
    rises = [(PERIOD - 0.0) + index * PERIOD for index in range(pilot.clocks + 1)]
    lead = lead_from_pilot(dqs.crossings(table["time"], table["clk"], vdd / 2), rises)
    lead = round(lead % PERIOD, 12)

    stimulus = step_stimulus(vdd, centre)
    table = run(stimulus, code, lead, corner, folder / "steps")
    found = offset.decisions(table["time"], table["q"], table["qb"], stimulus.reads, vdd, table["input"])
    edges = [stimulus.edge(clock) for clock in range(stimulus.clocks)]
    residual = edge_offsets(dqs.crossings(table["time"], table["clk"], vdd / 2), edges)
    return balance_instant(found) - float(np.mean(residual))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer aperture under clock_buffer's edge")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--code", type=int, default=48)
    arguments = parser.parse_args(argv)
    offset._corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/aperture")) / arguments.corner
    transfer = dac.transfer(arguments.corner, folder / "dac", dac.first_pass(arguments.corner, folder / "dac"))
    centre = float(np.asarray(transfer, dtype=float)[arguments.code + 255])
    value = measure(arguments.corner, folder, arguments.code, centre)
    print(f"aperture_ps = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# deadband.py : slicer dead band against the other phase's latch
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import decision, offset, quartet, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parent.parent
DECK       = ROOT / "benches/deadband.sp"
SLICER     = "11"      # the latest held decision of the quartet bench at ss is d falling through S11
STARTS     = {"00": -0.060, "01": -0.002, "10": 0.016, "11": 0.072}  # V, first level, near the clocked thresholds
RESET      = 0.030     # V, beyond the start, the decision before each trial
STEPS      = (0.008, 0.004, 0.002, 0.001, 0.0005, 0.00025)
PERIOD     = quartet.PERIOD
CLOCK_EDGE = quartet.CLOCK_EDGE
INPUT_EDGE = quartet.INPUT_EDGE
SEEK_CAP   = quartet.SEEK_CAP
SEEK_EDGE  = quartet.SEEK_EDGE
READ_AT    = 0.9       # of a period after the trial's clock, where its slicer is read
OTHER_READ = 1.25      # periods after the trial's clock, inside the closed window of the other latch
MOVE_AT    = 1.30      # periods after the trial's clock, where the search moves
SETTLED    = 0.3e-3    # V, spread of the sampled input against the plan over every trial
MAX_STEP   = 50e-12    # s, largest time step of the run
COLUMNS    = ["clk", "clkb", "test", "input", "d", "other", "q", "qb"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def falling(slicer=SLICER):
    """S_a1 is tested on a falling decision after a one, S_a0 on a rising decision after a zero, so that
    the slicer's own output and the held d must both change."""
    return slicer[1] == "1"


def trials():
    """Each trial as (clock of its reset decision, clock of its test decision), from the first clock on."""
    return [(2 * index, 2 * index + 1) for index in range(len(STEPS) + 1)]


def edge(clock):
    return (clock + 1) * PERIOD


def stop_time():
    return edge(trials()[-1][1]) + 1.5 * PERIOD


def clock_points(stop, vdd, inverted):
    points, time = [(0.0, vdd if inverted else 0.0)], PERIOD
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    while time < stop + PERIOD:
        points += [(time - CLOCK_EDGE / 2, low), (time + CLOCK_EDGE / 2, high),
                   (time + PERIOD / 2 - CLOCK_EDGE / 2, high), (time + PERIOD / 2 + CLOCK_EDGE / 2, low)]
        time += PERIOD
    return points


def stimulus(vdd, slicer=SLICER):
    """deadband.inc: clocks in antiphase, the select a of the slicer, and one closed-loop search.

    Before each trial a reset decision, RESET beyond the start on the side of d(k-2), leaves d and the
    slicer's output at the opposite of the decision that the trial tests. The search moves towards the
    threshold after a trial whose decision the other phase's latch held in time, and away from it after
    any other.
    """
    down = falling(slicer)
    start = STARTS[slicer]
    reset = start + (RESET if down else -RESET)
    plan, gate, rate = [(0.0, reset)], [(0.0, 0.0)], [(0.0, 0.0)]
    for (_, test), step in zip(trials(), list(STEPS) + [None]):
        opens, closes = edge(test) - PERIOD / 2, edge(test) + PERIOD / 2
        plan += [(opens, reset), (opens + INPUT_EDGE, start), (closes, start), (closes + INPUT_EDGE, reset)]
        gate += [(opens, 0.0), (opens + INPUT_EDGE, 1.0), (closes, 1.0), (closes + INPUT_EDGE, 0.0)]
        if step is not None:
            begin, flat = edge(test) + MOVE_AT * PERIOD, INPUT_EDGE - 2 * SEEK_EDGE
            height = step * SEEK_CAP / (flat + SEEK_EDGE)
            rate += [(begin, 0.0), (begin + SEEK_EDGE, height), (begin + SEEK_EDGE + flat, height),
                     (begin + INPUT_EDGE, 0.0)]

    # up after the other latch held a one: a timely zero of a falling trial, a late or wrong one of a rising
    low, high = decision.READABLE * vdd, (1 - decision.READABLE) * vdd
    held = (f"min(max((v(dnext) - {high:.6g}) * {1000 / vdd:.6g} + 1, -1), 1)" if down else
            f"min(max((v(dnext) - {low:.6g}) * {1000 / vdd:.6g} - 1, -1), 1)")
    stop = stop_time()
    lines = ["* clocks, select and the search of the deadline",
             f"Vclk clk_src 0 {offset.pwl(clock_points(stop, vdd, False))}",
             f"Vclkb clkb_src 0 {offset.pwl(clock_points(stop, vdd, True))}",
             f"Vdother dother vss {vdd if slicer[0] == '1' else 0}",
             f"Vplan plan 0 {offset.pwl(offset.changes(plan))}",
             f"Vrate rate 0 {offset.pwl(rate)}",
             f"Vgate gate 0 {offset.pwl(offset.changes(gate))}",
             f"Bseek 0 seek I = v(rate) * {held}",
             f"Cseek seek 0 {SEEK_CAP:.3e}",
             "Rseek seek 0 1e12",
             "Btest test 0 V = v(plan) + v(gate) * v(seek)",
             f".tran 5p {stop:.4e} 0 {MAX_STEP:.3g}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def search_results(table, vdd, slicer=SLICER):
    """Every trial as (planned level, slicer decided one, held in time), and the sampled inputs less the
    planned ones.

    A trial is in time when the other phase's latch holds the complement of the tested decision after
    it closes; the slicer's own output is read late, with no deadline.
    """
    time = table["time"]
    for name, column in table.items():
        if not np.all(np.isfinite(column)):
            raise BenchError(f"the run holds NaN or infinite values in {name}")
    down = falling(slicer)
    rising = decision.crossings(time, table["clk"], vdd / 2, +1)
    found, errors = [], []
    for _, test in trials():
        source = edge(test)
        near = rising[np.abs(rising - source) < PERIOD / 4]
        if len(near) != 1:
            raise BenchError(f"{len(near)} clock edges near the trial at {source * 1e9:.3f} ns")
        if source + OTHER_READ * PERIOD > time[-1]:
            raise BenchError(f"the run ended before the trial at {source * 1e9:.3f} ns was read")
        level = float(np.interp(source, time, table["test"]))
        errors.append(float(np.interp(near[0], time, table["input"])) - level)
        read = source + READ_AT * PERIOD
        difference = np.interp(read, time, table["q"]) - np.interp(read, time, table["qb"])
        if abs(difference) < vdd / 2:
            raise BenchError(f"slicer {slicer} has not decided at {read:.3e} s")
        held = decision.read_bit(float(np.interp(source + OTHER_READ * PERIOD, time, table["other"])), vdd)
        timely = held == (1 if down else 0)
        found.append((level, bool(difference > 0), timely))
    return found, np.asarray(errors)


def dead_band(found, errors, slicer=SLICER):
    """Bounds of the smallest overdrive at which a decision was seen right and held in time, and the
    clocked threshold's upper bound as sampled, in volts.

    The threshold lies between the nearest levels at which the slicer itself decided each way. The
    overdrive counted from the level beyond it is the figure that the margin takes, and the one counted
    from the level short of it is a floor. The moves of a bisection, once checked, leave every trial
    further out than the timely one in time too.
    """
    if np.ptp(errors) > SETTLED:
        raise BenchError(f"the sampled input strays from its plan by {np.ptp(errors) * 1e3:.2f} mV over the trials")
    down = falling(slicer)
    sign = 1.0 if down else -1.0
    levels = np.array([level for level, _, _ in found])
    ones = np.array([one for _, one, _ in found], dtype=bool)
    timely = np.array([held for _, _, held in found], dtype=bool)
    offset.search_reads(levels, (~timely).astype(int) if down else timely.astype(int), STEPS)
    beyond = ones if down else ~ones
    if not beyond.any() or not timely.any():
        raise BenchError("the search saw no decision of one kind, right and in time or the other way")
    nearest = levels[beyond].min() if down else levels[beyond].max()
    short = levels[~beyond].max() if down else levels[~beyond].min()
    overdrive = sign * (nearest - levels)
    band = float(overdrive[timely].min())
    if band <= 0:
        raise BenchError("a decision was in time beyond a level at which the slicer decided the other way")
    floor = max(band - sign * (nearest - short), 0.0)
    return band, floor, nearest + float(np.mean(errors))


def measure(corner, folder, slicer=SLICER):
    """Dead band of one slicer of the drawn quartet at one corner, its floor, and the level it is counted from."""
    folder = Path(folder)
    vdd = spice.supply(corner)
    try:
        quartet.setup(folder, corner)
    except quartet.BenchError as error:
        raise BenchError(str(error)) from error
    (folder / "deadband.inc").write_text(stimulus(vdd, slicer))
    spice.run(DECK.read_text().replace("{slicer}", slicer), folder, "deadband")
    found, errors = search_results(spice.read_table(folder / "deadband.txt", COLUMNS), vdd, slicer)
    return dead_band(found, errors, slicer)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer dead band of the drawn quartet")
    parser.add_argument("--corner", help="tt, ss or ff, ignored when signoff sets the model header")
    options = parser.parse_args(argv)
    if options.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = options.corner
    corner = spice.corner_name()
    band, floor, reference = measure(corner, spice.work_folder(f"deadband/{corner}"))
    print(f"corner = {corner}")
    print(f"slicer = S{SLICER}")
    print(f"reference_mv = {reference * 1e3:.2f}")
    print(f"deadband_mv = {band * 1e3:.2f}")
    print(f"deadband_floor_mv = {floor * 1e3:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, quartet.BenchError, offset.MeasurementError, spice.SimulationError) as error:
        print(f"dead band bench failed: {error}", file=sys.stderr)
        sys.exit(1)

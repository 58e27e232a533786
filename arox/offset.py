# ==============================================================================
# offset.py : slicer offset, trim search, hysteresis and aperture
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import corners, dac, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

DECK        = Path(__file__).resolve().parent.parent / "benches/offset.sp"
PERIOD      = 1.25e-9   # s, clk_even at 1.6 Gb/s
CLOCK_EDGE  = 60e-12    # s, PWL edge ahead of the bench inverters
INPUT_EDGE  = 50e-12    # s
MAX_STEP    = 100e-12   # s, largest time step of a run with searches

# The slicer under test stands for slice 00 of the even phase, its decisions included
SLICE_WIRES = dict(dac.SLICE_WIRES, wire_q=[("quartet", "q00", 1)], wire_qb=[("quartet", "qb00", 1)])

# The first clock after the operating point, or after a period without a clock, sees the summer
# outputs several mV away from where the kickback of a running clock holds them
WARMUP      = 1         # clocks before the first read of a trim run
WARMUP_RAMP = 3         # clocks before the first read of a ramp run

# q is read late in the period, because a decision near the threshold regenerates slowly at ss
READ_AT     = 0.9       # of a period after the rising clock, where q is read and the take strobe fires
SET_AT      = 1.1       # of a period after the last clock of a trial, where the next trial sets its bit
STROBE      = 0.1e-9    # s, strobe width
TRIAL       = 3         # clocks a magnitude trial, the last one decides
BITS        = 8         # magnitude pins of thr_dac
TRIM_BITS   = 5         # magnitude bits the trim searches, from mag4 down
SETTLE      = 1         # clocks at zero input between the last trial and the residual search

# Searches: the input moves by each step against the decision before it. The residual search dithers
# at its last step until both of its flips have shown.
RAW_STEP    = 0.002     # V, raw offset resolution
RAW_STEPS   = (0.032, 0.016, 0.008, 0.004, RAW_STEP)
FINE_STEP   = 0.0005    # V, residual offset and hysteresis resolution
RESIDUAL_STEPS = (0.008, 0.004, 0.002, 0.001) + (FINE_STEP,) * 6
SEEK_CAP    = 1e-12     # F, search integrator
SEEK_EDGE   = 5e-12     # s, edges of the integrator's rate pulse

SYSTEMATIC_SPAN = 0.008  # V, each side of zero at code 0 without mismatch, in FINE_STEP
STEP_SIZE   = 0.020     # V, aperture step amplitude
SIGN_INPUT  = 0.200     # V, input that loads a positive sign before an aperture run
APERTURE    = np.arange(-0.30e-9, 0.301e-9, 0.02e-9)   # s, step instants against the clock edge
SAMPLES     = 16
SLICERS     = ("s00", "s01", "s10", "s11", "err")


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Stimulus:
    """PWL sources of one run, built clock by clock: clock, test input, searches and trim strobes."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.clocks = 0
        self.input = [(0.0, 0.0)]
        self.searches = {}       # tag: steps, rate pulses and gate of one closed-loop search
        self.open_search = None
        self.strobes = {name: [] for name in ["clear", "sample_s", "take_s"]
                        + [f"{kind}{bit}" for bit in range(BITS) for kind in ("set", "take")]}
        self.reads = []          # (read time, input at the rising edge or None for a search, tag)
        self.strobes["clear"].append((0.2e-9, 0.5e-9))

    def edge(self, clock):
        return (clock + 1) * PERIOD

    def hold(self, value, tag=None):
        """One clock with the input held at value, read after that clock's evaluation unless untagged."""
        edge = self.edge(self.clocks)
        change = edge - PERIOD / 2
        self.input += [(change, self.input[-1][1]), (change + INPUT_EDGE, value)]
        self.close_search(change)
        if tag is not None:
            self.reads.append((edge + READ_AT * PERIOD, value, tag))
        self.clocks += 1

    def step(self, before, after, delay, tag):
        """One clock whose input moves from before to after, with the middle of its edge delay after the clock."""
        edge = self.edge(self.clocks)
        change = edge - PERIOD / 2
        middle = edge + delay
        self.input += [(change, self.input[-1][1]), (change + INPUT_EDGE, before),
                       (middle - INPUT_EDGE / 2, before), (middle + INPUT_EDGE / 2, after)]
        self.reads.append((edge + READ_AT * PERIOD, delay, tag))
        self.clocks += 1

    def seek(self, steps, tag):
        """A closed-loop search from the present input: after each clock the input moves by the next step, up
        when the slicer decided 0 and down when it decided 1, where the input would change for a ramp. The
        levels are read back from the run. Returns the first clock of the search."""
        if tag in self.searches:
            raise ValueError(f"a second search tagged {tag}")
        rate = [(0.0, 0.0)]
        for step in list(steps) + [None]:
            edge = self.edge(self.clocks)
            self.reads.append((edge + READ_AT * PERIOD, None, tag))
            if step is not None:
                # The move starts as the falling clock edge ends, so it shares that edge's time points;
                # q has settled by then at every corner (0.36 of a period at ss for a flip). Its rate is
                # flat between short edges, because the first-order steps the simulator takes after a
                # corner integrate a sloped rate a few tenths of a percent wrong.
                start, flat = edge + (PERIOD + CLOCK_EDGE) / 2, INPUT_EDGE - 2 * SEEK_EDGE
                height = step * SEEK_CAP / (flat + SEEK_EDGE)
                rate += [(start, 0.0), (start + SEEK_EDGE, height), (start + SEEK_EDGE + flat, height),
                         (start + INPUT_EDGE, 0.0)]
            self.clocks += 1
        self.searches[tag] = {"steps": tuple(steps), "rate": rate, "gate": [(0.0, 1.0)]}
        self.open_search = tag
        return self.clocks - len(steps) - 1

    def close_search(self, change):
        """Drop the open search from the input as the planned input changes."""
        if self.open_search is not None:
            self.searches[self.open_search]["gate"] += [(change, 1.0), (change + INPUT_EDGE, 0.0)]
            self.open_search = None

    def pulse(self, name, clock, fraction):
        start = self.edge(clock) + fraction * PERIOD
        self.strobes[name].append((start, start + STROBE))

    def trim(self, sign_clock):
        """The search of the logic: the sign, decided at sign_clock with code 0 and zero input and loaded
        after the clocks so far, then each magnitude bit from mag4 down (31 codes, about the reach of the
        logic's six-bit trim). The logic reads q itself, so these clocks leave no reads.

        Every clock of a trial runs, because a trial that left its first period without a clock gave
        another code for one seed in 16.
        """
        self.pulse("sample_s", sign_clock, READ_AT)
        self.pulse("take_s", self.clocks - 1, READ_AT)
        for bit in range(TRIM_BITS - 1, -1, -1):
            first = self.clocks
            for _ in range(TRIAL):
                self.hold(0.0)
            self.pulse(f"set{bit}", first - 1, SET_AT)
            self.pulse(f"take{bit}", self.clocks - 1, READ_AT)

    def ramp(self, span, step, tag, down=False):
        self.levels(np.arange(-span, span + step / 2, step), tag, down)

    def levels(self, values, tag, down=False):
        for value in (values[::-1] if down else values):
            self.hold(float(value), tag)

    def text(self):
        # A run with searches ends at its last read and takes larger steps where nothing moves. Ramp runs
        # (lane offsets, aperture) keep the sources and steps they were characterised with.
        if self.searches:
            stop, limit = self.edge(self.clocks), f" 0 {MAX_STEP:.4e}"
        else:
            stop, limit = self.edge(self.clocks) + PERIOD / 2, ""
        clock, time = [(0.0, 0.0)], PERIOD
        while time < stop:
            clock += [(time - CLOCK_EDGE / 2, 0.0), (time + CLOCK_EDGE / 2, self.vdd),
                      (time + PERIOD / 2 - CLOCK_EDGE / 2, self.vdd), (time + PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
            time += PERIOD
        lines = [f"Vclk clk_src 0 {pwl(clock)}"]
        if self.searches:
            lines += self.search_sources()
        else:
            half_p = [(time, value / 2) for time, value in self.input]
            half_n = [(time, value / 2) for time, value in self.input]
            lines += [f"Vtestp inp ctlep {pwl(half_p)}", f"Vtestn ctlen inn {pwl(half_n)}"]
        for name, pulses in self.strobes.items():
            points = [(0.0, 0.0)]
            for start, end in pulses:
                points += [(start - 10e-12, 0.0), (start, self.vdd), (end, self.vdd), (end + 10e-12, 0.0)]
            lines.append(f"V{name} {name} 0 {pwl(points)}")
        lines.append(f".tran 25p {stop:.4e}{limit}")
        return "\n".join(lines) + "\n"

    def search_sources(self):
        """Test input as the planned level plus each search's integrator while its gate is up. The rate
        pulses move an integrator by a full step once q and qb are apart by half of VDD, and the resistor
        only gives its node a DC path for the operating point."""
        decision = f"min(max((v(qb) - v(q)) * {2 / self.vdd:.6g}, -1), 1)"
        lines = [f"Vplan plan 0 {pwl(changes(self.input))}"]
        total = ["v(plan)"]
        for tag, search in self.searches.items():
            lines += [f"Vrate_{tag} rate_{tag} 0 {pwl(search['rate'])}",
                      f"Vgate_{tag} gate_{tag} 0 {pwl(search['gate'])}",
                      f"Bseek_{tag} 0 seek_{tag} I = v(rate_{tag}) * {decision}",
                      f"Cseek_{tag} seek_{tag} 0 {SEEK_CAP:.3e}",
                      f"Rseek_{tag} seek_{tag} 0 1e12"]
            total.append(f"v(gate_{tag}) * v(seek_{tag})")
        lines += [f"Btest test 0 V = {' + '.join(total)}",
                  "Btestp inp ctlep V = v(test) / 2",
                  "Btestn ctlen inn V = v(test) / 2"]
        return lines


def changes(points):
    """PWL points without the corners where the value does not move."""
    kept = [points[0]]
    for index in range(1, len(points) - 1):
        if not points[index][1] == kept[-1][1] == points[index + 1][1]:
            kept.append(points[index])
    return kept + points[-1:] if len(points) > 1 else kept


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.6g}" for time, value in points) + ")"


def trim_stimulus(vdd):
    """Raw offset search at code 0, the trim, then the residual search at the final code. The first
    read of the raw search, at zero input after a warm-up clock at zero, is the sign trial."""
    stimulus = Stimulus(vdd)
    for _ in range(WARMUP):
        stimulus.hold(0.0, "warmup")
    stimulus.trim(sign_clock=stimulus.seek(RAW_STEPS, "raw"))
    for _ in range(SETTLE):
        stimulus.hold(0.0)
    stimulus.seek(RESIDUAL_STEPS, "residual")
    return stimulus


def systematic_stimulus(vdd):
    stimulus = Stimulus(vdd)
    for _ in range(WARMUP_RAMP):
        stimulus.hold(-SYSTEMATIC_SPAN, "warmup")
    stimulus.ramp(SYSTEMATIC_SPAN, FINE_STEP, "up")
    stimulus.ramp(SYSTEMATIC_SPAN, FINE_STEP, "down", down=True)
    return stimulus


def aperture_stimulus(vdd, code=0, centre=0.0):
    """Each clock a step from centre - STEP_SIZE/2 to centre + STEP_SIZE/2 a little earlier or later against
    its edge, with the DAC held at code.

    The clear leaves the sign register negative. A positive code loads its sign from a decision on a large
    positive input first, as the trim loads the offset's sign, and its magnitude bits are set after the clear.
    """
    if not -255 <= code <= 255 or int(code) != code:
        raise ValueError(f"aperture code {code!r} is not a code from -255 to 255")
    stimulus = Stimulus(vdd)
    for bit in range(BITS):
        if (abs(int(code)) >> bit) & 1:
            stimulus.pulse(f"set{bit}", 0, 0.1)
    if code > 0:
        stimulus.pulse("sample_s", 0, READ_AT)
        stimulus.pulse("take_s", 1, READ_AT)
        for _ in range(2):
            stimulus.hold(SIGN_INPUT, "sign")
    for _ in range(WARMUP_RAMP):
        stimulus.hold(centre - STEP_SIZE / 2, "warmup")
    for delay in APERTURE:
        stimulus.step(centre - STEP_SIZE / 2, centre + STEP_SIZE / 2, float(delay), "aperture")
    return stimulus


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def decisions(time, q, qb, reads, vdd, test=None):
    """Decision at every read instant: 1 or 0 where q and qb are apart by at least half of VDD. A read
    without a planned value takes the test input at its rising edge."""
    time, q, qb = (np.asarray(column, dtype=float) for column in (time, q, qb))
    if time.ndim != 1 or not (time.shape == q.shape == qb.shape) or time.size < 2:
        raise MeasurementError("time, q and qb must be equal one-dimensional arrays")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise MeasurementError("the waveform is not usable")
    if test is not None:
        test = np.asarray(test, dtype=float)
        if test.shape != time.shape or not np.all(np.isfinite(test)):
            raise MeasurementError("the test input is not usable")
    found = []
    for at, value, tag in reads:
        if at > time[-1]:
            raise MeasurementError(f"the run ended before the read at {at:.3e} s")
        difference = np.interp(at, time, q) - np.interp(at, time, qb)
        if abs(difference) < vdd / 2:
            raise MeasurementError(f"q and qb are not apart at {at:.3e} s")
        if value is None:
            if test is None:
                raise MeasurementError("a search read needs the test input")
            value = float(np.interp(at - READ_AT * PERIOD, time, test))
        found.append((value, int(difference > 0), tag))
    return found


def flip(values, bits, rising=True):
    """Input midway between the last decision before and the first decision after one clean change."""
    values, bits = np.asarray(values, dtype=float), np.asarray(bits, dtype=int)
    if values.size < 2 or values.shape != bits.shape:
        raise MeasurementError("a ramp needs two reads or more")
    start, end = (0, 1) if rising else (1, 0)
    changes = np.nonzero(np.diff(bits) != 0)[0]
    if bits[0] != start or bits[-1] != end:
        raise MeasurementError("the slicer does not change its decision inside the ramp")
    if len(changes) != 1:
        raise MeasurementError(f"the slicer changes its decision {len(changes)} times inside the ramp")
    index = changes[0]
    return float((values[index] + values[index + 1]) / 2)


def search_reads(values, bits, steps):
    """Levels and decisions of a search as arrays, once every move is checked: each must have its planned
    size and go against the decision before it."""
    values, bits = np.asarray(values, dtype=float), np.asarray(bits, dtype=int)
    steps = np.asarray(steps, dtype=float)
    if values.shape != bits.shape or values.size != steps.size + 1 or steps.size == 0:
        raise MeasurementError(f"a search of {steps.size} steps needs {steps.size + 1} reads")
    moves = np.diff(values)
    planned = np.where(bits[:-1] == 0, steps, -steps)
    wrong = np.nonzero(np.abs(moves - planned) > 0.05 * steps)[0]
    if len(wrong):
        index = wrong[0]
        raise MeasurementError(f"search move {index} is {moves[index] * 1e3:+.3f} mV, "
                               f"not {planned[index] * 1e3:+.3f} mV")
    return values, bits, steps


def bracket(values, bits, steps):
    """Threshold of a binary search: the middle of its last step on the side of its last decision."""
    values, bits, steps = search_reads(values, bits, steps)
    if np.all(bits == bits[0]):
        raise MeasurementError("the threshold lies beyond the reach of the search")
    return float(values[-1] + (steps[-1] if bits[-1] == 0 else -steps[-1]) / 2)


def dither_flips(values, bits, steps):
    """Flips of the dither at the end of a search, as (rising, falling) lists of midpoints. Only moves of
    the last step size count, each a flip like that of a ramp on the same grid."""
    values, bits, steps = search_reads(values, bits, steps)
    fine = np.isclose(steps, steps[-1])
    middle = (values[:-1] + values[1:]) / 2
    rising = middle[fine & (bits[:-1] == 0) & (bits[1:] == 1)]
    falling = middle[fine & (bits[:-1] == 1) & (bits[1:] == 0)]
    return [float(value) for value in rising], [float(value) for value in falling]


def threshold(flips, step, name):
    """One threshold from the flips of a dither, which must agree to one step."""
    if not flips:
        raise MeasurementError(f"the dither has no {name} flip")
    if max(flips) - min(flips) > step * 1.01:
        raise MeasurementError(f"the {name} flips spread over {(max(flips) - min(flips)) * 1e3:.2f} mV")
    return float(np.mean(flips))


def search_figures(found, searches):
    """Raw offset from the binary search at code 0, residual offset and hysteresis from the flips of
    the dither that ends the residual search."""
    reads = {}
    for tag in ("raw", "residual"):
        reads[tag] = [(value, bit) for value, bit, name in found if name == tag]
        if tag not in searches or not reads[tag]:
            raise MeasurementError(f"no {tag} search in the run")
    raw = bracket(*zip(*reads["raw"]), searches["raw"]["steps"])
    steps = searches["residual"]["steps"]
    rising, falling = dither_flips(*zip(*reads["residual"]), steps)
    up, down = threshold(rising, steps[-1], "rising"), threshold(falling, steps[-1], "falling")
    return {"raw": raw, "offset": (up + down) / 2, "hysteresis": up - down}


def ramp_figures(found):
    """Offset and hysteresis from the up and down ramps of a run at code 0."""
    by_tag = {}
    for value, bit, tag in found:
        by_tag.setdefault(tag, []).append((value, bit))
    for tag in ("up", "down"):
        if tag not in by_tag:
            raise MeasurementError(f"no {tag} ramp in the run")
    up = flip(*zip(*by_tag["up"]), rising=True)
    down_values, down_bits = zip(*by_tag["down"])
    down = flip(down_values[::-1], down_bits[::-1], rising=True)
    return {"offset": (up + down) / 2, "hysteresis": up - down}


def aperture_figure(found):
    """Step instant at which the decision turns from 1 (step before the sampling) to 0."""
    delays, bits = zip(*[(value, bit) for value, bit, tag in found if tag == "aperture"])
    return flip(np.asarray(delays), 1 - np.asarray(bits), rising=True)


def trim_code(sign, magnitudes, vdd):
    """Signed trim code from the pin levels at the end of the search."""
    if not all(0 <= level <= vdd * 1.05 for level in [sign, *magnitudes]):
        raise MeasurementError("a code pin level is outside the supply")
    bits = [level > vdd / 2 for level in [sign, *magnitudes]]
    magnitude = sum(1 << (BITS - 1 - index) for index, on in enumerate(bits[1:]) if on)
    return -magnitude if bits[0] else magnitude


def worst(values):
    """The value of largest magnitude, with its index."""
    if not len(values):
        raise MeasurementError("no values")
    index = int(np.argmax(np.abs(values)))
    return values[index], index


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def mismatch_header(corner, seed):
    """The corner's models with the kit's mismatch section and a fixed seed, for runs outside signoff."""
    values = corners.setting(corner)
    lines = list(corners._section(corners.kit_library(), values["process"] + "_mm"))
    if values["rescap"] != "typical":
        side = values["rescap"]
        lines = [line.replace("res_nom", f"res_{side}").replace("cap_nom", f"cap_{side}")
                 .replace("res_typical__cap_typical", f"res_{side}__cap_{side}") for line in lines]
    lines += [f".option seed={seed}", f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    return "\n".join(lines) + "\n"


def run(stimulus, corner, folder, seed=None):
    """Run the offset deck with one stimulus and return the decisions and the final pin levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if seed is not None and not os.environ.get("SIGNOFF_HEADER"):
        header = folder / "mismatch.spice"
        header.write_text(mismatch_header(corner, seed))
        models = f'.include "{header}"'
    else:
        models = f'.include "{spice.model_header(corner)}"'
    cells = "\n".join(f'.include "{path}"' for path in spice.simulated_cells())
    wires = "\n".join(dac.slice_wires(SLICE_WIRES))
    (folder / "setup.inc").write_text(f"* models and cells at {corner}\n{models}\n{cells}\n"
                                      f".param vddq={spice.supply_q(corner)}\n{wires}\n")
    (folder / "stimulus.inc").write_text(stimulus.text())
    for stale in list(folder.glob("offset.txt")) + list(folder.glob("pins.txt")):
        stale.unlink()
    spice.run(DECK.read_text(), folder, name="offset", minutes=20)
    table = spice.read_table(folder / "offset.txt", ["clk", "q", "qb", "input"])
    vdd = spice.supply(corner)
    found = decisions(table["time"], table["q"], table["qb"], stimulus.reads, vdd, table["input"])
    return found, table


def _corner(corner):
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = corner


def sample(corner, folder, seed):
    """Raw offset, trim code, residual offset and hysteresis of one mismatch sample."""
    _corner(corner)
    vdd = spice.supply(corner)
    stimulus = trim_stimulus(vdd)
    found, _ = run(stimulus, corner, folder, seed)
    result = search_figures(found, stimulus.searches)
    result["code"] = final_code(folder, vdd)
    return result


def final_code(folder, vdd):
    """The trim code held at the end of the run, read from the code pins written by the deck."""
    pins = spice.read_table(Path(folder) / "pins.txt", ["sign"] + [f"mag{bit}" for bit in range(BITS - 1, -1, -1)])
    return trim_code(pins["sign"][-1], [pins[f"mag{bit}"][-1] for bit in range(BITS - 1, -1, -1)], vdd)


def lane_offsets(corner, folder):
    """Input-referred offset in volts of the lane's ten slicers without mismatch, even phase first."""
    _corner(corner)
    found, _ = run(systematic_stimulus(spice.supply(corner)), corner, folder)
    offset = ramp_figures(found)["offset"]

    # Every slicer of the lane is the same summer, thr_dac and strongarm on the same CTLE outputs
    return np.full(2 * len(SLICERS), offset)


def aperture(corner, folder, code=0, centre=0.0):
    """Effective sampling instant after the clock's 50% rising edge at the slicer, in seconds, for an input
    crossing the threshold of code, which lies within STEP_SIZE / 2 of centre volts.

    The instant moves with the code, because the DAC current that one summer output carries alone slows
    that output: at ss it is about 100 ps later at 64 codes than at code 0.
    """
    _corner(corner)
    found, table = run(aperture_stimulus(spice.supply(corner), code, centre), corner, folder)
    return aperture_figure(found) - clock_delay(table, spice.supply(corner))


def clock_delay(table, vdd):
    """Delay from the source clock's rising edges to the slicer clock's rising 50% crossings, averaged."""
    time, clock = table["time"], table["clk"]
    above = clock >= vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) < 3:
        raise MeasurementError("the slicer clock has too few rising edges")
    crossings = time[rising] + (vdd / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    sources = np.array([(index + 1) * PERIOD for index in range(len(crossings))])
    return float(np.mean(crossings - sources))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def millivolts(value):
    """A figure in mV to two decimals, without the minus sign of a zero that the search levels leave."""
    return round(value * 1e3, 2) + 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer offset after trim, with mismatch")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--samples", type=int, default=None,
                        help="seeds 1 to N outside signoff; signoff gives one seed a run")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    _corner(corner)
    given = os.environ.get("SIGNOFF_SEED", "")
    if given:
        seeds = [int(given)]
    elif os.environ.get("SIGNOFF_HEADER"):
        seeds = [None]
    else:
        seeds = list(range(1, (arguments.samples or SAMPLES) + 1))

    results = []
    for seed in seeds:
        folder = spice.work_folder(f"offset/{corner}/seed{seed if seed is not None else 0}")
        results.append(sample(corner, folder, seed))
        item = results[-1]
        print(f"sample {seed}: raw {millivolts(item['raw']):+.2f} mV, code {item['code']:+d}, "
              f"offset {millivolts(item['offset']):+.2f} mV, hysteresis {millivolts(item['hysteresis']):+.2f} mV")

    offset, _ = worst([item["offset"] for item in results])
    raw, _ = worst([item["raw"] for item in results])
    hysteresis, _ = worst([item["hysteresis"] for item in results])
    print(f"corner = {corner}")
    print(f"samples = {len(results)}")
    print(f"offset_mv = {abs(millivolts(offset)):.2f}")
    print(f"offset_signed_mv = {millivolts(offset):.2f}")
    print(f"raw_mv = {abs(millivolts(raw)):.2f}")
    print(f"raw_signed_mv = {millivolts(raw):.2f}")
    print(f"hysteresis_mv = {abs(millivolts(hysteresis)):.2f}")
    print(f"hysteresis_signed_mv = {millivolts(hysteresis):.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

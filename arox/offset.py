# ==============================================================================
# offset.py : slicer offset, trim search, hysteresis and aperture
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import corners, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

DECK       = Path(__file__).resolve().parent.parent / "benches/offset.sp"
PERIOD     = 1.25e-9   # s, clk_even at 1.6 Gb/s
CLOCK_EDGE = 60e-12    # s, PWL edge ahead of the bench inverters
INPUT_EDGE = 50e-12    # s
WARMUP     = 3         # clocks before the first read

# q is read late in the period, because a decision near the threshold regenerates slowly at ss
READ_AT    = 0.9       # of a period after the rising clock, where q is read and the take strobe fires
SET_AT     = 1.1       # of a period after the last clock of a trial, where the next trial sets its bit
STROBE     = 0.1e-9    # s, strobe width
TRIAL      = 3         # clocks a trial, the last one decides
BITS       = 8
RAW_SPAN   = 0.060     # V, each side of zero, code 0 before the trim
RAW_STEP   = 0.005     # V a clock
FINE_SPAN  = 0.003     # V, each side of zero after the trim, in FINE_STEP
FINE_STEP  = 0.0005    # V a clock
WIDE_SPAN  = 0.015     # V, each side of zero after the trim, in WIDE_STEP beyond FINE_SPAN
WIDE_STEP  = 0.002     # V a clock
SYSTEMATIC_SPAN = 0.008  # V, each side of zero at code 0 without mismatch, in FINE_STEP
STEP_SIZE  = 0.020     # V, aperture step amplitude
APERTURE   = np.arange(-0.30e-9, 0.301e-9, 0.02e-9)   # s, step instants against the clock edge
SAMPLES    = 16
SLICERS    = ("s00", "s01", "s10", "s11", "err")


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Stimulus:
    """PWL sources of one run, built clock by clock: clock, test input and trim strobes."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.clocks = 0
        self.input = [(0.0, 0.0)]
        self.strobes = {name: [] for name in ["clear", "take_s"] + [f"{kind}{bit}" for bit in range(BITS)
                                                                    for kind in ("set", "take")]}
        self.reads = []          # (read time, input at the rising edge, tag)
        self.strobes["clear"].append((0.2e-9, 0.5e-9))

    def edge(self, clock):
        return (clock + 1) * PERIOD

    def hold(self, value, tag):
        """One clock with the input held at value, read after that clock's evaluation."""
        edge = self.edge(self.clocks)
        change = edge - PERIOD / 2
        self.input += [(change, self.input[-1][1]), (change + INPUT_EDGE, value)]
        if tag != "trim":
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

    def pulse(self, name, clock, fraction):
        start = self.edge(clock) + fraction * PERIOD
        self.strobes[name].append((start, start + STROBE))

    def trim(self):
        """The search of the logic: the sign at code 0, then each magnitude bit from the top. The logic reads
        q itself, so these clocks leave no reads."""
        for trial in range(BITS + 1):
            first = self.clocks
            for _ in range(TRIAL):
                self.hold(0.0, "trim")
            last = self.clocks - 1
            if trial == 0:
                self.pulse("take_s", last, READ_AT)
            else:
                bit = BITS - trial
                self.pulse(f"set{bit}", first - 1, SET_AT)
                self.pulse(f"take{bit}", last, READ_AT)

    def ramp(self, span, step, tag, down=False):
        self.levels(np.arange(-span, span + step / 2, step), tag, down)

    def levels(self, values, tag, down=False):
        for value in (values[::-1] if down else values):
            self.hold(float(value), tag)

    def text(self):
        stop = self.edge(self.clocks) + PERIOD / 2
        clock, time = [(0.0, 0.0)], PERIOD
        while time < stop:
            clock += [(time - CLOCK_EDGE / 2, 0.0), (time + CLOCK_EDGE / 2, self.vdd),
                      (time + PERIOD / 2 - CLOCK_EDGE / 2, self.vdd), (time + PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
            time += PERIOD
        lines = [f"Vclk clk_src 0 {pwl(clock)}"]
        half_p = [(time, value / 2) for time, value in self.input]
        half_n = [(time, value / 2) for time, value in self.input]
        lines += [f"Vtestp inp ctlep {pwl(half_p)}", f"Vtestn ctlen inn {pwl(half_n)}"]
        for name, pulses in self.strobes.items():
            points = [(0.0, 0.0)]
            for start, end in pulses:
                points += [(start - 10e-12, 0.0), (start, self.vdd), (end, self.vdd), (end + 10e-12, 0.0)]
            lines.append(f"V{name} {name} 0 {pwl(points)}")
        lines.append(f".tran 25p {stop:.4e}")
        return "\n".join(lines) + "\n"


def residual_levels():
    """Input levels of the ramps after the trim: fine near zero, wide beyond, rising."""
    wide = np.arange(FINE_SPAN + WIDE_STEP, WIDE_SPAN + WIDE_STEP / 2, WIDE_STEP)
    fine = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    return np.concatenate([-wide[::-1], fine, wide])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.6g}" for time, value in points) + ")"


def trim_stimulus(vdd):
    stimulus = Stimulus(vdd)
    for _ in range(WARMUP):
        stimulus.hold(-RAW_SPAN, "warmup")
    stimulus.ramp(RAW_SPAN, RAW_STEP, "raw")
    stimulus.trim()
    stimulus.hold(-WIDE_SPAN, "warmup")
    stimulus.levels(residual_levels(), "up")
    stimulus.levels(residual_levels(), "down", down=True)
    return stimulus


def systematic_stimulus(vdd):
    stimulus = Stimulus(vdd)
    for _ in range(WARMUP):
        stimulus.hold(-SYSTEMATIC_SPAN, "warmup")
    stimulus.ramp(SYSTEMATIC_SPAN, FINE_STEP, "up")
    stimulus.ramp(SYSTEMATIC_SPAN, FINE_STEP, "down", down=True)
    return stimulus


def aperture_stimulus(vdd):
    """Each clock a step from -STEP_SIZE/2 to +STEP_SIZE/2 a little earlier or later against its edge."""
    stimulus = Stimulus(vdd)
    for _ in range(WARMUP):
        stimulus.hold(-STEP_SIZE / 2, "warmup")
    for delay in APERTURE:
        stimulus.step(-STEP_SIZE / 2, STEP_SIZE / 2, float(delay), "aperture")
    return stimulus


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def decisions(time, q, qb, reads, vdd):
    """Decision at every read instant: 1 or 0 where q and qb are apart by at least half of VDD."""
    time, q, qb = (np.asarray(column, dtype=float) for column in (time, q, qb))
    if time.ndim != 1 or not (time.shape == q.shape == qb.shape) or time.size < 2:
        raise MeasurementError("time, q and qb must be equal one-dimensional arrays")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise MeasurementError("the waveform is not usable")
    found = []
    for at, value, tag in reads:
        if at > time[-1]:
            raise MeasurementError(f"the run ended before the read at {at:.3e} s")
        difference = np.interp(at, time, q) - np.interp(at, time, qb)
        if abs(difference) < vdd / 2:
            raise MeasurementError(f"q and qb are not apart at {at:.3e} s")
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


def ramp_figures(found):
    """Offset, hysteresis and raw offset from the reads of a trim run or of a run at code 0."""
    by_tag = {}
    for value, bit, tag in found:
        by_tag.setdefault(tag, []).append((value, bit))
    for tag in ("up", "down"):
        if tag not in by_tag:
            raise MeasurementError(f"no {tag} ramp in the run")
    up = flip(*zip(*by_tag["up"]), rising=True)
    down_values, down_bits = zip(*by_tag["down"])
    down = flip(down_values[::-1], down_bits[::-1], rising=True)
    result = {"offset": (up + down) / 2, "hysteresis": up - down}
    if "raw" in by_tag:
        result["raw"] = flip(*zip(*by_tag["raw"]), rising=True)
    return result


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
    cells = "\n".join(f'.include "{path}"' for path in spice.cell_netlist())
    (folder / "setup.inc").write_text(f"* models and cells at {corner}\n{models}\n{cells}\n"
                                      f".param vddq={spice.supply_q(corner)}\n")
    (folder / "stimulus.inc").write_text(stimulus.text())
    for stale in list(folder.glob("offset.txt")) + list(folder.glob("pins.txt")):
        stale.unlink()
    spice.run(DECK.read_text(), folder, name="offset", minutes=20)
    table = spice.read_table(folder / "offset.txt", ["clk", "q", "qb", "input"])
    vdd = spice.supply(corner)
    found = decisions(table["time"], table["q"], table["qb"], stimulus.reads, vdd)
    return found, table


def _corner(corner):
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = corner


def sample(corner, folder, seed):
    """Raw offset, trim code, residual offset and hysteresis of one mismatch sample."""
    _corner(corner)
    vdd = spice.supply(corner)
    found, table = run(trim_stimulus(vdd), corner, folder, seed)
    result = ramp_figures(found)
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


def aperture(corner, folder):
    """Effective sampling instant after the clock's 50% rising edge at the slicer, in seconds."""
    _corner(corner)
    found, table = run(aperture_stimulus(spice.supply(corner)), corner, folder)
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
        print(f"sample {seed}: raw {item['raw'] * 1e3:+.2f} mV, code {item['code']:+d}, "
              f"offset {item['offset'] * 1e3:+.2f} mV, hysteresis {item['hysteresis'] * 1e3:+.2f} mV")

    offset, _ = worst([item["offset"] for item in results])
    raw, _ = worst([item["raw"] for item in results])
    hysteresis, _ = worst([item["hysteresis"] for item in results])
    print(f"corner = {corner}")
    print(f"samples = {len(results)}")
    print(f"offset_mv = {abs(offset) * 1e3:.2f}")
    print(f"offset_signed_mv = {offset * 1e3:.2f}")
    print(f"raw_mv = {abs(raw) * 1e3:.2f}")
    print(f"raw_signed_mv = {raw * 1e3:.2f}")
    print(f"hysteresis_mv = {abs(hysteresis) * 1e3:.2f}")
    print(f"hysteresis_signed_mv = {hysteresis * 1e3:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# dac.py : threshold DAC transfer and settling benches
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import netlist, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

BENCHES     = Path(__file__).resolve().parent.parent / "benches"
SWEEP       = 0.90     # V, largest differential input on each side of zero
SWEEP_STEP  = 0.06     # V, coarse because the crossing is found on a cubic through four points
EXPECTED    = 2.3e-3   # V, nominal step that centres the first pass
COARSE      = 51       # codes between the sweeps of the first pass
COARSE_SPAN = 0.24     # V, each side of the expected threshold in the first pass
FINE_SPAN   = 0.09     # V, each side of the interpolated threshold in the second pass
CODE_SETTLE = 6e-9     # s, first input step after a code change, longer than the slowest settling
STEP_SETTLE = 1e-9     # s, every later input step
CLAMP       = 100      # training clamp in codes
FULL        = 255
SUMMERS     = 10
BIT_RATE    = 1.6e9

# The bench's summer, DAC and slicer stand for slice 00 of the even phase: its nets carry the drawn
# quartet's extraction and RX_PHASE's estimated DAC output wire
SLICE_WIRES = {
    "wire_outp":  [("quartet", "sp00", 1)],
    "wire_outn":  [("quartet", "sn00", 1)],
    "wire_idacp": [("quartet", "idac00p", 1), ("rx_phase", "idac00p", 1)],
    "wire_idacn": [("quartet", "idac00n", 1), ("rx_phase", "idac00n", 1)],
}


def slice_wires(loads=SLICE_WIRES):
    """.param lines of the slice's wire loads, from the cell netlist's quartet and spice/rx_phase.spice."""
    found = netlist.read_subcircuits(spice.cell_netlist() + [spice.ROOT / "spice/rx_phase.spice"])
    try:
        return netlist.wire_parameters(found, loads)
    except ValueError as error:
        raise spice.SimulationError(f"slice wire loads: {error}") from error

CODES = tuple(range(-FULL, FULL + 1))

# One-code steps of the settling bench, each held for one window
STEPS = ((63, 64), (64, 63), (127, 128), (128, 127),
         (-63, -64), (-64, -63), (-127, -128), (-128, -127),
         (0, -1), (-1, 0))
WINDOW = 12e-9         # s, one step each
START  = 3e-9          # s, first edge
EDGE   = 50e-12        # s, code pin edges
FINAL  = 1e-9          # s, the end of each window taken as the settled level


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Transfer measurement
# ------------------------------------------------------------------------------

def crossing(swept, output):
    """Input at which the output rises through zero, on a cubic through the four nearest points."""
    swept = np.asarray(swept, dtype=float)
    output = np.asarray(output, dtype=float)
    if swept.ndim != 1 or swept.shape != output.shape or swept.size < 2:
        raise MeasurementError("sweep and output must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(output))):
        raise MeasurementError("sweep holds a value that is not finite")
    if np.any(np.diff(swept) <= 0):
        raise MeasurementError("sweep does not rise")
    rising = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
    falling = np.nonzero((output[:-1] >= 0) & (output[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise MeasurementError(f"expected one rising zero crossing, found {len(rising)} rising and {len(falling)} falling")
    index = rising[0]
    low, high = swept[index], swept[index + 1]
    first = max(0, min(index - 1, swept.size - 4))
    near = slice(first, min(first + 4, swept.size))

    # Centre and scale the abscissa to keep the fit well conditioned
    centre, scale = (low + high) / 2, (high - low) / 2
    polynomial = np.polyfit((swept[near] - centre) / scale, output[near], swept[near].size - 1)
    roots = np.roots(polynomial)
    inside = [root.real * scale + centre for root in roots
              if abs(root.imag) < 1e-9 and -1 - 1e-9 <= root.real <= 1 + 1e-9]
    if len(inside) != 1:
        raise MeasurementError(f"the interpolating polynomial has {len(inside)} roots between {low} and {high}")
    return float(inside[0])


def thresholds(swept, output, code):
    """Threshold of each code from concatenated sweeps, one sweep per code value."""
    swept, output, code = (np.asarray(column, dtype=float) for column in (swept, output, code))
    if not (swept.shape == output.shape == code.shape):
        raise MeasurementError("columns differ in length")
    found = {}
    for value in np.unique(code):
        if abs(value - round(value)) > 1e-6:
            raise MeasurementError(f"code {value} is not an integer")
        rows = code == value
        found[int(round(value))] = crossing(swept[rows], output[rows])
    return found


def slopes(swept, output, code, threshold):
    """Gain of each code at its threshold, from the two sweep points around it."""
    swept, output, code = (np.asarray(column, dtype=float) for column in (swept, output, code))
    found = {}
    for value, level in threshold.items():
        rows = code == value
        x, y = swept[rows], output[rows]
        index = np.searchsorted(x, level)
        if index == 0 or index >= x.size:
            raise MeasurementError(f"code {value} was not swept across its threshold")
        found[value] = float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))
    return found


def figures(threshold):
    """Largest step, clamp range, full reach and reversals of a signed-code threshold map, in mV."""
    missing = [code for code in CODES if code not in threshold]
    if missing:
        raise MeasurementError(f"{len(missing)} codes have no threshold, the first is {missing[0]}")
    levels = np.array([threshold[code] for code in CODES]) * 1e3
    steps = np.diff(levels)
    zero = threshold[0] * 1e3
    return {
        "step_mv":   float(steps.max()),
        "range_mv":  float(min(threshold[CLAMP] * 1e3 - zero, zero - threshold[-CLAMP] * 1e3)),
        "reach_mv":  float(min(threshold[FULL] * 1e3 - zero, zero - threshold[-FULL] * 1e3)),
        "reversals": int(np.count_nonzero(steps <= 0)),
    }


def at_thresholds(swept, column, code, threshold):
    """A swept quantity of each code, interpolated at that code's threshold."""
    swept, column, code = (np.asarray(values, dtype=float) for values in (swept, column, code))
    found = {}
    for value, level in threshold.items():
        rows = code == value
        if not rows.any():
            raise MeasurementError(f"code {value} has no sweep")
        found[value] = float(np.interp(level, swept[rows], column[rows]))
    return found


# ------------------------------------------------------------------------------
# Settling measurement
# ------------------------------------------------------------------------------

def step_response(time, output, edge, end, gain, band):
    """Glitch and settling of one code step, both referred to the slicer input.

    The glitch is the largest distance of the output from its settled level after the edge, and the
    settling time runs from the edge to the last instant at which that distance exceeds band.
    """
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or not np.all(np.isfinite(output)):
        raise MeasurementError("time and output must be equal one-dimensional finite arrays")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not rise")
    if gain <= 0 or band <= 0:
        raise MeasurementError("gain and band must be positive")
    if not time[0] <= edge < end - FINAL or end > time[-1] + 1e-15:
        raise MeasurementError(f"the window {edge} to {end} s is not inside the run")
    inside = (time >= edge) & (time <= end)
    tail = (time >= end - FINAL) & (time <= end)
    if np.count_nonzero(tail) < 3 or np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points in the window")
    if np.ptp(output[tail]) / gain > band:
        raise MeasurementError("the output still moves by more than one step at the end of its window")
    settled = output[tail].mean()
    distance = np.abs(output[inside] - settled) / gain
    late = np.nonzero(distance > band)[0]
    settle = 0.0 if not len(late) else time[inside][late[-1]] - edge
    if len(late) and time[inside][late[-1]] > end - FINAL:
        raise MeasurementError("the output has not settled by the end of its window")
    return {"glitch": float(distance.max()), "settle": float(settle)}


def worst_steps(responses):
    """The largest glitch and the longest settling over a list of step responses, with their steps."""
    if not responses:
        raise MeasurementError("no step responses")
    glitch = max(responses, key=lambda item: item[1]["glitch"])
    settle = max(responses, key=lambda item: item[1]["settle"])
    return {"glitch": glitch[1]["glitch"], "glitch_step": glitch[0],
            "settle": settle[1]["settle"], "settle_step": settle[0]}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def levels(code, vdd):
    """Pin levels of sign and magnitude for a signed code."""
    magnitude = abs(code)
    if magnitude > FULL:
        raise MeasurementError(f"code {code} is outside the DAC")
    setting = {"sign": vdd if code < 0 else 0.0}
    for bit in range(8):
        setting[f"mag{bit}"] = vdd if magnitude >> bit & 1 else 0.0
    return setting


def code_sources(steps, vdd, threshold):
    """PWL sources for the code pins and the input: each step's first code, then its second code at the
    window's edge, with the input between the two thresholds."""
    points = {name: [] for name in levels(0, vdd)}
    inputs = []
    for index, (before, after) in enumerate(steps):
        middle = (threshold[before] + threshold[after]) / 2
        inputs += [(index * WINDOW + EDGE, middle), ((index + 1) * WINDOW, middle)]
        start = index * WINDOW
        edge = START + index * WINDOW
        for name, level in levels(before, vdd).items():
            points[name] += [(start + EDGE, level), (edge, level)]
        for name, level in levels(after, vdd).items():
            points[name] += [(edge + EDGE, level), ((index + 1) * WINDOW, level)]
    lines = []
    for name, series in points.items():
        text = " ".join(f"{time:.4e} {level:.4g}" for time, level in series)
        lines.append(f"V{name} {name} 0 pwl(0 {series[0][1]:.4g} {text})")
    lines.append(f"Vdiff inp inn pwl(0 {inputs[0][1]:.5f} " + " ".join(f"{at:.4e} {level:.5f}" for at, level in inputs) + ")")
    return "\n".join(lines) + "\n"


def input_levels(centre, span):
    """Input steps of one code: SWEEP_STEP apart, symmetric about centre, inside the largest input."""
    count = int(round(2 * span / SWEEP_STEP)) + 1
    values = centre + (np.arange(count) - (count - 1) / 2) * SWEEP_STEP
    return values[np.abs(values) <= SWEEP + 1e-9]


def transfer_stimulus(codes, vdd, centres, span):
    """PWL sources for the code pins and the input steps, and the instant that ends every input step."""
    pins = {name: [] for name in levels(0, vdd)}
    steps, samples = [], []
    time = 0.0
    for code in codes:
        for name, level in levels(code, vdd).items():
            pins[name] += [(time + EDGE, level)]
        inputs = input_levels(centres[code], span)
        for index, value in enumerate(inputs):
            steps += [(time + EDGE, value)]
            time += CODE_SETTLE if index == 0 else STEP_SETTLE
            steps += [(time, value)]
            samples.append((time, code, value))
        for name in pins:
            pins[name] += [(time, pins[name][-1][1])]
    lines = []
    for name, series in pins.items():
        lines.append(f"V{name} {name} 0 pwl(0 {series[0][1]:.4g} " +
                     " ".join(f"{at:.5e} {level:.4g}" for at, level in series) + ")")
    lines.append(f"Vdiff inp inn pwl(0 {steps[0][1]:.4f} " + " ".join(f"{at:.5e} {level:.4f}" for at, level in steps) + ")")
    lines.append(f".param transfer_stop={time:.5e}")
    return "\n".join(lines) + "\n", samples


def sampled(table, samples):
    """The columns of a transient table at the end of every input step, as concatenated sweeps."""
    at = np.array([sample[0] for sample in samples])
    if table["time"][-1] < at[-1] - 1e-12:
        raise MeasurementError("the run ended before its last input step")
    found = {name: np.interp(at, table["time"], column) for name, column in table.items() if name != "time"}
    found["swept"] = np.array([sample[2] for sample in samples])
    found["code"] = np.array([sample[1] for sample in samples], dtype=float)
    return found


def setup(corner, folder):
    """The include file of every deck: models, cells, VDDQ of the corner and the slice's wire loads."""
    lines = [f'* models and cells at {corner}', spice.includes(), f".param vddq={spice.supply_q(corner)}"]
    lines += slice_wires()
    (Path(folder) / "setup.inc").write_text("\n".join(lines) + "\n")


def run_deck(name, corner, folder, minutes=10):
    """Run benches/NAME.sp at the corner in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup(corner, folder)
    deck = (BENCHES / f"{name}.sp").read_text()
    return spice.run(deck, folder, name=name, minutes=minutes)


def _environment(corner):
    """Pin the corner for spice.py's helpers, which read SIGNOFF_CORNER."""
    if corner != spice.corner_name() and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = corner


def sweep_pass(corner, folder, codes, centres, span):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep.txt"):
        stale.unlink()
    # Code 0 first, so that the operating point is that of code 0
    order = sorted(codes, key=lambda code: (code < 0, abs(code)))
    stimulus, samples = transfer_stimulus(order, spice.supply(corner), centres, span)
    (folder / "codes.inc").write_text(stimulus)
    log = run_deck("dac_transfer", corner, folder)
    return log, sampled(spice.read_table(folder / "sweep.txt", ["difference", "common", "supply", "input"]), samples)


def first_pass(corner, folder):
    """Thresholds of a few codes COARSE apart, as (codes, thresholds), from a sweep in folder/coarse."""
    _environment(corner)
    coarse = list(range(-FULL, FULL + 1, COARSE))
    _, first = sweep_pass(corner, Path(folder) / "coarse", coarse, {code: code * EXPECTED for code in coarse},
                          COARSE_SPAN)
    found = thresholds(first["swept"], first["difference"], first["code"])
    return check_first_pass((coarse, [found[code] for code in coarse]))


def check_first_pass(found):
    """The first pass as given, if its codes and thresholds both rise and are finite."""
    codes, levels_found = (np.asarray(values, dtype=float) for values in found)
    if codes.ndim != 1 or codes.shape != levels_found.shape or codes.size < 2:
        raise MeasurementError("the first pass needs a threshold for each of two codes or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(levels_found))):
        raise MeasurementError("the first pass holds a value that is not finite")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(levels_found) <= 0):
        raise MeasurementError("the first pass over the DAC codes is not monotonic")
    return found


def sweep_table(corner, folder, codes=CODES, found=None):
    """Sweeps of the codes, centred on thresholds interpolated from a first pass over a few codes.

    A first pass already run at the same corner can be given as found, because it is the same run
    whatever codes follow it.
    """
    _environment(corner)
    folder = Path(folder)
    coarse, levels_found = check_first_pass(found) if found is not None else first_pass(corner, folder)
    centres = dict(zip(codes, np.interp(codes, coarse, levels_found)))
    return sweep_pass(corner, folder, codes, centres, FINE_SPAN)


def transfer(corner, folder, found=None):
    """Threshold at the slicer input in volts of every code from -255 to 255, indexed by code + 255."""
    _, table = sweep_table(corner, folder, found=found)
    threshold = thresholds(table["swept"], table["difference"], table["code"])
    figures(threshold)
    return np.array([threshold[code] for code in CODES])


def settling(corner, folder, found=None):
    """Longest settling in seconds of the bench's one-code steps, to within one step."""
    stepped = sorted({code for step in STEPS for code in step})
    _, table = sweep_table(corner, Path(folder) / "transfer", stepped, found)
    threshold = thresholds(table["swept"], table["difference"], table["code"])
    gain = slopes(table["swept"], table["difference"], table["code"], threshold)
    return step_figures(corner, folder, threshold, gain)["settle"]


def step_figures(corner, folder, threshold, gain):
    """Glitch and settling of every one-code step, and the worst of each."""
    _environment(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.inc").write_text(code_sources(STEPS, spice.supply(corner), threshold))
    for stale in folder.glob("settle.txt"):
        stale.unlink()
    run_deck("dac_settle", corner, folder)
    table = spice.read_table(folder / "settle.txt", ["difference"])
    responses = []
    for index, (before, after) in enumerate(STEPS):
        edge = START + index * WINDOW
        band = abs(threshold[after] - threshold[before])
        response = step_response(table["time"], table["difference"], edge, (index + 1) * WINDOW,
                                 gain[after], band)
        responses.append(((before, after), response))
    worst = worst_steps(responses)
    worst["responses"] = responses
    return worst


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner_name()
    vdd = spice.supply()
    folder = spice.work_folder(f"dac/{corner}")
    log, table = sweep_table(corner, folder / "transfer")
    point = spice.measures(log)
    for name in ("summer_a", "dac_supply_a", "ctle_cm_v", "summer_source_v", "dump_v"):
        if name not in point:
            raise spice.SimulationError(f"the operating point has no {name}")
    threshold = thresholds(table["swept"], table["difference"], table["code"])
    result = figures(threshold)
    gain = slopes(table["swept"], table["difference"], table["code"], threshold)
    common = at_thresholds(table["swept"], table["common"], table["code"], threshold)
    clamp = [common[code] for code in CODES if abs(code) <= CLAMP]

    settle = step_figures(corner, folder / "settle", threshold, gain)

    # Every unit conducts at every code, into the summer or into the dump, so the DAC's current is its
    # dump current at code 0; its reference is drawn inside bias_gen and is not included
    dac_current = point["dac_supply_a"]
    energy = SUMMERS * vdd / BIT_RATE * 1e12

    print(f"corner = {corner}")
    print(f"vdd = {vdd:.3f}")
    print(f"ctle_cm_v = {point['ctle_cm_v']:.3f}")
    print(f"step_mv = {result['step_mv']:.3f}")
    print(f"range_mv = {result['range_mv']:.1f}")
    print(f"reach_mv = {result['reach_mv']:.1f}")
    print(f"reversals = {result['reversals']}")
    print(f"smallest_step_mv = {np.diff([threshold[code] for code in CODES]).min() * 1e3:.3f}")
    print(f"offset_mv = {threshold[0] * 1e3:.3f}")
    print(f"gain = {gain[0]:.3f}")
    print(f"glitch_mv = {settle['glitch'] * 1e3:.2f}")
    print(f"settle_ns = {settle['settle'] * 1e9:.2f}")
    print(f"glitch_from_code = {settle['glitch_step'][0]}")
    print(f"glitch_to_code = {settle['glitch_step'][1]}")
    print(f"settle_from_code = {settle['settle_step'][0]}")
    print(f"settle_to_code = {settle['settle_step'][1]}")
    print(f"output_cm_v = {common[0]:.3f}")
    print(f"cm_low_v = {min(clamp):.3f}")
    print(f"summer_source_v = {point['summer_source_v']:.3f}")
    print(f"dump_v = {point['dump_v']:.3f}")
    print(f"summer_ua = {point['summer_a'] * 1e6:.1f}")
    print(f"dac_ua = {dac_current * 1e6:.1f}")
    print(f"summer_pj = {point['summer_a'] * energy:.3f}")
    print(f"dac_pj = {dac_current * energy:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

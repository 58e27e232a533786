# ==============================================================================
# lane.py : AROX lane bench, PRBS7 through the channel on transistors
# ==============================================================================

import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bits as bitcheck
from . import energy as energymeter
from . import eye as eyemeter
from . import frontend, prbs, spice
from . import model as blockmodel
from .responses import EdgeResponses, settled, superpose

LEVELS = ["spice/rx_phase.spice", "spice/delay_line.spice", "spice/arox_lane.spice"]
CHANNEL = "bench_models/channel.spice"
STANDINS = "bench_models/standins.spice"
DECK = "benches/lane.sp"
DAC_DECK = "benches/lane_dac.sp"
SLICERS = ["s00", "s01", "s10", "s11"]
PHASES = {"even": "ev", "odd": "od"}
DQS_STEPS = 160
CODE_LIMIT = 255
EDGE = 60e-12
# The strobe delay is close to linear in the code, so three codes are interpolated
STROBE_CODES = [0, 80, 160]
NOMINAL_STEP = 11.5e-12
STROBE_BITS = 24
RESPONSE_BITS = 16
EDGE_LOW = 10

# PRBS segments: bits of history before the compared ones, and compared bits in all
HISTORY = 16
COMPARED = 256

# div_reset is released at the launch of this bit at the driver input, and that bit is
# bit 0 of the latency count. The release is not placed against the clocks, so a clock
# edge within a gate delay of it would leave the divider's first state open.
RELEASE_BIT = 15
LATENCY_LIMIT = 31

# Slicer sampling instant after the clock's VDD/2 crossing, referred to the CTLE output, for codes
# that do not come from the model: the summer's delay and the StrongARM's aperture are taken to cancel.
# The model bench measures the aperture, and the logic's codes come with it.
SAMPLING_DELAY = 0.0

# The strobe's edges gather a timing error through the delay line and clock_buffer that follows the
# largest step: 54 ps late at tt with 40 ps, 25 ps with 20 ps and 5 ps with 10 ps, against a 5 ps run
MAX_STEP = 10e-12

# Wall-clock limits of one ngspice run. The ff PRBS transient of 295 bits in one segment took 29.6
# CPU minutes at MAX_STEP (clean-clone .ci/run of commit c4ebda4, 2026-12-21).
PRBS_MINUTES = 75
CHARACTERISATION_MINUTES = 20

# Fixed seeds of the three lines
VICTIM_SEED = 1
NEIGHBOUR_A = (9, 0x1A5)
NEIGHBOUR_B = (11, 0x5C3)

COLUMNS = ["v_xlane_outp", "v_xlane_outn", "v_xlane_clk_even", "v_xlane_clk_odd", "v_deser_clk", "v_div_reset",
           "i_vdd"] + [f"v_{prefix}_data{pin}" for prefix in PHASES.values() for pin in (3, 2, 1, 0)]


@dataclass
class Setup:
    """Everything one lane transient needs."""

    corner: str
    rate: float = 1.6e9
    dqs_code: int = 80
    codes: dict = field(default_factory=dict)
    victim: np.ndarray = None
    neighbour_a: np.ndarray = None
    neighbour_b: np.ndarray = None
    strobe: bool = True
    stop: float = 0.0
    name: str = "run"

    @property
    def ui(self):
        return 1.0 / self.rate


# ------------------------------------------------------------------------------
# Deck files
# ------------------------------------------------------------------------------

def _magnitude_bits(code):
    value = min(abs(int(code)), CODE_LIMIT)
    return [(value >> bit) & 1 for bit in range(7, -1, -1)]


def code_lines(setup):
    lines = [f".param dqs_code={setup.dqs_code}"]
    for phase, prefix in PHASES.items():
        for slicer in SLICERS + ["err"]:
            code = setup.codes.get((phase, slicer), 0)
            sign = 1 if code < 0 else 0
            lines.append(f"V{prefix}_{slicer}_sign {prefix}_{slicer}_sign 0 {{vdd*{sign}}}")
            for bit, value in zip(range(7, -1, -1), _magnitude_bits(code)):
                lines.append(f"V{prefix}_{slicer}_mag{bit} {prefix}_{slicer}_mag{bit} 0 {{vdd*{value}}}")
    for step in range(DQS_STEPS):
        lines.append(f"Vdqs_code{step} dqs_code{step} 0 {{vdd*({step}<dqs_code)}}")
    return lines


def lane_ports():
    text = (spice.ROOT / "spice/arox_lane.spice").read_text()
    match = re.search(r"(?ms)^\.subckt AROX_LANE (.*?)\n(?!\+)", text)
    return " ".join(line.lstrip("+ ").strip() for line in match[1].split("\n")).split()


def instance_line(ports):
    """The lane instance for the port list in the netlist, with or without div_reset."""
    nodes = {"vdd": "vdd", "vss": "0", "vddq": "vddq", "dq": "dq_pad", "dqs_t": "dqs_t_pad",
             "dqs_c": "dqs_c_pad", "pd": "0", "cal": "0"}
    return "Xlane " + " ".join(nodes.get(port, port) for port in ports) + " AROX_LANE"


def _pattern_source(name, node, pattern, ui, high):
    """A pattern as a B source of the same piecewise-linear wave.

    A PWL voltage source makes each of its corners a breakpoint, where ngspice drops to first order and
    restarts at a tenth of its step, about ten extra time points each UI. The B source leaves the edges to
    the step control. Its pwl() carries the last segment's slope on past the last point, so the wave ends
    with a flat segment beyond the pattern.
    """
    points = prbs.pwl(pattern, ui, EDGE, 0.0, high, delay=ui)
    if len(points) == 1:
        return f"V{name} {node} 0 {points[0][1]:.6g}"
    points.append(((len(pattern) + 2) * ui, points[-1][1]))
    pairs = ", ".join(f"{time:.6g}, {volts:.6g}" for time, volts in points)
    return f"B{name} {node} 0 V=pwl(time, {pairs})"


def stimulus_lines(setup):
    ui, vddq = setup.ui, spice.supply_q(setup.corner)
    lines = [_pattern_source("dq", "dq_src", setup.victim, ui, vddq)]
    if setup.strobe:
        toggle = (np.arange(len(setup.victim)) % 2 == 0).astype(int)
        lines.append(_pattern_source("dqs_t", "dqs_t_src", toggle, ui, vddq))
        lines.append(_pattern_source("dqs_c", "dqs_c_src", 1 - toggle, ui, vddq))
    else:
        lines += [f"Vdqs_t dqs_t_src 0 {vddq}", "Vdqs_c dqs_c_src 0 0"]
    for name, pattern in (("na", setup.neighbour_a), ("nb", setup.neighbour_b)):
        lines.append(f"V{name} {name}_src 0 {vddq}" if pattern is None else
                     _pattern_source(name, f"{name}_src", pattern, ui, vddq))

    # div_reset high until the launch of RELEASE_BIT, then low
    release = release_time(ui)
    lines.append(f"Vdiv_reset div_reset 0 PWL(0 {{vdd}} {release - EDGE / 2:.6g} {{vdd}} "
                 f"{release + EDGE / 2:.6g} 0)")
    return lines


def release_time(ui):
    return (RELEASE_BIT + 1) * ui


def model_lines(corner, standins):
    lines = [f".param vddq_bench={spice.supply_q(corner)}"]
    text = spice.includes(*LEVELS, CHANNEL)
    for line in text.split("\n"):
        match = re.match(r'\.include "(.*)"', line)
        if match and standins and Path(match[1]).parent.name == "xschem" and Path(match[1]).stem in standins:
            continue
        lines.append(line)
    if standins:
        lines.append(standin_text(standins))
    return lines


def standin_text(names):
    """The chosen behavioural stand-ins, after the cells so that they win."""
    text = (spice.ROOT / STANDINS).read_text()
    found = list(re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends", text))
    kept = [match.group(0) for match in found if match[1] in names]
    if len(kept) != len(set(names)):
        raise SystemExit(f"unknown stand-in among {', '.join(names)}; known: "
                         f"{', '.join(match[1] for match in found)}")
    return text[:text.index(".subckt")] + "\n" + "\n".join(kept)


def simulate(setup, folder, standins=(), minutes=PRBS_MINUTES):
    """One run of benches/lane.sp in its own folder, as {column: array}."""
    folder = Path(folder) / setup.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("lane.txt"):
        stale.unlink()
    files = {"lane_models.spice": model_lines(setup.corner, standins),
             "lane_codes.spice": code_lines(setup),
             "lane_stimulus.spice": stimulus_lines(setup),
             "lane_instance.spice": [instance_line(lane_ports())],
             "lane_tran.spice": [f".tran 5p {setup.stop:.6g} 0 {MAX_STEP:.3g}"]}
    for name, lines in files.items():
        (folder / name).write_text("* written by arox/lane.py\n" + "\n".join(lines) + "\n")
    log = spice.run((spice.ROOT / DECK).read_text(), folder, "lane", minutes=minutes)
    table = spice.read_table(folder / "lane.txt", COLUMNS)
    table["statistics"] = run_statistics(log)
    return table


def run_statistics(log):
    """Analysis seconds, time points and Newton iterations of the transient, from rusage all, and the
    CPU seconds of the whole ngspice process (its analysis seconds are wall-clock).

    The rejected points are counted among the time points. The operating point's iterations are the
    total less the transient's.
    """
    cpu = float(getattr(log, "cpu_s", float("nan")))
    if not math.isfinite(cpu) or cpu <= 0:
        raise spice.SimulationError("the ngspice run carries no CPU time")
    found = {"cpu_s": cpu}
    for key, pattern in (("analysis_s", r"Transient analysis time = ([\d.eE+-]+)"),
                         ("points", r"Transient timepoints = (\d+)"),
                         ("rejected", r"Rejected timepoints = (\d+)"),
                         ("iterations", r"Transient iterations = (\d+)"),
                         ("total_iterations", r"Total iterations = (\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise spice.SimulationError(f"no '{pattern.split(' =')[0]}' in the ngspice log")
        found[key] = float(match[1])
    if not 0 < found["points"] or found["rejected"] > found["points"] or found["iterations"] < found["points"]:
        raise spice.SimulationError(f"the transient counts do not agree: {found}")
    if found["total_iterations"] < found["iterations"]:
        raise spice.SimulationError(f"fewer iterations in all than in the transient: {found}")
    found["op_iterations"] = found.pop("total_iterations") - found["iterations"]
    return found


def transient_profile(statistics, bits):
    """CPU a bit, points a UI, Newton iterations a point, rejected share and operating-point iterations,
    summed over the runs of one bench."""
    if bits <= 0 or not statistics:
        raise ValueError("a profile needs at least one run and one bit")
    total = {key: sum(run[key] for run in statistics)
             for key in ("cpu_s", "points", "rejected", "iterations", "op_iterations")}
    if not all(math.isfinite(value) for value in total.values()) or total["points"] <= 0:
        raise ValueError(f"the run statistics are garbled: {total}")
    return {"cpu_s_per_bit": total["cpu_s"] / bits, "points_per_ui": total["points"] / bits,
            "newton_per_point": total["iterations"] / total["points"],
            "rejected_pct": 100 * total["rejected"] / total["points"], "op_iterations": total["op_iterations"]}


def run_all(setups, folder, standins, jobs, minutes, extra=()):
    """The lane runs side by side, with any other bench calls given in extra after them."""
    calls = [lambda setup=setup: simulate(setup, folder, standins, minutes) for setup in setups] + list(extra)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda call: call(), calls))


# ------------------------------------------------------------------------------
# Characterisation at the corner: edge responses and strobe timing
# ------------------------------------------------------------------------------

def edge_setup(corner, rate):
    """Rising and falling steps at the CTLE output, neighbours quiet, strobe idle."""
    pattern = np.array([0] * EDGE_LOW + [1] * (RESPONSE_BITS + 1) + [0] * (RESPONSE_BITS + 1))
    setup = Setup(corner, rate, victim=pattern, strobe=False, name="edges")
    setup.stop = (len(pattern) + 1) * setup.ui
    return setup


def responses_from(table, ui):
    time, wave = table["time"], table["v_xlane_outp"] - table["v_xlane_outn"]
    common = float(np.mean(table["v_xlane_outp"] + table["v_xlane_outn"]) / 2)

    # Bit k leaves the driver at (k + 1) UI; each step is kept for RESPONSE_BITS
    rise_at, fall_at = (EDGE_LOW + 1) * ui, (EDGE_LOW + RESPONSE_BITS + 2) * ui
    low = np.interp(rise_at, time, wave)
    high = np.interp(fall_at, time, wave)
    step = ui / 50
    span = np.arange(0, RESPONSE_BITS * ui, step)
    rise = settled(np.interp(span + rise_at, time, wave) - low, high - low)
    fall = settled(np.interp(span + fall_at, time, wave) - high, low - high)
    return EdgeResponses(step=step, ui=ui, low=low, high=high, rise=rise, fall=fall, common=common)


def strobe_setups(corner, rate, codes):
    """Time from a DQS launch to the next clk_even rise, one run for each code."""
    setups = []
    for code in codes:
        setup = Setup(corner, rate, dqs_code=code, victim=np.ones(STROBE_BITS, dtype=int), name=f"strobe{code}")
        setup.stop = STROBE_BITS * setup.ui
        setups.append(setup)
    return setups


def strobe_delay(table, ui, vdd):
    """Delay from a DQS_t rise at the driver input to the clk_even rise it causes.

    DQS_t rises at (2 m + 1) UI and sits high from the start, so the first clk_even rise after its first
    fall at 2 UI is the one caused by the rise at 3 UI. That edge fixes the whole periods of the delay,
    and the later, settled edges give its fraction.
    """
    coarse, settled = _strobe_edges(table, ui, vdd)
    return settled + 2 * ui * round((coarse - settled) / (2 * ui))


def _strobe_edges(table, ui, vdd):
    time, clock = table["time"], table["v_xlane_clk_even"]
    rising = crossings(time, clock, vdd / 2, rising=True)
    first = rising[rising > 2 * ui]
    late = rising[rising > 16 * ui]
    if len(first) == 0 or len(late) < 2:
        raise spice.SimulationError("clk_even does not toggle in the strobe run")
    return first[0] - 3 * ui, (late[0] - ui) % (2 * ui)


def strobe_delays(tables, codes, ui, vdd):
    """Delays of several codes in rising order, whole periods carried from the first code.

    The first DQS pulse after the idle start can be lost in the strobe path at long delays, which
    moves a code's first clock edge by a period. Only the first code's whole periods come from its
    first edge, and every later code takes the whole periods nearest to the nominal step.
    """
    if list(codes) != sorted(codes) or len(codes) != len(tables):
        raise ValueError("strobe codes must rise, one table each")
    delays = [strobe_delay(tables[0], ui, vdd)]
    for index in range(1, len(codes)):
        settled = _strobe_edges(tables[index], ui, vdd)[1]
        expected = delays[-1] + (codes[index] - codes[index - 1]) * NOMINAL_STEP
        delays.append(settled + 2 * ui * round((expected - settled) / (2 * ui)))
    return np.array(delays)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Codes from the edge responses, or from a training result
# ------------------------------------------------------------------------------

def _predicted_eye(time, wave, pattern, ui, latency):
    """Smallest conditional eye and the four thresholds of the predicted CTLE output at one latency."""
    samples = np.interp(np.arange(3, len(pattern) - 10) * ui + latency, time, wave)
    current = pattern[3:len(pattern) - 10]
    previous, older = pattern[2:len(pattern) - 11], pattern[1:len(pattern) - 12]
    heights, thresholds = [], {}
    for a in (0, 1):
        for b in (0, 1):
            chosen = (previous == a) & (older == b)
            ones, zeros = samples[chosen & (current == 1)], samples[chosen & (current == 0)]
            thresholds[(a, b)] = (np.median(ones) + np.median(zeros)) / 2
            heights.append(ones.min() - zeros.max())
    return min(heights), thresholds


def choose_codes(response, timing, transfer, sampling_delay=SAMPLING_DELAY):
    """Thresholds at the best phase of the predicted eye, and the DQS code that samples there.

    response is an EdgeResponses; timing holds (codes, delays) from a DQS launch to clk_even.
    """
    ui = response.ui
    pattern = prbs.prbs(7, 254 + 40, VICTIM_SEED)
    time, wave = superpose(response, pattern)
    latencies = np.arange(0, 8 * ui, response.step)
    found = [_predicted_eye(time, wave, pattern, ui, latency) for latency in latencies]
    heights = np.array([height for height, _ in found])

    # Sample in the middle of the opening above half the best height, not at its first maximum
    peak = int(np.argmax(heights))
    low = high = peak
    while low > 0 and heights[low - 1] >= heights[peak] / 2:
        low -= 1
    while high < len(heights) - 1 and heights[high + 1] >= heights[peak] / 2:
        high += 1
    middle = (low + high) // 2
    latency = latencies[middle]
    height, thresholds = found[middle]

    codes, delays = timing
    fine = np.arange(codes[0], codes[-1] + 1)
    residual = (np.interp(fine, codes, delays) + sampling_delay - latency + ui / 2) % ui - ui / 2
    dqs_code = int(fine[np.argmin(np.abs(residual))])
    slicer_codes = {slicer: code_for(transfer, thresholds[(int(slicer[1]), int(slicer[2]))]) for slicer in SLICERS}
    upper = thresholds[(1, 1)] + (response.high - thresholds[(1, 1)]) / 2
    slicer_codes["err"] = code_for(transfer, upper)
    return {"predicted_height": height, "sampling_latency": latency, "thresholds": thresholds,
            "dqs_code": dqs_code, "codes": {phase: dict(slicer_codes) for phase in PHASES},
            "latency_ui": None, "word_order": None,
            "residual": float(residual[dqs_code - fine[0]])}


def read_codes(path):
    """A training result: DQS code, latency, word order and every slicer's signed DAC code."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no codes file {path}")
    try:
        given = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path} is not JSON: {error}") from error

    def integer(value, name, low, high):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise SystemExit(f"{path}: {name} must be an integer from {low} to {high}, not {value!r}")
        return value

    expected = {"dqs_code", "latency_ui", "word_order", "codes"}
    if not isinstance(given, dict) or set(given) != expected:
        raise SystemExit(f"{path}: keys must be exactly {', '.join(sorted(expected))}")
    if given["word_order"] not in bitcheck.WORD_ORDERS:
        raise SystemExit(f"{path}: word_order must be one of {', '.join(bitcheck.WORD_ORDERS)}")
    codes = given["codes"]
    if not isinstance(codes, dict) or set(codes) != set(PHASES):
        raise SystemExit(f"{path}: codes must hold exactly even and odd")
    chosen = {"dqs_code": integer(given["dqs_code"], "dqs_code", 0, DQS_STEPS),
              "latency_ui": integer(given["latency_ui"], "latency_ui", 0, LATENCY_LIMIT),
              "word_order": given["word_order"], "codes": {}, "sampling_latency": None}
    for phase in PHASES:
        slicers = codes[phase]
        if not isinstance(slicers, dict) or set(slicers) != set(SLICERS + ["err"]):
            raise SystemExit(f"{path}: codes of {phase} must hold exactly {', '.join(SLICERS + ['err'])}")
        chosen["codes"][phase] = {name: integer(value, f"{phase} {name}", -CODE_LIMIT, CODE_LIMIT)
                                  for name, value in slicers.items()}
    return chosen


def dac_transfer(corner, folder, standins):
    """Threshold in volts of some codes on the lane's own front end, bias and slicer load."""
    if "thr_dac" in standins or "summer" in standins:
        return {code: code * 2.3e-3 for code in range(-CODE_LIMIT, CODE_LIMIT + 1, 17)}
    target = Path(folder) / "dac"
    target.mkdir(parents=True, exist_ok=True)
    (target / "lane_models.spice").write_text("* written by arox/lane.py\n" +
                                              "\n".join(model_lines(corner, standins)) + "\n")
    deck = (spice.ROOT / DAC_DECK).read_text()
    log = spice.run(deck, target, "lane_dac", minutes=CHARACTERISATION_MINUTES)
    return transfer_from(log, deck)


def transfer_from(log, deck):
    """{code: threshold} from the echo lines of lane_dac.sp, one for every code the deck sweeps."""
    expected = [int(code) for code in re.search(r"(?m)^foreach step (.*)$", deck)[1].split()]
    found = {}
    for code, value in re.findall(r"(?m)^threshold (-?\d+) (\S+)\s*$", log):
        try:
            found[int(code)] = float(value)
        except ValueError as error:
            raise spice.SimulationError(f"code {code} has no threshold: {value}") from error
    if sorted(found) != sorted(expected):
        raise spice.SimulationError(f"thresholds of {len(found)} codes found, {len(expected)} swept")
    _transfer_arrays(found)
    return found


def code_for(transfer, volts):
    """The code whose threshold lies nearest the wanted one, by the measured transfer."""
    codes, levels = _transfer_arrays(transfer)
    if not levels[0] <= volts <= levels[-1]:
        raise spice.SimulationError(f"a threshold of {volts * 1e3:.1f} mV lies outside the DAC's reach")
    return int(round(np.interp(volts, levels, codes)))


def threshold_of(transfer, code):
    codes, levels = _transfer_arrays(transfer)
    if not codes[0] <= code <= codes[-1]:
        raise spice.SimulationError(f"code {code} lies outside the measured DAC transfer")
    return float(np.interp(code, codes, levels))


def _transfer_arrays(transfer):
    codes = np.array(sorted(transfer))
    levels = np.array([transfer[code] for code in codes])
    if np.any(np.diff(levels) <= 0):
        raise spice.SimulationError("the measured DAC transfer is not monotonic")
    return codes, levels


# ------------------------------------------------------------------------------
# PRBS segments
# ------------------------------------------------------------------------------

def segments(count, rate):
    """Global pattern windows: (first bit sent, bits sent) of each segment, HISTORY bits before its own."""
    if count < 1:
        raise ValueError("at least one segment")
    compared = math.ceil(COMPARED / count)
    return [(index * compared, HISTORY + compared) for index in range(count)], compared


def prbs_setups(corner, rate, chosen, count):
    windows, compared = segments(count, rate)
    tail = tail_bits(chosen, HISTORY + compared)
    total = windows[-1][0] + windows[-1][1] + tail
    victim = prbs.prbs(7, total, VICTIM_SEED)
    neighbour_a = prbs.prbs(NEIGHBOUR_A[0], total, NEIGHBOUR_A[1])
    neighbour_b = prbs.prbs(NEIGHBOUR_B[0], total, NEIGHBOUR_B[1])
    ui = 1.0 / rate
    setups = []
    for index, (first, length) in enumerate(windows):
        window = slice(first, first + length + tail)
        setup = Setup(corner, rate, dqs_code=chosen["dqs_code"], victim=victim[window],
                      neighbour_a=neighbour_a[window], neighbour_b=neighbour_b[window], name=f"prbs{index}")
        for phase in PHASES:
            for slicer in SLICERS + ["err"]:
                setup.codes[(phase, slicer)] = chosen["codes"][phase][slicer]
        setup.stop = (length + tail + 1) * ui
        setups.append(setup)
    return setups, windows, compared, victim


def tail_bits(chosen, end):
    """Bits sent after the last compared one, so that its word is read before the run stops."""
    if chosen.get("latency_ui") is not None:
        # Word n is loaded within 8 (n + 2) UI of the release and read 4 UI later
        word = (end - 1 - RELEASE_BIT + chosen["latency_ui"]) // 8
        last = RELEASE_BIT + 8 * (word + 2) + 4
    else:
        # Sampled at the latency, captured two UI later, loaded within 8 UI and read 4 UI after that
        last = end + math.ceil(chosen["sampling_latency"] * chosen["rate"]) + 15
    return max(0, last - end) + 4


# ------------------------------------------------------------------------------
# Words, sampling instants and alignment
# ------------------------------------------------------------------------------

@dataclass
class Record:
    """What one PRBS segment delivered: read words and the rise that sampled each word pin."""

    words:   dict
    rises:   dict
    release: float


def read_record(table, ui, vdd):
    """Words loaded at each deser_clk rise after the release, read at the fall that follows it.

    A word whose reading fall lies beyond the record is not read. For every word pin, the clock rise
    that sampled its bit: deser4 captures on the rising edge of its phase clock, so data3 holds the
    last capture before the load and data0 the fourth last, each sampled at the rise before its capture.
    """
    time = table["time"]
    release = crossings(time, table["v_div_reset"], vdd / 2, rising=False)
    release = release[0] if len(release) else release_time(ui)
    loads = crossings(time, table["v_deser_clk"], vdd / 2, rising=True)
    reads = crossings(time, table["v_deser_clk"], vdd / 2, rising=False)
    loads = loads[loads > release]
    following = [reads[reads > load] for load in loads]
    loads = np.array([load for load, after in zip(loads, following) if len(after)])
    reads = np.array([after[0] for after in following if len(after)])
    if len(loads) < 2:
        raise spice.SimulationError("the deser clock did not run after the reset release")

    words, rises = {}, {}
    for phase, prefix in PHASES.items():
        volts = np.array([[np.interp(read, time, table[f"v_{prefix}_data{pin}"]) for pin in range(4)]
                          for read in reads])
        words[phase] = bitcheck.read_pins(volts, vdd)
        clock_rises = crossings(time, table[f"v_xlane_clk_{phase}"], vdd / 2, True)
        rises[phase] = sampling_rises(loads, clock_rises, clock_rises, ui)
    return Record(words=words, rises=rises, release=float(release))


def sampling_rises(loads, rising, capturing, ui, guard=0.15):
    """(word, pin 0..3) array of the clock rise whose sample each word pin holds, NaN where none.

    capturing holds deser4's capture edges, each of which takes the decision of the last rise before it.
    """
    found = np.full((len(loads), 4), np.nan)
    for word, load in enumerate(loads):
        captures = capturing[capturing < load]
        later = capturing[capturing >= load]
        if len(captures) and load - captures[-1] < guard * ui or len(later) and later[0] - load < guard * ui:
            raise spice.SimulationError(f"a capture edge lies within {guard} UI of the word load at "
                                        f"{load * 1e9:.3f} ns, so the word's bits are not defined")
        for pin in range(4):
            back = 4 - pin
            if len(captures) < back:
                continue
            before = rising[rising < captures[-back]]
            if len(before):
                found[word, pin] = before[-1]
    return found


def predict_alignment(record, ui, sampling_latency, sampling_delay=SAMPLING_DELAY):
    """Latency and word order that the design gives, from the clock edges and the sampling latency.

    The bit sampled at a rise is the one whose predicted sampling instant, (k + 1) UI + latency after
    the start of the run, lies nearest. Rises before the divider's release are left out, because the
    strobe path is still starting there (a runt first pulse moves them by up to half a UI). No bit is
    compared here.
    """
    found = {}
    for order in bitcheck.WORD_ORDERS:
        values = set()
        for phase, rises in record.rises.items():
            for word, pin in zip(*np.nonzero(np.isfinite(rises) & (np.nan_to_num(rises) >= record.release))):
                index = round((rises[word, pin] + sampling_delay - sampling_latency) / ui) - 1
                position = bitcheck.sent_index(int(word), phase, int(pin), 0, order)
                values.add(position - (index - RELEASE_BIT))
        found[order] = values
    consistent = [order for order, values in found.items() if len(values) == 1]
    if len(consistent) != 1:
        raise spice.SimulationError(f"the clock edges give no single word alignment: {found}")
    order = consistent[0]
    return int(found[order].pop()), order


def instants(record, latency_ui, word_order, first, compared, sampling_delay=SAMPLING_DELAY):
    """{phase: (global bit index, sampling instant)} of the compared bits of one segment."""
    found = {}
    for phase, rises in record.rises.items():
        index, when = [], []
        for word, pin in zip(*np.nonzero(np.isfinite(rises))):
            local = bitcheck.sent_index(int(word), phase, int(pin), latency_ui, word_order) + RELEASE_BIT
            if compared[0] <= local < compared[1]:
                index.append(first + local)
                when.append(rises[word, pin] + sampling_delay)
        found[phase] = (np.array(index, dtype=int), np.array(when))
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(corner, rate, folder, standins, jobs):
    """Codes of the lane from its edge responses, strobe delays and DAC transfer."""
    setups = [edge_setup(corner, rate)] + strobe_setups(corner, rate, STROBE_CODES)
    found = run_all([setups[0]], folder, standins, jobs, CHARACTERISATION_MINUTES,
                    extra=[lambda: dac_transfer(corner, folder, standins)] +
                    [lambda setup=setup: simulate(setup, folder, standins, CHARACTERISATION_MINUTES)
                     for setup in setups[1:]])
    ui, vdd = 1.0 / rate, spice.supply(corner)
    response, transfer, strobes = responses_from(found[0], ui), found[1], found[2:]
    timing = np.array(STROBE_CODES), strobe_delays(strobes, STROBE_CODES, ui, vdd)
    chosen = choose_codes(response, timing, transfer)
    chosen["transfer"] = transfer
    chosen["strobe_delays"] = timing[1].tolist()
    return chosen


def model_waves(responses, setups, tables, ui):
    """Each segment's CTLE output predicted by the model's edge responses, on the lane's time axis.

    Bit i of a segment crosses 50% at the driver at (i + 1) UI, and the responses start at that crossing.
    Segments are laid end to end exactly as the transistor records are.
    """
    found, shift = [], 0.0
    for setup, table in zip(setups, tables):
        neighbours = {"a": setup.neighbour_a, "b": setup.neighbour_b}
        time, wave = superpose(responses, setup.victim, neighbours)
        found.append((time + ui + shift, wave))
        shift += table["time"][-1] + 4 * ui
    return found


def trained_codes(corner, rate, folder):
    """The training that the logic ran on the model of this corner's block benches.

    The logic's latency register counts the rotation between the byte's DQ, so the lane takes its
    own pin-to-bit alignment from its clock edges and the model's sampling latency.
    """
    result = blockmodel.run(corner, folder, rate)
    blocks, trained = result["blocks"], result["trained"]
    if trained["failures"]:
        raise spice.SimulationError("the logic's training on the model failed: " +
                                    "; ".join(trained["failure_lines"]))
    thresholds = {phase: {(int(name[1]), int(name[2])): value for name, value in levels.items()}
                  for phase, levels in result["thresholds"].items()}
    return {"dqs_code": int(trained["dqs_code"]), "codes": trained["codes"], "latency_ui": None,
            "word_order": None, "sampling_latency": float(result["times"]["even"]) - blocks.aperture,
            "sampling_delay": blocks.aperture, "thresholds": thresholds, "responses": blocks.responses,
            "logic_latency_ui": int(trained["latency_ui"]), "train_clocks": int(trained["train_clocks"]),
            "transfer": None}


def main(argv=None):
    parser = argparse.ArgumentParser(description="AROX lane bench")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--rate", type=float, default=1.6e9)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--codes", help="training result (JSON) to run instead of the logic's training")
    source.add_argument("--own-codes", action="store_true",
                        help="codes from the lane's own edge responses instead of the logic's training")
    parser.add_argument("--segments", type=int, default=2, help="PRBS segments, each with its own history")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--standin", default="", help="blocks replaced by bench stand-ins, comma separated")
    arguments = parser.parse_args(argv)
    corner, rate = arguments.corner, arguments.rate
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    standins = tuple(name for name in arguments.standin.split(",") if name)
    folder = spice.work_folder(f"lane_{corner}")
    ui, vdd = 1.0 / rate, spice.supply(corner)
    spent = {}

    # Codes: the logic's training on the model, unless given
    start = _children_cpu()
    if arguments.codes:
        chosen = read_codes(arguments.codes)
    elif arguments.own_codes:
        chosen = characterise(corner, rate, folder, standins, arguments.jobs)
    else:
        if standins:
            raise SystemExit("stand-ins need --codes or --own-codes: the model is built from the cells")
        chosen = trained_codes(corner, rate, folder / "model")
    chosen["rate"] = rate
    delay = chosen.get("sampling_delay", SAMPLING_DELAY)

    # Thresholds of the codes on the lane's DAC transfer, where the model gave none
    if arguments.codes or arguments.own_codes:
        if not chosen.get("transfer"):
            chosen["transfer"] = dac_transfer(corner, folder, standins)
        chosen["thresholds"] = {phase: {(int(name[1]), int(name[2])):
                                        threshold_of(chosen["transfer"], chosen["codes"][phase][name])
                                        for name in SLICERS} for phase in PHASES}
    spent["characterisation"] = _children_cpu() - start

    # PRBS segments side by side, the model's front-end responses beside them
    start = _children_cpu()
    setups, windows, compared, victim = prbs_setups(corner, rate, chosen, arguments.segments)
    with ThreadPoolExecutor(max_workers=1) as pool:
        modelled = None if chosen.get("responses") else \
            pool.submit(frontend.edge_responses, corner, folder / "frontend", rate)
        tables = run_all(setups, folder, standins, arguments.jobs, PRBS_MINUTES)
        responses = chosen["responses"] if modelled is None else modelled.result()
    spent["prbs"] = _children_cpu() - start
    simulated = sum(len(setup.victim) for setup in setups)
    records = [read_record(table, ui, vdd) for table in tables]

    # Alignment: given by the training result, else the design's from the first segment
    if chosen["latency_ui"] is None:
        predicted = [predict_alignment(record, ui, chosen["sampling_latency"], delay) for record in records]
        if len(set(predicted)) != 1:
            raise spice.SimulationError(f"segments disagree on the word alignment: {predicted}")
        chosen["latency_ui"], chosen["word_order"] = predicted[0]
    latency, order = chosen["latency_ui"], chosen["word_order"]

    # Bits at that alignment only
    errors = bits = unreadable = missing = 0
    for record, (first, _) in zip(records, windows):
        local = (HISTORY, HISTORY + compared)
        result = bitcheck.compare_words(victim[first:],
                                        record.words, latency, order, local, offset=RELEASE_BIT)
        errors += result.errors
        bits += result.bits
        unreadable += result.unreadable
        missing += result.missing

    thresholds = chosen["thresholds"]

    # Eye at each phase's sampling instants, segments laid end to end
    shift, times, waves, sampled = 0.0, [], [], {phase: ([], []) for phase in PHASES}
    for table, record, (first, _) in zip(tables, records, windows):
        found = instants(record, latency, order, first, (HISTORY, HISTORY + compared), delay)
        time = table["time"]
        for phase, (index, when) in found.items():
            if len(when) and (when.min() - ui < time[0] or when.max() + ui > time[-1]):
                raise spice.SimulationError("a sampling instant lies within a UI of a segment's ends")
            sampled[phase][0].append(index)
            sampled[phase][1].append(when + shift)
        times.append(time + shift)
        waves.append(table["v_xlane_outp"] - table["v_xlane_outn"])
        shift += time[-1] + 4 * ui
    sampled = {phase: (np.concatenate(index), np.concatenate(when)) for phase, (index, when) in sampled.items()}
    opening = eyemeter.sampled_eye(np.concatenate(times), np.concatenate(waves), victim, sampled, thresholds, ui)

    # Model eye: the same bits, instants and thresholds on the superposed block-bench responses
    predicted = model_waves(responses, setups, tables, ui)
    modelled_eye = eyemeter.sampled_eye(np.concatenate([time for time, _ in predicted]),
                                        np.concatenate([wave for _, wave in predicted]),
                                        victim, sampled, thresholds, ui)
    model_error = abs(modelled_eye.eye_height - opening.eye_height) / opening.eye_height * 100

    # Energy of the receiver supply from the first compared bit's launch to each segment's end
    runs = [(table["time"], energymeter.delivered(table["i_vdd"]), (HISTORY + 1) * ui, table["time"][-1])
            for table in tables]
    energy = energymeter.per_bit_over_runs(runs, vdd, rate)

    total = sum(spent.values())
    summary = {"corner": corner, "rate": rate, "bits": bits, "errors": errors, "unreadable": unreadable,
               "missing": missing, "latency_ui": latency, "word_order": order, "dqs_code": chosen["dqs_code"],
               "codes": chosen["codes"], "segments": arguments.segments, "history": HISTORY,
               "release_ui": RELEASE_BIT + 1, "sampling_delay_ps": delay * 1e12,
               "logic_latency_ui": chosen.get("logic_latency_ui"), "train_clocks": chosen.get("train_clocks"),
               "thresholds_mv": {phase: {f"s{a}{b}": value * 1e3 for (a, b), value in levels.items()}
                                 for phase, levels in thresholds.items()},
               "eye_height_mv": opening.eye_height * 1e3, "eye_width_ui": opening.eye_width_ui,
               "eye_height_best_mv": opening.best_height * 1e3, "dqs_offset_ps": -opening.best_offset * 1e12,
               "model_eye_mv": modelled_eye.eye_height * 1e3, "model_error_pct": model_error,
               "energy_pj": energy, "cpu_s": spent,
               "transients": [table["statistics"] for table in tables], "bits_simulated": simulated,
               "standins": list(standins)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))

    print(f"dqs_code = {chosen['dqs_code']}")
    for phase, prefix in PHASES.items():
        for name, value in chosen["codes"][phase].items():
            print(f"code_{prefix}_{name} = {value}")
    if chosen.get("predicted_height") is not None:
        print(f"predicted_eye_mv = {chosen['predicted_height'] * 1e3:.2f}")
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    if chosen.get("train_clocks") is not None:
        print(f"train_clocks = {chosen['train_clocks']}")
        print(f"logic_latency_ui = {chosen['logic_latency_ui']}")
    print(f"release_ui = {RELEASE_BIT + 1}")
    print(f"latency_ui = {latency}")
    print(f"word_order = {order}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"unreadable = {unreadable}")
    print(f"eye_height_mv = {opening.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.eye_width_ui:.4f}")
    print(f"eye_height_best_mv = {opening.best_height * 1e3:.2f}")
    print(f"model_eye_mv = {modelled_eye.eye_height * 1e3:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"dqs_offset_ps = {-opening.best_offset * 1e12:.1f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"bits_simulated = {simulated}")
    profile = transient_profile([table["statistics"] for table in tables], simulated)
    print(f"cpu_s_per_bit = {profile['cpu_s_per_bit']:.3f}")
    print(f"points_per_ui = {profile['points_per_ui']:.1f}")
    print(f"newton_per_point = {profile['newton_per_point']:.2f}")
    print(f"rejected_pct = {profile['rejected_pct']:.1f}")
    print(f"op_iterations = {profile['op_iterations']:.0f}")
    print(f"cpu_minutes = {(total + sum(os.times()[:2])) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

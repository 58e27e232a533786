# ==============================================================================
# dqs.py : strobe path bench, DQS drivers to slicer clocks
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field, replace

import numpy as np

from . import netlist, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD      = 1.25e-9     # DQS at 800 MHz
BIT_RATE    = 1.6e9
FIRST_RISE  = PERIOD / 4
EDGE        = 60e-12      # DQS driver input edge, 0-100 %, as the lane's data edges
CODES       = 161
CODE_BITS   = 160
CELLS       = 20
NODES       = 2 * CELLS
SLOTS       = 8
LEAD        = 6           # periods at code 0 before the first code step
CODE_EDGE   = 50e-12
GUARD       = 100e-12     # least time between a load switching and an edge at its cell
MID_CODE    = 80

# Levels load every cell alike; the check codes are simulated directly and must
# agree with the delay built from the levels. Each code holds for two periods,
# because an edge's delay depends on how long before it the opposite edge
# passed each node: clk_odd is read on the first fall and clk_even on the
# second rise, each after an edge of the same code.
LEVELS      = [CELLS * step for step in range(SLOTS + 1)]
CHECK_CODES = [7, 93, 153]
SEQUENCE    = sorted(LEVELS + CHECK_CODES)
HOLD        = 2

# Idle strobe and supply noise
IDLE_PERIODS  = 6         # least time with both pads at VDDQ
NOISE_IDLE    = 3         # periods of idle under full noise
NOISE_SKIP    = 4         # periods after the preamble left out of the jitter
NOISE_EDGES   = 20
NOISE_RMS     = 5e-3
NOISE_BAND    = (1e6, 500e6)
NOISE_TONES   = 500
NOISE_SEED    = 11
NOISE_SAMPLE  = 0.2e-9
NOISE_RAMP    = 2e-9

# Supply and temperature drift
SUPPLY_DROP   = 20e-3
DRIFT_KELVIN  = 10
STEP_RAMP     = 1e-9
STEP_SETTLE   = 2e-9
STEP_PERIODS  = 2

RELEASE       = 3 * PERIOD  # divider reset release, unless a run sets its own
PILOT_EMPTY   = 2         # period chased at code 0
PILOT_SWITCH  = 8         # every load switches on a quarter period before this rise
PILOT_FULL    = 9         # period chased with every load on
LONGEST       = 9e-9      # no corner's strobe path is slower than this

MISFIT      = 2e-12       # largest gap between a check code and its delay from the levels

# Bench model's run
MODEL_LEAD    = 4         # periods at code 0 before the first level
MODEL_LEVELS  = [0, 20, 40, 80, 120, 160]
PILOT_STEP    = "40p"     # its pilot only places the switching and the noise, and the switching is checked

MAX_STEP    = "10p"
RELTOL      = 1e-3
LOAD        = "pins"

DECK        = "benches/strobe.sp"
PINS        = "benches/strobe_pins.sp"


class MeasurementError(ValueError):
    pass


@dataclass
class Settings:
    corner: str
    load: str = LOAD
    max_step: str = MAX_STEP
    reltol: float = RELTOL
    solver: str = "klu"
    rail: tuple = None      # filtered strobe rail: res_generic_po length and MOS capacitor count


@dataclass
class Strobe:
    """Strobe path timing at one corner, all times in seconds."""

    corner: str
    delay_even_s: np.ndarray
    delay_odd_s: np.ndarray
    duty_s: float | None
    ps_per_mv: float | None
    jitter_s: float
    drift_s: float | None
    idle_edges: int | None
    deser_delay_s: float = 0.0
    figures: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasurementError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")

    # ngspice can print a few points at one time when it cuts its step near a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def merged(rise, fall):
    """Crossings of both directions in time order."""
    return np.sort(np.concatenate([np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)]))


def paired(sources, expected, edges, window=PERIOD / 3):
    """The edge that each source edge causes, found within window of its expected delay.

    Every source edge must find exactly one edge, so a lost, doubled or swapped edge fails.
    """
    sources = np.asarray(sources, dtype=float)
    expected = np.broadcast_to(np.asarray(expected, dtype=float), sources.shape)
    edges = np.asarray(edges, dtype=float)
    found = []
    for source, delay in zip(sources, expected):
        near = edges[np.abs(edges - source - delay) < window]
        if near.size != 1:
            raise MeasurementError(f"the source edge at {source * 1e9:.3f} ns has {near.size} edges near "
                                   f"{(source + delay) * 1e9:.3f} ns")
        found.append(near[0])
    return np.array(found) - sources


def chase(start, node_edges):
    """Follow one edge along the line: its time at each node after start, and the time it got there.

    Each node switches once per edge within half a period of the node before it, so the first crossing
    after the edge left the previous node is the same edge.
    """
    moment = start
    found = []
    for edges in node_edges:
        edges = np.asarray(edges, dtype=float)
        later = edges[edges > moment]
        if later.size == 0:
            raise MeasurementError("the run ended before its edge left the delay line")
        if later[0] - moment > PERIOD / 2:
            raise MeasurementError(f"an edge took {(later[0] - moment) * 1e12:.0f} ps from one node to the next")
        moment = later[0]
        found.append(moment - start)
    return np.array(found), moment


def divider_start(release, clock_rises, deser_rises):
    """Which clk_odd rise after the divider release the first deser_clk rise follows (1 is the first).

    deser_clk must not rise while the divider is held, and must follow a clk_odd rise within half a period.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    deser_rises = np.asarray(deser_rises, dtype=float)
    if np.any(deser_rises < release):
        raise MeasurementError("deser_clk rose while the divider was held in reset")
    later = deser_rises[deser_rises > release]
    if later.size == 0:
        raise MeasurementError("deser_clk never rose after the divider release")
    before = clock_rises[(clock_rises > release) & (clock_rises < later[0])]
    if before.size == 0 or later[0] - before[-1] > PERIOD / 2:
        raise MeasurementError("the first deser_clk rise follows no clk_odd rise")
    return int(before.size)


def count_between(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasurementError("the idle window is empty")
    return int(np.count_nonzero((edges > start) & (edges < stop)))


# ------------------------------------------------------------------------------
# Code switching
# ------------------------------------------------------------------------------

def loads_on(code, node):
    """Loads switched on at one inner node at a code.

    Bit k loads cell k mod 20 in slot k div 20, and every slot puts half its load on each inner node of
    its cell. Nodes are counted along the line, two to a cell.
    """
    cell = node // 2
    return sum(1 for slot in range(SLOTS) if CELLS * slot + cell < code)


def bit_nodes(bit):
    """The two inner nodes that code bit loads, first then second."""
    cell = bit % CELLS
    return 2 * cell, 2 * cell + 1


def arrivals(code, empty, full):
    """Rising and falling arrival at every inner node at a code, taken linear in the loads on each node."""
    empty = np.asarray(empty, dtype=float)
    full = np.asarray(full, dtype=float)
    if empty.shape != (NODES, 2) or full.shape != (NODES, 2):
        raise MeasurementError("arrivals need a rising and falling time at every inner node")
    own = np.diff(np.vstack([np.zeros(2), empty]), axis=0)
    extra = np.diff(np.vstack([np.zeros(2), full]), axis=0) - own
    weight = np.array([loads_on(code, node) / SLOTS for node in range(NODES)])
    return np.cumsum(own + weight[:, None] * extra, axis=0)


def switch_times(empty, full, rises, codes):
    """Time to switch on each code bit, halfway through the quiet gap at its own cell.

    rises holds the DQS rise of each period and codes the code that the period must see whole. A bit that
    turns on between periods j-1 and j switches after the falling edge of period j-1 has left the second
    node of its cell and before the rising edge of period j reaches the first. Bits never turn off.
    Returns one time per bit, None for a bit that stays off and 0 for one on from the start.
    """
    codes = list(codes)
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasurementError("the code sequence must not fall")
    times = []
    for bit in range(CODE_BITS):
        turned = [index for index, code in enumerate(codes) if code > bit]
        if not turned:
            times.append(None)
            continue
        index = turned[0]
        if index == 0:
            times.append(0.0)
            continue
        first, second = bit_nodes(bit)
        fall = rises[index - 1] + PERIOD / 2 + arrivals(codes[index - 1], empty, full)[second, 1]
        rise = rises[index] + arrivals(codes[index], empty, full)[first, 0]
        if rise - fall < 2 * GUARD + CODE_EDGE:
            raise MeasurementError(f"code bit {bit} finds no quiet gap at its cell")
        times.append((fall + rise - CODE_EDGE) / 2)
    return times


def check_switching(times, node_edges):
    """Every load must switch at least GUARD away from any edge at both nodes of its cell."""
    for bit, moment in enumerate(times):
        if not moment:
            continue
        for node in bit_nodes(bit):
            edges = np.asarray(node_edges[node], dtype=float)
            if edges.size == 0:
                raise MeasurementError(f"no edges at inner node {node}")
            nearest = np.min(np.abs(edges - moment))
            if nearest < GUARD:
                raise MeasurementError(f"code bit {bit} switched {nearest * 1e12:.0f} ps from an edge at "
                                       f"inner node {node}")


# ------------------------------------------------------------------------------
# Delay of every code from the levels
# ------------------------------------------------------------------------------

def every_code(level_delays, level_segments):
    """Delay of all 161 codes from the whole delay and the cell segments at the nine levels.

    Code 20 q + r has r cells at q + 1 loads and the rest at q, so its delay is the level q delay plus the
    change of the first r cell segments from level q to level q + 1. level_delays holds nine delays and
    level_segments nine rows of twenty cell delays.
    """
    level_delays = np.asarray(level_delays, dtype=float)
    level_segments = np.asarray(level_segments, dtype=float)
    if level_delays.shape != (SLOTS + 1,) or level_segments.shape != (SLOTS + 1, CELLS):
        raise MeasurementError("every code needs nine level delays and twenty segments at each")
    if not (np.all(np.isfinite(level_delays)) and np.all(np.isfinite(level_segments))):
        raise MeasurementError("a level delay is not finite")
    delays = []
    for code in range(CODES):
        level, rest = divmod(code, CELLS)
        delay = level_delays[level]
        if rest:
            delay += np.sum(level_segments[level + 1, :rest] - level_segments[level, :rest])
        delays.append(delay)
    return np.array(delays)


def fill_levels(codes, delays, segments):
    """The nine level delays and segments from the levels that were run, linear in the code between them.

    codes must rise from 0 to 160 in whole levels; delays holds one delay and segments one row of twenty
    cell delays for each code.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    segments = np.asarray(segments, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes[0] != 0 or codes[-1] != CODE_BITS:
        raise MeasurementError("the levels must run from code 0 to code 160")
    if np.any(np.diff(codes) <= 0) or np.any(codes % CELLS):
        raise MeasurementError("the levels must rise in whole levels of 20 codes")
    if delays.shape != codes.shape or segments.shape != (codes.size, CELLS):
        raise MeasurementError("every level needs one delay and twenty segments")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(segments))):
        raise MeasurementError("a level delay is not finite")
    full = np.asarray(LEVELS, dtype=float)
    filled = np.column_stack([np.interp(full, codes, segments[:, cell]) for cell in range(CELLS)])
    return np.interp(full, codes, delays), filled


def delay_figures(delays, codes=CODES):
    """Largest step, range and count of steps that are not positive, in ps, from one delay per code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != codes:
        raise MeasurementError(f"expected {codes} delays, got {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("a delay is not finite")
    steps = np.diff(delays) * 1e12
    return {"step_ps": float(steps.max()),
            "range_ps": float((delays[-1] - delays[0]) * 1e12),
            "reversals": int(np.count_nonzero(steps <= 0))}


def worse_figures(even, odd):
    """The worse of both clocks: larger step, smaller range, reversals of both."""
    return {"step_ps": max(even["step_ps"], odd["step_ps"]),
            "range_ps": min(even["range_ps"], odd["range_ps"]),
            "reversals": even["reversals"] + odd["reversals"]}


def worst_duty(duty):
    """Largest duty-cycle error in ps, whatever its sign."""
    duty = np.asarray(duty, dtype=float)
    if duty.size == 0 or not np.all(np.isfinite(duty)):
        raise MeasurementError("no duty-cycle errors to judge")
    return float(np.abs(duty).max() * 1e12)


def jitter(delays, reference):
    """rms deviation of the delays from the quiet delay, in seconds."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)) or not np.isfinite(reference):
        raise MeasurementError("jitter needs two finite delays or more and a finite reference")
    return float(np.sqrt(np.mean((delays - reference) ** 2)))


def energy_per_bit(time, current, start, stop, volts):
    """Supply energy per bit over [start, stop] from a current drawn out of a source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average the supply current")
    charge = -np.trapezoid(current[inside], time[inside])
    return charge * volts / ((stop - start) * BIT_RATE)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def supply_noise(start, stop, seed=NOISE_SEED, origin=None):
    """Seeded VDD noise: equal tones across the band, NOISE_RMS in all, faded in and out over NOISE_RAMP.

    The tones' phases and the sample grid count from origin (start unless given), so two runs with their
    own start and stop see the same noise at equal times after their origins.
    """
    origin = start if origin is None else origin
    generator = np.random.default_rng(seed)
    tones = np.linspace(NOISE_BAND[0], NOISE_BAND[1], NOISE_TONES)
    phases = generator.uniform(0, 2 * np.pi, NOISE_TONES)
    amplitude = NOISE_RMS * np.sqrt(2 / NOISE_TONES)
    first = np.ceil((start - origin) / NOISE_SAMPLE - 1e-6)
    time = np.arange(origin + first * NOISE_SAMPLE, stop + NOISE_SAMPLE / 2, NOISE_SAMPLE)
    value = amplitude * np.sin(2 * np.pi * tones[None, :] * (time[:, None] - origin) + phases[None, :]).sum(axis=1)
    fade = np.clip(np.minimum(time - start, stop - time) / NOISE_RAMP, 0, 1)
    return time, value * (0.5 - 0.5 * np.cos(np.pi * fade))


def strobe_inputs(rises, idle, preamble):
    """PWL points of the DQS_t and DQS_c driver inputs, 0 and 1 for low and high.

    DQS_t rises at each time in rises and falls half a period later. From idle to preamble both inputs are
    high, so both pads sit at VDDQ; from preamble to the next rise DQS_t is low again.
    """
    events = []
    for rise in rises:
        events += [(rise, 1, 0), (rise + PERIOD / 2, 0, 1)]
    if idle is not None:
        events += [(idle, 1, 1), (preamble, 0, 1)]
    events.sort()
    true_points, complement_points = [(0.0, 0)], [(0.0, 1)]
    for moment, true, complement in events:
        for points, level in ((true_points, true), (complement_points, complement)):
            if points[-1][1] != level:
                points += [(moment - EDGE / 2, points[-1][1]), (moment + EDGE / 2, level)]
    return true_points, complement_points


def pwl_text(points, scale):
    return " ".join(f"{moment:.7e} {value * scale:.6g}" for moment, value in points)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def line_nodes():
    """Taps and inner nodes in the order an edge meets them, dqs_clk first and dqs_late last."""
    names = []
    for cell in range(CELLS):
        names.append("dqs_clk" if cell == 0 else f"xline.tap{cell}")
        names += [f"xline.xcell{cell}.first", f"xline.xcell{cell}.second"]
    return names + ["dqs_late"]


def inner_index(node):
    """Position of inner node (two to a cell) in line_nodes()."""
    return 3 * (node // 2) + 1 + node % 2


def tap_index(cell):
    """Position of the input tap of a cell (20 for dqs_late) in line_nodes()."""
    return 3 * cell if cell < CELLS else 3 * CELLS


@dataclass
class Case:
    name: str
    rises: list
    switching: list
    stop: float
    idle: float = None
    preamble: float = None
    supply: list = None
    kelvin: float = 0.0
    release: float = RELEASE


def case_file(case, settings, volts):
    """The include that holds what varies: supplies, DQS inputs, code bits, reset, options and the run."""
    quiet = volts if case.supply is None else None
    supply = f"{quiet:.6g}" if quiet is not None else f"PWL({pwl_text(case.supply, 1.0)})"
    true_points, complement_points = strobe_inputs(case.rises, case.idle, case.preamble)
    volts_q = spice.supply_q(settings.corner)
    lines = ["* supplies: receiver blocks apart for their energy, DRAM and termination on VDDQ"]
    if settings.rail:
        length, count = settings.rail
        lines += [f"Vrail vsupply 0 {supply}",
                  f"XRrail vsupply vrail sky130_fd_pr__res_generic_po W=40 L={length:g} m=1",
                  f"XCrail 0 vrail 0 0 sky130_fd_pr__nfet_01v8 W=10 L=10 m={count:d}"]
        lines += [f"V{name[1:]} {name} vrail 0" for name in ("vrx", "vline", "vbuf")]
        lines += [f"V{name[1:]} {name} 0 {supply}" for name in ("vload", "vbias")]
    else:
        lines += [f"V{name[1:]} {name} 0 {supply}" for name in ("vrx", "vline", "vbuf", "vload", "vbias")]
    lines += [f"Vddq vddq 0 {volts_q:.6g}", "",
              "* DQS driver inputs",
              f"Vdqs_t dqs_t_src 0 PWL({pwl_text(true_points, volts_q)})",
              f"Vdqs_c dqs_c_src 0 PWL({pwl_text(complement_points, volts_q)})", "",
              "* slicer inputs at the summer output common mode",
              "Vslicer_p slicer_p 0 1.21",
              "Vslicer_n slicer_n 0 1.19", "",
              "* divider reset released after the first strobe periods",
              f"Vreset reset_src 0 PWL(0 {volts:.6g} {case.release:.4e} {volts:.6g} {case.release + CODE_EDGE:.4e} 0)",
              "Rreset reset_src div_reset 1k", "",
              "* thermometer code"]
    for bit, moment in enumerate(case.switching):
        if moment is None:
            lines.append(f"Vcode{bit} code_src{bit} 0 0")
        elif moment <= 0:
            lines.append(f"Vcode{bit} code_src{bit} 0 {volts:.6g}")
        else:
            lines.append(f"Vcode{bit} code_src{bit} 0 PWL(0 0 {moment:.7e} 0 {moment + CODE_EDGE:.7e} {volts:.6g})")
        lines.append(f"Rcode{bit} code_src{bit} code{bit} 1k")

    options = ".option klu" if settings.solver == "klu" else ".option sparse"
    probes = " ".join(f"v({node})" for node in line_nodes())
    lines += ["", f"{options} reltol={settings.reltol:g}",
              f".tran {settings.max_step} {case.stop:.5e} 0 {settings.max_step}",
              ".control", "set num_threads=1"]
    if case.kelvin:
        lines.append(f"option temp={case.kelvin:.4g}")
    lines += ["run",
              f"wrdata {case.name}.txt v(clk_even) v(clk_odd) i(vrx) i(vline) i(vbuf) {probes} v(deser_clk)",
              ".endc", ""]
    return "\n".join(lines)


# Estimated wire of the levels on the strobe bench's nets: (subcircuit, net, count). Each PINS load stands
# for one RX_PHASE, so its clock and deser clock wires come with it.
WIRES = {
    "clk_even":  [("arox_lane", "clk_even", 1), ("rx_phase", "clk", 1)],
    "clk_odd":   [("arox_lane", "clk_odd", 1), ("rx_phase", "clk", 1)],
    "deser_clk": [("arox_lane", "deser_clk", 1), ("rx_phase", "deser_clk", 2)],
    "dqs_late":  [("arox_lane", "dqs_late", 1)],
    "nbias_dqs": [("arox_lane", "nbias_dqs", 1)],
}
WIRE_LEVELS = ["spice/rx_phase.spice", "spice/arox_lane.spice"]


def clock_loads(wires):
    """Include lines of the cells, the drawn quartet's clock wire as quartet_clk, and the levels' wires on
    a bench's nets, each net mapped to its (subcircuit, net, count) parts as in WIRES."""
    cells = spice.simulated_cells()
    quartet = netlist.read_subcircuits(cells).get("quartet")
    if quartet is None:
        raise MeasurementError("the cell netlist has no quartet, whose clock wire loads the slicer clocks")
    levels = netlist.read_subcircuits([spice.ROOT / path for path in WIRE_LEVELS])
    try:
        found = netlist.wire_lines(levels, wires)
    except ValueError as error:
        raise MeasurementError(f"wire loads of the bench: {error}") from error
    lines = [f'.include "{path}"' for path in cells]
    return lines + [f".param quartet_clk={netlist.net_capacitance(quartet, 'clk'):.4e}"] + found


def setup_file(settings):
    """Models, cells, the delay line and channel, the pin loads, the levels' wires and the drawn quartet's
    clock wire."""
    lines = [f'.include "{spice.model_header(settings.corner)}"'] + clock_loads(WIRES)
    lines += [f'.include "{spice.ROOT / "spice/delay_line.spice"}"',
              f'.include "{spice.ROOT / "bench_models/channel.spice"}"',
              f'.lib "{spice.ROOT / PINS}" {settings.load}']
    return "\n".join(lines) + "\n"


COLUMNS = ["clk_even", "clk_odd", "irx", "iline", "ibuf"] + [f"line{index}" for index in range(3 * CELLS + 1)] + \
          ["deser_clk"]


def read_run(path, stop):
    """The probed waveforms of one run, which must reach its stop time."""
    try:
        table = spice.read_table(path, COLUMNS)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if table["time"].size < 2 or table["time"][-1] < 0.999 * stop:
        raise MeasurementError(f"{path} ends before {stop * 1e9:.2f} ns")
    return table


def simulate(case, settings, folder):
    """Run the bench deck on one case; the table and the crossings of every probed node."""
    volts = spice.supply(settings.corner)
    work = folder / case.name
    work.mkdir(parents=True, exist_ok=True)
    data = work / f"{case.name}.txt"
    if data.exists():
        data.unlink()
    (work / "strobe_setup.spice").write_text(setup_file(settings))
    (work / "strobe_case.spice").write_text(case_file(case, settings, volts))
    spice.run((spice.ROOT / DECK).read_text(), work, "strobe", minutes=30)
    table = read_run(data, case.stop)
    time = table["time"]
    level = volts / 2
    edges = {name: (crossings(time, table[name], level, True), crossings(time, table[name], level, False))
             for name in ("clk_even", "clk_odd", "deser_clk")}
    edges["line"] = [merged(crossings(time, table[f"line{index}"], level, True),
                            crossings(time, table[f"line{index}"], level, False))
                     for index in range(3 * CELLS + 1)]
    edges["rx_rise"] = crossings(time, table["line0"], level, True)
    edges["rx_fall"] = crossings(time, table["line0"], level, False)
    return table, edges


def along_line(start, line_edges):
    """Arrival of one edge at every node of the line after it left dqs_clk at start."""
    found, _ = chase(start - 1e-15, line_edges)
    return found


def pilot(settings, folder):
    """Arrivals at every inner node with every load off and on, the receiver's latency and both delays."""
    rises = FIRST_RISE + PERIOD * np.arange(PILOT_FULL + 1)
    switching = [PILOT_SWITCH * PERIOD] * CODE_BITS
    stop = rises[-1] + LONGEST + PERIOD / 2
    _, edges = simulate(Case("pilot", list(rises), switching, stop), settings, folder)
    if edges["rx_rise"].size < rises.size or edges["rx_fall"].size < rises.size:
        raise MeasurementError("dqs_rx lost a strobe edge in the pilot run")

    # The pilot starts at rest, so the n-th receiver edge belongs to the n-th DQS edge.
    found = {"latency": edges["rx_rise"][PILOT_EMPTY] - rises[PILOT_EMPTY]}
    if not 0 < found["latency"] < LONGEST:
        raise MeasurementError(f"dqs_rx latency of {found['latency'] * 1e12:.0f} ps")
    inner = [inner_index(node) for node in range(NODES)]
    for name, period in (("empty", PILOT_EMPTY), ("full", PILOT_FULL)):
        rise_start = edges["rx_rise"][period]
        fall_start = edges["rx_fall"][period]
        rise = along_line(rise_start, edges["line"])
        fall = along_line(fall_start, edges["line"])
        found[name] = np.column_stack([rise_start - rises[period] + rise[inner],
                                       fall_start - rises[period] - PERIOD / 2 + fall[inner]])
        for clock, start, chain in (("even", rise_start, rise), ("odd", fall_start, fall)):
            later = edges[f"clk_{clock}"][0]
            later = later[later > start + chain[-1]]
            if later.size == 0 or later[0] - start - chain[-1] > PERIOD / 2:
                raise MeasurementError(f"clk_{clock} did not follow the pilot edge")
            source = rises[period] + (0 if clock == "even" else PERIOD / 2)
            found[f"{clock}_{name}"] = later[0] - source
    return found


def expected(code, found, clock="even"):
    """Delay of a code to one clock, taken linear between code 0 and code 160."""
    start, end = found[f"{clock}_empty"], found[f"{clock}_full"]
    return start + (end - start) * np.asarray(code, dtype=float) / CODE_BITS


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def schedule(found):
    """Every DQS rise of the main run and the times that mark its sections."""
    first = list(FIRST_RISE + PERIOD * np.arange(LEAD + HOLD * len(SEQUENCE)))
    codes = [0] * LEAD + [code for code in SEQUENCE for _ in range(HOLD)]
    idle = first[-1] + PERIOD
    longest = found["even_full"] + PERIOD

    # The noise waits until the last level's edges have left the path, and the
    # pads then idle under noise for NOISE_IDLE periods.
    noise_start = first[-1] + PERIOD / 2 + found["odd_full"] + PERIOD / 4
    idle_periods = max(IDLE_PERIODS, int(np.ceil((noise_start + NOISE_RAMP - idle) / PERIOD)) + NOISE_IDLE)
    preamble = idle + idle_periods * PERIOD

    # noise until the last judged edge has left the path, then the supply steps down
    second = []
    moment = preamble + PERIOD
    noise_end = moment + (NOISE_SKIP + NOISE_EDGES - 1) * PERIOD + longest
    step_done = noise_end + STEP_RAMP + STEP_SETTLE
    while len(second) < NOISE_SKIP + NOISE_EDGES or moment < step_done or \
            len([rise for rise in second if rise >= step_done]) < STEP_PERIODS:
        second.append(moment)
        moment += PERIOD
    stepped = [rise for rise in second if rise >= step_done][:STEP_PERIODS]
    stop = stepped[-1] + longest
    return {"first": first, "codes": codes, "second": second, "idle": idle, "preamble": preamble,
            "noise_start": noise_start, "noise_end": noise_end, "step_start": noise_end, "stepped": stepped, "stop": stop}


def supply_points(plan, volts):
    """Nominal VDD, the seeded noise from the idle strobe on, then a step down by SUPPLY_DROP."""
    time, noise = supply_noise(plan["noise_start"], plan["noise_end"])
    points = [(0.0, volts)] + [(moment, volts + value) for moment, value in zip(time, noise)]
    points += [(plan["step_start"] + STEP_RAMP, volts - SUPPLY_DROP), (plan["stop"] + PERIOD, volts - SUPPLY_DROP)]
    return points


def characterise(corner, folder, settings=None):
    """Delay of every code to both clocks, duty, supply sensitivity, jitter, drift and idle edges."""
    settings = settings or Settings(corner)
    volts = spice.supply(corner)
    found = pilot(settings, folder)
    plan = schedule(found)

    # main run: code levels and checks, idle strobe, noisy burst, supply step
    first, codes = np.array(plan["first"]), plan["codes"]
    switching = switch_times(found["empty"], found["full"], first, codes)
    rises = np.concatenate([first, plan["second"]])
    # The divider reset is released halfway between two clk_odd rises, which clock the divider.
    release = first[LEAD - 2] + found["odd_empty"] + PERIOD
    case = Case("main", list(rises), switching, plan["stop"], plan["idle"], plan["preamble"],
                supply_points(plan, volts), release=release)
    table, edges = simulate(case, settings, folder)
    inner = [edges["line"][inner_index(node)] for node in range(NODES)]
    check_switching(switching, inner)

    rx_rise, rx_fall, even, odd = clock_readings(first, codes, found, edges)
    even_guess = expected(codes, found)
    odd_guess = expected(codes, found, "odd")
    even_fall = paired(first + PERIOD / 2, odd_guess, edges["clk_even"][1])

    level_delays, segments = level_readings(LEVELS, held, rx_rise, rx_fall, even, odd, edges["line"])
    delay_even = every_code(level_delays["even"], segments["even"])
    delay_odd = every_code(level_delays["odd"], segments["odd"])

    # the check codes, simulated directly
    misfit = 0.0
    for code in CHECK_CODES:
        rise_index, fall_index = held(code)
        misfit = max(misfit, abs(even[rise_index] - delay_even[code]), abs(odd[fall_index] - delay_odd[code]))
    if misfit > MISFIT:
        raise MeasurementError(f"a check code is {misfit * 1e12:.1f} ps from its delay built from the levels")

    # duty of clk_even over the directly simulated codes
    duty = np.array([even_fall[held(code)[0]] - even[held(code)[0]] for code in SEQUENCE])

    divider, deser_delay = divider_readings(release, edges)

    # idle strobe: no clock edge while both pads sit at VDDQ
    second = np.array(plan["second"])
    quiet_start = first[-1] + PERIOD / 2 + odd_guess[-1] + PERIOD / 4
    quiet_stop = second[0] + even_guess[-1] - PERIOD / 4
    idle_edges = sum(count_between(edges[clock][direction], quiet_start, quiet_stop)
                     for clock in ("clk_even", "clk_odd") for direction in (0, 1))

    # noisy burst against the quiet delay of code 160
    reference = even[held(CODE_BITS)[0]]
    judged = second[NOISE_SKIP:NOISE_SKIP + NOISE_EDGES]
    noisy = paired(judged, reference, edges["clk_even"][0])
    spread = jitter(noisy, reference)

    # supply step
    stepped = np.array(plan["stepped"])
    lowered = paired(stepped, reference, edges["clk_even"][0])
    ps_per_mv = float((lowered.mean() - reference) * 1e12 / (SUPPLY_DROP * 1e3))

    # energy over the period of the mid code
    start = first[held(MID_CODE)[0]]
    energy = {name: energy_per_bit(table["time"], table[column], start, start + PERIOD, volts) * 1e12
              for name, column in (("rx", "irx"), ("line", "iline"), ("buffer", "ibuf"))}

    # drift run: lower supply and warmer, every load on
    drift_rises = FIRST_RISE + PERIOD * np.arange(LEAD)
    drift_case = Case("drift", list(drift_rises), [0.0] * CODE_BITS,
                      drift_rises[-1] + found["even_full"] + PERIOD,
                      supply=[(0.0, volts - SUPPLY_DROP), (1.0, volts - SUPPLY_DROP)],
                      kelvin=spice_temperature(corner) + DRIFT_KELVIN)
    _, drift_edges = simulate(drift_case, settings, folder)
    drifted = paired(drift_rises[-2:], reference, drift_edges["clk_even"][0])
    drift = float(drifted.mean() - reference)

    figures = {"even": delay_figures(delay_even), "odd": delay_figures(delay_odd)}
    figures.update(worse_figures(figures["even"], figures["odd"]))
    figures.update({"misfit_ps": misfit * 1e12, "energy": energy, "divider_start": divider,
                    "noise_offset_ps": float((noisy.mean() - reference) * 1e12)})
    return Strobe(corner, delay_even, delay_odd, worst_duty(duty) * 1e-12, ps_per_mv, spread, drift,
                  idle_edges, deser_delay, figures)


# ------------------------------------------------------------------------------
# Bench model's run
# ------------------------------------------------------------------------------

def model_schedule(found, levels=MODEL_LEVELS, lead=MODEL_LEAD):
    """DQS rises, code sequence and noise of the run that bench model reads.

    The levels run first, and the noisy burst follows at code 160 once the last level's clk_even edge has
    left the path. The judged edges see the same noise at the same time after their first edge as in the
    dqs bench's own run, so both benches give one jitter figure.
    """
    first = list(FIRST_RISE + PERIOD * np.arange(lead + HOLD * len(levels)))
    codes = [0] * lead + [code for code in levels for _ in range(HOLD)]
    noise_start = first[-1] + found["even_full"] + PERIOD / 4

    # The first judged rise follows a fall that entered dqs_rx under the full noise.
    earliest = noise_start + NOISE_RAMP + PERIOD / 2 - found["latency"]
    skip = max(1, int(np.ceil((earliest - first[-1]) / PERIOD - 1e-9)))
    second = list(first[-1] + PERIOD * np.arange(1, skip + NOISE_EDGES))
    judged = second[skip - 1:]

    bench = schedule(found)
    origin = judged[0] - (bench["second"][NOISE_SKIP] - bench["noise_start"])
    return {"first": first, "codes": codes, "second": second, "judged": judged, "noise_start": noise_start,
            "noise_origin": origin, "noise_end": judged[-1] + found["even_full"] + PERIOD,
            "stop": judged[-1] + found["even_full"] + PERIOD / 4}


def model_supply(plan, volts):
    """Nominal VDD, then the seeded noise of the burst."""
    time, noise = supply_noise(plan["noise_start"], plan["noise_end"], origin=plan["noise_origin"])
    return [(0.0, volts)] + [(moment, volts + value) for moment, value in zip(time, noise)]


def model_strobe(corner, folder, settings=None):
    """Delay of every code to both clocks, the deser clock's lag and the jitter under supply noise.

    This is the part of characterise() that bench model reads, from fewer levels and without the check
    codes, idle strobe, supply step and drift run. Duty, energy, drift and idle edges are left as None.
    """
    settings = settings or Settings(corner)
    volts = spice.supply(corner)
    found = pilot(replace(settings, max_step=PILOT_STEP), folder)
    plan = model_schedule(found)
    first = np.array(plan["first"])
    switching = switch_times(found["empty"], found["full"], first, plan["codes"])
    release = first[MODEL_LEAD - 2] + found["odd_empty"] + PERIOD
    case = Case("model", list(first) + plan["second"], switching, plan["stop"], supply=model_supply(plan, volts),
                release=release)
    _, edges = simulate(case, settings, folder)
    return model_figures(corner, found, plan, switching, release, edges)


def model_figures(corner, found, plan, switching, release, edges):
    """The figures of model_strobe() from the edges of its run."""
    inner = [edges["line"][inner_index(node)] for node in range(NODES)]
    check_switching(switching, inner)

    rx_rise, rx_fall, even, odd = clock_readings(np.array(plan["first"]), plan["codes"], found, edges)

    def periods(code):
        return held(code, MODEL_LEVELS, MODEL_LEAD)

    # every code from the levels
    level_delays, segments = level_readings(MODEL_LEVELS, periods, rx_rise, rx_fall, even, odd, edges["line"])
    delay_even = every_code(*fill_levels(MODEL_LEVELS, level_delays["even"], segments["even"]))
    delay_odd = every_code(*fill_levels(MODEL_LEVELS, level_delays["odd"], segments["odd"]))

    divider, deser_delay = divider_readings(release, edges)

    # noisy burst against the quiet delay of code 160
    reference = even[periods(CODE_BITS)[0]]
    noisy = paired(np.array(plan["judged"]), reference, edges["clk_even"][0])
    figures = {"divider_start": divider, "noise_offset_ps": float((noisy.mean() - reference) * 1e12)}
    return Strobe(corner, delay_even, delay_odd, None, None, jitter(noisy, reference), None, None, deser_delay,
                  figures)


def clock_readings(first, codes, found, edges):
    """Each DQS edge's receiver edge, as a time, and each clock edge's delay from its DQS edge."""
    latency = found["latency"]
    rx_rise = paired(first, latency, edges["rx_rise"]) + first
    rx_fall = paired(first + PERIOD / 2, latency, edges["rx_fall"]) + first + PERIOD / 2
    even = paired(first, expected(codes, found), edges["clk_even"][0])
    odd = paired(first + PERIOD / 2, expected(codes, found, "odd"), edges["clk_odd"][0])
    return rx_rise, rx_fall, even, odd


def divider_readings(release, edges):
    """Divider start, which must be the second clk_odd rise after the release, and the deser clock's lag."""
    divider = divider_start(release + CODE_EDGE / 2, edges["clk_odd"][0], edges["deser_clk"][0])
    if divider != 2:
        raise MeasurementError(f"deser_clk first rose after clk_odd rise {divider} of the divider release")
    return divider, deser_lag(edges["clk_odd"][0], edges["deser_clk"][0], release)


def level_readings(levels, periods, rx_rise, rx_fall, even, odd, line_edges):
    """Delay to each clock and the twenty cell segments of each level, read on the periods that
    periods(code) names: clk_even on a rise, clk_odd on a fall."""
    taps = [tap_index(cell) for cell in range(CELLS + 1)]
    segments = {"even": [], "odd": []}
    level_delays = {"even": [], "odd": []}
    for level in levels:
        rise_index, fall_index = periods(level)
        for name, start in (("even", rx_rise[rise_index]), ("odd", rx_fall[fall_index])):
            arrival = along_line(start, line_edges)[taps]
            segments[name].append(np.diff(arrival))
        level_delays["even"].append(even[rise_index])
        level_delays["odd"].append(odd[fall_index])
    return level_delays, segments


def deser_lag(clock_rises, deser_rises, release):
    """Median time from each deser_clk rise back to the clk_odd rise before it."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    lags = []
    for rise in np.asarray(deser_rises, dtype=float):
        if rise <= release:
            continue
        before = clock_rises[clock_rises < rise]
        if len(before):
            lags.append(rise - before[-1])
    if not lags:
        raise MeasurementError("no deser_clk rise follows a clk_odd rise after the divider release")
    return float(np.median(lags))


def held(code, sequence=SEQUENCE, lead=LEAD):
    """Periods of a run whose rise and whose fall give the delays of a sequence code."""
    first = lead + HOLD * list(sequence).index(code)
    return first + HOLD - 1, first


def spice_temperature(corner):
    from . import corners
    return corners.setting(corner)["temp"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="strobe path bench")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--load", default=LOAD, choices=["pins", "full"])
    parser.add_argument("--max-step", default=MAX_STEP)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--solver", default="klu", choices=["klu", "sparse"])
    parser.add_argument("--rail", nargs=2, type=float, metavar=("LENGTH_UM", "CAPACITORS"),
                        help="feed the strobe path through a res_generic_po of W=40 um and this length, "
                             "decoupled by this many 10 x 10 um nfet capacitors")
    parser.add_argument("--name", default="")
    arguments = parser.parse_args(argv)
    rail = (arguments.rail[0], int(arguments.rail[1])) if arguments.rail else None
    settings = Settings(arguments.corner, arguments.load, arguments.max_step, arguments.reltol, arguments.solver,
                        rail)
    folder = spice.work_folder(f"dqs/{arguments.corner}{arguments.name}")

    strobe = characterise(arguments.corner, folder, settings)
    table = "".join(f"{code} {even * 1e12:.2f} {odd * 1e12:.2f}\n"
                    for code, (even, odd) in enumerate(zip(strobe.delay_even_s, strobe.delay_odd_s)))
    (folder / "delays.txt").write_text(table)
    figures = strobe.figures
    print(f"corner = {arguments.corner}")
    print(f"step_ps = {figures['step_ps']:.2f}")
    print(f"range_ps = {figures['range_ps']:.1f}")
    print(f"reversals = {figures['reversals']}")
    print(f"duty_ps = {strobe.duty_s * 1e12:.2f}")
    print(f"ps_per_mv = {strobe.ps_per_mv:.3f}")
    print(f"jitter_ps = {strobe.jitter_s * 1e12:.2f}")
    print(f"drift_ps = {strobe.drift_s * 1e12:.1f}")
    print(f"idle_edges = {strobe.idle_edges}")
    print(f"misfit_ps = {figures['misfit_ps']:.2f}")
    print(f"divider_start = {figures['divider_start']}")
    print(f"deser_delay_ps = {strobe.deser_delay_s * 1e12:.1f}")
    print(f"even_min_ps = {strobe.delay_even_s.min() * 1e12:.1f}")
    print(f"even_max_ps = {strobe.delay_even_s.max() * 1e12:.1f}")
    print(f"odd_min_ps = {strobe.delay_odd_s.min() * 1e12:.1f}")
    print(f"odd_max_ps = {strobe.delay_odd_s.max() * 1e12:.1f}")
    for name in ("rx", "line", "buffer"):
        print(f"{name}_pj = {figures['energy'][name]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"dqs bench failed: {error}", file=sys.stderr)
        sys.exit(1)

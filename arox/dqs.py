# ==============================================================================
# dqs.py : DQS receiver, delay line and clock buffer bench
# ==============================================================================

import sys

import numpy as np

from . import spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

PERIOD      = 1.25e-9     # DQS at 800 MHz
BIT_RATE    = 1.6e9
CODES       = 161
CODE_BITS   = 160
CELLS       = 20
NODES       = 2 * CELLS
SLOTS       = 8
LEAD        = 6           # periods left for the line to settle after power-up
DQS_HIGH    = 1.42        # pad levels after the channel, common mode 1.27 V
DQS_LOW     = 1.12
DQS_EDGE    = 200e-12
SOURCE_OHMS = 24          # 48 ohm line against the 48 ohm termination
PAD_CAP     = "200f"
BIAS_OHMS   = "91.4k"     # 10 uA into the unit diode at tt
PHASE_LOAD  = "95f"       # five StrongARM clocks, sel_mux and deser4
DESER_LOAD  = "30f"       # two deser4 clock inputs
CODE_EDGE   = 50e-12
GUARD       = 100e-12     # least time between a load switching and an edge at its cell
MID_CODE    = 80
MAX_STEP    = "10p"       # coarser steps leave a few ps of noise on the delay
PILOT_LEAD  = 4
PILOT_SPAN  = (6.5e-9, 9.5e-9)   # longest delay each pilot waits for, loads off and on


class MeasurementError(ValueError):
    pass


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


def edge_delays(dqs_rise, dqs_fall, clk_rise, clk_fall, first, count):
    """Delay and duty error of DQS periods first .. first+count-1.

    The n-th clk_even rising edge belongs to the n-th rising DQS crossing, because every run starts at rest
    with DQS low and clk_even low.
    """
    dqs_rise, dqs_fall, clk_rise, clk_fall = (np.asarray(array, dtype=float) for array in
                                              (dqs_rise, dqs_fall, clk_rise, clk_fall))
    if count < 1 or dqs_rise.size < first + count + 1 or clk_rise.size < first + count:
        raise MeasurementError(f"need {first + count} DQS periods and clk_even edges, found "
                               f"{dqs_rise.size} and {clk_rise.size}")
    if clk_rise[0] < dqs_rise[0]:
        raise MeasurementError("clk_even rises before the first DQS crossing")
    delays, duty = [], []
    for index in range(first, first + count):
        delay = clk_rise[index] - dqs_rise[index]
        if not 0 < delay < 8 * PERIOD:
            raise MeasurementError(f"delay of DQS period {index} is {delay * 1e12:.1f} ps")
        period = dqs_rise[index + 1] - dqs_rise[index]
        falls = clk_fall[clk_fall > clk_rise[index]]
        if falls.size == 0 or falls[0] - clk_rise[index] > period:
            raise MeasurementError(f"clk_even does not fall within period {index}")
        delays.append(delay)
        duty.append(falls[0] - clk_rise[index] - period / 2)
    return np.array(delays), np.array(duty)


def chase(start, node_edges):
    """Follow one edge along the line: its time at each node after start, and the time it got there.

    Each node switches once per edge within half a period of the node before it, so the first crossing
    after the edge left the previous node is the same edge. This holds even where the first pulses after
    power-up were swallowed, which pairing by count would not survive.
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


def switch_times(empty, full, dqs_rise):
    """Time to switch on each code bit, halfway through the quiet gap at its own cell.

    Bit n must switch after the falling edge of DQS period n has passed the second node of its cell and
    before the rising edge of period n+1 reaches the first, so that period n sees code n exactly. empty
    and full hold the rising and falling arrival at each inner node with every load off and every load
    on; the delay into each node is taken linear in the loads on it.
    """
    empty = np.asarray(empty, dtype=float)
    full = np.asarray(full, dtype=float)
    if empty.shape != (NODES, 2) or full.shape != (NODES, 2):
        raise MeasurementError("arrivals need a rising and falling time at every inner node")
    own = np.diff(np.vstack([np.zeros(2), empty]), axis=0)
    extra = np.diff(np.vstack([np.zeros(2), full]), axis=0) - own
    times = []
    for bit in range(CODE_BITS):
        first, second = bit_nodes(bit)
        weight = np.array([loads_on(bit, index) / SLOTS for index in range(second + 1)])
        arrival = empty[:second + 1] + np.cumsum(weight[:, None] * extra[:second + 1], axis=0)
        rise, fall = arrival[first, 0], arrival[second, 1]
        start = dqs_rise[LEAD + bit]
        times.append(start + (PERIOD / 2 + fall + PERIOD + rise) / 2)

    return clear_of_corners(np.array(times))


def dqs_corners():
    start = PERIOD / 4 - DQS_EDGE / 2
    return start + np.array([0.0, DQS_EDGE, PERIOD / 2, PERIOD / 2 + DQS_EDGE])


def clear_of_corners(times, spacing=20e-12):
    """Move code edges off the corners of the DQS sources.

    ngspice stalls with a time step of 1e-23 s where a code edge falls within a picosecond of a DQS
    corner, so any code edge closer than spacing to one is moved 30 ps later.
    """
    corners = dqs_corners()
    moved = []
    for moment in times:
        for _ in range(4):
            ends = np.array([moment, moment + CODE_EDGE]) % PERIOD
            gaps = np.abs(ends[:, None] - corners[None, :])
            if np.min(np.minimum(gaps, PERIOD - gaps)) >= spacing:
                break
            moment += 30e-12
        moved.append(moment)
    return np.array(moved)


def check_switching(times, node_edges):
    """Every load must switch at least GUARD away from any edge at both nodes of its cell."""
    for bit, moment in enumerate(times):
        for node in bit_nodes(bit):
            edges = np.asarray(node_edges[node], dtype=float)
            if edges.size == 0:
                raise MeasurementError(f"no edges at inner node {node}")
            nearest = np.min(np.abs(edges - moment))
            if nearest < GUARD:
                raise MeasurementError(f"code bit {bit} switched {nearest * 1e12:.0f} ps from an edge at "
                                       f"inner node {node}")


# ------------------------------------------------------------------------------
# Step, range and reversals
# ------------------------------------------------------------------------------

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


def worst_duty(duty):
    """Largest duty-cycle error in ps, whatever its sign."""
    duty = np.asarray(duty, dtype=float)
    if duty.size == 0 or not np.all(np.isfinite(duty)):
        raise MeasurementError("no duty-cycle errors to judge")
    return float(np.abs(duty).max() * 1e12)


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
# Deck
# ------------------------------------------------------------------------------

def nodes():
    return [f"xline.xcell{cell}.{side}" for cell in range(CELLS) for side in ("first", "second")]


def deck(data_file, switching, stop):
    """The DQS path with every code bit switched on at its time in switching (None keeps it off)."""
    lines = ["* DQS path: dqs_rx, DELAY_LINE and clock_buffer",
             spice.includes("spice/delay_line.spice"), ""]

    lines += ["* supplies and bias",
              "Vrx   vrx   0 {vdd}",
              "Vline vline 0 {vdd}",
              "Vbuf  vbuf  0 {vdd}",
              f"Rbias vrx nbias {BIAS_OHMS}",
              "Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
              "nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0", ""]

    # rising crossings a quarter period into each period
    delay = PERIOD / 4 - DQS_EDGE / 2
    width = PERIOD / 2 - DQS_EDGE
    lines += ["* DQS through the pad source impedance",
              f"Vdqsp srcp 0 pulse({DQS_LOW} {DQS_HIGH} {delay:.4e} {DQS_EDGE:.4e} {DQS_EDGE:.4e} "
              f"{width:.4e} {PERIOD:.4e})",
              f"Vdqsn srcn 0 pulse({DQS_HIGH} {DQS_LOW} {delay:.4e} {DQS_EDGE:.4e} {DQS_EDGE:.4e} "
              f"{width:.4e} {PERIOD:.4e})",
              f"Rsrcp srcp padp {SOURCE_OHMS}",
              f"Rsrcn srcn padn {SOURCE_OHMS}",
              f"Cpadp padp 0 {PAD_CAP}",
              f"Cpadn padn 0 {PAD_CAP}", ""]

    lines.append("* thermometer code")
    for bit in range(CODE_BITS):
        moment = None if switching is None else switching[bit]
        if moment is None:
            lines.append(f"Vcode{bit} cs{bit} 0 0")
        elif moment <= 0:
            lines.append(f"Vcode{bit} cs{bit} 0 {{vdd}}")
        else:
            lines.append(f"Vcode{bit} cs{bit} 0 pwl(0 0 {moment:.7e} 0 {moment + CODE_EDGE:.7e} {{vdd}})")
        lines.append(f"Rcode{bit} cs{bit} code{bit} 1k")
    lines.append("")

    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines += ["* DQS path with its loads",
              "Xrx vrx 0 padp padn nbias rxout dqs_rx",
              f"Xline vline 0 rxout lineout {codes} DELAY_LINE",
              "Xbuf vbuf 0 lineout clk_even clk_odd deser_clk clock_buffer",
              f"Cload_even clk_even 0 {PHASE_LOAD}",
              f"Cload_odd  clk_odd  0 {PHASE_LOAD}",
              f"Cload_deser deser_clk 0 {DESER_LOAD}", ""]

    probes = " ".join(f"v({node})" for node in nodes())
    lines += [f".tran {MAX_STEP} {stop:.5e} 0 {MAX_STEP}",
              ".control",
              "set num_threads=1",
              "run",
              f"wrdata {data_file} v(padp,padn) v(clk_even) i(vrx) i(vline) i(vbuf) {probes}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


COLUMNS = ["dqs", "clk", "irx", "iline", "ibuf"] + [f"node{index}" for index in range(NODES)]


def simulate(folder, name, switching, stop, volts):
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    spice.run(deck(data.name, switching, stop), folder, name, minutes=30)
    table = spice.read_table(data, COLUMNS)
    time = table["time"]
    edges = {"dqs_rise": crossings(time, table["dqs"], 0.0, True),
             "dqs_fall": crossings(time, table["dqs"], 0.0, False),
             "clk_rise": crossings(time, table["clk"], volts / 2, True),
             "clk_fall": crossings(time, table["clk"], volts / 2, False)}
    edges["nodes"] = [merged(crossings(time, table[f"node{index}"], volts / 2, True),
                             crossings(time, table[f"node{index}"], volts / 2, False)) for index in range(NODES)]
    return table, edges


def pilot(folder, name, switching, span, volts):
    """Arrival at every inner node, and the whole delay, at one fixed code."""
    _, edges = simulate(folder, name, switching, (PILOT_LEAD + 1) * PERIOD + span, volts)
    if edges["dqs_rise"].size <= PILOT_LEAD:
        raise MeasurementError("the pilot run holds too few DQS periods")
    start = edges["dqs_rise"][PILOT_LEAD]
    rise, last = chase(start, edges["nodes"])
    fall, _ = chase(edges["dqs_fall"][edges["dqs_fall"] > start][0], edges["nodes"])
    later = edges["clk_rise"][edges["clk_rise"] > last]
    if later.size == 0:
        raise MeasurementError("clk_even did not follow the pilot edge")
    return np.column_stack([rise, fall]), later[0] - start, edges["dqs_rise"][0] - PERIOD / 4


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner_name()
    volts = spice.supply()
    folder = spice.work_folder(f"dqs/{corner}")

    # pilots with every load off and on set the switching times of the sweep
    empty, _, offset = pilot(folder, "empty", None, PILOT_SPAN[0], volts)
    full, longest, _ = pilot(folder, "full", [0.0] * CODE_BITS, PILOT_SPAN[1], volts)
    dqs_rise = offset + PERIOD / 4 + PERIOD * np.arange(LEAD + CODES + 1)
    switching = switch_times(empty, full, dqs_rise)

    # Runt pulses after power-up can hide one period from the full-load pilot, so the sweep runs on
    # for two more periods.
    stop = dqs_rise[LEAD + CODES] + longest + 2.5 * PERIOD
    table, edges = simulate(folder, "sweep", list(switching), stop, volts)
    check_switching(switching, edges["nodes"])
    delays, duty = edge_delays(edges["dqs_rise"], edges["dqs_fall"], edges["clk_rise"], edges["clk_fall"],
                               LEAD, CODES)
    figures = delay_figures(delays)

    # supply energy over the period of the mid code
    start = dqs_rise[LEAD + MID_CODE]
    energy = {name: energy_per_bit(table["time"], table[column], start, start + PERIOD, volts) * 1e12
              for name, column in (("rx", "irx"), ("line", "iline"), ("buffer", "ibuf"))}

    (folder / "delays.txt").write_text("".join(f"{code} {delay * 1e12:.2f} {error * 1e12:.2f}\n"
                                               for code, (delay, error) in enumerate(zip(delays, duty))))
    print(f"corner = {corner}")
    print(f"step_ps = {figures['step_ps']:.2f}")
    print(f"range_ps = {figures['range_ps']:.1f}")
    print(f"reversals = {figures['reversals']}")
    print(f"duty_ps = {worst_duty(duty):.2f}")
    print(f"delay_min_ps = {delays.min() * 1e12:.1f}")
    print(f"delay_max_ps = {delays.max() * 1e12:.1f}")
    print(f"rx_pj = {energy['rx']:.3f}")
    print(f"line_pj = {energy['line']:.3f}")
    print(f"buffer_pj = {energy['buffer']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"dqs bench failed: {error}", file=sys.stderr)
        sys.exit(1)

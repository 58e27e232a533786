# ==============================================================================
# decision.py : two-phase decision bench over every three-bit pattern
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from . import spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

UI           = 625e-12   # s
EDGE         = 60e-12    # s, clock source edges
DATA_EDGE    = 80e-12    # s, input source edges
CLOCK_OHMS   = 200
INPUT_OHMS   = 100
INPUT_CM     = 1.2       # V
STEP         = 2.3e-3    # V, nominal DAC step at the summer input
TARGETS      = {"00": -0.060, "01": -0.020, "10": 0.020, "11": 0.060}
PREAMBLE     = (1, 0, 0, 1)
TRAILER      = 3
START        = 1.5e-9    # s, first even clock edge
DATA_LEAD    = 100e-12   # s, sampling instant after the clock source edge
READ_AT      = 1.8       # UI after the sampling edge, inside the closed window
READABLE     = 0.25      # fraction of VDD from either rail that still reads
BUDGET_SKEW  = 50e-12    # s, edge-spacing error allowed in the loop budget
SWEEP        = 0.2       # V, threshold sweep on each side of zero
SWEEP_STEP   = 2e-3      # V, the summers' transfer is smooth across a step
PATTERN_STEP = 15e-12    # s, maximum step of the pattern run
SLICER_STEP  = 5e-12     # s, maximum step of the slicer runs
SLICER_INPUT = 0.02      # V, differential
SLICER_SMALL = 0.002     # V, differential, alternating inputs that hysteresis would swallow
SLICER_CM    = (1.0, 1.35)
BIAS_LENGTH  = 91        # um of res_high_po_0p35, about 10 uA into the nbias diode at tt
IREF_LENGTH  = 106       # um, about 10 uA into each DAC reference at tt

PHASES = ("even", "odd")
SLICERS = ("00", "01", "10", "11")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def code(threshold):
    """Sign and magnitude of the DAC code nearest a threshold. Sign low raises the threshold."""
    magnitude = int(round(abs(threshold) / STEP))
    if magnitude > 255:
        raise BenchError(f"threshold {threshold * 1e3:.1f} mV is beyond the DAC")
    return (0 if threshold >= 0 else 1), magnitude


def pattern_sequence():
    """Shortest bit string in which every three-bit pattern ends on an even and on an odd bit.

    The patterns with their parity are the edges of a graph on (last two bits, parity), in which every
    state has two edges in and two out, so one Euler circuit of 16 edges covers them all.
    """
    edges = {(a, b, parity): [0, 1] for a in (0, 1) for b in (0, 1) for parity in (0, 1)}
    stack, circuit = [(0, 0, 0)], []
    while stack:
        state = stack[-1]
        if edges[state]:
            bit = edges[state].pop()
            stack.append((state[1], bit, 1 - state[2]))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [0, 0] + [state[1] for state in circuit[1:]]


def covered(bits, first=0):
    """The (pattern, parity) pairs in a bit string, counting from the bit with index first."""
    return {(tuple(bits[k - 2:k + 1]), k % 2) for k in range(max(first, 2), len(bits))}


def sequence():
    bits = list(PREAMBLE) + pattern_sequence()
    bits += [bits[-1 - index % 2] for index in range(TRAILER)]
    return bits


def levels(bits, threshold, strong):
    """Input of every bit, halfway between its selected threshold and the next one on its own side.

    A bit without two earlier bits gets the strong level, which every slicer decides alike.
    """
    ordered = sorted(threshold.values())
    spacing = (ordered[-1] - ordered[0]) / (len(ordered) - 1)
    values = []
    for k, bit in enumerate(bits):
        if k < 2:
            values.append(strong if bit else -strong)
            continue
        selected = threshold[f"{bits[k - 1]}{bits[k - 2]}"]
        if bit:
            above = [value for value in ordered if value > selected]
            values.append((selected + above[0]) / 2 if above else selected + spacing / 2)
        else:
            below = [value for value in ordered if value < selected]
            values.append((selected + below[-1]) / 2 if below else selected - spacing / 2)
    return values


def r1_cases(bits, threshold):
    """Bits 0,1,1 whose middle bit lies between S_0b and S_1b."""
    found = 0
    for k in range(3, len(bits)):
        if bits[k - 2:k + 1] == [0, 1, 1]:
            b = bits[k - 3]
            low, high = threshold[f"0{b}"], threshold[f"1{b}"]
            sample = levels(bits, threshold, 1.0)[k - 1]
            found += low < sample < high
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def pwl_source(name, node, points):
    """A B source of the same piecewise-linear wave as pwl(points), whose corners are no breakpoints.

    ngspice restarts at first order and a tenth of its step at every breakpoint. The wave must end on a
    flat segment, because pwl(time) carries the last slope on past the last point.
    """
    if len(points) < 2 or points[-1][1] != points[-2][1]:
        raise BenchError(f"source {name} does not end on a flat segment")
    pairs = ", ".join(f"{time:.6e}, {value:.6f}" for time, value in points)
    return f"B{name} {node} vss V=pwl(time, {pairs})"


def clock_points(stop, phase, vdd):
    """Source of one phase clock. The even clock rises at START and the odd clock is its complement."""
    points, time, high = [(0.0, 0.0 if phase == "even" else vdd)], START - EDGE / 2, phase == "even"
    while time < stop:
        low, top = (0.0, vdd) if high else (vdd, 0.0)
        points += [(time, low), (time + EDGE, top)]
        time += UI
        high = not high
    return points


def input_points(values, side, lead=DATA_LEAD):
    points, sign = [], 0.5 if side == "p" else -0.5
    for k, value in enumerate(values):
        centre = START + k * UI + lead
        level = INPUT_CM + sign * value
        points += [(centre - UI / 2 + DATA_EDGE / 2, level), (centre + UI / 2 - DATA_EDGE / 2, level)]
    return [(0.0, points[0][1])] + points


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

BENCH_CELLS = """\
.subckt bench_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_inv
"""


def bias_lines(irefs):
    lines = [f"XRbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 L={BIAS_LENGTH} mult=1 m=1",
             "XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
             "nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"]
    lines += [f"XRiref{name} vdd {name} vss sky130_fd_pr__res_high_po_0p35 L={IREF_LENGTH} mult=1 m=1"
              for name in irefs]
    return lines


def code_nodes(threshold):
    sign, magnitude = code(threshold)
    return ["vdd" if sign else "vss"] + ["vdd" if magnitude >> bit & 1 else "vss" for bit in range(7, -1, -1)]


def clock_driver(name, source, points):
    return [f"V{name} {name}_src vss {pwl(points)}",
            f"R{name} {name}_src {name}_in {CLOCK_OHMS}",
            f"X{name}1 {name}_in {name}_mid vdd vss bench_inv wn=2 wp=4",
            f"X{name}2 {name}_mid {source} vdd vss bench_inv wn=8 wp=16"]


def threshold_deck():
    """Summer and DAC of each slicer code, swept at DC."""
    lines = ["* decision bench, slicer thresholds", spice.includes(), BENCH_CELLS,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += bias_lines([f"iref{name}" for name in SLICERS])
    lines += [f"Vcm cm vss {INPUT_CM}",
              "Vdiff inp inn dc 0",
              "Rcmp cm inp 1e6",
              "Rcmn cm inn 1e6"]
    for name in SLICERS:
        lines += [f"Xsum{name} vdd vss inp inn nbias idac{name}p idac{name}n out{name}p out{name}n summer",
                  f"Xdac{name} vdd vss iref{name} inp inn {' '.join(code_nodes(TARGETS[name]))} idac{name}p idac{name}n thr_dac"]
    columns = " ".join(f"v(out{name}p)-v(out{name}n)" for name in SLICERS)

    # At tt the warm-started Newton fails on about half the sweep points, and each failure costs a
    # fallback of some 200 iterations. Gmin stepping at every point reaches the same solution in about 50.
    lines += [".option klu noopiter", ".control", "set num_threads=1", f"dc vdiff {-SWEEP} {SWEEP + SWEEP_STEP / 2} {SWEEP_STEP}",
              f"wrdata thresholds.txt v(inp)-v(inn) {columns}", ".endc", ".end", ""]
    return "\n".join(lines)


def pattern_deck(values, stop, vdd):
    """Both phases on transistors, clocked in antiphase, with the DAC codes of TARGETS."""
    lines = ["* decision bench, both phases over every three-bit pattern",
             spice.includes("spice/rx_phase.spice"), BENCH_CELLS,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    irefs = [f"iref_{phase}{index}" for phase in PHASES for index in range(5)]
    lines += bias_lines(irefs)
    lines += clock_driver("clk_even", "clk_even", clock_points(stop, "even", vdd))
    lines += clock_driver("clk_odd", "clk_odd", clock_points(stop, "odd", vdd))
    deser = [(0.0, 0.0)]
    time, high = START + UI / 2, True
    while time < stop:
        deser += [(time - EDGE / 2, 0.0 if high else vdd), (time + EDGE / 2, vdd if high else 0.0)]
        time += 4 * UI
        high = not high
    lines += clock_driver("deser_clk", "deser_clk", deser)

    # data corners fall inside the timed decisions, so they are left to the step control
    lines += [pwl_source("inp", "inp_src", input_points(values, "p")),
              pwl_source("inn", "inn_src", input_points(values, "n")),
              f"Rinp inp_src inp {INPUT_OHMS}",
              f"Rinn inn_src inn {INPUT_OHMS}", ""]
    error_code = " ".join(code_nodes(0.0))
    for phase, other in (("even", "odd"), ("odd", "even")):
        codes = " ".join(" ".join(code_nodes(TARGETS[name])) for name in SLICERS)
        iref = " ".join(f"iref_{phase}{index}" for index in range(5))
        words = " ".join(f"{phase}_data{bit}" for bit in range(3, -1, -1))
        errors = " ".join(f"{phase}_err{bit}" for bit in range(3, -1, -1))
        lines += [f"X{phase} vdd vss clk_{phase} deser_clk inp inn nbias {iref}",
                  f"+ {codes}", f"+ {error_code}",
                  f"+ d_{other} d_{phase} {words} {errors} RX_PHASE"]

    # The held decisions need only correct bits, and the loop delay stays within 2 ps of a 5 ps step
    # (doc/attempts/ci_cpu_decision.md), so the step is left to the truncation error up to PATTERN_STEP.
    step = f"{PATTERN_STEP * 1e12:.0f}p"
    lines += ["", ".option klu", ".control", "set num_threads=1", f"tran {step} {stop:.4e} 0 {step}",
              "wrdata pattern.txt v(clk_even) v(clk_odd) v(d_even) v(d_odd)", ".endc", ".end", ""]
    return "\n".join(lines)


def slicer_deck(vdd, cm, amplitude, name):
    """One slicer with its mux as load, input alternating each clock between plus and minus amplitude."""
    half = amplitude / 2
    points_p, points_n, level = [], [], 1
    for cycle in range(6):
        centre = START + 2 * cycle * UI + DATA_LEAD
        for time in (centre - UI + DATA_EDGE / 2, centre + UI - DATA_EDGE / 2):
            points_p.append((time, cm + level * half))
            points_n.append((time, cm - level * half))
        level = -level
    stop = START + 12 * UI
    lines = ["* decision bench, slicer clock to output", spice.includes(), BENCH_CELLS,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += clock_driver("clk", "clk", clock_points(stop, "even", vdd))
    lines += [f"Vinp inp_src vss {pwl([(0.0, points_p[0][1])] + points_p)}",
              f"Vinn inn_src vss {pwl([(0.0, points_n[0][1])] + points_n)}",
              f"Rinp inp_src inp {INPUT_OHMS}", f"Rinn inn_src inn {INPUT_OHMS}",
              "Xslicer vdd vss clk inp inn q qb strongarm",
              "Xload vdd vss clk q vss vss vss vss d dself sel_mux",
              ".option klu", ".control", "set num_threads=1", f"tran 2p {stop:.4e} 0 {SLICER_STEP * 1e12:.0f}p",
              f"wrdata {name}.txt v(clk) v(q)", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated. direction is +1 rising, -1 falling, 0 both."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def threshold_values(table):
    """Input at which each summer's differential output rises through zero."""
    found = {}
    for name in SLICERS:
        rising = crossings(table["input"], table[name], 0.0, +1)
        falling = crossings(table["input"], table[name], 0.0, -1)
        if len(rising) != 1 or len(falling):
            raise BenchError(f"summer {name} output has {len(rising)} rising and {len(falling)} falling zeros")
        found[name] = float(rising[0])
    order = [found[name] for name in SLICERS]
    if any(high <= low for low, high in zip(order, order[1:])):
        raise BenchError("thresholds are not in the order S00 < S01 < S10 < S11: "
                         + ", ".join(f"{value * 1e3:.1f}" for value in order))
    return found


def finite(table, name):
    """The table as read, or BenchError where it has no rows or holds NaN or inf."""
    for column, values in table.items():
        values = np.asarray(values, dtype=float)
        if not values.size:
            raise BenchError(f"{name} has no rows")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name} holds NaN or inf in {column}")
    return table


def read_bit(voltage, vdd):
    """1 or 0 from a held latch output, None where it sits between the rails' readable bands."""
    if voltage is None or not np.isfinite(voltage):
        return None
    if voltage >= (1 - READABLE) * vdd:
        return 1
    if voltage <= READABLE * vdd:
        return 0
    return None


def read_decisions(time, held, vdd, count, phase):
    """The held decision of every bit of one phase, read late in the closed window of its output latch."""
    parity = PHASES.index(phase)
    found = {}
    for k in range(parity, count, 2):
        instant = START + k * UI + READ_AT * UI
        if instant > time[-1] or instant < time[0]:
            found[k] = None
            continue
        found[k] = read_bit(float(np.interp(instant, time, held)), vdd)
    return found


def compare(sent, read):
    """Errors and decisions compared. A missing or unreadable decision is an error."""
    if not sent:
        raise BenchError("no bits were sent")
    errors = 0
    for k, bit in enumerate(sent):
        if bit not in (0, 1):
            raise BenchError(f"bit {k} sent as {bit!r}")
        if read.get(k) != bit:
            errors += 1
    extra = [k for k in read if not 0 <= k < len(sent)]
    if extra:
        raise BenchError(f"decisions read for bits that were not sent: {extra[:4]}")
    return errors, len(sent)


def loop_delay(time, clock, held, vdd, after=0.0):
    """Worst time from a rising clock to the last crossing of the held output before the clock falls.

    Windows that open before after are left out, because their selects come from the start-up state.
    """
    rising = crossings(time, clock, vdd / 2, +1)
    rising = rising[rising > after]
    falling = crossings(time, clock, vdd / 2, -1)
    worst = None
    for start in rising:
        later = falling[falling > start]
        if not len(later):
            break
        moves = crossings(time, held, vdd / 2)
        moves = moves[(moves > start) & (moves < later[0])]
        if len(moves):
            delay = moves[-1] - start
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise BenchError("the held output never moved inside a transparent window")
    return worst


def clock_to_output(time, clock, output, vdd):
    """Worst delay from each rising clock to the next output edge, which must come before the next rise.

    The first decision is left out, because the latch may already hold its value from the operating point.
    """
    rising = crossings(time, clock, vdd / 2, +1)
    edges = crossings(time, output, vdd / 2)
    delays = []
    for start, stop in zip(rising[1:-1], rising[2:]):
        inside = edges[(edges > start) & (edges < stop)]
        if len(inside) != 1:
            raise BenchError(f"slicer output moved {len(inside)} times after the clock at {start * 1e9:.3f} ns")
        delays.append(inside[0] - start)
    if len(delays) < 4:
        raise BenchError("too few slicer decisions to time")
    return max(delays)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="two-phase decision bench")
    parser.add_argument("--corner", help="tt, ss or ff, ignored when signoff sets the model header")
    options = parser.parse_args(argv)
    if options.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = options.corner
    corner = spice.corner_name()
    vdd = spice.supply()
    folder = spice.work_folder(f"decision/{corner}")

    # thresholds of the four codes
    spice.run(threshold_deck(), folder, "thresholds")
    sweep = finite(spice.read_table(folder / "thresholds.txt", ["input"] + list(SLICERS)), "thresholds.txt")
    threshold = threshold_values(sweep)

    # both phases over every pattern
    bits = sequence()
    missing = {(pattern, parity) for pattern in
               [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)] for parity in (0, 1)} - covered(bits, 2)
    if missing:
        raise BenchError(f"the bit string misses {sorted(missing)[0]}")
    strong = max(abs(value) for value in threshold.values()) + 0.1
    values = levels(bits, threshold, strong)
    stop = START + (len(bits) + 2) * UI
    spice.run(pattern_deck(values, stop, vdd), folder, "pattern")
    table = finite(spice.read_table(folder / "pattern.txt", ["clk_even", "clk_odd", "d_even", "d_odd"]), "pattern.txt")
    read = {}
    for phase in PHASES:
        read.update(read_decisions(table["time"], table[f"d_{phase}"], vdd, len(bits), phase))
    errors, decisions = compare(bits, read)
    loop = max(loop_delay(table["time"], table[f"clk_{phase}"], table[f"d_{phase}"], vdd, START + 1.5 * UI)
               for phase in PHASES)

    # slicer clock to output, and a small alternating input that a hysteresis would not follow
    slicer = 0.0
    for cm in SLICER_CM:
        name = f"slicer_{cm:.2f}"
        spice.run(slicer_deck(vdd, cm, SLICER_INPUT, name), folder, name)
        timing = finite(spice.read_table(folder / f"{name}.txt", ["clk", "q"]), f"{name}.txt")
        slicer = max(slicer, clock_to_output(timing["time"], timing["clk"], timing["q"], vdd))
    spice.run(slicer_deck(vdd, INPUT_CM, SLICER_SMALL, "slicer_small"), folder, "slicer_small")
    timing = finite(spice.read_table(folder / "slicer_small.txt", ["clk", "q"]), "slicer_small.txt")
    small = clock_to_output(timing["time"], timing["clk"], timing["q"], vdd)

    print(f"corner = {corner}")
    for name in SLICERS:
        print(f"threshold_{name}_mv = {threshold[name] * 1e3:.2f}")
    print(f"r1_cases = {r1_cases(bits, threshold)}")
    print(f"errors = {errors}")
    print(f"decisions = {decisions}")
    print(f"loop_ps = {loop * 1e12:.1f}")
    print(f"loop_margin_ps = {(UI - BUDGET_SKEW - loop) * 1e12:.1f}")
    print(f"slicer_ps = {slicer * 1e12:.1f}")
    print(f"slicer_2mv_ps = {small * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError) as error:
        print(f"decision bench failed: {error}", file=sys.stderr)
        sys.exit(1)

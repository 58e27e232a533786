# ==============================================================================
# quartet.py : drawn quartet over every three-bit pattern and select state
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import decision, netlist, offset, spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parent.parent
DECK        = ROOT / "benches/quartet.sp"
DC_DECK     = ROOT / "benches/quartet_dc.sp"
SEARCH_DECK = ROOT / "benches/quartet_threshold.sp"
LATCH_DECK  = ROOT / "benches/sel_mux_setup.sp"
OVERDRIVE   = 0.010     # V, input beyond the selected threshold
PERIOD      = 2 * decision.UI
CLOCK_EDGE  = decision.EDGE
INPUT_EDGE  = 50e-12    # s
READ_AT     = 0.9       # of a period after the rising clock
SEEK_CAP    = 1e-12     # F, search integrator
SEEK_EDGE   = 5e-12     # s
WARMUP      = 2         # clocks at the first start level
# Four 1 mV steps after the halving give the dither a flip each way wherever the threshold lies,
# as long as the slicer's hysteresis stays below 1 mV.
STEPS       = (0.016, 0.008, 0.004, 0.002, 0.001, 0.001, 0.001, 0.001, 0.001)
STRONG      = 0.100     # V, beyond the outer thresholds, for the bits before the first pattern
DATA_LEAD   = 0.0       # s, levels centred on the clock source edge, so the slicer samples in their second half
TAPS        = 4         # UI of the input network's memory in the pre-distortion fit
INPUT_ERROR = 0.002     # V, largest miss of a sampled input against its level
MAX_STEP    = 20e-12    # s, clocked run
NETWORK_MAX = 50e-12    # s, run of the input network alone
LOADS       = ("bias_gen", "thr_dac", "deser4", "sel_mux")

# dother setup of the other phase's latch
LEAD_START  = 0.160e-9  # s, dother edge ahead of the clock source's falling edge
LEAD_STEPS  = (128e-12, 64e-12, 32e-12, 16e-12, 8e-12, 4e-12, 2e-12, 1e-12)
DOTHER_EDGE = 450e-12   # s, 0 to 100 % of a dother ramp; held d edges at ss take up to 360 ps from 10 to 90 %
LATCH_READ  = 0.75      # of a period after the rising clock, inside the closed window
LATCH_PULSE = 0.80      # of a period after the rising clock, where a search moves
MONOTONE    = 2e-12     # s, a pass may come this much below a fail before the boundary is refused


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels(bits, threshold):
    """Input of every bit, OVERDRIVE beyond the threshold that its two earlier bits select.

    The first two bits have no selected threshold and get STRONG beyond the outer ones.
    """
    outer = max(abs(value) for value in threshold.values())
    values = []
    for k, bit in enumerate(bits):
        if k < 2:
            values.append((outer + STRONG) * (1 if bit else -1))
            continue
        selected = threshold[f"{bits[k - 1]}{bits[k - 2]}"]
        values.append(selected + (OVERDRIVE if bit else -OVERDRIVE))
    return values


def stop_time(bits):
    return decision.START + (len(bits) + 2) * decision.UI


def stimulus(values, stop, vdd, clocked=True):
    """PWL sources of both clocks, the deserialiser clock and the input pair; without clocks the
    slicers stay in reset and the run shows the input network alone."""
    even = decision.clock_points(stop, "even", vdd) if clocked else [(0.0, 0.0)]
    odd = decision.clock_points(stop, "odd", vdd) if clocked else [(0.0, 0.0)]
    deser = [(0.0, 0.0)]
    time, high = decision.START + decision.UI / 2, True
    while time < stop and clocked:
        deser += [(time - decision.EDGE / 2, 0.0 if high else vdd), (time + decision.EDGE / 2, vdd if high else 0.0)]
        time += 4 * decision.UI
        high = not high
    lines = ["* clocks and input of every three-bit pattern",
             f"Vclk_even clk_even_src 0 {decision.pwl(even)}",
             f"Vclk_odd clk_odd_src 0 {decision.pwl(odd)}",
             f"Vdeser deser_clk_src 0 {decision.pwl(deser)}",
             f"Vinp inp_src 0 {decision.pwl(decision.input_points(values, 'p', DATA_LEAD))}",
             f"Vinn inn_src 0 {decision.pwl(decision.input_points(values, 'n', DATA_LEAD))}",
             # the input network alone is smooth, so its run takes longer steps
             f".tran 2p {stop:.4e} 0 {MAX_STEP if clocked else NETWORK_MAX:.3g}", ""]
    return "\n".join(lines)


def search_stimulus(starts, vdd):
    """search.inc of the clocked threshold run, and its reads as (time, slicer).

    Each slicer in turn gets a closed-loop search from its DC threshold: after each clock the input moves
    by the next step, up when that slicer decided 0 and down when it decided 1, and the dither at the
    last step brackets the threshold from both sides.
    """
    edge = lambda clock: (clock + 1) * PERIOD
    plan, reads, sources, terms = [(0.0, starts[decision.SLICERS[0]])], [], [], ["v(plan)"]
    clock = WARMUP
    for name in decision.SLICERS:
        change = edge(clock) - PERIOD / 2
        plan += [(change, plan[-1][1]), (change + INPUT_EDGE, starts[name])]
        rate = [(0.0, 0.0)]
        for step in list(STEPS) + [None]:
            reads.append((edge(clock) + READ_AT * PERIOD, name))
            if step is not None:
                start, flat = edge(clock) + (PERIOD + CLOCK_EDGE) / 2, INPUT_EDGE - 2 * SEEK_EDGE
                height = step * SEEK_CAP / (flat + SEEK_EDGE)
                rate += [(start, 0.0), (start + SEEK_EDGE, height), (start + SEEK_EDGE + flat, height),
                         (start + INPUT_EDGE, 0.0)]
            clock += 1
        end = edge(clock) - PERIOD / 2
        gate = [(0.0, 0.0), (change, 0.0), (change + INPUT_EDGE, 1.0), (end, 1.0), (end + INPUT_EDGE, 0.0)]
        choice = f"min(max((v(xq.qb{name}) - v(xq.q{name})) * {2 / vdd:.6g}, -1), 1)"
        sources += [f"Vrate{name} rate{name} 0 {offset.pwl(rate)}",
                    f"Vgate{name} gate{name} 0 {offset.pwl(gate)}",
                    f"Bseek{name} 0 seek{name} I = v(rate{name}) * {choice}",
                    f"Cseek{name} seek{name} 0 {SEEK_CAP:.3e}",
                    f"Rseek{name} seek{name} 0 1e12"]
        terms.append(f"v(gate{name}) * v(seek{name})")
    stop = edge(clock)
    clocks, time = [(0.0, 0.0)], PERIOD
    while time < stop:
        clocks += [(time - CLOCK_EDGE / 2, 0.0), (time + CLOCK_EDGE / 2, vdd),
                   (time + PERIOD / 2 - CLOCK_EDGE / 2, vdd), (time + PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
        time += PERIOD
    lines = ["* clock and the closed-loop searches of the four thresholds",
             f"Vclk clk_src 0 {offset.pwl(clocks)}",
             f"Vplan plan 0 {offset.pwl(offset.changes(plan))}"] + sources
    lines += [f"Btest test 0 V = {' + '.join(terms)}", f".tran 25p {stop:.4e} 0 100p", ""]
    return "\n".join(lines), reads


def clocked_thresholds(table, reads, vdd):
    """Threshold of each slicer from the dither at the end of its search, as the mean of its flips.

    A decision is read where q and qb are apart by half of VDD; the level is the test input at the
    rising clock before it.
    """
    for column in ["time", "test"] + [f"{kind}{name}" for name in decision.SLICERS for kind in ("q", "qb")]:
        if column not in table or not np.all(np.isfinite(table[column])):
            raise BenchError(f"the threshold run's {column} is missing or not finite")
    time = table["time"]
    found = {}
    for name in decision.SLICERS:
        values, bits = [], []
        for at, tag in reads:
            if tag != name:
                continue
            if at > time[-1]:
                raise BenchError(f"the run ended before the read at {at:.3e} s")
            difference = np.interp(at, time, table[f"q{name}"]) - np.interp(at, time, table[f"qb{name}"])
            if abs(difference) < vdd / 2:
                raise BenchError(f"slicer {name} has not decided at {at:.3e} s")
            values.append(float(np.interp(at - READ_AT * PERIOD, time, table["test"])))
            bits.append(int(difference > 0))
        rising, falling = offset.dither_flips(values, bits, STEPS)
        found[name] = (offset.threshold(rising, STEPS[-1], "rising")
                       + offset.threshold(falling, STEPS[-1], "falling")) / 2
    order = [found[name] for name in decision.SLICERS]
    if any(high <= low for low, high in zip(order, order[1:])):
        raise BenchError("clocked thresholds are not in the order S00 < S01 < S10 < S11")
    return found


def clock_delay(time, clock, vdd, sources):
    """Mean delay from the clock source's 50% instants to the slicer clock's rising 50% crossings."""
    rising = decision.crossings(time, clock, vdd / 2, +1)
    if len(rising) < len(sources):
        raise BenchError(f"the slicer clock rose {len(rising)} times for {len(sources)} source edges")
    delays = rising[:len(sources)] - np.asarray(sources)
    if np.ptp(delays) > 5e-12:
        raise BenchError(f"the slicer clock delay spreads over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def fit_network(sent, sampled, taps=TAPS):
    """Taps g and offset c of sampled[k] = sum(g[j] * sent[k - j]) + c, by least squares."""
    sent, sampled = np.asarray(sent, dtype=float), np.asarray(sampled, dtype=float)
    if sent.shape != sampled.shape or sent.size < 3 * (taps + 1):
        raise BenchError("too few sampled levels to fit the input network")
    rows = [np.r_[sent[k - taps:k + 1][::-1], 1.0] for k in range(taps, sent.size)]
    solution, *_ = np.linalg.lstsq(np.array(rows), sampled[taps:], rcond=None)
    if not 0.3 < solution[0] < 1.5:
        raise BenchError(f"the input network passes {solution[0]:.2f} of a level within its UI")
    return solution[:-1], solution[-1]


def predistort(targets, taps, offset_v):
    """Source levels that the fitted input network turns into targets at the sampling instants."""
    source = []
    for k, target in enumerate(targets):
        earlier = [source[max(k - j, 0)] if k - j >= 0 else (source[0] if source else target)
                   for j in range(1, len(taps))]
        source.append((target - offset_v - float(np.dot(taps[1:], earlier))) / taps[0])
    return source


def sampled_inputs(table, vdd, count, delay):
    """Differential input at each bit's slicer clock crossing, from the run's own clock waveforms."""
    values = []
    for k in range(count):
        clock = table["clk_even"] if k % 2 == 0 else table["clk_odd"]
        expected = decision.START + k * decision.UI + delay
        rising = decision.crossings(table["time"], clock, vdd / 2, +1)
        near = rising[np.abs(rising - expected) < decision.UI / 2]
        if len(near) != 1:
            raise BenchError(f"bit {k} has {len(near)} clock edges near {expected * 1e9:.3f} ns")
        values.append(float(np.interp(near[0], table["time"], table["input"])))
    return values


# ------------------------------------------------------------------------------
# Setup of the other phase's latch and the loop margin
# ------------------------------------------------------------------------------

def latch_trials():
    """Source clock edges of the setup trials as (rising clock, falling clock, dother rises)."""
    trials = []
    for index in range(2 * (len(LEAD_STEPS) + 1)):
        rise = (WARMUP + index + 1) * PERIOD
        trials.append((rise, rise + PERIOD / 2, index % 2 == 0))
    return trials


def latch_stimulus(vdd):
    """latch.inc of the setup run: two closed-loop searches of the dother lead, one on rising and one on
    falling edges, taking turns clock by clock.

    d is the complement of dother. A trial passes when d holds the new complement after its latch
    closes; dother's lead on the clock then shrinks by the next step, and grows after a fail.
    """
    trials = latch_trials()
    terms, sources = [], []
    for name, rising in (("rise", True), ("fall", False)):
        rate = [(0.0, 0.0)]
        mine = [trial for trial in trials if trial[2] == rising]
        for (start, _, _), step in zip(mine, LEAD_STEPS):
            begin, flat = start + LATCH_PULSE * PERIOD, INPUT_EDGE - 2 * SEEK_EDGE
            height = step * 1e9 * SEEK_CAP / (flat + SEEK_EDGE)
            rate += [(begin, 0.0), (begin + SEEK_EDGE, height), (begin + SEEK_EDGE + flat, height),
                     (begin + INPUT_EDGE, 0.0)]
        # a d between the readable bands is a fail, as in the reads of the run
        low, high = decision.READABLE * vdd, (1 - decision.READABLE) * vdd
        held = f"(v(d) - {low:.6g}) * {100 / vdd:.6g}" if rising else f"({high:.6g} - v(d)) * {100 / vdd:.6g}"
        sources += [f"Vrate_{name} rate_{name} 0 {offset.pwl(rate)}",
                    f"Bseek_{name} 0 seek_{name} I = v(rate_{name}) * min(max({held}, -1), 1)",
                    f"Cseek_{name} seek_{name} 0 {SEEK_CAP:.3e}",
                    f"Rseek_{name} seek_{name} 0 1e12"]
        for _, fall, edge_rises in mine:
            lead = f"({LEAD_START * 1e9:.6g} + v(seek_{name})) * 1e-9"
            ramp = f"min(max((time - {fall:.6e} + {lead}) / {DOTHER_EDGE:.3e} + 0.5, 0), 1)"
            terms.append(("+ " if edge_rises else "- ") + ramp)
    stop = trials[-1][0] + PERIOD
    clocks, time = [(0.0, 0.0)], PERIOD
    while time < stop + PERIOD:
        clocks += [(time - CLOCK_EDGE / 2, 0.0), (time + CLOCK_EDGE / 2, vdd),
                   (time + PERIOD / 2 - CLOCK_EDGE / 2, vdd), (time + PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
        time += PERIOD
    lines = ["* clock and the dother searches of both edge directions",
             f"Vclk clk_src 0 {offset.pwl(clocks)}"] + sources
    lines += [f"Bdother dother 0 V = {vdd:.6g} * (0"] + [f"+ {term}" for term in terms] + ["+ )"]
    lines += [f".tran 2p {stop:.4e} 0 20p", ""]
    return "\n".join(lines)


def boundary(leads, passes):
    """Lead between the largest that failed and the smallest that passed."""
    leads = np.asarray(leads, dtype=float)
    passes = np.asarray(passes, dtype=bool)
    if leads.shape != passes.shape or not np.all(np.isfinite(leads)):
        raise BenchError("the setup trials are not usable")
    if not passes.any() or passes.all():
        raise BenchError("the setup lies beyond the reach of the search")
    passed, failed = leads[passes].min(), leads[~passes].max()
    if passed < failed - MONOTONE:
        raise BenchError(f"a lead of {passed * 1e12:.1f} ps passed below a failed one of {failed * 1e12:.1f} ps")
    return float((passed + failed) / 2)


def latch_setup(table, vdd, trials):
    """Setup of the latch against dother as (rising, falling), from the clock and dother at the cell pins."""
    time = table["time"]
    for name in ("time", "clk", "dother", "d"):
        if not np.all(np.isfinite(table[name])):
            raise BenchError(f"the setup run's {name} holds NaN or infinite values")
    falls = decision.crossings(time, table["clk"], vdd / 2, -1)
    moves = decision.crossings(time, table["dother"], vdd / 2)
    found = {True: ([], []), False: ([], [])}
    for rise, fall, edge_rises in trials:
        close = falls[(falls > fall) & (falls < fall + PERIOD / 4)]
        edge = moves[(moves > rise - PERIOD / 4) & (moves < fall + PERIOD / 4)]
        if len(close) != 1 or len(edge) != 1:
            raise BenchError(f"the setup trial at {rise * 1e9:.3f} ns has {len(close)} closing clock edges "
                             f"and {len(edge)} dother edges")
        read = rise + LATCH_READ * PERIOD
        if read > time[-1]:
            raise BenchError(f"the run ended before the read at {read:.3e} s")
        held = decision.read_bit(float(np.interp(read, time, table["d"])), vdd)
        found[edge_rises][0].append(close[0] - edge[0])
        found[edge_rises][1].append(held == (0 if edge_rises else 1))
    return boundary(*found[True]), boundary(*found[False])


def loop_margin(table, vdd, setup, count, delay, first=2):
    """Worst time between a held decision crossing VDD/2 and the closing of the other phase's latch that
    it selects, less that latch's setup, over every decision from first on.

    Decision k is taken at its own clock's rising edge; its last crossing before its own clock rises
    again is its arrival, and the deadline is the falling edge that ends the other phase's next window.
    A decision whose held output does not move has no arrival.
    """
    if not np.isfinite(setup):
        raise BenchError("the latch setup is not a number")
    time = np.asarray(table["time"], dtype=float)
    for name in ("clk_even", "clk_odd", "d_even", "d_odd"):
        if not np.all(np.isfinite(table[name])):
            raise BenchError(f"{name} holds NaN or infinite values")
    worst, moved = None, 0
    for k in range(first, count):
        phase, other = decision.PHASES[k % 2], decision.PHASES[1 - k % 2]
        own = decision.crossings(time, table[f"clk_{phase}"], vdd / 2, +1)
        expected = decision.START + k * decision.UI + delay
        near = own[np.abs(own - expected) < decision.UI / 2]
        if len(near) != 1:
            raise BenchError(f"bit {k} has {len(near)} clock edges near {expected * 1e9:.3f} ns")
        start = near[0]
        later = own[own > start]
        stop = later[0] if len(later) else time[-1]
        opens = decision.crossings(time, table[f"clk_{other}"], vdd / 2, +1)
        opens = opens[opens > start]
        closes = decision.crossings(time, table[f"clk_{other}"], vdd / 2, -1)
        closes = closes[closes > opens[0]] if len(opens) else closes[:0]
        if not len(closes):
            raise BenchError(f"the run ended before the latch that bit {k} selects closed")
        moves = decision.crossings(time, table[f"d_{phase}"], vdd / 2)
        moves = moves[(moves > start) & (moves < stop)]
        if not len(moves):
            continue
        moved += 1
        margin = closes[0] - moves[-1] - setup
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise BenchError("no held decision moved")
    return worst, moved


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setup(folder, corner):
    """setup.inc: the corner's models, the cell netlist with the drawn quartet, and any load cell it lacks."""
    given = spice.simulated_cells()
    defined = netlist.read_subcircuits(given)
    if "quartet" not in defined:
        raise BenchError("the cell netlist has no quartet")
    paths = list(given)
    for cell in LOADS:
        if cell not in defined:
            path = ROOT / "build/xschem" / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"no netlist of the load cell {cell}: run make netlists")
            paths.append(path)
    lines = [f"* models and cells at {corner}", f'.include "{spice.model_header(corner)}"']
    lines += [f'.include "{path}"' for path in paths]
    (Path(folder) / "setup.inc").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="drawn quartet over every three-bit pattern")
    parser.add_argument("--corner", help="tt, ss or ff, ignored when signoff sets the model header")
    options = parser.parse_args(argv)
    if options.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = options.corner
    corner = spice.corner_name()
    vdd = spice.supply()
    folder = spice.work_folder(f"quartet/{corner}")
    setup(folder, corner)

    # thresholds of the four summers at DC, then clocked at the slicers
    spice.run(DC_DECK.read_text(), folder, "thresholds")
    sweep = spice.read_table(folder / "thresholds.txt", ["input"] + list(decision.SLICERS))
    at_dc = decision.threshold_values(sweep)
    text, reads = search_stimulus(at_dc, vdd)
    (folder / "search.inc").write_text(text)
    spice.run(SEARCH_DECK.read_text(), folder, "threshold")
    columns = ["clk", "test"] + [f"{kind}{name}" for name in decision.SLICERS for kind in ("q", "qb")]
    threshold = clocked_thresholds(spice.read_table(folder / "threshold.txt", columns), reads, vdd)

    # the input network through the CTLE's resistance, with the slicers in reset
    bits = decision.sequence()
    text = DECK.read_text()
    stop = stop_time(bits)
    search = spice.read_table(folder / "threshold.txt", columns)
    delay = clock_delay(search["time"], search["clk"], vdd, [(clock + 1) * PERIOD for clock in range(12)])
    targets = levels(bits, threshold)
    (folder / "stimulus.inc").write_text(stimulus(targets, stop, vdd, clocked=False))
    spice.run(text, folder, "network")
    names = ["clk_even", "clk_odd", "d_even", "d_odd", "input"]
    network = spice.read_table(folder / "quartet.txt", names)
    idle = [float(np.interp(decision.START + k * decision.UI + delay, network["time"], network["input"]))
            for k in range(len(bits))]
    taps, offset_v = fit_network(targets, idle)
    source = predistort(targets, taps, offset_v)

    # both phases over every pattern and select state, each input at its level when its slicer samples
    (folder / "stimulus.inc").write_text(stimulus(source, stop, vdd))
    spice.run(text, folder, "quartet")
    table = spice.read_table(folder / "quartet.txt", names)
    sampled = sampled_inputs(table, vdd, len(bits), delay)
    miss = max(abs(value - target) for value, target in zip(sampled[2:], targets[2:]))
    if miss > INPUT_ERROR:
        raise BenchError(f"a sampled input misses its level by {miss * 1e3:.2f} mV")
    read = {}
    for phase in decision.PHASES:
        read.update(decision.read_decisions(table["time"], table[f"d_{phase}"], vdd, len(bits), phase))
    errors, decisions = decision.compare(bits, read)
    loop = max(decision.loop_delay(table["time"], table[f"clk_{phase}"], table[f"d_{phase}"], vdd,
                                   decision.START + 1.5 * decision.UI) for phase in decision.PHASES)

    # setup of the latch that each held decision selects, and the loop margin against it
    (folder / "latch.inc").write_text(latch_stimulus(vdd))
    spice.run(LATCH_DECK.read_text(), folder, "latch")
    rising, falling = latch_setup(spice.read_table(folder / "latch.txt", ["clk", "dother", "d"]), vdd,
                                  latch_trials())
    setup_time = max(rising, falling)
    margin, moved = loop_margin(table, vdd, setup_time, len(bits), delay)

    print(f"corner = {corner}")
    for name in decision.SLICERS:
        print(f"threshold_{name}_mv = {threshold[name] * 1e3:.2f}")
        print(f"dc_threshold_{name}_mv = {at_dc[name] * 1e3:.2f}")
    print(f"errors = {errors}")
    print(f"decisions = {decisions}")
    print(f"clock_to_d_ps = {loop * 1e12:.1f}")
    print(f"setup_rise_ps = {rising * 1e12:.1f}")
    print(f"setup_fall_ps = {falling * 1e12:.1f}")
    print(f"loop_margin_ps = {margin * 1e12:.1f}")
    print(f"moved = {moved}")
    print(f"input_error_mv = {miss * 1e3:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, decision.BenchError, offset.MeasurementError, spice.SimulationError) as error:
        print(f"quartet bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# frontend.py : front-end block bench, edge responses and noise
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, spice
from .responses import EdgeResponses, settled, superpose

LEVELS = ["spice/rx_phase.spice"]
CHANNEL = "bench_models/channel.spice"
DECKS = {"edges": "benches/frontend.sp", "dc": "benches/frontend_dc.sp", "noise": "benches/frontend_noise.sp"}
EDGE = 60e-12
CLOCK_EDGE = 30e-12
MAX_STEP = "40p"
PER_UI = 50
SPACING = 16
LEAD = 4

# Edges in launch order: each neighbour with the victim held low, then the victim with both neighbours low.
# The victim goes last because its output still creeps for more than 16 UI after an edge.
EVENTS = [("a", 1), ("a", 0), ("b", 1), ("b", 0), ("victim", 1), ("victim", 0)]
SOURCES = {"victim": "din", "a": "na_src", "b": "nb_src"}
STIMULI = {"victim": "din_src", "a": "na_src", "b": "nb_src"}
COLUMNS = ["din", "na_src", "nb_src", "outp", "outn"]


# Estimated wire of the levels on each bench net: (subcircuit, net, count)
LANE_WIRES = ["outp", "outn", "vref", "nbias_ctle", "nbias_sum", "clk_even", "clk_odd", "d_even", "d_odd"] + \
             [f"iref{index}" for index in range(10)]
WIRES = {
    "edges": {net: [("arox_lane", net, 1)] for net in LANE_WIRES},
    "noise": {net: [("arox_lane", net, 1)] for net in LANE_WIRES[:5]},
    "dc":    {"outpf": [("arox_lane", "outp", 1), ("rx_phase", "inp", 2)],
              "outnf": [("arox_lane", "outn", 1), ("rx_phase", "inn", 2)]},
}
WIRE_LEVELS = ["spice/rx_phase.spice", "spice/arox_lane.spice"]


# ------------------------------------------------------------------------------
# Included files
# ------------------------------------------------------------------------------

def setup_file(folder, corner, levels=()):
    """frontend_set.spice: models, cells, levels, channel and the corner's VDD and VDDQ."""
    lines = [f"* front-end setup at {corner}", spice.includes(*levels, CHANNEL),
             f".param vd={spice.supply(corner)}", f".param vq={spice.supply_q(corner)}", ""]
    path = Path(folder) / "frontend_set.spice"
    path.write_text("\n".join(lines))
    return path


def wire_file(folder, bench):
    """frontend_wires.spice: the levels' estimated wire loads on the nets of one bench."""
    levels = netlist.read_subcircuits([spice.ROOT / path for path in WIRE_LEVELS])
    try:
        lines = netlist.wire_lines(levels, WIRES[bench])
    except ValueError as error:
        raise spice.SimulationError(f"wire loads of the {bench} bench: {error}") from error
    path = Path(folder) / "frontend_wires.spice"
    path.write_text(f"* estimated wire of {', '.join(WIRE_LEVELS)}, written by arox/frontend.py\n"
                    + "\n".join(lines) + "\n")
    return path


def phase_load(folder):
    """frontend_phase.spice: RX_PHASE as the lane has it, less its deserialiser, as RX_PHASE_LOAD.

    deser4 loads only the decisions, far from the CTLE, and would add 528 transistors to the transient.
    """
    text = (spice.ROOT / "spice/rx_phase.spice").read_text()
    body = re.search(r"(?ms)^\.subckt RX_PHASE\b.*?^\.ends", text)
    if not body:
        raise spice.SimulationError("spice/rx_phase.spice has no RX_PHASE")
    lines, skipping = [], False
    for line in body[0].split("\n"):
        if line.startswith("+") and skipping:
            continue
        skipping = line.lower().startswith("xdeser")
        if not skipping:
            lines.append(line)
    if len(lines) == len(body[0].split("\n")):
        raise spice.SimulationError("RX_PHASE holds no Xdeser instance to leave out")
    text = "\n".join(lines).replace(".subckt RX_PHASE", ".subckt RX_PHASE_LOAD", 1)
    path = Path(folder) / "frontend_phase.spice"
    path.write_text(f"* RX_PHASE without deser4, from spice/rx_phase.spice by arox/frontend.py\n{text}\n")
    return path


def event_times(ui):
    """Nominal 50% crossing of each event's source, LEAD UI after the start and SPACING UI apart."""
    return [(LEAD + SPACING * index) * ui for index in range(len(EVENTS))]


def _edge_points(times, levels, low, high, edge):
    points = [(0.0, high if levels[0] else low)]
    for time, (before, after) in zip(times, zip(levels, levels[1:])):
        points += [(time - edge / 2, high if before else low), (time + edge / 2, high if after else low)]
    return points


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def stimulus(corner, rate):
    """frontend_stim.spice text: driver input, neighbour sources, the clocks and the .tran line."""
    ui = 1.0 / rate
    vq, vd = spice.supply_q(corner), spice.supply(corner)
    times = event_times(ui)
    stop = times[-1] + SPACING * ui
    lines = [f"* front-end stimulus at {corner}, {rate / 1e9:.3g} Gb/s"]

    # Each line starts low and takes its two edges at its own event times
    for name, node in STIMULI.items():
        own = [time for time, (line, _) in zip(times, EVENTS) if line == name]
        lines.append(f"V{node} {node} 0 {_pwl(_edge_points(own, [0, 1, 0], 0.0, vq, EDGE))}")

    # clk_even rises half a UI after every even UI boundary, clk_odd one UI later
    for name, offset in (("clk_even", 0.5), ("clk_odd", 1.5)):
        edges, levels, time = [], [0], offset * ui
        while time < stop + ui:
            edges.append(time)
            levels.append(1 - levels[-1])
            time += ui
        lines.append(f"V{name} {name}_src 0 {_pwl(_edge_points(edges, levels, 0.0, vd, CLOCK_EDGE))}")
    lines.append(f".tran 5p {stop:.6e} 0 {MAX_STEP}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edge and crosstalk responses
# ------------------------------------------------------------------------------

def crossing(time, wave, level, near, window):
    """The one crossing of level within window of near, linearly interpolated."""
    chosen = (time >= near - window) & (time <= near + window)
    index = np.nonzero(chosen)[0]
    if len(index) < 2:
        raise spice.SimulationError(f"no samples within {window:.3g} s of {near:.4g} s")
    segment, stamps = wave[index] - level, time[index]
    above = segment >= 0
    found = np.nonzero(above[1:] != above[:-1])[0]
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} crossings of {level:.3g} V near {near:.4g} s, expected one")
    k = found[0]
    return stamps[k] + (stamps[k + 1] - stamps[k]) * segment[k] / (segment[k] - segment[k + 1])


def measure(table, ui, swing, events=EVENTS):
    """EdgeResponses from one transient of staggered edges.

    table holds time, the three source waveforms (swing volts high) and outp, outn. Each response starts at
    its source's 50% crossing and runs SPACING UI. Its reference is the output over the two UI (one clock
    period) before that crossing: the mean is the level, and the rest, the slicers' periodic kickback, is
    taken off the whole response. Events sit on even UI, so that this ripple lines up with the clocks.
    """
    time = table["time"]
    for column in COLUMNS:
        if column not in table or len(table[column]) != len(time):
            raise spice.SimulationError(f"column {column} missing or short")
    wave = table["outp"] - table["outn"]
    step = ui / PER_UI
    span = np.arange(SPACING * PER_UI) * step
    nominal = event_times(ui)
    if time[-1] < nominal[-1] + span[-1]:
        raise spice.SimulationError(f"the transient ends at {time[-1]:.4g} s, before the last response "
                                    f"({nominal[-1] + span[-1]:.4g} s)")

    shapes, bases = {}, {}
    for near, (line, direction) in zip(nominal, events):
        start = crossing(time, table[SOURCES[line]], swing / 2, near, ui / 2)
        period = start - 2 * ui + span[:2 * PER_UI]
        if period[0] < time[0]:
            raise spice.SimulationError(f"no clock period of output before the event at {start:.4g} s")
        ripple = np.interp(period, time, wave)
        base = float(np.mean(ripple))
        ripple -= base
        shapes[(line, direction)] = np.interp(start + span, time, wave) - base - np.resize(ripple, len(span))
        bases[(line, direction)] = base

    low, high = bases[("victim", 1)], bases[("victim", 0)]
    rise = settled(shapes[("victim", 1)], high - low)
    fall = settled(shapes[("victim", 0)], low - high)
    neighbours = {name: (shapes[(name, 1)], shapes[(name, 0)]) for name in ("a", "b")}
    common = float(np.mean(table["outp"] + table["outn"]) / 2)
    return EdgeResponses(step=step, ui=ui, low=low, high=high, rise=rise, fall=fall,
                         neighbours=neighbours, common=common)


def cursors(responses):
    """First pre-cursor, main cursor and first two post-cursors of an isolated 1, from the low level."""
    pattern = np.array([0] * 4 + [1] + [0] * (SPACING + 2))
    time, wave = superpose(responses, pattern)
    pulse = wave - responses.low
    per_bit = responses.per_bit
    window = slice(4 * per_bit, 12 * per_bit)
    peak = window.start + int(np.argmax(pulse[window]))
    if peak - per_bit < 0 or peak + 2 * per_bit >= len(pulse):
        raise spice.SimulationError("the pulse peak lies too near the end of the response")
    return {"pre1": pulse[peak - per_bit], "main": pulse[peak], "post1": pulse[peak + per_bit],
            "post2": pulse[peak + 2 * per_bit], "peak_time": time[peak] - 4 * responses.ui}


def crosstalk_peaks(responses):
    """Largest magnitude of each neighbour's rising or falling crosstalk response."""
    return {name: float(max(np.max(np.abs(rise)), np.max(np.abs(fall))))
            for name, (rise, fall) in responses.neighbours.items()}


def edge_responses(corner, folder, rate=1.6e9):
    """Run the block bench at a corner in folder and return its EdgeResponses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup_file(folder, corner, LEVELS)
    phase_load(folder)
    wire_file(folder, "edges")
    (folder / "frontend_stim.spice").write_text(stimulus(corner, rate))
    data = folder / "frontend_tran.txt"
    if data.exists():
        data.unlink()
    deck = (spice.ROOT / DECKS["edges"]).read_text()
    spice.run(deck, folder, "frontend", minutes=30)
    table = spice.read_table(data, COLUMNS)
    return measure(table, 1.0 / rate, spice.supply_q(corner))


# ------------------------------------------------------------------------------
# Operating points, DC transfer and ac response
# ------------------------------------------------------------------------------

DC_NAMES = ["pad_high", "pad_low", "vref", "vq_now", "cm", "tail_vds", "tail_vdsat", "cal_vod_mv",
            "cal_gate_error_mv", "active_ctle_ua", "active_vref_ua", "active_bias_ua",
            "pd_ctle_ua", "pd_vref_ua", "pd_bias_ua", "gain_vref", "gain_low",
            "gain_pod_low", "gain_pod_high"]
FORWARD = [f"fwd_mg{device}_{case}" for device in (1, 2, 3, 4) for case in ("high", "low", "cal")]


def ac_figures(frequency, gain):
    """DC gain at the first point, gain at 800 MHz over it, and the peak's frequency, in dB and MHz."""
    if frequency[0] > 2e6 or frequency[-1] < 1e9:
        raise spice.SimulationError("the ac sweep does not run from about 1 MHz past 1 GHz")
    decibels = 20 * np.log10(gain)
    at_800 = float(np.interp(np.log10(800e6), np.log10(frequency), decibels))
    peak = int(np.argmax(decibels))
    return {"dc_gain_db": float(decibels[0]), "peaking_800_db": at_800 - float(decibels[0]),
            "peak_gain_db": float(decibels[peak]), "peak_mhz": float(frequency[peak] / 1e6)}


def dc_figures(log, ac):
    """Every figure of the DC bench from its log and its ac table."""
    found = spice.measures(log)
    missing = [name for name in DC_NAMES + FORWARD if name not in found]
    if missing:
        raise spice.SimulationError(f"the DC bench printed no {', '.join(missing)}")
    figures = {name: found[name] for name in DC_NAMES}
    centre = (found["pad_high"] + found["pad_low"]) / 2
    figures["pod_centre"] = centre
    figures["vref_error_mv"] = (found["vref"] - centre) * 1e3
    figures["vref_ratio"] = found["vref"] / found["vq_now"]
    figures["forward_mv"] = max(found[name] for name in FORWARD) * 1e3
    figures["tail_margin_mv"] = (found["tail_vds"] - found["tail_vdsat"]) * 1e3

    figures["gain_low_ratio"] = found["gain_low"] / found["gain_vref"]
    figures["gain_pod_low_ratio"] = found["gain_pod_low"] / found["gain_vref"]
    figures["gain_pod_high_ratio"] = found["gain_pod_high"] / found["gain_vref"]
    figures.update(ac_figures(ac["frequency"], ac["gain"]))
    figures["pd_current_ua"] = found["pd_ctle_ua"] + found["pd_vref_ua"] + found["pd_bias_ua"]
    return figures


def operating_point(corner, folder):
    """Run benches/frontend_dc.sp at a corner in folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup_file(folder, corner)
    wire_file(folder, "dc")
    if (folder / "frontend_dc_ac.txt").exists():
        (folder / "frontend_dc_ac.txt").unlink()
    log = spice.run((spice.ROOT / DECKS["dc"]).read_text(), folder, "frontend_dc", minutes=10)
    table = spice.read_table(folder / "frontend_dc_ac.txt", ["gain"])
    return dc_figures(log, {"frequency": table["time"], "gain": table["gain"]})


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_BAND = (1e6, 10e9)


def noise_mv(corner, folder):
    """Noise sigma of ctle and summer at the summer output, referred to the slicer input (CTLE output), in mV.

    The output noise is integrated from 1 MHz to 10 GHz and divided by the summer's gain at 400 MHz.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup_file(folder, corner, LEVELS)
    phase_load(folder)
    wire_file(folder, "noise")
    log = spice.run((spice.ROOT / DECKS["noise"]).read_text(), folder, "frontend_noise", minutes=10)
    found = spice.measures(log)
    for name in ("onoise_total", "summer_gain"):
        if name not in found:
            raise spice.SimulationError(f"the noise bench printed no {name}")
    if not found["onoise_total"] > 0 or not found["summer_gain"] > 0:
        raise spice.SimulationError("the noise bench gave a non-positive noise or gain")
    return found["onoise_total"] / found["summer_gain"] * 1e3


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _cpu_minutes():
    return spice.cpu_minutes()


def main(argv=None):
    parser = argparse.ArgumentParser(description="AROX front-end block bench")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--rate", type=float, default=1.6e9)
    parser.add_argument("--bench", choices=["edges", "dc", "noise"], default="edges")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    folder = spice.work_folder(f"frontend_{corner}") / arguments.bench
    print(f"corner = {corner}")
    print(f"vdd = {spice.supply(corner):.3f}")
    print(f"vddq = {spice.supply_q(corner):.3f}")

    if arguments.bench == "edges":
        responses = edge_responses(corner, folder, arguments.rate)
        print(f"low_mv = {responses.low * 1e3:.2f}")
        print(f"high_mv = {responses.high * 1e3:.2f}")
        print(f"common_v = {responses.common:.4f}")
        for name, value in cursors(responses).items():
            if name == "peak_time":
                print(f"main_delay_ps = {value * 1e12:.1f}")
            else:
                print(f"{name}_mv = {value * 1e3:.2f}")
        peaks = crosstalk_peaks(responses)
        for name, value in peaks.items():
            print(f"xtalk_{name}_mv = {value * 1e3:.2f}")
        print(f"xtalk_peak_mv = {max(peaks.values()) * 1e3:.2f}")
    elif arguments.bench == "dc":
        for name, value in operating_point(corner, folder).items():
            print(f"{name} = {value:.5g}")
    else:
        print(f"noise_mv = {noise_mv(corner, folder):.4f}")
        print(f"noise_band_hz = {NOISE_BAND[0]:.3g} to {NOISE_BAND[1]:.3g}")
    print(f"cpu_minutes = {_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

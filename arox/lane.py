# ==============================================================================
# lane.py : AROX lane bench, PRBS7 through the channel on transistors
# ==============================================================================

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bits as bitcheck
from . import energy as energymeter
from . import eye as eyemeter
from . import prbs, spice

LEVELS = ["spice/quartet.spice", "spice/rx_phase.spice", "spice/delay_line.spice", "spice/arox_lane.spice"]
CHANNEL = "bench_models/channel.spice"
STANDINS = "bench_models/standins.spice"
SLICERS = ["s00", "s01", "s10", "s11"]
PHASES = {"even": "ev", "odd": "od"}
DQS_STEPS = 160
EDGE = 60e-12
SOURCE_OHMS = 50
PIPELINE = 24
STROBE_CODES = [0, 40, 80, 120, 160]
MAX_STEP = "40p"
RESPONSE_BITS = 16

# Fixed seeds of the three lines
VICTIM_SEED = 1
NEIGHBOUR_A = (9, 0x1A5)
NEIGHBOUR_B = (11, 0x5C3)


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
    probes: list = field(default_factory=list)
    sweep_codes: list = field(default_factory=list)
    name: str = "run"

    @property
    def ui(self):
        return 1.0 / self.rate


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _magnitude_bits(code):
    value = min(abs(int(code)), 255)
    return [(value >> bit) & 1 for bit in range(7, -1, -1)]


def _code_sources(setup):
    lines = []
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


def _lane_ports():
    text = (spice.ROOT / "spice/arox_lane.spice").read_text()
    match = re.search(r"(?ms)^\.subckt AROX_LANE (.*?)\n(?!\+)", text)
    return " ".join(line.lstrip("+ ").strip() for line in match[1].split("\n")).split()


def _pattern_source(name, node, bits, setup, low, high):
    points = prbs.pwl(bits, setup.ui, EDGE, low, high, delay=setup.ui)
    return f"V{name} {node} 0 PWL({prbs.pwl_text(points)})"


def deck(setup, folder, standins=()):
    ui = setup.ui
    lines = [f"* AROX lane at {setup.corner}", spice.includes(*LEVELS, CHANNEL)]
    if standins:
        lines.append(f'.include "{_standin_file(folder, standins)}"')
    lines += [f".param dqs_code={setup.dqs_code}", ""]

    # Supplies: receiver, termination and the DRAM side apart, for energy
    lines += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "Vdram vdram 0 {vdd}", "Vterm vterm 0 {vdd}"]

    # DRAM drivers: victim and strobe through the transistor driver
    vdd = spice.supply(setup.corner)
    lines.append(_pattern_source("dq", "dq_src", setup.victim, setup, 0, vdd))
    if setup.strobe:
        toggle = np.arange(len(setup.victim)) % 2 == 0
        lines.append(_pattern_source("dqs_t", "dqs_t_src", toggle.astype(int), setup, 0, vdd))
        lines.append(_pattern_source("dqs_c", "dqs_c_src", (~toggle).astype(int), setup, 0, vdd))
    else:
        lines += ["Vdqs_t dqs_t_src 0 {vdd}", "Vdqs_c dqs_c_src 0 0"]
    for name in ("dq", "dqs_t", "dqs_c"):
        lines.append(f"R{name}_src {name}_src {name}_in {SOURCE_OHMS}")
        lines.append(f"X{name}_drv vdram 0 {name}_in {name}_near pod_driver")

    # Neighbours: 34 ohm sources with real edges, terminated at the far end
    for name, pattern in (("na", setup.neighbour_a), ("nb", setup.neighbour_b)):
        if pattern is None:
            lines.append(f"V{name} {name}_src 0 {{vdd}}")
        else:
            lines.append(_pattern_source(name, f"{name}_src", pattern, setup, 0, vdd))
        lines.append(f"R{name}_src {name}_src {name}_near 34")
        lines.append(f"X{name}_odt {name}_far vterm odt48")

    lines.append("Xchannel na_near dq_near nb_near na_far dq_pad nb_far CHANNEL_DQ3")
    lines.append("Xstrobe dqs_t_near dqs_c_near dqs_t_pad dqs_c_pad CHANNEL_DQS")
    lines += _code_sources(setup)

    # The lane and the logic's input load on its words
    ports = _lane_ports()
    nodes = {"vdd": "vdd", "vss": "0", "vddq": "vddq", "dq": "dq_pad", "dqs_t": "dqs_t_pad",
             "dqs_c": "dqs_c_pad", "pd": "0", "cal": "0"}
    lines.append("Xlane " + " ".join(nodes.get(port, port) for port in ports) + " AROX_LANE")
    for port in ports:
        if re.fullmatch(r"(ev|od)_(data|err)\d|deser_clk", port):
            lines.append(f"Cload_{port} {port} 0 5f")

    # Transient and the vectors kept
    vectors = " ".join(setup.probes)
    saved = " ".join(re.sub(r"^i\((\w+)\)$", r"\1#branch", probe) for probe in setup.probes)
    lines += [f".save {saved}", ".option method=gear reltol=2e-3", f".tran 5p {setup.stop:.4g} 0 {MAX_STEP}", ".control"]
    codes = setup.sweep_codes or [setup.dqs_code]
    for index, code in enumerate(codes):
        lines += [f"alterparam dqs_code={code}", "reset"] if setup.sweep_codes else []
        lines += ["run", "linearize", f"wrdata {setup.name}{index}.txt {vectors}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _standin_file(folder, names):
    """The chosen behavioural stand-ins, written after the cells so that they win."""
    text = (spice.ROOT / STANDINS).read_text()
    blocks = re.findall(r"(?ms)^\.subckt (\w+).*?^\.ends", text)
    models = text[:text.index(".subckt")]
    kept = [match.group(0) for match in re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends", text) if match[1] in names]
    if len(kept) != len(set(names)):
        raise SystemExit(f"unknown stand-in among {', '.join(names)}; known: {', '.join(blocks)}")
    path = Path(folder) / "standins.spice"
    path.write_text(models + "\n" + "\n".join(kept) + "\n")
    return path


def simulate(setup, folder, name, standins=()):
    setup.name = name
    text = deck(setup, folder, standins)
    if standins:
        text = _drop_cells(text, standins, folder)
    spice.run(text, folder, name, minutes=60)
    runs = max(1, len(setup.sweep_codes))
    columns = [re.sub(r"\W+", "_", probe).strip("_") for probe in setup.probes]
    return [spice.read_table(Path(folder) / f"{name}{index}.txt", columns) for index in range(runs)]


def _drop_cells(text, names, folder):
    """Leave the transistor copies of the stand-in blocks out of the netlist includes."""
    kept = []
    for line in text.split("\n"):
        match = re.match(r'\.include "(.*)"', line)
        if match and Path(match[1]).parent.name == "xschem" and Path(match[1]).stem in names:
            continue
        kept.append(line)
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# Characterisation at the corner: edge responses and strobe timing
# ------------------------------------------------------------------------------

def edge_responses(corner, rate, folder, standins):
    """Rising and falling steps at the CTLE output, neighbours quiet, strobe idle."""
    pattern = np.array([0] * 12 + [1] * 20 + [0] * 20)
    setup = Setup(corner, rate, victim=pattern, strobe=False,
                  probes=["v(xlane.outp)", "v(xlane.outn)"])
    setup.stop = (len(pattern) + 1) * setup.ui
    table = simulate(setup, folder, "edges", standins)[0]
    time, wave = table["time"], table["v_xlane_outp"] - table["v_xlane_outn"]
    common = float(np.mean(table["v_xlane_outp"] + table["v_xlane_outn"]) / 2)
    ui = setup.ui
    # Bit k leaves the driver at (k + 1) UI; each step is kept for RESPONSE_BITS
    low = np.interp(13 * ui, time, wave)
    high = np.interp(33 * ui, time, wave)
    span = np.arange(0, RESPONSE_BITS * ui, ui / 50)
    rise = _settled(np.interp(span + 13 * ui, time, wave) - low, high - low)
    fall = _settled(np.interp(span + 33 * ui, time, wave) - high, low - high)
    return {"low": low, "high": high, "rise": rise, "fall": fall, "step": ui / 50, "common": common}


def _settled(response, final):
    """Taper the response's tail onto the step between the levels, so that sums of edges cannot drift."""
    moving = np.nonzero(np.abs(response) > 0.1 * abs(final))[0]
    if len(moving) == 0:
        raise spice.SimulationError("the CTLE output never moved in the edge run")
    start = moving[0]
    taper = np.clip((np.arange(len(response)) - start) / (len(response) - 1 - start), 0, 1)
    return response + (final - response[-1]) * taper


def superpose(response, pattern, ui):
    """The CTLE output that the edge responses predict, sampled every ui/50 from bit 0's launch."""
    step = response["step"]
    count = int(round(len(pattern) * ui / step))
    wave = np.full(count, response["high"] if pattern[0] else response["low"])
    per_bit = int(round(ui / step))
    for index in range(1, len(pattern)):
        if pattern[index] == pattern[index - 1]:
            continue
        shape = response["rise"] if pattern[index] else response["fall"]
        start = index * per_bit
        end = min(count, start + len(shape))
        wave[start:end] += shape[:end - start]
        wave[end:] += shape[-1]
    return np.arange(count) * step, wave


def strobe_timing(corner, rate, folder, standins, codes):
    """Time from a DQS launch to the next clk_even rise, for some codes."""
    pattern = np.ones(28, dtype=int)
    setup = Setup(corner, rate, victim=pattern, strobe=True, sweep_codes=list(codes),
                  probes=["v(xlane.clk_even)"])
    setup.stop = 28 * setup.ui
    tables = simulate(setup, folder, "strobe", standins)
    return np.array(codes), np.array([strobe_delay(table, setup.ui, spice.supply(corner)) for table in tables])


def strobe_delay(table, ui, vdd):
    """Delay from a DQS_t rise at the driver input to the clk_even rise it causes.

    DQS_t rises at (2 m + 1) UI and sits high from the start, so the first clk_even rise after its first
    fall at 2 UI is the one caused by the rise at 3 UI. That edge fixes the whole periods of the delay,
    and the later, settled edges give its fraction.
    """
    time, clock = table["time"], table["v_xlane_clk_even"]
    rising = _crossings(time, clock, vdd / 2, rising=True)
    first = rising[rising > 2 * ui]
    late = rising[rising > 16 * ui]
    if len(first) == 0 or len(late) < 2:
        raise spice.SimulationError("clk_even does not toggle in the strobe run")
    coarse = first[0] - 3 * ui
    settled = (late[0] - ui) % (2 * ui)
    return settled + 2 * ui * round((coarse - settled) / (2 * ui))


def _crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Codes from the edge responses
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


def choose_codes(response, timing, ui, transfer):
    """Thresholds at the best phase of the predicted eye, and the DQS code that samples there."""
    pattern = prbs.prbs(7, 254 + 40, VICTIM_SEED)
    time, wave = superpose(response, pattern, ui)
    latencies = np.arange(0, 8 * ui, ui / 50)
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
    residual = (np.interp(fine, codes, delays) - latency + ui / 2) % ui - ui / 2
    dqs_code = int(fine[np.argmin(np.abs(residual))])
    slicer_codes = {slicer: code_for(transfer, thresholds[(int(slicer[1]), int(slicer[2]))]) for slicer in SLICERS}
    return {"predicted_height": height, "latency": latency, "thresholds": thresholds,
            "dqs_code": dqs_code, "slicer_codes": slicer_codes,
            "residual": float(residual[dqs_code - fine[0]])}


# ------------------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------------------

def prbs_run(corner, rate, folder, standins, chosen, settle, compared):
    total = settle + compared + PIPELINE + 8
    setup = Setup(corner, rate, dqs_code=chosen["dqs_code"])
    setup.victim = prbs.prbs(7, total, VICTIM_SEED)
    setup.neighbour_a = prbs.prbs(NEIGHBOUR_A[0], total, NEIGHBOUR_A[1])
    setup.neighbour_b = prbs.prbs(NEIGHBOUR_B[0], total, NEIGHBOUR_B[1])
    for phase in PHASES:
        for slicer in SLICERS:
            setup.codes[(phase, slicer)] = chosen["slicer_codes"][slicer]
        setup.codes[(phase, "err")] = chosen["error_code"]
    words = [f"v({prefix}_{kind}{bit})" for prefix in PHASES.values() for kind in ("data",) for bit in range(4)]
    setup.probes = ["v(xlane.outp)", "v(xlane.outn)", "v(deser_clk)", "i(vdd)", "v(xlane.clk_even)"] + words
    setup.stop = (total + 1) * setup.ui
    table = simulate(setup, folder, "prbs", standins)[0]
    return setup, table


def received_bits(table, setup, settle):
    vdd = spice.supply(setup.corner)
    time = table["time"]
    edges = _crossings(time, table["v_deser_clk"], vdd / 2, rising=False)
    edges = edges[edges > settle * setup.ui]
    if len(edges) < 4:
        raise spice.SimulationError("the deser clock did not run")
    words = {}
    for prefix in PHASES.values():
        words[prefix] = [[int(np.interp(edge, time, table[f"v_{prefix}_data{bit}"]) > vdd / 2) for bit in range(4)]
                         for edge in edges]
    return words


def sampling_offset(table, centre, ui, settle):
    """Signed distance of the clk_even rises from the transistor eye centre at the CTLE output, modulo a UI."""
    vdd = spice.supply()
    rising = _crossings(table["time"], table["v_xlane_clk_even"], vdd / 2, rising=True)
    rising = rising[rising > settle * ui]
    if len(rising) == 0:
        raise spice.SimulationError("clk_even does not toggle in the PRBS run")
    return float(np.median((rising - centre + ui / 2) % ui - ui / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="AROX lane bench")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--rate", type=float, default=1.6e9)
    parser.add_argument("--bits", type=int, default=254, help="bits compared")
    parser.add_argument("--settle", type=int, default=32, help="bits before the comparison starts")
    parser.add_argument("--standin", default="", help="blocks replaced by bench stand-ins, comma separated")
    arguments = parser.parse_args(argv)
    corner, rate = arguments.corner, arguments.rate
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    standins = tuple(name for name in arguments.standin.split(",") if name)
    folder = spice.work_folder(f"lane_{corner}")
    ui = 1.0 / rate

    # Characterisation
    response = edge_responses(corner, rate, folder, standins)
    timing = strobe_timing(corner, rate, folder, standins, STROBE_CODES)
    transfer = dac_transfer(folder, standins, response["common"])
    chosen = choose_codes(response, timing, ui, transfer)
    upper = chosen["thresholds"][(1, 1)] + (response["high"] - chosen["thresholds"][(1, 1)]) / 2
    chosen["error_code"] = code_for(transfer, upper)

    # PRBS through the lane
    setup, table = prbs_run(corner, rate, folder, standins, chosen, arguments.settle, arguments.bits)
    words = received_bits(table, setup, arguments.settle)
    sent = setup.victim

    # Words start after the settling bits, so the stream lags the sent bits by the pipeline
    reference = sent[arguments.settle:]
    results = []
    for first, second in (("ev", "od"), ("od", "ev")):
        stream = bitcheck.from_words(words[first], words[second])
        results.append(bitcheck.compare(reference, stream, max_latency=PIPELINE))
    result = min(results, key=lambda one: one.errors)

    # Eye at the CTLE output against the selected thresholds
    time = table["time"]
    wave = table["v_xlane_outp"] - table["v_xlane_outn"]
    codes = np.array(sorted(transfer))
    levels = np.array([transfer[code] for code in codes])
    thresholds = {key: float(np.interp(chosen["slicer_codes"][f"s{key[0]}{key[1]}"], codes, levels))
                  for key in chosen["thresholds"]}
    start = chosen["latency"] + setup.ui - ui / 2
    opening = eyemeter.conditional_eye(time, wave, sent, start, ui, thresholds, settle=arguments.settle)

    # Energy of the receiver supply over the compared bits
    current = energymeter.delivered(table["i_vdd"])
    window = (arguments.settle * ui, time[-1])
    energy = energymeter.per_bit(time, current, spice.supply(corner), rate, *window)

    summary = {"corner": corner, "rate": rate, "t0": start, "bits": result.bits, "errors": result.errors,
               "thresholds": {f"s{a}{b}": value for (a, b), value in thresholds.items()},
               "phase_ui": opening.phase, "dqs_code": chosen["dqs_code"], "settle": arguments.settle,
               "eye_height_mv": opening.eye_height * 1e3, "eye_width_ui": opening.eye_width_ui,
               "standins": list(standins)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))

    print(f"dqs_code = {chosen['dqs_code']}")
    for key, value in chosen["slicer_codes"].items():
        print(f"code_{key} = {value}")
    print(f"dac_step_mv = {(levels[-1] - levels[0]) / (codes[-1] - codes[0]) * 1e3:.4f}")
    print(f"predicted_eye_mv = {chosen['predicted_height'] * 1e3:.2f}")
    print(f"bits = {result.bits}")
    print(f"errors = {result.errors}")
    print(f"latency_bits = {result.latency}")
    print(f"eye_height_mv = {opening.eye_height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.eye_width_ui:.4f}")
    print(f"dqs_offset_ps = {sampling_offset(table, start + opening.phase * ui, ui, arguments.settle) * 1e12:.1f}")
    print(f"energy_pj = {energy:.4f}")
    spent = os.times()
    print(f"cpu_minutes = {(spent.children_user + spent.children_system + spent.user + spent.system) / 60:.1f}")
    return 0


def dac_transfer(folder, standins, common_mode):
    """Threshold in volts of some codes, measured on the summer and DAC at this corner."""
    codes = list(range(-160, 161, 16))
    if "thr_dac" in standins or "summer" in standins:
        return {code: code * 2.3e-3 for code in codes}
    from . import dac
    return dac.transfer(folder, common_mode, codes)


def code_for(transfer, volts):
    """The code whose threshold lies nearest the wanted one, by the measured transfer."""
    codes = np.array(sorted(transfer))
    levels = np.array([transfer[code] for code in codes])
    if np.any(np.diff(levels) <= 0):
        raise spice.SimulationError("the measured DAC transfer is not monotonic")
    if not levels[0] <= volts <= levels[-1]:
        raise spice.SimulationError(f"a threshold of {volts * 1e3:.1f} mV lies outside the DAC's reach")
    return int(round(np.interp(volts, levels, codes)))


if __name__ == "__main__":
    sys.exit(main())

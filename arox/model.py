# ==============================================================================
# model.py : block benches, training on the model, margin budget
# ==============================================================================

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import budget, dac, deadband, dqs, frontend, logic, modelparams, offset, spice

RATE = 1.6e9
TARGET = 1e-12
DQS_PATH_JITTER = 6e-12
GUARD = 60e-12
# Middle of the trained thresholds at tt, ss and ff (20 to 75 codes, all positive), where the slicers'
# sampling instant is measured
APERTURE_CODE = 48
SLICERS = modelparams.SLICERS
PHASES = modelparams.PHASES


class ModelError(RuntimeError):
    pass


@dataclass
class Blocks:
    """Figures of the block benches at one corner."""

    responses: object
    noise_sigma: float
    strobe: object
    transfer: np.ndarray
    settle: float
    offsets: dict
    aperture: float
    limit: float
    cal_level: float
    dead_band: float


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def characterise(corner, folder, rate=RATE, workers=4):
    """Every block bench the model needs, side by side, each in its own folder."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # The transfer and settle jobs start from the same first pass over a few DAC codes, which runs
        # once and ahead of every job, so that no worker waits on a job that has not started
        first = pool.submit(lambda: dac.first_pass(corner, _sub(folder, "dac")))
        jobs = {
            "responses": lambda: frontend.edge_responses(corner, _sub(folder, "frontend"), rate),
            "noise":     lambda: frontend.noise_mv(corner, _sub(folder, "noise")),
            "operating": lambda: frontend.operating_point(corner, _sub(folder, "operating")),
            "strobe":    lambda: dqs.model_strobe(corner, _sub(folder, "strobe")),
            "transfer":  lambda: dac.transfer(corner, _sub(folder, "dac"), first.result()),
            "settle":    lambda: dac.settling(corner, _sub(folder, "settle"), first.result()),
            "offsets":   lambda: offset.lane_offsets(corner, _sub(folder, "offsets")),
            "deadband":  lambda: deadband.measure(corner, _sub(folder, "deadband"))[0],
        }
        futures = {name: pool.submit(job) for name, job in jobs.items()}

        # The aperture run centres its step on the transfer's threshold, so it starts after the
        # transfer job, which was submitted before it
        futures["aperture"] = pool.submit(lambda: lane_aperture(corner, folder, futures["transfer"].result()))
        found = {name: future.result() for name, future in futures.items()}
    return Blocks(responses=found["responses"], noise_sigma=found["noise"] * 1e-3, strobe=found["strobe"],
                  transfer=np.asarray(found["transfer"], dtype=float), settle=float(found["settle"]),
                  offsets=_offset_table(found["offsets"]), aperture=float(found["aperture"]),
                  limit=output_limit(found["responses"]), cal_level=found["operating"]["cal_vod_mv"] * 1e-3,
                  dead_band=float(found["deadband"]))


def lane_aperture(corner, folder, transfer):
    """The slicer's sampling instant at the threshold code that trained lanes hold, with the step centred on
    that code's threshold from the DAC transfer (volts, indexed by code + 255)."""
    centre = float(np.asarray(transfer, dtype=float)[APERTURE_CODE + 255])
    return offset.aperture(corner, _sub(folder, "aperture"), APERTURE_CODE, centre)


def _sub(folder, name):
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def _offset_table(values):
    """Ten offsets in the order even s00..err, odd s00..err, as {phase: {slicer: volts}}."""
    if isinstance(values, dict):
        return values
    values = list(values)
    if len(values) != len(PHASES) * len(SLICERS):
        raise ModelError(f"{len(values)} slicer offsets where {len(PHASES) * len(SLICERS)} are expected")
    return {phase: {slicer: float(values[index * len(SLICERS) + number])
                    for number, slicer in enumerate(SLICERS)} for index, phase in enumerate(PHASES)}


def output_limit(responses):
    """Largest CTLE output of the edge run, overshoot included, in volts."""
    peaks = [abs(responses.low), abs(responses.high), abs(responses.low + float(np.max(responses.rise))),
             abs(responses.high + float(np.min(responses.fall)))]
    return max(peaks)


def jitter_sigma(strobe):
    """Sampling jitter: the DQS path's own budget and the supply-noise jitter of the strobe bench."""
    return math.hypot(DQS_PATH_JITTER, float(strobe.jitter_s))


def parameters(blocks, rate=RATE, corner=""):
    """The model's parameter set.

    The model samples a fixed GUARD after its clock edge, so that jitter of either sign is a delay.
    The rest of the slicer's aperture, which is negative where the summer's delay exceeds the
    StrongARM's, moves into the strobe delays, and the deser clock keeps its own timing.
    """
    early = blocks.aperture - GUARD
    return modelparams.ModelParams(
        responses=blocks.responses, rate=rate, dac_threshold=blocks.transfer, dac_settle=blocks.settle,
        offsets=blocks.offsets, noise_sigma=blocks.noise_sigma, jitter_sigma=jitter_sigma(blocks.strobe),
        sample_delay=blocks.aperture - early, dqs_even=blocks.strobe.delay_even_s + early,
        dqs_odd=blocks.strobe.delay_odd_s + early, deser_delay=blocks.strobe.deser_delay_s - early,
        ctle_limit=blocks.limit, cal_level=blocks.cal_level,
        notes=[f"written by python3 -m arox.model from the block benches at corner {corner}"])


# ------------------------------------------------------------------------------
# Sampling instants and thresholds of the trained lane
# ------------------------------------------------------------------------------

def sample_times(blocks, code):
    """Each phase's sampling instant, from the launch of the bit it decides.

    The strobe is edge-aligned with the data at the driver, so a clock edge samples delay + aperture after
    a launch. The bit decided is the one whose pulse peaks nearest that instant.
    """
    responses = blocks.responses
    ui = responses.ui
    rise = np.asarray(responses.rise, dtype=float)
    shift = responses.per_bit
    if len(rise) <= 2 * shift:
        raise ModelError("the rising edge response is shorter than two UI")

    # Pulse of one high bit, p(t) = r(t) - r(t - ui), read from one UI on
    ahead = rise[shift:] - rise[:-shift]
    peak = float(np.argmax(ahead)) * responses.step + ui
    times = {}
    for phase, delays in (("even", blocks.strobe.delay_even_s), ("odd", blocks.strobe.delay_odd_s)):
        instant = float(delays[code]) + blocks.aperture
        times[phase] = instant + round((peak - instant) / ui) * ui
    return times


def thresholds(blocks, trained):
    """Threshold at the slicer input of each trained code, the lane's own offset included."""
    found = {}
    for phase in PHASES:
        found[phase] = {}
        for slicer in ("s00", "s01", "s10", "s11"):
            code = int(trained["codes"][phase][slicer])
            if abs(code) > 255:
                raise ModelError(f"trained code {code} of {phase} {slicer} is out of range")
            found[phase][slicer] = float(blocks.transfer[code + 255]) - blocks.offsets[phase][slicer]
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(corner, folder, rate=RATE):
    """Block benches, training on the model and the margin budget at one corner."""
    folder = Path(folder)
    blocks = characterise(corner, folder, rate)
    params = parameters(blocks, rate, corner)
    path = modelparams.write(params, folder / "model_params.txt")
    trained = logic.train(path, _sub(folder, "train"), strict=False)
    times = sample_times(blocks, trained["dqs_code"])
    chosen = thresholds(blocks, trained)
    jitter = jitter_sigma(blocks.strobe)
    switching = budget.margin(blocks.responses, times, blocks.noise_sigma, jitter, chosen, True, TARGET,
                              dead_band_v=blocks.dead_band)
    quiet = budget.margin(blocks.responses, times, blocks.noise_sigma, jitter, chosen, False, TARGET,
                          dead_band_v=blocks.dead_band)
    single = budget.single_threshold_margin(blocks.responses, times, blocks.noise_sigma, jitter,
                                            neighbours=True, target=TARGET)
    return {"blocks": blocks, "params": path, "trained": trained, "times": times, "thresholds": chosen,
            "switching": switching, "quiet": quiet, "single": single, "jitter": jitter}


def model_eye(result):
    """Smallest inner eye of the trained thresholds in the model, neighbours switching, in volts."""
    return min(phase["inner_eye_v"] for phase in result["switching"].phases.values())


def report(result):
    trained, switching, quiet = result["trained"], result["switching"], result["quiet"]
    ratio = switching.margin_v / quiet.margin_v if quiet.margin_v > 0 else float("nan")
    lines = [
        f"train_failures = {trained['failures']}",
        f"train_flags = {trained['flags']}",
        f"train_clocks = {trained['train_clocks']}",
        f"dqs_code = {trained['dqs_code']}",
        f"latency_ui = {trained['latency_ui']}",
        f"deadband_mv = {switching.dead_band_v * 1e3:.2f}",
        f"margin_mv = {switching.margin_v * 1e3:.2f}",
        f"margin_quiet_mv = {quiet.margin_v * 1e3:.2f}",
        f"margin_single_mv = {result['single'].margin_v * 1e3:.2f}",
        f"margin_ratio = {ratio:.3f}",
        f"rate_estimate = {switching.rate_propagated:.3g}",
        f"noise_mv = {result['blocks'].noise_sigma * 1e3:.3f}",
        f"jitter_ps = {result['jitter'] * 1e12:.2f}",
        f"model_eye_mv = {model_eye(result) * 1e3:.2f}",
    ]
    for phase in PHASES:
        codes = trained["codes"][phase]
        lines.append(f"codes {phase}: " + " ".join(f"{slicer} {codes[slicer]}" for slicer in SLICERS))
    return "\n".join(lines)


def training_file(result, path):
    """The training result that the transistor lane runs on."""
    trained = result["trained"]
    data = {key: trained[key] for key in ("dqs_code", "latency_ui", "word_order", "codes")}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="AROX block benches, training on the model and margin")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--rate", type=float, default=RATE)
    arguments = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    folder = spice.work_folder(f"model_{arguments.corner}")
    try:
        result = run(arguments.corner, folder, arguments.rate)
    except (spice.SimulationError, logic.BenchError, deadband.BenchError, ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(report(result))
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")
    training_file(result, folder / "training.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# modelparams.py : parameter files of the real-number model
# ==============================================================================

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arox.responses import EdgeResponses

FORMAT = 1
CODES = 511
DQS_CODES = 161
SLICERS = ("s00", "s01", "s10", "s11", "err")
PHASES = ("even", "odd")
MAX_SAMPLES = 4096
TRAINED_CODES = 160    # clamp of 100 codes plus the widest trim and the error slicer's outer levels

# Line order of the file; the model reads them in exactly this order.
# Each entry is (name, kind) with kind "scalar" or "array".
LINES = (
    ("rate",          "scalar"),
    ("step",          "scalar"),
    ("low",           "scalar"),
    ("high",          "scalar"),
    ("rise",          "array"),
    ("fall",          "array"),
    ("cross_a_rise",  "array"),
    ("cross_a_fall",  "array"),
    ("cross_b_rise",  "array"),
    ("cross_b_fall",  "array"),
    ("ctle_limit",    "scalar"),
    ("cal_level",     "scalar"),
    ("dac_threshold", "array"),
    ("dac_settle",    "scalar"),
    ("offsets",       "array"),
    ("noise_sigma",   "scalar"),
    ("jitter_sigma",  "scalar"),
    ("sample_delay",  "scalar"),
    ("dqs_even",      "array"),
    ("dqs_odd",       "array"),
    ("deser_delay",   "scalar"),
)


@dataclass
class ModelParams:
    """Every figure that the model takes from the block benches of one corner."""

    responses: EdgeResponses
    rate: float
    dac_threshold: np.ndarray
    dac_settle: float
    offsets: dict
    noise_sigma: float
    jitter_sigma: float
    sample_delay: float
    dqs_even: np.ndarray
    dqs_odd: np.ndarray
    deser_delay: float
    ctle_limit: float
    cal_level: float = 0.0
    notes: list = field(default_factory=list)

    def __post_init__(self):
        self.dac_threshold = np.asarray(self.dac_threshold, dtype=float)
        self.dqs_even = np.asarray(self.dqs_even, dtype=float)
        self.dqs_odd = np.asarray(self.dqs_odd, dtype=float)
        check(self)

    @property
    def ui(self):
        return 1.0 / self.rate

    def offset_list(self):
        return [float(self.offsets[phase][slicer]) for phase in PHASES for slicer in SLICERS]


def check(params):
    """ValueError for a set that the model could not run on."""
    responses = params.responses
    for name in ("rate", "dac_settle", "deser_delay", "ctle_limit"):
        value = getattr(params, name)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    for name in ("noise_sigma", "jitter_sigma", "sample_delay"):
        value = getattr(params, name)
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be zero or positive, not {value}")
    if abs(responses.ui * params.rate - 1) > 1e-6:
        raise ValueError(f"edge responses taken at ui {responses.ui} against rate {params.rate}")
    if abs(responses.ui / responses.step - round(responses.ui / responses.step)) > 1e-6:
        raise ValueError("the response step must divide the UI")
    for name in ("a", "b"):
        if name not in responses.neighbours:
            raise ValueError(f"no crosstalk response of neighbour {name}")
    arrays = [responses.rise, responses.fall] + [array for pair in responses.neighbours.values() for array in pair]
    for array in arrays:
        if len(array) > MAX_SAMPLES:
            raise ValueError(f"a response of {len(array)} samples is longer than {MAX_SAMPLES}")
        if not np.all(np.isfinite(array)):
            raise ValueError("a response holds a value that is not finite")
    if params.dac_threshold.shape != (CODES,):
        raise ValueError(f"dac_threshold needs {CODES} values (codes -255..255)")
    # Monotonic over the codes that trims and thresholds reach; full scale only parks a slicer beyond them
    trained = params.dac_threshold[255 - TRAINED_CODES:256 + TRAINED_CODES]
    if np.any(np.diff(trained) <= 0):
        raise ValueError("dac_threshold does not rise with the code")
    if params.dac_threshold[0] >= trained[0] or params.dac_threshold[-1] <= trained[-1]:
        raise ValueError("a full-scale dac_threshold does not lie beyond the trained codes")
    for name in ("dqs_even", "dqs_odd"):
        array = getattr(params, name)
        if array.shape != (DQS_CODES,):
            raise ValueError(f"{name} needs {DQS_CODES} values (codes 0..160)")
        if not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise ValueError(f"{name} holds a delay that is not positive")
    offsets = params.offsets
    if set(offsets) != set(PHASES) or any(set(offsets[phase]) != set(SLICERS) for phase in PHASES):
        raise ValueError("offsets need s00, s01, s10, s11 and err of both phases")


# ------------------------------------------------------------------------------
# Writer and reader
# ------------------------------------------------------------------------------

def _values(params):
    responses = params.responses
    cross_a, cross_b = responses.neighbours["a"], responses.neighbours["b"]
    return {
        "rate": params.rate, "step": responses.step, "low": responses.low, "high": responses.high,
        "rise": responses.rise, "fall": responses.fall,
        "cross_a_rise": cross_a[0], "cross_a_fall": cross_a[1],
        "cross_b_rise": cross_b[0], "cross_b_fall": cross_b[1],
        "ctle_limit": params.ctle_limit, "cal_level": params.cal_level,
        "dac_threshold": params.dac_threshold, "dac_settle": params.dac_settle,
        "offsets": params.offset_list(), "noise_sigma": params.noise_sigma,
        "jitter_sigma": params.jitter_sigma, "sample_delay": params.sample_delay,
        "dqs_even": params.dqs_even, "dqs_odd": params.dqs_odd, "deser_delay": params.deser_delay,
    }


def text(params):
    check(params)
    values = _values(params)
    lines = [f"# {note}" for note in params.notes]
    lines.append(f"arox_model {FORMAT}")
    for name, kind in LINES:
        if kind == "scalar":
            lines.append(f"{name} {float(values[name]):.9g}")
        else:
            array = np.asarray(values[name], dtype=float)
            lines.append(f"{name} {len(array)} " + " ".join(f"{value:.9g}" for value in array))
    lines.append("end")
    return "\n".join(lines) + "\n"


def write(params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(params))
    return path


def _number(token, path, name):
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{path}: {name} holds {token!r}, which is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} holds {token!r}")
    return value


def read(path):
    """ModelParams from a parameter file; ValueError on any missing, extra or garbled line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no parameter file {path}")
    notes, rows = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            notes.append(line[1:].strip())
        elif line.strip():
            rows.append(line.split())
    expected = [("arox_model", "scalar")] + list(LINES) + [("end", "none")]
    if len(rows) != len(expected):
        raise ValueError(f"{path}: {len(rows)} lines where {len(expected)} are expected")
    values = {}
    for row, (name, kind) in zip(rows, expected):
        if row[0] != name:
            raise ValueError(f"{path}: line {row[0]!r} where {name!r} is expected")
        if kind == "none":
            if len(row) != 1:
                raise ValueError(f"{path}: {name} takes no values")
        elif kind == "scalar":
            if len(row) != 2:
                raise ValueError(f"{path}: {name} takes one value, not {len(row) - 1}")
            values[name] = _number(row[1], path, name)
        else:
            if len(row) < 2 or not row[1].isdigit():
                raise ValueError(f"{path}: {name} has no count")
            count = int(row[1])
            if len(row) != count + 2:
                raise ValueError(f"{path}: {name} announces {count} values and holds {len(row) - 2}")
            values[name] = np.array([_number(token, path, name) for token in row[2:]])
    if values["arox_model"] != FORMAT:
        raise ValueError(f"{path}: format {values['arox_model']:g}, not {FORMAT}")
    if len(values["offsets"]) != 10:
        raise ValueError(f"{path}: offsets need 10 values")

    responses = EdgeResponses(step=values["step"], ui=1.0 / values["rate"], low=values["low"],
                              high=values["high"], rise=values["rise"], fall=values["fall"],
                              neighbours={"a": (values["cross_a_rise"], values["cross_a_fall"]),
                                          "b": (values["cross_b_rise"], values["cross_b_fall"])})
    offsets = {phase: {slicer: float(values["offsets"][5 * index + number])
                       for number, slicer in enumerate(SLICERS)}
               for index, phase in enumerate(PHASES)}
    return ModelParams(responses=responses, rate=values["rate"], dac_threshold=values["dac_threshold"],
                       dac_settle=values["dac_settle"], offsets=offsets, noise_sigma=values["noise_sigma"],
                       jitter_sigma=values["jitter_sigma"], sample_delay=values["sample_delay"],
                       dqs_even=values["dqs_even"], dqs_odd=values["dqs_odd"],
                       deser_delay=values["deser_delay"], ctle_limit=values["ctle_limit"],
                       cal_level=values["cal_level"], notes=notes)


# ------------------------------------------------------------------------------
# Synthetic sets of the logic bench
# ------------------------------------------------------------------------------

def _step_shape(fractions, first, ui, step, samples):
    """Step response through the given fractions at first, first + ui, ...; smooth between them."""
    times = first + ui * np.arange(-1, len(fractions))
    points = np.concatenate([[0.0], fractions])
    time = np.arange(samples) * step
    phase = np.clip((time - times[0]) / ui, 0, len(points) - 1)
    index = np.minimum(phase.astype(int), len(points) - 2)
    fraction = phase - index
    blend = 0.5 - 0.5 * np.cos(np.pi * fraction)
    return points[index] + (points[index + 1] - points[index]) * blend


def synthetic(rate=1.6e9, cursors_rise=(0.04, 0.55, 0.80, 0.92, 0.97, 1.0),
              cursors_fall=(0.05, 0.62, 0.84, 0.93, 0.98, 1.0), low=-0.19, high=0.21,
              cross=0.012, flight_ui=1.6, offsets=None, noise_sigma=2e-3, jitter_sigma=6e-12,
              dac_step=2.0e-3, dqs_first=3.2e-9, dqs_step=11e-12, duty=7e-12, echo=0.0, ctle_limit=0.3,
              notes=()):
    """A corner-like set from cursor fractions of the rising and falling steps (first is the precursor).

    echo is the part of each step that arrives one UI late, which gives a first post-cursor of that
    size at every sampling phase.
    """
    ui = 1.0 / rate
    step = ui / 50
    samples = 16 * 50
    first = flight_ui * ui

    def shape(cursors):
        direct = _step_shape(np.array(cursors), first, ui, step, samples)
        late = _step_shape(np.array(cursors), first + ui, ui, step, samples)
        return (1 - echo) * direct + echo * late

    rise = (high - low) * shape(cursors_rise)
    fall = (low - high) * shape(cursors_fall)

    # Far-end crosstalk as the derivative of the victim's own edge, settling to zero
    def coupled(shape, sign):
        slope = np.gradient(shape, step) * ui
        return sign * cross * slope / max(abs(slope).max(), 1e-12) * (high - low) / 0.4

    neighbours = {"a": (coupled(rise, 1.0), coupled(fall, -1.0)),
                  "b": (coupled(rise, 0.8), coupled(fall, -0.8))}
    for name, (up, down) in neighbours.items():
        up[-1] = down[-1] = 0.0
    responses = EdgeResponses(step=step, ui=ui, low=low, high=high, rise=rise, fall=fall,
                              neighbours=neighbours)

    # DAC slightly compressive towards full scale, so no code maps to a round figure
    codes = np.arange(-255, 256)
    dac = dac_step * codes * (1 - 0.04 * (codes / 255) ** 2) + 0.1e-3

    # Delay line with a small periodic ripple across its 20 cells
    code = np.arange(DQS_CODES)
    even = dqs_first + dqs_step * code + 2e-12 * np.sin(2 * np.pi * code / 8)
    odd = even + duty

    if offsets is None:
        offsets = {"even": dict(zip(SLICERS, (6.1e-3, -7.3e-3, 3.9e-3, -2.2e-3, 8.4e-3))),
                   "odd": dict(zip(SLICERS, (-5.5e-3, 9.2e-3, -3.1e-3, 4.6e-3, -6.7e-3)))}
    return ModelParams(responses=responses, rate=rate, dac_threshold=dac, dac_settle=5e-9,
                       offsets=offsets, noise_sigma=noise_sigma, jitter_sigma=jitter_sigma,
                       sample_delay=60e-12, dqs_even=even, dqs_odd=odd, deser_delay=0.55 * ui,
                       ctle_limit=ctle_limit, notes=list(notes))


def bench_sets():
    """The parameter sets of the logic bench, by name."""
    note = "generated by python3 -m arox.modelparams --cases tests/cases; do not edit"
    large = {"even": dict(zip(SLICERS, (14e-3, -15e-3, 12.5e-3, -13e-3, 15e-3))),
             "odd": dict(zip(SLICERS, (-14.5e-3, 13.5e-3, -12e-3, 15e-3, -13.5e-3)))}
    return {
        "model_nominal": synthetic(notes=[note, "nominal corner-like set at 1.6 Gb/s"]),
        "model_reach": synthetic(echo=0.7, low=-0.45, high=0.45, ctle_limit=0.6,
                                 notes=[note, "first post-cursor of 0.7 of the swing, beyond the threshold clamp"]),
        "model_2g": synthetic(rate=2.0e9, cursors_rise=(0.05, 0.50, 0.78, 0.91, 0.97, 1.0),
                              cursors_fall=(0.06, 0.57, 0.82, 0.93, 0.98, 1.0),
                              notes=[note, "nominal set at 2 Gb/s"]),
        "model_offsets": synthetic(offsets=large, noise_sigma=0.5e-3,
                                   notes=[note, "offsets of both signs near 15 mV, low noise"]),
        "model_early": synthetic(dqs_first=2.3e-9,
                                 notes=[note, "strobe path short enough to put the eye centre near code 0"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the logic bench's parameter sets")
    parser.add_argument("--cases", required=True, help="folder for the sets")
    arguments = parser.parse_args(argv)
    for name, params in bench_sets().items():
        print(write(params, Path(arguments.cases) / f"{name}.txt"))


if __name__ == "__main__":
    main()

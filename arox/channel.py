# ==============================================================================
# channel.py : insertion loss and pulse response of the channel
# ==============================================================================

import argparse
import sys

import numpy as np

from . import spice

REFERENCE = 40.0          # ohm, at both ends of every line
UI        = 625e-12
EDGE      = 60e-12        # 0-100 % edge of the test pulse
START     = 100e-12       # start of the pulse's rising edge
STEP      = 10e6          # ac sweep step, sets a 100 ns FFT window
TOP       = 10e9          # ac sweep end
SPAN      = 8e-9          # transient length

BENCH_MODEL = "bench_models/channel.spice"


# ------------------------------------------------------------------------------
# Loss from S21
# ------------------------------------------------------------------------------

def _checked(frequency, s21):
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("S21 needs at least two frequency points")
    if s21.shape != frequency.shape:
        raise ValueError(f"{s21.size} S21 values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise ValueError("S21 data holds a NaN or an infinity")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise strictly")
    return frequency, s21


def loss_db(frequency, s21, at):
    """Insertion loss in dB (positive for a loss) at frequency at, interpolated in dB."""
    frequency, s21 = _checked(frequency, s21)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the data ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    upper = min(int(np.searchsorted(frequency, at)), frequency.size - 1)
    lower = upper if frequency[upper] == at else upper - 1
    pair = np.abs(s21[[lower, upper]])
    if np.any(pair == 0):
        raise ValueError(f"S21 is zero next to {at:g} Hz")
    loss = -20 * np.log10(pair)
    if lower == upper:
        return float(loss[0])
    return float(np.interp(at, frequency[[lower, upper]], loss))


# ------------------------------------------------------------------------------
# Pulse response predicted from S21
# ------------------------------------------------------------------------------

def pulse_spectrum(frequency, width=UI, edge=EDGE, start=START, amplitude=1.0):
    """Fourier transform of a trapezoid pulse: width at 50 %, linear edges of 0-100 % time edge."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_from_s21(frequency, s21, time, width=UI, edge=EDGE, start=START, amplitude=1.0):
    """Far-end voltage of a pulse through the reference impedance, by inverse FFT of S21 times the pulse.

    The frequencies must be the grid 0, df, 2 df, ... so that the FFT window is 1/df.
    """
    frequency, s21 = _checked(frequency, s21)
    step = frequency[1] - frequency[0]
    if abs(frequency[0]) > 1e-3 * step or np.ptp(np.diff(frequency)) > 1e-3 * step:
        raise ValueError("the FFT needs an even frequency grid starting at 0 Hz")
    time = np.asarray(time, dtype=float)
    if time.min() < 0 or time.max() >= 1 / step:
        raise ValueError("times lie outside the FFT window")

    # Pad far above the data so the time grid is fine
    count = 1 << int(np.ceil(np.log2(64 * frequency.size)))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:frequency.size] = s21 / 2 * pulse_spectrum(frequency, width, edge, start, amplitude)
    wave = np.fft.irfft(spectrum, count) * count * step
    grid = np.arange(count) / (count * step)
    return np.interp(time, grid, wave)


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def _terminated(name, drive):
    """One CHANNEL_DQ3 with every end in the reference impedance and line drive fed from node src_NAME."""
    lines = []
    for line in "avb":
        near = f"src_{name}" if line == drive else "0"
        lines.append(f"Rn{name}{line} {near} {name}_near_{line} {REFERENCE:g}")
        lines.append(f"Rf{name}{line} {name}_far_{line} 0 {REFERENCE:g}")
    ports = " ".join(f"{name}_near_{line}" for line in "avb") + " " + " ".join(f"{name}_far_{line}" for line in "avb")
    lines.append(f"X{name} {ports} CHANNEL_DQ3")
    return "\n".join(lines)


def ac_run(folder=None, step=STEP, top=TOP):
    """S21 of the victim and both far-end crosstalk transfers into the victim, 40 ohm reference.

    Returns the frequencies (0, step, ... top) and a dict of complex arrays: thru, fext_a, fext_b
    and dqs (one line of CHANNEL_DQS).
    """
    folder = folder or spice.work_folder("channel")
    points = int(round(top / step)) + 1
    deck = f"""AROX channel ac
.include "{spice.ROOT / BENCH_MODEL}"
Vthru  src_thru  0 dc 0 ac 1
Vfexta src_fexta 0 dc 0 ac 1
Vfextb src_fextb 0 dc 0 ac 1
{_terminated("thru", "v")}
{_terminated("fexta", "a")}
{_terminated("fextb", "b")}
Vdqs    src_dqs 0 dc 0 ac 1
Rdqs_nt src_dqs dqs_near_t {REFERENCE:g}
Rdqs_nc dqs_near_c 0 {REFERENCE:g}
Xdqs    dqs_near_t dqs_near_c dqs_far_t dqs_far_c CHANNEL_DQS
Rdqs_ft dqs_far_t 0 {REFERENCE:g}
Rdqs_fc dqs_far_c 0 {REFERENCE:g}
.control
set num_threads=1
ac lin {points} 0 {top:g}
let thru_re  = real(2 * v(thru_far_v))
let thru_im  = imag(2 * v(thru_far_v))
let fexta_re = real(2 * v(fexta_far_v))
let fexta_im = imag(2 * v(fexta_far_v))
let fextb_re = real(2 * v(fextb_far_v))
let fextb_im = imag(2 * v(fextb_far_v))
let dqs_re   = real(2 * v(dqs_far_t))
let dqs_im   = imag(2 * v(dqs_far_t))
wrdata channel_ac.txt thru_re thru_im fexta_re fexta_im fextb_re fextb_im dqs_re dqs_im
.endc
.end
"""
    (folder / "channel_ac.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "channel_ac")
    names = ["thru_re", "thru_im", "fexta_re", "fexta_im", "fextb_re", "fextb_im", "dqs_re", "dqs_im"]
    table = spice.read_table(folder / "channel_ac.txt", names)
    if table["time"].size != points:
        raise spice.SimulationError(f"channel ac run gave {table['time'].size} points, expected {points}")
    frequency = table["time"]
    s21 = {"thru":   table["thru_re"] + 1j * table["thru_im"],
           "fext_a": table["fexta_re"] + 1j * table["fexta_im"],
           "fext_b": table["fextb_re"] + 1j * table["fextb_im"],
           "dqs":    table["dqs_re"] + 1j * table["dqs_im"]}
    return frequency, s21


def pulse_run(folder=None, width=UI, edge=EDGE, start=START, span=SPAN):
    """Transient of a 1 V one-UI pulse through the reference impedance into the victim; returns time and v(far_v)."""
    folder = folder or spice.work_folder("channel")
    rise, fall = start + edge, start + width
    deck = f"""AROX channel pulse
.include "{spice.ROOT / BENCH_MODEL}"
Vthru src_thru 0 pwl(0 0 {start:g} 0 {rise:g} 1 {fall:g} 1 {fall + edge:g} 0)
{_terminated("thru", "v")}
.control
set num_threads=1
tran 1p {span:g} 0 1p
wrdata channel_pulse.txt v(src_thru) v(thru_far_v)
.endc
.end
"""
    (folder / "channel_pulse.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "channel_pulse")
    table = spice.read_table(folder / "channel_pulse.txt", ["source", "far"])
    if table["time"][-1] < 0.99 * span:
        raise spice.SimulationError(f"channel transient stopped at {table['time'][-1]:g} s")
    return table["time"], table["far"]


def pulse_check(folder=None):
    """Transient pulse response, its prediction from S21, and the largest difference between them."""
    folder = folder or spice.work_folder("channel")
    frequency, s21 = ac_run(folder)
    time, far = pulse_run(folder)
    predicted = pulse_from_s21(frequency, s21["thru"], time)
    return {"frequency": frequency, "s21": s21, "time": time, "transient": far, "predicted": predicted,
            "error": float(np.max(np.abs(far - predicted)))}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="channel loss and pulse response")
    parser.add_argument("--corner", default=spice.corner_name(), choices=["tt", "ss", "ff"],
                        help="accepted for symmetry with the other benches; the channel is passive")
    parser.parse_args(argv)

    result = pulse_check()
    frequency, s21 = result["frequency"], result["s21"]
    time, far = result["time"], result["transient"]
    peak = int(np.argmax(far))
    print(f"loss_db = {loss_db(frequency, s21['thru'], 800e6):.3f}")
    print(f"fext_a_db = {-loss_db(frequency, s21['fext_a'], 800e6):.2f}")
    print(f"fext_b_db = {-loss_db(frequency, s21['fext_b'], 800e6):.2f}")
    print(f"dqs_loss_db = {loss_db(frequency, s21['dqs'], 800e6):.3f}")
    print(f"pulse_peak_mv = {1e3 * far[peak]:.1f}")
    print(f"pulse_delay_ps = {1e12 * (time[peak] - (START + (UI + EDGE) / 2)):.0f}")
    print(f"pulse_error_mv = {1e3 * result['error']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

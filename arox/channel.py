# ==============================================================================
# channel.py : channel models, their vector fit and measurements
# ==============================================================================

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import prbs, spice

REFERENCE = 40.0          # ohm, at both ends of every line
UI        = 625e-12
EDGE      = 60e-12        # 0-100 % edge of the test pulse
START     = 100e-12       # start of the pulse's rising edge
STEP      = 10e6          # ac sweep step, sets a 100 ns FFT window
TOP       = 10e9          # ac sweep end
SPAN      = 8e-9          # transient length

BENCH_MODEL = "bench_models/channel.spice"

# Per-unit-length values, per 30 ps cell of line
TRACE = {"l": 1.2e-9, "cg": 0.66e-12, "cm": 0.045e-12, "kl": 0.1, "kl2": 0.02, "r": 0.1,
         "rs1": 1.8, "ls1": 0.51e-9, "rs2": 3.0, "ls2": 0.16e-9, "rd": 600.0, "cd": 0.19e-12}
JOINT = {"l": 1.4e-9, "cg": 0.42e-12, "cm": 0.045e-12, "kl": 0.15, "kl2": 0.03, "r": 0.05}
TRACE_CELLS = 40          # 1.2 ns of trace
JOINT_CELLS = 2           # about 53 ps of connector
PAD         = 200e-15     # pad and ESD at each end of each line

# The uncoupled DQS line loses no energy to neighbours, so its second skin
# branch is 25 % stronger to follow the DQ victim up to 2.4 GHz.
DQS_SKIN2 = 1.25

SECTIONS       = 100      # trace sections of 12 ps
JOINT_SECTIONS = 4        # connector sections of about 13 ps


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
# Model text
# ------------------------------------------------------------------------------

def _values(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def _fraction(value):
    return f"{value:.6g}"


def _subcircuits():
    trace = dict(TRACE)
    dqs = dict(TRACE, c=TRACE["cg"] + 2 * TRACE["cm"], rs2=TRACE["rs2"] * DQS_SKIN2, ls2=TRACE["ls2"] * DQS_SKIN2)
    for name in ("cg", "cm", "kl", "kl2"):
        dqs.pop(name)
    series3 = {name: trace[name] for name in ("l", "kl", "kl2", "r", "rs1", "ls1", "rs2", "ls2")}
    shunt3 = {name: trace[name] for name in ("cg", "cm", "rd", "cd")}
    joint_series3 = {name: JOINT[name] for name in ("l", "kl", "kl2", "r")}
    joint_shunt3 = {name: JOINT[name] for name in ("cg", "cm")}
    series1 = {name: dqs[name] for name in ("l", "r", "rs1", "ls1", "rs2", "ls2")}
    shunt1 = {name: dqs[name] for name in ("c", "rd", "cd")}
    joint_series1 = {name: JOINT[name] for name in ("l", "r")}
    joint_shunt1 = {"c": JOINT["cg"] + 2 * JOINT["cm"]}

    lines = ["* " + "-" * 78, "* Coupled sections", "* " + "-" * 78, ""]
    lines += [f".subckt CHANNEL_SERIES3 ai vi bi ao vo bo", f"+ n=1 {_values(series3)}"]
    for line in "avb":
        lines += [f"R{line}    {line}i  {line}1  {{n*r}}",
                  f"Rs{line}1  {line}1  {line}2  {{n*rs1}}",
                  f"Ls{line}1  {line}1  {line}2  {{n*ls1}}",
                  f"Rs{line}2  {line}2  {line}3  {{n*rs2}}",
                  f"Ls{line}2  {line}2  {line}3  {{n*ls2}}",
                  f"L{line}    {line}3  {line}o  {{n*l}}"]
    lines += ["Kav   La  Lv  {kl}", "Kvb   Lv  Lb  {kl}", "Kab   La  Lb  {kl2}", ".ends", ""]

    lines += [f".subckt CHANNEL_SHUNT3 a v b", f"+ n=1 {_values(shunt3)}"]
    for line in "avb":
        lines += [f"C{line}    {line}   0    {{n*cg}}",
                  f"Rd{line}   {line}   d{line}   {{rd/n}}",
                  f"Cd{line}   d{line}  0    {{n*cd}}"]
    lines += ["Cav   a   v    {n*cm}", "Cvb   v   b    {n*cm}", ".ends", ""]

    lines += [f".subckt CHANNEL_JOINT_SERIES3 ai vi bi ao vo bo", f"+ n=1 {_values(joint_series3)}"]
    for line in "avb":
        lines += [f"R{line}    {line}i  {line}1  {{n*r}}", f"L{line}    {line}1  {line}o  {{n*l}}"]
    lines += ["Kav   La  Lv  {kl}", "Kvb   Lv  Lb  {kl}", "Kab   La  Lb  {kl2}", ".ends", ""]

    lines += [f".subckt CHANNEL_JOINT_SHUNT3 a v b", f"+ n=1 {_values(joint_shunt3)}"]
    lines += [f"C{line}    {line}   0    {{n*cg}}" for line in "avb"]
    lines += ["Cav   a   v    {n*cm}", "Cvb   v   b    {n*cm}", ".ends", ""]

    lines += ["* " + "-" * 78, "* Single-line sections", "* " + "-" * 78, ""]
    lines += [f".subckt CHANNEL_SERIES1 i o", f"+ n=1 {_values(series1)}",
              "R     i   n1  {n*r}", "Rs1   n1  n2  {n*rs1}", "Ls1   n1  n2  {n*ls1}",
              "Rs2   n2  n3  {n*rs2}", "Ls2   n2  n3  {n*ls2}", "L     n3  o   {n*l}", ".ends", ""]
    lines += [f".subckt CHANNEL_SHUNT1 a", f"+ n=1 {_values(shunt1)}",
              "C     a   0   {n*c}", "Rd    a   d   {rd/n}", "Cd    d   0   {n*cd}", ".ends", ""]
    lines += [f".subckt CHANNEL_JOINT_SERIES1 i o", f"+ n=1 {_values(joint_series1)}",
              "R     i   n1  {n*r}", "L     n1  o   {n*l}", ".ends", ""]
    lines += [f".subckt CHANNEL_JOINT_SHUNT1 a", f"+ n=1 {_values(joint_shunt1)}",
              "C     a   0   {n*c}", ".ends", ""]
    return lines


def _ladder(near, far, prefixes, sections, joint_sections):
    """Pi ladder of trace sections, then connector sections, with the shunts of adjacent halves merged."""
    suffix = "3" if len(prefixes) == 3 else "1"
    tag = "" if len(prefixes) == 3 else prefixes[0]
    trace, joint = TRACE_CELLS / sections, JOINT_CELLS / joint_sections
    count = sections + joint_sections
    nodes = [near] + [[f"{prefix}{index}" for prefix in prefixes] for index in range(1, count)] + [far]
    lengths = [trace] * sections + [joint] * joint_sections
    lines = []
    for index, node in enumerate(nodes):
        shares = {"trace": 0.0, "joint": 0.0}
        for section in (index - 1, index):
            if 0 <= section < count:
                shares["trace" if section < sections else "joint"] += lengths[section] / 2
        place = " ".join(node)
        if shares["trace"]:
            lines.append(f"XS{tag}{index} {place} CHANNEL_SHUNT{suffix} n={_fraction(shares['trace'])}")
        if shares["joint"]:
            lines.append(f"XJS{tag}{index} {place} CHANNEL_JOINT_SHUNT{suffix} n={_fraction(shares['joint'])}")
        if index == count:
            break
        after = " ".join(nodes[index + 1])
        if index < sections:
            lines.append(f"XT{tag}{index + 1} {place} {after} CHANNEL_SERIES{suffix} n={_fraction(trace)}")
        else:
            lines.append(f"XJ{tag}{index + 1 - sections} {place} {after} CHANNEL_JOINT_SERIES{suffix} "
                         f"n={_fraction(joint)}")
    return lines


def ladder_text(sections=SECTIONS, joint_sections=JOINT_SECTIONS, pad=PAD):
    """CHANNEL_DQ3 and CHANNEL_DQS as RLGC ladders, the converged reference at the default sections."""
    if sections < 1 or joint_sections < 1:
        raise ValueError("every ladder needs at least one section")
    rule = "* " + "=" * 78
    lines = [rule, "* channel.spice : DQ and DQS board channel bench models", rule, "",
             "* Generated by python3 -m arox.channel --write-model from the values in",
             "* arox/channel.py. Change them there and regenerate.", "",
             f"* Every line is {sections} pi sections of {1e12 * TRACE_CELLS * 30e-12 / sections:.3g} ps of trace and "
             f"{joint_sections} of connector.",
             "* Values are given per 30 ps cell and scaled by n, the cells in a section, and",
             "* the shunts of adjacent half sections are merged at each inner node. The",
             "* R||L branches raise the series resistance with frequency as the skin effect",
             "* does, and Rd-Cd adds a conductance rising with frequency for the dielectric",
             "* loss. Inductive coupling exceeds capacitive coupling, so far-end crosstalk",
             "* appears.", ""]
    lines += _subcircuits()

    lines += ["* " + "-" * 78, "* DQ victim with both neighbours", "* " + "-" * 78, "",
              "* 1.2 ns of trace from the DRAM, then the connector at the receiver end",
              ".subckt CHANNEL_DQ3 near_a near_v near_b far_a far_v far_b"]
    lines += [f"Cpad_n{line} near_{line} 0 {pad:.6g}" for line in "avb" if pad]
    lines += _ladder(["near_a", "near_v", "near_b"], ["far_a", "far_v", "far_b"], ["a", "v", "b"],
                     sections, joint_sections)
    lines += [f"Cpad_f{line} far_{line} 0 {pad:.6g}" for line in "avb" if pad]
    lines += [".ends", ""]

    lines += ["* " + "-" * 78, "* DQS pair", "* " + "-" * 78, "",
              "* Two uncoupled lines of the same length, following the DQ victim's loss",
              ".subckt CHANNEL_DQS near_t near_c far_t far_c"]
    lines += [f"Cpad_n{line} near_{line} 0 {pad:.6g}" for line in "tc" if pad]
    for line in "tc":
        lines += _ladder([f"near_{line}"], [f"far_{line}"], [line], sections, joint_sections)
    lines += [f"Cpad_f{line} far_{line} 0 {pad:.6g}" for line in "tc" if pad]
    lines += [".ends"]
    return "\n".join(lines) + "\n"


def write_ladder(path, sections=SECTIONS, joint_sections=JOINT_SECTIONS, pad=PAD):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ladder_text(sections, joint_sections, pad))
    return path


def element_count(text):
    """Elements of CHANNEL_DQ3 and CHANNEL_DQS once flattened, as {name: count}."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends", text):
        blocks[match[1].upper()] = [line.split() for line in match[2].split("\n")
                                    if line.strip() and not line.lstrip().startswith(("*", "+"))]

    def count(name, stack=()):
        if name not in blocks:
            raise ValueError(f"no subcircuit {name}")
        if name in stack:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in blocks[name]:
            if words[0][0] in "xX":
                total += count([word for word in words if "=" not in word][-1].upper(), stack + (name,))
            else:
                total += 1
        return total

    return {name: count(name) for name in ("CHANNEL_DQ3", "CHANNEL_DQS")}

# ------------------------------------------------------------------------------
# Vector fit with the delay taken out
# ------------------------------------------------------------------------------

DELAY      = 1.15e-9      # just below the fastest mode's flight time
FIT_TOP    = 4e9          # fitted band, from DC
FIT_POLES  = 16           # poles to start from, in conjugate pairs
FIT_PASSES = 8
DAMPING    = 0.3          # least |Re p| / |Im p| of a fitted pole
DIRECT     = False        # no direct term, so every entry falls off above the fit
RIDGE      = 1e-4         # weight against large coefficients, per sample
PASSIVE    = 1 - 1e-6     # largest singular value allowed
STATE_C    = 1e-12        # capacitor of every state node


def _relocation_basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.array(columns).T


def state_basis(s, poles):
    """Transfers from a port's incident wave to its state nodes, as realised: one column per state output.

    A real pole p is an RC low-pass, |p| / (s + |p|). A complex pair is a series RLC, read across C and
    across R: |p|^2 / D(s) and -2 Re(p) s / D(s), with D(s) = s^2 - 2 Re(p) s + |p|^2.
    """
    s = np.asarray(s, dtype=complex)
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(-pole.real / (s - pole.real))
        else:
            denominator = s * s - 2 * pole.real * s + abs(pole) ** 2
            columns += [abs(pole) ** 2 / denominator, -2 * pole.real * s / denominator]
    return np.array(columns).T


def _design(s, basis, delays, direct, delay):
    columns = [basis * np.exp(-s * group * delay)[:, None] for group in delays]
    if direct:
        columns.append(np.ones((len(s), 1)))
    return np.hstack(columns)


def _real_rows(matrix):
    return np.vstack([matrix.real, matrix.imag])


def _state_matrix(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix, column = np.zeros((size, size)), np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[index, index], column[index] = pole.real, 1
            index += 1
        else:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[index] = 2
            index += 2
    return matrix, column


def _relocate(s, entries, poles, delay):
    basis = _relocation_basis(s, poles)
    count = basis.shape[1]

    # Weights of the common denominator, one QR per entry
    rows, right = [], []
    for values, delays, direct in entries:
        known = _design(s, basis, delays, direct, delay)
        system = _real_rows(np.hstack([known, -values[:, None] * basis]))
        orthogonal, triangle = np.linalg.qr(system)
        size = known.shape[1]
        rows.append(triangle[size:size + count, size:])
        right.append(orthogonal[:, size:size + count].T @ np.concatenate([values.real, values.imag]))
    weights = np.linalg.lstsq(np.vstack(rows), np.concatenate(right), rcond=None)[0]

    # Its zeros are the new poles
    matrix, column = _state_matrix(poles)
    zeros = np.linalg.eigvals(matrix - np.outer(column, weights))

    # Unstable zeros are mirrored into the left half plane, and every pole keeps
    # a damping of at least DAMPING. Nearly undamped poles carry little of the
    # fit but would ring in a transient and hold its time step down.
    zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
    zeros = np.minimum(zeros.real, -DAMPING * np.abs(zeros.imag)) + 1j * zeros.imag
    found = [complex(zero.real, 0) if abs(zero.imag) < 1e-9 * abs(zero) else zero
             for zero in zeros if zero.imag >= 0 or abs(zero.imag) < 1e-9 * abs(zero)]
    return np.array(sorted(found, key=lambda pole: (abs(pole.imag), pole.real)))


def vector_fit(frequency, entries, delay=DELAY, count=FIT_POLES, passes=FIT_PASSES, top=FIT_TOP):
    """Common poles and realised coefficients for entries given as (values, delay groups, direct term).

    Each entry is fitted as the sum over its groups m of a rational function times exp(-s m delay).
    Returns the poles (one of each pair) and one coefficient vector per entry, in state_basis columns
    for each group in turn, then the direct term.
    """
    frequency = np.asarray(frequency, dtype=float)
    for values, _, _ in entries:
        _checked(frequency, values)
    chosen = frequency <= top
    if np.count_nonzero(chosen) < 2 * count:
        raise ValueError(f"{np.count_nonzero(chosen)} points up to {top:g} Hz are too few for {count} poles")
    s = 2j * np.pi * frequency[chosen]
    entries = [(np.asarray(values)[chosen], delays, direct) for values, delays, direct in entries]
    peaks = np.linspace(2 * np.pi * top / count, 2 * np.pi * top, count // 2)
    poles = np.array([complex(-peak / 100, peak) for peak in peaks])
    for _ in range(passes):
        poles = _relocate(s, entries, poles, delay)
    if np.any(np.array([pole.real for pole in poles]) >= 0):
        raise ValueError("the fit left a pole on or right of the imaginary axis")

    # A reflection and its echo have nearly equal bases at low frequency, and a
    # plain least-squares fit answers with large coefficients of opposite sign
    # that stall the transient. A small ridge term keeps them near 1.
    basis = state_basis(s, poles)
    coefficients = []
    for values, delays, direct in entries:
        system = _real_rows(_design(s, basis, delays, direct, delay))
        right = np.concatenate([values.real, values.imag])
        ridge = RIDGE * np.sqrt(len(s)) * np.eye(system.shape[1])
        coefficients.append(np.linalg.lstsq(np.vstack([system, ridge]),
                                            np.concatenate([right, np.zeros(system.shape[1])]), rcond=None)[0])
    return poles, coefficients


def fitted_response(frequency, poles, coefficients, delays, direct, delay=DELAY):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return _design(s, state_basis(s, poles), delays, direct, delay) @ coefficients


def _groups(row, column, half):
    """Delay groups of an S-matrix entry: ports on one side see reflections and their echo, across sees the line."""
    if (row < half) == (column < half):
        return (0, 2), DIRECT
    return (1,), False


def fit_matrix(frequency, matrix, **options):
    """Fit of one reciprocal S-matrix with ports listed near side first, then far side.

    Returns the poles and a table whose entry [i][j] holds the coefficients of S(i, j), shared with S(j, i).
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.ndim != 3 or matrix.shape[1] != matrix.shape[2] or matrix.shape[1] % 2:
        raise ValueError(f"an S-matrix of shape {matrix.shape} is not square with an even port count")
    size = matrix.shape[1]
    pairs = [(row, column) for row in range(size) for column in range(row, size)]
    entries = [(0.5 * (matrix[:, row, column] + matrix[:, column, row]),) + _groups(row, column, size // 2)
               for row, column in pairs]
    poles, coefficients = vector_fit(frequency, entries, **options)
    table = [[None] * size for _ in range(size)]
    for (row, column), values in zip(pairs, coefficients):
        table[row][column] = table[column][row] = values

    # Passivity by scaling. The ladder is lossless at DC for a wave entering
    # both ends at once, so the fit can exceed a singular value of 1 there by
    # its own error. The scale moves S21 by about 1e-3 dB.
    largest = largest_singular_value(passivity_grid(), poles, table, options.get("delay", DELAY))
    if largest > PASSIVE:
        table = [[values * PASSIVE / largest for values in line] for line in table]
    return poles, table


def fit_channel(frequency, dq3, dqs, **options):
    """Fits of the pad-less CHANNEL_DQ3 (6 x 6) and one CHANNEL_DQS line (2 x 2), as {name: (poles, table)}."""
    return {"dq3": fit_matrix(frequency, dq3, **options), "dqs": fit_matrix(frequency, dqs, **options)}


def passivity_grid():
    """5 MHz steps to 20 GHz, then logarithmic to 10 THz."""
    return np.concatenate([np.arange(0, 20e9, 5e6), np.geomspace(20e9, 1e13, 2000)])


def fitted_s_matrix(frequency, poles, table, delay=DELAY):
    size = len(table)
    found = np.zeros((len(frequency), size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            delays, direct = _groups(row, column, size // 2)
            found[:, row, column] = fitted_response(frequency, poles, table[row][column], delays, direct, delay)
    return found


def largest_singular_value(frequency, poles, table, delay=DELAY):
    return float(np.max(np.linalg.svd(fitted_s_matrix(frequency, poles, table, delay), compute_uv=False)))


def _number(value):
    return f"{value:.9g}"


def _fitted_subcircuit(name, ports, poles, table, delay, pad):
    """SPICE text of one fitted subcircuit: wave ports, state networks, and a T line for each delay group."""
    size, half = len(ports), len(ports) // 2
    lines = [f".subckt {name} {' '.join(ports)}"]

    # Ports and incident waves
    for port in ports:
        lines += [f"Cpad_{port} {port} 0 {pad:.6g}"] if pad else []
        lines += [f"Rref_{port} {port} q_{port} {REFERENCE:g}",
                  f"Bin_{port} a_{port} 0 V=v({port})-0.5*v(q_{port})"]

    # States of each incident wave
    states = {}
    for port in ports:
        terms = []
        for index, pole in enumerate(poles):
            node = f"{port}_{index}"
            if pole.imag == 0:
                lines += [f"Rz_{node} a_{port} z_{node} {_number(1 / (-pole.real * STATE_C))}",
                          f"Cz_{node} z_{node} 0 {STATE_C:g}"]
                terms.append([(f"z_{node}", 1.0)])
            else:
                inductance = 1 / (abs(pole) ** 2 * STATE_C)
                lines += [f"Rs_{node} a_{port} m_{node} {_number(-2 * pole.real * inductance)}",
                          f"Ls_{node} m_{node} c_{node} {_number(inductance)}",
                          f"Cs_{node} c_{node} 0 {STATE_C:g}"]
                terms += [[(f"c_{node}", 1.0)], [(f"a_{port}", 1.0), (f"m_{node}", -1.0)]]
        states[port] = terms

    # Scattered waves
    count = len(states[ports[0]])
    for row, port in enumerate(ports):
        sums = {}
        for column, source in enumerate(ports):
            delays, direct = _groups(row, column, half)
            values = table[row][column]
            for position, group in enumerate(delays):
                weights = sums.setdefault(group, {})
                for state, weight in zip(states[source], values[position * count:(position + 1) * count]):
                    for node, sign in state:
                        weights[node] = weights.get(node, 0.0) + sign * weight
            if direct:
                weights = sums.setdefault(0, {})
                weights[f"a_{source}"] = weights.get(f"a_{source}", 0.0) + values[-1]
        expressions = {group: "+".join(f"({_number(weight)})*v({node})" for node, weight in weights.items())
                       for group, weights in sums.items()}
        delayed = [group for group in sorted(expressions) if group]
        for group in delayed:
            lines += [f"Bt{group}_{port} t{group}_{port} 0 V={expressions[group]}",
                      f"T{group}_{port} t{group}_{port} 0 o{group}_{port} 0 Z0={REFERENCE:g} "
                      f"TD={_number(group * delay)} rel=10",
                      f"Ro{group}_{port} o{group}_{port} 0 {REFERENCE:g}"]
        wave = [expressions[0]] if 0 in expressions else []
        wave += [f"v(o{group}_{port})" for group in delayed]
        lines.append(f"Bout_{port} q_{port} 0 V=2*({'+'.join(wave)})")
    lines.append(".ends")
    return lines


def fit_text(fits, delay=DELAY, pad=PAD):
    """The bench model file: CHANNEL_DQ3 and CHANNEL_DQS as vector fits of the converged ladder."""
    rule = "* " + "=" * 78
    lines = [rule, "* channel.spice : DQ and DQS board channel bench models", rule, "",
             "* Generated by python3 -m arox.channel --write-model, which fits the S-matrices",
             "* of the converged ladder in arox/channel.py. Change the ladder there and",
             "* regenerate.", "",
             "* Every port is a 40 ohm wave port behind its pad capacitance. The incident",
             "* wave drives RC and RLC state networks, and the scattered wave sums them,",
             f"* directly for ports on the same side and through a {delay * 1e9:g} ns T line for ports",
             "* across the channel. Echoes between ports on one side go through a T line",
             "* of twice that delay.", ""]
    poles, table = fits["dq3"]
    lines += ["* " + "-" * 78, "* DQ victim with both neighbours", "* " + "-" * 78, ""]
    lines += _fitted_subcircuit("CHANNEL_DQ3", list(PORTS3), poles, table, delay, pad)
    poles, table = fits["dqs"]
    lines += ["", "* " + "-" * 78, "* DQS pair", "* " + "-" * 78, "",
              "* Two uncoupled lines of the same fit", ".subckt CHANNEL_DQS near_t near_c far_t far_c"]
    lines += ["Xline_t near_t far_t CHANNEL_DQS_LINE", "Xline_c near_c far_c CHANNEL_DQS_LINE", ".ends", ""]
    lines += _fitted_subcircuit("CHANNEL_DQS_LINE", ["near", "far"], poles, table, delay, pad)
    return "\n".join(lines) + "\n"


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


def ac_run(folder=None, step=STEP, top=TOP, model=None):
    """S21 of the victim and both far-end crosstalk transfers into the victim, 40 ohm reference.

    Returns the frequencies (0, step, ... top) and a dict of complex arrays: thru, fext_a, fext_b
    and dqs (one line of CHANNEL_DQS).
    """
    folder = folder or spice.work_folder("channel")
    points = int(round(top / step)) + 1
    deck = f"""AROX channel ac
.include "{model or spice.ROOT / BENCH_MODEL}"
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


PORTS3 = ("near_a", "near_v", "near_b", "far_a", "far_v", "far_b")
PORTS1 = ("near_t", "far_t")


def s_matrix_run(folder=None, model=None, step=STEP, top=TOP):
    """Full S-matrices in the reference impedance: CHANNEL_DQ3 (6 x 6, PORTS3 order) and one CHANNEL_DQS line.

    Each port in turn is driven by 1 V behind the reference impedance with every other port terminated.
    Returns the frequencies and the arrays of shape (points, 6, 6) and (points, 2, 2).
    """
    folder = folder or spice.work_folder("channel/s_matrix")
    points = int(round(top / step)) + 1
    lines = ["AROX channel S-matrix", f'.include "{model or spice.ROOT / BENCH_MODEL}"']
    names = []
    for drive, driven in enumerate(PORTS3):
        for port in PORTS3:
            source = f"src{drive}" if port == driven else "0"
            lines.append(f"R{drive}_{port} {source} d{drive}_{port} {REFERENCE:g}")
        lines += [f"V{drive} src{drive} 0 dc 0 ac 1",
                  f"X{drive} " + " ".join(f"d{drive}_{port}" for port in PORTS3) + " CHANNEL_DQ3"]
    for drive, driven in enumerate(PORTS1):
        for port in ("near_t", "near_c", "far_t", "far_c"):
            source = f"strobe_src{drive}" if port == driven else "0"
            lines.append(f"Rs{drive}_{port} {source} s{drive}_{port} {REFERENCE:g}")
        lines += [f"Vs{drive} strobe_src{drive} 0 dc 0 ac 1",
                  f"Xs{drive} " + " ".join(f"s{drive}_{port}" for port in ("near_t", "near_c", "far_t", "far_c"))
                  + " CHANNEL_DQS"]
    lines += [".control", "set num_threads=1", f"ac lin {points} 0 {top:g}"]
    for group, ports, node in (("d", PORTS3, "d"), ("s", PORTS1, "s")):
        for drive, driven in enumerate(ports):
            for index, port in enumerate(ports):
                wave = f"2 * v({node}{drive}_{port})" + (" - 1" if port == driven else "")
                name = f"{group}{index}{drive}"
                lines += [f"let {name}_re = real({wave})", f"let {name}_im = imag({wave})"]
                names += [f"{name}_re", f"{name}_im"]
    lines += ["wrdata channel_s.txt " + " ".join(names), ".endc", ".end"]
    (folder / "channel_s.txt").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, "channel_s")
    table = spice.read_table(folder / "channel_s.txt", names)
    if table["time"].size != points:
        raise spice.SimulationError(f"S-matrix run gave {table['time'].size} points, expected {points}")
    found = {}
    for group, size in (("d", 6), ("s", 2)):
        found[group] = np.array([[table[f"{group}{row}{column}_re"] + 1j * table[f"{group}{row}{column}_im"]
                                  for column in range(size)] for row in range(size)]).transpose(2, 0, 1)
    return table["time"], found["d"], found["s"]


def fit_ladder(folder=None):
    """Vector fits of the converged ladder, from an ngspice ac run of its pad-less form."""
    folder = Path(folder or spice.work_folder("channel/reference"))
    ladder = write_ladder(folder / "ladder_without_pads.spice", pad=0.0)
    frequency, dq3, dqs = s_matrix_run(folder, model=ladder)
    return fit_channel(frequency, dq3, dqs)


def model_text(folder=None):
    """The bench model file, generated from the converged ladder."""
    return fit_text(fit_ladder(folder))


def write_model(path=None, folder=None):
    path = Path(path or spice.ROOT / BENCH_MODEL)
    path.write_text(model_text(folder))
    return path


def reference_run(folder=None):
    """S-matrices of the converged ladder with its pads, generated and run in a work folder."""
    folder = Path(folder or spice.work_folder("channel/reference"))
    ladder = write_ladder(folder / "ladder.spice")
    return s_matrix_run(folder, model=ladder)


def comparison(folder=None, model=None):
    """A model's S-matrices and pulse cursors against the converged ladder's, both from ngspice ac runs."""
    folder = Path(folder or spice.work_folder("channel/comparison"))
    frequency, ladder3, ladder1 = reference_run(folder / "ladder")
    (folder / "model").mkdir(parents=True, exist_ok=True)
    _, model3, model1 = s_matrix_run(folder / "model", model=model)
    band = (frequency > 0) & (frequency <= FOLLOW_TOP)
    found = {"frequency": frequency, "ladder": (ladder3, ladder1), "model": (model3, model1)}
    found["thru_db"] = largest_difference_db(frequency, model3[:, 4, 1], ladder3[:, 4, 1])
    found["outer_db"] = max(largest_difference_db(frequency, model3[:, 3 + line, line], ladder3[:, 3 + line, line])
                            for line in (0, 2))
    found["dqs_db"] = largest_difference_db(frequency, model1[:, 1, 0], ladder1[:, 1, 0])
    found["entry_error"] = float(np.max(np.abs(model3 - ladder3)[band]))
    found["dqs_entry_error"] = float(np.max(np.abs(model1 - ladder1)[band]))
    found["singular"] = float(max(np.max(np.linalg.svd(model3, compute_uv=False)),
                                  np.max(np.linalg.svd(model1, compute_uv=False))))
    for name, model_s21, ladder_s21 in (("cursor", model3[:, 4, 1], ladder3[:, 4, 1]),
                                        ("dqs_cursor", model1[:, 1, 0], ladder1[:, 1, 0])):
        fitted, reference = cursors(frequency, model_s21), cursors(frequency, ladder_s21)
        found[f"{name}s"] = (fitted, reference)
        found[f"{name}_change"] = max(abs(fitted[k] - reference[k]) for k in CURSORS) / reference[0]
    return found


def pulse_run(folder=None, width=UI, edge=EDGE, start=START, span=SPAN, model=None):
    """Transient of a 1 V one-UI pulse through the reference impedance into the victim; returns time and v(far_v)."""
    folder = folder or spice.work_folder("channel")
    rise, fall = start + edge, start + width
    deck = f"""AROX channel pulse
.include "{model or spice.ROOT / BENCH_MODEL}"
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


def pulse_check(folder=None, model=None):
    """Transient pulse response, its prediction from S21, and the largest difference between them."""
    folder = folder or spice.work_folder("channel")
    frequency, s21 = ac_run(folder, model=model)
    time, far = pulse_run(folder, model=model)
    predicted = pulse_from_s21(frequency, s21["thru"], time)
    return {"frequency": frequency, "s21": s21, "time": time, "transient": far, "predicted": predicted,
            "error": float(np.max(np.abs(far - predicted)))}


# ------------------------------------------------------------------------------
# Cursors and convergence
# ------------------------------------------------------------------------------

CURSORS = (-1, 0, 1, 2, 3, 4)
FOLLOW_TOP = 2.4e9


def cursors(frequency, s21, amplitude=1.0):
    """Pulse cursors at the far end for a one-UI pulse, from S21: {k: volts} at the peak plus k UI."""
    frequency, s21 = _checked(frequency, s21)
    time = np.arange(0, 1 / (frequency[1] - frequency[0]) / 4, 1e-12)
    wave = pulse_from_s21(frequency, s21, time, amplitude=amplitude)
    peak = time[int(np.argmax(wave))]
    if peak + max(CURSORS) * UI > time[-1]:
        raise ValueError("the pulse peaks too late for its cursors to fit the FFT window")
    return {k: float(np.interp(peak + k * UI, time, wave)) for k in CURSORS}


def largest_difference_db(frequency, first, second, top=FOLLOW_TOP):
    """Largest |S21| difference in dB between two transfers from 10 MHz up to top."""
    frequency, first = _checked(frequency, first)
    _, second = _checked(frequency, second)
    chosen = (frequency >= 10e6) & (frequency <= top)
    if not np.any(chosen):
        raise ValueError(f"no data between 10 MHz and {top:g} Hz")
    if np.any(first[chosen] == 0) or np.any(second[chosen] == 0):
        raise ValueError("a transfer is zero in the compared band")
    return float(np.max(np.abs(20 * np.log10(np.abs(first[chosen]) / np.abs(second[chosen])))))


def convergence(folder=None, sections=SECTIONS, joint_sections=JOINT_SECTIONS):
    """S21 and pulse cursors of the ladder at N and 2N sections, from ngspice ac runs of generated models."""
    folder = folder or spice.work_folder("channel/convergence")
    found = {}
    for scale in (1, 2):
        place = Path(folder) / f"x{scale}"
        place.mkdir(parents=True, exist_ok=True)
        model = write_ladder(place / "channel.spice", scale * sections, scale * joint_sections)
        frequency, s21 = ac_run(place, model=model)
        found[scale] = {"frequency": frequency, "s21": s21, "cursors": cursors(frequency, s21["thru"])}
    frequency = found[1]["frequency"]
    main = found[2]["cursors"][0]
    return {"coarse": found[1], "fine": found[2],
            "thru_db": largest_difference_db(frequency, found[1]["s21"]["thru"], found[2]["s21"]["thru"]),
            "dqs_db": largest_difference_db(frequency, found[1]["s21"]["dqs"], found[2]["s21"]["dqs"]),
            "fext_db": max(largest_difference_db(frequency, found[1]["s21"][name], found[2]["s21"][name])
                           for name in ("fext_a", "fext_b")),
            "cursor_change": max(abs(found[1]["cursors"][k] - found[2]["cursors"][k]) for k in CURSORS) / main}

def lane_transient(folder=None, model=None, bits=50, vddq=None):
    """CPU cost of the channel alone in the lane's transient: PRBS7 victim, PRBS9 and PRBS11 neighbours, DQS.

    Drivers are 34 ohm sources with 100 ps edges, every far end 48 ohm to VDDQ, and the lane's solver
    options. Returns the CPU seconds of ngspice, its time points, the bits simulated, and the far ends of
    the victim, neighbour a and the true strobe line.
    """
    folder = folder or spice.work_folder("channel/lane_transient")
    vddq = spice.supply_q() if vddq is None else vddq
    low = vddq * 34 / (34 + 48)
    patterns = {"dq": prbs.prbs(7, bits, 1), "na": prbs.prbs(9, bits, 1), "nb": prbs.prbs(11, bits, 1),
                "dqs_t": np.arange(bits) % 2 == 0, "dqs_c": np.arange(bits) % 2 == 1}
    lines = ["AROX channel in a lane transient", f'.include "{model or spice.ROOT / BENCH_MODEL}"',
             f"Vddq vddq 0 {vddq:g}"]
    for name, bits_of in patterns.items():
        points = prbs.pwl(np.asarray(bits_of, dtype=int), UI, 100e-12, 0.0, vddq, delay=UI)
        lines += [f"V{name} {name}_src 0 PWL({prbs.pwl_text(points)})", f"R{name} {name}_src {name}_near 34"]
    lines += ["Xchannel na_near dq_near nb_near na_far dq_far nb_far CHANNEL_DQ3",
              "Xstrobe dqs_t_near dqs_c_near dqs_t_far dqs_c_far CHANNEL_DQS"]
    lines += [f"Rodt_{name} {name}_far vddq 48" for name in patterns]
    stop = (bits + 4) * UI
    lines += [".save v(dq_far) v(na_far) v(dqs_t_far) v(dqs_c_far)", ".option method=gear reltol=2e-3 klu",
              f".tran 5p {stop:.4g} 0 40p", ".control", "set num_threads=1", "run",
              "let points = length(time)", 'echo "points = $&points"',
              "wrdata lane_transient.txt v(dq_far) v(na_far) v(dqs_t_far)", ".endc", ".end"]
    (folder / "lane_transient.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run("\n".join(lines) + "\n", folder, "lane_transient")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = spice.read_table(folder / "lane_transient.txt", ["far", "neighbour", "strobe"])
    if table["time"][-1] < 0.99 * stop:
        raise spice.SimulationError(f"channel transient stopped at {table['time'][-1]:g} s")
    found = spice.measures(log)
    if "points" not in found:
        raise spice.SimulationError("the channel transient printed no point count")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    low_seen, high_seen = float(np.min(table["far"])), float(np.max(table["far"]))
    if not (low - 0.15 < low_seen and high_seen < vddq + 0.15 and high_seen - low_seen > 0.3 * (vddq - low)):
        raise spice.SimulationError(f"far end swings {low_seen:.3f} to {high_seen:.3f} V, not a data eye")
    return {"cpu_s": seconds, "points": int(found["points"]), "bits": bits, "time": table["time"],
            "far": table["far"], "neighbour": table["neighbour"], "strobe": table["strobe"]}

LONG_BITS = 500


def stability(folder=None, bits=LONG_BITS, model=None):
    """Far ends of the bench model and the converged ladder over a long lane-like run, and their differences.

    The differences are the largest over the first and the last 100 bits, in mV, for the victim, and
    over the last 100 bits for neighbour a and the true strobe line. The tail after the last bit is left
    out.
    """
    folder = Path(folder or spice.work_folder("channel/stability"))
    ladder = write_ladder(folder / "ladder.spice")
    fitted = lane_transient(folder / "model", model=model, bits=bits)
    reference = lane_transient(folder / "ladder", model=ladder, bits=bits)
    grid = np.arange(UI, (bits + 1) * UI, 2e-12)
    early, late = grid < 101 * UI, grid > (bits - 99) * UI

    def gap(name, part):
        difference = np.interp(grid, fitted["time"], fitted[name]) - np.interp(grid, reference["time"], reference[name])
        return 1e3 * float(np.max(np.abs(difference[part])))

    return {"early_mv": gap("far", early), "late_mv": gap("far", late), "strobe_late_mv": gap("strobe", late),
            "neighbour_late_mv": gap("neighbour", late), "low_v": float(np.min(fitted["far"])),
            "high_v": float(np.max(fitted["far"])), "model": fitted, "ladder": reference}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="channel loss and pulse response")
    parser.add_argument("--corner", default=spice.corner_name(), choices=["tt", "ss", "ff"],
                        help="accepted for symmetry with the other benches; the channel is passive")
    parser.add_argument("--write-model", action="store_true", help=f"regenerate {BENCH_MODEL} and stop")
    parser.add_argument("--convergence", action="store_true", help="compare the ladder at N and 2N sections")
    parser.add_argument("--compare", action="store_true", help="the bench model against the converged ladder")
    parser.add_argument("--stability", action="store_true",
                        help=f"{LONG_BITS}-bit lane-like transient of the bench model against the converged ladder")
    parser.add_argument("--cost", metavar="MODEL", nargs="*",
                        help="elements and CPU time of a 50-bit lane-like transient, this model and any given; "
                             "the word ladder stands for the converged ladder")
    arguments = parser.parse_args(argv)

    if arguments.write_model:
        print(f"wrote {write_model()}")
        return 0

    if arguments.convergence:
        found = convergence()
        print(f"sections = {SECTIONS}")
        print(f"halving_thru_db = {found['thru_db']:.4f}")
        print(f"halving_dqs_db = {found['dqs_db']:.4f}")
        print(f"halving_fext_db = {found['fext_db']:.4f}")
        print(f"halving_cursor_pct = {100 * found['cursor_change']:.3f}")
        for k in CURSORS:
            print(f"cursor_{k:+d}_mv = {1e3 * found['coarse']['cursors'][k]:.2f} "
                  f"(2N: {1e3 * found['fine']['cursors'][k]:.2f})")
        return 0

    if arguments.compare:
        found = comparison()
        print(f"fit_thru_db = {found['thru_db']:.4f}")
        print(f"fit_outer_db = {found['outer_db']:.4f}")
        print(f"fit_dqs_db = {found['dqs_db']:.4f}")
        print(f"fit_entry_error = {found['entry_error']:.5f}")
        print(f"fit_dqs_entry_error = {found['dqs_entry_error']:.5f}")
        print(f"fit_cursor_pct = {100 * found['cursor_change']:.3f}")
        print(f"fit_dqs_cursor_pct = {100 * found['dqs_cursor_change']:.3f}")
        print(f"fit_singular = {found['singular']:.7f}")
        fitted, reference = found["cursors"]
        for k in CURSORS:
            print(f"cursor_{k:+d}_mv = {1e3 * fitted[k]:.2f} (ladder: {1e3 * reference[k]:.2f})")
        return 0

    if arguments.stability:
        found = stability()
        for name in ("early_mv", "late_mv", "strobe_late_mv", "neighbour_late_mv", "low_v", "high_v"):
            print(f"{name} = {found[name]:.3f}")
        return 0

    if arguments.cost is not None:
        models = [spice.ROOT / BENCH_MODEL]
        for name in arguments.cost:
            models.append(write_ladder(spice.work_folder("channel/cost_ladder") / "ladder.spice")
                          if name == "ladder" else Path(name))
        for index, model in enumerate(models):
            counted = element_count(Path(model).read_text())
            run = lane_transient(spice.work_folder(f"channel/cost{index}"), model=Path(model).resolve())
            print(f"{model}: CHANNEL_DQ3 {counted['CHANNEL_DQ3']} and CHANNEL_DQS {counted['CHANNEL_DQS']} "
                  f"elements, {run['bits']} bits in {run['cpu_s']:.2f} CPU s, {run['points']} time points")
        return 0

    result = pulse_check()
    frequency, s21 = result["frequency"], result["s21"]
    time, far = result["time"], result["transient"]
    peak = int(np.argmax(far))
    pulse = cursors(frequency, s21["thru"])
    print(f"loss_db = {loss_db(frequency, s21['thru'], 800e6):.3f}")
    print(f"loss_1g6_db = {loss_db(frequency, s21['thru'], 1.6e9):.3f}")
    print(f"loss_2g4_db = {loss_db(frequency, s21['thru'], 2.4e9):.3f}")
    print(f"fext_a_db = {-loss_db(frequency, s21['fext_a'], 800e6):.2f}")
    print(f"fext_b_db = {-loss_db(frequency, s21['fext_b'], 800e6):.2f}")
    print(f"dqs_loss_db = {loss_db(frequency, s21['dqs'], 800e6):.3f}")
    print(f"dqs_follow_db = {largest_difference_db(frequency, s21['thru'], s21['dqs']):.3f}")
    print(f"pulse_peak_mv = {1e3 * far[peak]:.1f}")
    print(f"pulse_delay_ps = {1e12 * (time[peak] - (START + (UI + EDGE) / 2)):.0f}")
    print(f"pulse_error_mv = {1e3 * result['error']:.3f}")
    for k in CURSORS:
        print(f"cursor_{'m' if k < 0 else 'p'}{abs(k)}_mv = {1e3 * pulse[k]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

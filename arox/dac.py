# ==============================================================================
# dac.py : threshold DAC and summer bench
# ==============================================================================

import sys

import numpy as np

from . import spice

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

SWEEP       = 0.84     # V, differential input on each side of zero
SWEEP_STEP  = 0.06     # V, coarse because the crossing is found on a cubic through four points
CLAMP       = 100      # training clamp in codes
FULL        = 255
MEAN_CODE   = 128
SUMMERS     = 10
BIT_RATE    = 1.6e9
BIAS_LENGTH = 91       # um of res_high_po_0p35, about 10 uA into the nbias diode at tt
IREF_LENGTH = 106      # um, about 10 uA into the DAC reference at tt
SPLIT       = 9        # um, input common-mode resistors
AC_CODES    = (0, CLAMP, -CLAMP)

CODES = tuple(range(-FULL, FULL + 1))

# Drive at the CTLE's own output common mode of each corner, because the summer's headroom near full
# scale depends on it
INPUT_CM = {"tt": 1.21, "ss": 1.15, "ff": 1.27}


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def crossing(swept, output):
    """Input at which the output rises through zero, on a cubic through the four nearest points."""
    swept = np.asarray(swept, dtype=float)
    output = np.asarray(output, dtype=float)
    if swept.ndim != 1 or swept.shape != output.shape or swept.size < 2:
        raise MeasurementError("sweep and output must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(output))):
        raise MeasurementError("sweep holds a value that is not finite")
    if np.any(np.diff(swept) <= 0):
        raise MeasurementError("sweep does not rise")
    rising = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
    falling = np.nonzero((output[:-1] >= 0) & (output[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise MeasurementError(f"expected one rising zero crossing, found {len(rising)} rising and {len(falling)} falling")
    index = rising[0]
    low, high = swept[index], swept[index + 1]
    first = max(0, min(index - 1, swept.size - 4))
    near = slice(first, min(first + 4, swept.size))

    # Centre and scale the abscissa to keep the fit well conditioned
    centre, scale = (low + high) / 2, (high - low) / 2
    polynomial = np.polyfit((swept[near] - centre) / scale, output[near], swept[near].size - 1)
    roots = np.roots(polynomial)
    inside = [root.real * scale + centre for root in roots
              if abs(root.imag) < 1e-9 and -1 - 1e-9 <= root.real <= 1 + 1e-9]
    if len(inside) != 1:
        raise MeasurementError(f"the interpolating polynomial has {len(inside)} roots between {low} and {high}")
    return float(inside[0])


def thresholds(swept, output, code):
    """Threshold of each code from concatenated sweeps, one sweep per code value."""
    swept, output, code = (np.asarray(column, dtype=float) for column in (swept, output, code))
    if not (swept.shape == output.shape == code.shape):
        raise MeasurementError("columns differ in length")
    found = {}
    for value in np.unique(code):
        if value != round(value):
            raise MeasurementError(f"code {value} is not an integer")
        rows = code == value
        found[int(round(value))] = crossing(swept[rows], output[rows])
    return found


def figures(threshold):
    """Largest step, clamp range, full reach and reversals of a signed-code threshold map, in mV."""
    missing = [code for code in CODES if code not in threshold]
    if missing:
        raise MeasurementError(f"{len(missing)} codes have no threshold, the first is {missing[0]}")
    levels = np.array([threshold[code] for code in CODES]) * 1e3
    steps = np.diff(levels)
    zero = threshold[0] * 1e3
    return {
        "step_mv":   float(steps.max()),
        "range_mv":  float(min(threshold[CLAMP] * 1e3 - zero, zero - threshold[-CLAMP] * 1e3)),
        "reach_mv":  float(min(threshold[FULL] * 1e3 - zero, zero - threshold[-FULL] * 1e3)),
        "reversals": int(np.count_nonzero(steps <= 0)),
    }


def bandwidth(frequency, gain):
    """Frequency where the gain falls 3 dB below its value at the first point, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and gain must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(frequency <= 0):
        raise MeasurementError("frequency or gain holds a value that is not usable")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not rise")
    if gain[0] <= 0:
        raise MeasurementError("no gain at the first frequency")
    relative = gain / gain[0]
    below = np.nonzero(relative < 10 ** (-3 / 20))[0]
    if not len(below):
        raise MeasurementError("the gain never falls 3 dB within the sweep")
    index = below[0]
    level = np.log(10 ** (-3 / 20))
    low, high = np.log(relative[index - 1]), np.log(relative[index])
    fraction = (level - low) / (high - low)
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def at_thresholds(swept, column, code, threshold):
    """A swept quantity of each code, interpolated at that code's threshold."""
    swept, column, code = (np.asarray(values, dtype=float) for values in (swept, column, code))
    found = {}
    for value, level in threshold.items():
        rows = code == value
        if not rows.any():
            raise MeasurementError(f"code {value} has no sweep")
        found[value] = float(np.interp(level, swept[rows], column[rows]))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def levels(code, vdd):
    """Source levels of the sign and magnitude pins for a signed code."""
    magnitude = abs(code)
    setting = {"vsign": vdd if code < 0 else 0.0}
    for bit in range(8):
        setting[f"vmag{bit}"] = vdd if magnitude >> bit & 1 else 0.0
    return setting


def set_code(code, vdd):
    return [f"alter {name} dc = {level}" for name, level in levels(code, vdd).items()]


def deck(vdd, common_mode, codes=CODES, ac_codes=AC_CODES):
    magnitude = " ".join(f"mag{bit}" for bit in range(7, -1, -1))
    lines = [
        "* threshold DAC and summer bench",
        spice.includes(),
        "",
        "* supply and bias",
        "Vdd vdd 0 {vdd}",
        "Vsummer vdd vdd_summer 0",
        "Vdac vdd vdd_dac 0",
        "Viref vdd iref_top 0",
        f"XRbias vdd nbias 0 sky130_fd_pr__res_high_po_0p35 L={BIAS_LENGTH} mult=1 m=1",
        "XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
        "nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1",
        f"XRiref iref_top iref 0 sky130_fd_pr__res_high_po_0p35 L={IREF_LENGTH} mult=1 m=1",
        "",
        "* input, differential source across a kit-resistor common-mode split",
        f"Vcm cm 0 {common_mode}",
        f"XRsplitp cm inp 0 sky130_fd_pr__res_high_po_0p35 L={SPLIT} mult=1 m=1",
        f"XRsplitn cm inn 0 sky130_fd_pr__res_high_po_0p35 L={SPLIT} mult=1 m=1",
        "Vdiff inp inn dc 0 ac 1",
        "",
        "* code pins",
        "Vsign sign 0 0",
    ]
    lines += [f"Vmag{bit} mag{bit} 0 0" for bit in range(8)]
    lines += [
        "",
        "* summer and DAC",
        "Xsummer vdd_summer 0 inp inn nbias idacp idacn outp outn summer",
        f"Xdac vdd_dac 0 iref sign {magnitude} idacp idacn thr_dac",
        "",
        "* StrongARM input gates and estimated wire",
        "XMloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
        "XMloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
        "Cwp outp 0 10f",
        "Cwn outn 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* operating point at code 0",
        "op",
        "let summer_a = i(vsummer)",
        "let dac_supply_a = i(vdac)",
        "let iref_a = i(viref)",
        "let nbias_v = v(nbias)",
        "print summer_a dac_supply_a iref_a nbias_v",
        "",
        "* small-signal gain",
    ]
    for code in ac_codes:
        lines += set_code(code, vdd)
        lines += ["ac dec 40 1e6 2e10", "let gain = mag(v(outp) - v(outn))", f"wrdata ac_{code + FULL}.txt gain"]
    lines += ["", "* threshold of every code", "set appendwrite"]
    for code in codes:
        lines += set_code(code, vdd)
        lines += [f"dc vdiff {-SWEEP} {SWEEP + SWEEP_STEP / 2} {SWEEP_STEP}",
                  "let difference = v(outp) - v(outn)",
                  "let common = (v(outp) + v(outn)) / 2",
                  "let supply = i(vsummer)",
                  f"let code = difference * 0 + {code}",
                  "wrdata sweep.txt difference common supply code",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transfer(folder, common_mode, codes):
    """Input-referred threshold in volts of each code, at the corner of the environment."""
    for stale in folder.glob("sweep.txt"):
        stale.unlink()
    spice.run(deck(spice.supply(), common_mode, codes, ac_codes=()), folder, name="transfer", minutes=10)
    sweep = spice.read_table(folder / "sweep.txt", ["difference", "common", "supply", "code"])
    return thresholds(sweep["time"], sweep["difference"], sweep["code"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner_name()
    vdd = spice.supply()
    folder = spice.work_folder(f"dac/{corner}")
    for stale in list(folder.glob("sweep.txt")) + list(folder.glob("ac_*.txt")):
        stale.unlink()
    log = spice.run(deck(vdd, INPUT_CM[corner]), folder, name="dac", minutes=10)
    point = spice.measures(log)
    for name in ("summer_a", "dac_supply_a", "iref_a", "nbias_v"):
        if name not in point:
            raise spice.SimulationError(f"the operating point has no {name}")

    sweep = spice.read_table(folder / "sweep.txt", ["difference", "common", "supply", "code"])
    threshold = thresholds(sweep["time"], sweep["difference"], sweep["code"])
    result = figures(threshold)
    common = at_thresholds(sweep["time"], sweep["common"], sweep["code"], threshold)
    supply = at_thresholds(sweep["time"], sweep["supply"], sweep["code"], threshold)
    clamp = [common[code] for code in CODES if abs(code) <= CLAMP]

    width, peaking = {}, {}
    for code in AC_CODES:
        table = spice.read_table(folder / f"ac_{code + FULL}.txt", ["gain"])
        width[code] = bandwidth(table["time"], table["gain"])
        peaking[code] = 20 * np.log10(table["gain"].max() / table["gain"][0])
    low_gain = spice.read_table(folder / f"ac_{FULL}.txt", ["gain"])["gain"][0]

    # The DAC draws its reference and the current it adds to the summer loads
    dac_current = (supply[MEAN_CODE] + supply[-MEAN_CODE]) / 2 - supply[0] + point["iref_a"] + point["dac_supply_a"]
    summer_current = point["summer_a"]
    energy = SUMMERS * vdd / BIT_RATE * 1e12

    print(f"corner = {corner}")
    print(f"vdd = {vdd:.3f}")
    print(f"input_cm_v = {INPUT_CM[corner]:.3f}")
    print(f"step_mv = {result['step_mv']:.3f}")
    print(f"range_mv = {result['range_mv']:.1f}")
    print(f"reach_mv = {result['reach_mv']:.1f}")
    print(f"reversals = {result['reversals']}")
    print(f"smallest_step_mv = {np.diff([threshold[code] for code in CODES]).min() * 1e3:.3f}")
    print(f"offset_mv = {threshold[0] * 1e3:.3f}")
    print(f"gain = {low_gain:.3f}")
    print(f"bandwidth_ghz = {width[0] / 1e9:.3f}")
    print(f"bandwidth_clamp_ghz = {min(width[CLAMP], width[-CLAMP]) / 1e9:.3f}")
    print(f"peaking_db = {peaking[0]:.2f}")
    print(f"peaking_clamp_db = {max(peaking[CLAMP], peaking[-CLAMP]):.2f}")
    print(f"output_cm_v = {common[0]:.3f}")
    print(f"cm_low_v = {min(clamp):.3f}")
    print(f"cm_high_v = {max(clamp):.3f}")
    print(f"nbias_v = {point['nbias_v']:.3f}")
    print(f"iref_ua = {point['iref_a'] * 1e6:.2f}")
    print(f"summer_ua = {summer_current * 1e6:.1f}")
    print(f"dac_ua = {dac_current * 1e6:.1f}")
    print(f"summer_pj = {summer_current * energy:.3f}")
    print(f"dac_pj = {dac_current * energy:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

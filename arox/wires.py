# ==============================================================================
# wires.py : wire capacitance per um from the quartet's extraction
# ==============================================================================

import argparse
import math
import shlex
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/quartet.gds"
EXTRACTED = ROOT / "build/extracted/quartet.spice"
FOLDER = ROOT / "build/wires"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic's resistance classes of sky130A, by their place in the .ext files
CLASSES = {"poly": 15, "li1": 17, "met1": 18, "met2": 19, "met3": 20, "met4": 21}
CLASS_COUNT = 24
LOWER = ["poly", "li1", "met1", "met2"]
ROUTES = ["met3", "met4"]
SUPPLIES = {"vdd", "vss"}

# Drawn routes of QUARTET: the input bus pair (met3, 0.5 um at 0.4 um spacing, over the summers), the
# decisions to sel_mux (met3, 0.4 um, single) and the clock tree (met4, 0.5 um, over the block's edge)
PAIR = ["inp", "inn"]
SINGLE = ["q00", "q01", "q10", "q11"]
CLOCK = "clk"
SUMMERS = 4
FEWEST_NETS = 20
MATCH = 0.01

EXTRACT_TCL = """\
gds read {gds}
load quartet
flatten quartet_flat
load quartet_flat
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o quartet_flat.spice
quit -noprompt
"""


class WireError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(gds, folder, pdk_root):
    """Flat Magic extraction of the quartet into folder: (.ext, .spice)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise WireError(f"no layout {gds}: run make layout")
    for stale in ("quartet_flat.ext", "quartet_flat.spice"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(EXTRACT_TCL.format(gds=gds))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk_root) / MAGICRC), "extract.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WireError(f"magic did not finish: {error}") from error
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    paths = folder / "quartet_flat.ext", folder / "quartet_flat.spice"
    if done.returncode != 0 or not all(path.is_file() and path.stat().st_size for path in paths):
        raise WireError(f"magic wrote no extraction in {folder} (exit code {done.returncode})")
    return paths


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_geometry(path):
    """{net: {layer: drawn length in um}} from the node lines of a flat .ext file.

    The length of a layer is half its perimeter, which is the drawn length of a wire much longer than wide.
    """
    path = Path(path)
    if not path.is_file():
        raise WireError(f"no extraction file {path}")
    unit, classes, found = None, None, {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = shlex.split(line)
        if not words:
            continue
        try:
            if words[0] == "scale":
                unit = float(words[3]) * 1e-8
            elif words[0] == "resistclasses":
                classes = len(words) - 1
            elif words[0] == "node":
                if unit is None or classes != CLASS_COUNT:
                    raise WireError(f"{path}:{number}: node before a scale line and {CLASS_COUNT} "
                                    "resistance classes")
                pairs = [float(word) for word in words[7:7 + 2 * CLASS_COUNT]]
                if len(pairs) != 2 * CLASS_COUNT or not all(map(math.isfinite, pairs)):
                    raise WireError(f"{path}:{number}: garbled node line")
                found[words[1]] = {layer: pairs[2 * index + 1] * unit / 2 for layer, index in CLASSES.items()}
        except (IndexError, ValueError) as error:
            raise WireError(f"{path}:{number}: {error}") from error
    if not found:
        raise WireError(f"{path} holds no node")
    return found


def read_capacitance(path, subcircuit=None):
    """{net: fF} summed over every capacitor that touches the net, in one subcircuit or the whole file."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"no netlist {path}")
    totals, inside = Counter(), subcircuit is None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = subcircuit is None or words[1].lower() == subcircuit
        elif head == ".ends":
            inside = subcircuit is None
        elif inside and head.startswith("c"):
            try:
                farads = netlist.value(words[3])
            except (IndexError, ValueError) as error:
                raise WireError(f"{path}:{number}: {error}") from error
            if not math.isfinite(farads):
                raise WireError(f"{path}:{number}: capacitance is not finite")
            for net in words[1:3]:
                totals[net.lower()] += farads * 1e15
    if not totals:
        raise WireError(f"{path} holds no capacitor")
    return dict(totals)


def ports(path, subcircuit="quartet"):
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == subcircuit:
            return [word.lower() for word in words[2:]]
    raise WireError(f"{path} has no subcircuit {subcircuit}")


def agree(own, reference, names):
    """Raise unless every named net carries the same capacitance, within MATCH, in both extractions."""
    for name in names:
        if name not in own or name not in reference:
            raise WireError(f"net {name} is missing from one of the extractions")
        if abs(own[name] - reference[name]) > MATCH * max(reference[name], 1e-3):
            raise WireError(f"net {name}: {own[name]:.2f} fF here against {reference[name]:.2f} fF in the "
                            "signed-off extraction")


# ------------------------------------------------------------------------------
# Capacitance per um
# ------------------------------------------------------------------------------

def lower_layers(geometry, capacitance):
    """fF/um of poly, li1, met1 and met2, fitted over every net that has no met3 or met4, and the rms misfit."""
    nets = [net for net, lengths in geometry.items()
            if net.lower() not in SUPPLIES and net.lower() in capacitance
            and not any(lengths[layer] for layer in ROUTES)]
    if len(nets) < FEWEST_NETS:
        raise WireError(f"only {len(nets)} nets below met3, fewer than {FEWEST_NETS}")
    lengths = np.array([[geometry[net][layer] for layer in LOWER] for net in nets])
    totals = np.array([capacitance[net.lower()] for net in nets])
    fitted = np.linalg.lstsq(lengths, totals, rcond=None)[0]
    if not np.all(np.isfinite(fitted)) or np.any(fitted[lengths.any(axis=0)] <= 0):
        raise WireError(f"the lower layers fit to {np.round(fitted, 4)} fF/um")
    misfit = float(np.sqrt(np.mean((totals - lengths @ fitted) ** 2)))
    return dict(zip(LOWER, map(float, fitted))), misfit, len(nets)


def lower_part(geometry, net, per_um):
    return sum(geometry[net][layer] * value for layer, value in per_um.items())


def route_per_um(geometry, capacitance, net, layer, known):
    """fF/um of one layer on one net, the net's other layers taken at the known values."""
    if net not in geometry or net not in capacitance:
        raise WireError(f"no net {net} in the extraction")
    length = geometry[net][layer]
    if length <= 0:
        raise WireError(f"net {net} has no {layer}")
    others = [name for name, value in geometry[net].items() if value and name != layer and name not in known]
    if others:
        raise WireError(f"net {net} also runs on {', '.join(others)}, whose capacitance is not known")
    rest = sum(geometry[net][name] * value for name, value in known.items() if name != layer)
    result = (capacitance[net] - rest) / length
    if not result > 0:
        raise WireError(f"net {net}: {layer} comes to {result:.4f} fF/um")
    return result


def figures(geometry, capacitance):
    """Every figure: fF/um of each layer, the fit's misfit, and the in-cell wiring of a summer input."""
    lower, misfit, count = lower_layers(geometry, capacitance)
    pair = {net: route_per_um(geometry, capacitance, net, "met3", lower) for net in PAIR}
    single = {net: route_per_um(geometry, capacitance, net, "met3", lower) for net in SINGLE}
    met3_single = max(single.values())
    clock = route_per_um(geometry, capacitance, CLOCK, "met4", dict(lower, met3=met3_single))
    summer_input = max(lower_part(geometry, net, lower) for net in PAIR) / SUMMERS
    return {
        "met1": lower["met1"], "met2": lower["met2"], "li1": lower["li1"], "poly": lower["poly"],
        "met3_pair": max(pair.values()), "met3_single": met3_single, "met4": clock,
        "pair_nets": pair, "single_nets": single, "misfit": misfit, "fitted_nets": count,
        "summer_input": summer_input,
        "lengths": {net: {layer: geometry[net][layer] for layer in ("met3", "met4")}
                    for net in PAIR + SINGLE + [CLOCK]},
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance per um of each routing layer of QUARTET")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="the signed-off extraction")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--ext", help="an existing flat .ext file; its .spice beside it, and no Magic run")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)

    if args.ext:
        ext = Path(args.ext)
        own_spice = ext.with_suffix(".spice")
    else:
        ext, own_spice = extract(args.gds, args.folder, args.pdk_root)
    geometry = read_geometry(ext)
    own = read_capacitance(own_spice)
    reference = read_capacitance(args.extracted, "quartet")
    agree(own, reference, ports(args.extracted))
    result = figures(geometry, own)

    print(f"fitted_nets = {result['fitted_nets']}")
    print(f"fit_rms_ff = {result['misfit']:.2f}")
    for layer in ("poly", "li1", "met1", "met2", "met3_pair", "met3_single", "met4"):
        print(f"{layer}_ff_per_um = {result[layer]:.4f}")
    for net, value in {**result["pair_nets"], **result["single_nets"]}.items():
        print(f"met3_{net}_ff_per_um = {value:.4f}")
    for net, lengths in result["lengths"].items():
        print(f"{net}_met3_um = {lengths['met3']:.1f}")
        if lengths["met4"]:
            print(f"{net}_met4_um = {lengths['met4']:.1f}")
    print(f"summer_input_ff = {result['summer_input']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WireError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

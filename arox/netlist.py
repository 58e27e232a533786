# ==============================================================================
# netlist.py : flattened element census of the receiver
# ==============================================================================

import re
from collections import Counter
from pathlib import Path

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
KIT_CELL = re.compile(r"sky130_fd_sc_\w+", re.I)


def read_subcircuits(paths):
    """{name: [element lines]} of every .subckt in the files, continuation lines joined."""
    found = {}
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        current = None
        for line in text.split("\n"):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                if current in found:
                    raise ValueError(f"{path}: {words[1]} is defined twice")
                found[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not line.startswith("."):
                found[current].append(line)
    return found


def census(top, subcircuits, kit_cells=None):
    """Counts of every leaf element under top, by kind, walking the hierarchy.

    Kinds are the kit device models, the kit's standard cells, or the SPICE letter of any other element.
    """
    kit_cells = kit_cells or {}
    counts = Counter()

    def walk(name, depth):
        if depth > 20:
            raise ValueError(f"{name} nests deeper than 20 levels")
        if name not in subcircuits:
            raise KeyError(f"no subcircuit {name}")
        for line in subcircuits[name]:
            words = [word for word in line.split() if "=" not in word]
            letter = words[0][0].upper()
            if letter == "X":
                model = words[-1]
                if KIT_DEVICE.fullmatch(model):
                    counts[model.lower()] += 1
                elif KIT_CELL.fullmatch(model):
                    counts["kit cell " + model.lower()] += 1
                else:
                    walk(model.lower(), depth + 1)
            elif letter == "C" and words[0].lower().startswith("cw"):
                counts["estimated wire capacitor"] += 1
            else:
                counts[f"element {letter}"] += 1

    walk(top.lower(), 0)
    return counts


def ideal_elements(counts):
    """The kinds in a census that are neither kit devices, kit cells nor estimated wire loads."""
    return {kind: number for kind, number in counts.items() if kind.startswith("element ")}


def element(line):
    """(name, nets, model, {parameter: value}) of one element line; for R, C and V the value is the model."""
    words = line.split()
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"element with no nets: {line}")
    return words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), params


def circuit_differences(old, new, ports):
    """Where two element lists of one cell differ by devices, sizes or connections.

    Element names must agree. Port nets must keep their names; every inner net may be renamed, as long as
    one old net maps to exactly one new net.
    """
    old_elements = {name: rest for name, *rest in map(element, old)}
    new_elements = {name: rest for name, *rest in map(element, new)}
    problems = [f"{name} is gone" for name in sorted(set(old_elements) - set(new_elements))]
    problems += [f"{name} is new" for name in sorted(set(new_elements) - set(old_elements))]

    ports = {port.lower() for port in ports}
    forward, backward = {port: port for port in ports}, {port: port for port in ports}
    for name in sorted(set(old_elements) & set(new_elements)):
        old_nets, old_model, old_params = old_elements[name]
        new_nets, new_model, new_params = new_elements[name]
        if old_model != new_model:
            problems.append(f"{name}: {old_model} became {new_model}")
        if old_params != new_params:
            problems.append(f"{name}: {old_params} became {new_params}")
        if len(old_nets) != len(new_nets):
            problems.append(f"{name}: {len(old_nets)} pins became {len(new_nets)}")
            continue
        for pin, (old_net, new_net) in enumerate(zip(old_nets, new_nets)):
            if forward.setdefault(old_net, new_net) != new_net or backward.setdefault(new_net, old_net) != old_net:
                problems.append(f"{name} pin {pin + 1}: {old_net} is now {new_net}")
    return problems


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 2.5f or 1.74e-15, in base units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\w*", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def net_capacitance(lines, net):
    """Total capacitance of the capacitors that touch one net of a subcircuit's element lines, in farads."""
    net = net.lower()
    total, found = 0.0, False
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "C" or net not in (words[1].lower(), words[2].lower()):
            continue
        total += value(words[3])
        found = True
    if not found:
        raise ValueError(f"no capacitor touches {net}")
    return total


def wire_capacitance(lines, net):
    """Total of the wire loads (Cw lines, estimated or extracted) on one net of a subcircuit's element lines, in farads."""
    estimated = [line for line in lines if line.split()[0].lower().startswith("cw")]
    if not estimated:
        raise ValueError("the subcircuit holds no wire load (Cw line)")
    return net_capacitance(estimated, net)


def wire_total(subcircuits, parts):
    """Sum in farads of the wire on (subcircuit, net, count) parts: estimated (Cw lines) or extracted."""
    farads = 0.0
    for subcircuit, net, count in parts:
        if subcircuit.lower() not in subcircuits:
            raise ValueError(f"no subcircuit {subcircuit}")
        farads += count * wire_capacitance(subcircuits[subcircuit.lower()], net)
    return farads


def wire_lines(subcircuits, loads, ground="0"):
    """Cw lines for a bench, each the levels' wire on one bench net.

    loads maps a bench net to the (subcircuit, net, count) parts that it stands for.
    """
    return [f"Cw{net} {net} {ground} {wire_total(subcircuits, parts):.4e}" for net, parts in loads.items()]


def wire_parameters(subcircuits, loads):
    """.param lines, one for each name of loads, each the wire on its (subcircuit, net, count) parts."""
    return [f".param {name}={wire_total(subcircuits, parts):.4e}" for name, parts in loads.items()]


# ------------------------------------------------------------------------------
# Parallel fingers of an extraction
# ------------------------------------------------------------------------------

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


def _mos(line):
    """(name, drain, gate, source, body, model, {parameter: text}) of a kit MOS line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0].upper() != "X" or not KIT_MOS.fullmatch(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            return None
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return words[0], *words[1:6], parameters


def merge_parallel(lines):
    """Element lines with the kit MOS devices that share every net, model, width and length merged into one
    instance with m equal to their count.

    Each finger's drain and source areas and perimeters are attributed to the net they sit on, so the merged
    device carries the mean per finger on each net and m times that is the fingers' sum. A device that
    already has m or mult other than 1 is left alone.
    """
    groups, order = {}, []
    for line in lines:
        found = _mos(line)
        if found is None or any(float(value(found[6].get(key, "1"))) != 1 for key in ("m", "mult")):
            order.append(line)
            continue
        name, drain, gate, source, body, model, parameters = found
        if not all(key in parameters for key in JUNCTION):
            order.append(line)
            continue
        shape = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTION + ("m", "mult")))
        key = (frozenset((drain, source)), gate, body, model.lower(), shape)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source, parameters))

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        drain, source, first = fingers[0]
        sums = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, parameters in fingers:
            swapped = finger_drain != drain
            for key, other in (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")):
                sums[key] += value(parameters[other if swapped else key])
        _, gate, body, model, shape = item
        count = len(fingers)
        junction = " ".join(f"{key}={sums[key] / count:.6g}" for key in JUNCTION)
        rest = " ".join(f"{key}={text}" for key, text in shape)
        merged.append(f"Xmerged{len(merged)} {drain} {gate} {source} {body} {model} {junction} {rest} m={count}")
    return merged


def merged_text(text, names):
    """A netlist file's text with merge_parallel applied inside each subcircuit named in names."""
    out, body, current = [], [], None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            current = words[1].lower()
            out.append(line)
        elif current is not None and words and words[0].lower() == ".ends":
            out += merge_parallel(body) + [line]
            body, current = [], None
        elif current is not None:
            body.append(line)
        else:
            out.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return "\n".join(out) + "\n"

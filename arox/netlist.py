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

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

# ==============================================================================
# corners.py : process corners and their ngspice model headers
# ==============================================================================

import os
import re
from pathlib import Path

# Same corners as signoff/arox.limits.toml
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 25,  "rescap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low"},
}

# Crossed corners, run outside CI: process against temperature, passives
# against transistors, and VDD against VDDQ at opposite ends of their 5%
CROSSED = {
    "ss_cold":   {"process": "ss", "vdd": 1.71, "temp": -40, "rescap": "high"},
    "ff_hot":    {"process": "ff", "vdd": 1.71, "temp": 125, "rescap": "low"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "high"},
    "vddq_high": {"process": "tt", "vdd": 1.71, "vddq": 1.89, "temp": 25, "rescap": "typical"},
    "vddq_low":  {"process": "tt", "vdd": 1.89, "vddq": 1.71, "temp": 25, "rescap": "typical"},
}


def setting(corner):
    """The corner's process, supplies, temperature and passives, locked or crossed."""
    if corner in CORNERS:
        return CORNERS[corner]
    if corner in CROSSED:
        return CROSSED[corner]
    raise KeyError(f"unknown corner {corner!r}; known: {', '.join(list(CORNERS) + list(CROSSED))}")


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KeyError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Model cards, temperature and supply of one corner, without the slow .lib call."""
    values = setting(corner)
    lines = list(_section(kit_library(), values["process"]))

    # The kit pairs passive corners with tt only, so swap them in by hand
    if values["rescap"] != "typical":
        side = values["rescap"]
        lines = [line.replace("res_nom", f"res_{side}").replace("cap_nom", f"cap_{side}")
                 .replace("res_typical__cap_typical", f"res_{side}__cap_{side}") for line in lines]
    lines += [f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    if "vddq" in values:
        lines.append(f".param vddq={values['vddq']}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in list(CORNERS) + list(CROSSED):
        (folder / f"{name}.spice").write_text(f"* {name} corner models\n" + header(name))

# ==============================================================================
# spice.py : ngspice runs for the project's own benches
# ==============================================================================

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import corners

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt", re.M)


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def model_header(corner=None):
    """The signoff header when signoff runs the bench, else the project's own copy for the corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    path = ROOT / "build/corners" / f"{corner or corner_name()}.spice"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {corner} corner models\n" + corners.header(corner or corner_name()))
    return path


def cell_netlist():
    """The leaf cells: signoff's netlist when signoff runs the bench, else the xschem netlists of the build."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return [Path(given)]
    found = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not found:
        raise SimulationError("no leaf cell netlists in build/xschem: run make netlists")
    return found


def supply(corner=None):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return corners.setting(corner or corner_name())["vdd"]


def cpu_minutes():
    """CPU of this process and its finished children, the simulators included."""
    spent = os.times()
    return (spent.user + spent.system + spent.children_user + spent.children_system) / 60


def supply_q(corner=None):
    """VDDQ: equal to VDD at the locked corners, apart from it at the crossed ones."""
    if os.environ.get("SIGNOFF_VDDQ"):
        return float(os.environ["SIGNOFF_VDDQ"])
    name = corner or corner_name()
    setting = corners.setting(name) if (name in corners.CORNERS or name in corners.CROSSED) else {}
    return setting.get("vddq", supply(corner))


def work_folder(name):
    base = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else ROOT / "build/work"
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def includes(*extra):
    """Include lines for the models, the leaf cells and the project's SPICE levels or bench models."""
    lines = [f'.include "{model_header()}"']
    lines += [f'.include "{path}"' for path in cell_netlist()]
    lines += [f'.include "{ROOT / path}"' for path in extra]
    return "\n".join(lines)


def run(deck, folder, name="run", minutes=30):
    """Run one deck in batch mode, one thread, and return its log. Any ngspice error raises.

    A deck whose text and included files equal those of a run already made in this build is not
    simulated again: its log and data files come from build/simcache (see cached_run).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if os.environ.get("AROX_SIMCACHE", "on") == "off":
        log = _simulate(path, minutes)
    else:
        log = cached_run(path, minutes)
    (folder / f"{name}.log").write_text(log)
    return log


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
CACHE = ROOT / "build/simcache"
# .include FILE, and .lib FILE SECTION; a .lib with one word opens a section and includes nothing
INCLUDE = re.compile(r"(?im)^[ \t]*\.(?:include|inc[ \t]|lib[ \t]+[\"']?(?=[^\"'\s]+[\"']?[ \t]+\S))[ \t]*[\"']?([^\"'\s]+)")
OUTPUT = re.compile(r"(?im)^\s*(?:wrdata|write)\s+([^\s]+)")


def _simulate(path, minutes):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(path.parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {path}") from error
    log = done.stdout + done.stderr
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        (path.parent / f"{path.stem}.log").write_text(log)
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def _kit_file(path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(path).startswith(kit.rstrip("/") + "/")


def deck_inputs(path):
    """(fingerprint, data files written) of a deck and every file it includes.

    Project files count by their text without comment lines, with each include's path replaced by the
    text it names, so that two benches that include equal files from different folders share a
    fingerprint. The kit's model files, which no bench writes, count by path, size and time. A missing
    include fails, as it would in ngspice.
    """
    digest = hashlib.sha256(SPICEINIT.encode())
    outputs = []

    def add(current, depth):
        if depth > 20:
            raise SimulationError(f"{path} includes files more than 20 deep")
        if not current.is_file():
            raise SimulationError(f"{path} includes {current}, which does not exist")
        if _kit_file(current):
            state = current.stat()
            digest.update(f"kit {current}:{state.st_size}:{state.st_mtime_ns}\n".encode())
            return
        text = current.read_text(errors="replace")
        kept = "\n".join(line for line in text.split("\n") if not line.lstrip().startswith("*"))
        digest.update(INCLUDE.sub("<include>", kept).encode())
        outputs.extend(OUTPUT.findall(text))
        for given in INCLUDE.findall(text):
            target = Path(given)
            add(target if target.is_absolute() else current.parent / target, depth + 1)

    add(Path(path), 0)
    return digest.hexdigest(), sorted(set(outputs))


def cached_run(path, minutes):
    """ngspice on a deck, or the stored result of the same inputs; one run per inputs at a time."""
    key, outputs = deck_inputs(path)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "log.txt").is_file():
            for stale in outputs:
                (path.parent / stale).unlink(missing_ok=True)
            log = _simulate(path, minutes)
            building = CACHE / f"{key}.new"
            shutil.rmtree(building, ignore_errors=True)
            building.mkdir()
            for output in outputs:
                if (path.parent / output).is_file():
                    shutil.copy2(path.parent / output, building / output)
            (building / "log.txt").write_text(log)
            building.rename(entry)
            return log
    for output in outputs:
        stored = entry / output
        if stored.is_file():
            shutil.copy2(stored, path.parent / output)
        else:
            (path.parent / output).unlink(missing_ok=True)
    return (entry / "log.txt").read_text()


def read_table(path, columns):
    """Read a wrdata file (time and value pairs for each vector) as {name: array}, with one time axis."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def measures(log):
    """The 'name = number' lines of a log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found

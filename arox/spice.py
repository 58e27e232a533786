# ==============================================================================
# spice.py : ngspice runs for the project's own benches
# ==============================================================================

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from . import corners, netlist

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt", re.M)


# Drawn cells whose extraction the benches simulate with parallel fingers merged
MERGED = ("quartet",)
EXTRACTED = re.compile(r"(?im)^\.subckt\s+(" + "|".join(MERGED) + r")\b")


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
    """The leaf cells: signoff's netlist when signoff runs the bench, else the xschem netlists of the build
    and the extracted quartet (AROX_QUARTET names another quartet netlist for a hand run)."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return [Path(given)]
    found = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not found:
        raise SimulationError("no leaf cell netlists in build/xschem: run make netlists")
    quartet = Path(os.environ.get("AROX_QUARTET", ROOT / "build/extracted/quartet.spice"))
    if not quartet.is_file():
        raise SimulationError(f"no quartet netlist {quartet}: run make extract")
    return found + [quartet]


def simulated_cells():
    """cell_netlist() as the benches simulate it: the extraction's parallel fingers of one device merged
    into one instance (netlist.merge_parallel), written to the run's own folder. Every net and every
    capacitor stays as extracted."""
    paths = []
    for path in cell_netlist():
        text = Path(path).read_text()
        if not EXTRACTED.search(text):
            paths.append(Path(path))
            continue
        folder = work_folder("cells")
        target = folder / f"{Path(path).stem}.merged.spice"
        try:
            merged = netlist.merged_text(text, MERGED)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from error

        # Threads of one bench write the same file, each through its own temporary name
        temporary = folder / f"{target.name}.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(f"* {path}, parallel fingers merged by arox/spice.py\n" + merged)
        os.replace(temporary, target)
        paths.append(target)
    return paths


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
    lines += [f'.include "{path}"' for path in simulated_cells()]
    lines += [f'.include "{ROOT / path}"' for path in extra]
    return "\n".join(lines)


class Log(str):
    """An ngspice log, carrying the CPU seconds of the process that wrote it."""

    cpu_s = float("nan")


def run(deck, folder, name="run", minutes=30):
    """Run one deck in batch mode, one thread, and return its log. Any ngspice error raises.

    The CPU time is read from the process's own rusage, because ngspice's analysis times in rusage all
    are wall-clock times in this build and grow with the load of the machine.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    output, errors = folder / f"{name}.stdout", folder / f"{name}.stderr"
    expired = threading.Event()
    with open(output, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                   env=environment)

        # wait4 reaps the child itself, so Popen is given its exit code and never waits on it
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = Log(output.read_text(errors="replace") + errors.read_text(errors="replace"))
    log.cpu_s = usage.ru_utime + usage.ru_stime
    output.unlink()
    errors.unlink()
    if expired.is_set():
        raise SimulationError(f"ngspice ran over {minutes} minutes on {path}")
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit code %d' % process.returncode])[0]}")
    return log


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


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

# ==============================================================================
# test_spice.py : ngspice runner, its CPU time and failures
# ==============================================================================

import math
import resource

import pytest

from arox import spice

RC = """rc charge
V1 a 0 pwl(0 0 10p 1)
R1 a b 1k
C1 b 0 1p
.tran 1p {stop}
.control
run
meas tran charged find v(b) at=1.005n
.endc
.end
"""


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_run_carries_its_own_cpu(tmp_path):
    before = children_cpu()
    log = spice.run(RC.format(stop="200n"), tmp_path, "rc")
    spent = children_cpu() - before
    assert isinstance(log, spice.Log)
    assert log.cpu_s > 0
    assert log.cpu_s == pytest.approx(spent, abs=0.02)
    assert spice.measures(log)["charged"] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert (tmp_path / "rc.log").read_text() == log
    assert not (tmp_path / "rc.stdout").exists() and not (tmp_path / "rc.stderr").exists()


def test_longer_run_costs_more(tmp_path):
    short = spice.run(RC.format(stop="20n"), tmp_path / "short", "rc")
    long = spice.run(RC.format(stop="400n"), tmp_path / "long", "rc")
    assert long.cpu_s > short.cpu_s


def test_failed_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(RC.format(stop="20n").replace("R1 a b 1k", "X1 a b nokit_resistor"),
                  tmp_path, "bad")


def test_run_over_its_minutes_is_stopped(tmp_path):
    with pytest.raises(spice.SimulationError, match="ran over"):
        spice.run(RC.format(stop="50u").replace("1p {stop}", "0.1p {stop}"), tmp_path, "slow",
                  minutes=0.02)

# ==============================================================================
# test_schematics.py : leaf schematics against their reference netlists
# ==============================================================================

from pathlib import Path

import pytest

from arox import netlist

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "schematic_netlists"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))

LEAF = """
.subckt leaf a b y vss
XM1 mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 y b mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XR1 y a vss sky130_fd_pr__res_high_po_0p35 L=8
.ends
"""


def lines(text, tmp_path, name="leaf.spice"):
    path = tmp_path / name
    path.write_text(text)
    return netlist.read_subcircuits([path])["leaf"]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_inner_net_may_be_renamed(tmp_path):
    old = lines(LEAF, tmp_path)
    new = lines(LEAF.replace("mid", "net1"), tmp_path, "new.spice")
    assert netlist.circuit_differences(old, new, "a b y vss".split()) == []


def test_swapped_pins_are_found(tmp_path):
    old = lines(LEAF, tmp_path)
    new = lines(LEAF.replace("XM2 y b mid", "XM2 mid b y"), tmp_path, "new.spice")
    assert netlist.circuit_differences(old, new, "a b y vss".split())


def test_port_renamed_is_found(tmp_path):
    old = lines(LEAF, tmp_path)
    new = lines(LEAF.replace("XM1 mid a", "XM1 mid b"), tmp_path, "new.spice")
    assert netlist.circuit_differences(old, new, "a b y vss".split())


def test_two_nets_merged_are_found(tmp_path):
    old = lines(LEAF, tmp_path)
    new = lines(LEAF.replace("XM2 y b mid", "XM2 y b y"), tmp_path, "new.spice")
    assert netlist.circuit_differences(old, new, "a b y vss".split())


def test_size_and_model_changes_are_found(tmp_path):
    old = lines(LEAF, tmp_path)
    wider = lines(LEAF.replace("W=1\nXM2", "W=2\nXM2"), tmp_path, "wide.spice")
    other = lines(LEAF.replace("L=8", "L=4"), tmp_path, "short.spice")
    assert netlist.circuit_differences(old, wider, "a b y vss".split()) == [
        "xm1: {'l': '0.15', 'w': '1'} became {'l': '0.15', 'w': '2'}"]
    assert netlist.circuit_differences(old, other, "a b y vss".split())


def test_missing_and_added_devices_are_found(tmp_path):
    old = lines(LEAF, tmp_path)
    new = lines(LEAF.replace("XR1", "XR2"), tmp_path, "new.spice")
    assert netlist.circuit_differences(old, new, "a b y vss".split()) == ["xr1 is gone", "xr2 is new"]


def test_element_with_no_nets_fails():
    with pytest.raises(ValueError):
        netlist.element("XM1 W=1")


# ------------------------------------------------------------------------------
# Every leaf cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_keeps_its_circuit(cell):
    built = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert built.exists(), f"{built} is missing: run make netlists"
    reference = netlist.read_subcircuits([REFERENCE / f"{cell}.spice"])[cell]
    present = netlist.read_subcircuits([built])[cell]
    header = (REFERENCE / f"{cell}.spice").read_text().replace("\n+", " ").split(".subckt", 1)[1]
    ports = header.split("\n", 1)[0].split()[1:]
    assert netlist.circuit_differences(reference, present, ports) == []

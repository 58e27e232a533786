# ==============================================================================
# test_netlist.py : element census of the flattened receiver
# ==============================================================================

from pathlib import Path

import pytest

from arox import lane, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
def write(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_census_counts_devices_through_levels(tmp_path):
    path = write(tmp_path, """
.subckt leaf a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XR1 a b 0 sky130_fd_pr__res_high_po_0p35 L=5
Cw1 a 0 2f
.ends
.subckt top a b
X1 a b leaf
X2 b a leaf
.ends
""")
    counts = netlist.census("top", netlist.read_subcircuits([path]))
    assert counts["sky130_fd_pr__nfet_01v8"] == 2
    assert counts["sky130_fd_pr__res_high_po_0p35"] == 2
    assert counts["estimated wire capacitor"] == 2
    assert netlist.ideal_elements(counts) == {}


@pytest.mark.parametrize("line, kind", [
    ("E1 a 0 b 0 2", "element E"),
    ("B1 a 0 V = V(b)", "element B"),
    ("S1 a b c 0 sw", "element S"),
    ("R1 a b 48", "element R"),
    ("C1 a 0 1p", "element C"),
    ("A1 a b dff", "element A"),
])
def test_ideal_elements_are_found(tmp_path, line, kind):
    path = write(tmp_path, f".subckt top a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n{line}\n.ends\n")
    found = netlist.ideal_elements(netlist.census("top", netlist.read_subcircuits([path])))
    assert found == {kind: 1}


def test_missing_subcircuit_fails(tmp_path):
    path = write(tmp_path, ".subckt top a\nX1 a absent\n.ends\n")
    with pytest.raises(KeyError):
        netlist.census("top", netlist.read_subcircuits([path]))


def test_lane_has_no_ideal_element():
    cells = spice.cell_netlist()
    found = netlist.read_subcircuits(cells + [ROOT / path for path in lane.LEVELS])
    counts = netlist.census("arox_lane", found)
    assert netlist.ideal_elements(counts) == {}
    assert sum(number for kind, number in counts.items() if kind.startswith("sky130_fd_pr__")) > 500


# ------------------------------------------------------------------------------
# Capacitance of a net
# ------------------------------------------------------------------------------

def test_net_capacitance_sums_both_terminals(tmp_path):
    path = write(tmp_path, ".subckt q clk d vss\nC1 clk d 1.5e-15\nC2 vss clk 2f\nC3 d vss 7f\n.ends\n")
    lines = netlist.read_subcircuits([path])["q"]
    assert netlist.net_capacitance(lines, "clk") == pytest.approx(3.5e-15)
    assert netlist.net_capacitance(lines, "d") == pytest.approx(8.5e-15)


def test_net_capacitance_of_a_net_without_capacitors_fails(tmp_path):
    path = write(tmp_path, ".subckt q clk d\nC1 clk d 1f\n.ends\n")
    with pytest.raises(ValueError):
        netlist.net_capacitance(netlist.read_subcircuits([path])["q"], "vdd")


def test_spice_numbers():
    assert netlist.value("2f") == pytest.approx(2e-15)
    assert netlist.value("1.74227e-15") == pytest.approx(1.74227e-15)
    assert netlist.value("3p") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        netlist.value("abc")


def test_cell_netlist_without_the_extracted_quartet_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("AROX_QUARTET", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        spice.cell_netlist()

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


# ------------------------------------------------------------------------------
# Parallel fingers of an extraction
# ------------------------------------------------------------------------------

FINGERS = """* three fingers of one device, one of them turned, and a wider device beside them
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 m=2
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=8
C0 a vss 1.5f
.ends
"""


def parsed(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_merge_parallel_sums_each_net(tmp_path):
    lines = netlist.read_subcircuits([write(tmp_path, FINGERS)])["cell"]
    merged = netlist.merge_parallel(lines)
    assert len(merged) == 5
    nets, parameters = parsed(merged[0])
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameters["m"] == "3"
    assert 3 * float(parameters["ad"]) == pytest.approx(0.29 * 3)
    assert 3 * float(parameters["as"]) == pytest.approx(0.145 * 3)
    assert 3 * float(parameters["ps"]) == pytest.approx(1.29 * 3)
    wide = parsed(merged[1])[1]
    assert wide["w"] == "2" and wide["m"] == "1"
    assert merged[2].endswith("m=2") and merged[2].startswith("X4")
    assert merged[3].startswith("X5") and merged[4].startswith("C0")


def test_merge_parallel_keeps_other_gates_apart(tmp_path):
    text = FINGERS.replace("X2 a g b", "X2 a h b")
    merged = netlist.merge_parallel(netlist.read_subcircuits([write(tmp_path, text)])["cell"])
    assert len(merged) == 6
    assert parsed(merged[0])[1]["m"] == "2"


def test_merged_text_only_in_named_cells(tmp_path):
    text = FINGERS + FINGERS.replace(".subckt cell", ".subckt other")
    merged = netlist.merged_text(text, ("cell",))
    found = netlist.read_subcircuits([write(tmp_path, merged)])
    assert len(found["cell"]) == 5 and len(found["other"]) == 7


def test_merged_text_garbled(tmp_path):
    with pytest.raises(ValueError):
        netlist.merged_text(FINGERS.replace(".ends", ""), ("cell",))
    with pytest.raises(ValueError):
        netlist.merge_parallel(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=nan pd=2 as=1 ps=2 w=1 l=0.15"])


def test_simulated_cells_merge_into_the_run_folder(tmp_path, monkeypatch):
    cells = write(tmp_path, FINGERS.replace(".subckt cell", ".subckt quartet"))
    monkeypatch.setattr(spice, "cell_netlist", lambda: [cells])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    paths = spice.simulated_cells()
    assert paths[0].parent == tmp_path / "run" / "cells"
    assert len(netlist.read_subcircuits(paths)["quartet"]) == 5
    assert netlist.net_capacitance(netlist.read_subcircuits(paths)["quartet"], "a") == pytest.approx(1.5e-15)

# ==============================================================================
# test_wires.py : capacitance per um from an extraction, and the levels' wires
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from arox import dac, dqs, frontend, netlist, spice, wires

ROOT = Path(__file__).resolve().parent.parent
UNIT = 0.005
PER_UM = {"poly": 0.12, "li1": 0.15, "met1": 0.16, "met2": 0.09}
ORDER = ["poly", "li1", "met1", "met2", "met3", "met4"]


# ------------------------------------------------------------------------------
# A small extraction with a known answer
# ------------------------------------------------------------------------------

def node_line(name, lengths):
    pairs = [0.0] * (2 * wires.CLASS_COUNT)
    for layer, length in lengths.items():
        pairs[2 * wires.CLASSES[layer] + 1] = 2 * length / UNIT
    return f'node "{name}" 10 0 0 0 m1 ' + " ".join(f"{value:g}" for value in pairs)


def design(pair=(0.18, 0.17), single=(0.12, 0.11, 0.115, 0.1), met4=0.1, lower_nets=30):
    """{net: (lengths, fF)} of a made-up quartet whose layers have known capacitance per um."""
    generator = np.random.default_rng(7)
    nets = {}
    for index in range(lower_nets):
        lengths = dict(zip(PER_UM, generator.uniform(1, 40, len(PER_UM))))
        nets[f"n{index}"] = lengths
    capacitance = {net: sum(PER_UM[layer] * length for layer, length in lengths.items())
                   for net, lengths in nets.items()}
    routes = {"inp": ("met3", 132.7, pair[0]), "inn": ("met3", 132.7, pair[1]),
              "q00": ("met3", 53.9, single[0]), "q01": ("met3", 29.1, single[1]),
              "q10": ("met3", 29.6, single[2]), "q11": ("met3", 53.4, single[3])}
    for net, (layer, length, per_um) in routes.items():
        nets[net] = {"met1": 10.0, "met2": 5.0, layer: length}
        capacitance[net] = 10.0 * PER_UM["met1"] + 5.0 * PER_UM["met2"] + length * per_um
    nets["clk"] = {"met1": 90.0, "met2": 110.0, "met3": 13.8, "met4": 135.4}
    capacitance["clk"] = 90.0 * PER_UM["met1"] + 110.0 * PER_UM["met2"] + 13.8 * max(single) + 135.4 * met4
    nets["vdd"] = {"met1": 500.0, "met3": 300.0}
    capacitance["vdd"] = 200.0
    return nets, capacitance


def write_extraction(folder, nets, capacitance, classes=wires.CLASS_COUNT, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["tech sky130A", "scale 1000 1 500000", "resistclasses " + " ".join(["100"] * classes)]
    lines += [node_line(net, lengths) for net, lengths in nets.items()]
    ext = folder / "quartet_flat.ext"
    ext.write_text("\n".join(lines) + "\n")
    caps = [f"C{index} {net} VSUBS {value:.6f}f" for index, (net, value) in enumerate(capacitance.items())]
    (folder / "quartet_flat.spice").write_text("* made up\n" + "\n".join(caps) + "\n" + extra)
    reference = folder / "reference.spice"
    ports = [net for net in ("clk", "inp", "inn", "q00") if net in capacitance]
    reference.write_text(f".subckt quartet {' '.join(ports)}\n"
                         + "\n".join(f"Cw{index} {net} vss {capacitance[net]:.6f}f"
                                     for index, net in enumerate(ports))
                         + "\n.ends quartet\n")
    return ext, reference


def result_of(tmp_path, **changes):
    nets, capacitance = design(**changes)
    ext, _ = write_extraction(tmp_path, nets, capacitance)
    return wires.figures(wires.read_geometry(ext), wires.read_capacitance(ext.with_suffix(".spice")))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_every_layer_comes_back(tmp_path):
    found = result_of(tmp_path)
    for layer, value in PER_UM.items():
        assert found[layer] == pytest.approx(value, rel=1e-3)
    assert found["met3_pair"] == pytest.approx(0.18, rel=1e-3)
    assert found["met3_single"] == pytest.approx(0.12, rel=1e-3)
    assert found["met4"] == pytest.approx(0.1, rel=1e-3)
    assert found["misfit"] < 1e-3
    assert found["lengths"]["inp"]["met3"] == pytest.approx(132.7)
    assert found["summer_input"] == pytest.approx((10 * 0.16 + 5 * 0.09) / 4, rel=1e-3)


def test_the_worst_net_sets_the_layer_in_either_order(tmp_path):
    assert result_of(tmp_path / "a", pair=(0.18, 0.17))["met3_pair"] == pytest.approx(0.18, rel=1e-3)
    assert result_of(tmp_path / "b", pair=(0.17, 0.18))["met3_pair"] == pytest.approx(0.18, rel=1e-3)
    assert result_of(tmp_path / "c", single=(0.1, 0.12, 0.11, 0.11))["met3_single"] == \
        pytest.approx(0.12, rel=1e-3)
    assert result_of(tmp_path / "d", single=(0.12, 0.1, 0.11, 0.11))["met3_single"] == \
        pytest.approx(0.12, rel=1e-3)


def test_met4_takes_the_clock_less_its_lower_layers(tmp_path):
    assert result_of(tmp_path / "a", met4=0.05)["met4"] == pytest.approx(0.05, rel=1e-3)
    assert result_of(tmp_path / "b", met4=0.2)["met4"] == pytest.approx(0.2, rel=1e-3)


def test_main_prints_the_figures(tmp_path, capsys):
    nets, capacitance = design()
    ext, reference = write_extraction(tmp_path, nets, capacitance)
    assert wires.main(["--ext", str(ext), "--extracted", str(reference)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["met2_ff_per_um"]) == pytest.approx(0.09, abs=1e-4)
    assert float(printed["met3_pair_ff_per_um"]) == pytest.approx(0.18, abs=1e-4)
    assert float(printed["met4_ff_per_um"]) == pytest.approx(0.1, abs=1e-4)
    assert float(printed["clk_met4_um"]) == pytest.approx(135.4)
    assert int(printed["fitted_nets"]) == 30


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_an_extraction_that_disagrees_with_the_signed_off_one_fails(tmp_path):
    nets, capacitance = design()
    ext, reference = write_extraction(tmp_path, nets, capacitance)
    reference.write_text(reference.read_text().replace(f"{capacitance['inp']:.6f}f",
                                                       f"{capacitance['inp'] * 1.05:.6f}f"))
    with pytest.raises(wires.WireError):
        wires.main(["--ext", str(ext), "--extracted", str(reference)])


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3f", ""])
def test_a_garbled_capacitor_fails(tmp_path, value):
    nets, capacitance = design()
    ext, _ = write_extraction(tmp_path, nets, capacitance, extra=f"C99 n1 VSUBS {value}\n")
    with pytest.raises(wires.WireError):
        wires.read_capacitance(ext.with_suffix(".spice"))


def test_a_garbled_node_fails(tmp_path):
    nets, capacitance = design()
    ext, _ = write_extraction(tmp_path, nets, capacitance)
    ext.write_text(ext.read_text() + 'node "n99" 10 0 0 0 m1 1 nan\n')
    with pytest.raises(wires.WireError):
        wires.read_geometry(ext)


def test_another_set_of_resistance_classes_fails(tmp_path):
    nets, capacitance = design()
    ext, _ = write_extraction(tmp_path, nets, capacitance, classes=20)
    with pytest.raises(wires.WireError):
        wires.read_geometry(ext)


def test_missing_files_fail(tmp_path):
    with pytest.raises(wires.WireError):
        wires.read_geometry(tmp_path / "absent.ext")
    with pytest.raises(wires.WireError):
        wires.read_capacitance(tmp_path / "absent.spice")
    with pytest.raises(wires.WireError):
        wires.extract(tmp_path / "absent.gds", tmp_path, "/opt/pdk")


def test_too_few_nets_below_met3_fail(tmp_path):
    nets, capacitance = design(lower_nets=5)
    ext, _ = write_extraction(tmp_path, nets, capacitance)
    with pytest.raises(wires.WireError):
        wires.figures(wires.read_geometry(ext), wires.read_capacitance(ext.with_suffix(".spice")))


def test_a_probe_net_on_an_unknown_layer_fails(tmp_path):
    nets, capacitance = design()
    nets["inp"]["met4"] = 5.0
    ext, _ = write_extraction(tmp_path, nets, capacitance)
    with pytest.raises(wires.WireError):
        wires.figures(wires.read_geometry(ext), wires.read_capacitance(ext.with_suffix(".spice")))


# ------------------------------------------------------------------------------
# Wire loads of the levels in the benches
# ------------------------------------------------------------------------------

LEVELS = """
.subckt top a b
Cwa a vss 10f
Cwb b vss 2f
Cwb2 b vss 1f
X1 a b leaf
.ends
.subckt leaf a b
Cwa a vss 4f
.ends
.subckt bare a
R1 a 0 1k
.ends
"""


def levels(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text(LEVELS)
    return netlist.read_subcircuits([path])


def test_wire_lines_sum_the_parts_and_their_counts(tmp_path):
    found = levels(tmp_path)
    lines = netlist.wire_lines(found, {"x": [("top", "a", 1), ("leaf", "a", 2)], "y": [("top", "b", 1)]})
    values = {line.split()[1]: netlist.value(line.split()[3]) for line in lines}
    assert values["x"] == pytest.approx(18e-15)
    assert values["y"] == pytest.approx(3e-15)
    assert netlist.wire_parameters(found, {"wire_y": [("top", "b", 1)]}) == [".param wire_y=3.0000e-15"]


@pytest.mark.parametrize("parts", [[("absent", "a", 1)], [("top", "c", 1)], [("bare", "a", 1)]])
def test_a_wire_that_is_not_in_the_levels_fails(tmp_path, parts):
    with pytest.raises(ValueError):
        netlist.wire_lines(levels(tmp_path), {"x": parts})


def level_wires(name):
    return netlist.read_subcircuits([ROOT / "spice/rx_phase.spice", ROOT / "spice/arox_lane.spice"])[name]


def test_every_level_wire_states_its_arithmetic():
    for name in ("rx_phase", "arox_lane"):
        for line in level_wires(name):
            if not line.lower().startswith("cw"):
                continue
            stated = re.search(r"=\s*([\d.]+)\s*fF\s*$", line)
            assert stated, line
            assert netlist.value(line.split()[3]) * 1e15 == pytest.approx(float(stated[1]), abs=0.05), line


def test_the_front_end_bench_takes_the_lane_wires(tmp_path):
    frontend.wire_file(tmp_path, "edges")
    written = (tmp_path / "frontend_wires.spice").read_text().split("\n")[1:]
    values = {line.split()[1]: netlist.value(line.split()[3]) for line in written if line}
    assert values["outp"] == pytest.approx(netlist.wire_capacitance(level_wires("arox_lane"), "outp"))
    assert set(values) == set(frontend.LANE_WIRES)
    frontend.wire_file(tmp_path, "dc")
    written = (tmp_path / "frontend_wires.spice").read_text().split("\n")[1:]
    values = {line.split()[1]: netlist.value(line.split()[3]) for line in written if line}
    assert values["outpf"] == pytest.approx(netlist.wire_capacitance(level_wires("arox_lane"), "outp")
                                            + 2 * netlist.wire_capacitance(level_wires("rx_phase"), "inp"))


def test_the_strobe_bench_takes_both_levels_clock_wires():
    text = dqs.setup_file(dqs.Settings(corner="tt"))
    values = {line.split()[1]: netlist.value(line.split()[3]) for line in text.split("\n")
              if line.startswith("Cw")}
    lane_clock = netlist.wire_capacitance(level_wires("arox_lane"), "clk_even")
    phase_clock = netlist.wire_capacitance(level_wires("rx_phase"), "clk")
    assert values["clk_even"] == pytest.approx(lane_clock + phase_clock)
    assert values["deser_clk"] == pytest.approx(netlist.wire_capacitance(level_wires("arox_lane"), "deser_clk")
                                                + 2 * netlist.wire_capacitance(level_wires("rx_phase"),
                                                                               "deser_clk"))


def test_the_dac_bench_takes_the_drawn_slice():
    found = {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in dac.slice_wires()}
    quartet = netlist.read_subcircuits(spice.cell_netlist())["quartet"]
    assert found["wire_outp"] == pytest.approx(netlist.net_capacitance(quartet, "sp00"))
    assert found["wire_idacp"] == pytest.approx(netlist.net_capacitance(quartet, "idac00p")
                                                + netlist.wire_capacitance(level_wires("rx_phase"), "idac00p"))

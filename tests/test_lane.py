# ==============================================================================
# test_lane.py : strobe delay, code choice, codes file and word timing
# ==============================================================================

import json

import numpy as np
import pytest

from arox import bits, lane, prbs, spice
from arox.responses import EdgeResponses

UI = 625e-12
VDD = 1.8


def clock(delay, stop=28 * UI, step=1e-12):
    """clk_even high from the start, following DQS_t (rises at odd UI, falls at even UI) after delay."""
    time = np.arange(0, stop, step)
    dqs = np.where(time < 2 * UI, 1, (np.floor(time / UI) % 2 == 1).astype(int))
    late = np.interp(time - delay, time, dqs, left=1)
    return {"time": time, "v_xlane_clk_even": VDD * late}


@pytest.mark.parametrize("delay", [0.8e-9, 1.3e-9, 2.65e-9, 4.1e-9])
def test_strobe_delay_keeps_whole_periods(delay):
    assert lane.strobe_delay(clock(delay), UI, VDD) == pytest.approx(delay, abs=3e-12)


def test_strobe_delay_tells_a_half_period():
    assert lane.strobe_delay(clock(1.0e-9), UI, VDD) != pytest.approx(lane.strobe_delay(clock(1.625e-9), UI, VDD), abs=100e-12)


def test_strobe_delay_fails_without_a_clock():
    table = {"time": np.arange(0, 28 * UI, 1e-12), "v_xlane_clk_even": np.full(int(28 * UI / 1e-12), VDD)}
    with pytest.raises(spice.SimulationError):
        lane.strobe_delay(table, UI, VDD)


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def stepped(cursors, low, high, edge_at=2.0e-9, ramp=100e-12):
    """Edge responses of a linear line whose pulse has the given cursors, one ramp a UI."""
    step = UI / 50
    time = np.arange(0, 16 * UI, step)
    shape = sum(cursor * np.clip((time - edge_at - index * UI) / ramp, 0, 1) for index, cursor in enumerate(cursors))
    return EdgeResponses(step=step, ui=UI, low=low, high=high, rise=(high - low) * shape, fall=(low - high) * shape)


TIMING = (np.array([0, 40, 80, 120, 160]), 3.0e-9 + np.array([0, 40, 80, 120, 160]) * 12e-12)
TRANSFER = {code: code * 2.5e-3 for code in range(-255, 256)}


def test_code_choice_lands_on_the_eye_centre():
    chosen = lane.choose_codes(stepped([1.0], -0.25, 0.25), TIMING, TRANSFER)

    # The eye centre of an ideal step lies half a UI after its edge, and the code samples there
    centre = (2.0e-9 + 50e-12 + UI / 2) % UI
    sampled = (3.0e-9 + chosen["dqs_code"] * 12e-12) % UI
    assert abs((sampled - centre + UI / 2) % UI - UI / 2) < 15e-12
    assert all(chosen["codes"]["even"][name] == 0 for name in lane.SLICERS)


@pytest.mark.parametrize("cursors, expected", [
    # S_ab = low + (high - low) (c0 / 2 + c1 a + c2 b), 2.5 mV a code
    ([0.6, 0.25, 0.15], {"s00": -20, "s01": 10, "s10": 30, "s11": 60}),
    ([0.6, 0.15, 0.25], {"s00": -20, "s01": 30, "s10": 10, "s11": 60}),
])
def test_code_choice_asymmetric_response(cursors, expected):
    # Unequal high and low levels put every threshold off zero, each at its own value
    chosen = lane.choose_codes(stepped(cursors, -0.2, 0.3), TIMING, TRANSFER)
    for phase in lane.PHASES:
        assert {name: chosen["codes"][phase][name] for name in lane.SLICERS} == expected
    for (a, b), volts in chosen["thresholds"].items():
        assert volts == pytest.approx(expected[f"s{a}{b}"] * 2.5e-3, abs=1e-6)

    # Error slicer halfway between S11 and the high level
    assert chosen["codes"]["even"]["err"] == round((0.15 + 0.3) / 2 / 2.5e-3)


def test_code_choice_follows_a_falling_transfer():
    falling = {code: -volts for code, volts in TRANSFER.items()}
    with pytest.raises(spice.SimulationError):
        lane.choose_codes(stepped([0.6, 0.25, 0.15], -0.2, 0.3), TIMING, falling)


def test_threshold_outside_reach_fails():
    small = {code: code * 0.1e-3 for code in range(-255, 256)}
    with pytest.raises(spice.SimulationError):
        lane.choose_codes(stepped([0.6, 0.25, 0.15], -0.2, 0.3), TIMING, small)


# ------------------------------------------------------------------------------
# Codes file
# ------------------------------------------------------------------------------

GOOD = {"dqs_code": 72, "latency_ui": 13, "word_order": "odd_first",
        "codes": {"even": {"s00": -20, "s01": 10, "s10": 30, "s11": 60, "err": 90},
                  "odd": {"s00": -18, "s01": 12, "s10": 29, "s11": 61, "err": -88}}}


def write(tmp_path, given):
    path = tmp_path / "codes.json"
    path.write_text(given if isinstance(given, str) else json.dumps(given))
    return path


def test_codes_file_read(tmp_path):
    chosen = lane.read_codes(write(tmp_path, GOOD))
    assert (chosen["dqs_code"], chosen["latency_ui"], chosen["word_order"]) == (72, 13, "odd_first")
    assert chosen["codes"]["odd"]["err"] == -88 and chosen["codes"]["even"]["s01"] == 10


def test_codes_file_latency_at_the_limit(tmp_path):
    given = json.loads(json.dumps(GOOD))
    given["latency_ui"] = lane.LATENCY_LIMIT
    assert lane.read_codes(write(tmp_path, given))["latency_ui"] == lane.LATENCY_LIMIT
    given["latency_ui"] = lane.LATENCY_LIMIT + 1
    with pytest.raises(SystemExit):
        lane.read_codes(write(tmp_path, given))


def garbled(change):
    given = json.loads(json.dumps(GOOD))
    change(given)
    return given


@pytest.mark.parametrize("given", [
    "", "{", "[1, 2]", "dqs_code = 72",
    garbled(lambda g: g.pop("latency_ui")),
    garbled(lambda g: g.update(extra=1)),
    garbled(lambda g: g.update(dqs_code=161)),
    garbled(lambda g: g.update(dqs_code=72.0)),
    garbled(lambda g: g.update(dqs_code="72")),
    garbled(lambda g: g.update(latency_ui=-1)),
    garbled(lambda g: g.update(latency_ui=True)),
    garbled(lambda g: g.update(word_order="even")),
    garbled(lambda g: g["codes"].pop("odd")),
    garbled(lambda g: g["codes"]["even"].pop("err")),
    garbled(lambda g: g["codes"]["odd"].update(s02=3)),
    garbled(lambda g: g["codes"]["odd"].update(s11=256)),
    garbled(lambda g: g["codes"]["even"].update(s00=None)),
])
def test_codes_file_garbled_fails(tmp_path, given):
    with pytest.raises(SystemExit):
        lane.read_codes(write(tmp_path, given))


def test_codes_file_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_codes(tmp_path / "none.json")


def test_codes_reach_the_deck():
    setup = lane.Setup("tt", victim=np.zeros(8, dtype=int))
    setup.codes = {("odd", "s10"): -37}
    lines = "\n".join(lane.code_lines(setup))
    # -37 is sign 1 and magnitude 00100101
    assert "Vod_s10_sign od_s10_sign 0 {vdd*1}" in lines
    for bit, value in zip(range(7, -1, -1), [0, 0, 1, 0, 0, 1, 0, 1]):
        assert f"Vod_s10_mag{bit} od_s10_mag{bit} 0 {{vdd*{value}}}" in lines
    assert "Vev_s10_sign ev_s10_sign 0 {vdd*0}" in lines


# ------------------------------------------------------------------------------
# Word timing and alignment
# ------------------------------------------------------------------------------

def clocks(delay, loads_after, count=40, deser_lag=0.55 * UI, after="even"):
    """Ideal clk_even rises at delay + 2 k UI, clk_odd a UI later, and a word load every 8 UI."""
    even_rise = delay + 2 * UI * np.arange(count)
    odd_rise = even_rise + UI
    base = even_rise if after == "even" else odd_rise
    loads = base[base > loads_after][::4] + deser_lag
    return even_rise, even_rise + UI, odd_rise, odd_rise + UI, loads


def record_of(delay, loads_after, deser_lag=0.55 * UI, after="even"):
    even_rise, even_fall, odd_rise, odd_fall, loads = clocks(delay, loads_after, deser_lag=deser_lag, after=after)
    rises = {"even": lane.sampling_rises(loads, even_rise, even_fall, UI),
             "odd": lane.sampling_rises(loads, odd_rise, odd_fall, UI)}
    return lane.Record(words={}, rises=rises, release=loads_after), loads


def test_sampling_rises_by_hand():
    record, loads = record_of(3.1e-9, 12e-9)

    # Word 0 loads 0.55 UI after an even rise: data3 of even holds the rise 2 UI before that one
    assert record.rises["even"][0, 3] == pytest.approx(loads[0] - 0.55 * UI - 2 * UI)
    assert record.rises["even"][0, 0] == pytest.approx(loads[0] - 0.55 * UI - 8 * UI)
    assert record.rises["odd"][0, 3] == pytest.approx(loads[0] - 0.55 * UI - UI)
    assert np.all(np.diff(record.rises["even"][1:], axis=1) == pytest.approx(2 * UI))


def test_sampling_rises_refuse_a_load_on_a_capture_edge():
    with pytest.raises(spice.SimulationError):
        record_of(3.1e-9, 12e-9, deser_lag=0.05 * UI)


@pytest.mark.parametrize("after, order", [("even", "even_first"), ("odd", "odd_first")])
@pytest.mark.parametrize("delay", [3.1e-9, 3.1e-9 + UI])
def test_alignment_from_the_clock_edges(delay, after, order):
    # A load just after a clk_even rise takes the odd capture last, so the even bit of each pin is older
    latency = delay - 4 * UI
    record, loads = record_of(delay, 12e-9, after=after)
    found_latency, found_order = lane.predict_alignment(record, UI, latency, sampling_delay=0.0)
    assert found_order == order

    # Every pin's bit recomputed from its own rise
    for phase, rises in record.rises.items():
        for word, pin in zip(*np.nonzero(np.isfinite(rises))):
            bit = round((rises[word, pin] - latency) / UI) - 1
            assert bits.sent_index(int(word), phase, int(pin), found_latency, order) == bit - lane.RELEASE_BIT


def test_alignment_leaves_out_rises_before_the_release():
    record, _ = record_of(3.1e-9, 12e-9)
    expected = lane.predict_alignment(record, UI, 3.1e-9 - 4 * UI, sampling_delay=0.0)
    early = record.rises["odd"]
    word, pin = [(w, p) for w, p in zip(*np.nonzero(np.isfinite(early))) if early[w, p] < record.release][0]
    early[word, pin] += 0.45 * UI
    assert lane.predict_alignment(record, UI, 3.1e-9 - 4 * UI, sampling_delay=0.0) == expected

    # The same start-up slip after the release leaves two alignments, which fails
    late = [(w, p) for w, p in zip(*np.nonzero(np.isfinite(early))) if early[w, p] > record.release + 2 * UI][0]
    early[late] += 0.6 * UI
    with pytest.raises(spice.SimulationError):
        lane.predict_alignment(record, UI, 3.1e-9 - 4 * UI, sampling_delay=0.0)


def test_alignment_moves_with_the_sampling_latency():
    record, _ = record_of(3.1e-9, 12e-9)
    early = lane.predict_alignment(record, UI, 3.1e-9 - 4 * UI, sampling_delay=0.0)
    late = lane.predict_alignment(record, UI, 3.1e-9 - 6 * UI, sampling_delay=0.0)
    assert early[1] == late[1]
    assert late[0] == early[0] - 2


def test_instants_hold_the_compared_bits_only():
    record, _ = record_of(3.1e-9, 12e-9)
    latency, order = lane.predict_alignment(record, UI, 3.1e-9 - 4 * UI, sampling_delay=0.0)
    found = lane.instants(record, latency, order, 1000, (30, 50), sampling_delay=0.0)
    index = np.sort(np.concatenate([found[phase][0] for phase in found]))
    assert index.tolist() == list(range(1030, 1050))

    # Each instant is its bit's predicted sampling time
    for phase, (index, when) in found.items():
        assert np.allclose(when, (index - 1000 + 1) * UI + 3.1e-9 - 4 * UI, atol=1e-15)


# ------------------------------------------------------------------------------
# DAC thresholds from the lane_dac log
# ------------------------------------------------------------------------------

DAC_DECK = "foreach step -17 0 17\n"


def test_transfer_read_from_the_log():
    log = "threshold -17 -0.0391\nthreshold 0 0.0012\nthreshold 17 4.1e-02\n"
    assert lane.transfer_from(log, DAC_DECK) == {-17: -0.0391, 0: 0.0012, 17: 0.041}


@pytest.mark.parametrize("log", [
    "threshold -17 -0.0391\nthreshold 0 0.0012\n",
    "threshold -17 -0.0391\nthreshold 0 0.0012\nthreshold 17 $&crossing\n",
    "threshold -17 0.0391\nthreshold 0 0.0012\nthreshold 17 -0.041\n",
    "",
])
def test_transfer_missing_or_garbled_fails(log):
    with pytest.raises(spice.SimulationError):
        lane.transfer_from(log, DAC_DECK)


def test_codes_case_file_reads():
    chosen = lane.read_codes(spice.ROOT / "tests/cases/lane_codes_tt.json")
    assert (chosen["dqs_code"], chosen["latency_ui"], chosen["word_order"]) == (117, 8, "even_first")
    assert chosen["codes"]["odd"] == {"s00": 24, "s01": 39, "s10": 65, "s11": 49, "err": 77}


def swallowed(delay, stop=28 * UI, step=1e-12):
    """As clock(), with the first DQS pulse lost: clk_even stays high until the rise at 5 UI arrives."""
    table = clock(delay, stop, step)
    early = table["time"] < delay + 5 * UI - 0.5 * UI
    table["v_xlane_clk_even"] = np.where(early, VDD, table["v_xlane_clk_even"])
    return table


def test_strobe_delays_carry_whole_periods_over_a_lost_pulse():
    codes = [0, 80, 160]
    delays = [5.25e-9, 5.25e-9 + 1.02e-9, 5.25e-9 + 2.1e-9]
    tables = [clock(delays[0]), clock(delays[1]), swallowed(delays[2])]
    assert lane.strobe_delay(tables[2], UI, VDD) == pytest.approx(delays[2] + 2 * UI, abs=3e-12)
    assert lane.strobe_delays(tables, codes, UI, VDD) == pytest.approx(delays, abs=3e-12)
    with pytest.raises(ValueError):
        lane.strobe_delays(tables, codes[::-1], UI, VDD)


def test_model_waves_follow_the_lane_time_axis():
    from types import SimpleNamespace
    from arox.responses import EdgeResponses
    responses = EdgeResponses(step=0.5, ui=1.0, low=-0.2, high=0.2, rise=[0.1, 0.4, 0.4, 0.4],
                              fall=[-0.1, -0.4, -0.4, -0.4],
                              neighbours={"a": ([0.0] * 4, [0.0] * 4), "b": ([0.05, 0.0], [-0.05, 0.0])})
    quiet = [0, 0, 0, 0]
    first = SimpleNamespace(victim=[0, 1, 1, 0], neighbour_a=quiet, neighbour_b=quiet)
    second = SimpleNamespace(victim=[1, 1, 0, 0], neighbour_a=quiet, neighbour_b=[0, 0, 1, 1])
    tables = [{"time": np.array([0.0, 5.0])}, {"time": np.array([0.0, 5.0])}]
    (time_a, wave_a), (time_b, wave_b) = lane.model_waves(responses, [first, second], tables, 1.0)

    # Bit 1 of the first segment rises at 2 UI on the lane's axis, and the second segment starts 9 UI later
    assert np.interp(2.0, time_a, wave_a) == pytest.approx(-0.1)
    assert np.interp(2.5, time_a, wave_a) == pytest.approx(0.2)
    assert time_b[0] == pytest.approx(10.0)
    assert np.interp(12.0, time_b, wave_b) == pytest.approx(0.2 - 0.1 + 0.05)
    assert np.interp(13.0, time_b, wave_b) == pytest.approx(-0.2)


# ------------------------------------------------------------------------------
# Run statistics
# ------------------------------------------------------------------------------

RUSAGE = """Total iterations = 15866
Transient iterations = 14862
Transient timepoints = 3513
Accepted timepoints = 2581
Rejected timepoints = 932
Transient analysis time = 41.5
"""


def logged(text, cpu):
    log = spice.Log(text)
    log.cpu_s = cpu
    return log


def test_statistics_take_the_process_cpu():
    found = lane.run_statistics(logged(RUSAGE, 30.25))
    assert found == {"cpu_s": 30.25, "analysis_s": 41.5, "points": 3513, "rejected": 932, "iterations": 14862,
                     "op_iterations": 1004}
    assert lane.run_statistics(logged(RUSAGE, 52.0))["cpu_s"] == 52.0


@pytest.mark.parametrize("cpu", [float("nan"), 0.0, -1.0, float("inf")])
def test_statistics_without_a_cpu_time_fail(cpu):
    with pytest.raises(spice.SimulationError):
        lane.run_statistics(logged(RUSAGE, cpu))
    with pytest.raises(spice.SimulationError):
        lane.run_statistics(RUSAGE)


@pytest.mark.parametrize("line", ["Transient timepoints = 3513", "Rejected timepoints = 932",
                                  "Transient iterations = 14862", "Total iterations = 15866",
                                  "Transient analysis time = 41.5"])
def test_statistics_without_a_count_fail(line):
    with pytest.raises(spice.SimulationError):
        lane.run_statistics(logged(RUSAGE.replace(line + "\n", ""), 30.0))
    with pytest.raises(spice.SimulationError):
        lane.run_statistics(logged(RUSAGE.replace(line, line.split("=")[0] + "= nan"), 30.0))


@pytest.mark.parametrize("old, new", [("Rejected timepoints = 932", "Rejected timepoints = 3514"),
                                      ("Total iterations = 15866", "Total iterations = 14861"),
                                      ("Transient iterations = 14862", "Transient iterations = 3512")])
def test_statistics_that_disagree_fail(old, new):
    with pytest.raises(spice.SimulationError):
        lane.run_statistics(logged(RUSAGE.replace(old, new), 30.0))


def test_profile_of_one_run():
    statistics = lane.run_statistics(logged(RUSAGE, 300.0))
    found = lane.transient_profile([statistics], 100)
    assert found["cpu_s_per_bit"] == pytest.approx(3.0)
    assert found["points_per_ui"] == pytest.approx(35.13)
    assert found["newton_per_point"] == pytest.approx(14862 / 3513)
    assert found["rejected_pct"] == pytest.approx(100 * 932 / 3513)
    assert found["op_iterations"] == 1004

    # Twice the bits halve the figures a bit and leave those a point alone
    twice = lane.transient_profile([statistics], 200)
    assert twice["cpu_s_per_bit"] == pytest.approx(1.5)
    assert twice["newton_per_point"] == pytest.approx(found["newton_per_point"])


def test_profile_sums_runs_before_dividing():
    slow = {"cpu_s": 90.0, "points": 100, "rejected": 10, "iterations": 800, "op_iterations": 50}
    fast = {"cpu_s": 10.0, "points": 300, "rejected": 90, "iterations": 600, "op_iterations": 20}
    for runs in ([slow, fast], [fast, slow]):
        found = lane.transient_profile(runs, 50)
        assert found["cpu_s_per_bit"] == pytest.approx(2.0)
        assert found["newton_per_point"] == pytest.approx(3.5)
        assert found["rejected_pct"] == pytest.approx(25.0)
        assert found["op_iterations"] == 70


@pytest.mark.parametrize("runs, bits", [([], 10), ([{"cpu_s": 1.0, "points": 10, "rejected": 0, "iterations": 30,
                                                     "op_iterations": 5}], 0),
                                        ([{"cpu_s": float("nan"), "points": 10, "rejected": 0, "iterations": 30,
                                           "op_iterations": 5}], 10),
                                        ([{"cpu_s": 1.0, "points": 10, "iterations": 30, "op_iterations": 5}], 10)])
def test_profile_of_missing_or_garbled_runs_fails(runs, bits):
    with pytest.raises((ValueError, KeyError)):
        lane.transient_profile(runs, bits)


# ------------------------------------------------------------------------------
# Pattern sources
# ------------------------------------------------------------------------------

def test_pattern_source_holds_the_pattern_points():
    pattern = np.array([0, 1, 1, 0, 1])
    line = lane._pattern_source("dq", "dq_src", pattern, UI, 1.8)
    assert line.startswith("Bdq dq_src 0 V=pwl(time, ")
    values = [float(value) for value in line[line.index("time,") + 5:-1].split(",")]
    expected = [value for point in prbs.pwl(pattern, UI, lane.EDGE, 0.0, 1.8, delay=UI) for value in point]
    assert values[:-2] == pytest.approx(expected, rel=1e-6, abs=1e-18)
    assert values[-2:] == pytest.approx([7 * UI, 1.8])
    assert values[2:4] == pytest.approx([2 * UI - lane.EDGE / 2, 0.0])
    assert values[4:6] == pytest.approx([2 * UI + lane.EDGE / 2, 1.8])


def test_pattern_source_without_an_edge_is_constant():
    assert lane._pattern_source("na", "na_src", np.ones(6, dtype=int), UI, 1.8) == "Vna na_src 0 1.8"
    assert lane._pattern_source("na", "na_src", np.zeros(6, dtype=int), UI, 1.5) == "Vna na_src 0 0"


def test_pattern_source_wave_in_ngspice(tmp_path):
    pattern = np.array([1, 0, 0, 1, 0, 1, 1, 0])
    line = lane._pattern_source("dq", "dq_src", pattern, UI, 1.8)
    deck = "\n".join(["pattern source", line, "R1 dq_src 0 1k", ".tran 1p 9n",
                      ".control", "run",
                      "meas tran high_before find v(dq_src) at=1.2n",
                      "meas tran mid_fall find v(dq_src) at=1.25n",
                      "meas tran low_after find v(dq_src) at=1.3n",
                      "meas tran mid_rise find v(dq_src) at=2.5n",
                      "meas tran last find v(dq_src) at=5.4n",
                      "meas tran beyond find v(dq_src) at=8.9n",
                      ".endc", ".end"])
    found = spice.measures(spice.run(deck, tmp_path, "pattern"))
    assert found["high_before"] == pytest.approx(1.8, abs=1e-6)
    assert found["mid_fall"] == pytest.approx(0.9, abs=1e-3)
    assert found["low_after"] == pytest.approx(0.0, abs=1e-6)
    assert found["mid_rise"] == pytest.approx(0.9, abs=1e-3)
    assert found["last"] == pytest.approx(0.0, abs=1e-6)
    assert found["beyond"] == pytest.approx(0.0, abs=1e-6)


def test_transient_holds_the_strobe_step(monkeypatch, tmp_path):
    class Written(Exception):
        pass

    def stop(deck, folder, name="run", minutes=30):
        raise Written()

    bits = np.array([0, 1, 1, 0] * 8)
    setup = lane.Setup("tt", victim=bits, neighbour_a=bits, neighbour_b=bits, stop=20e-9, name="step")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lane, "model_lines", lambda corner, standins: ["* models"])
    monkeypatch.setattr(lane.spice, "run", stop)
    with pytest.raises(Written):
        lane.simulate(setup, tmp_path)
    words = (tmp_path / "step" / "lane_tran.spice").read_text().split("\n")[1].split()
    assert words[0] == ".tran" and float(words[-1]) == pytest.approx(10e-12)

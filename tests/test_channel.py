# ==============================================================================
# test_channel.py : channel loss and pulse response measurements
# ==============================================================================

import re

import numpy as np
import pytest

from arox import channel, spice


def low_pass(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


# ------------------------------------------------------------------------------
# Insertion loss
# ------------------------------------------------------------------------------

def test_rc_loss_exact_on_grid():
    frequency = np.linspace(0, 4e9, 401)
    s21 = low_pass(frequency, 1e9)
    assert channel.loss_db(frequency, s21, 1e9) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert channel.loss_db(frequency, s21, 2e9) == pytest.approx(10 * np.log10(5), abs=1e-9)


def test_rc_loss_between_points():
    frequency = np.linspace(0, 4e9, 4001)
    s21 = low_pass(frequency, 1e9)
    assert channel.loss_db(frequency, s21, 1.2345e9) == pytest.approx(10 * np.log10(1 + 1.2345 ** 2), abs=1e-3)


def test_rc_loss_from_ngspice():
    folder = spice.work_folder("channel/test_rc")
    deck = """RC low-pass
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 {c}
.control
set num_threads=1
ac lin 101 0 2e9
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata rc.txt out_re out_im
.endc
.end
""".replace("{c}", f"{1 / (2 * np.pi * 1e3 * 400e6):.6e}")
    (folder / "rc.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "rc")
    table = spice.read_table(folder / "rc.txt", ["re", "im"])
    loss = channel.loss_db(table["time"], table["re"] + 1j * table["im"], 400e6)
    assert loss == pytest.approx(10 * np.log10(2), abs=1e-3)


@pytest.mark.parametrize("frequency, s21, at", [
    ([], [], 1e9),
    ([1e9], [0.5], 1e9),
    ([0, 1e9, 2e9], [1, 0.5], 1e9),
    ([0, 1e9, 2e9], [1, np.nan, 0.3], 1e9),
    ([0, 2e9, 1e9], [1, 0.3, 0.5], 1e9),
    ([0, 1e9, 2e9], [1, 0.5, 0.3], 3e9),
    ([0, 1e9, 2e9], [1, 0.5, 0.3], -1.0),
    ([0, 1e9, 2e9], [1, 0.0, 0.3], 0.5e9),
])
def test_bad_s21_fails(frequency, s21, at):
    with pytest.raises(ValueError):
        channel.loss_db(frequency, s21, at)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", ["re", "im"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e6 0.9 1e6\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(garbled, ["re", "im"])


# ------------------------------------------------------------------------------
# Pulse response from S21
# ------------------------------------------------------------------------------

def trapezoid(time, start, width, edge, amplitude):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def test_fft_of_flat_and_delayed_channel():
    frequency = np.arange(0, 200e9 + 1, 10e6)
    time = np.linspace(0, 3e-9, 601)
    flat = channel.pulse_from_s21(frequency, np.ones_like(frequency, dtype=complex), time)
    expected = trapezoid(time, channel.START, channel.UI, channel.EDGE, 0.5)
    assert np.max(np.abs(flat - expected)) < 5e-3

    delay = 400e-12
    late = channel.pulse_from_s21(frequency, np.exp(-2j * np.pi * frequency * delay), time)
    expected = trapezoid(time, channel.START + delay, channel.UI, channel.EDGE, 0.5)
    assert np.max(np.abs(late - expected)) < 5e-3


def test_fft_needs_even_grid_from_zero():
    frequency = np.linspace(1e6, 1e9, 100)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, np.ones(100, dtype=complex), [0.0])


# The transient and the FFT of S21 agree to about 0.3 mV. A bound of 2 % of
# the pulse peak (about 6.6 mV) leaves room for the time step, and still fails
# a doubled loss or a pulse 30 ps late.
def test_channel_pulse_matches_fft_of_s21():
    result = channel.pulse_check(spice.work_folder("channel/test_pulse"))
    frequency, s21, time = result["frequency"], result["s21"]["thru"], result["time"]
    peak = np.max(result["transient"])
    tolerance = 0.02 * peak
    assert 0.2 < peak < 0.45
    assert result["error"] < tolerance

    doubled = channel.pulse_from_s21(frequency, s21 * np.abs(s21), time)
    assert np.max(np.abs(doubled - result["transient"])) > 10 * tolerance

    late = channel.pulse_from_s21(frequency, s21 * np.exp(-2j * np.pi * frequency * 30e-12), time)
    assert np.max(np.abs(late - result["transient"])) > 2 * tolerance

    assert channel.loss_db(frequency, s21, 800e6) >= 9.0


# ------------------------------------------------------------------------------
# Cursors and model text
# ------------------------------------------------------------------------------

def test_cursors_of_one_post_cursor_echo():
    frequency = np.arange(0, 100e9 + 1, 10e6)
    smooth = np.exp(-(frequency / 5e9) ** 2)
    echo = smooth * (1 + 0.4 * np.exp(-2j * np.pi * frequency * (channel.UI + 300e-12)))
    found = channel.cursors(frequency, smooth * (1 + 0.4 * np.exp(-2j * np.pi * frequency * channel.UI)))
    assert found[0] == pytest.approx(0.5, abs=2e-3)
    assert found[1] == pytest.approx(0.2, abs=2e-3)
    assert abs(found[-1]) < 2e-3 and abs(found[2]) < 2e-3

    ahead = channel.cursors(frequency, smooth * (1 + 0.4 * np.exp(2j * np.pi * frequency * channel.UI)))
    assert ahead[-1] == pytest.approx(0.2, abs=2e-3)
    assert abs(ahead[1]) < 2e-3
    assert abs(channel.cursors(frequency, echo)[1] - 0.2) > 0.05


def test_difference_db_both_orders():
    frequency = np.linspace(0, 4e9, 401)
    first, second = low_pass(frequency, 1e9), low_pass(frequency, 2e9)
    expected = 10 * np.log10(1 + 2.4 ** 2) - 10 * np.log10(1 + 1.2 ** 2)
    assert channel.largest_difference_db(frequency, first, second) == pytest.approx(expected, abs=1e-6)
    assert channel.largest_difference_db(frequency, second, first) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        channel.largest_difference_db(frequency, first, second[:-1])


def test_model_file_is_generated_from_the_values():
    assert (spice.ROOT / channel.BENCH_MODEL).read_text() == channel.model_text()


def test_element_count():
    text = """* two levels
.subckt LEAF a b n=1
R1 a b 1
C1 b 0 {n*1p}
.ends
.subckt CHANNEL_DQ3 a b c d e f
X1 a b LEAF n=2
X2 b c LEAF
L1 c d 1n
.ends
.subckt CHANNEL_DQS a b c d
X1 a b LEAF
.ends
"""
    assert channel.element_count(text) == {"CHANNEL_DQ3": 5, "CHANNEL_DQS": 2}
    with pytest.raises(ValueError):
        channel.element_count(text.replace("X1 a b LEAF\n.ends", "X1 a b NOKIT_LEAF\n.ends"))


def test_ladder_keeps_length_and_pads():
    text = channel.model_text(8, 2)
    series, shunt, joint_series, joint_shunt, pads = 21, 11, 9, 5, 6
    assert channel.element_count(text)["CHANNEL_DQ3"] == 8 * series + 9 * shunt + 2 * joint_series + \
        3 * joint_shunt + pads
    ladder = text[text.index(".subckt CHANNEL_DQ3"):text.index(".subckt CHANNEL_DQS")]
    trace = [float(value) for value in re.findall(r"CHANNEL_SERIES3 n=(\S+)", ladder)]
    joint = [float(value) for value in re.findall(r"CHANNEL_JOINT_SERIES3 n=(\S+)", ladder)]
    assert len(trace) == 8 and sum(trace) == pytest.approx(channel.TRACE_CELLS)
    assert len(joint) == 2 and sum(joint) == pytest.approx(channel.JOINT_CELLS)
    assert ladder.count("2e-13") == 6


# ------------------------------------------------------------------------------
# Convergence of the ladder
# ------------------------------------------------------------------------------

# Halving every section must move S21 by less than 0.1 dB up to 2.4 GHz and no
# pulse cursor by more than 2 % of the main cursor. The ten-section ladder of
# 120 ps must fail the same check.
def test_ladder_converges_at_n_and_2n():
    found = channel.convergence(spice.work_folder("channel/test_convergence"))
    assert found["thru_db"] < 0.1
    assert found["dqs_db"] < 0.1
    assert found["cursor_change"] < 0.02
    for model in ("coarse", "fine"):
        frequency, s21 = found[model]["frequency"], found[model]["s21"]
        assert channel.loss_db(frequency, s21["thru"], 800e6) >= 9.0
    pre, main = found["coarse"]["cursors"][-1], found["coarse"]["cursors"][0]
    assert 0 < pre < 0.06 * main

    coarse = channel.convergence(spice.work_folder("channel/test_convergence_coarse"), 10, 1)
    assert coarse["thru_db"] > 1.0


def test_dqs_follows_dq_to_2g4():
    frequency, s21 = channel.ac_run(spice.work_folder("channel/test_dqs"), top=3e9)
    assert channel.largest_difference_db(frequency, s21["thru"], s21["dqs"], top=2.4e9) < 0.15
    assert channel.loss_db(frequency, s21["dqs"], 800e6) == pytest.approx(
        channel.loss_db(frequency, s21["thru"], 800e6), abs=0.05)


# ------------------------------------------------------------------------------
# Cost in a lane-like transient
# ------------------------------------------------------------------------------

def test_lane_transient_counts_and_fails(tmp_path):
    model = tmp_path / "short.spice"
    model.write_text(channel.model_text(4, 1))
    run = channel.lane_transient(spice.work_folder("channel/test_cost"), model=model, bits=12, vddq=1.8)
    assert run["bits"] == 12
    assert run["points"] > 12 * 4
    assert run["cpu_s"] >= 0

    broken = tmp_path / "broken.spice"
    broken.write_text(channel.model_text(4, 1).replace(".subckt CHANNEL_DQS", ".subckt CHANNEL_DQX"))
    with pytest.raises(spice.SimulationError):
        channel.lane_transient(spice.work_folder("channel/test_cost_broken"), model=broken, bits=12, vddq=1.8)

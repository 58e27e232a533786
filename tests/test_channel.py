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


# The transient and the FFT of S21 agree to about 0.1 mV. A bound of 2 % of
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


def test_model_file_is_generated_from_the_ladder():
    folder = spice.work_folder("channel/test_generated")
    written = (spice.ROOT / channel.BENCH_MODEL).read_text()
    fresh = channel.model_text(folder)
    number = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
    assert re.sub(number, "#", written) == re.sub(number, "#", fresh)
    written_values = np.array([float(value) for value in re.findall(number, written)])
    fresh_values = np.array([float(value) for value in re.findall(number, fresh)])
    assert np.allclose(written_values, fresh_values, rtol=1e-6, atol=1e-12)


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
    text = channel.ladder_text(8, 2)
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
    model.write_text(channel.ladder_text(4, 1))
    run = channel.lane_transient(spice.work_folder("channel/test_cost"), model=model, bits=12, vddq=1.8)
    assert run["bits"] == 12
    assert run["points"] > 12 * 4
    assert run["cpu_s"] >= 0

    broken = tmp_path / "broken.spice"
    broken.write_text(channel.ladder_text(4, 1).replace(".subckt CHANNEL_DQS", ".subckt CHANNEL_DQX"))
    with pytest.raises(spice.SimulationError):
        channel.lane_transient(spice.work_folder("channel/test_cost_broken"), model=broken, bits=12, vddq=1.8)


# ------------------------------------------------------------------------------
# Vector fit
# ------------------------------------------------------------------------------

def two_port(frequency, thru_gain=1.0):
    """A known reciprocal two-port: a real pole and a pair, the thru delayed by the fit's delay."""
    s = 2j * np.pi * frequency
    real = 2 * np.pi * 0.4e9
    pair = 2 * np.pi * complex(-0.4e9, 1.1e9)
    shape = real / (s + real)
    ripple = 0.2 * (pair / (s - pair) + pair.conjugate() / (s - pair.conjugate()))
    thru = thru_gain * (shape + 0.1 * ripple) * np.exp(-s * channel.DELAY)
    reflection = 0.05 * shape + 0.03 * ripple * np.exp(-2 * s * channel.DELAY)
    return np.array([[reflection, thru], [thru, reflection]]).transpose(2, 0, 1)


def test_vector_fit_recovers_a_known_two_port():
    frequency = np.arange(0, 4e9 + 1, 10e6)
    known = two_port(frequency)
    poles, table = channel.fit_matrix(frequency, known, count=6)
    fitted = channel.fitted_s_matrix(frequency, poles, table)
    assert np.max(np.abs(fitted - known)) < 1e-5
    assert channel.largest_difference_db(frequency, fitted[:, 1, 0], known[:, 1, 0]) < 1e-3

    # The same data without the delay taken out must not fit with these poles
    late = known.copy()
    late[:, 1, 0] = late[:, 0, 1] = known[:, 1, 0] * np.exp(-2j * np.pi * frequency * 200e-12)
    poles, table = channel.fit_matrix(frequency, late, count=6)
    assert np.max(np.abs(channel.fitted_s_matrix(frequency, poles, table) - late)) > 1e-3


def test_fit_is_scaled_to_passive():
    frequency = np.arange(0, 4e9 + 1, 10e6)
    gaining = two_port(frequency, thru_gain=1.03)
    assert np.max(np.linalg.svd(gaining, compute_uv=False)) > 1.02
    poles, table = channel.fit_matrix(frequency, gaining, count=6)
    assert channel.largest_singular_value(channel.passivity_grid(), poles, table) <= channel.PASSIVE + 1e-12
    assert abs(channel.fitted_s_matrix([0.0], poles, table)[0, 1, 0]) < 1.0
    assert np.all(np.array([pole.real for pole in poles]) < 0)


@pytest.mark.parametrize("change", ["nan", "short", "odd"])
def test_fit_rejects_garbled_data(change):
    frequency = np.arange(0, 4e9 + 1, 10e6)
    matrix = two_port(frequency)
    if change == "nan":
        matrix[40, 1, 0] = np.nan
    elif change == "short":
        matrix = matrix[:-1]
    else:
        matrix = matrix[:, :, :1]
    with pytest.raises(ValueError):
        channel.fit_matrix(frequency, matrix, count=6)


def test_realised_fit_matches_its_formula_in_ngspice():
    frequency = np.arange(0, 4e9 + 1, 10e6)
    poles, table = channel.fit_matrix(frequency, two_port(frequency), count=6)
    text = "\n".join(channel._fitted_subcircuit("TWO_PORT", ["near", "far"], poles, table, channel.DELAY, 0.0))
    folder = spice.work_folder("channel/test_realised")
    deck = f"""Realised two-port
{text}
V1 src 0 dc 0 ac 1
R1 src near {channel.REFERENCE:g}
R2 far 0 {channel.REFERENCE:g}
X1 near far TWO_PORT
.control
set num_threads=1
ac lin 401 0 4e9
let s11_re = real(2 * v(near) - 1)
let s11_im = imag(2 * v(near) - 1)
let s21_re = real(2 * v(far))
let s21_im = imag(2 * v(far))
wrdata realised.txt s11_re s11_im s21_re s21_im
.endc
.end
"""
    (folder / "realised.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "realised")
    table_read = spice.read_table(folder / "realised.txt", ["s11_re", "s11_im", "s21_re", "s21_im"])
    formula = channel.fitted_s_matrix(table_read["time"], poles, table)
    assert np.max(np.abs(table_read["s21_re"] + 1j * table_read["s21_im"] - formula[:, 1, 0])) < 1e-5
    assert np.max(np.abs(table_read["s11_re"] + 1j * table_read["s11_im"] - formula[:, 0, 0])) < 1e-5


# ------------------------------------------------------------------------------
# Bench model against the converged ladder
# ------------------------------------------------------------------------------

# The ladder is generated and run in the work folder. Every entry of both
# S-matrices is compared up to 2.4 GHz, so crosstalk and the pads' reflections
# are held as well as the thru. A ladder of ten 120 ps sections must fail.
def test_bench_model_matches_converged_ladder():
    folder = spice.work_folder("channel/test_comparison")
    found = channel.comparison(folder)
    assert found["thru_db"] < 0.1
    assert found["outer_db"] < 0.1
    assert found["dqs_db"] < 0.1
    assert found["entry_error"] < 0.005
    assert found["dqs_entry_error"] < 0.005
    assert found["cursor_change"] < 0.02
    assert found["dqs_cursor_change"] < 0.02
    assert found["singular"] <= 1 + 1e-6
    frequency, (model3, model1) = found["frequency"], found["model"]
    assert channel.loss_db(frequency, model3[:, 4, 1], 800e6) >= 9.0
    assert channel.loss_db(frequency, model1[:, 1, 0], 800e6) >= 9.0

    coarse = channel.write_ladder(folder / "coarse.spice", 10, 1)
    _, coarse3, _ = channel.s_matrix_run(spice.work_folder("channel/test_comparison/coarse"), model=coarse)
    ladder3 = found["ladder"][0]
    assert channel.largest_difference_db(frequency, coarse3[:, 4, 1], ladder3[:, 4, 1]) > 0.1


# The model and the ladder differ by about 20 mV at most, on the edges, where
# 2 ps of timing is 20 mV. Growth would show as a larger difference over the
# last 100 bits than over the first.
def test_bench_model_stays_bounded_over_long_prbs():
    found = channel.stability(spice.work_folder("channel/test_stability"))
    assert found["early_mv"] < 30
    assert found["late_mv"] < 30
    assert found["late_mv"] < 1.5 * found["early_mv"] + 2
    assert found["strobe_late_mv"] < 30
    assert found["neighbour_late_mv"] < 30
    vddq = spice.supply_q()
    assert found["low_v"] > vddq * 34 / (34 + 48) - 0.1
    assert found["high_v"] < vddq + 0.1

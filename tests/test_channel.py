# ==============================================================================
# test_channel.py : channel loss and pulse response measurements
# ==============================================================================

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


# The transient and the FFT of S21 agree to about 0.01 mV. A bound of 2 % of
# the pulse peak (about 6.5 mV) leaves room for the time step, and still fails
# a doubled loss (about 110 mV apart) or a pulse one 30 ps section late (about
# 21 mV apart).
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

# ==============================================================================
# test_aperture.py : clock crossings and step instants of the aperture bench
# ==============================================================================

import numpy as np
import pytest

from arox import aperture

VDD = 1.8
PERIOD = aperture.PERIOD


def clock_wave(crossings, edge=40e-12, stop=None):
    """Clock with rising 50 % crossings at the given instants and falls half a period later."""
    points = [(0.0, 0.0)]
    for crossing in crossings:
        points += [(crossing - edge / 2, 0.0), (crossing + edge / 2, VDD),
                   (crossing + PERIOD / 2 - edge / 2, VDD), (crossing + PERIOD / 2 + edge / 2, 0.0)]
    points.append((stop or crossings[-1] + PERIOD, 0.0))
    time, value = zip(*points)
    grid = np.arange(0.0, points[-1][0], 1e-12)
    return grid, np.interp(grid, time, value)


def scan(flip, delays=aperture.offset.APERTURE):
    """Reads of an ideal slicer: 1 where the step comes before the sampling instant."""
    return [(float(delay), int(delay < flip), "aperture") for delay in delays]


# ------------------------------------------------------------------------------
# Crossings and clock delay
# ------------------------------------------------------------------------------

def test_clock_crossings_known():
    time, clock = clock_wave([1.0e-9, 2.25e-9, 3.5e-9])
    found = aperture.dqs.crossings(time, clock, VDD / 2)
    assert found == pytest.approx([1.0e-9, 2.25e-9, 3.5e-9], abs=0.5e-12)


def test_clock_crossings_garbled():
    time, clock = clock_wave([1.0e-9, 2.25e-9])
    clock[100] = np.nan
    with pytest.raises(aperture.dqs.MeasurementError):
        aperture.dqs.crossings(time, clock, VDD / 2)
    with pytest.raises(aperture.dqs.MeasurementError):
        aperture.dqs.crossings(time[:-1], clock, VDD / 2)


def test_edge_offsets_sign():
    edges = [1.25e-9, 2.5e-9, 3.75e-9]
    late = aperture.edge_offsets([edge + 30e-12 for edge in edges], edges)
    early = aperture.edge_offsets([edge - 60e-12 for edge in edges], edges)
    assert late == pytest.approx([30e-12] * 3)
    assert early == pytest.approx([-60e-12] * 3)


def test_edge_offsets_missing_or_doubled():
    edges = [1.25e-9, 2.5e-9]
    with pytest.raises(aperture.MeasurementError):
        aperture.edge_offsets([1.25e-9], edges)
    with pytest.raises(aperture.MeasurementError):
        aperture.edge_offsets([1.25e-9, 2.4e-9, 2.6e-9], edges)


def test_lead_from_pilot():
    rises = [PERIOD * (index + 1) for index in range(5)]
    crossings = [rise + 310e-12 for rise in rises]
    assert aperture.lead_from_pilot(crossings, rises) == pytest.approx(310e-12)
    assert aperture.lead_from_pilot([rise + 150e-12 for rise in rises], rises) == pytest.approx(150e-12)


def test_lead_from_pilot_unsteady():
    rises = [PERIOD * (index + 1) for index in range(5)]
    crossings = [rise + 300e-12 + index * 20e-12 for index, rise in enumerate(rises)]
    with pytest.raises(aperture.MeasurementError):
        aperture.lead_from_pilot(crossings, rises)
    with pytest.raises(aperture.MeasurementError):
        aperture.lead_from_pilot([0.5e-9], rises)


# ------------------------------------------------------------------------------
# Step instant
# ------------------------------------------------------------------------------

def test_balance_instant_clean():
    assert aperture.balance_instant(scan(-90e-12)) == pytest.approx(-90e-12)
    assert aperture.balance_instant(scan(50e-12)) == pytest.approx(50e-12)


def test_balance_instant_dither_counts_each_side():
    found = scan(-90e-12)
    found[10] = (found[10][0], 0, "aperture")
    found[11] = (found[11][0], 1, "aperture")
    assert aperture.balance_instant(found) == pytest.approx(-90e-12)


def test_balance_instant_reversed_or_outside():
    reversed_scan = [(delay, 1 - bit, tag) for delay, bit, tag in scan(0.0)]
    with pytest.raises(aperture.MeasurementError):
        aperture.balance_instant(reversed_scan)
    with pytest.raises(aperture.MeasurementError):
        aperture.balance_instant(scan(400e-12))


def test_balance_instant_garbled():
    found = scan(0.0)
    found[3] = (float("nan"), 1, "aperture")
    with pytest.raises(aperture.MeasurementError):
        aperture.balance_instant(found)
    noisy = [(delay, index % 2 if 5 < index < 20 else bit, tag)
             for index, (delay, bit, tag) in enumerate(scan(0.0))]
    with pytest.raises(aperture.MeasurementError):
        aperture.balance_instant(noisy)


# ------------------------------------------------------------------------------
# Stimulus and bench
# ------------------------------------------------------------------------------

def test_code_lines():
    lines = aperture.code_lines(48)
    assert "Vs00_mag5 s00_mag5 0 {vdd*1}" in lines
    assert "Vs00_mag4 s00_mag4 0 {vdd*1}" in lines
    assert "Vs00_mag3 s00_mag3 0 {vdd*0}" in lines
    assert "Vs00_sign s00_sign 0 {vdd*0}" in lines
    assert "Verr_sign err_sign 0 {vdd*1}" in aperture.code_lines(-3)
    with pytest.raises(ValueError):
        aperture.code_lines(256)


def test_clock_lines_lead():
    lines = aperture.clock_lines(4, 300e-12, VDD)
    first = float(lines[0].split("pwl(")[1].split()[2])
    assert first == pytest.approx(PERIOD - 300e-12 - aperture.DQS_EDGE / 2)


def test_main_prints(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(aperture.dac, "first_pass", lambda corner, folder: None)
    monkeypatch.setattr(aperture.dac, "transfer", lambda corner, folder, first: np.linspace(-0.5, 0.5, 511))
    seen = {}

    def measure(corner, folder, code, centre):
        seen.update(code=code, centre=centre)
        return -90e-12

    monkeypatch.setattr(aperture, "measure", measure)
    assert aperture.main(["--corner", "ss", "--code", "48"]) == 0
    assert "aperture_ps = -90.0" in capsys.readouterr().out
    assert seen["centre"] == pytest.approx(np.linspace(-0.5, 0.5, 511)[48 + 255])

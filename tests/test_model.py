# ==============================================================================
# test_model.py : figures that bench model prints
# ==============================================================================

from types import SimpleNamespace

import pytest

from arox import budget, model


def margin(value, band):
    return budget.Margin(margin_v=value, rate=1e-15, rate_propagated=1e-15, thresholds={}, phases={},
                         neighbours=True, target=1e-12, limited_by="+", bits=254, dead_band_v=band)


def test_report_prints_the_dead_band_and_the_margin_after_it():
    trained = {"failures": 0, "flags": 0, "train_clocks": 17000, "dqs_code": 131, "latency_ui": 12,
               "codes": {phase: {slicer: 20 for slicer in model.SLICERS} for phase in model.PHASES}}
    result = {"trained": trained, "switching": margin(0.0912, 0.0031), "quiet": margin(0.1050, 0.0031),
              "single": margin(0.0358, 0.0), "blocks": SimpleNamespace(noise_sigma=0.00216),
              "jitter": 16.6e-12}
    result["switching"].phases = {"even": {"inner_eye_v": 0.2}, "odd": {"inner_eye_v": 0.21}}
    printed = dict(line.split(" = ") for line in model.report(result).split("\n") if " = " in line)
    assert float(printed["deadband_mv"]) == pytest.approx(3.1)
    assert float(printed["margin_mv"]) == pytest.approx(91.2)
    assert float(printed["margin_ratio"]) == pytest.approx(0.0912 / 0.1050, abs=1e-3)


def test_transfer_and_settle_share_one_first_pass(monkeypatch, tmp_path):
    calls = []
    found = ([-255, 0, 255], [-0.6, 0.0, 0.6])
    responses = SimpleNamespace(low=-0.25, high=0.26, rise=[0.0, 0.51], fall=[0.0, -0.51])

    def first_pass(corner, folder):
        calls.append(("first", folder))
        return found

    def transfer(corner, folder, given=None):
        calls.append(("transfer", given))
        return [0.0] * 511

    def settling(corner, folder, given=None):
        calls.append(("settle", given))
        return 2.4e-9

    monkeypatch.setattr(model.dac, "first_pass", first_pass)
    monkeypatch.setattr(model.dac, "transfer", transfer)
    monkeypatch.setattr(model.dac, "settling", settling)
    monkeypatch.setattr(model.frontend, "edge_responses", lambda corner, folder, rate: responses)
    monkeypatch.setattr(model.frontend, "noise_mv", lambda corner, folder: 1.7)
    monkeypatch.setattr(model.frontend, "operating_point", lambda corner, folder: {"cal_vod_mv": 0.06})
    monkeypatch.setattr(model.dqs, "model_strobe", lambda corner, folder: ("strobe", corner))
    monkeypatch.setattr(model.offset, "lane_offsets", lambda corner, folder: [0.0] * 10)
    monkeypatch.setattr(model.deadband, "measure", lambda corner, folder: (3e-3, 1e-3, 0.07))
    monkeypatch.setattr(model, "lane_aperture", lambda corner, folder, transfer: -20e-12)
    for workers in (1, 4):
        calls.clear()
        blocks = model.characterise("tt", tmp_path, workers=workers)
        assert sorted(name for name, _ in calls) == ["first", "settle", "transfer"]
        assert all(given is found for name, given in calls if name != "first")
        assert blocks.settle == 2.4e-9 and blocks.dead_band == 3e-3
        assert blocks.strobe == ("strobe", "tt")


def test_failed_first_pass_fails_the_bench(monkeypatch, tmp_path):
    def first_pass(corner, folder):
        raise model.dac.MeasurementError("the first pass over the DAC codes is not monotonic")

    monkeypatch.setattr(model.dac, "first_pass", first_pass)
    for name in ("edge_responses", "noise_mv", "operating_point"):
        monkeypatch.setattr(model.frontend, name, lambda *arguments: None)
    monkeypatch.setattr(model.dqs, "model_strobe", lambda corner, folder: None)
    monkeypatch.setattr(model.offset, "lane_offsets", lambda corner, folder: None)
    monkeypatch.setattr(model.deadband, "measure", lambda corner, folder: (None,))
    monkeypatch.setattr(model.offset, "aperture", lambda *arguments: None)
    with pytest.raises(model.dac.MeasurementError):
        model.characterise("tt", tmp_path, workers=2)

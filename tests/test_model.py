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

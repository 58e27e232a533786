# ==============================================================================
# test_modelparams.py : parameter files of the real-number model
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from arox import modelparams

CASES = Path(__file__).parent / "cases"


def _set():
    return modelparams.synthetic(notes=["test set"])


def test_round_trip_keeps_every_figure(tmp_path):
    params = _set()
    path = modelparams.write(params, tmp_path / "p.txt")
    back = modelparams.read(path)
    assert back.rate == pytest.approx(params.rate, rel=1e-9)
    assert back.responses.step == pytest.approx(params.responses.step, rel=1e-9)
    assert np.allclose(back.responses.rise, params.responses.rise, rtol=1e-8, atol=1e-12)
    assert np.allclose(back.responses.fall, params.responses.fall, rtol=1e-8, atol=1e-12)
    for name in ("a", "b"):
        for index in range(2):
            assert np.allclose(back.responses.neighbours[name][index], params.responses.neighbours[name][index],
                               rtol=1e-8, atol=1e-12)
    assert np.allclose(back.dac_threshold, params.dac_threshold, rtol=1e-8)
    assert np.allclose(back.dqs_even, params.dqs_even, rtol=1e-8)
    assert np.allclose(back.dqs_odd, params.dqs_odd, rtol=1e-8)
    for phase in modelparams.PHASES:
        assert back.offsets[phase] == pytest.approx(params.offsets[phase])
    assert back.notes == ["test set"]


def test_file_order_of_offsets_and_codes(tmp_path):
    # Unequal offsets, so a swapped phase or slicer shows
    offsets = {"even": dict(zip(modelparams.SLICERS, (1e-3, 2e-3, 3e-3, 4e-3, 5e-3))),
               "odd": dict(zip(modelparams.SLICERS, (-1e-3, -2e-3, -3e-3, -4e-3, -5e-3)))}
    text = modelparams.text(modelparams.synthetic(offsets=offsets))
    line = next(row for row in text.splitlines() if row.startswith("offsets "))
    assert line.split()[1:4] == ["10", "0.001", "0.002"]
    assert line.split()[7] == "-0.001"
    dac = next(row for row in text.splitlines() if row.startswith("dac_threshold ")).split()
    assert dac[1] == "511"
    assert float(dac[2]) < 0 < float(dac[-1])
    assert float(dac[2 + 255]) == pytest.approx(0.1e-3)


def test_synthetic_levels_and_edges():
    params = _set()
    swing = params.responses.high - params.responses.low
    assert params.responses.rise[-1] == pytest.approx(swing)
    assert params.responses.fall[-1] == pytest.approx(-swing)
    assert params.responses.rise[0] == 0.0
    # Driver pull-down stronger than pull-up: the fall leads at the first cursor
    cursor = int(round((1.6 + 0) * 50))
    assert abs(params.responses.fall[cursor]) > abs(params.responses.rise[cursor])
    for rise, fall in params.responses.neighbours.values():
        assert rise[-1] == 0.0 and fall[-1] == 0.0


def _rewrite(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def test_garbled_value_fails(tmp_path):
    path = modelparams.write(_set(), tmp_path / "p.txt")
    _rewrite(path, lambda lines: [line.replace("noise_sigma 0.002", "noise_sigma 2mV") for line in lines])
    with pytest.raises(ValueError, match="noise_sigma"):
        modelparams.read(path)


def test_truncated_file_fails(tmp_path):
    path = modelparams.write(_set(), tmp_path / "p.txt")
    _rewrite(path, lambda lines: lines[:-3])
    with pytest.raises(ValueError):
        modelparams.read(path)


def test_short_array_fails(tmp_path):
    path = modelparams.write(_set(), tmp_path / "p.txt")
    _rewrite(path, lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("dqs_odd ") else line
                                  for line in lines])
    with pytest.raises(ValueError, match="dqs_odd"):
        modelparams.read(path)


def test_missing_and_swapped_lines_fail(tmp_path):
    path = modelparams.write(_set(), tmp_path / "p.txt")
    _rewrite(path, lambda lines: [line for line in lines if not line.startswith("cal_level")])
    with pytest.raises(ValueError):
        modelparams.read(path)
    path = modelparams.write(_set(), tmp_path / "q.txt")

    def swap(lines):
        first = next(i for i, line in enumerate(lines) if line.startswith("noise_sigma"))
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
        return lines
    _rewrite(path, swap)
    with pytest.raises(ValueError, match="noise_sigma"):
        modelparams.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelparams.read(tmp_path / "none.txt")


def test_inconsistent_sets_fail():
    params = _set()
    with pytest.raises(ValueError, match="dac_threshold"):
        modelparams.ModelParams(responses=params.responses, rate=params.rate,
                                dac_threshold=params.dac_threshold[::-1], dac_settle=5e-9,
                                offsets=params.offsets, noise_sigma=2e-3, jitter_sigma=6e-12,
                                sample_delay=60e-12, dqs_even=params.dqs_even, dqs_odd=params.dqs_odd,
                                deser_delay=3e-10, ctle_limit=0.3)
    with pytest.raises(ValueError, match="rate"):
        modelparams.ModelParams(responses=params.responses, rate=2.0e9, dac_threshold=params.dac_threshold,
                                dac_settle=5e-9, offsets=params.offsets, noise_sigma=2e-3, jitter_sigma=6e-12,
                                sample_delay=60e-12, dqs_even=params.dqs_even, dqs_odd=params.dqs_odd,
                                deser_delay=3e-10, ctle_limit=0.3)


def _with_dac(params, table):
    return modelparams.ModelParams(responses=params.responses, rate=params.rate, dac_threshold=table,
                                   dac_settle=5e-9, offsets=params.offsets, noise_sigma=2e-3,
                                   jitter_sigma=6e-12, sample_delay=60e-12, dqs_even=params.dqs_even,
                                   dqs_odd=params.dqs_odd, deser_delay=3e-10, ctle_limit=0.3)


def test_dac_reversal_beyond_the_trained_codes_only():
    params = _set()
    table = params.dac_threshold.copy()

    # A carry reversal at +-191 to 192, as the DAC shows at ss, lies beyond the trained codes
    beyond = table.copy()
    beyond[255 + 192] = beyond[255 + 191] - 1e-3
    beyond[255 - 192] = beyond[255 - 191] + 1e-3
    _with_dac(params, beyond)

    within = table.copy()
    within[255 + 64] = within[255 + 63] - 1e-4
    with pytest.raises(ValueError, match="does not rise"):
        _with_dac(params, within)
    within = table.copy()
    within[255 - 160] = within[255 - 159] + 1e-4
    with pytest.raises(ValueError, match="does not rise"):
        _with_dac(params, within)

    short = table.copy()
    short[-1] = short[255 + 160] - 1e-3
    with pytest.raises(ValueError, match="full-scale"):
        _with_dac(params, short)


def test_committed_sets_match_their_generator():
    for name, params in modelparams.bench_sets().items():
        path = CASES / f"{name}.txt"
        assert path.read_text() == modelparams.text(params), f"{path} is stale"
        assert modelparams.read(path).notes[0].startswith("generated by python3 -m arox.modelparams")

# ==============================================================================
# test_deadband.py : dead band searches of the drawn quartet
# ==============================================================================

import numpy as np
import pytest

from arox import deadband, offset, spice

VDD = 1.8
PERIOD = deadband.PERIOD


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run_table(threshold, deadline, slicer="11", delay=150e-12, error=-0.4e-3):
    """The waveforms of the search on a slicer whose own output changes at threshold and whose held
    decision is in time beyond deadline."""
    down = deadband.falling(slicer)
    stop = deadband.stop_time()
    time = np.arange(0.0, stop, 5e-12)
    table = {name: np.zeros_like(time) for name in deadband.COLUMNS}
    table["time"] = time
    for clock in range(int(stop / PERIOD) + 1):
        rise = deadband.edge(clock) + delay
        table["clk"][(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    table["clkb"] = VDD - table["clk"]
    level = deadband.STARTS[slicer]
    for (_, test), step in zip(deadband.trials(), list(deadband.STEPS) + [None]):
        source = deadband.edge(test)
        window = (time >= source - PERIOD / 2) & (time < source + PERIOD / 2)
        table["test"][window] = level
        table["input"][window] = level + error
        one = level > threshold
        span = (time >= source) & (time < source + PERIOD)
        table["q"][span] = VDD if one else 0.0
        table["qb"][span] = 0.0 if one else VDD
        timely = level < deadline if down else level > deadline
        closed = (time >= source + PERIOD) & (time < source + 1.5 * PERIOD)
        table["other"][closed] = VDD if timely == down else 0.0
        if step is not None:
            level += step if timely == down else -step
    return table


# ------------------------------------------------------------------------------
# Dead band
# ------------------------------------------------------------------------------

def test_dead_band_of_a_falling_decision():
    table = run_table(0.0655, 0.0583)
    found, errors = deadband.search_results(table, VDD)
    band, floor, reference = deadband.dead_band(found, errors)
    # a wide band keeps the search away from the threshold, so the bounds are far apart
    assert floor <= 0.0072 <= band
    assert band == pytest.approx(0.072 - 0.05825, abs=1e-9)
    assert reference == pytest.approx(0.072 - 0.4e-3, abs=1e-9)


def test_dead_band_of_a_rising_decision():
    table = run_table(0.0255, 0.0291, slicer="10")
    found, errors = deadband.search_results(table, VDD, slicer="10")
    band, floor, _ = deadband.dead_band(found, errors, slicer="10")
    assert floor <= 0.0036 <= band
    assert band < 0.03


def test_a_narrow_band_is_one_step_or_less():
    table = run_table(0.0627, 0.06268)
    band, floor, _ = deadband.dead_band(*deadband.search_results(table, VDD))
    assert floor <= 0.00002 <= band <= 2 * deadband.STEPS[-1]


def test_a_band_of_a_few_steps_lies_between_its_bounds():
    table = run_table(0.0627, 0.0617)
    band, floor, _ = deadband.dead_band(*deadband.search_results(table, VDD))
    assert floor <= 0.001 <= band <= 0.004


def test_the_other_latch_read_the_wrong_way_round_fails():
    table = run_table(0.0655, 0.0583)
    swapped = dict(table, other=VDD - table["other"])
    found, errors = deadband.search_results(swapped, VDD)
    with pytest.raises(offset.MeasurementError):
        deadband.dead_band(found, errors)


def test_unsettled_input_nan_or_undecided_slicer_fails():
    table = run_table(0.0655, 0.0583)
    found, errors = deadband.search_results(table, VDD)
    with pytest.raises(deadband.BenchError):
        deadband.dead_band(found, errors + np.linspace(0.0, 1e-3, errors.size))
    broken = dict(table, input=table["input"].copy())
    broken["input"][100] = np.nan
    with pytest.raises(deadband.BenchError):
        deadband.search_results(broken, VDD)
    stuck = dict(table, q=np.full_like(table["q"], 0.9), qb=np.full_like(table["q"], 0.9))
    with pytest.raises(deadband.BenchError):
        deadband.search_results(stuck, VDD)


def test_a_short_run_fails():
    table = run_table(0.0655, 0.0583)
    keep = table["time"] < table["time"][-1] - PERIOD
    short = {name: column[keep] for name, column in table.items()}
    with pytest.raises(deadband.BenchError):
        deadband.search_results(short, VDD)


def test_a_search_that_left_its_plan_fails():
    table = run_table(0.0655, 0.0583)
    found, errors = deadband.search_results(table, VDD)
    changed = list(found)
    level, one, timely = changed[2]
    changed[2] = (level, one, not timely)
    with pytest.raises(offset.MeasurementError):
        deadband.dead_band(changed, errors)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_each_trial_follows_its_reset():
    listed = deadband.trials()
    assert len(listed) == len(deadband.STEPS) + 1
    assert all(test == reset + 1 for reset, test in listed)
    assert all(later[0] == earlier[1] + 1 for earlier, later in zip(listed, listed[1:]))
    assert deadband.stop_time() > deadband.edge(listed[-1][1]) + deadband.OTHER_READ * PERIOD


def test_stimulus_selects_the_slicer_and_its_side():
    text = deadband.stimulus(1.8, "11")
    assert "Vdother dother vss 1.8" in text
    assert "(v(dnext) - 1.35)" in text
    text = deadband.stimulus(1.8, "00")
    assert "Vdother dother vss 0" in text
    assert "(v(dnext) - 0.45)" in text


def test_run_reaches_the_last_read_within_its_largest_step():
    line = next(row for row in deadband.stimulus(1.8).split("\n") if row.startswith(".tran"))
    _, _, stop, start, largest = line.split()
    assert float(stop) == pytest.approx(deadband.stop_time(), rel=1e-3)
    assert float(start) == 0 and float(largest) == pytest.approx(deadband.MAX_STEP)
    assert deadband.MAX_STEP <= deadband.INPUT_EDGE


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_main_prints_the_dead_band_of_a_recorded_run(tmp_path, monkeypatch, capsys):
    table = run_table(0.0655, 0.0583)
    data = np.column_stack([value for name in deadband.COLUMNS for value in (table["time"], table[name])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(deadband.quartet, "setup", lambda folder, corner: None)

    def recorded(deck, folder, name="run", minutes=30):
        np.savetxt(folder / f"{name}.txt", data)
        return ""

    monkeypatch.setattr(spice, "run", recorded)
    assert deadband.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["corner"] == "ss"
    assert float(printed["deadband_mv"]) == pytest.approx(13.75)
    assert float(printed["deadband_floor_mv"]) <= 7.2
    assert float(printed["reference_mv"]) == pytest.approx(71.6)


def test_main_fails_on_a_garbled_log(tmp_path, monkeypatch):
    table = run_table(0.0655, 0.0583)
    table["other"][:] = np.nan
    data = np.column_stack([value for name in deadband.COLUMNS for value in (table["time"], table[name])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(deadband.quartet, "setup", lambda folder, corner: None)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run", minutes=30:
                        np.savetxt(folder / f"{name}.txt", data))
    with pytest.raises(deadband.BenchError):
        deadband.main([])

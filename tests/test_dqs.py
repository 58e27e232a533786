# ==============================================================================
# test_dqs.py : strobe delay, pairing, levels, jitter and idle edges
# ==============================================================================

import numpy as np
import pytest

from arox import dqs, spice

PS = 1e-12


def ramp(step_ps=10.0, start=1.4e-9):
    return start + np.arange(dqs.CODES) * step_ps * PS


# ------------------------------------------------------------------------------
# Step, range and reversals
# ------------------------------------------------------------------------------

def test_even_steps_known_answer():
    figures = dqs.delay_figures(ramp(10.0))
    assert figures["step_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["range_ps"] == pytest.approx(1600.0, abs=0.01)
    assert figures["reversals"] == 0


def test_double_step_is_seen():
    figures = dqs.delay_figures(ramp(20.0))
    assert figures["step_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["range_ps"] == pytest.approx(3200.0, abs=0.01)


def test_reversed_pair_is_caught():
    delays = ramp(10.0)
    delays[50], delays[51] = delays[51], delays[50]
    figures = dqs.delay_figures(delays)
    assert figures["reversals"] == 1
    assert figures["step_ps"] == pytest.approx(20.0, abs=0.01)


def test_reversed_codes_are_caught():
    figures = dqs.delay_figures(ramp(-10.0, start=3e-9))
    assert figures["range_ps"] == pytest.approx(-1600.0, abs=0.01)
    assert figures["reversals"] == dqs.CODES - 1


def test_flat_step_counts_as_reversal():
    delays = ramp(10.0)
    delays[80] = delays[79]
    assert dqs.delay_figures(delays)["reversals"] == 1


@pytest.mark.parametrize("first, second", [(24.0, 12.0), (12.0, 24.0)])
def test_largest_step_in_either_order(first, second):
    steps = np.full(dqs.CODES - 1, 8.0)
    steps[10], steps[100] = first, second
    delays = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)]) * PS
    assert dqs.delay_figures(delays)["step_ps"] == pytest.approx(24.0, abs=0.01)


@pytest.mark.parametrize("even, odd", [((20.0, 1800.0, 0), (12.0, 1500.0, 1)),
                                       ((12.0, 1500.0, 1), (20.0, 1800.0, 0))])
def test_worse_clock_in_either_order(even, odd):
    names = ("step_ps", "range_ps", "reversals")
    figures = dqs.worse_figures(dict(zip(names, even)), dict(zip(names, odd)))
    assert figures == {"step_ps": 20.0, "range_ps": 1500.0, "reversals": 1}


@pytest.mark.parametrize("delays", [ramp()[:-1], np.array([]), np.append(ramp()[:-1], np.nan),
                                    ramp().reshape(7, 23)])
def test_missing_or_garbled_delays_fail(delays):
    with pytest.raises(dqs.MeasurementError):
        dqs.delay_figures(delays)


# ------------------------------------------------------------------------------
# Every code from the levels
# ------------------------------------------------------------------------------

def levels(cell_step_ps):
    """Nine levels of a line whose cell k adds cell_step_ps[k] for each load."""
    base = np.full(dqs.CELLS, 100.0)
    segments = np.array([base + level * np.asarray(cell_step_ps) for level in range(dqs.SLOTS + 1)]) * PS
    return 500 * PS + segments.sum(axis=1), segments


def test_every_code_known_answer():
    steps = np.arange(1, dqs.CELLS + 1, dtype=float)
    delays = dqs.every_code(*levels(steps))
    assert delays[0] / PS == pytest.approx(2500.0)
    assert delays[1] - delays[0] == pytest.approx(1 * PS)
    assert delays[19] - delays[18] == pytest.approx(19 * PS)
    assert delays[20] - delays[19] == pytest.approx(20 * PS)
    assert delays[21] - delays[20] == pytest.approx(1 * PS)
    assert delays[160] - delays[0] == pytest.approx(8 * steps.sum() * PS)


def test_every_code_sees_a_cell_that_slows_down():
    steps = np.full(dqs.CELLS, 10.0)
    delay, segments = levels(steps)
    segments[5, 3] -= 15 * PS
    delay[5] -= 15 * PS
    figures = dqs.delay_figures(dqs.every_code(delay, segments))
    assert figures["reversals"] == 1


@pytest.mark.parametrize("shape", [(8,), (9, 19), (10,)])
def test_every_code_needs_nine_levels(shape):
    delay, segments = levels(np.ones(dqs.CELLS))
    if len(shape) == 1:
        delay = np.resize(delay, shape)
    else:
        segments = segments[:, :shape[1]]
    with pytest.raises(dqs.MeasurementError):
        dqs.every_code(delay, segments)


# ------------------------------------------------------------------------------
# Edge times and pairing
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    value = np.where(time < 0.5e-9, time / 0.5e-9, 2 - time / 0.5e-9) * 1.8
    assert dqs.crossings(time, value, 0.9, rising=True) == pytest.approx([0.25e-9], abs=1e-15)
    assert dqs.crossings(time, value, 0.9, rising=False) == pytest.approx([0.75e-9], abs=1e-15)


@pytest.mark.parametrize("time, value", [([0, 2e-10, 1e-10], [0, 1, 2]), ([0, 1e-10], [0, np.nan]),
                                         ([0], [1.0]), ([0, 1e-10, 2e-10], [0, 1])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(dqs.MeasurementError):
        dqs.crossings(time, value, 0.5)


def test_paired_known_delays():
    sources = dqs.FIRST_RISE + dqs.PERIOD * np.arange(5)
    delays = np.array([4000, 4010, 4025, 4030, 4050]) * PS
    found = dqs.paired(sources, 4000 * PS, sources + delays)
    assert found / PS == pytest.approx([4000, 4010, 4025, 4030, 4050], abs=1e-3)


def test_paired_fails_on_a_lost_or_extra_edge():
    sources = dqs.FIRST_RISE + dqs.PERIOD * np.arange(4)
    edges = sources + 4000 * PS
    with pytest.raises(dqs.MeasurementError):
        dqs.paired(sources, 4000 * PS, np.delete(edges, 2))
    with pytest.raises(dqs.MeasurementError):
        dqs.paired(sources, 4000 * PS, np.sort(np.append(edges, edges[1] + 100 * PS)))


def test_paired_sees_the_wrong_edge_direction():
    # clk_even falls half a period after it rises, so rises looked for among falls are not found
    sources = dqs.FIRST_RISE + dqs.PERIOD * np.arange(4)
    falls = sources + 4000 * PS + dqs.PERIOD / 2
    with pytest.raises(dqs.MeasurementError):
        dqs.paired(sources, 4000 * PS, falls)


def test_chase_follows_one_edge():
    nodes = [np.array([0.10, 0.70, 1.35]) * 1e-9, np.array([1.50, 2.10]) * 1e-9]
    found, last = dqs.chase(1.25e-9, nodes)
    assert found / PS == pytest.approx([100, 250], abs=1e-3)
    assert last == pytest.approx(1.5e-9)


def test_chase_fails_on_a_missing_edge():
    with pytest.raises(dqs.MeasurementError):
        dqs.chase(1e-9, [np.array([1.1e-9]), np.array([0.5e-9])])
    with pytest.raises(dqs.MeasurementError):
        dqs.chase(1e-9, [np.array([1.1e-9]), np.array([2.0e-9])])


# ------------------------------------------------------------------------------
# Jitter, duty and idle edges
# ------------------------------------------------------------------------------

def test_jitter_known_answer():
    delays = 4000 * PS + np.array([3, -3, 3, -3]) * PS
    assert dqs.jitter(delays, 4000 * PS) / PS == pytest.approx(3.0)
    assert dqs.jitter(delays, 3996 * PS) / PS == pytest.approx(5.0)


@pytest.mark.parametrize("delays", [[4e-9], [4e-9, np.nan]])
def test_jitter_needs_finite_delays(delays):
    with pytest.raises(dqs.MeasurementError):
        dqs.jitter(delays, 4e-9)


@pytest.mark.parametrize("errors, worst", [([3, -12, 7], 12.0), ([-3, 12, -7], 12.0), ([-12, 3], 12.0)])
def test_worst_duty_either_sign(errors, worst):
    assert dqs.worst_duty(np.array(errors) * PS) == pytest.approx(worst)


def test_idle_edges_counted_inside_the_window_only():
    edges = np.array([1.0, 2.5, 3.0, 7.0]) * 1e-9
    assert dqs.count_between(edges, 2e-9, 6e-9) == 2
    assert dqs.count_between(edges, 3.1e-9, 6e-9) == 0
    with pytest.raises(dqs.MeasurementError):
        dqs.count_between(edges, 6e-9, 2e-9)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def level_at(points, moment):
    times, values = zip(*points)
    return float(np.interp(moment, times, values))


def test_strobe_inputs_idle_holds_both_high():
    rises = [dqs.FIRST_RISE + dqs.PERIOD * index for index in range(3)]
    idle = rises[-1] + dqs.PERIOD
    preamble = idle + 4 * dqs.PERIOD
    later = [preamble + dqs.PERIOD]
    true, complement = dqs.strobe_inputs(rises + later, idle, preamble)
    assert level_at(true, rises[1] + 0.2e-9) == 1 and level_at(complement, rises[1] + 0.2e-9) == 0
    assert level_at(true, rises[1] + 0.8e-9) == 0 and level_at(complement, rises[1] + 0.8e-9) == 1
    assert level_at(true, idle + 1e-9) == 1 and level_at(complement, idle + 1e-9) == 1
    assert level_at(true, preamble + 0.5e-9) == 0 and level_at(complement, preamble + 0.5e-9) == 1
    assert level_at(true, later[0] + 0.2e-9) == 1 and level_at(complement, later[0] + 0.2e-9) == 0


def test_strobe_edge_centred_on_its_time():
    true, _ = dqs.strobe_inputs([1e-9], None, None)
    assert level_at(true, 1e-9) == pytest.approx(0.5)
    assert level_at(true, 1e-9 - dqs.EDGE / 2) == 0


def test_supply_noise_rms_and_seed():
    time, value = dqs.supply_noise(0.0, 1e-6)
    assert np.sqrt(np.mean(value[(time > 0.1e-6) & (time < 0.9e-6)] ** 2)) == pytest.approx(dqs.NOISE_RMS, rel=0.15)
    assert value[0] == 0 and value[-1] == pytest.approx(0, abs=1e-12)
    assert np.array_equal(value, dqs.supply_noise(0.0, 1e-6)[1])
    assert not np.array_equal(value, dqs.supply_noise(0.0, 1e-6, seed=dqs.NOISE_SEED + 1)[1])


# ------------------------------------------------------------------------------
# Load switching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, node, loads", [(0, 0, 0), (1, 0, 1), (1, 1, 1), (1, 2, 0), (20, 38, 1),
                                               (20, 39, 1), (21, 0, 2), (41, 0, 3), (160, 39, 8),
                                               (159, 38, 7), (159, 37, 8)])
def test_loads_on(code, node, loads):
    assert dqs.loads_on(code, node) == loads


def test_line_node_order():
    names = dqs.line_nodes()
    assert names[0] == "dqs_clk" and names[-1] == "dqs_late"
    assert names[dqs.inner_index(0)] == "xline.xcell0.first"
    assert names[dqs.inner_index(39)] == "xline.xcell19.second"
    assert names[dqs.tap_index(7)] == "xline.tap7"


def test_switch_times_sit_in_the_quiet_gap():
    # rising edges take 10 ps a node and falling ones 15 ps when empty, twice that when full
    nodes = np.arange(1, dqs.NODES + 1)
    empty = np.column_stack([10 * nodes, 15 * nodes]) * PS
    full = 2 * empty
    rises = dqs.FIRST_RISE + dqs.PERIOD * np.arange(3)
    times = dqs.switch_times(empty, full, rises, [0, 0, 20])
    assert times[20] is None
    fall = rises[1] + dqs.PERIOD / 2 + 30 * PS
    rise = rises[2] + 11.25 * PS
    assert times[0] == pytest.approx((fall + rise - dqs.CODE_EDGE) / 2, abs=1e-15)


def test_switch_times_refuse_a_falling_code():
    empty = np.zeros((dqs.NODES, 2))
    with pytest.raises(dqs.MeasurementError):
        dqs.switch_times(empty, empty, [0, 1e-9], [20, 0])


def test_switching_near_an_edge_fails():
    edges = [np.array([1e-9, 1.6e-9])] * dqs.NODES
    dqs.check_switching([1.3e-9], edges)
    with pytest.raises(dqs.MeasurementError):
        dqs.check_switching([1.05e-9], edges)


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

def test_missing_run_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dqs.read_run(tmp_path / "absent.txt", 1e-9)


def test_truncated_run_file_fails(tmp_path):
    columns = len(dqs.COLUMNS)
    time = np.linspace(0, 5e-9, 20)
    rows = np.column_stack([np.column_stack([time, np.ones_like(time)])] * columns)
    path = tmp_path / "run.txt"
    np.savetxt(path, rows)
    assert dqs.read_run(path, 5e-9)["time"][-1] == pytest.approx(5e-9)
    with pytest.raises(dqs.MeasurementError):
        dqs.read_run(path, 10e-9)
    text = path.read_text().split("\n")
    path.write_text("\n".join(text[:10] + [text[10][:40]]))
    with pytest.raises((dqs.MeasurementError, spice.SimulationError)):
        dqs.read_run(path, 5e-9)


def test_each_code_read_after_an_edge_of_its_own():
    rise, fall = dqs.held(0)
    assert (rise, fall) == (dqs.LEAD + 1, dqs.LEAD)
    rise, fall = dqs.held(dqs.CODE_BITS)
    assert rise == dqs.LEAD + dqs.HOLD * len(dqs.SEQUENCE) - 1
    assert set(dqs.LEVELS + dqs.CHECK_CODES) == set(dqs.SEQUENCE)


def test_divider_start_counts_clock_rises_after_release():
    clock = dqs.FIRST_RISE + 5e-9 + dqs.PERIOD * np.arange(8)
    release = 3 * dqs.PERIOD
    deser = clock[[1, 5]] + 300 * PS
    assert dqs.divider_start(release, clock, deser) == 2
    assert dqs.divider_start(release, clock, clock[[0, 4]] + 300 * PS) == 1


def test_divider_moving_during_reset_fails():
    clock = dqs.FIRST_RISE + 5e-9 + dqs.PERIOD * np.arange(8)
    with pytest.raises(dqs.MeasurementError):
        dqs.divider_start(3 * dqs.PERIOD, clock, np.array([1e-9, clock[1] + 300 * PS]))
    with pytest.raises(dqs.MeasurementError):
        dqs.divider_start(3 * dqs.PERIOD, clock, np.array([]))


def test_deser_lag_known_and_missing():
    clock = [0.0, 1.25e-9, 2.5e-9, 3.75e-9, 5.0e-9]
    assert dqs.deser_lag(clock, [1.55e-9, 4.05e-9, 6.55e-9], 1.0e-9) == pytest.approx(0.3e-9)
    with pytest.raises(dqs.MeasurementError):
        dqs.deser_lag(clock, [0.5e-9], 1.0e-9)


# ------------------------------------------------------------------------------
# Levels between the ones that were run
# ------------------------------------------------------------------------------

def run_levels(codes, cell_step_ps, bend_ps=0.0):
    """Delays and segments at the given codes of a line whose cell k adds cell_step_ps[k] for each load
    and bend_ps for each load beyond the fourth."""
    base = np.full(dqs.CELLS, 100.0)
    rows = []
    for code in codes:
        loads = code // dqs.CELLS
        rows.append(base + loads * np.asarray(cell_step_ps) + max(loads - 4, 0) * bend_ps)
    segments = np.array(rows) * PS
    return 500 * PS + segments.sum(axis=1), segments


def test_fill_levels_known_answer():
    steps = np.arange(1, dqs.CELLS + 1, dtype=float)
    delay, segments = dqs.fill_levels(dqs.MODEL_LEVELS, *run_levels(dqs.MODEL_LEVELS, steps))
    expected_delay, expected_segments = levels(steps)
    assert np.allclose(delay, expected_delay, rtol=0, atol=1e-18)
    assert np.allclose(segments, expected_segments, rtol=0, atol=1e-18)
    delays = dqs.every_code(delay, segments)
    assert delays[21] - delays[20] == pytest.approx(1 * PS)
    assert delays[160] - delays[0] == pytest.approx(8 * steps.sum() * PS)


def test_fill_levels_sees_a_doubled_step():
    steps = np.full(dqs.CELLS, 10.0)
    single = dqs.every_code(*dqs.fill_levels(dqs.MODEL_LEVELS, *run_levels(dqs.MODEL_LEVELS, steps)))
    double = dqs.every_code(*dqs.fill_levels(dqs.MODEL_LEVELS, *run_levels(dqs.MODEL_LEVELS, 2 * steps)))
    assert (double[160] - double[0]) == pytest.approx(2 * (single[160] - single[0]))
    assert dqs.delay_figures(double)["step_ps"] == pytest.approx(20.0)


def test_fill_levels_is_linear_between_the_levels_run():
    # a line that bends at level 4 is read exactly at the levels run and linearly between them
    steps = np.full(dqs.CELLS, 10.0)
    delay, _ = dqs.fill_levels([0, 80, 160], *run_levels([0, 80, 160], steps, bend_ps=5.0))
    assert delay[4] - delay[0] == pytest.approx(4 * 200 * PS)
    assert delay[6] - delay[4] == pytest.approx((delay[8] - delay[4]) / 2)
    assert delay[8] - delay[4] == pytest.approx(4 * 300 * PS)


@pytest.mark.parametrize("codes", [[20, 80, 160], [0, 80, 140], [0, 100, 60, 160], [0, 60, 60, 160],
                                   [0, 70, 160], [160]])
def test_fill_levels_needs_whole_rising_levels_from_0_to_160(codes):
    delay, segments = run_levels([code - code % dqs.CELLS for code in codes], np.ones(dqs.CELLS))
    with pytest.raises(dqs.MeasurementError):
        dqs.fill_levels(codes, delay, segments)


def test_fill_levels_missing_or_garbled_input_fails():
    delay, segments = run_levels(dqs.MODEL_LEVELS, np.ones(dqs.CELLS))
    with pytest.raises(dqs.MeasurementError):
        dqs.fill_levels(dqs.MODEL_LEVELS, delay[:-1], segments)
    with pytest.raises(dqs.MeasurementError):
        dqs.fill_levels(dqs.MODEL_LEVELS, delay, segments[:, :-1])
    for garbled in (0, 1):
        delay, segments = run_levels(dqs.MODEL_LEVELS, np.ones(dqs.CELLS))
        (delay, segments)[garbled].flat[1] = np.nan
        with pytest.raises(dqs.MeasurementError):
            dqs.fill_levels(dqs.MODEL_LEVELS, delay, segments)


def test_held_on_a_sequence_of_its_own():
    assert dqs.held(0, dqs.MODEL_LEVELS, dqs.MODEL_LEAD) == (dqs.MODEL_LEAD + 1, dqs.MODEL_LEAD)
    assert dqs.held(120, [0, 40, 120, 160], 3) == (8, 7)
    assert dqs.held(100) == (dqs.LEAD + 2 * dqs.SEQUENCE.index(100) + 1, dqs.LEAD + 2 * dqs.SEQUENCE.index(100))


# ------------------------------------------------------------------------------
# Noise of a run with its own timing
# ------------------------------------------------------------------------------

def test_supply_noise_follows_its_origin():
    early_time, early = dqs.supply_noise(10e-9, 200e-9)
    late_time, late = dqs.supply_noise(50e-9, 200e-9, origin=30e-9)
    assert late_time[0] == pytest.approx(50e-9)
    inside = (late_time > 60e-9) & (late_time < 180e-9)
    shifted = np.interp(late_time[inside] - 20e-9, early_time, early)
    assert np.allclose(late[inside], shifted, rtol=0, atol=1e-12)
    assert not np.allclose(late[inside], np.interp(late_time[inside] + 20e-9, early_time, early), atol=1e-4)


def test_supply_noise_origin_defaults_to_start():
    time, value = dqs.supply_noise(12.3e-9, 80e-9)
    same_time, same = dqs.supply_noise(12.3e-9, 80e-9, origin=12.3e-9)
    assert np.array_equal(time, same_time) and np.allclose(value, same, rtol=0, atol=1e-15)
    assert time[0] == 12.3e-9 and value[0] == 0


# ------------------------------------------------------------------------------
# Bench model's run
# ------------------------------------------------------------------------------

def pilot_found(even_full=6.9e-9, odd_full=6.92e-9, latency=2.07e-9):
    return {"even_full": even_full, "odd_full": odd_full, "latency": latency}


@pytest.mark.parametrize("even_full, odd_full, latency", [(6.86e-9, 6.87e-9, 2.07e-9), (8.6e-9, 8.5e-9, 2.3e-9),
                                                          (5.8e-9, 5.9e-9, 1.9e-9)])
def test_model_schedule_keeps_the_noise_off_the_levels(even_full, odd_full, latency):
    plan = dqs.model_schedule(pilot_found(even_full, odd_full, latency))
    assert plan["codes"] == [0] * dqs.MODEL_LEAD + [code for code in dqs.MODEL_LEVELS for _ in range(dqs.HOLD)]
    assert len(plan["first"]) == len(plan["codes"])
    assert plan["noise_start"] >= plan["first"][-1] + even_full
    judged = np.array(plan["judged"])
    assert judged.size == dqs.NOISE_EDGES
    assert np.allclose(np.diff(np.concatenate([plan["first"], plan["second"]])), dqs.PERIOD)
    assert judged[0] - dqs.PERIOD / 2 + latency >= plan["noise_start"] + dqs.NOISE_RAMP
    assert judged[0] - 3 * dqs.PERIOD / 2 + latency < plan["noise_start"] + dqs.NOISE_RAMP
    assert plan["stop"] >= judged[-1] + even_full + dqs.PERIOD / 5
    assert plan["noise_end"] > plan["stop"]


@pytest.mark.parametrize("even_full, odd_full", [(6.86e-9, 6.87e-9), (8.6e-9, 8.5e-9)])
def test_model_noise_matches_the_dqs_bench_at_the_judged_edges(even_full, odd_full):
    found = pilot_found(even_full, odd_full)
    bench = dqs.schedule(found)
    plan = dqs.model_schedule(found)
    bench_time, bench_noise = dqs.supply_noise(bench["noise_start"], bench["noise_end"])
    points = np.array(dqs.model_supply(plan, 1.8))
    judged = np.array(plan["judged"])
    bench_judged = np.array(bench["second"][dqs.NOISE_SKIP:dqs.NOISE_SKIP + dqs.NOISE_EDGES])
    for offset in np.arange(1.0e-9, even_full, 0.2e-9):
        model = np.interp(judged[:-1] + offset, points[:, 0], points[:, 1]) - 1.8
        bench_value = np.interp(bench_judged[:-1] + offset, bench_time, bench_noise)
        assert np.allclose(model, bench_value, rtol=0, atol=1e-9)
    assert points[0].tolist() == [0.0, 1.8] and points[1, 0] >= plan["noise_start"]


class Line:
    """Edges of a synthetic strobe path: a cell adds 180 ps and step_ps for each load, clk_odd lags clk_even
    by 12 ps, deser_clk follows every fourth clk_odd rise by 300 ps."""

    latency = 2.0e-9
    buffer = 0.3e-9

    def __init__(self, step_ps=10.0):
        self.step = step_ps * PS

    def segments(self, code):
        return np.array([180 * PS + self.step * dqs.loads_on(code, 2 * cell) for cell in range(dqs.CELLS)])

    def nodes(self, code):
        """Arrival at every node of line_nodes() after dqs_clk, a third of a segment apart."""
        steps = np.repeat(self.segments(code) / 3, 3)
        return np.concatenate([[0.0], np.cumsum(steps)])

    def delay(self, code, clock="even"):
        return self.latency + self.segments(code).sum() + self.buffer + (12 * PS if clock == "odd" else 0.0)

    def found(self):
        inner = [dqs.inner_index(node) for node in range(dqs.NODES)]
        found = {"latency": self.latency}
        for name, code in (("empty", 0), ("full", dqs.CODE_BITS)):
            arrival = self.latency + self.nodes(code)[inner]
            found[name] = np.column_stack([arrival, arrival])
            found[f"even_{name}"] = self.delay(code)
            found[f"odd_{name}"] = self.delay(code, "odd")
        return found

    def edges(self, plan, release, noise):
        rises = np.concatenate([plan["first"], plan["second"]])
        codes = plan["codes"] + [dqs.CODE_BITS] * len(plan["second"])
        line = [[] for _ in dqs.line_nodes()]
        even, odd = [], []
        for rise, code in zip(rises, codes):
            for source in (rise, rise + dqs.PERIOD / 2):
                for index, moment in enumerate(self.nodes(code)):
                    line[index].append(source + self.latency + moment)
            even.append(rise + self.delay(code) + noise.get(round(rise * 1e12), 0.0))
            odd.append(rise + dqs.PERIOD / 2 + self.delay(code, "odd"))
        even, odd = np.array(even), np.array(odd)
        after = odd[odd > release]
        deser = after[1::4] + 300 * PS
        return {"clk_even": (even, even + dqs.PERIOD / 2), "clk_odd": (odd, odd + dqs.PERIOD / 2),
                "deser_clk": (deser, deser + 2 * dqs.PERIOD), "line": [np.sort(node) for node in line],
                "rx_rise": rises + self.latency, "rx_fall": rises + dqs.PERIOD / 2 + self.latency}


def model_case(line, noise_ps=(), edit=None):
    found = line.found()
    plan = dqs.model_schedule(found)
    first = np.array(plan["first"])
    switching = dqs.switch_times(found["empty"], found["full"], first, plan["codes"])
    release = first[dqs.MODEL_LEAD - 2] + found["odd_empty"] + dqs.PERIOD
    noise = {round(rise * 1e12): value * PS for rise, value in zip(plan["judged"], noise_ps)}
    edges = line.edges(plan, release, noise)
    if edit:
        edit(edges, plan)
    return dqs.model_figures("tt", found, plan, switching, release, edges)


def test_model_figures_known_answer():
    line = Line()
    strobe = model_case(line, noise_ps=[3, -3] * (dqs.NOISE_EDGES // 2))
    for code in (0, 7, 59, 93, 153, 160):
        assert strobe.delay_even_s[code] == pytest.approx(line.delay(code), abs=1e-16)
        assert strobe.delay_odd_s[code] == pytest.approx(line.delay(code, "odd"), abs=1e-16)
    assert strobe.jitter_s / PS == pytest.approx(3.0)
    assert strobe.figures["noise_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert strobe.deser_delay_s / PS == pytest.approx(300.0, abs=1e-6)
    assert strobe.figures["divider_start"] == 2
    assert strobe.duty_s is None and strobe.idle_edges is None


def test_model_figures_see_a_doubled_step_and_an_offset():
    single = model_case(Line(10.0))
    double = model_case(Line(20.0), noise_ps=[-6] * dqs.NOISE_EDGES)
    assert dqs.delay_figures(double.delay_even_s)["range_ps"] == pytest.approx(
        2 * dqs.delay_figures(single.delay_even_s)["range_ps"])
    assert double.jitter_s / PS == pytest.approx(6.0)
    assert double.figures["noise_offset_ps"] == pytest.approx(-6.0)


def test_model_figures_fail_on_a_lost_or_swapped_edge():
    def lose_judged(edges, plan):
        rises, falls = edges["clk_even"]
        edges["clk_even"] = (rises[np.abs(rises - plan["judged"][5] - 7.5e-9) > dqs.PERIOD / 2], falls)

    def judged_nan(edges, plan):
        rises, falls = edges["clk_even"]
        edges["clk_even"] = (np.where(np.abs(rises - plan["judged"][5] - 7.5e-9) < 1e-12, np.nan, rises), falls)

    def swap_clocks(edges, plan):
        edges["clk_even"], edges["clk_odd"] = edges["clk_odd"], edges["clk_even"]

    def empty_node(edges, plan):
        edges["line"][30] = np.array([])

    def early_deser(edges, plan):
        rises, falls = edges["deser_clk"]
        edges["deser_clk"] = (np.concatenate([[1e-9], rises]), falls)

    for edit in (lose_judged, judged_nan, swap_clocks, empty_node, early_deser):
        with pytest.raises(dqs.MeasurementError):
            model_case(Line(), edit=edit)

# ==============================================================================
# test_dqs.py : DQS delay step, range, reversals and duty
# ==============================================================================

import numpy as np
import pytest

from arox import dqs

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
    assert figures["range_ps"] == pytest.approx(1600.0, abs=0.01)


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


def test_falling_line_has_negative_range():
    figures = dqs.delay_figures(ramp(-10.0, start=3e-9))
    assert figures["range_ps"] == pytest.approx(-1600.0, abs=0.01)
    assert figures["reversals"] == dqs.CODES - 1


@pytest.mark.parametrize("delays", [ramp()[:-1], np.array([]), np.append(ramp()[:-1], np.nan),
                                    ramp().reshape(7, 23)])
def test_missing_or_garbled_delays_fail(delays):
    with pytest.raises(dqs.MeasurementError):
        dqs.delay_figures(delays)


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    value = np.where(time < 0.5e-9, time / 0.5e-9, 2 - time / 0.5e-9) * 1.8
    assert dqs.crossings(time, value, 0.9, rising=True) == pytest.approx([0.25e-9], abs=1e-15)
    assert dqs.crossings(time, value, 0.9, rising=False) == pytest.approx([0.75e-9], abs=1e-15)


def test_crossings_drop_repeated_points():
    time = np.array([0, 1, 1, 2, 3]) * 1e-10
    value = np.array([0, 0.5, 0.5, 1.5, 1.8])
    assert dqs.crossings(time, value, 0.9) == pytest.approx([1.4e-10], abs=1e-15)


@pytest.mark.parametrize("time, value", [([0, 2e-10, 1e-10], [0, 1, 2]), ([0, 1e-10], [0, np.nan]),
                                         ([0], [1.0]), ([0, 1e-10, 2e-10], [0, 1])])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(dqs.MeasurementError):
        dqs.crossings(time, value, 0.5)


def synthetic(delays_ps, high_ps):
    count = len(delays_ps) + 1
    dqs_rise = dqs.PERIOD / 4 + dqs.PERIOD * np.arange(count)
    dqs_fall = dqs_rise + dqs.PERIOD / 2
    delays = np.append(np.asarray(delays_ps, dtype=float), delays_ps[-1]) * PS
    clk_rise = dqs_rise + delays
    clk_fall = clk_rise + np.append(np.asarray(high_ps, dtype=float), high_ps[-1]) * PS
    return dqs_rise, dqs_fall, clk_rise, clk_fall


def test_edge_delays_known_answer():
    edges = synthetic([2000, 2010, 2030, 2045], [625, 640, 615, 625])
    delays, duty = dqs.edge_delays(*edges, 0, 4)
    assert delays / PS == pytest.approx([2000, 2010, 2030, 2045], abs=1e-3)
    assert duty / PS == pytest.approx([0, 15, -10, 0], abs=1e-3)
    assert dqs.worst_duty(duty) == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("errors, worst", [([3, -12, 7], 12.0), ([-3, 12, -7], 12.0), ([-12, 3], 12.0)])
def test_worst_duty_either_sign(errors, worst):
    assert dqs.worst_duty(np.array(errors) * PS) == pytest.approx(worst)


def test_clock_before_strobe_fails():
    dqs_rise, dqs_fall, clk_rise, clk_fall = synthetic([2000, 2010], [625, 625])
    with pytest.raises(dqs.MeasurementError):
        dqs.edge_delays(dqs_rise, dqs_fall, np.insert(clk_rise, 0, 0.1e-9), clk_fall, 0, 2)


def test_missing_clock_edges_fail():
    dqs_rise, dqs_fall, clk_rise, clk_fall = synthetic([2000, 2010, 2020], [625, 625, 625])
    with pytest.raises(dqs.MeasurementError):
        dqs.edge_delays(dqs_rise, dqs_fall, clk_rise[:2], clk_fall, 0, 3)
    with pytest.raises(dqs.MeasurementError):
        dqs.worst_duty([])


# ------------------------------------------------------------------------------
# Load switching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, node, loads", [(0, 0, 0), (1, 0, 1), (1, 1, 1), (1, 2, 0), (20, 38, 1),
                                               (20, 39, 1), (21, 0, 2), (21, 1, 2), (41, 0, 3), (160, 39, 8),
                                               (159, 38, 7), (159, 37, 8)])
def test_loads_on(code, node, loads):
    assert dqs.loads_on(code, node) == loads


@pytest.mark.parametrize("bit, nodes", [(0, (0, 1)), (19, (38, 39)), (20, (0, 1)), (39, (38, 39)),
                                        (45, (10, 11)), (159, (38, 39))])
def test_bit_nodes(bit, nodes):
    assert dqs.bit_nodes(bit) == nodes


def test_every_load_counted_on_both_nodes():
    assert sum(dqs.loads_on(dqs.CODE_BITS, node) for node in range(dqs.NODES)) == 2 * dqs.CODE_BITS


def test_switching_near_an_edge_fails():
    edges = [np.array([1e-9, 1.6e-9])] * dqs.NODES
    dqs.check_switching([1.3e-9], edges)
    with pytest.raises(dqs.MeasurementError):
        dqs.check_switching([1.05e-9], edges)


@pytest.mark.parametrize("late", [0, 1])
def test_switching_near_an_edge_at_either_node_fails(late):
    edges = [np.array([1e-9, 1.6e-9])] * dqs.NODES
    edges[late] = np.array([1.25e-9])
    with pytest.raises(dqs.MeasurementError):
        dqs.check_switching([1.3e-9], edges)


def test_switch_times_sit_in_the_quiet_gap():
    # rising edges take 10 ps a node and falling ones 15 ps when empty, twice that when full
    nodes = np.arange(1, dqs.NODES + 1)
    empty = np.column_stack([10 * nodes, 15 * nodes]) * PS
    full = 2 * empty
    dqs_rise = dqs.PERIOD / 4 + dqs.PERIOD * np.arange(dqs.LEAD + dqs.CODES + 1)
    times = dqs.switch_times(empty, full, dqs_rise)
    start = dqs_rise[dqs.LEAD]
    assert times[0] == pytest.approx(start + (dqs.PERIOD / 2 + 30 * PS + dqs.PERIOD + 10 * PS) / 2, abs=1e-15)

    # bit 20 finds one slot of eight on in cell 0, so its nodes are an eighth of the way to full
    later = start + dqs.PERIOD * 20
    expected = later + (dqs.PERIOD / 2 + 33.75 * PS + dqs.PERIOD + 11.25 * PS) / 2
    assert times[20] == pytest.approx(expected, abs=1e-15)


def test_switch_times_need_every_node():
    with pytest.raises(dqs.MeasurementError):
        dqs.switch_times(np.zeros((dqs.NODES - 1, 2)), np.zeros((dqs.NODES, 2)), np.zeros(dqs.CODES + 10))


def test_code_edges_leave_dqs_corners():
    corner = dqs.dqs_corners()[2] + 40 * dqs.PERIOD
    moved = dqs.clear_of_corners([corner + 1e-13, corner + 0.3e-9])
    assert moved[0] == pytest.approx(corner + 1e-13 + 30e-12, abs=1e-15)
    assert moved[1] == pytest.approx(corner + 0.3e-9, abs=1e-15)


def test_chase_follows_one_edge_past_a_lost_pulse():
    # node 1 lost the first pulse, so counting would pair it with the wrong edge
    nodes = [np.array([0.10, 0.70, 1.35]) * 1e-9, np.array([1.50, 2.10]) * 1e-9]
    found, last = dqs.chase(1.25e-9, nodes)
    assert found / PS == pytest.approx([100, 250], abs=1e-3)
    assert last == pytest.approx(1.5e-9)


def test_chase_fails_on_a_missing_edge():
    with pytest.raises(dqs.MeasurementError):
        dqs.chase(1e-9, [np.array([1.1e-9]), np.array([0.5e-9])])
    with pytest.raises(dqs.MeasurementError):
        dqs.chase(1e-9, [np.array([1.1e-9]), np.array([2.0e-9])])

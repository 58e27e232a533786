# ==============================================================================
# test_responses.py : superposition of edge responses
# ==============================================================================

import numpy as np
import pytest

from arox.responses import EdgeResponses, superpose


def _responses(**extra):
    # Rise of 0.4 V in two samples, fall of 0.3 V settling onto -0.4 V a sample later
    return EdgeResponses(step=0.25, ui=1.0, low=-0.2, high=0.2, rise=[0.1, 0.4, 0.4, 0.4],
                         fall=[-0.3, -0.4, -0.4, -0.4], **extra)


def test_levels_and_unequal_edges():
    time, wave = superpose(_responses(), [0, 1, 1, 0, 0])
    assert time[1] == pytest.approx(0.25)
    assert wave[0] == pytest.approx(-0.2)
    assert wave[4] == pytest.approx(-0.1)
    assert wave[5] == pytest.approx(0.2)
    assert wave[12] == pytest.approx(-0.1)
    assert wave[13] == pytest.approx(-0.2)


def test_neighbour_adds_its_own_deviation():
    crosstalk = {"a": ([0.02, 0.01, 0.0, 0.0], [-0.03, 0.0, 0.0, 0.0])}
    quiet = superpose(_responses(neighbours=crosstalk), [1, 1, 1], {"a": [0, 0, 0]})[1]
    switching = superpose(_responses(neighbours=crosstalk), [1, 1, 1], {"a": [0, 1, 0]})[1]
    assert np.allclose(quiet, 0.2)
    assert switching[4] - quiet[4] == pytest.approx(0.02)
    assert switching[8] - quiet[8] == pytest.approx(-0.03)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        EdgeResponses(step=0.25, ui=1.0, low=0.2, high=-0.2, rise=[0, 1], fall=[0, -1])
    with pytest.raises(KeyError):
        superpose(_responses(), [0, 1], {"b": [0, 1]})
    with pytest.raises(ValueError):
        superpose(_responses(neighbours={"a": ([0, 0], [0, 0])}), [0, 1], {"a": [0, 1, 1]})


def test_settled_tail_lands_on_the_step():
    from arox.responses import settled
    from arox.spice import SimulationError
    shaped = settled([0.0, 0.05, 0.3, 0.38, 0.39], 0.4)
    assert shaped[0] == pytest.approx(0.0)
    assert shaped[-1] == pytest.approx(0.4)
    with pytest.raises(SimulationError):
        settled([0.0, 0.01, 0.02], 0.4)

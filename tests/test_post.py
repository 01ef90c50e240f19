"""Schedules that the transient benches' figures rest on."""

import pytest

from goldphase import post
from goldphase.waves import WaveError


def test_function_schedule_holds_quadrant_states_longer():
    starts, windows = post.state_schedule(10e-9, 7e-9, 22e-9, 2.5e-9)
    assert starts[1] == pytest.approx(17e-9)
    assert starts[8] == pytest.approx(10e-9 + 8 * 7e-9)
    assert starts[9] == pytest.approx(starts[8] + 22e-9)
    assert starts[16] == pytest.approx(10e-9 + 15 * 7e-9 + 22e-9)
    assert windows[8] == (pytest.approx(starts[8] + 19.5e-9), pytest.approx(starts[8] + 22e-9))
    assert windows[31][1] == pytest.approx(10e-9 + 29 * 7e-9 + 3 * 22e-9)


def test_function_schedule_in_both_orders():
    # a quadrant hold shorter than a step is still the quadrant states' own
    starts, _ = post.state_schedule(0.0, 9e-9, 5e-9, 1e-9)
    assert starts[9] - starts[8] == pytest.approx(5e-9)
    assert starts[10] - starts[9] == pytest.approx(9e-9)


def test_function_schedule_refuses_a_window_longer_than_a_state():
    with pytest.raises(WaveError):
        post.state_schedule(10e-9, 7e-9, 22e-9, 8e-9)

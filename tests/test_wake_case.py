"""The wake measurement on a recorded dead-chain run."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from goldphase import post
from goldphase.waves import WaveError

CASE = Path(__file__).parent / "cases" / "dead_chain_wake"


def test_dead_chain_gives_no_wake_time():
    with pytest.raises(WaveError, match="floor"):
        post.wake(CASE)


def test_same_run_with_a_live_output_gives_a_time(tmp_path):
    # put a settled tone at the output of the recorded run: it must then pass the floor
    shutil.copy(CASE / "schedule.txt", tmp_path)
    data = np.loadtxt(CASE / "wake.dat", skiprows=1)
    data[:, 1] = 0.5 * data[:, 2]
    header = (CASE / "wake.dat").read_text().split("\n", 1)[0]
    np.savetxt(tmp_path / "wake.dat", data, header=header, comments="")
    values = post.wake(tmp_path)
    assert values["wake_ns"] < 1.0
    # drawn mode pin at 40.5 ns and ready at 80.3 ns
    assert values["ready_margin_ns"] == pytest.approx(80.3 - 40.5 - values["wake_ns"], abs=1e-3)


def test_missing_schedule_fails(tmp_path):
    shutil.copy(CASE / "wake.dat", tmp_path)
    with pytest.raises(WaveError):
        post.wake(tmp_path)

"""Touchstone files written from fine sweeps."""

import shutil

import pytest
import skrf

from goldphase import touchstone
from goldphase.waves import WaveError

from test_sparams import CASES


def lpad_folder(folder, states):
    for state in states:
        shutil.copy(CASES / "sp_0_band.dat", folder / f"sp_{state}_fine.dat")


def test_every_state_written_and_read_back(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    lpad_folder(runs, range(32))
    written = touchstone.write(runs, tmp_path / "out", "a test run")
    assert len(written) == 32
    back = skrf.Network(str(written[7]))
    # series 100 ohm then shunt 50 ohm, as in the sparams tests
    assert back.s[1, 0, 0] == pytest.approx(3 / 7, abs=1e-6)
    assert back.s[1, 1, 0] == pytest.approx(2 / 7, abs=1e-6)
    assert back.s[1, 1, 1] == pytest.approx(-1 / 7, abs=1e-6)
    assert "wa=8 wb=12" in written[5].read_text().splitlines()[0]


def test_missing_state_fails(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    lpad_folder(runs, range(31))
    with pytest.raises(WaveError):
        touchstone.write(runs, tmp_path / "out", "a test run")

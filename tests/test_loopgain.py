"""Bias loop gain against a hand-worked two-node loop."""

import numpy as np
import pytest

from goldphase import loopgain
from goldphase.waves import WaveError

FREQUENCY = np.logspace(0, 10, 21)


def two_node_loop(forward=2e-3, backward=1e-3, sign=1.0):
    """Node voltages of a two-node loop driven by 1 A into each node in turn.

    Node 1 has 1 kohm and 1 nF to ground, node 2 has 2 kohm and 0.5 pF. The transfer
    conductances give a loop gain of forward * backward * 1 kohm * 2 kohm = 4 at DC for the
    defaults, so the tests scale them to the value they need.
    """
    omega = 2j * np.pi * FREQUENCY
    y11 = 1e-3 + omega * 1e-9
    y22 = 0.5e-3 + omega * 0.5e-12
    y12 = np.full_like(y11, backward)
    y21 = np.full_like(y11, sign * forward)
    determinant = y11 * y22 - y12 * y21
    z11, z22 = y22 / determinant, y11 / determinant
    z12, z21 = -y12 / determinant, -y21 / determinant
    return (z11, z21), (z12, z22)


def write(path, frequency, voltages):
    names = loopgain.NODES
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{f:.10e}"] + [f"{value.real:.10e} {value.imag:.10e}" for value in row])
            for f, *row in zip(frequency, *voltages)]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_runs(folder, first, second, frequency=FREQUENCY):
    write(folder / "loop_vn.dat", frequency, first)
    write(folder / "loop_vp.dat", frequency, second)


def test_known_loop_gain(tmp_path):
    # 0.5 mS each way through 1 kohm and 2 kohm: 0.5 at DC, falling with the 1 nF pole at 159 kHz
    write_runs(tmp_path, *two_node_loop(forward=0.5e-3, backward=0.5e-3))
    frequency, gain = loopgain.load(tmp_path)
    assert gain[0] == pytest.approx(0.5, abs=1e-5)
    expected = 0.25e-6 / ((1e-3 + 2j * np.pi * frequency * 1e-9) * (0.5e-3 + 2j * np.pi * frequency * 0.5e-12))
    assert np.allclose(gain, expected, rtol=1e-6)
    values, peak_hz = loopgain.figures(frequency, gain)
    assert values["loop_gain_max"] == pytest.approx(0.5, rel=1e-6)
    assert peak_hz == pytest.approx(1.0)


def test_drives_swapped_give_the_same_loop(tmp_path):
    first, second = two_node_loop(forward=0.5e-3, backward=0.5e-3)
    # driving node 2 first and naming it node 1 is the same loop seen from the other node
    write_runs(tmp_path, second[::-1], first[::-1])
    frequency, gain = loopgain.load(tmp_path)
    assert loopgain.figures(frequency, gain)[0]["loop_gain_max"] == pytest.approx(0.5, rel=1e-6)


def test_negative_loop_is_refused(tmp_path):
    write_runs(tmp_path, *two_node_loop(forward=0.5e-3, backward=0.5e-3, sign=-1.0))
    frequency, gain = loopgain.load(tmp_path)
    with pytest.raises(WaveError):
        loopgain.figures(frequency, gain)


@pytest.mark.parametrize("peaks", [(0.9, 0.6), (0.6, 0.9)])
def test_largest_gain_in_both_orders(peaks):
    gain = np.array([0.5, peaks[0], 0.3, peaks[1], 0.1], dtype=complex)
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    values, _ = loopgain.figures(frequency, gain)
    assert values["loop_gain_max"] == pytest.approx(0.9)


def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(0, 9, 21)
    first, second = two_node_loop()
    write_runs(tmp_path, first, second, frequency=frequency)
    with pytest.raises(WaveError):
        loopgain.load(tmp_path)


def test_truncated_file_fails(tmp_path):
    write_runs(tmp_path, *two_node_loop())
    path = tmp_path / "loop_vp.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(WaveError):
        loopgain.load(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_runs(tmp_path, *two_node_loop())
    path = tmp_path / "loop_vn.dat"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveError):
        loopgain.load(tmp_path)


def test_missing_file_fails(tmp_path):
    first, _ = two_node_loop()
    write(tmp_path / "loop_vn.dat", FREQUENCY, first)
    with pytest.raises(WaveError):
        loopgain.load(tmp_path)

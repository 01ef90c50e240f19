"""DAC linearity against outputs with a known answer."""

import numpy as np
import pytest

from goldphase import dac
from goldphase.waves import WaveError


def write_code(folder, vga, code, value):
    frequencies = (2.44e9, 2.45e9, 2.46e9)
    rows = [f"frequency out_{vga} out_{vga}"]
    rows += [f"{frequency:.6e} {value.real:.9e} {value.imag:.9e}" for frequency in frequencies]
    (folder / f"dac_{vga}_{code}.dat").write_text("\n".join(rows) + "\n")


def test_ideal_dac_has_no_inl():
    outputs = 0.01 * np.arange(16) * np.exp(0.3j)
    assert np.max(np.abs(dac.inl_lsb(outputs))) == pytest.approx(0, abs=1e-9)


def test_bowed_dac():
    # code 8 a whole LSB high, the rest on the line
    outputs = 0.01 * np.arange(16).astype(complex)
    outputs[8] += 0.01
    inl = dac.inl_lsb(outputs)
    assert inl[8] == pytest.approx(1.0)
    assert inl[7] == pytest.approx(0.0, abs=1e-9)


def test_offset_at_zero_is_not_inl():
    outputs = 0.002 + 0.01 * np.arange(16).astype(complex)
    assert np.max(np.abs(dac.inl_lsb(outputs))) == pytest.approx(0, abs=1e-9)


def test_quadrature_error_counts_as_lost_amplitude():
    # code 4 turned 60 degrees keeps half its in-phase part: 2 LSB short
    outputs = 0.01 * np.arange(16).astype(complex)
    outputs[4] *= np.exp(1j * np.pi / 3)
    assert dac.inl_lsb(outputs)[4] == pytest.approx(-2.0)


def test_dead_and_inverted_dac_fail():
    with pytest.raises(WaveError):
        dac.inl_lsb(np.zeros(16, dtype=complex))
    with pytest.raises(WaveError):
        dac.inl_lsb(0.01 * np.arange(16)[::-1].astype(complex))


def test_wrong_code_count_fails():
    with pytest.raises(WaveError):
        dac.inl_lsb(0.01 * np.arange(15).astype(complex))


def test_worst_in_both_orders():
    small = np.array([0.0, 0.1, -0.2, 0.0])
    large = np.array([0.0, -0.4, 0.1, 0.0])
    assert dac.worst({"a": small, "b": large}) == ("b", 1, pytest.approx(0.4))
    assert dac.worst({"a": large, "b": small}) == ("a", 1, pytest.approx(0.4))


def test_reads_the_bench_files(tmp_path):
    write_code(tmp_path, "a", 3, 0.03 + 0.01j)
    assert dac.output_at_center(tmp_path / "dac_a_3.dat", "out_a") == pytest.approx(0.03 + 0.01j)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        dac.output_at_center(tmp_path / "dac_a_0.dat", "out_a")
    (tmp_path / "dac_a_0.dat").write_text("frequency out_a out_a\n2.44e9 0.1 x\n2.45e9 0.1 0.2\n")
    with pytest.raises(WaveError):
        dac.output_at_center(tmp_path / "dac_a_0.dat", "out_a")

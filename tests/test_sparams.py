"""S-parameter reduction against hand-worked networks."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from goldphase import sparams, states
from goldphase.waves import WaveError

CASES = Path(__file__).parent / "cases" / "lpad"


def network(s, frequencies=(2.40e9, 2.45e9, 2.50e9)):
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequencies), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequencies), unit="Hz"), s=s, z0=50)


def test_lpad_from_files():
    # series 100 ohm then shunt 50 ohm: S11 = 75/175, S21 = S12 = 50/175, S22 = -12.5/87.5
    lpad = sparams.load(CASES, 0, "band")
    assert lpad.s[1, 0, 0] == pytest.approx(3 / 7, abs=1e-6)
    assert lpad.s[1, 1, 0] == pytest.approx(2 / 7, abs=1e-6)
    assert lpad.s[1, 0, 1] == pytest.approx(2 / 7, abs=1e-6)
    assert lpad.s[1, 1, 1] == pytest.approx(-1 / 7, abs=1e-6)


def test_lpad_turned_round(tmp_path):
    # the same pad seen from its other side: the S11 and S22 columns change places
    lines = (CASES / "sp_0_band.dat").read_text().split("\n")
    body = [" ".join([words[0], *words[7:9], *words[3:7], *words[1:3]]) for words in map(str.split, lines[1:]) if words]
    (tmp_path / "sp_0_band.dat").write_text("\n".join([lines[0], *body]) + "\n")
    turned = sparams.load(tmp_path, 0, "band")
    assert turned.s[1, 0, 0] == pytest.approx(-1 / 7, abs=1e-6)
    assert turned.s[1, 1, 1] == pytest.approx(3 / 7, abs=1e-6)
    assert turned.s[1, 1, 0] == pytest.approx(2 / 7, abs=1e-6)


@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "reordered.dat"])
def test_damaged_file_fails(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "sp_0_band.dat")
    with pytest.raises(WaveError):
        sparams.load(tmp_path, 0, "band")


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "sp_0_band.dat", tmp_path / "sp_8_band.dat")
    with pytest.raises(WaveError):
        sparams.load(tmp_path, 0, "band")


def test_mu_hand_worked():
    # S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0: delta = 0.1, mu = 0.75 / |0.2 - 0.05| = 5,
    # where the input-plane form would give 0.96 / 0.48 = 2
    value = sparams.mu(network([[0.5, 0], [2, 0.2]]))
    assert value == pytest.approx(5.0)
    swapped = sparams.mu(network([[0.2, 2], [0, 0.5]]))
    assert swapped == pytest.approx(2.0)


def ideal_gain(state, error_deg=0.0, magnitude=0.5):
    return magnitude * np.exp(-1j * np.radians(states.STEP_DEG * state + error_deg))


def chain(s11=0.1, s22=0.1, errors=None, magnitudes=None, s12=0.01):
    band = []
    for state in range(states.STATES):
        error = 0.0 if errors is None else errors[state]
        magnitude = 0.5 if magnitudes is None else magnitudes[state]
        s11_state = s11[state] if np.ndim(s11) else s11
        band.append(network([[s11_state, s12], [ideal_gain(state, error, magnitude), s22]]))
    return band


def test_figures_of_a_known_chain():
    errors = [0.0] + [2.0 * (-1) ** state for state in range(1, 32)]
    magnitudes = [0.5 if state % 2 else 0.25 for state in range(32)]
    band = chain(errors=errors, magnitudes=magnitudes)
    values, _ = sparams.figures(band, band)
    assert values["phase_rms_deg"] == pytest.approx(np.sqrt(31 * 4 / 32), rel=1e-6)
    # half the states 6.02 dB below the rest: RMS about the mean is 3.01 dB
    assert values["gain_rms_db"] == pytest.approx(20 * np.log10(2) / 2, rel=1e-6)
    assert values["gain_mean_db"] == pytest.approx((20 * np.log10(0.5) + 20 * np.log10(0.25)) / 2, rel=1e-6)


def test_leading_chain_is_an_error_not_a_pass():
    # a chain whose states lead by 11.25 k degrees, the wrong sense, has a large error
    band = [network([[0.1, 0.01], [0.5 * np.exp(+1j * np.radians(11.25 * state)), 0.1]]) for state in range(32)]
    values, _ = sparams.figures(band, band)
    assert values["phase_rms_deg"] > 90


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_reflection_in_both_orders(order):
    s11 = [0.1] * 32
    s11[3], s11[20] = order
    values, _ = sparams.figures(chain(s11=s11, s22=0.05), chain(s11=s11, s22=0.05))
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.05))


@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_least_mu_in_both_orders(order):
    wide = chain(s11=0.5, s22=0.2, s12=0.0)
    wide[5] = network([[0.5, 0], [2, order[0]]])
    wide[17] = network([[0.5, 0], [2, order[1]]])
    values, _ = sparams.figures(chain(), wide)
    # with S12 = 0: delta = 0.5 S22, so mu = 0.75 / (0.75 |S22|) = 1 / |S22|, 2 for S22 = 0.5
    assert values["mu_min"] == pytest.approx(2.0)


def test_band_without_centre_point_fails():
    band = [network([[0.1, 0.01], [0.5, 0.1]], frequencies=(2.40e9, 2.42e9, 2.5e9)) for _ in range(32)]
    with pytest.raises(WaveError):
        sparams.figures(band, band)


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_reflections_of_some_states_in_both_orders(order):
    band = [network([[0.1, 0.01], [0.5, 0.05]]) for _ in range(4)]
    band[1] = network([[order[0], 0.01], [0.5, order[1]]])
    band[3] = network([[order[1], 0.01], [0.5, order[0]]])
    values = sparams.reflections(band)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.5))


def run_reduction(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "goldphase.sparams", str(folder), *arguments],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])


def test_reflections_command_on_the_lpad(tmp_path):
    # the L-pad as states 0 and 8: S11 = 3/7 and S22 = -1/7
    shutil.copy(CASES / "sp_0_band.dat", tmp_path / "sp_0_band.dat")
    shutil.copy(CASES / "sp_0_band.dat", tmp_path / "sp_8_band.dat")
    result = run_reduction(tmp_path, "--reflections", "0,8")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["s11_max_db"]) == pytest.approx(20 * np.log10(3 / 7), abs=1e-3)
    assert float(printed["s22_max_db"]) == pytest.approx(20 * np.log10(1 / 7), abs=1e-3)


def test_reflections_command_with_a_missing_state_fails(tmp_path):
    shutil.copy(CASES / "sp_0_band.dat", tmp_path / "sp_0_band.dat")
    result = run_reduction(tmp_path, "--reflections", "0,8")
    assert result.returncode != 0
    assert "s11_max_db" not in result.stdout


@pytest.mark.parametrize("states_text", ["0,x", "0,32", "8,8"])
def test_garbled_state_list_fails(tmp_path, states_text):
    result = run_reduction(tmp_path, "--reflections", states_text)
    assert result.returncode != 0


def test_mismatch_sample_has_no_stability_figure():
    values, _ = sparams.figures(chain(), None)
    assert "mu_min" not in values
    assert values["phase_rms_deg"] == pytest.approx(0.0, abs=1e-9)


def lpad_states(folder, sweeps):
    for state in range(states.STATES):
        for sweep in sweeps:
            shutil.copy(CASES / "sp_0_band.dat", folder / f"sp_{state}_{sweep}.dat")


def test_command_on_a_mismatch_sample(tmp_path):
    lpad_states(tmp_path, ["band"])
    (tmp_path / "sweeps.txt").write_text("wide 0\n")
    result = run_reduction(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert "mu_min" not in printed
    assert float(printed["s11_max_db"]) == pytest.approx(20 * np.log10(3 / 7), abs=1e-3)


def test_command_with_the_wide_sweeps(tmp_path):
    lpad_states(tmp_path, ["band", "wide"])
    (tmp_path / "sweeps.txt").write_text("wide 1\n")
    result = run_reduction(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert "mu_min" in printed


@pytest.mark.parametrize("note", [None, "wide 1\n", "wide\n", "wide 2\n"])
def test_command_without_its_sweeps_fails(tmp_path, note):
    # no note, a note that claims wide sweeps that are missing, or a garbled note
    lpad_states(tmp_path, ["band"])
    if note is not None:
        (tmp_path / "sweeps.txt").write_text(note)
    result = run_reduction(tmp_path)
    assert result.returncode != 0
    assert "phase_rms_deg" not in result.stdout

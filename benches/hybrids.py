"""Ideal-chain phase error of the three hybrids"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from goldphase import states  # noqa: E402

DATA_FILE = "hybrids.dat"
CENTER_HZ = 2.45e9
BAND_HZ = (2.4e9, 2.5e9)
TRANSFERS = ("inductor_z", "in_i", "in_q", "in_iso", "in_port", "rr_p", "rr_n", "rr_sum", "rr_port",
             "hp_a", "hp_b", "hp_a_port", "hp_b_port")


class DataError(Exception):
    pass


def load(path):
    """Frequencies and complex transfers from an ngspice wrdata file with one scale column."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0]
    expected = ["frequency"] + [name for name in TRANSFERS for _ in (0, 1)]
    if header != expected:
        raise DataError(f"{path} has the columns {' '.join(header)}, expected {' '.join(expected)}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(expected):
            raise DataError(f"{path} line {number} has {len(row)} columns, expected {len(expected)}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path} has a value that is not a number: {error}") from None
    if len(table) < 2:
        raise DataError(f"{path} has fewer than two frequencies")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path} has frequencies out of order")
    if frequency[0] > BAND_HZ[0] * (1 + 1e-9) or frequency[-1] < BAND_HZ[1] * (1 - 1e-9):
        raise DataError(f"{path} covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    transfers = {name: table[:, 1 + 2 * n] + 1j * table[:, 2 + 2 * n] for n, name in enumerate(TRANSFERS)}
    return frequency, transfers


def chain_gains(transfers, row, differential=False):
    """Complex gain of each state through input hybrid, rat-race and interpolator."""
    rat_race_diff = transfers["rr_p"][row] - transfers["rr_n"][row]
    gains = []
    for state in range(states.STATES):
        weight_a, weight_b = states.weights(state)
        quad1, quad0 = states.quadrant(state)
        splitter = transfers["in_q" if quad0 else "in_i"][row]
        if differential:
            # The VGAs take the rat-race outputs as one differential pair, so side n
            # differs from side p only in sign.
            rat_race = -rat_race_diff if quad1 else rat_race_diff
        else:
            rat_race = transfers["rr_n" if quad1 else "rr_p"][row]
        interpolator = weight_a * transfers["hp_a"][row] + weight_b * transfers["hp_b"][row]
        gains.append(splitter * rat_race * interpolator)
    return np.array(gains)


def phase_deg(ratio):
    return float(np.degrees(np.angle(ratio)))


def reflection_db(port_voltage):
    """Return loss against the source termination, from the port voltage over the open-circuit source."""
    return float(20 * np.log10(abs(2 * port_voltage - 1)))


def transmission_db(port_voltage):
    return float(20 * np.log10(abs(2 * port_voltage)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hybrids: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Read the transfers
    path = Path(folder) / DATA_FILE
    try:
        frequency, transfers = load(path)
    except DataError as error:
        print(f"hybrids: {error}", file=sys.stderr)
        return 1
    matches = np.flatnonzero(np.isclose(frequency, CENTER_HZ, rtol=1e-9))
    if len(matches) != 1:
        print(f"hybrids: {path} has no point at {CENTER_HZ:g} Hz", file=sys.stderr)
        return 1
    center = int(matches[0])
    print(f"hybrids: read {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")

    # Check the inductor model
    impedance = transfers["inductor_z"][center]
    print(f"inductor_q = {impedance.imag / impedance.real:.4f}")

    # Report each hybrid alone
    in_i, in_q = transfers["in_i"][center], transfers["in_q"][center]
    rr_p, rr_n = transfers["rr_p"][center], transfers["rr_n"][center]
    hp_a, hp_b = transfers["hp_a"][center], transfers["hp_b"][center]
    print(f"in_quadrature_deg = {phase_deg(in_q / in_i):.4f}")
    print(f"in_balance_db = {20 * np.log10(abs(in_q / in_i)):.4f}")
    print(f"rr_antiphase_deg = {phase_deg(rr_n / rr_p):.4f}")
    print(f"rr_balance_db = {20 * np.log10(abs(rr_n / rr_p)):.4f}")
    print(f"hp_quadrature_deg = {phase_deg(hp_b / hp_a):.4f}")
    print(f"hp_balance_db = {20 * np.log10(abs(hp_b / hp_a)):.4f}")
    print(f"in_s11_db = {reflection_db(transfers['in_port'][center]):.4f}")
    print(f"in_isolation_db = {transmission_db(transfers['in_iso'][center]):.4f}")
    print(f"rr_s11_db = {reflection_db(transfers['rr_port'][center]):.4f}")
    print(f"rr_sum_isolation_db = {transmission_db(transfers['rr_sum'][center]):.4f}")
    print(f"hp_s11_db = {max(reflection_db(transfers[name][center]) for name in ('hp_a_port', 'hp_b_port')):.4f}")
    print(f"in_s21_db = {transmission_db(in_i):.4f}")
    print(f"rr_s21_db = {transmission_db(rr_p):.4f}")
    print(f"hp_s21_db = {transmission_db(hp_a):.4f}")

    # Compose the 32 states
    try:
        gains = chain_gains(transfers, center)
        band = [states.phase_rms_deg(chain_gains(transfers, row)) for row in range(len(frequency))]
        differential = chain_gains(transfers, center, differential=True)
        print(f"phase_rms_deg = {states.phase_rms_deg(gains):.4f}")
        print(f"gain_rms_db = {states.gain_rms_db(gains):.4f}")
        print(f"phase_rms_band_deg = {max(band):.4f}")
        print(f"phase_rms_differential_deg = {states.phase_rms_deg(differential):.4f}")
    except ValueError as error:
        print(f"hybrids: {error}", file=sys.stderr)
        return 1
    print("hybrids: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())

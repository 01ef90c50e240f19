"""S-parameters of the chain from one S-parameter sweep a state."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import states
from .waves import WaveError, read

Z0 = 50.0
CENTER_HZ = 2.45e9
BAND_HZ = (2.4e9, 2.5e9)
# The vectors of ngspice's sp analysis, each the wave out of one port (first index) for a wave
# into the other (second index), in the reference impedance of both ports
SCATTERING = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def data_file(folder, state, sweep):
    return Path(folder) / f"sp_{state}_{sweep}.dat"


def load(folder, state, sweep):
    """Network of one state from its sweep's file of S11, S21, S12 and S22."""
    frequency, vectors = read(data_file(folder, state, sweep), SCATTERING, complex_data=True)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = vectors["s_1_1"]
    s[:, 1, 0] = vectors["s_2_1"]
    s[:, 0, 1] = vectors["s_1_2"]
    s[:, 1, 1] = vectors["s_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def mu(network):
    """Edwards-Sinsky mu of each frequency point: the distance from the centre of the Smith chart
    to the nearest output-plane unstable point."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def at_center(network):
    frequency = network.f
    index = int(np.argmin(np.abs(frequency - CENTER_HZ)))
    if abs(frequency[index] - CENTER_HZ) > 1e6:
        raise WaveError(f"the band sweep has no point at {CENTER_HZ / 1e9:g} GHz")
    return network.s[index, 1, 0]


def in_band(network):
    inside = (network.f >= BAND_HZ[0] - 1) & (network.f <= BAND_HZ[1] + 1)
    if inside.sum() < 3:
        raise WaveError("the band sweep has fewer than three points from 2.4 to 2.5 GHz")
    return network[inside]


def worst_reflections(band):
    """Worst S11 and S22 in dB over the band of each network, one network a state."""
    if not band:
        raise WaveError("no state to reduce")
    inside = [in_band(network) for network in band]
    return (np.array([network.s_db[:, 0, 0].max() for network in inside]),
            np.array([network.s_db[:, 1, 1].max() for network in inside]))


def reflections(band):
    """The worst S11 and S22 over every state and the band."""
    s11, s22 = worst_reflections(band)
    return {"s11_max_db": float(s11.max()), "s22_max_db": float(s22.max())}


def figures(band, wide):
    """The figures of the S-parameter rows from per-state networks (lists of 32).

    wide is None for a mismatch sample, which runs no wide sweep, and then mu_min is not given.
    """
    if len(band) != states.STATES or (wide is not None and len(wide) != states.STATES):
        raise WaveError(f"need {states.STATES} states of each sweep")
    gains = np.array([at_center(network) for network in band])
    values = {
        "phase_rms_deg": states.phase_rms_deg(gains),
        "gain_rms_db": states.gain_rms_db(gains),
        "gain_mean_db": states.gain_mean_db(gains),
        **reflections(band),
    }
    if wide is not None:
        values["mu_min"] = float(min(mu(network).min() for network in [*wide, *band]))
    return values, gains


def wide_swept(folder):
    """Whether the bench ran the wide sweeps, from the sweeps.txt that it writes ("wide 1" or "wide 0")."""
    path = Path(folder) / "sweeps.txt"
    if not path.is_file():
        raise WaveError(f"{path}: no such file, so the sweeps that were run are unknown")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "wide" or words[1] not in ("0", "1"):
        raise WaveError(f"{path}: expected 'wide 0' or 'wide 1', read {' '.join(words)!r}")
    return words[1] == "1"


def state_table(gains):
    errors = states.phase_error_deg(gains)
    decibels = states.gain_db(gains)
    phases = np.degrees(np.angle(gains / gains[0]))
    rows = ["state  wa  wb  q1 q0  gain_db  phase_deg  phase_error_deg"]
    for state in range(states.STATES):
        wa, wb = states.weights(state)
        quad1, quad0 = states.quadrant(state)
        rows.append(f"{state:5d} {wa:3d} {wb:3d} {quad1:3d} {quad0:2d} {decibels[state]:8.2f} {phases[state]:10.2f} {errors[state]:12.2f}")
    return "\n".join(rows)


def reflection_table(numbers, band):
    s11, s22 = worst_reflections(band)
    rows = ["state  wa  wb  q1 q0  s11_max_db  s22_max_db"]
    for state, first, second in zip(numbers, s11, s22):
        wa, wb = states.weights(state)
        quad1, quad0 = states.quadrant(state)
        rows.append(f"{state:5d} {wa:3d} {wb:3d} {quad1:3d} {quad0:2d} {first:11.2f} {second:11.2f}")
    return "\n".join(rows)


def state_numbers(text):
    """State numbers from a comma-separated list, such as 0,8,16,24."""
    try:
        numbers = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of states") from None
    if any(not 0 <= number < states.STATES for number in numbers) or len(set(numbers)) != len(numbers):
        raise argparse.ArgumentTypeError(f"{text!r} holds a state outside 0 to {states.STATES - 1} or a state twice")
    return numbers


def main():
    parser = argparse.ArgumentParser(description="Reduce the sparams bench's S-parameter sweeps to its figures.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--reflections", type=state_numbers, metavar="STATES",
                        help="read only the band sweeps of these states (such as 0,8,16,24) and print their worst S11 and S22")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    if arguments.reflections:
        numbers = arguments.reflections
        print(f"reading {len(numbers)} band sweeps in {folder}", flush=True)
        try:
            band = [load(folder, state, "band") for state in numbers]
            values = reflections(band)
            table = reflection_table(numbers, band)
        except (WaveError, ValueError) as error:
            sys.exit(f"sparams: {error}")
        (folder / "reflections.txt").write_text(table + "\n")
        print(table)
        for name, value in values.items():
            print(f"{name} = {value:.4f}")
        return
    try:
        swept = wide_swept(folder)
        print(f"reading {2 * states.STATES if swept else states.STATES} sweeps in {folder}", flush=True)
        band = [load(folder, state, "band") for state in range(states.STATES)]
        wide = None
        if swept:
            wide = [load(folder, state, "wide") for state in range(states.STATES)]
        else:
            print("a mismatch sample: no wide sweeps, so no stability figure", flush=True)
        values, gains = figures(band, wide)
    except (WaveError, ValueError) as error:
        sys.exit(f"sparams: {error}")
    table = state_table(gains)
    (folder / "states.txt").write_text(table + "\n")
    print(table)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

"""Loop gain of the bias core from its two gate lines."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, read

NODES = ("v(xbias.vn)", "v(xbias.vp)")
SPAN_HZ = (1.0, 10e9)
LOWEST_PHASE_DEG = 10.0


def loop_gain(frequency, driven_first, driven_second):
    """Gain around a loop of two nodes, from their voltages with a unit current driven into each in turn.

    driven_first holds (V1, V2) with node 1 driven, driven_second the same with node 2 driven.
    These are the columns of the impedance matrix Z. With Y = inverse of Z, the loop gain
    y12 y21 / (y11 y22) comes to z12 z21 / (z11 z22): each transfer admittance over the self
    admittance that loads it. It is positive and real at low frequency for a positive loop.
    """
    z11, z21 = driven_first
    z12, z22 = driven_second
    if np.any(np.abs(z11 * z22) == 0):
        raise WaveError("a driven node shows no voltage")
    return z12 * z21 / (z11 * z22)


def load(folder):
    runs = []
    for node in ("vn", "vp"):
        frequency, vectors = read(Path(folder) / f"loop_{node}.dat", NODES, complex_data=True)
        runs.append((frequency, [vectors[name] for name in NODES]))
    (frequency, first), (other, second) = runs
    if len(frequency) != len(other) or np.any(np.abs(frequency - other) > 1e-6 * frequency):
        raise WaveError("the two drives were not run at the same frequencies")
    if frequency[0] > SPAN_HZ[0] * (1 + 1e-6) or frequency[-1] < SPAN_HZ[1] * (1 - 1e-6):
        raise WaveError(f"the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {SPAN_HZ[0]:g} to {SPAN_HZ[1]:g} Hz")
    return frequency, loop_gain(frequency, first, second)


def figures(frequency, gain):
    """The largest loop gain over the sweep, refused unless the loop is positive at its lowest frequency."""
    lowest = np.degrees(np.angle(gain[0]))
    if abs(lowest) > LOWEST_PHASE_DEG:
        raise WaveError(f"the loop gain at {frequency[0]:g} Hz has a phase of {lowest:.1f} deg, so it is not a positive loop")
    peak = int(np.argmax(np.abs(gain)))
    return {"loop_gain_max": float(np.abs(gain[peak]))}, frequency[peak]


def main():
    parser = argparse.ArgumentParser(description="Reduce the bias loop bench's AC runs to its loop gain.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args().folder)
    print(f"reading the two AC runs in {folder}", flush=True)
    try:
        frequency, gain = load(folder)
        values, peak_hz = figures(frequency, gain)
    except (WaveError, ValueError) as error:
        sys.exit(f"loopgain: {error}")
    print("frequency_hz  loop_gain  phase_deg")
    for index in range(0, len(frequency), 20):
        print(f"{frequency[index]:12.4g} {abs(gain[index]):10.4f} {np.degrees(np.angle(gain[index])):10.2f}")
    print(f"largest loop gain at {peak_hz:.4g} Hz")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

"""DAC linearity of the VGA pair."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, read

CODES = 16
CENTER_HZ = 2.45e9


def output_at_center(path, name):
    frequency, vectors = read(path, (name,), complex_data=True)
    index = int(np.argmin(np.abs(frequency - CENTER_HZ)))
    if abs(frequency[index] - CENTER_HZ) > 1e6:
        raise WaveError(f"{path}: no point at {CENTER_HZ / 1e9:g} GHz")
    return vectors[name][index]


def inl_lsb(outputs):
    """Integral nonlinearity of each code in LSB, against the line through codes 0 and 15.

    Each output is projected on the full-scale phasor, so a phase that moves with the
    code counts against the DAC as lost amplitude.
    """
    outputs = np.asarray(outputs, dtype=complex)
    if outputs.shape != (CODES,):
        raise WaveError(f"need {CODES} codes, got {outputs.size}")
    full_scale = outputs[-1]
    if abs(full_scale) == 0:
        raise WaveError("the full-scale output is zero")
    inphase = np.real(outputs * np.conj(full_scale)) / abs(full_scale)
    lsb = (inphase[-1] - inphase[0]) / (CODES - 1)
    # a dead or inverted DAC has no meaningful step
    if lsb <= 0.01 * abs(full_scale) / (CODES - 1):
        raise WaveError("the DAC output does not rise from code 0 to code 15")
    line = inphase[0] + lsb * np.arange(CODES)
    return (inphase - line) / lsb


def worst(inl_by_vga):
    """The worst absolute INL and the VGA and code where it sits."""
    name, code, value = None, None, -1.0
    for vga, inl in inl_by_vga.items():
        index = int(np.argmax(np.abs(inl)))
        if abs(inl[index]) > value:
            name, code, value = vga, index, float(abs(inl[index]))
    if name is None:
        raise WaveError("no VGA to judge")
    return name, code, value


def main():
    parser = argparse.ArgumentParser(description="Reduce the dac bench's AC runs to the worst INL.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args().folder)
    print(f"reading {2 * CODES} AC runs in {folder}", flush=True)
    try:
        inl = {}
        for vga in ("a", "b"):
            outputs = [output_at_center(folder / f"dac_{vga}_{code}.dat", f"out_{vga}") for code in range(CODES)]
            inl[vga] = inl_lsb(outputs)
            print(f"VGA {vga.upper()}: full scale {abs(outputs[-1]):.4f} V, code 0 {abs(outputs[0]) * 1e3:.3f} mV")
        vga, code, value = worst(inl)
    except (WaveError, ValueError) as error:
        sys.exit(f"dac: {error}")
    print("code  inl_a_lsb  inl_b_lsb")
    for index in range(CODES):
        print(f"{index:4d} {inl['a'][index]:10.3f} {inl['b'][index]:10.3f}")
    print(f"worst at VGA {vga.upper()} code {code}")
    print(f"inl_max_lsb = {value:.4f}")


if __name__ == "__main__":
    main()

"""Touchstone files of every state from a fine S-parameter sweep."""

import argparse
import sys
from pathlib import Path

from . import sparams, states
from .waves import WaveError


def write(folder, out, run):
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for state in range(states.STATES):
        network = sparams.load(folder, state, "fine")
        wa, wb = states.weights(state)
        quad1, quad0 = states.quadrant(state)
        network.name = f"goldphase_state{state:02d}"
        network.comments = (f"goldphase state {state}: quad1={quad1} quad0={quad0} wa={wa} wb={wb}\n"
                            f"transistor-level chain, extracted vga_pair, 50 ohm ports\n"
                            f"made by goldphase/touchstone.py from {run}")
        network.write_touchstone(str(out / network.name), skrf_comment=False)
        written.append(out / f"{network.name}.s2p")
    return written


def main():
    parser = argparse.ArgumentParser(description="Write one Touchstone file a state from the sparams bench run with fine=1.")
    parser.add_argument("folder", help="the run folder, such as build/touchstone/run/spec/sparams/tt_fine_1.0")
    parser.add_argument("--out", default="build/touchstone")
    parser.add_argument("--run", required=True, help="words naming the run, written into each file")
    arguments = parser.parse_args()
    print(f"reading {states.STATES} fine sweeps in {arguments.folder}", flush=True)
    try:
        written = write(Path(arguments.folder), Path(arguments.out), arguments.run)
    except (WaveError, ValueError, OSError) as error:
        sys.exit(f"touchstone: {error}")
    print(f"wrote {len(written)} files, {written[0]} to {written[-1]}")


if __name__ == "__main__":
    main()

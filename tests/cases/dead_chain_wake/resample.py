"""Resample a wake run's wake.dat to 16 points a period for tests/cases.

The recorded run is benches/wake.sp at tt with bias_en held low for the whole run, so the
bias core never starts, and a stop time of 100 ns. Usage: python3 resample.py RUN_FOLDER
"""

import shutil
import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 2.45e9


def main():
    run = Path(sys.argv[1])
    data = np.loadtxt(run / "wake.dat", skiprows=1)
    grid = np.arange(0, data[-1, 0], PERIOD / 16)
    columns = [grid] + [np.interp(grid, data[:, 0], data[:, index]) for index in (1, 2)]
    np.savetxt("wake.dat", np.column_stack(columns), fmt="%.6e", header="time v(rf_out) v(source)", comments="")
    shutil.copy(run / "schedule.txt", "schedule.txt")
    print(f"wrote {len(grid)} points")


if __name__ == "__main__":
    main()

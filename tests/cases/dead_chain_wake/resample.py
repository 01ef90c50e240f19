"""Resample a wake run's wake.dat to 16 points a period for tests/cases, and draw the sequencer pins.

The recorded run is the wake bench at tt, from before the sequencer was on VDD, with bias_en held
low for the whole run, so the bias core never starts, and a stop time of 100 ns. Its v(rf_out)
and v(source) are kept. v(clk), v(mode1), v(bias_en), v(rf_en) and v(ready) are drawn, not
simulated: a 100 MHz clock with edges at every 10 ns, so that ready falls three edges after rf_en
inside the recorded 100 ns, the mode pin 0.5 ns after the edge at 40 ns, bias_en high throughout
as the sequencer holds it from keep-alive (the drawn pin, not the recorded run's, which was low),
and rf_en and ready 0.3 ns after their edges.

Usage: python3 resample.py RUN_FOLDER, or python3 resample.py --draw to redraw the sequencer pins
of the wake.dat that is here.
"""

import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 2.45e9
CLOCK = 10e-9
EDGE = 150e-12
VDD = 1.8


def ramp(time, crossing):
    return VDD * np.clip((time - crossing) / EDGE + 0.5, 0, 1)


def sequencer(time):
    phase = np.mod(time + CLOCK / 4, CLOCK)
    clock = np.where(phase < CLOCK / 2, ramp(phase, CLOCK / 4), VDD - ramp(phase, 3 * CLOCK / 4))
    return [clock, ramp(time, 40.5e-9), np.full_like(time, VDD), ramp(time, 50.3e-9), ramp(time, 80.3e-9)]


def main():
    if sys.argv[1:] == ["--draw"]:
        data = np.loadtxt("wake.dat", skiprows=1)
        grid, output, source = data[:, 0], data[:, 1], data[:, 2]
    else:
        data = np.loadtxt(Path(sys.argv[1]) / "wake.dat", skiprows=1)
        grid = np.arange(0, data[-1, 0], PERIOD / 16)
        output, source = (np.interp(grid, data[:, 0], data[:, index]) for index in (1, 2))
    columns = [grid, output, source, *sequencer(grid)]
    np.savetxt("wake.dat", np.column_stack(columns), fmt="%.6e",
               header="time v(rf_out) v(source) v(clk) v(mode1) v(bias_en) v(rf_en) v(ready)", comments="")
    Path("schedule.txt").write_text(f"vdd {VDD:g}\nfinal_window 2E-08\nready_edges 3\n")
    print(f"wrote {len(grid)} points")


if __name__ == "__main__":
    main()

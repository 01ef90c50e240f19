"""Write drawn wake runs with known answers for tests/cases/sequencer_waves.

Every waveform here is drawn, not simulated: a 50 MHz clock, logic pins with 150 ps edges, a
2.45 GHz source and an output whose envelope rises as a0 + (a1 - a0) (1 - exp(-t / tau)) from
rf_en. Usage: python3 make_cases.py (from this folder). The answers are in the tests.

wake_next_edge   mode pin 0.5 ns after the edge at 20 ns, rf_en after the edge at 40 ns
wake_same_edge   the same mode change, rf_en after the edge at 20 ns that comes before it
deepwake         bias_en after the edge at 40 ns, rf_en 6 and ready 9 edges later
supply           the logic pins of deepwake alone, as the supply bench writes them
"""

from pathlib import Path

import numpy as np

FREQUENCY = 2.45e9
STEP = 1 / FREQUENCY / 6
PERIOD = 20e-9
EDGE = 150e-12
VDD = 1.8
SOURCE = 63.2e-3
A0, A1, TAU = 0.01, 0.5, 8e-9
PHASE = np.radians(-40)


def ramp(time, crossing):
    return VDD * np.clip((time - crossing) / EDGE + 0.5, 0, 1)


def clock(time):
    phase = np.mod(time + PERIOD / 4, PERIOD)
    return np.where(phase < PERIOD / 2, ramp(phase, PERIOD / 4), VDD - ramp(phase, 3 * PERIOD / 4))


def output(time, tone_on, enable):
    envelope = A0 + (A1 - A0) * (1 - np.exp(-np.maximum(time - enable, 0) / TAU))
    return np.where(time >= tone_on, envelope * SOURCE * np.sin(2 * np.pi * FREQUENCY * (time - tone_on) + PHASE), 0)


def source(time, tone_on):
    return np.where(time >= tone_on, SOURCE * np.sin(2 * np.pi * FREQUENCY * (time - tone_on)), 0)


def write(folder, time, columns, schedule):
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    names = " ".join(["time", *columns])
    data = np.column_stack([time, *columns.values()])
    np.savetxt(folder / f"{folder.name.split('_')[0]}.dat", data, fmt=["%.7e"] + ["%.5e"] * len(columns),
               header=names, comments="")
    (folder / "schedule.txt").write_text("".join(f"{name} {value:g}\n" for name, value in schedule.items()))
    print(f"wrote {folder} ({len(time)} rows)")


def wake(folder, enable):
    change, stop = 20.5e-9, 130e-9
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {
        "v(rf_out)": output(time, 0, enable),
        "v(source)": source(time, 0),
        "v(clk)": clock(time),
        "v(mode1)": ramp(time, change),
        "v(bias_en)": np.full_like(time, VDD),
        "v(rf_en)": ramp(time, enable),
        "v(ready)": ramp(time, enable + 3 * PERIOD),
    }
    write(folder, time, columns, {"vdd": VDD, "final_window": 20e-9, "ready_edges": 3})


def deep_wake(folder):
    start, tone_on, stop = 40.6e-9, 100e-9, 280e-9
    enable, ready = start + 6 * PERIOD, start + 9 * PERIOD
    # coarse steps before the tone, which only the edge count reads
    time = np.concatenate([np.arange(0, tone_on, 0.5e-9), np.arange(tone_on, stop + STEP / 2, STEP)])
    columns = {
        "v(rf_out)": output(time, tone_on, enable),
        "v(source)": source(time, tone_on),
        "v(clk)": clock(time),
        "v(bias_en)": ramp(time, start),
        "v(rf_en)": ramp(time, enable),
        "v(ready)": ramp(time, ready),
    }
    schedule = {"vdd": VDD, "final_window": 20e-9, "tone_on": tone_on, "tone_lead": 40e-9, "rf_edges": 6,
                "ready_edges": 9}
    write(folder, time, columns, schedule)


def supply(folder):
    start, stop = 40.6e-9, 280e-9
    time = np.arange(0, stop, 0.1e-9)
    columns = {
        "v(clk)": clock(time),
        "v(bias_en)": ramp(time, start),
        "v(rf_en)": ramp(time, start + 6 * PERIOD),
        "v(ready)": ramp(time, start + 9 * PERIOD),
    }
    write(folder, time, columns, {"vdd": VDD, "rf_edges": 6, "ready_edges": 9})


if __name__ == "__main__":
    wake("wake_next_edge", 40.6e-9)
    wake("wake_same_edge", 20.9e-9)
    deep_wake("deepwake")
    supply("supply")

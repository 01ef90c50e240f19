"""Figures of the transient benches, from what each deck wrote in its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import sequence, states, tone
from .waves import WaveError, read


def schedule(folder):
    """The deck's timing, from the 'name value' lines that it wrote to schedule.txt."""
    path = folder / "schedule.txt"
    if not path.is_file():
        raise WaveError(f"{path}: no schedule written by the deck")
    values = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise WaveError(f"{path}: unparsed line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise WaveError(f"{path}: unparsed line {line!r}") from None
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"the schedule lacks {', '.join(missing)}")
    return [values[name] for name in names]


def state_schedule(first, step, quadrant, window, count=32):
    """Start time and window of each state of the function bench.

    A state that opens a quadrant (8, 16, 24) is held for quadrant seconds and every other
    state for step seconds; each window is the last window seconds of its state.
    """
    if not 0 < window < min(step, quadrant):
        raise WaveError("the window must be shorter than every state")
    starts, windows, time = [], [], first
    for state in range(count):
        hold = quadrant if state % 8 == 0 and state > 0 else step
        starts.append(time)
        windows.append((time + hold - window, time + hold))
        time += hold
    return np.array(starts), windows


def function(folder):
    values = schedule(folder)
    first, step, quadrant, window = need(values, "first_state", "step_time", "quadrant_time", "window")
    # the tone's own frequency, which the bench sets below 2.45 GHz to undo the integration's
    # warp at its fixed step, and that step, which every window must keep
    frequency, max_step = need(values, "frequency", "max_step")
    time, waves = read(folder / "function.dat", ("v(rf_out)", "v(source)"))
    output, source = waves["v(rf_out)"], waves["v(source)"]
    starts, windows = state_schedule(first, step, quadrant, window)
    tone.check_fixed_step(time, windows, max_step)
    gains = tone.state_gains(time, output, source, windows, frequency)
    switches = [tone.switch_time(time, output, source, starts[state], windows[state], frequency=frequency)
                for state in range(1, states.STATES)]
    print("state  gain_db  phase_error_deg  switch_ns", flush=True)
    for state, (decibels, error) in enumerate(zip(states.gain_db(gains), states.phase_error_deg(gains))):
        switch = f"{switches[state - 1] * 1e9:10.2f}" if state else f"{'':>10}"
        print(f"{state:5d} {decibels:8.2f} {error:10.2f} {switch}")
    return {
        "phase_rms_deg": states.phase_rms_deg(gains),
        "gain_rms_db": states.gain_rms_db(gains),
        "gain_mean_db": states.gain_mean_db(gains),
        "state_switch_ns": max(switches) * 1e9,
    }


WAKE_COLUMNS = ("v(rf_out)", "v(source)", "v(clk)", "v(mode1)", "v(bias_en)", "v(rf_en)", "v(ready)")
DEEP_WAKE_COLUMNS = ("v(rf_out)", "v(source)", "v(clk)", "v(bias_en)", "v(rf_en)", "v(ready)")


def wake(folder):
    vdd, final, ready_edges = need(schedule(folder), "vdd", "final_window", "ready_edges")
    time, waves = read(folder / "wake.dat", WAKE_COLUMNS)
    # keep-alive holds the bias on, and so does the wake to active
    if np.any(waves["v(bias_en)"] < vdd / 2):
        raise WaveError("bias_en is low in the run, so the sequencer did not start in keep-alive")
    change, enable, ready = sequence.wake_events(time, waves["v(clk)"], waves["v(mode1)"], waves["v(rf_en)"],
                                                 waves["v(ready)"], vdd, int(ready_edges))
    settle = tone.settle_time(time, waves["v(rf_out)"], waves["v(source)"], change, final)
    edge = sequence.rising(time, waves["v(clk)"], vdd / 2)
    edge = edge[edge <= change][-1]
    print(f"mode change {change * 1e9:.2f} ns ({(change - edge) * 1e9:.2f} ns after a clock edge), rf_en {enable * 1e9:.2f} ns, "
          f"output settled {(change + settle) * 1e9:.2f} ns, ready {ready * 1e9:.2f} ns", flush=True)
    return {"wake_ns": settle * 1e9, "ready_margin_ns": (ready - change - settle) * 1e9}


def deep_wake(folder):
    values = schedule(folder)
    vdd, final, tone_on, lead = need(values, "vdd", "final_window", "tone_on", "tone_lead")
    rf_edges, ready_edges = need(values, "rf_edges", "ready_edges")
    time, waves = read(folder / "deepwake.dat", DEEP_WAKE_COLUMNS)
    _, enable, ready = sequence.deep_wake_events(time, waves["v(clk)"], waves["v(bias_en)"], waves["v(rf_en)"],
                                                 waves["v(ready)"], vdd, int(rf_edges), int(ready_edges))
    if enable - tone_on < lead:
        raise WaveError(f"the tone starts {(enable - tone_on) * 1e9:.1f} ns before rf_en, not {lead * 1e9:g} ns or more")
    settled = tone_on + tone.settle_time(time, waves["v(rf_out)"], waves["v(source)"], tone_on, final)
    if settled <= enable:
        raise WaveError("the output was already within the band of its final value before rf_en rose")
    print(f"rf_en {enable * 1e9:.2f} ns, output settled {settled * 1e9:.2f} ns, ready {ready * 1e9:.2f} ns", flush=True)
    return {"ready_margin_ns": (ready - settled) * 1e9}


SUPPLY_COLUMNS = ("v(clk)", "v(bias_en)", "v(rf_en)", "v(ready)")


def supply(folder):
    """Check that the gate-level start gives the shipped counts, which the deepwake sources follow.

    The run gives no figure of its own here; a count that differs raises WaveError, and the
    command's failure voids the supply run and every row that reads it.
    """
    values = schedule(folder)
    vdd, rf_edges, ready_edges = need(values, "vdd", "rf_edges", "ready_edges")
    time, waves = read(folder / "supply.dat", SUPPLY_COLUMNS)
    start, enable, ready = sequence.deep_wake_events(time, waves["v(clk)"], waves["v(bias_en)"], waves["v(rf_en)"],
                                                     waves["v(ready)"], vdd, int(rf_edges), int(ready_edges))
    print(f"bias_en {start * 1e9:.2f} ns, rf_en {enable * 1e9:.2f} ns ({int(rf_edges)} clock edges after bias_en), "
          f"ready {ready * 1e9:.2f} ns ({int(ready_edges)} clock edges after bias_en)", flush=True)
    return {}


def p1db(folder):
    first, step, count = need(schedule(folder), "first_step", "step_time", "steps")
    start_dbm, step_db = need(schedule(folder), "start_dbm", "step_db")
    time, waves = read(folder / "p1db.dat", ("v(rf_out)", "v(source)"))
    inputs, outputs = [], []
    for index in range(int(count)):
        stop = first + (index + 1) * step
        source = tone.phasor(time, waves["v(source)"], stop - step / 2, stop)
        output = tone.phasor(time, waves["v(rf_out)"], stop - step / 2, stop)
        # available power of the source and power into the 50 ohm load
        inputs.append(10 * np.log10(abs(source) ** 2 / (8 * 50) / 1e-3))
        outputs.append(10 * np.log10(abs(output) ** 2 / (2 * 50) / 1e-3))
    inputs, outputs = np.array(inputs), np.array(outputs)
    expected = start_dbm + step_db * np.arange(int(count))
    if np.max(np.abs(inputs - expected)) > 0.1:
        raise WaveError("the measured input steps do not match the schedule")
    for level, power in zip(inputs, outputs):
        print(f"input {level:7.2f} dBm  output {power:7.2f} dBm", flush=True)
    return {"out_p1db_dbm": tone.compression_point(inputs, outputs)}


BENCHES = {"function": function, "wake": wake, "deepwake": deep_wake, "supply": supply, "p1db": p1db}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    print(f"reading the {arguments.bench} run in {folder}", flush=True)
    try:
        values = BENCHES[arguments.bench](folder)
    except (WaveError, ValueError) as error:
        sys.exit(f"{arguments.bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

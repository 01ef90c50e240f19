"""Demodulation of transient runs against the input tone."""

import numpy as np

from .waves import WaveError

FREQUENCY_HZ = 2.45e9
SAMPLES_PER_PERIOD = 64


def phasor(time, values, start, stop, frequency=FREQUENCY_HZ):
    """Complex amplitude at the tone over the whole periods that fit in [start, stop]."""
    period = 1 / frequency
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise WaveError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds no whole period")
    if start < time[0] - 1e-15 or start + periods * period > time[-1] + 1e-15:
        raise WaveError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * period / SAMPLES_PER_PERIOD
    sampled = np.interp(grid, time, values)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def gain(time, output, source, start, stop, frequency=FREQUENCY_HZ):
    """S21-like gain: twice the output phasor over the open-circuit source phasor, both into 50 ohm."""
    reference = phasor(time, source, start, stop, frequency)
    if abs(reference) == 0:
        raise WaveError("the source tone is zero in the window")
    return 2 * phasor(time, output, start, stop, frequency) / reference


def check_fixed_step(time, windows, step, tolerance=1e-3):
    """WaveError unless every step inside each window is the given step, within tolerance (relative).

    A tone set to undo the frequency warp of trapezoidal integration is right only at that step.
    """
    for start, stop in windows:
        inside = time[(time >= start) & (time <= stop)]
        steps = np.diff(inside)
        if len(steps) == 0:
            raise WaveError(f"no time points in the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        off = np.abs(steps - step) > tolerance * step
        if np.any(off):
            raise WaveError(f"{int(off.sum())} of {len(steps)} steps in the window {start * 1e9:.3f} to "
                            f"{stop * 1e9:.3f} ns are not {step * 1e12:g} ps, so the tone's correction "
                            "does not hold there")


def state_gains(time, output, source, windows, frequency=FREQUENCY_HZ):
    """Gain of each state over its window, a (start, stop) pair in seconds."""
    return np.array([gain(time, output, source, start, stop, frequency) for start, stop in windows])


def _last_outside(time, output, source, event_s, stop_s, final, gain_db, phase_deg, frequency):
    """Last one-period window between event_s and stop_s whose gain lies outside the band about final.

    Returns (time of that window's end, time of the last window's end).
    """
    period = 1 / frequency
    stops = np.arange(event_s + period, stop_s, period / 4)
    if len(stops) == 0:
        raise WaveError("no time between the event and the final window")
    last_outside = event_s
    for stop in stops:
        value = gain(time, output, source, stop - period, stop, frequency)
        if value == 0:
            last_outside = stop
            continue
        off_db = abs(20 * np.log10(abs(value / final)))
        off_deg = abs(np.degrees(np.angle(value / final)))
        if off_db > gain_db or off_deg > phase_deg:
            last_outside = stop
    return last_outside, stops[-1]


def drift(time, output, source, start_s, stop_s, frequency=FREQUENCY_HZ):
    """Change of gain (dB) and phase (deg) from the first to the second half of a window."""
    middle = (start_s + stop_s) / 2
    first = gain(time, output, source, start_s, middle, frequency)
    second = gain(time, output, source, middle, stop_s, frequency)
    if first == 0 or second == 0:
        raise WaveError("no tone at the output in the final window")
    return abs(20 * np.log10(abs(second / first))), abs(np.degrees(np.angle(second / first)))


def _check_steady(time, output, source, start_s, stop_s, drift_db, drift_deg, frequency, what):
    """WaveError, naming what, unless the window moves by drift_db and drift_deg at most."""
    moved_db, moved_deg = drift(time, output, source, start_s, stop_s, frequency)
    if moved_db > drift_db or moved_deg > drift_deg:
        raise WaveError(f"{what} ({moved_db:.3f} dB, {moved_deg:.3f} deg from the first half of its window to the second)")


def settle_time(time, output, source, event_s, final_s, gain_floor_db=-12.0, gain_db=0.5, phase_deg=3.0,
                drift_db=0.1, drift_deg=0.5, frequency=FREQUENCY_HZ):
    """Time from event_s until the one-period gain stays within gain_db and phase_deg of its final value.

    The final value is taken over the last final_s of the run. It must lie above gain_floor_db, because
    a chain that is dead (stuck at zero current) settles at once onto a dead value, and it must hold
    within drift_db and drift_deg from the first half of that window to the second, because a final
    value taken while the output still moves gives a settling time that is too short. Either failure
    raises WaveError, so no time is given.
    """
    end = time[-1]
    final = gain(time, output, source, end - final_s, end, frequency)
    final_db = 20 * np.log10(abs(final)) if final != 0 else -np.inf
    if not final_db > gain_floor_db:
        raise WaveError(f"final gain {final_db:.1f} dB is below the {gain_floor_db:g} dB floor: the chain is not working")
    _check_steady(time, output, source, end - final_s, end, drift_db, drift_deg, frequency,
                  "the output still moves in the final window")
    last_outside, last = _last_outside(time, output, source, event_s, end - final_s, final, gain_db, phase_deg, frequency)
    if last_outside >= last:
        raise WaveError("the output had not settled before the final window")
    return last_outside - event_s


def switch_time(time, output, source, event_s, window, gain_db=0.5, phase_deg=3.0, drift_db=0.1, drift_deg=0.5,
                frequency=FREQUENCY_HZ):
    """Time from a state change at event_s until the gain stays within gain_db and phase_deg of the
    state's value over its window (start, stop).

    WaveError unless that happens before the window opens and the value holds within drift_db and
    drift_deg across the window.
    """
    start, stop = window
    final = gain(time, output, source, start, stop, frequency)
    if final == 0:
        raise WaveError("no tone at the output in the state's window")
    unsettled = f"the state changed at {event_s * 1e9:.2f} ns had not settled when its window opened"
    _check_steady(time, output, source, start, stop, drift_db, drift_deg, frequency, unsettled)
    last_outside, last = _last_outside(time, output, source, event_s, start, final, gain_db, phase_deg, frequency)
    if last_outside >= last:
        raise WaveError(unsettled)
    return last_outside - event_s


def compression_point(input_dbm, output_dbm, drop_db=1.0, small_signal_points=3):
    """Output power where the gain has fallen by drop_db from its small-signal value, interpolated."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if len(input_dbm) != len(output_dbm) or len(input_dbm) <= small_signal_points:
        raise WaveError("too few power steps")
    if np.any(np.diff(input_dbm) <= 0):
        raise WaveError("the input steps do not rise")
    gains = output_dbm - input_dbm
    small = gains[:small_signal_points].mean()
    below = np.nonzero(gains <= small - drop_db)[0]
    if len(below) == 0:
        raise WaveError(f"the gain never fell by {drop_db:g} dB within the sweep")
    index = below[0]
    if index == 0:
        raise WaveError("compressed from the first step")
    fraction = (small - drop_db - gains[index - 1]) / (gains[index] - gains[index - 1])
    return float(output_dbm[index - 1] + fraction * (output_dbm[index] - output_dbm[index - 1]))

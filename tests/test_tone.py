"""Tone demodulation, settling and compression against signals with known answers."""

import numpy as np
import pytest

from goldphase import tone
from goldphase.waves import WaveError

F0 = tone.FREQUENCY_HZ


def uneven_time(stop, step=8e-12, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.0, int(stop / step * 1.6)) * step
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def test_gain_magnitude_and_sign():
    time = uneven_time(20e-9)
    source = np.cos(2 * np.pi * F0 * time)
    output = 0.25 * np.cos(2 * np.pi * F0 * time - np.radians(30))
    value = tone.gain(time, output, source, 5e-9, 15e-9)
    # 0.25 V into 50 ohm from a 1 V open-circuit source is S21 = 0.5
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-30, abs=0.2)


def test_state_gains_follow_the_schedule():
    time = uneven_time(12e-9)
    source = np.cos(2 * np.pi * F0 * time)
    slot = np.clip(((time - 2e-9) // 2.5e-9).astype(int), 0, 3)
    phases = np.radians(np.array([0, -11.25, -22.5, -33.75]))[slot]
    output = 0.5 * np.cos(2 * np.pi * F0 * time + phases)
    windows = [(2e-9 + (k + 1) * 2.5e-9 - 1.5e-9, 2e-9 + (k + 1) * 2.5e-9) for k in range(4)]
    gains = tone.state_gains(time, output, source, windows)
    assert np.degrees(np.angle(gains / gains[0])) == pytest.approx([0, -11.25, -22.5, -33.75], abs=0.2)


def test_window_outside_run_fails():
    time = uneven_time(5e-9)
    with pytest.raises(WaveError):
        tone.gain(time, np.sin(time), np.cos(time), 4e-9, 8e-9)


def envelope_wave(amplitude, stop=120e-9):
    time = uneven_time(stop)
    return time, amplitude(time) * np.cos(2 * np.pi * F0 * time), np.cos(2 * np.pi * F0 * time)


def test_settle_time_of_known_envelope():
    # 0.25 (1 - exp(-t / 10 ns)) after 20 ns reaches within 0.5 dB (0.944) after 2.88 tau
    event, tau = 20e-9, 10e-9
    time, output, source = envelope_wave(lambda t: 0.25 * (1 - np.exp(-np.maximum(t - event, 0) / tau)))
    value = tone.settle_time(time, output, source, event, 10e-9)
    assert value == pytest.approx(-tau * np.log(1 - 10 ** (-0.5 / 20)), abs=1e-9)


def test_drifting_final_window_gives_no_time():
    # 1% a nanosecond still, 0.17 dB across a 20 ns final window
    time, output, source = envelope_wave(lambda t: 0.25 * (1 + 0.01 * np.maximum(t - 20e-9, 0) / 1e-9))
    with pytest.raises(WaveError, match="still moves"):
        tone.settle_time(time, output, source, 20e-9, 20e-9)


def test_drift_of_known_step():
    # phase steps by 1 deg halfway through the window
    time = uneven_time(40e-9)
    phase = np.radians(-1.0) * (time > 30e-9)
    output = 0.25 * np.cos(2 * np.pi * F0 * time + phase)
    moved_db, moved_deg = tone.drift(time, output, np.cos(2 * np.pi * F0 * time), 20e-9, 40e-9)
    assert moved_deg == pytest.approx(1.0, abs=0.05)
    assert moved_db == pytest.approx(0.0, abs=0.01)


def switching_wave(tau_early, tau_late, change=20e-9, stop=60e-9):
    """A state change at 20 ns: the phase moves by 30 deg with a time constant of tau_early,
    and the gain by 3 dB with tau_late."""
    time = uneven_time(stop)
    after = np.maximum(time - change, 0)
    phase = np.radians(-30.0) * (time > change) * (1 - np.exp(-after / tau_early))
    amplitude = 0.25 * (1 + (10 ** (3 / 20) - 1) * (time > change) * (1 - np.exp(-after / tau_late)))
    return time, amplitude * np.cos(2 * np.pi * F0 * time + phase), np.cos(2 * np.pi * F0 * time)


def test_switch_time_of_known_change():
    # the gain sets it: a 3 dB step is within 0.5 dB after tau ln(0.4125 / 0.0557)
    time, output, source = switching_wave(1e-9, 3e-9)
    value = tone.switch_time(time, output, source, 20e-9, (50e-9, 55e-9))
    expected = 3e-9 * np.log((10 ** (3 / 20) - 1) / (10 ** (3 / 20) - 10 ** (2.5 / 20)))
    assert value == pytest.approx(expected, abs=0.25e-9)


def test_switch_time_phase_and_gain_in_both_orders():
    # the slower of the two settles the switch, whichever it is
    time, output, source = switching_wave(3e-9, 0.5e-9)
    slow_phase = tone.switch_time(time, output, source, 20e-9, (50e-9, 55e-9))
    time, output, source = switching_wave(0.5e-9, 3e-9)
    slow_gain = tone.switch_time(time, output, source, 20e-9, (50e-9, 55e-9))
    assert slow_phase == pytest.approx(3e-9 * np.log(30 / 3), abs=0.25e-9)
    assert slow_gain > 2e-9


def test_switch_not_settled_before_window_fails():
    time, output, source = switching_wave(1e-9, 10e-9)
    with pytest.raises(WaveError, match="not settled"):
        tone.switch_time(time, output, source, 20e-9, (26e-9, 28e-9))


def test_dead_chain_gives_no_time():
    time, output, source = envelope_wave(lambda t: np.full_like(t, 1e-3))
    with pytest.raises(WaveError, match="floor"):
        tone.settle_time(time, output, source, 20e-9, 10e-9)


def test_unsettled_chain_gives_no_time():
    time, output, source = envelope_wave(lambda t: 0.25 * (1 + 0.5 * (t > 100e-9)))
    with pytest.raises(WaveError):
        tone.settle_time(time, output, source, 20e-9, 25e-9)


def test_compression_point():
    # 10 dB of gain that compresses by exactly 1 dB at +2 dBm input, so output P1dB is +11 dBm
    inputs = np.arange(-20.0, 6.0, 1.0)
    outputs = inputs + 10 - np.clip((inputs + 2) / 4, 0, None) ** 2 * 1.0
    assert tone.compression_point(inputs, outputs) == pytest.approx(11.0, abs=0.05)


def test_compression_never_reached_fails():
    inputs = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(WaveError):
        tone.compression_point(inputs, inputs + 10)


def test_state_gains_at_the_tone_frequency():
    # a tone below 2.45 GHz, as the function bench sets it, read at its own frequency and at 2.45 GHz
    frequency = 2.43774e9
    time = np.arange(0, 10e-9, 1e-12)
    source = np.sin(2 * np.pi * frequency * time)
    output = 0.5 * np.sin(2 * np.pi * frequency * time - np.radians(30))
    right = tone.state_gains(time, output, source, [(2e-9, 4.5e-9), (6e-9, 8.5e-9)], frequency)
    assert np.abs(right) == pytest.approx([1.0, 1.0], abs=1e-4)
    assert np.degrees(np.angle(right)) == pytest.approx([-30.0, -30.0], abs=0.01)
    wrong = tone.state_gains(time, output, source, [(2e-9, 4.5e-9)])
    assert abs(np.degrees(np.angle(wrong[0])) + 30.0) > 0.05


def test_fixed_step_in_every_window():
    time = np.concatenate([np.arange(0, 5e-9, 16e-12), 5e-9 + np.arange(0, 5e-9, 16e-12)])
    tone.check_fixed_step(time, [(1e-9, 3e-9), (6e-9, 8e-9)], 16e-12)
    # one short step inside the second window
    uneven = np.sort(np.append(time, 7.003e-9))
    with pytest.raises(WaveError):
        tone.check_fixed_step(uneven, [(1e-9, 3e-9), (6e-9, 8e-9)], 16e-12)
    with pytest.raises(WaveError):
        tone.check_fixed_step(time, [(1e-9, 3e-9)], 12e-12)

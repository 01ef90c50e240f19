"""Sequencer events read from transient waveforms."""

import numpy as np

from .waves import WaveError

# The mode pin must change this soon after a clock edge, so that the wait for the next edge is the longest
LATEST_AFTER_EDGE_S = 1e-9


def rising(time, values, level):
    """Times at which values rise through level, linearly interpolated."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_rise(time, values, level, after, name):
    times = rising(time, values, level)
    times = times[times > after]
    if len(times) == 0:
        raise WaveError(f"{name} never rises after {after * 1e9:.2f} ns")
    return times[0]


def edges_between(edges, start, stop):
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def wake_events(time, clock, mode, rf_en, ready, vdd, ready_edges):
    """Times of the mode change, rf_en and ready of a wake from keep-alive.

    rf_en must rise after the first clock edge that follows the mode change. If it rises
    before, the edge ahead of the mode change captured it, and a wake timed from the pin
    would read a clock period short. ready must follow rf_en by ready_edges clock edges.
    """
    level = vdd / 2
    changes = rising(time, mode, level)
    if len(changes) != 1:
        raise WaveError(f"the mode pin rises {len(changes)} times, not once")
    change = changes[0]
    if rf_en[0] > level or np.any(rf_en[time < change] > level):
        raise WaveError("rf_en is high before the mode change")
    edges = rising(time, clock, level)
    before, after = edges[edges <= change], edges[edges > change]
    if len(before) == 0 or len(after) < 2:
        raise WaveError("the run does not hold a clock edge before the mode change and two after it")
    if change - before[-1] > LATEST_AFTER_EDGE_S:
        raise WaveError(f"the mode pin changes {(change - before[-1]) * 1e9:.2f} ns after a clock edge, "
                        f"not within {LATEST_AFTER_EDGE_S * 1e9:g} ns, so the wait for the next edge is not the longest")
    enable = first_rise(time, rf_en, level, change, "rf_en")
    if enable < after[0]:
        raise WaveError(f"rf_en rises at {enable * 1e9:.2f} ns, before the clock edge at {after[0] * 1e9:.2f} ns "
                        "that follows the mode change, so the edge ahead of the change captured it")
    if enable > after[1]:
        raise WaveError(f"rf_en rises at {enable * 1e9:.2f} ns, after the second clock edge that follows the mode change")
    settled = first_rise(time, ready, level, enable, "ready")
    counted = edges_between(edges, after[0], settled)
    if counted != ready_edges:
        raise WaveError(f"ready rises {counted} clock edges after rf_en, not {ready_edges}")
    return change, enable, settled


def deep_wake_events(time, clock, bias_en, rf_en, ready, vdd, rf_edges, ready_edges):
    """Times of bias_en, rf_en and ready of a wake from deep sleep, checked against the cycle counts."""
    level = vdd / 2
    if max(bias_en[0], rf_en[0], ready[0]) > level:
        raise WaveError("the run does not start in deep sleep")
    start = first_rise(time, bias_en, level, time[0], "bias_en")
    edges = rising(time, clock, level)
    before = edges[edges < start]
    if len(before) == 0:
        raise WaveError("no clock edge comes before bias_en")
    enable = first_rise(time, rf_en, level, start, "rf_en")
    settled = first_rise(time, ready, level, enable, "ready")
    for name, when, expected in (("rf_en", enable, rf_edges), ("ready", settled, ready_edges)):
        counted = edges_between(edges, before[-1], when)
        if counted != expected:
            raise WaveError(f"{name} rises {counted} clock edges after bias_en, not {expected}")
    return start, enable, settled

"""State map and the RMS figures over the 32 states."""

import math

import numpy as np

STATES = 32
STEP_DEG = 11.25


def weights(state):
    """DAC words (wa, wb) of a state: rounded cos and sin of its step within the quadrant."""
    step = state % 8
    angle = math.radians(STEP_DEG * step)
    return round(15 * math.cos(angle)), round(15 * math.sin(angle))


def quadrant(state):
    """Quadrant bits (quad1, quad0): quad0 picks Q at the input, quad1 picks side n at the output."""
    quarter = state // 8
    return quarter >> 1 & 1, quarter & 1


def bits(word):
    """Four bits of a DAC word, most significant first."""
    if not 0 <= word <= 15:
        raise ValueError(f"DAC word {word} is outside 0 to 15")
    return [word >> shift & 1 for shift in (3, 2, 1, 0)]


def phase_error_deg(gains):
    """Phase error of each state against its ideal lag of 11.25 k degrees, state 0 as reference."""
    gains = np.asarray(gains, dtype=complex)
    if gains.shape != (STATES,):
        raise ValueError(f"expected {STATES} complex gains, got shape {gains.shape}")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise ValueError("a state has no finite, nonzero gain")
    relative = gains / gains[0]
    ideal = np.exp(-1j * np.radians(STEP_DEG * np.arange(STATES)))
    return np.degrees(np.angle(relative / ideal))


def phase_rms_deg(gains):
    error = phase_error_deg(gains)
    return float(np.sqrt(np.mean(error ** 2)))


def gain_db(gains):
    gains = np.asarray(gains, dtype=complex)
    if gains.shape != (STATES,) or np.any(gains == 0) or not np.all(np.isfinite(gains)):
        raise ValueError(f"expected {STATES} finite, nonzero complex gains")
    return 20 * np.log10(np.abs(gains))


def gain_rms_db(gains):
    """RMS of each state's gain in dB about the mean over the 32 states."""
    decibels = gain_db(gains)
    return float(np.sqrt(np.mean((decibels - decibels.mean()) ** 2)))


def gain_mean_db(gains):
    return float(gain_db(gains).mean())

"""Test signals with known answers."""

import numpy as np

PERIOD = 1 / 433.92e6


def clock(time, duty, delay=0.0, edge=40e-12, high=3.3):
    """A trapezoid clock with linear edges whose duty, at half height, is exactly duty (a number or an array)."""
    width = edge / PERIOD
    phase = ((time - delay) / PERIOD + width / 2) % 1.0 - width / 2
    level = np.minimum((phase + width / 2) / width, (duty + width / 2 - phase) / width)
    return high * np.clip(level, 0, 1)

"""Ideal inverter curves for the butterfly tests: each answer is known from its thresholds."""
import numpy as np


def step(vin, threshold, width=1e-3):
    """An inverter that falls from 1 to 0 over `width` around `threshold`."""
    return np.clip((threshold + width / 2 - vin) / width, 0.0, 1.0)


def butterfly(threshold_a, threshold_b):
    """Input sweep and the two halves' outputs of a cell whose halves switch at the thresholds."""
    vin = np.linspace(0.0, 1.0, 2001)
    return vin, step(vin, threshold_a), step(vin, threshold_b)

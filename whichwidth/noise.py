"""Output noise of a block"""

import math

import numpy as np


class NoiseError(ValueError):
    """A device whose table holds no noise at its bias."""


def band(low, high, points=400):
    """Frequencies spaced evenly on a log scale over the band, ends included."""
    if not (0 < low < high):
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    return np.geomspace(low, high, points)


def density(point, current_ua, frequencies, name="device"):
    """Drain-current noise density (A^2/Hz) of a device at its table point and current."""
    if not point.saturated:
        raise NoiseError(f"{name} is not saturated at VDS = {point.vds:.3g} V, so its table holds no noise there")
    return current_ua * (point.white_per_ua
                         + point.flicker_per_ua * (point.flicker_frequency / frequencies) ** point.flicker_slope)


def rms(frequencies, densities):
    """Integral of a density over the band, as an rms value."""
    return math.sqrt(float(np.trapezoid(densities, frequencies)))


def total(contributions):
    """The rms sum of uncorrelated contributions."""
    return math.sqrt(sum(value * value for value in contributions.values()))

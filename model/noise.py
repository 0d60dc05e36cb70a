# ============================================================================
# noise.py                read noise of a CDS pair from a .noise spectrum
# ============================================================================

import math

import numpy as np

from model.transfer import ModelError


def cds_transfer(frequency, interval):
    """|H|^2 of the difference of two samples `interval` apart."""
    return (2 * np.sin(np.pi * np.asarray(frequency, float) * interval)) ** 2


def cds_variance(frequency, density, interval):
    """Variance (V^2) of a CDS pair of a noise with this one-sided density (V/rtHz)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("the noise spectrum needs at least two points, one density a frequency")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ModelError("the noise spectrum holds a value that is not a number")
    if np.any(density < 0):
        raise ModelError("the noise density is negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ModelError("the noise spectrum's frequencies do not rise")
    if interval <= 0:
        raise ModelError("the CDS interval must be positive")

    # Above a few 100 kHz one cell of the log grid spans many periods of the
    # transfer, so sampling it at the grid points would alias; the transfer
    # is integrated exactly over each cell, with the cell's mean power.
    low, high = frequency[:-1], frequency[1:]
    power = (density[:-1] ** 2 + density[1:] ** 2) / 2
    phase = 2 * np.pi * interval
    transfer = 2 * (high - low) - (np.sin(phase * high) - np.sin(phase * low)) / (np.pi * interval)
    return float(np.sum(power * transfer))


def read_noise_electrons(frequency, density, interval, volts_per_electron):
    """RMS of a CDS pair in electrons at the integrator, from the density at a node of that gain."""
    if not volts_per_electron > 0:
        raise ModelError("the conversion gain must be positive")
    return math.sqrt(cds_variance(frequency, density, interval)) / volts_per_electron

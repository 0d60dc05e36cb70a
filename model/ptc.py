# ============================================================================
# ptc.py                  photon transfer of the model channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from model.transfer import ELECTRON, ModelError

LEVELS = np.linspace(0.0, 0.9, 8)
FRAMES = 4_000_000
CHUNK  = 500_000
SEED   = 1000


@dataclass(frozen=True)
class Curve:
    """Mean (V) and variance (V^2) of the CDS frames at each level of mean electrons."""

    electrons: np.ndarray
    means:     np.ndarray
    variances: np.ndarray
    frames:    int


@dataclass(frozen=True)
class Fit:
    """Slope (V/e) and intercept (V^2) of the transfer line, with their standard errors."""

    gain:           float
    variance:       float
    sigma:          float
    variance_sigma: float


# ---------------------------------------------------------------- frames
def frames(channel, rank, electrons, count, read_sigma, rng):
    """CDS differences at OUT of `count` frames of Poisson photo-electrons, `electrons` on average."""
    # Each sample takes half the pair's variance, so that the difference
    # carries the CDS pair's read noise of the noise module.
    sample = read_sigma / math.sqrt(2)
    charge = rng.poisson(electrons, count) * ELECTRON
    first = channel.out_of_charge(0.0, rank) + rng.normal(0.0, sample, count)
    last = channel.out_of_charge(charge, rank) + rng.normal(0.0, sample, count)
    return first - last


def photon_transfer(channel, rank, read_sigma, seed, levels=LEVELS, count=FRAMES, chunk=CHUNK):
    """The transfer curve of one range, from dark to `levels` of its full scale."""
    if count < 2 or len(levels) < 3:
        raise ModelError("the photon transfer needs at least two frames a level and three levels")
    rng = np.random.default_rng(seed)
    electrons = np.asarray(levels, float) * channel.integrator.full_scale(rank)
    means, variances = [], []
    for mean_electrons in electrons:
        sizes = [min(chunk, count - start) for start in range(0, count, chunk)]
        mean, variance = moments(frames(channel, rank, mean_electrons, size, read_sigma, rng) for size in sizes)
        means.append(mean)
        variances.append(variance)
    return Curve(electrons, np.array(means), np.array(variances), count)


def moments(parts):
    """Mean and unbiased variance of samples that arrive in parts, combined by each part's mean and squared deviations."""
    total, mean, squares = 0, 0.0, 0.0
    for part in parts:
        size = len(part)
        part_mean = float(np.mean(part))
        delta = part_mean - mean
        squares += float(np.sum((part - part_mean) ** 2)) + delta ** 2 * total * size / (total + size)
        mean += delta * size / (total + size)
        total += size
    if total < 2:
        raise ModelError("fewer than two samples for a variance")
    return mean, squares / (total - 1)


# ---------------------------------------------------------------- fit
def fit_gain(curve):
    """Conversion gain (V/e) as the slope of variance against mean, weighted by each variance's standard error."""
    means, variances = curve.means, curve.variances
    if not np.all(np.isfinite(means)) or not np.all(np.isfinite(variances)) or np.any(variances <= 0):
        raise ModelError("the transfer curve holds a variance that is not a positive number")
    # The weights come from a first unweighted line, since weights taken from
    # the measured variances would favour the levels that happened to fall low.
    line = np.polyval(np.polyfit(means, variances, 1), means)
    if np.any(line <= 0):
        raise ModelError("the transfer curve's line is not positive at every level")
    spread = line * math.sqrt(2 / (curve.frames - 1))
    (gain, variance), covariance = curve_fit(lambda mean, slope, offset: slope * mean + offset, means, variances,
                                             p0=np.polyfit(means, variances, 1), sigma=spread, absolute_sigma=True)
    if not gain > 0:
        raise ModelError("the variance does not grow with the mean")
    return Fit(gain=float(gain), variance=float(variance),
               sigma=float(math.sqrt(covariance[0, 0])), variance_sigma=float(math.sqrt(covariance[1, 1])))

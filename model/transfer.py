# ============================================================================
# transfer.py             gain, offset and ramp shape of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

ELECTRON = 1.602176634e-19
VREF     = 1.1
RANGES   = {1: 50e-15, 2: 150e-15, 3: 350e-15, 4: 450e-15}

# VINT's linear span, and the slope window below the reset level
SPAN   = 0.8
TOP    = 0.05
BOTTOM = 0.75


class ModelError(Exception):
    pass


def finite(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number")
    return value


# ---------------------------------------------------------------- ramp shape
@dataclass(frozen=True)
class RampShape:
    """Swing s of VINT below its start level against the small-signal swing x = G Q.

    s = x + k2 x^2 + k3 x^3, with k2 in 1/V and k3 in 1/V^2.
    """

    k2: float = 0.0
    k3: float = 0.0

    def swing(self, x):
        return x + self.k2 * x ** 2 + self.k3 * x ** 3

    def slope(self, x):
        return 1 + 2 * self.k2 * x + 3 * self.k3 * x ** 2

    def inverse(self, swing):
        """Small-signal swing x that gives this swing."""
        target = np.asarray(swing, float)
        x = target.copy()
        for _ in range(30):
            x = x - (self.swing(x) - target) / self.slope(x)
        if not np.all(np.isfinite(x)) or np.max(np.abs(self.swing(x) - target)) > 1e-12:
            raise ModelError(f"the ramp shape k2 = {self.k2:.4g}, k3 = {self.k3:.4g} does not reach its swing")
        return x

    def inl_pct(self, span=SPAN, points=2001):
        """Largest deviation from the endpoint line over `span` volts of swing, as % of span."""
        x = np.linspace(0, float(self.inverse(span)), points)
        chord = span * x / x[-1]
        return float(np.max(np.abs(self.swing(x) - chord)) / span * 100)


def fit_ramp_shape(charge, vint):
    """Cubic of VINT against integrated charge, turned into the swing form of RampShape."""
    charge, vint = np.asarray(charge, float), np.asarray(vint, float)
    if len(charge) < 20 or not np.all(np.isfinite(charge)) or not np.all(np.isfinite(vint)):
        raise ModelError("the ramp holds fewer than 20 finite points for its cubic")

    # fitted in fC, converted to plain coefficients c0 + c1 Q + c2 Q^2 + c3 Q^3
    c0, c1, c2, c3 = Polynomial.fit(charge * 1e15, vint, 3).convert().coef
    if c1 >= 0:
        raise ModelError("VINT does not fall as charge is integrated")
    return RampShape(k2=-c2 / c1 ** 2, k3=c3 / c1 ** 3)


# ---------------------------------------------------------------- integrator
@dataclass(frozen=True)
class Integrator:
    """VINT = start - s(G Q) while integrating, and the reset level before the switch opens.

    gain is the window slope of VINT per integrated charge at 1 nA (V/C), as
    the benches measure it; start and reset are levels in volts; all by range.
    """

    gain:  dict
    reset: dict
    start: dict
    shape: RampShape = RampShape()

    def offset(self, rank):
        return self.start[rank] - VREF

    def small_signal_gain(self, rank):
        """G: the gain whose ramp, through the shape, has the measured window slope."""
        pedestal = self.start[rank] - self.reset[rank]
        top, bottom = pedestal + TOP, pedestal + BOTTOM
        return self.gain[rank] * float(self.shape.inverse(bottom) - self.shape.inverse(top)) / (bottom - top)

    def vint(self, charge, rank):
        return self.start[rank] - self.shape.swing(self.small_signal_gain(rank) * np.asarray(charge, float))

    def full_scale(self, rank):
        """Electrons that take VINT over its span."""
        return SPAN / (self.gain[rank] * ELECTRON)


# ---------------------------------------------------------------- buffer
@dataclass(frozen=True)
class Buffer:
    """OUT = offset + gain VINT."""

    gain:   float
    offset: float

    def out(self, vint):
        return self.offset + self.gain * np.asarray(vint, float)


def fit_buffer(vin, vout, low, high):
    """Straight line of OUT against the buffer's input between `low` and `high` volts."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    inside = (vin >= low) & (vin <= high)
    if inside.sum() < 20 or not np.all(np.isfinite(vout[inside])):
        raise ModelError(f"fewer than 20 finite points of the buffer between {low} and {high} V")
    offset, gain = Polynomial.fit(vin[inside], vout[inside], 1).convert().coef
    if gain <= 0:
        raise ModelError("the buffer's output does not follow its input")
    return Buffer(gain=float(gain), offset=float(offset))


# ---------------------------------------------------------------- channel
@dataclass(frozen=True)
class Channel:
    integrator: Integrator
    buffer:     Buffer

    def out_of_charge(self, charge, rank):
        return self.buffer.out(self.integrator.vint(charge, rank))

    def out(self, time, current, rank, release):
        """OUT(t) of a frame whose reset switch opens at `release`, for a constant detector current."""
        time = np.asarray(time, float)
        charge = current * np.clip(time - release, 0, None)
        vint = np.where(time < release, self.integrator.reset[rank], self.integrator.vint(charge, rank))
        return self.buffer.out(vint)

    def reset_level(self, rank):
        return float(self.buffer.out(self.integrator.reset[rank]))

    def ramp_gain(self, rank):
        """Volts at OUT per electron, from the window slopes of the two blocks."""
        return self.buffer.gain * self.integrator.gain[rank] * ELECTRON

    def slope(self, current, rank, top=TOP, bottom=BOTTOM):
        """OUT's slope (V/s) between top and bottom volts below its reset level."""
        integrator, gain = self.integrator, self.buffer.gain
        pedestal = integrator.start[rank] - integrator.reset[rank]
        first = integrator.shape.inverse(pedestal + top / gain)
        last = integrator.shape.inverse(pedestal + bottom / gain)
        return (bottom - top) * current * integrator.small_signal_gain(rank) / float(last - first)

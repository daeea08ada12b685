"""Preamplifier: a differential pair whose output is tanh-limited and shifted by the fail-safe offset,
through its load's pole and the pair's gate-drain feedthrough, a zero in the right half plane:

    OP - ON = (1 - s tau_zero) / (1 + s tau) swing tanh(gain (x - shift) / swing)

Shift, gain and output common mode follow the input common mode."""

from dataclasses import dataclass

import numpy as np

from model.linear import rational


def through(points, values, x):
    """The polynomial through every fit point (a parabola through three), at x."""
    points, values = np.asarray(points, float), np.asarray(values, float)
    coefficients = np.polyfit(points - points.mean(), values, len(points) - 1)
    return float(np.polyval(coefficients, x - points.mean()))


@dataclass(frozen=True)
class Preamp:
    vic: tuple        # input common modes of the fit points, V
    shift: tuple      # input where OP = ON, V (negative: the fail-safe shift)
    gain: tuple       # d(OP - ON) / d(XP - XN) there
    out_cm: tuple     # (OP + ON) / 2 there, V
    swing: float      # largest |OP - ON|, V
    tau: float        # output pole, s
    tau_zero: float   # feedthrough zero, s

    def at(self, vic):
        """(shift, gain, output common mode) at input common mode vic."""
        return tuple(through(self.vic, values, vic) for values in (self.shift, self.gain, self.out_cm))

    def static(self, x, vic):
        """OP - ON = swing tanh(gain (x - shift) / swing)."""
        shift, gain, _ = self.at(vic)
        return self.swing * np.tanh(gain * (np.asarray(x) - shift) / self.swing)

    def respond(self, x, vic, dt):
        """OP - ON for the input x sampled every dt, starting settled."""
        return rational(self.static(x, vic), (-self.tau_zero,), (self.tau,), dt)

    def inverse(self, od, vic):
        """The input x at which OP - ON = od."""
        shift, gain, _ = self.at(vic)
        return shift + self.swing / gain * np.arctanh(od / self.swing)

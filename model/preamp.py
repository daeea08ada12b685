"""Preamplifier: a differential pair whose output is tanh-limited and shifted by the fail-safe offset,
through its load's pole and the pair's gate-drain feedthrough, a zero in the right half plane:

    OP - ON = (1 - s tau_zero) / (1 + s tau) swing tanh(gain (x - shift) / swing)

The channel's output state CO switches the offset pair's m, so shift, gain and output common mode
each have two values: CO low, waiting for a rise, and CO high, waiting for a fall, whose shift is the
more negative one. The switched width shift_low - shift_high is the hysteresis at the preamplifier's
input. Each follows the input common mode."""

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
    vic: tuple            # input common modes of the fit points, V
    shift_low: tuple      # input where OP = ON with CO low, V (negative: the fail-safe shift)
    shift_high: tuple     # and with CO high, more negative
    gain_low: tuple       # d(OP - ON) / d(XP - XN) there, CO low
    gain_high: tuple
    out_cm_low: tuple     # (OP + ON) / 2 there, V, CO low
    out_cm_high: tuple
    swing: float          # largest |OP - ON|, V
    tau: float            # output pole, s
    tau_zero: float       # feedthrough zero, s

    def __post_init__(self):
        if not all(h < low for h, low in zip(self.shift_high, self.shift_low)):
            raise ValueError("the preamplifier's shift with CO high must lie below its shift with CO low")

    def at(self, vic, high):
        """(shift, gain, output common mode) at input common mode vic, in the state CO high or low."""
        values = (self.shift_high, self.gain_high, self.out_cm_high) if high else \
            (self.shift_low, self.gain_low, self.out_cm_low)
        return tuple(through(self.vic, v, vic) for v in values)

    def width(self, vic):
        """The switched width shift_low - shift_high at the preamplifier's input, V."""
        return self.at(vic, False)[0] - self.at(vic, True)[0]

    def static(self, x, vic, high):
        """OP - ON = swing tanh(gain (x - shift) / swing) in the state given."""
        shift, gain, _ = self.at(vic, high)
        return self.swing * np.tanh(gain * (np.asarray(x) - shift) / self.swing)

    def respond(self, x, vic, dt, high):
        """OP - ON for the input x sampled every dt, starting settled, in the state given."""
        return rational(self.static(x, vic, high), (-self.tau_zero,), (self.tau,), dt)

    def inverse(self, od, vic, high):
        """The input x at which OP - ON = od in the state given."""
        shift, gain, _ = self.at(vic, high)
        return shift + self.swing / gain * np.arctanh(od / self.swing)

"""Linear filters of the model on evenly sampled records, each starting settled at its first sample."""

import numpy as np
from scipy import signal


def one_pole(x, tau, dt):
    """x through 1 / (1 + s tau), sampled every dt."""
    a = np.exp(-dt / tau)
    y, _ = signal.lfilter([1 - a], [1, -a], x, zi=[a * x[0]])
    return y


def rational(x, num, den, dt):
    """x through (1 + b1 s + b2 s^2 ...) / (1 + a1 s + a2 s^2 ...), num = (b1, b2 ...) and
    den = (a1, a2 ...), with x taken as piecewise linear between samples dt apart."""
    num, den = np.trim_zeros(np.asarray(num, float), "b"), np.trim_zeros(np.asarray(den, float), "b")
    if len(num) > len(den):
        raise ValueError("more zeros than poles")
    if not len(den):
        return np.array(x, float)
    top = np.array([*reversed(num), 1.0])
    bottom = np.array([*reversed(den), 1.0])
    if np.any(np.roots(bottom).real >= 0):
        raise ValueError("a pole in the right half plane")
    b, a, _ = signal.cont2discrete((top, bottom), dt, method="foh")
    b = np.ravel(b)
    x = np.asarray(x, float)
    y, _ = signal.lfilter(b, a, x, zi=signal.lfilter_zi(b, a) * x[0])
    return y

"""Input-referred noise at the bus, an estimate from .noise, drawn from a seeded generator and shaped
by the preamplifier's pole."""

from dataclasses import dataclass

import numpy as np
from scipy import signal


@dataclass(frozen=True)
class Noise:
    bus_rms: float    # V rms at the bus over the front end's band
    tau: float        # band of the draws, s

    def draws(self, count, dt, seed):
        """count samples dt apart: white draws through one pole exp(-dt/tau), scaled so that the
        stationary rms is bus_rms, and started in the stationary state."""
        a = np.exp(-dt / self.tau)
        white = np.random.default_rng(seed).standard_normal(count)
        white *= self.bus_rms * np.sqrt((1 + a) / (1 - a))
        shaped, _ = signal.lfilter([1 - a], [1, -a], white, zi=[a * self.bus_rms * np.random.default_rng(seed + 1).standard_normal()])
        return shaped

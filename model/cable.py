"""The driver, 4 m of cat5e and the 120 ohm end, in differential mode, as the benches' ladder of
sections: series loop L and R, then the pair's C. The model solves it as a linear state space."""

from dataclasses import dataclass

import numpy as np
from scipy import signal


@dataclass(frozen=True)
class Line:
    length: float = 4.0          # m
    sections: int = 20
    r_loop: float = 0.19         # ohm/m
    l_loop: float = 0.52e-6      # H/m
    c_pair: float = 52e-12       # F/m
    r_source: float = 2 * 27.0   # driver, both sides
    c_source: float = 0.5e-12    # 1 pF from each driver pin to ground
    r_end: float = 120.0         # termination at the pins
    r_receiver: float = 36e3     # the receiver's two dividers to VM

    @property
    def z0(self):
        return np.sqrt(self.l_loop / self.c_pair)

    @property
    def delay(self):
        return self.length * np.sqrt(self.l_loop * self.c_pair)

    @property
    def r_load(self):
        return 1.0 / (1.0 / self.r_end + 1.0 / self.r_receiver)

    @property
    def dc_gain(self):
        """Pins over the driver's open-circuit voltage at DC."""
        return self.r_load / (self.r_source + self.r_loop * self.length + self.r_load)

    def state_space(self):
        """States: the driver node, then each section's current and output voltage.
        u is the driver's differential open-circuit voltage, y the voltage across the pins."""
        n = self.sections
        l = self.l_loop * self.length / n
        r = self.r_loop * self.length / n
        c = self.c_pair * self.length / n
        size = 1 + 2 * n
        a = np.zeros((size, size))
        b = np.zeros((size, 1))
        a[0, 0] = -1.0 / (self.r_source * self.c_source)
        b[0, 0] = 1.0 / (self.r_source * self.c_source)
        a[0, 1] = -1.0 / self.c_source
        for k in range(n):
            current, node = 1 + 2 * k, 2 + 2 * k
            previous = 0 if k == 0 else node - 2
            # L di/dt = v(k-1) - v(k) - R i
            a[current, previous] = 1.0 / l
            a[current, node] = -1.0 / l
            a[current, current] = -r / l
            # C dv/dt = i(k) - i(k+1), and the load at the far end
            a[node, current] = 1.0 / c
            if k + 1 < n:
                a[node, current + 2] = -1.0 / c
            else:
                a[node, node] = -1.0 / (self.r_load * c)
        out = np.zeros((1, size))
        out[0, -1] = 1.0
        return a, b, out

    def impulse(self, dt, span):
        """Response at the pins to a piecewise-linear input sampled every dt (first-order hold),
        as a sequence h such that y = h * u."""
        a, b, c = self.state_space()
        ad, bd, cd, dd, _ = signal.cont2discrete((a, b, c, np.zeros((1, 1))), dt, method="foh")
        count = int(round(span / dt))
        h = np.empty(count)
        h[0] = dd[0, 0]
        x = bd[:, 0].copy()
        for n in range(1, count):
            h[n] = cd[0] @ x
            x = ad @ x
        return h

    def response(self, u, dt, span=3e-6):
        """Pins for the input samples u, every dt, from rest."""
        return signal.oaconvolve(u, self.impulse(dt, span))[:len(u)]


@dataclass(frozen=True)
class Driver:
    edge: float = 5e-9     # 0 to 100 %, linear
    rate: float = 10e6

    def waveform(self, bits, amplitude, dt, start=0.0, idle=1, tail=0.0):
        """Open-circuit differential drive: +amplitude for a 1, -amplitude for a 0, idling at `idle`
        before the first bit, each change a linear edge at the start of its bit."""
        ui = 1.0 / self.rate
        stop = start + len(bits) * ui + tail
        t = np.arange(int(np.ceil(stop / dt)) + 1) * dt
        times = [0.0]
        values = [2 * idle - 1]
        previous = idle
        for index, bit in enumerate(bits):
            if bit != previous:
                edge_at = start + index * ui
                times += [edge_at, edge_at + self.edge]
                values += [2 * previous - 1, 2 * bit - 1]
                previous = bit
        times.append(t[-1] + dt)
        values.append(2 * previous - 1)
        return t, amplitude * np.interp(t, times, values)

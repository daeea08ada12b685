"""Comparator with the gain stage ahead of it, both referred to u = OP - ON at the preamplifier's output.
The gain stage limits and lags:

    w = limit tanh(u / limit) / (1 + s tau)

The trip points, set by the comparator's cross-coupled loads, are levels of u, so w meets them at
limit tanh(trip / limit). Once w passes the trip point ahead, the decision takes a charge q from an
overdrive current that grows as (w - trip + vc), so a step of w decides after t0 + q / (overdrive + vc).
While CO is low the comparator reads u with the preamplifier's shift for CO low and waits to rise;
while CO is high it reads u with the shift for CO high and waits to fall.
"""

from dataclasses import dataclass

import numpy as np

from model.linear import one_pole


@dataclass(frozen=True)
class Comp:
    cm: tuple          # input common modes of the fit points, V
    rise: tuple        # OP - ON at which CO rises, read by the production test's ramp, V
    fall: tuple        # OP - ON at which CO falls, V
    limit: float       # the gain stage's output limit, referred to OP - ON, V
    tau: float         # the gain stage's pole, s
    t0_rise: float     # delay at large overdrive, to CO at VCC/2, s
    q_rise: float      # V s
    vc_rise: float     # V
    t0_fall: float
    q_fall: float
    vc_fall: float

    def trips(self, cm):
        """(rise, fall) at input common mode cm: a least-squares line through the fit points, which
        may lie only millivolts apart."""
        cms = np.asarray(self.cm, float)
        out = []
        for values in (self.rise, self.fall):
            if np.ptp(cms) < 1e-6:
                out.append(float(np.mean(values)))
            else:
                slope, offset = np.polyfit(cms - cms.mean(), values, 1)
                out.append(float(offset + slope * (cm - cms.mean())))
        if out[0] <= out[1]:
            raise ValueError("the comparator's rising trip lies at or below its falling trip")
        return tuple(out)

    def hysteresis(self, cm):
        rise, fall = self.trips(cm)
        return rise - fall

    def stage(self, u, dt):
        """w for u sampled every dt, starting settled."""
        return one_pole(self.limit * np.tanh(np.asarray(u) / self.limit), self.tau, dt)

    def step_delay(self, overdrive, rising):
        """Delay of the decision from a step of w that ends `overdrive` beyond the trip point."""
        if rising:
            return self.t0_rise + self.q_rise / (overdrive + self.vc_rise)
        return self.t0_fall + self.q_fall / (overdrive + self.vc_fall)

    def decide(self, t, u, cm, high):
        """CO edges for u(t) on an even grid, starting high or low: once w passes the trip point
        ahead, the charge integral of (overdrive + vc) / q runs, restarts if w falls back, and the
        decision at 1 is followed by t0. u and cm are one record and one common mode, or pairs
        (CO low, CO high): the wait for a rise reads the first, the wait for a fall the second, so
        the state read switches with each decision. Returns [(instant, +1 rising or -1 falling)]."""
        dt = t[1] - t[0]
        records = u if isinstance(u, tuple) else (u, u)
        cms = cm if isinstance(cm, tuple) else (cm, cm)
        rise = self.limit * np.tanh(self.trips(cms[0])[0] / self.limit)
        fall = self.limit * np.tanh(self.trips(cms[1])[1] / self.limit)
        law = {1: (rise, self.q_rise, self.vc_rise, self.t0_rise), -1: (fall, self.q_fall, self.vc_fall, self.t0_fall)}
        w = {1: self.stage(records[0], dt)}
        w[-1] = w[1] if records[1] is records[0] else self.stage(records[1], dt)
        od = {sense: sense * (w[sense] - law[sense][0]) for sense in law}
        past = {sense: np.flatnonzero(od[sense] > 0) for sense in law}
        short = {sense: np.flatnonzero(od[sense] <= 0) for sense in law}
        edges = []
        i = 0
        while True:
            sense = -1 if high else 1
            _, q, vc, t0 = law[sense]
            over = od[sense]
            n = np.searchsorted(past[sense], i)
            if n == len(past[sense]):
                return edges
            j = past[sense][n]
            m = np.searchsorted(short[sense], j)
            run_end = short[sense][m] if m < len(short[sense]) else len(over)
            # trapezoids from the crossing, the first one from where w met the trip point; a record
            # already past it where the wait begins starts at that sample
            lead = over[j] / (over[j] - over[j - 1]) if j > 0 and over[j - 1] <= 0 else 1.0
            steps = np.empty(run_end - j)
            steps[0] = lead * (0.5 * over[j] + vc)
            steps[1:] = 0.5 * (over[j:run_end - 1] + over[j + 1:run_end]) + vc
            charge = np.cumsum(steps * dt) / q
            done = int(np.searchsorted(charge, 1.0))
            if done == len(charge):
                i = run_end
                continue
            if done:
                before = charge[done - 1]
                instant = t[j + done] - dt + dt * (1.0 - before) / (charge[done] - before)
            else:
                instant = t[j] - lead * dt * (1.0 - 1.0 / charge[0])
            edges.append((instant + t0, sense))
            high = not high
            i = j + done + 1

"""Comparator: trip points set by its cross-coupled loads, and a decision that takes a charge q from
an overdrive current that grows as (overdrive + vc), so a step decides after t0 + q / (overdrive + vc)."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Comp:
    cm: tuple          # input common modes of the fit points, V
    rise: tuple        # OP - ON at which CO rises, read by the production test's ramp, V
    fall: tuple        # OP - ON at which CO falls, V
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

    def step_delay(self, overdrive, rising):
        """Delay from a step that ends `overdrive` beyond the trip point."""
        if rising:
            return self.t0_rise + self.q_rise / (overdrive + self.vc_rise)
        return self.t0_fall + self.q_fall / (overdrive + self.vc_fall)

    def decide(self, t, u, cm, high):
        """CO edges for the input u(t), starting high or low: once u passes the trip point ahead,
        the charge integral of (overdrive + vc) / q runs, restarts if u falls back, and the decision
        at 1 is followed by t0. Returns [(instant, +1 rising or -1 falling)]."""
        rise, fall = self.trips(cm)
        dt = t[1] - t[0]
        past = {1: np.flatnonzero(u > rise), -1: np.flatnonzero(u < fall)}
        short = {1: np.flatnonzero(u <= rise), -1: np.flatnonzero(u >= fall)}
        law = {1: (rise, self.q_rise, self.vc_rise, self.t0_rise), -1: (fall, self.q_fall, self.vc_fall, self.t0_fall)}
        edges = []
        i = 0
        while True:
            sense = -1 if high else 1
            trip, q, vc, t0 = law[sense]
            n = np.searchsorted(past[sense], i)
            if n == len(past[sense]):
                return edges
            j = past[sense][n]
            m = np.searchsorted(short[sense], j)
            run_end = short[sense][m] if m < len(short[sense]) else len(u)
            charge = np.cumsum((sense * (u[j:run_end] - trip) + vc) * dt) / q
            done = int(np.searchsorted(charge, 1.0))
            if done == len(charge):
                i = run_end
                continue
            before = charge[done - 1] if done else 0.0
            instant = t[j + done] - dt + dt * (1.0 - before) / (charge[done] - before)
            edges.append((instant + t0, sense))
            high = not high
            i = j + done + 1

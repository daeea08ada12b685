"""The receive channel: pins -> attenuator -> preamplifier -> gain stage and comparator -> buffer -> RO.
The output state CO switches the preamplifier's shift, so each edge is decided in the state that
the last one left. Near the shift, where the preamplifier is linear,

    VIT+ = (shift_low + trip_rise / gain_low) / k,   VIT- = (shift_high + trip_fall / gain_high) / k

that is, the centre (shift_low + shift_high) / 2k plus and less half the switched width
(shift_low - shift_high) / k, each moved out by the comparator's own trip point referred to the bus."""

from dataclasses import dataclass

from model.atten import Atten
from model.comp import Comp
from model.noise import Noise
from model.obuf import Obuf
from model.preamp import Preamp


@dataclass(frozen=True)
class Channel:
    atten: Atten
    preamp: Preamp
    comp: Comp
    obuf: Obuf
    noise: Noise

    def trip_points(self, vcm):
        """(VIT+, VIT-) at the bus: the preamplifier input that puts OP - ON on the comparator's
        rising trip point with CO low, and on its falling one with CO high, over k."""
        vic = self.atten.vic(vcm)
        rise = self.comp.trips(self.preamp.at(vic, False)[2])[0]
        fall = self.comp.trips(self.preamp.at(vic, True)[2])[1]
        return (float(self.preamp.inverse(rise, vic, False) / self.atten.k),
                float(self.preamp.inverse(fall, vic, True) / self.atten.k))

    def widths(self, vcm):
        """(switched, comparator's own) parts of VIT+ - VIT- at the bus, V."""
        rise, fall = self.trip_points(vcm)
        switched = self.preamp.width(self.atten.vic(vcm)) / self.atten.k
        return switched, rise - fall - switched

    def receive(self, t, pins, vcm, high=True, noise=None):
        """RO edges [(instant, +1 or -1)] for the differential pin voltage sampled on the even grid
        t, with the noise samples at the bus added where given. The preamplifier's output is taken
        in both states and the comparator reads the one of its own state, so the shift switches at
        the decision."""
        dt = t[1] - t[0]
        bus = pins if noise is None else pins + noise
        vic = self.atten.vic(vcm)
        x = self.atten.divide(bus, dt)
        u = tuple(self.preamp.respond(x, vic, dt, state) for state in (False, True))
        cm = tuple(self.preamp.at(vic, state)[2] for state in (False, True))
        edges = self.comp.decide(t, u, cm, high)
        return [(instant + (self.obuf.delay_rise if sense > 0 else self.obuf.delay_fall), sense)
                for instant, sense in edges]

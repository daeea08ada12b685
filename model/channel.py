"""The receive channel: pins -> attenuator -> preamplifier -> gain stage and comparator -> buffer -> RO."""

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
        """(VIT+, VIT-) at the bus: the preamplifier input that puts OP - ON on each comparator
        trip point, over k."""
        vic = self.atten.vic(vcm)
        cm = self.preamp.at(vic)[2]
        rise, fall = self.comp.trips(cm)
        return tuple(float(self.preamp.inverse(u, vic) / self.atten.k) for u in (rise, fall))

    def receive(self, t, pins, vcm, high=True, noise=None):
        """RO edges [(instant, +1 or -1)] for the differential pin voltage sampled on the even grid
        t, with the noise samples at the bus added where given."""
        dt = t[1] - t[0]
        bus = pins if noise is None else pins + noise
        vic = self.atten.vic(vcm)
        x = self.atten.divide(bus, dt)
        u = self.preamp.respond(x, vic, dt)
        cm = self.preamp.at(vic)[2]
        edges = self.comp.decide(t, u, cm, high)
        return [(instant + (self.obuf.delay_rise if sense > 0 else self.obuf.delay_fall), sense)
                for instant, sense in edges]

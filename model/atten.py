"""Attenuator: each pin divides by k towards VM, and VM moves with the bus current that it carries.
The compensated divider keeps a residual lag and lead:

    XP - XN = k (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) (A - B)
"""

from dataclasses import dataclass

import numpy as np

from model.linear import rational


@dataclass(frozen=True)
class Atten:
    k: float          # (XP - XN) / (A - B)
    r_in: float       # pin to VM, ohm
    vm0: float        # VM with no bus current, V
    r_source: float   # VM's output resistance while the bus draws current from it, ohm
    r_sink: float     # and while the bus pushes current into it, ohm
    num: tuple        # b1, b2 of the numerator, s and s^2
    den: tuple        # a1, a2 of the denominator, s and s^2

    def vm(self, vcm):
        """VM = vm0 + r i, with i = 2 (vcm - VM) / r_in flowing from the bus into VM."""
        r = self.r_sink if vcm > self.vm0 else self.r_source
        g = 2 * r / self.r_in
        return (self.vm0 + g * vcm) / (1 + g)

    def vic(self, vcm):
        """Input common mode of the preamplifier: XP = VM + k (A - VM)."""
        vm = self.vm(vcm)
        return vm + self.k * (vcm - vm)

    def divide(self, bus, dt):
        """XP - XN for the differential pin voltage sampled every dt, starting settled."""
        return self.k * rational(bus, self.num, self.den, dt)

    @classmethod
    def fit(cls, vcms, k, vic, vm, ibus, num, den):
        """k from the divider's slope; r_in from the pins' current; vm0 and both output resistances by
        least squares on VM = vm0 + r i, with r by the sign of i."""
        vcms, vm, ibus = (np.asarray(v, float) for v in (vcms, vm, ibus))
        if np.sum(ibus < 0) < 1 or np.sum(ibus > 0) < 1 or len(ibus) < 3:
            raise ValueError("VM needs bus current of both signs at three common modes or more")
        rows = np.column_stack([np.ones_like(ibus), np.minimum(ibus, 0), np.maximum(ibus, 0)])
        (vm0, r_source, r_sink), *_ = np.linalg.lstsq(rows, vm, rcond=None)
        r_in = float(np.mean(2 * (vcms - vm) / ibus))
        return cls(k=float(np.mean(k)), r_in=r_in, vm0=float(vm0), r_source=float(r_source),
                   r_sink=float(r_sink), num=tuple(map(float, num)), den=tuple(map(float, den)))

"""Attenuator: each pin divides by k towards VM, and VM moves with the bus current that it carries."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Atten:
    k: float          # (XP - XN) / (A - B)
    r_in: float       # pin to VM, ohm
    vm0: float        # VM with no bus current, V
    r_source: float   # VM's output resistance while the bus draws current from it, ohm
    r_sink: float     # and while the bus pushes current into it, ohm
    tau: float        # divider node time constant, s

    def vm(self, vcm):
        """VM = vm0 + r i, with i = 2 (vcm - VM) / r_in flowing from the bus into VM."""
        r = self.r_sink if vcm > self.vm0 else self.r_source
        g = 2 * r / self.r_in
        return (self.vm0 + g * vcm) / (1 + g)

    def vic(self, vcm):
        """Input common mode of the preamplifier: XP = VM + k (A - VM)."""
        vm = self.vm(vcm)
        return vm + self.k * (vcm - vm)

    @classmethod
    def fit(cls, vcms, k, vic, vm, ibus, tau):
        """k from the divider's slope; r_in from the pins' current; vm0 and both output resistances by
        least squares on VM = vm0 + r i, with r by the sign of i."""
        vcms, vm, ibus = (np.asarray(v, float) for v in (vcms, vm, ibus))
        if np.sum(ibus < 0) < 1 or np.sum(ibus > 0) < 1 or len(ibus) < 3:
            raise ValueError("VM needs bus current of both signs at three common modes or more")
        rows = np.column_stack([np.ones_like(ibus), np.minimum(ibus, 0), np.maximum(ibus, 0)])
        (vm0, r_source, r_sink), *_ = np.linalg.lstsq(rows, vm, rcond=None)
        r_in = float(np.mean(2 * (vcms - vm) / ibus))
        return cls(k=float(np.mean(k)), r_in=r_in, vm0=float(vm0), r_source=float(r_source),
                   r_sink=float(r_sink), tau=float(tau))

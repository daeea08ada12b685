"""Output buffer: a fixed delay for each edge into 15 pF."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Obuf:
    delay_rise: float   # CO rising to RO rising, at VCC/2, s
    delay_fall: float

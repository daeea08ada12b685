"""Post step of the switching bench: worst delays, pulse skew and pulse-width distortion from the record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (differential, output, supply) = measure.read_wrdata(folder / "switching.dat", 3)
    threshold = 0.5 * supply[-1]
    rising, falling = measure.edge_delays(time, differential, output, threshold)
    if not rising or not falling:
        raise measure.RecordError("the record needs edges of both senses")
    print(f"tplh_ns = {max(delay for _, delay in rising) * 1e9:.4g}")
    print(f"tphl_ns = {max(delay for _, delay in falling) * 1e9:.4g}")
    print(f"skew_ns = {max(measure.pulse_skews(rising, falling)) * 1e9:.4g}")
    print(f"pwd_ns = {max(measure.pulse_width_distortions(rising, falling)) * 1e9:.4g}")


if __name__ == "__main__":
    measure.run_step(main, "delays")

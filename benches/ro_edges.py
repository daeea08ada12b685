"""Post step of the power-up and wake benches: RO of each receiver against half its supply, from
the start instant on. The record holds VCC, then one RO a receiver, in the order of the arguments;
each argument names the receiver's load (up to VCC, dn to GND) and the level RO must end at."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

LOADS = {"up-high": (True, True), "dn-high": (False, True), "up-low": (True, False), "dn-low": (False, False)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--start", type=float, default=0.0, help="first instant read, s")
    parser.add_argument("receivers", nargs="+", choices=sorted(LOADS))
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, signals = measure.read_wrdata(folder / options.record, 1 + len(options.receivers))
    supply = signals[0]
    errors = 0
    for output, receiver in zip(signals[1:], options.receivers):
        load_to_supply, ending_high = LOADS[receiver]
        errors += measure.level_errors(time, output, supply, options.start, ending_high, load_to_supply)
    print(f"ro_edge_errors = {errors}")


if __name__ == "__main__":
    measure.run_step(main, "ro_edges")

"""Post step of the link bench: samples RO in each bit and in the idle bus after release."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import pattern


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rate = float(os.environ.get("SIGNOFF_RATE", "1e7"))
    record = pattern.Record(pattern.LINK_BITS, rate)
    time, (output, supply) = measure.read_wrdata(folder / "link.dat", 2)
    data, idle = record.sample_times()
    errors = measure.bit_errors(time, output, supply, data + idle, record.expected())
    print(f"bit_errors = {errors}")
    print(f"bits = {len(data) + len(idle)}")


if __name__ == "__main__":
    measure.run_step(main, "bit_errors")

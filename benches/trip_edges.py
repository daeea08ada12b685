"""Post step of the trip bench: RO edges over the whole differential ramp, chatter included."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (output, supply, differential) = measure.read_wrdata(folder / "trip.dat", 3)
    edges = measure.edges_while_moving(time, output, 0.5 * supply[-1], differential)
    print(f"ro_edges = {len(edges)}")


if __name__ == "__main__":
    measure.run_step(main, "trip_edges")

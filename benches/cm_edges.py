"""Post step of the common-mode step bench: RO must hold the level that the steady input sets, and
the comparator's input (GP - GN) its sign. The margin is read from zero, so the comparator's own
hysteresis is not counted: it is conservative by half that width."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (supply, steady, output, comparator) = measure.read_wrdata(folder / "cm_step.dat", 4)
    if steady[0] == 0:
        raise measure.RecordError("the steady input is zero, so no level is expected")
    high = steady[0] > 0
    print(f"ro_edge_errors = {measure.held_level_errors(time, output, supply, high)}")
    print(f"margin_mv = {1000 * measure.hold_margin(comparator, high):.4g}")


if __name__ == "__main__":
    measure.run_step(main, "cm_edges")

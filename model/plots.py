"""Eye diagrams from a run of the model bench, drawn again from its params.json with the seed that
its model.json names. The delay against overdrive is drawn by doc/datasheet.py from every corner.

    python3 model/plots.py RUN_FOLDER OUT_FOLDER
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import bench, params  # noqa: E402
from model.cable import Line  # noqa: E402


def eye_png(model, about, name, level, seed, path):
    line = Line()
    figures, (t, pins, _, arrival) = bench.eye_record(model, line, level, seed)
    ui = 1e-7
    keep = t > arrival
    phase = np.mod((t[keep] - arrival) / ui + 0.5, 2.0) - 0.5
    span = 1.15 * level
    counts, xs, ys = np.histogram2d(phase, pins[keep] * 1e3, bins=(240, 200),
                                    range=((-0.5, 1.5), (-span * 1e3, span * 1e3)))
    fig, ax = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    ax.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="Blues",
              extent=(xs[0], xs[-1], ys[0], ys[-1]))
    rise, fall = model.trip_points(0.0)
    for value, label in ((rise, "VIT+"), (fall, "VIT-")):
        ax.axhline(value * 1e3, color="tab:red", lw=0.7)
        ax.text(1.45, value * 1e3, label, color="tab:red", fontsize=7, ha="right", va="bottom")
    ax.set_xlabel("time (UI at 10 Mbps)")
    ax.set_ylabel("A - B at the pins (mV)")
    ax.set_title(f"model, PRBS15 at +-{level:g} V, {about['corner']}: height {figures['height_mv']:.0f} mV, "
                 f"RO width {figures['width_ui']:.2f} UI", fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "model/plots.py (make model-plots)"})
    plt.close(fig)


def main(run, out):
    run, out = Path(run), Path(out)
    model, about = params.load(run / "params.json")
    result = json.loads((run / "model.json").read_text())
    seed = int(result.get("seed", bench.SEED))
    for name, level in bench.EYE_LEVELS.items():
        eye_png(model, about, name, level, seed, out / f"eye_{name}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except (params.ParameterError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")

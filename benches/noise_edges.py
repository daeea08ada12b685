"""Post step of the noisy trip bench: RO edges over the spans where the noise is on, the first
falling through VIT- and the second rising through VIT+, and the noise's rms at the pins there.
A span that does not start and end on the two sides of its trip point fails the run, since its
window missed the trip point."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

GRID = 1e-9   # the pins sampled this often for the rms, s


def spans(time, gate):
    """(start, end) of each run where gate is above one half."""
    found, start = [], None
    for instant, level in zip(time, gate):
        if level > 0.5 and start is None:
            start = instant
        elif level <= 0.5 and start is not None:
            found.append((start, instant))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def span_edges(time, output, supply, span, falling):
    """RO's edges inside span, which must start on the side of its trip point that it leaves
    (high for a falling span) and end on the other."""
    start, end = span
    above = [level - 0.5 * rail for level, rail in zip(output, supply)]
    begins = measure.value_at(time, above, start) >= 0
    ends = measure.value_at(time, above, end) >= 0
    name = "falling" if falling else "rising"
    if begins != falling or ends == falling:
        raise measure.RecordError(f"the {name} span at {start:g} s starts {'high' if begins else 'low'} and ends "
                                  f"{'high' if ends else 'low'}: its window missed the trip point")
    return [edge for edge in measure.crossings(time, above, 0.0) if start <= edge[0] <= end]


def residual_rms(time, pins, stimulus, found, step=GRID):
    """rms of the pins less a least-squares fit a + g x stimulus, over the spans, sampled every step."""
    xs, ys = [], []
    for start, end in found:
        count = int((end - start) / step)
        if count < 2:
            raise measure.RecordError(f"the span at {start:g} s is too short")
        for n in range(count + 1):
            instant = start + n * step
            xs.append(measure.value_at(time, stimulus, instant))
            ys.append(measure.value_at(time, pins, instant))
    count = len(xs)
    mx, my = sum(xs) / count, sum(ys) / count
    sxx = sum((x - mx) ** 2 for x in xs)
    gain = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx if sxx > 0 else 0.0
    return math.sqrt(sum((y - my - gain * (x - mx)) ** 2 for x, y in zip(xs, ys)) / count)


def figures(time, output, supply, pins, stimulus, gate):
    found = spans(time, gate)
    if len(found) != 2:
        raise measure.RecordError(f"{len(found)} noisy spans, 2 expected")
    falls = span_edges(time, output, supply, found[0], falling=True)
    rises = span_edges(time, output, supply, found[1], falling=False)
    return {"ro_edges": len(falls) + len(rises), "fall_span_edges": len(falls), "rise_span_edges": len(rises),
            "pin_noise_uv_rms": residual_rms(time, pins, stimulus, found) * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, signals = measure.read_wrdata(folder / "trip_noise.dat", 5)
    for name, value in figures(time, *signals).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run_step(main, "noise_edges")

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import noise_edges  # noqa: E402

CASES = ROOT / "tests" / "cases"


def record(name):
    # 0 to 40 us every 0.1 us: RO, VCC, pins, A - B and the noise gate, on over 12 to 24 us (A - B
    # falling through -130 mV) and 28 to 40 us (rising through -100 mV); the pins carry +-1 mV
    # alternating each sample
    return measure.read_wrdata(CASES / f"trip_noise_{name}.dat", 5)


def test_spans_from_the_gate():
    time, signals = record("clean")
    found = noise_edges.spans(time, signals[4])
    assert [end for span in found for end in span] == pytest.approx([12.0e-6, 24.1e-6, 28.0e-6, 40.0e-6])
    assert noise_edges.spans([0, 1, 2, 3], [1, 1, 0, 0]) == [(0, 2)]


def test_one_fall_and_one_rise():
    time, signals = record("clean")
    found = noise_edges.figures(time, *signals)
    assert (found["ro_edges"], found["fall_span_edges"], found["rise_span_edges"]) == (2, 1, 1)


def test_chatter_counts_every_edge():
    time, signals = record("chatter")
    found = noise_edges.figures(time, *signals)
    assert (found["ro_edges"], found["fall_span_edges"], found["rise_span_edges"]) == (4, 3, 1)


def test_noise_rms_known_answer():
    time, signals = record("clean")
    ro, vcc, pins, diff, gate = signals
    found = noise_edges.spans(time, gate)
    # sampled on the record's own points: +-1 mV about 0.997 (A - B)
    assert noise_edges.residual_rms(time, pins, diff, found, step=0.1e-6) == pytest.approx(1e-3, rel=0.01)
    doubled = [p + (q - 0.997 * d) for p, q, d in zip(pins, pins, diff)]
    assert noise_edges.residual_rms(time, doubled, diff, found, step=0.1e-6) == pytest.approx(2e-3, rel=0.01)
    # on the 1 ns grid the alternation is a triangle: 1 / sqrt(3) mV
    assert noise_edges.figures(time, *signals)["pin_noise_uv_rms"] == pytest.approx(1e3 / 3 ** 0.5, rel=0.01)


def test_a_window_that_missed_its_trip_point_fails():
    time, signals = record("missed")
    with pytest.raises(measure.RecordError, match="missed"):
        noise_edges.figures(time, *signals)


def test_spans_in_the_wrong_order_or_number_fail():
    time, signals = record("clean")
    ro, vcc, pins, diff, gate = signals
    # the record turned about 26 us, so the rising span comes first and starts low
    late = [t for t in time if t >= 26e-6]
    shifted = [t - 26e-6 for t in late] + [t + 14.1e-6 for t in time if t < 26e-6]
    order = [n for n, t in enumerate(time) if t >= 26e-6] + [n for n, t in enumerate(time) if t < 26e-6]
    with pytest.raises(measure.RecordError):
        noise_edges.figures(shifted, *[[s[n] for n in order] for s in signals])
    one = [g if t < 26e-6 else 0.0 for t, g in zip(time, gate)]
    with pytest.raises(measure.RecordError, match="1 noisy spans"):
        noise_edges.figures(time, ro, vcc, pins, diff, one)


def test_missing_or_garbled_record_fails():
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(CASES / "none.dat", 5)
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(CASES / "trip_noise_clean.dat", 4)
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(CASES / "wrdata_garbled.dat", 5)

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import fold  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fold_in.spice")


def lines(text):
    return [l for l in text.splitlines() if l and not l.startswith("*")]


def test_known_answer():
    text, before, after = fold.fold(open(CASE).read())
    assert (before, after) == (6, 3)
    out = lines(text)
    four = [l for l in out if l.startswith("X0 ")]
    assert four == ["X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.025 as=2.05 pd=5.41 ps=10.82 m=4 mult=4"]
    assert "X4 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.025 as=3.1 pd=5.41 ps=12.82" in out
    assert any(l.startswith("X5 D G VCC VCC sky130_fd_pr__pfet_g5v0d10v5") and "m=" not in l for l in out)
    assert "X6 D S B sky130_fd_pr__res_high_po_5p73 l=20" in out
    assert "Cw0 D B 1.5e-15" in out
    assert out[-1] == ".ends t"


def test_either_order_same_groups():
    src = open(CASE).read().splitlines()
    head, body, tail = src[:2], src[2:8], src[8:]
    text, before, after = fold.fold("\n".join(head + body[::-1] + tail))
    assert (before, after) == (6, 3)
    folded = [l for l in lines(text) if "m=4" in l]
    assert len(folded) == 1 and " D G S B " in folded[0] and "ad=1.025 as=2.05" in folded[0]


@pytest.mark.parametrize("bad, message", [
    ("w=5 l=1", "missing"),
    ("ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1 nf", "unreadable"),
    ("ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1 sa=1", "beyond"),
    ("ad=x pd=5.41 as=2.05 ps=10.82 w=5 l=1", "could not convert"),
])
def test_garbled_device_fails(bad, message):
    text = open(CASE).read().replace("ad=1.025 pd=5.41 as=2.05 ps=10.82 w=5 l=1", bad, 1)
    with pytest.raises(ValueError, match=message):
        fold.fold(text)


def test_missing_ends_and_empty_fail():
    with pytest.raises(ValueError):
        fold.fold(open(CASE).read().replace(".ends t", ""))
    with pytest.raises(ValueError):
        fold.fold(".subckt t A B\nR1 A B 1k\n.ends t\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fold.main(["fold.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

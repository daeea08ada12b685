import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PY = os.environ.get("PYTHON_EXE") or sys.executable


def call(body):
    """run body with layout/atten.py imported as a in the klayout python; body prints one json value"""
    code = "import json, sys\nsys.path.insert(0, 'layout')\nimport atten as a\n" + body
    out = subprocess.run([PY, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if out.returncode != 0:
        raise RuntimeError(out.stderr.strip().splitlines()[-1])
    return json.loads(out.stdout.strip().splitlines()[-1])


def test_script_prints_both_legs_within_a_tenth_of_an_ohm(tmp_path):
    out = subprocess.run([PY, "layout/atten.py", str(tmp_path / "atten.gds")], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    legs = dict(re.findall(r"vm strap ([ab]): ([0-9.]+) ohm", out.stdout))
    assert set(legs) == {"a", "b"}
    ra, rb = float(legs["a"]), float(legs["b"])
    assert ra > 0.5 and rb > 0.5
    assert abs(ra - rb) <= 0.1


def test_squares_and_cuts_known_answers():
    got = call("print(json.dumps([a.strap_ohms([('met1', 8.0, 1.0)]),"
               " a.strap_ohms([('met2', 4.0, 0.5), ('via1', 2), ('mcon', 3), ('li1', 1.0, 1.0)]),"
               " a.leg_ohms([(0.0, 8.0)], 0.125, 1.0),"
               " a.leg_ohms([(0.0, 0.0), (0.0, 8.0)], 0.125, 1.0),"
               " a.leg_ohms([(6.0, 0.0), (6.0, 0.0)], 0.125, 1.0)]))")
    # 8 squares of met1 are 1 ohm; 8 squares of met2, two via1s, three mcons and a square of li1;
    # a strip 8 squares out carries its whole current over them; two strips, the far one's current
    # alone on the segment, 0.5 ohm at it and 0 at the near one; two 6 ohm straps in parallel
    assert got == pytest.approx([1.0, 1.0 + 2.25 + 3.1 + 12.8, 1.0, 0.25, 3.0], abs=1e-9)


def test_garbled_or_missing_strap_fails():
    body = """
c, v = a.draw()
pos, vias, xm = v["pos"], v["vias"], v["xm"]
res = {}
vb = dict(vias)
p = next(p for p, w in enumerate(pos) if w == ("b", "x1"))
st, n, yh, yt = vb[p, "b"]
vb[p, "b"] = (st, 0, yh, yt)
try:
    a.vm_straps(pos, vb, xm)
    res["no_via"] = "passed"
except ValueError:
    res["no_via"] = "failed"
pm = list(pos)
pm[p] = None
s = a.vm_straps(pm, vias, xm)
try:
    a.balance(s["a"], s["b"])
    res["missing"] = "passed"
except AssertionError:
    res["missing"] = "failed"
vb = dict(vias)
vb[p, "b"] = (st, n, yh, yh + 3.0)
try:
    a.vm_straps(pos, vb, xm)
    res["stub_upside_down"] = "passed"
except ValueError:
    res["stub_upside_down"] = "failed"
s = a.vm_straps(pos, vias, xm + 2.0)
try:
    a.balance(s["a"], s["b"])
    res["star_off_centre"] = "passed"
except AssertionError:
    res["star_off_centre"] = "failed"
print(json.dumps(res))
"""
    assert call(body) == {k: "failed" for k in ("no_via", "missing", "stub_upside_down", "star_off_centre")}

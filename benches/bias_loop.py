"""Command bench: return ratio of the beta multiplier, loop broken at the gate of mn2."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

DECK = """bias loop return ratio
.include {header}
.include open.spice

vcc vcc 0 {vdd}
xdut vcc 0 nbias pbias 0 loopg bias_open

* dc through the inductor, ac through the capacitor
lhold nbias loopg 1e9
cinj inj loopg 1
vinj inj 0 dc 0 ac 1

* consumers as the channel loads nbias and pbias
xcomptail ct nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
vct vcc ct 0
xpreref pt pbias vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vpt pt 0 0
cwnb nbias 0 40f
cwpb pbias 0 40f

.control
op
* the comparator tail runs at 6 x the reference
let iref_ua = i(vct)*1e6/6
echo "iref_ua = $&iref_ua"
ac dec 40 10 10g
let loop = v(nbias)/v(loopg)
wrdata loop.dat mag(loop) ph(loop)
quit
.endc
.end
"""


def is_mn2(fields):
    """mn2 or any finger of it, by its nets, since an extraction renames it: drain PBIAS, source and
    body RS, and only the schematic's name xmn2 with another gate"""
    if not fields or fields[0][:1].lower() != "x" or len(fields) < 6:
        return False
    if fields[0].lower() == "xmn2":
        return True
    d, g, s, b = (f.upper() for f in fields[1:5])
    return g == "NBIAS" and {d, s} == {"PBIAS", "RS"} and b == "RS"


def open_loop(netlist):
    """The bias subcircuit as bias_open, with mn2's gate brought out on a port of its own and a copy
    of mn2 left on nbias as the gate load the break takes away."""
    match = re.search(r"^\.subckt bias (.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not match:
        raise measure.RecordError("no bias subcircuit in the netlist")
    lines = match.group(0).splitlines()
    header = lines[0].split()
    if header[2:] != ["VCC", "GND", "NBIAS", "PBIAS", "SB"]:
        raise measure.RecordError(f"bias ports are {' '.join(header[2:])}")
    body = []
    found = False
    for line in lines[1:]:
        fields = line.split()
        if is_mn2(fields):
            if fields[2].upper() != "NBIAS":
                raise measure.RecordError("the gate of mn2 is not on NBIAS")
            found = True
            body.append(" ".join([fields[0], fields[1], "LOOPG"] + fields[3:]))
            body.append(" ".join([fields[0] + "load", fields[3], "NBIAS"] + fields[3:]))
        else:
            body.append(line)
    if not found:
        raise measure.RecordError("no mn2 in the bias subcircuit")
    return "\n".join([".subckt bias_open VCC GND NBIAS PBIAS SB LOOPG"] + body) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "open.spice").write_text(open_loop(netlist))
    deck = folder / "loop.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], vdd=os.environ["SIGNOFF_VDD"]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise measure.RecordError(f"ngspice failed, see {folder / 'loop.log'}")
    iref = re.search(r"^iref_ua = (\S+)$", run.stdout, re.M)
    if not iref:
        raise measure.RecordError("no reference current in the log")
    frequency, (magnitude, _) = measure.read_wrdata(folder / "loop.dat", 2)
    gain, at = measure.peak(frequency, magnitude)
    print(f"iref_ua = {float(iref.group(1)):.4g}")
    print(f"dc_loop_gain = {magnitude[0]:.4g}")
    print(f"peak_loop_gain = {gain:.4g}")
    print(f"peak_hz = {at:.4g}")


if __name__ == "__main__":
    measure.run_step(main, "bias_loop")

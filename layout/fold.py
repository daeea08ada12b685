#!/usr/bin/env python3
"""Folds the identical parallel fingers of an extracted netlist into one instance each.

Magic writes one line a finger, so the preamplifier's tail of a hundred 0.5 um fingers is a hundred
BSIM4 instances in every channel simulation. Fingers on the same four nets with the same model and
the same w, l, ad, as, pd and ps become one instance with m = N, which ngspice simulates as N copies,
and mult = N, which the kit's models read only in the mismatch term, sigma / sqrt(w l mult), so the
folded device draws the mismatch of its whole area once. Source and drain are interchangeable, so a
finger drawn the other way round joins its group with its junctions swapped. Everything else (the
resistors, the MIMs, the wiring capacitors) is copied as it stands.

    fold.py IN.spice OUT.spice
"""
import sys

MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
KEYS = ("w", "l", "ad", "as", "pd", "ps")


def logical_lines(text):
    """Lines with SPICE '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation with no line before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, params) of a MOS line, or None for any other line."""
    t = line.split()
    if len(t) < 6 or not t[0][:1] in "Xx" or t[5] not in MOS:
        return None
    params = {}
    for item in t[6:]:
        if item.count("=") != 1:
            raise ValueError(f"unreadable parameter {item!r} in: {line}")
        k, v = item.split("=")
        params[k.lower()] = v
    missing = [k for k in KEYS if k not in params]
    if missing:
        raise ValueError(f"missing {', '.join(missing)} in: {line}")
    if set(params) - set(KEYS):
        raise ValueError(f"parameter beyond {', '.join(KEYS)} in: {line}")
    for k in KEYS:
        float(params[k])
    return t[0], t[1:5], t[5], params


def fold(text):
    """The folded netlist, and the numbers of MOS instances before and after."""
    out, groups, before, after = [], {}, 0, 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends"):
                for (d, g, s, b, model, params), (name, n) in groups.items():
                    p = " ".join(f"{k}={v}" for k, v in params)
                    extra = f" m={n} mult={n}" if n > 1 else ""
                    out.append(f"{name} {d} {g} {s} {b} {model} {p}{extra}")
                after += len(groups)
                groups = {}
            out.append(line)
            continue
        before += 1
        name, (d, g, s, b), model, p = mos
        if d > s:
            d, s = s, d
            p = dict(p, ad=p["as"], pd=p["ps"], **{"as": p["ad"], "ps": p["pd"]})
        key = (d, g, s, b, model, tuple((k, p[k]) for k in KEYS))
        if key in groups:
            groups[key] = (groups[key][0], groups[key][1] + 1)
        else:
            groups[key] = (name, 1)
    if groups:
        raise ValueError("no .ends after the last device")
    if before == 0:
        raise ValueError("no MOS instance in the netlist")
    return "\n".join(out) + "\n", before, after


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fold.py IN.spice OUT.spice")
    with open(argv[1]) as f:
        text, before, after = fold(f.read())
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"{argv[1]}: {before} MOS fingers folded into {after} instances")


if __name__ == "__main__":
    main(sys.argv)

"""Write doc/datasheet.md and its curves from the full sign-off run, the datasheet sweeps and the model's files."""

import argparse
import csv
import glob
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BLOCKS = ["atten", "bias", "preamp", "gain", "comp", "obuf", "enable"]
TEMPS = [-40, 27, 125]
NOT_RUN = "not run"
CONFIG = "signoff/needlerx.toml"

DEVICES = {
    "tt": "typical NMOS, typical PMOS",
    "ss": "slow NMOS, slow PMOS",
    "ff": "fast NMOS, fast PMOS",
    "sf": "fast NMOS (Vth -45 mV, u0 +5 %), slow PMOS (Vth magnitude +80 mV, u0 -10 %)",
    "fs": "slow NMOS (Vth +45 mV, u0 -5 %), fast PMOS (Vth magnitude -80 mV, u0 +10 %)",
}

LINKED = {
    "eye_200mv": ("doc/eye_200mv.png", True),
    "eye_1v5": ("doc/eye_1v5.png", True),
    "layout_atten": ("layout/atten.png", False),
    "layout_preamp": ("layout/preamp.png", False),
    "layout_gain": ("layout/gain.png", False),
    "layout_comp": ("layout/comp.png", False),
    "layout_bias": ("layout/bias.png", False),
    "layout_obuf": ("layout/obuf.png", False),
    "layout_enable": ("layout/enable.png", False),
}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vcm: float | None = None
    rate: float | None = None
    sample: int | None = None


@dataclass
class Figure:
    name: str
    point: Point
    value: float


@dataclass
class Sweep:
    bench: str
    corners: list
    at: dict
    printed: list = field(default_factory=list)

    def command(self, folder, jobs=2):
        words = ["signoff sim", CONFIG, self.bench, "--corner", ",".join(self.corners)]
        for name, values in self.at.items():
            words += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
        return " ".join(words + [f"--samples 0 -j {jobs} --out", str(folder)])


# the figures of trip_cm are rows and land in its values.csv; the others are nameless runs,
# read from each run's own run.log
SWEEPS = {
    "trip_cm": Sweep("trip", ["tt"], {"vcm": [-7, -4, -1, 2, 5, 9, 12], "temp": TEMPS}),
    "icc_cm": Sweep("icc_cm", ["tt"], {"vcm": [-7, -4, 0, 2.5, 5, 9, 12]}, ["icc_ma", "ipins_ma", "icc_own_ma"]),
    "icc_corners": Sweep("icc_cm", CORNERS, {"vcm": [-7, 2.5, 12]}, ["icc_ma", "ipins_ma", "icc_own_ma"]),
    "release_low": Sweep("release_low", CORNERS, {"temp": TEMPS}, ["failsafe_settle_ns", "ro_end_v"]),
}


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def parse_where(text, corner_temps):
    words = text.split()
    if not words or words[0] not in corner_temps:
        raise DatasheetError(f"where {text!r} names no known corner")
    corner, settings, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(number(rest.pop(0), f"where {text!r}"))
        elif "=" in word:
            name, value = word.split("=", 1)
            settings[name] = number(value, f"where {text!r}")
        else:
            raise DatasheetError(f"where {text!r}: cannot read {word!r}")
    return Point(corner, settings.get("temp", corner_temps[corner]), settings.get("vcm"), settings.get("rate"), sample)


# a row judged on a statistic of its samples, such as "ss vcm=12, 3sigma of 30 samples", gives the
# statistic's bounds at that point
STATISTIC = re.compile(r", \w+ of \d+ samples$")


def read_values(path, corner_temps):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = []
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for line_number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise DatasheetError(f"{path}:{line_number}: {len(line)} fields, not 5")
            row, where, value = line[:3]
            where = STATISTIC.sub("", where)
            figures.append(Figure(row, parse_where(where, corner_temps), number(value, f"{path}:{line_number}")))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_point_folder(folder, corner_temps):
    """Corner, temperature and parameters from a run's deck header; printed figures from its log."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    lines = deck.read_text().splitlines()
    found = re.match(r"\* run at (\w+),", lines[0]) if lines else None
    if not found or found.group(1) not in corner_temps:
        raise DatasheetError(f"{deck}: first line names no known corner")
    temp, settings = None, {}
    for line in lines[1:]:
        if line.startswith(".include cells.spice"):
            break
        if line.startswith(".temp "):
            temp = number(line.split()[1], f"{deck} .temp")
        elif line.startswith(".param ") and temp is not None:
            name, value = line[len(".param "):].split("=", 1)
            settings[name.strip()] = value.strip()
    if temp is None or "vdd" not in settings:
        raise DatasheetError(f"{deck}: no .temp or vdd line before the cells")
    vcm = number(settings["vcm"], f"{deck} vcm") if "vcm" in settings else None
    rate = number(settings["rate"], f"{deck} rate") if "rate" in settings else None
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := MEASURED.match(line.strip()):
            try:
                printed[match.group(1)] = number(match.group(2), f"{log} {match.group(1)}")
            except DatasheetError:
                continue
    if "ro_end_v" in printed and printed["ro_end_v"] < number(settings["vdd"], f"{deck} vdd") / 2:
        raise DatasheetError(f"{log}: RO ends low, so the bus did not read high after release")
    return Point(found.group(1), temp, vcm, rate), printed


def expected_points(sweep, corner_temps):
    temps = sweep.at.get("temp")
    vcms = sweep.at.get("vcm", [None])
    return {(corner, float(temp), None if vcm is None else float(vcm))
            for corner in sweep.corners for temp in (temps or [corner_temps[corner]]) for vcm in vcms}


def read_sweep(name, folder, corner_temps):
    sweep = SWEEPS[name]
    if sweep.printed:
        bench = folder / "spec" / sweep.bench
        points = sorted(path for path in bench.glob("*") if path.is_dir()) if bench.is_dir() else []
        figures = []
        for point_folder in points:
            point, printed = read_point_folder(point_folder, corner_temps)
            for wanted in sweep.printed:
                if wanted not in printed:
                    raise DatasheetError(f"{point_folder}: {wanted} was not printed")
                figures.append(Figure(wanted, point, printed[wanted]))
    else:
        figures = read_values(folder / "spec" / "values.csv", corner_temps)
    have = {(figure.point.corner, figure.point.temp, figure.point.vcm) for figure in figures}
    if missing := expected_points(sweep, corner_temps) - have:
        raise DatasheetError(f"{folder}: {len(missing)} points of `{sweep.command(folder)}` are missing, e.g. {sorted(missing, key=str)[0]}")
    return figures


MODEL_FIELDS = [
    "corner", "process", "vdd", "temp", "source", "trip", "trip_error_mv",
    "ramp_lag.rising_mv", "ramp_lag.falling_mv",
    "model_trip_cm.vcm", "model_trip_cm.rising_mv", "model_trip_cm.falling_mv",
    "noise.preamp_input_uv_rms", "noise.bus_uv_rms", "noise.band_hz", "noise.note",
    "eye.200mv.height_mv", "eye.200mv.width_ui", "eye.200mv.bits",
    "eye.1v5.height_mv", "eye.1v5.width_ui", "eye.1v5.bits",
    "delays.model.tplh_ns", "delays.model.tphl_ns", "delays.model.skew_ns",
    "delays.transistor.tplh_ns", "delays.transistor.tphl_ns", "delays.transistor.skew_ns",
    "delays_200mv.model.tplh_ns", "delays_200mv.model.tphl_ns", "delays_200mv.model.pwd_ns",
    "delays_200mv.transistor.tplh_ns", "delays_200mv.transistor.tphl_ns", "delays_200mv.transistor.pwd_ns",
    "delay_error_pct", "pwd_200mv_error_ns",
    "overdrive.overdrive_mv", "overdrive.model_tplh_ns", "overdrive.model_tphl_ns",
    "overdrive.transistor_overdrive_mv", "overdrive.transistor_tplh_ns", "overdrive.transistor_tphl_ns",
]
TRIP_FIELDS = ["vcm", "model_rising_mv", "model_falling_mv", "transistor_rising_mv", "transistor_falling_mv"]


def pick(data, dotted):
    for key in dotted.split("."):
        if not isinstance(data, dict) or key not in data:
            raise KeyError(dotted)
        data = data[key]
    return data


def check_numbers(path, dotted, value):
    values = value if isinstance(value, list) else [value]
    for one in values:
        if isinstance(one, bool) or not isinstance(one, (int, float)) or not math.isfinite(one):
            raise DatasheetError(f"{path}: {dotted} holds {one!r}, not a number")


def read_model(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    for dotted in MODEL_FIELDS:
        try:
            value = pick(data, dotted)
        except KeyError:
            raise DatasheetError(f"{path}: field {dotted} is missing") from None
        if dotted not in ("corner", "process", "source", "trip", "noise.note"):
            check_numbers(path, dotted, value)
    if data["corner"] not in CORNERS:
        raise DatasheetError(f"{path}: corner {data['corner']!r} is none of {', '.join(CORNERS)}")
    if not isinstance(data["trip"], list) or not data["trip"]:
        raise DatasheetError(f"{path}: trip holds no common mode")
    for entry in data["trip"]:
        for name in TRIP_FIELDS:
            if not isinstance(entry, dict) or name not in entry:
                raise DatasheetError(f"{path}: trip entry lacks {name}")
            check_numbers(path, f"trip.{name}", entry[name])
    for prefix, keys in (("model_trip_cm", ["vcm", "rising_mv", "falling_mv"]),
                         ("overdrive", ["overdrive_mv", "model_tplh_ns", "model_tphl_ns"]),
                         ("overdrive", ["transistor_overdrive_mv", "transistor_tplh_ns", "transistor_tphl_ns"])):
        if len({len(data[prefix][key]) for key in keys}) != 1 or not data[prefix][keys[0]]:
            raise DatasheetError(f"{path}: {prefix} lists {', '.join(keys)} differ in length or are empty")
    return data


def read_models(patterns, allow_missing):
    paths = sorted({path for pattern in patterns for path in glob.glob(str(pattern))})
    models = {}
    for path in paths:
        data = read_model(path)
        if data["corner"] in models:
            raise DatasheetError(f"{path}: a second model file for corner {data['corner']}")
        models[data["corner"]] = data
    if missing := [corner for corner in CORNERS if corner not in models]:
        if not allow_missing:
            raise DatasheetError(f"no model file for {', '.join(missing)} (looked for {', '.join(map(str, patterns))})")
    return models, paths


def words(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_source(folder):
    """Extracted or schematic, from the netlists that signoff put in the run folder."""
    netlists = Path(folder) / "netlists"
    names = [path.name for path in netlists.glob("*.spice")] if netlists.is_dir() else []
    if not names:
        raise DatasheetError(f"{netlists}: no netlists, so the run's source is unknown")
    order = {cell: index for index, cell in enumerate(BLOCKS)}
    cells = sorted((name.split(".")[0] for name in names), key=lambda cell: order.get(cell, len(order)))
    extracted = [cell for cell in cells if f"{cell}.spice" in names]
    schematic = [cell for cell in cells if cell not in extracted]
    if not extracted:
        return "schematic", "every block as schematic"
    if not schematic:
        return "extracted", "every block extracted"
    return "extracted", f"{words(extracted)} extracted, with {words(schematic)} as schematics"


def folder_date(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def shown_path(path):
    return os.path.relpath(Path(path).resolve(), ROOT)


def git_commit():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        # the datasheet and its pictures are outputs, so their own changes don't count
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                                "--", ".", ":(exclude)doc/datasheet.md", ":(exclude)doc/*.png"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no readable git commit"
    return f"commit {commit}" + " with uncommitted changes" * bool(dirty)


def changed_inputs(report):
    """Committed inputs of the run whose contents have changed since; built files are left out."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def show(value):
    if value is None:
        return NOT_RUN
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def limit_text(spec):
    if spec is None:
        return "none"
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"exactly {low:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


@dataclass
class Line:
    label: str
    conditions: str
    low: object
    typ: object
    high: object
    limit: str
    unit: str
    source: str
    run: str

    def cells(self):
        return [self.label, self.conditions, show(self.low), show(self.typ), show(self.high), self.limit, self.unit, self.source, self.run]


def spread(figures, name, typ_at, mean_typ=False, only=None):
    chosen = [figure for figure in figures if figure.name == name
              and all(getattr(figure.point, key) == value for key, value in (only or {}).items())]
    if not chosen:
        raise DatasheetError(f"no figure {name} in its run")
    values = [figure.value for figure in chosen]
    typical = [figure.value for figure in chosen if figure.point.corner == "tt"
               and all(getattr(figure.point, key) == value for key, value in typ_at.items())]
    if not any(figure.point.corner == "tt" for figure in chosen):
        typ = ""
    elif mean_typ and typical:
        typ = statistics.fmean(typical)
    elif len(typical) == 1 and not mean_typ:
        typ = typical[0]
    else:
        raise DatasheetError(f"{name}: {len(typical)} typical figures at tt {typ_at}, not one")
    return min(values), typ, max(values)


def three_sigma(figures, name):
    """Worst mean less and plus three sigma over the sample groups (one corner and common mode) of a
    mismatch row, and the mean of the tt group at 0 V where there is one."""
    groups = sample_groups(figures, (name,))
    bounds = [(statistics.fmean(v) - 3 * statistics.stdev(v), statistics.fmean(v) + 3 * statistics.stdev(v))
              for v in groups.values()]
    typical = groups.get((name, "tt", 0.0))
    return min(low for low, _ in bounds), statistics.fmean(typical) if typical else "", max(high for _, high in bounds)


def electrical_lines(run, limits, sweeps, models, sources):
    specs = {spec["name"]: spec for spec in limits["spec"]}
    at_0 = {"temp": 27, "vcm": 0}
    lines = []

    def row(label, conditions, name, typ_at=at_0, mean_typ=False, unit=None, run_name="full", spec_name=None, only=None):
        figures = run if run_name == "full" else sweeps[run_name]
        low, typ, high = spread(figures, name, typ_at, mean_typ, only)
        spec = specs.get(spec_name or name)
        unit = unit or (spec or {}).get("unit", "")
        lines.append(Line(label, conditions, low, typ, high, limit_text(spec), unit, sources[run_name], run_name))

    row("VIT+", "-7, 0 and +12 V common mode", "vit_rising")
    row("VIT-", "-7, 0 and +12 V common mode", "vit_falling")
    row("Hysteresis", "-7, 0 and +12 V common mode", "hysteresis")
    row("VIT+ with mismatch", "tt, ss and ff, -7, 0 and +12 V, 30 samples", "vit_rising_mismatch", {"vcm": 0}, True)
    row("VIT- with mismatch", "tt, ss and ff, -7, 0 and +12 V, 30 samples", "vit_falling_mismatch", {"vcm": 0}, True)
    row("Hysteresis with mismatch", "tt, ss and ff, -7, 0 and +12 V, 30 samples", "hysteresis_mismatch", {"vcm": 0}, True)

    def sigma_row(label, conditions, name, spec_name):
        low, typ, high = three_sigma(run, name)
        spec = specs.get(spec_name)
        lines.append(Line(label, conditions, low, typ, high, limit_text(spec), (spec or {}).get("unit", ""),
                          sources["full"], "full"))

    three = "worst mean less and plus three sigma of each corner's and common mode's 30 samples"
    sigma_row("VIT+ at three sigma", f"{three}, tt, ss and ff, -7, 0 and +12 V", "vit_rising_mismatch", "vit_rising_3sigma")
    sigma_row("VIT- at three sigma", f"{three}, tt, ss and ff, -7, 0 and +12 V", "vit_falling_mismatch", "vit_falling_3sigma")
    sigma_row("Hysteresis at three sigma", f"{three}, tt, ss and ff, -7, 0 and +12 V", "hysteresis_mismatch",
              "hysteresis_3sigma")
    row("Input current, +12 V", "pin at +12 V, other pin at 0 V", "iin_12v", {"temp": 27})
    row("Input current, -7 V", "pin at -7 V, other pin at 0 V", "iin_m7v", {"temp": 27})
    row("tPLH", "+-1.5 V, 10 Mbps, -7, 0 and +12 V", "tplh")
    row("tPHL", "+-1.5 V, 10 Mbps, -7, 0 and +12 V", "tphl")
    row("Pulse skew", "+-1.5 V, 10 Mbps, -7, 0 and +12 V", "skew")
    row("Pulse skew with mismatch", "tt, 0 V, 10 samples", "skew_mismatch", {"vcm": 0}, True)
    row("tPLH, +-200 mV", "10 Mbps, -7, 0 and +12 V", "tplh_200mv")
    row("tPHL, +-200 mV", "10 Mbps, -7, 0 and +12 V", "tphl_200mv")
    row("Pulse-width distortion, +-200 mV", "tPHL less tPLH of each pulse, either sign, 10 Mbps, -7, 0 and +12 V", "pwd_200mv")
    row("Pulse-width distortion, +-200 mV, at three sigma",
        "mean less and plus three sigma, short pattern, ff and sf, 125 C, -7 V, 30 samples", "pwd_200mv_mismatch", {})
    row("tPLH, 20 Mbps (stretch)", "+-1.5 V, -7, 0 and +12 V, corner temperature", "tplh_20mbps", {"vcm": 0})
    row("tPHL, 20 Mbps (stretch)", "+-1.5 V, -7, 0 and +12 V, corner temperature", "tphl_20mbps", {"vcm": 0})
    row("Pulse skew, 20 Mbps (stretch)", "+-1.5 V, -7, 0 and +12 V, corner temperature", "skew_20mbps", {"vcm": 0})
    row("Supply current", "tt, 27 C, 2.5 V common mode, 10 Mbps into 15 pF", "icc", {"vcm": 2.5})
    row("Supply current, every corner", "2.5 V common mode, corner temperature", "icc_ma", {"vcm": 2.5},
        unit="mA", run_name="icc_corners", spec_name="none", only={"vcm": 2.5})
    row("Supply current against common mode", "tt, 27 C, -7 to +12 V, 10 Mbps into 15 pF", "icc_ma", {"vcm": 2.5},
        unit="mA", run_name="icc_cm", spec_name="none")
    row("RO edges through common-mode steps", "-7 to +12 V and back in 19 ns, +-200 mV held through the cable",
        "cm_step", {"temp": 27}, True)
    row("Comparator input through the steps", "-200 mV, ss and ff, 10 samples; GP - GN from zero, holding RO low",
        "cm_step_margin", {})
    row("Divider gain after a fast step", "to its DC gain k", "atten_hf_gain", {"temp": 27})
    row("Largest MIM voltage, attenuator", "powered, VCC at 0 V and in standby, pins at -7 and +12 V, 5 ns common-mode step",
        "mim_stress", {"temp": 27})
    row("Start-up, RO valid", "bus open, 10 us VCC ramp, from VCC = 4.5 V", "startup", {"temp": 27})
    row("Start-up with mismatch", "ss, 10 samples", "startup_mismatch", {})
    row("Reference settling", "within 5 %, from VCC = 4.5 V", "bias_startup", {"temp": 27})
    row("Reference current after start-up", "end of the start-up record", "bias_reference", {"temp": 27})
    row("Reference current from the zero-current state", "NBIAS held at GND with VCC up, then let go",
        "bias_kick", {"temp": 27})
    row("Fail-safe settling after a low bit", "release at the pins to RO high, 0 V", "failsafe_settle_ns", {"temp": 27},
        unit="ns", run_name="release_low", spec_name="none")
    for name, label in (("tpzh", "tPZH"), ("tpzl", "tPZL"), ("tphz", "tPHZ"), ("tplz", "tPLZ")):
        row(label, "RE_N edges of 5 ns, 1 kohm and 15 pF, channel running", name, {"temp": 27})
    row("Standby filter", "RE_N high to standby", "standby_filter", {"temp": 27})
    row("Standby after a 60 ns pulse", "1 if entered", "standby_filter_short", {"temp": 27})
    row("Enable from standby", "RE_N low to RO valid, bus open and driven low, -7 and +12 V", "enable_from_standby",
        {"temp": 27, "vcm": -7})
    row("Standby supply current", "bus at 0 V, open, -7 and +12 V, RE_N at VCC and 3.3 V, each corner at its own supply; "
        "over 1 uA at sf, 125 C and 5.5 V with the bus at -7 V", "icc_standby", {"temp": 27})
    row("RO leakage in high impedance", "RO at GND and at VCC", "ro_leakage", {"temp": 27})
    row("Input current in standby, +12 V", "pin at +12 V, other pin at 0 V", "iin_12v_standby", {"temp": 27})
    row("Input current in standby, -7 V", "pin at -7 V, other pin at 0 V", "iin_m7v_standby", {"temp": 27})
    row("Input current unpowered, +12 V", "VCC at 0 V, pin at +12 V, other pin at 0 V", "iin_12v_unpowered", {"temp": 27})
    row("Input current unpowered, -7 V", "VCC at 0 V, pin at -7 V, other pin at 0 V", "iin_m7v_unpowered", {"temp": 27})
    row("RE_N VIH", "slow ramp up, channel running", "ren_vih", {"temp": 27})
    row("RE_N VIL", "slow ramp down, from standby", "ren_vil", {"temp": 27})

    def model_row(label, conditions, dotted, unit, spec_name=None):
        values = {corner: float(pick(models[corner], dotted)) for corner in CORNERS if corner in models}
        complete = len(values) == len(CORNERS)
        low = min(values.values()) if complete else None
        high = max(values.values()) if complete else None
        lines.append(Line(label, conditions, low, values.get("tt"), high, limit_text(specs.get(spec_name)), unit, "model", "model"))

    model_row("Model trip points against transistors", "-4, +5, +9 V common mode", "trip_error_mv", "mV", "model_trip_agreement")
    model_row("Model delay against transistors", "worst of 20, 50, 200 and 1500 mV overdrive steps", "delay_error_pct", "%",
              "model_delay_agreement")
    model_row("Model pulse-width distortion against transistors", "+-200 mV, 10 Mbps, 0 V", "pwd_200mv_error_ns", "ns",
              "model_pwd_200mv_agreement")
    model_row("Input-referred noise at the preamplifier", "estimate from .noise", "noise.preamp_input_uv_rms", "uV rms")
    model_row("Input-referred noise at the bus", "estimate from .noise", "noise.bus_uv_rms", "uV rms")
    model_row("Eye height, +-200 mV", "PRBS at 10 Mbps, at the bus", "eye.200mv.height_mv", "mV")
    model_row("Eye width, +-200 mV", "PRBS at 10 Mbps", "eye.200mv.width_ui", "UI")
    model_row("Eye height, +-1.5 V", "PRBS at 10 Mbps, at the bus", "eye.1v5.height_mv", "mV")
    model_row("Eye width, +-1.5 V", "PRBS at 10 Mbps", "eye.1v5.width_ui", "UI")
    return lines


def table(header, rows):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(text)


def value_at(figures, name, **where):
    found = [figure.value for figure in figures if figure.name == name
             and all(getattr(figure.point, key) == value for key, value in where.items())]
    if len(found) != 1:
        raise DatasheetError(f"{name} at {where}: {len(found)} figures, not one")
    return found[0]


def ramp_rate(deck):
    """Slope of the longest segment of the trip deck's vdiff PWL, in V/s."""
    text = Path(deck).read_text()
    match = re.search(r"^vdiff\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{deck}: no vdiff PWL")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    words = match.group(1).split()
    values = []
    for word in words:
        part = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)([munp]?)", word, re.I)
        if not part:
            raise DatasheetError(f"{deck}: cannot read {word!r} in the vdiff PWL")
        values.append(float(part.group(1)) * scale[part.group(2).lower()])
    pairs = list(zip(values[0::2], values[1::2]))
    longest = max(zip(pairs, pairs[1:]), key=lambda segment: segment[1][0] - segment[0][0])
    (start, first), (stop, last) = longest
    return abs(last - first) / (stop - start)


def ramp_lag(models):
    """The largest amount by which the test's ramp reads a trip point beyond a ramp ten times
    slower, at the bus, over the model bench's corners: (mV, corner)."""
    found = [(max(models[c]["ramp_lag"]["rising_mv"], models[c]["ramp_lag"]["falling_mv"]), c)
             for c in CORNERS if c in models]
    return max(found) if found else None


def sample_groups(run, names):
    """The mismatch samples of each row in names, one list for each (row, corner, common mode) with
    two samples or more."""
    groups = {}
    for figure in run:
        if figure.name in names and figure.point.sample is not None:
            groups.setdefault((figure.name, figure.point.corner, figure.point.vcm), []).append(figure.value)
    groups = {key: values for key, values in groups.items() if len(values) > 1}
    if not groups:
        raise DatasheetError(f"no mismatch samples of {' or '.join(names)} in the run")
    return groups


def mismatch_sigma(run, names):
    """Largest standard deviation over the samples of one corner and common mode."""
    groups = sample_groups(run, names)
    sigmas = {key: statistics.stdev(values) for key, values in groups.items()}
    worst = max(sigmas, key=sigmas.get)
    return sigmas[worst], worst, len(groups[worst])


def temperature_drift(run, names):
    """Largest change at tt from 27 C to either end of the temperature range, at a fixed common mode."""
    worst = (0.0, None)
    for name in names:
        for vcm in sorted({figure.point.vcm for figure in run if figure.name == name and figure.point.corner == "tt"}):
            base = value_at(run, name, corner="tt", temp=27, vcm=vcm, sample=None)
            for temp in (-40, 125):
                drift = abs(value_at(run, name, corner="tt", temp=temp, vcm=vcm, sample=None) - base)
                if drift > worst[0]:
                    worst = (drift, (name, vcm, temp))
    return worst


def hysteresis_ratio(run):
    """Largest ratio of the tt hysteresis at 27 C to that at either end of the temperature range."""
    worst = (0.0, None, None)
    for vcm in sorted({figure.point.vcm for figure in run if figure.name == "hysteresis" and figure.point.corner == "tt"}):
        base = value_at(run, "hysteresis", corner="tt", temp=27, vcm=vcm, sample=None)
        for temp in (-40, 125):
            ratio = base / value_at(run, "hysteresis", corner="tt", temp=temp, vcm=vcm, sample=None)
            if ratio > worst[0]:
                worst = (ratio, vcm, temp)
    return worst


def plot_trip(trip, models, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    colours = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    for temp in TEMPS:
        for name, style in (("vit_rising", "-o"), ("vit_falling", "--s")):
            points = sorted((figure.point.vcm, figure.value) for figure in trip
                            if figure.name == name and figure.point.temp == temp and figure.point.sample is None)
            label = f"{'VIT+' if name == 'vit_rising' else 'VIT-'}, {temp} C"
            axes.plot(*zip(*points), style, color=colours[temp], markersize=3, linewidth=1, label=label)
    if "tt" in models:
        cm = models["tt"]["model_trip_cm"]
        axes.plot(cm["vcm"], cm["rising_mv"], ":", color="black", linewidth=1, label="model, 27 C")
        axes.plot(cm["vcm"], cm["falling_mv"], ":", color="black", linewidth=1)
    axes.set_xlabel("bus common mode (V)")
    axes.set_ylabel("trip point A - B (mV)")
    axes.set_title("tt, 5.0 V", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/datasheet.py (make datasheet)"})
    plt.close(figure)


def plot_overdrive(models, path):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    colours = dict(zip(CORNERS, ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"]))
    for panel, edge in zip(panels, ("tplh", "tphl")):
        for corner in CORNERS:
            if corner not in models:
                continue
            data = models[corner]["overdrive"]
            panel.plot(data["overdrive_mv"], data[f"model_{edge}_ns"], "-", color=colours[corner], linewidth=1, label=corner)
            panel.plot(data["transistor_overdrive_mv"], data[f"transistor_{edge}_ns"], "o", color=colours[corner], markersize=3)
        panel.set_xscale("log")
        panel.set_xlabel("overdrive at the bus (mV)")
        panel.set_title(f"t{edge[1:].upper()}: model lines, transistor points", fontsize=8)
        panel.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("delay (ns)")
    panels[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/datasheet.py (make datasheet)"})
    plt.close(figure)


def plot_icc(icc_cm, icc_corners, path):
    figure, axes = plt.subplots(figsize=(6.6, 3.4), dpi=100)
    for name, style, label in (("icc_ma", "-o", "supply current"), ("icc_own_ma", "--s", "own, less the pin current"),
                               ("ipins_ma", ":^", "into the pins from the bus")):
        points = sorted((figure.point.vcm, figure.value) for figure in icc_cm if figure.name == name)
        axes.plot(*zip(*points), style, color="black", markersize=3, linewidth=1, label=f"{label}, tt")
    colours = dict(zip(CORNERS, ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"]))
    for corner in CORNERS:
        points = sorted((figure.point.vcm, figure.value) for figure in icc_corners
                        if figure.name == "icc_ma" and figure.point.corner == corner)
        axes.plot(*zip(*points), "x", color=colours[corner], markersize=5, label=f"supply current, {corner}")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("bus common mode (V)")
    axes.set_ylabel("current (mA)")
    axes.set_title("10 Mbps alternating into 15 pF", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "doc/datasheet.py (make datasheet)"})
    plt.close(figure)


def linked(out, root, name, models_complete, allow_missing):
    path, from_model = LINKED[name]
    target = Path(root) / path
    if not target.is_file():
        if from_model and not models_complete and allow_missing:
            return None
        raise DatasheetError(f"{target}: linked from the datasheet, and missing")
    return os.path.relpath(target, out)


def write(args):
    root = Path(args.root)
    out = Path(args.out)
    limits = tomllib.loads(Path(args.limits).read_text())
    # the project's own rows stand beside the specification's
    own = tomllib.loads((ROOT / CONFIG).read_text()).get("spec", [])
    limits = dict(limits, spec=limits["spec"] + own)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    corner_temps = {name: float(corner["temp"]) for name, corner in corners.items()}

    run_folder = Path(args.run)
    report_path = run_folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    values_path = run_folder / "spec" / "values.csv"
    run = read_values(values_path, corner_temps)
    kind, source_words = netlist_source(run_folder)

    sweeps_folder = Path(args.sweeps)
    sweeps, sweep_sources = {}, {}
    for name in SWEEPS:
        sweeps[name] = read_sweep(name, sweeps_folder / name, corner_temps)
        sweep_sources[name] = netlist_source(sweeps_folder / name)

    patterns = args.model or [run_folder / "spec" / "model" / "*" / "model.json"]
    models, model_paths = read_models(patterns, args.allow_missing_model)
    complete = all(corner in models for corner in CORNERS)
    links = {name: linked(out, root, name, complete, args.allow_missing_model) for name in LINKED}

    out.mkdir(parents=True, exist_ok=True)
    plot_trip(sweeps["trip_cm"], models, out / "trip_vs_cm.png")
    plot_icc(sweeps["icc_cm"], sweeps["icc_corners"], out / "icc_vs_cm.png")
    overdrive = None
    if models:
        plot_overdrive(models, out / "delay_vs_overdrive.png")
        overdrive = "delay_vs_overdrive.png"

    sources = {"full": kind} | {name: sweep_sources[name][0] for name in SWEEPS}
    lines = electrical_lines(run, limits, sweeps, models, sources)
    text = [
        "# needlerx datasheet",
        "",
        f"Generated by doc/datasheet.py at {git_commit()} from the runs below (`make datasheet`). "
        f"The full run's verdict was SIGNOFF {report.get('verdict', 'unknown')}.",
        "",
        table(["Run", "Command", "Folder", "Date", "Netlists"],
              [["full", f"`signoff run {CONFIG}`", shown_path(run_folder), folder_date(values_path), source_words]]
              + [[name, f"`{SWEEPS[name].command(shown_path(sweeps_folder / name), args.jobs)}`", shown_path(sweeps_folder / name),
                  folder_date(sweeps_folder / name / "spec"), sweep_sources[name][1]] for name in SWEEPS]
              + [["model", "model bench of the full run", "<br>".join(map(shown_path, model_paths)) or "none found",
                  ", ".join(sorted({folder_date(path) for path in model_paths})) or NOT_RUN,
                  ", ".join(sorted({model["source"] for model in models.values()})) or NOT_RUN]]),
        "",
    ]
    if changed := changed_inputs(report):
        text += [f"These committed inputs have changed since the full run: {', '.join(changed)}.", ""]
    if not complete:
        missing = ", ".join(corner for corner in CORNERS if corner not in models)
        text += [f"The model was not run at {missing}, so model cells that need those corners read {NOT_RUN}.", ""]

    text += description(links)
    text += conditions_section(corners)
    text += [
        "## Electrical characteristics",
        "",
        "Min and max are taken over the five corners and -40, 27 and 125 C unless the conditions say otherwise. "
        "Typ is tt at 27 C and 0 V common mode, or at the one common mode of the row, and the mean of the tt samples on a mismatch row. "
        "Bus voltages are differential A - B at the pins. "
        f"Source extracted means {source_words}, and source model means the behavioural model fitted to block simulations at each corner.",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"], [line.cells() for line in lines]),
        "",
        "The enable block's wake-timer and standby-filter MIMs hold the whole supply, up to 5.5 V, over the 5.0 V for which "
        "the kit's MiM models hold (SKY130 device details, MiM capacitor).",
        "",
    ]
    text += corner_section(run, sweeps, models)
    text += curves_section(overdrive, links)
    text += production_section(run, models, args.trip_deck, sweeps)
    (out / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")
    return out / "datasheet.md"


def description(links):
    return [
        "## Description",
        "",
        "needlerx is the receive channel of a 5 V RS-485 transceiver on SKY130. It takes the bus pair A and B from 4 m of cat5e, "
        "resolves 200 mV differential over -7 V to +12 V common mode at 10 Mbps, and drives a CMOS level RO into a UART pin. "
        "Both trip points are shifted negative inside the preamplifier by an offset current that tracks the input pair's gm, "
        "so an open, shorted or idle bus reads high without external bias resistors. "
        "Every device is a g5v0d10v5 transistor, a res_high_po resistor or a MIM capacitor, and nothing is trimmed.",
        "",
        "```",
        " A --[R1 || C1]--+--[R2]--+      +---------+  OP  +------+  GP  +--------+  CO      +------+",
        "                 | XP     |      |         |----->|      |----->|        |---+----->|      |",
        "                 +------->|      | preamp  |  ON  | gain |  GN  |  comp  |   |      | obuf |--> RO (15 pF)",
        " B --[R1 || C1]--+--[R2]--+ VM   | Ioff +  |----->|      |----->| + own  |   |      |      |",
        "                 | XN  (push-pull| switched|                    |  width |   |      +------+",
        "                 +-----> follower)  part   |<---------------------------------+ CO",
        "                                  +---------+                    +--------+",
        "                                       ^ NBIAS, PBIAS from the bias (beta multiplier + start-up)",
        "```",
        "",
        "The attenuator divides each pin by 10 (16.2 kohm and 1.8 kohm) to VM, about 0.6 VCC, so each pin is two thirds of a unit load, "
        "and capacitors across R1 make the ratio hold at high frequency. The output state CO steers a sixth of the offset pair's tail "
        "in or out, so the hysteresis is a switched part of the fail-safe shift and tracks it; the comparator keeps a small width of its own. "
        "A gain stage between the preamplifier and the comparator "
        "keeps the two edges even at the specification's minimum input of +-200 mV. "
        "Every block is drawn, and every figure below marked extracted comes from the blocks' extracted layouts.",
        "",
        " ".join(f"![{name[len('layout_'):]} layout]({links[name]})" for name in LINKED if name.startswith("layout_")),
        "",
        "## Pins",
        "",
        table(["Pin", "Type", "Function"], [
            ["A", "bus input", "non-inverting bus line"],
            ["B", "bus input", "inverting bus line"],
            ["RO", "output", "CMOS receiver output, high when A - B is above VIT+ and when the bus is open, shorted or idle; "
                   "high impedance while RE_N is high"],
            ["RE_N", "input", "receiver enable, active low, TTL thresholds at 5 V, pulled up to VCC by a long PMOS diode; "
                     "held high past the standby filter (at most 300 ns) it puts the channel in standby"],
            ["VCC", "supply", "4.5 to 5.5 V"],
            ["GND", "supply", "ground"],
        ]),
        "",
        "## Function",
        "",
        table(["RE_N", "A - B", "RO"], [
            ["L", "at or above VIT+", "H"],
            ["L", "at or below VIT-", "L"],
            ["L", "between VIT- and VIT+", "no change"],
            ["L", "open, shorted or idle", "H"],
            ["H", "any", "high impedance; standby once RE_N has held for the standby filter time"],
            ["open", "any", "high impedance and standby, as RE_N high"],
        ]),
        "",
        "A high pulse on RE_N shorter than the standby filter only floats RO. After standby and at power-up RO stays in high "
        "impedance until the bias runs, VCC has passed about 3.3 V and a wake timer of about 0.5 us has run, so a pull-up or "
        "pull-down on RO never sees a false edge.",
        "",
    ]


def conditions_section(corners):
    rows = []
    for name in CORNERS:
        corner = corners[name]
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"res {corner.get('res')}, cap {corner.get('cap')}"
        rows.append([name, f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives, DEVICES[name]])
    return [
        "## Operating conditions",
        "",
        table(["Condition", "Min", "Typ", "Max", "Unit"], [
            ["VCC", "4.5", "5.0", "5.5", "V"],
            ["Ambient temperature", "-40", "27", "125", "C"],
            ["Bus common mode", "-7", "", "+12", "V"],
            ["Data rate", "", "10", "", "Mbps"],
            ["RO load", "", "15", "", "pF"],
            ["Cable", "", "4 m cat5e, 120 ohm at the receiver", "", ""],
        ]),
        "",
        "## Corners",
        "",
        "Figures are taken at five corners of process, supply and temperature. In this kit the sf section makes the g5v0d10v5 NMOS fast "
        "and the PMOS slow, and fs does the reverse, so each corner is labelled below by what it does to the 5 V devices. "
        "Rows that sweep temperature run every corner at -40, 27 and 125 C.",
        "",
        table(["Corner", "VCC (V)", "Temperature (C)", "Resistors and capacitors", "5 V devices"], rows),
        "",
    ]


def nominal_at(run, name, corner, temp):
    """Every figure of a row at one corner and temperature, mismatch samples left out."""
    return [figure.value for figure in run if figure.name == name and figure.point.corner == corner
            and figure.point.temp == temp and figure.point.sample is None]


def corner_section(run, sweeps, models):
    text = ["## Against corner and temperature", "",
            "Worst of -7, 0 and +12 V common mode at each corner and temperature (full run).", ""]
    rows = []
    for corner in CORNERS:
        for temp in TEMPS:
            cells = [corner, f"{temp}"]
            for name, worst in (("vit_rising", max), ("vit_falling", min), ("hysteresis", min),
                                ("tplh", max), ("tphl", max), ("skew", max), ("tplh_200mv", max), ("tphl_200mv", max),
                                ("pwd_200mv", max)):
                values = nominal_at(run, name, corner, temp)
                cells.append(show(worst(values)) if values else NOT_RUN)
            for name in ("startup", "bias_startup"):
                values = [figure.value for figure in run if figure.name == name and figure.point.corner == corner and figure.point.temp == temp]
                cells.append(show(max(values)) if values else NOT_RUN)
            values = [figure.value for figure in sweeps["release_low"] if figure.name == "failsafe_settle_ns"
                      and figure.point.corner == corner and figure.point.temp == temp]
            cells.append(show(max(values)) if values else NOT_RUN)
            rows.append(cells)
    text += [table(["Corner", "Temp (C)", "VIT+ max (mV)", "VIT- min (mV)", "Hysteresis min (mV)", "tPLH max (ns)",
                    "tPHL max (ns)", "Skew max (ns)", "tPLH at +-200 mV max (ns)", "tPHL at +-200 mV max (ns)",
                    "Distortion at +-200 mV max (ns)", "Start-up (us)", "Reference settling (us)", "Fail-safe settling (ns)"], rows), ""]
    text += ["Start-up and reference settling run from the instant VCC crosses 4.5 V, so a negative time means RO or the reference "
             "was already valid before then. Fail-safe settling runs from the driver's release after a low bit, as it reaches the pins, "
             "to RO crossing VCC/2 (release_low, 0 V common mode, no mismatch).", ""]

    text += ["### Enable and standby", "",
             "Worst of each row at each corner and temperature (full run; enable from standby at -7 and +12 V).", ""]
    rows = []
    enable_rows = (("tpzh", max), ("tpzl", max), ("tphz", max), ("tplz", max), ("standby_filter", None),
                   ("enable_from_standby", max), ("icc_standby", max), ("ren_vih", max), ("ren_vil", min))
    for corner in CORNERS:
        for temp in TEMPS:
            cells = [corner, f"{temp}"]
            for name, worst in enable_rows:
                values = nominal_at(run, name, corner, temp)
                if not values:
                    cells.append(NOT_RUN)
                elif worst is None:
                    cells.append(f"{show(min(values))} to {show(max(values))}" if len(values) > 1 else show(values[0]))
                else:
                    cells.append(show(worst(values)))
            rows.append(cells)
    text += [table(["Corner", "Temp (C)", "tPZH (ns)", "tPZL (ns)", "tPHZ (ns)", "tPLZ (ns)", "Standby filter (ns)",
                    "Enable from standby (us)", "Standby current (uA)", "RE_N VIH (V)", "RE_N VIL (V)"], rows), ""]

    text += ["### Supply current against common mode", "",
             "Both attenuator dividers hang on VM, so the pins draw current from VCC through the follower when the bus sits below VM "
             "and return it to GND when the bus sits above. Pin current is positive into the pins. The channel's own current is the "
             "supply current less what leaves the pins (10 Mbps alternating into 15 pF).", ""]
    rows = []
    for vcm in SWEEPS["icc_cm"].at["vcm"]:
        rows.append([f"{vcm:g}"] + [show(value_at(sweeps["icc_cm"], name, vcm=float(vcm)))
                                    for name in ("icc_ma", "ipins_ma", "icc_own_ma")])
    text += [table(["Common mode (V)", "Supply current (mA)", "Pin current (mA)", "Own current (mA)"], rows), ""]
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for vcm in SWEEPS["icc_corners"].at["vcm"]:
            cells += [show(value_at(sweeps["icc_corners"], "icc_ma", corner=corner, vcm=float(vcm))),
                      show(value_at(sweeps["icc_corners"], "ipins_ma", corner=corner, vcm=float(vcm)))]
        rows.append(cells)
    header = ["Corner"] + [word for vcm in SWEEPS["icc_corners"].at["vcm"]
                           for word in (f"Supply at {vcm:g} V (mA)", f"Pins at {vcm:g} V (mA)")]
    text += [table(header, rows), ""]

    text += ["### Model against transistors", "",
             "Delays through the cable at 10 Mbps at +-1.5 V and +-200 mV at the pins, from the model and from the transistor runs "
             "that the model bench makes at the same corner and 0 V common mode.", ""]
    for key, third, extra in (("delays", ("skew_ns", "Skew"), [("trip_error_mv", "Trip error (mV)")]),
                              ("delays_200mv", ("pwd_ns", "Distortion"), [("pwd_200mv_error_ns", "Distortion error (ns)"),
                                                                         ("delay_error_pct", "Delay error against overdrive (%)")])):
        names = ("tplh_ns", "tphl_ns", third[0])
        header = ["Corner"] + [f"{label} {side} (ns)" for label in ("tPLH", "tPHL", third[1]) for side in ("model", "transistors")]
        rows = []
        for corner in CORNERS:
            if corner not in models:
                rows.append([corner] + [NOT_RUN] * (6 + len(extra)))
                continue
            delays = models[corner][key]
            rows.append([corner] + [show(delays[side][name]) for name in names for side in ("model", "transistor")]
                        + [show(models[corner][name]) for name, _ in extra])
        text += [table(header + [label for _, label in extra], rows), ""]
    return text


def curves_section(overdrive, links):
    text = ["## Curves", "",
            "Trip points against bus common mode at tt and three temperatures (trip_cm), with the model's line at 27 C where the model has run:",
            "", "![trip points against common mode](trip_vs_cm.png)", "",
            "Supply current against bus common mode at tt, with each corner at -7, 2.5 and +12 V (icc_cm, icc_corners):",
            "", "![supply current against common mode](icc_vs_cm.png)", ""]
    if overdrive:
        text += ["Delay against overdrive, model lines and transistor points from the model bench:", "",
                 f"![delay against overdrive]({overdrive})", ""]
    else:
        text += [f"Delay against overdrive: {NOT_RUN}.", ""]
    for name, words in (("eye_200mv", "+-200 mV"), ("eye_1v5", "+-1.5 V")):
        text += [f"Model eye at {words}: " + (f"![eye at {words}]({links[name]})" if links[name] else NOT_RUN), ""]
    return text


def production_section(run, models, trip_deck, sweeps):
    rate = ramp_rate(trip_deck)
    delay = max(figure.value for figure in run if figure.name in ("tplh", "tphl")) * 1e-9
    sigma, (sigma_row, sigma_corner, sigma_vcm), samples = mismatch_sigma(run, ("vit_rising_mismatch", "vit_falling_mismatch"))
    drift, (drift_row, drift_vcm, drift_temp) = temperature_drift(run, ("vit_rising", "vit_falling"))
    guard = 3 * sigma + drift
    low, high = -200 + guard, -30 - guard
    sigma_h, (_, sigma_h_corner, sigma_h_vcm), _ = mismatch_sigma(run, ("hysteresis_mismatch",))
    ratio_h, ratio_h_vcm, ratio_h_temp = hysteresis_ratio(run)
    limit_h = 15 * ratio_h + 3 * sigma_h
    hysteresis_27 = [figure.value for figure in run if figure.name == "hysteresis" and figure.point.temp == 27]
    lag = ramp_lag(models)
    if lag:
        lag_words = (f"Near a trip point the overdrive is small and the comparator regenerates slowly, so a ramp reads each trip "
                     f"point a little beyond its static value. The model bench reads the comparator's trip points at the test's "
                     f"rate and at a tenth of it: referred to the bus, the test's reading lies at most {lag[0]:.2g} mV outside the "
                     f"slower one ({lag[1]}). The channel's transistor trip points are read the same way, and the model reads its "
                     f"comparator at the same rate, which is how it agrees with them.")
    else:
        lag_words = (f"The lag from slow regeneration near a trip point, read by the model bench at two ramp rates, "
                     f"is {NOT_RUN}, so the ramp is checked against the channel's delay alone.")
    worst_lag = max(rate * delay, lag[0] * 1e-3 if lag else 0.0)
    if worst_lag < 5e-3:
        verdict = (f"{'Both stay' if lag else 'That stays'} well below the 5 mV that the model agreement row allows and the "
                   f"guard band below, so this ramp reads the trip points with a lag of about {worst_lag * 1e3:.2g} mV. "
                   "A faster ramp needs the same check.")
    else:
        verdict = (f"The lag of {worst_lag * 1e3:.2g} mV is not below the 5 mV that the model agreement row allows, "
                   "so this ramp reads the trip points late and must be slowed.")
    vit_typ = value_at(run, "vit_rising", corner="tt", temp=27, vcm=0, sample=None)
    vif_typ = value_at(run, "vit_falling", corner="tt", temp=27, vcm=0, sample=None)
    return [
        "## Production test",
        "",
        "Both trip points are read as the trip bench reads them. A - B is ramped slowly at DC from +30 mV down to -270 mV and back, "
        "at -7, 0 and +12 V common mode, and A - B is recorded where RO crosses VCC/2 on the way down (VIT-) and on the way up (VIT+). "
        "RO must change exactly twice over each ramp.",
        "",
        f"The ramp runs at {rate * 1e-3:.3g} mV/us. Over the channel's longest delay at +-1.5 V ({delay * 1e9:.3g} ns, full run) "
        f"it moves {rate * delay * 1e3:.2g} mV. {lag_words} {verdict}",
        "",
        f"Test limits are the specification's -200 to -30 mV window tightened by a guard band g = 3 sigma + dT on each side. "
        f"sigma = {sigma:.3g} mV is the largest standard deviation of VIT+ or VIT- over the {samples} mismatch samples at any corner and "
        f"common mode of the full run ({sigma_row.replace('_mismatch', '')}, {sigma_corner}, {sigma_vcm:g} V). Three of them are held "
        f"for the tester's repeatability and for parts in the tail of that spread. dT = {drift:.3g} mV is the largest change of either "
        f"trip point from 27 C to -40 C or 125 C at tt ({drift_row}, {drift_vcm:g} V, {drift_temp} C), the part's drift away from the "
        f"test temperature. Supply is not in g because the test runs at 4.5, 5.0 and 5.5 V. This gives g = {guard:.3g} mV.",
        "",
        f"The hysteresis moves with temperature, so its limit is scaled rather than shifted: 15 mV x k + 3 sigma_h, where "
        f"k = {ratio_h:.3g} is the largest ratio of the tt hysteresis at 27 C to that at {ratio_h_temp} C ({ratio_h_vcm:g} V, against "
        f"{300.15 / (ratio_h_temp + 273.15):.3g} for absolute temperature) and "
        f"sigma_h = {sigma_h:.3g} mV is the largest standard deviation of the hysteresis over its mismatch samples ({sigma_h_corner}, "
        f"{sigma_h_vcm:g} V). This gives {limit_h:.3g} mV, against {min(hysteresis_27):.3g} to {max(hysteresis_27):.3g} mV "
        "at 27 C over the five corners without mismatch.",
        "",
        table(["Test", "Common mode (V)", "Low limit (mV)", "High limit (mV)", "Typical (mV)"], [
            ["VIT+ test", "-7, 0, +12", f"{low:.1f}", f"{high:.1f}", show(vit_typ)],
            ["VIT- test", "-7, 0, +12", f"{low:.1f}", f"{high:.1f}", show(vif_typ)],
            ["Hysteresis test", "-7, 0, +12", f"{limit_h:.1f}", "", show(vit_typ - vif_typ)],
            ["RO edges test", "-7, 0, +12", "2", "2", "2"],
        ]),
        "",
        "The tester must supply:",
        "",
        table(["Resource", "Requirement"], [
            ["Differential source", "floating, +30 to -270 mV at 2 mV/us or slower, about 50 ohm per side"],
            ["Common mode", "-7, 0 and +12 V under the floating source"],
            ["Resolution", f"0.1 mV or finer at the pins, against g = {guard:.3g} mV"],
            ["Settling", f"the source follows its ramp within 0.1 mV, which the ramp crosses in {0.1e-3 / rate * 1e6:.2g} us"],
            ["VCC", "4.5, 5.0 and 5.5 V, ramped up before the first ramp"],
            ["RO load", "15 pF, compared at VCC/2"],
            ["Temperature", "27 C for the limits above, and -40 C and 125 C for characterisation"],
        ]),
        "",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/needlerx", help="a whole signoff run folder of the channel")
    parser.add_argument("--sweeps", default="build/datasheet", help="folder holding the datasheet sweeps, one --out folder each")
    parser.add_argument("--jobs", type=int, default=2, help="the -j the sweeps ran with, as make datasheet-runs was given it")
    parser.add_argument("--model", nargs="+", help="model.json files or patterns (default RUN/spec/model/*/model.json)")
    parser.add_argument("--allow-missing-model", action="store_true", help="write 'not run' for model cells with no file")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "needlerx.limits.toml"))
    parser.add_argument("--trip-deck", default=str(ROOT / "benches" / "trip.sp"))
    parser.add_argument("--root", default=str(ROOT), help="project root for the linked pictures")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        path = write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

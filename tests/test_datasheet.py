import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet

CORNER_TEMPS = {"tt": 27, "ss": -40, "ff": 125, "sf": 27, "fs": 27}
CORNER_VDD = {"tt": 5.0, "ss": 4.5, "ff": 5.5, "sf": 5.0, "fs": 5.0}


def point_folder(folder, corner, temp, params, printed):
    """One run folder as signoff sim leaves it: the deck's header and the figures in its log."""
    folder.mkdir(parents=True)
    header = [f"* run at {corner}, {CORNER_VDD[corner]:g} V, {temp:g} C", ".option seed=1", f".temp {temp:.1f}",
              f".param vdd={CORNER_VDD[corner]}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(header + [".include cells.spice", ".end"]) + "\n")
    log = ["Measurements for Transient Analysis", ""] + [f"{name:<20}=  {value:.6e}" for name, value in printed.items()]
    (folder / "run.log").write_text("\n".join(log + ["", "Total elapsed time (seconds) = 30.1", "ngspice-45 done"]) + "\n")


def netlists(folder):
    (folder / "netlists").mkdir(parents=True)
    for name in ("preamp.spice", "comp.spice", "atten.schematic.spice", "bias.schematic.spice", "obuf.schematic.spice"):
        (folder / "netlists" / name).write_text("")


def icc(vcm, corner):
    pins = (vcm - 3.0) / 9.0
    supply = 0.6 + max(-pins, 0) + 0.01 * list(CORNER_TEMPS).index(corner)
    return {"icc_ma": supply, "ipins_ma": pins, "icc_own_ma": supply + min(pins, 0)}


def make_inputs(tmp_path, values_lines):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("".join(values_lines))
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    netlists(run)

    sweeps = tmp_path / "sweeps"
    trip = sweeps / "trip_cm"
    (trip / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist\n"]
    for temp in (-40, 27, 125):
        for vcm in (-7, -4, -1, 2, 5, 9, 12):
            lines.append(f"vit_rising,tt temp={temp:.1f} vcm={vcm:.1f},{-96 + 0.02 * temp + 0.1 * vcm},mV,schematic\n")
            lines.append(f"vit_falling,tt temp={temp:.1f} vcm={vcm:.1f},{-128 - 0.05 * temp + 0.1 * vcm},mV,schematic\n")
    (trip / "spec" / "values.csv").write_text("".join(lines))
    netlists(trip)

    for name, corners, vcms in (("icc_cm", ["tt"], [-7, -4, 0, 2.5, 5, 9, 12]),
                                ("icc_corners", list(CORNER_TEMPS), [-7, 2.5, 12])):
        for corner in corners:
            for vcm in vcms:
                point_folder(sweeps / name / "spec" / "icc_cm" / f"{corner}_vcm_{vcm}", corner, CORNER_TEMPS[corner],
                             {"vcm": float(vcm)}, icc(vcm, corner))
        netlists(sweeps / name)
    for corner in CORNER_TEMPS:
        for temp in (-40, 27, 125):
            settle = 90.0 + (temp + 40) / 10 + list(CORNER_TEMPS).index(corner)
            point_folder(sweeps / "release_low" / "spec" / "release_low" / f"{corner}_temp_{temp}", corner, temp, {},
                         {"ro_end_v": CORNER_VDD[corner], "failsafe_settle_ns": settle})
    netlists(sweeps / "release_low")

    root = tmp_path / "root"
    for cell in ("atten", "preamp", "gain", "comp", "bias", "obuf", "enable"):
        path = f"layout/{cell}.png"
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    return run, sweeps, root


def generate(tmp_path, run, sweeps, root, models, allow_missing=True):
    out = tmp_path / "out"
    argv = ["--run", str(run), "--sweeps", str(sweeps), "--root", str(root), "--out", str(out), "--model", *map(str, models)]
    status = datasheet.main(argv + ["--allow-missing-model"] * allow_missing)
    return status, out / "datasheet.md"


def cells(text, label):
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if parts[0] == label:
            return parts
    raise AssertionError(f"no row {label}")


def values_lines():
    return (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)


@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_land_in_their_cells(tmp_path, reverse):
    lines = values_lines()
    body = lines[1:][::-1] if reverse else lines[1:]
    run, sweeps, root = make_inputs(tmp_path, [lines[0]] + body)
    status, sheet = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 0
    text = sheet.read_text()

    # parameter, conditions, min, typ, max, limit, unit, source, run
    assert cells(text, "VIT+")[2:9] == ["-105.5", "-96.1", "-86.4", "-200 to -30", "mV", "extracted", "full"]
    assert cells(text, "VIT-")[2:5] == ["-143.2", "-128.6", "-111.5"]
    assert cells(text, "Hysteresis")[2:6] == ["21.7", "32.5", "42.5", "at least 15"]
    assert cells(text, "VIT+ with mismatch")[2:5] == ["-97", "-96", "-78.2"]
    assert cells(text, "VIT+ at three sigma")[2:6] == ["-106.2", "-96", "-64.2", "-185 to -45"]
    assert cells(text, "VIT- at three sigma")[2:5] == ["-135", "-129", "-123"]
    assert cells(text, "Hysteresis at three sigma")[2:6] == ["28.76", "33", "37.24", "at least 18"]
    assert cells(text, "Pulse-width distortion, +-200 mV, at three sigma")[2:6] == ["9.515", "", "26.49", "at most 20"]
    assert cells(text, "Comparator input through the steps")[2:5] == ["60.5", "", "80.5"]
    assert cells(text, "Largest MIM voltage, attenuator")[2:6] == ["3.7", "3.7", "3.9", "at most 5"]
    assert cells(text, "Input current, -7 V")[2:6] == ["-0.686", "-0.6", "-0.44", "at least -0.8"]
    assert cells(text, "tPHL")[2:6] == ["22.68", "26", "31.65", "at most 50"]
    assert cells(text, "Start-up with mismatch")[2:5] == ["-4.99", "", "-4.74"]
    assert cells(text, "Supply current")[2:6] == ["0.663", "0.663", "0.663", "at most 1.5"]
    assert cells(text, "Supply current, every corner")[2:5] == ["0.6556", "0.6556", "0.6956"]
    assert cells(text, "Fail-safe settling after a low bit")[2:5] == ["90", "96.7", "110.5"]
    assert cells(text, "Model trip points against transistors")[2:9] == ["not run", "0.6", "not run", "at most 5", "mV", "model", "model"]
    assert cells(text, "Eye height, +-1.5 V")[3] == "2900"
    assert cells(text, "tPZL")[2:6] == ["4.9", "4.9", "6", "at most 50"]
    assert cells(text, "Enable from standby")[2:5] == ["0.66", "0.67", "0.81"]
    assert cells(text, "RE_N VIL")[2:6] == ["1.2", "1.33", "1.33", "at least 0.8"]
    assert cells(text, "H")[1:3] == ["any", "high impedance; standby once RE_N has held for the standby filter time"]
    assert "not run at ss, ff, sf, fs" in text
    assert (tmp_path / "out" / "trip_vs_cm.png").stat().st_size > 1000
    assert (tmp_path / "out" / "icc_vs_cm.png").stat().st_size > 1000


def test_guard_band_from_mismatch_and_drift(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    status, sheet = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 0
    text = sheet.read_text()
    # sigma of the ss, -7 V VIT+ samples (-78.2, -92.2, -85.2) is 7.0 mV; drift is tt VIT- 27 C to -40 C, 6.5 mV
    assert "sigma = 7 mV" in text
    assert "dT = 6.5 mV" in text
    assert cells(text, "VIT+ test")[:5] == ["VIT+ test", "-7, 0, +12", "-172.5", "-57.5", "-96.1"]
    # 15 mV x 32.5/25.0 + 3 x 1.414 mV
    assert cells(text, "Hysteresis test")[2] == "23.7"


def test_every_corner_of_the_model_fills_its_cells(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    models = []
    case = json.loads((CASES / "model_tt.json").read_text())
    for index, corner in enumerate(CORNER_TEMPS):
        data = dict(case, corner=corner, trip_error_mv=[0.6, 1.9, 0.3, 1.1, 0.8][index])
        models.append(tmp_path / f"{corner}.json")
        models[-1].write_text(json.dumps(data))
    for name in ("eye_200mv", "eye_1v5"):
        (root / "doc").mkdir(exist_ok=True)
        (root / "doc" / f"{name}.png").write_bytes(b"png")
    status, sheet = generate(tmp_path, run, sweeps, root, models, allow_missing=False)
    assert status == 0
    text = sheet.read_text()
    assert cells(text, "Model trip points against transistors")[2:5] == ["0.3", "0.6", "1.9"]
    assert "eye_1v5.png" in text


def test_missing_model_fails_without_the_flag(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    status, _ = generate(tmp_path, run, sweeps, root, [tmp_path / "nowhere" / "*.json"], allow_missing=False)
    assert status == 1


def test_missing_eye_picture_fails_with_a_whole_model(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    models = []
    for corner in CORNER_TEMPS:
        models.append(tmp_path / f"{corner}.json")
        models[-1].write_text(json.dumps(dict(json.loads((CASES / "model_tt.json").read_text()), corner=corner)))
    status, _ = generate(tmp_path, run, sweeps, root, models, allow_missing=False)
    assert status == 1


def test_model_file_lacking_a_field_fails(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    data = json.loads((CASES / "model_tt.json").read_text())
    del data["eye"]["1v5"]["width_ui"]
    broken = tmp_path / "model.json"
    broken.write_text(json.dumps(data))
    status, _ = generate(tmp_path, run, sweeps, root, [broken])
    assert status == 1


def test_missing_values_fail(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    (run / "spec" / "values.csv").unlink()
    status, _ = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 1


@pytest.mark.parametrize("damage", ["value", "field", "header", "corner", "row"])
def test_garbled_values_fail(tmp_path, damage):
    lines = values_lines()
    if damage == "value":
        lines[2] = lines[2].replace("-96.1", "-96.1.3")
    elif damage == "field":
        lines[2] = lines[2].replace(",mV,schematic", ",mV")
    elif damage == "header":
        lines[0] = "row,value,where,unit,netlist\n"
    elif damage == "corner":
        lines[2] = lines[2].replace("tt temp=27", "typical temp=27")
    else:
        lines = [line for line in lines if not line.startswith("iin_12v,")]
    run, sweeps, root = make_inputs(tmp_path, lines)
    status, _ = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 1


def test_missing_sweep_point_fails(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    shutil.rmtree(sweeps / "icc_corners" / "spec" / "icc_cm" / "ss_vcm_12")
    status, _ = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 1


def test_release_that_ends_low_fails(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    log = sweeps / "release_low" / "spec" / "release_low" / "sf_temp_125" / "run.log"
    log.write_text(log.read_text().replace("5.000000e+00", "1.000000e-02", 1))
    status, _ = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 1


def test_missing_layout_picture_fails(tmp_path):
    run, sweeps, root = make_inputs(tmp_path, values_lines())
    (root / "layout" / "comp.png").unlink()
    status, _ = generate(tmp_path, run, sweeps, root, [CASES / "model_tt.json"])
    assert status == 1


def test_three_sigma_needs_two_samples_in_a_group():
    point = datasheet.Point("tt", 27, 0.0, None, 1)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.three_sigma([datasheet.Figure("hysteresis_mismatch", point, 30.0)], "hysteresis_mismatch")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.three_sigma([], "hysteresis_mismatch")


def test_a_statistic_row_gives_its_bounds_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("row,where,value,unit,netlist\n"
                    "hysteresis_3sigma,\"ss vcm=12, 3sigma of 30 samples\",15.19,mV,extracted\n"
                    "hysteresis,ss temp=-40 vcm=12,23.3,mV,extracted\n")
    figures = datasheet.read_values(good, CORNER_TEMPS)
    assert [(figure.name, figure.point.corner, figure.point.vcm, figure.point.sample, figure.value) for figure in figures] == [
        ("hysteresis_3sigma", "ss", 12.0, None, 15.19), ("hysteresis", "ss", 12.0, None, 23.3)]
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\n"
                   "hysteresis_3sigma,\"ss vcm=12, 3sigma of thirty\",15.19,mV,extracted\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(bad, CORNER_TEMPS)


def test_sweep_command_names_the_jobs_it_ran_with():
    sweep = datasheet.SWEEPS["release_low"]
    assert sweep.command("build/datasheet/release_low").endswith("--samples 0 -j 2 --out build/datasheet/release_low")
    assert " -j 8 --out " in sweep.command("out", 8)
    assert " -j 2 " not in sweep.command("out", 8)

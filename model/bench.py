"""Command bench `model`: fits the model at the corner from block simulations, runs the channel's
transistor trip points at common modes that the fit did not use, and compares; then the model's eye
records, its delays at +-1.5 V and +-200 mV beside the transistor switching runs, and its delay
against overdrive beside transistor steps. Writes params.json and model.json in $SIGNOFF_DIR."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pattern  # noqa: E402
from model import eye, fit, params, spice  # noqa: E402
from model.cable import Driver, Line  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.comp import Comp  # noqa: E402
from model.noise import Noise  # noqa: E402

CHECK_VCM = (-4.0, 5.0, 9.0)
WINDOW = (-200.0, -30.0)
TEST_RAMP = 2e3            # the production test's 2 mV/us at the bus, V/s
EYE_BITS = 32767           # one PRBS15 period
EYE_LEVELS = {"200mv": 0.2, "1v5": 1.5}
OVERDRIVES = (0.02, 0.03, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5)
STEP_OVERDRIVES = (0.02, 0.05, 0.2, 1.5)
VOD = {"1v5": 2.185, "200mv": 0.29}   # the driver's open-circuit level for each level at the pins
DT = 0.5e-9
AFTER = 0.5e-6
SEED = 1
CELLS = ("atten", "bias", "preamp", "gain", "comp", "obuf", "enable")

# A - B steps with 5 ns edges from -1.5 V to VIT+ plus an overdrive, and from +1.5 V to VIT-
# less one, each end held 0.5 us
OVERDRIVE_DECK = """needlerx delay against overdrive
.include {header}
.include {netlist}
.include {root}/ip/needlerx.sp
vcc vcc 0 {vdd}
vdiff diff 0 pwl({points})
bsa sa 0 v = {vcm} + v(diff)/2
bsb sb 0 v = {vcm} - v(diff)/2
rsa sa a 50
rsb sb b 50
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p
.control
save v(a) v(b) v(ro)
tran 0.5n {stop}
wrdata overdrive.dat v(a)-v(b) v(ro)
quit
.endc
.end
"""


class BenchError(Exception):
    pass


def environment():
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
           "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"],
           "process": os.environ["SIGNOFF_PROCESS"], "temp": float(os.environ["SIGNOFF_TEMP"]),
           "folder": Path(os.environ["SIGNOFF_DIR"])}
    seed = os.environ.get("SIGNOFF_SEED", "")
    env["seed"] = int(seed) if seed.strip() else SEED
    return env


def channel_deck(bench, env, vcm, vod=None):
    """A channel bench of benches/ with the corner's header and cells in place of its own includes,
    at common mode vcm and, where given, the driver's level vod, set by a .param after the last
    include (the last .param of a name holds in ngspice)."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    out = [lines[0], f".include {env['header']}", f".include {env['netlist']}"]
    found, sources, last = False, [text], 0
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            path = include.group(1)
            if Path(path).stem in CELLS and path.startswith("ip/"):
                continue
            sources.append((ROOT / path).read_text())
            line = f".include {ROOT / path}"
            last = len(out) + 1
        elif re.match(r"\.param\s+vcm=", line, re.I):
            line = re.sub(r"vcm=\S+", f"vcm={vcm}", line)
            found = True
        out.append(line)
    if not found:
        raise BenchError(f"benches/{bench}.sp sets no vcm")
    if vod is not None:
        if not any(re.search(r"^\.param\s.*\bvod\s*=", source, re.I | re.M) for source in sources):
            raise BenchError(f"benches/{bench}.sp and its includes set no vod")
        out.insert(last, f".param vod={vod}")
    return "\n".join(out) + "\n"


def run_in(env, name, text):
    folder = env["folder"] / name
    folder.mkdir(exist_ok=True)
    return folder, spice.run(folder, name, text)


def transistor_trip(env, vcm):
    _, log = run_in(env, f"trip_{vcm:g}", channel_deck("trip", env, vcm))
    values = spice.printed(log, ["vit_rising_mv", "vit_falling_mv"])
    return values["vit_rising_mv"] * 1e-3, values["vit_falling_mv"] * 1e-3


def switching_figures(rising, falling):
    """Worst delays, pulse skew and pulse-width distortion, in ns, from (instant, delay) lists."""
    return {"tplh_ns": max(d for _, d in rising) * 1e9, "tphl_ns": max(d for _, d in falling) * 1e9,
            "skew_ns": max(measure.pulse_skews(rising, falling)) * 1e9,
            "pwd_ns": max(measure.pulse_width_distortions(rising, falling)) * 1e9}


def transistor_switching(env, level):
    name = "switching" if level == "1v5" else f"switching_{level}"
    folder, _ = run_in(env, name, channel_deck("switching", env, 0.0, VOD[level]))
    time, (differential, output, supply) = measure.read_wrdata(folder / "switching.dat", 3)
    return switching_figures(*measure.edge_delays(time, differential, output, 0.5 * supply[-1]))


def step_points(rise, fall, overdrives, begin, before=0.2e-6, after=AFTER, edge=5e-9):
    """PWL breakpoints and (instant, start, end, trip) of each step: for each overdrive, a rising
    step then a falling one, each from its start level held `before`, its end held `after`."""
    points, steps = [(0.0, -1.5)], []
    t = begin
    for overdrive in overdrives:
        for start, end, trip in ((-1.5, rise + overdrive, rise), (1.5, fall - overdrive, fall)):
            points += [(t, points[-1][1]), (t + edge, start), (t + before, start), (t + before + edge, end)]
            steps.append((t + before, start, end, trip))
            t += before + after
    return points, steps, t


def step_delay(t, v, step, edges):
    """From A - B crossing the trip point to the first RO edge of the step's sense, within AFTER
    of the step; edges are [(instant, sense)]."""
    instant, start, end, trip = step
    sense = 1 if end > start else -1
    window = (t >= instant) & (t <= instant + AFTER)
    through = [c for c, s in eye.zero_crossings(t[window], v[window] - trip) if s == sense]
    after = [c for c, s in edges if s == sense and instant <= c <= instant + AFTER]
    if not through or not after:
        raise BenchError(f"no RO edge for the step at {instant:g} s")
    return after[0] - through[0]


def transistor_overdrive(env, rise, fall):
    begin = 0.5e-6
    points, steps, stop = step_points(rise, fall, STEP_OVERDRIVES, begin)
    text = OVERDRIVE_DECK.format(header=env["header"], netlist=env["netlist"], root=ROOT, vdd=env["vdd"],
                                 vcm=0.0, points=" ".join(f"{a:.12g} {b:.9g}" for a, b in points),
                                 stop=f"{stop:.9g}")
    folder, _ = run_in(env, "overdrive", text)
    data = spice.table(folder / "overdrive.dat", 2)
    t, v, ro = data[:, 0], data[:, 1], data[:, 2]
    edges = eye.zero_crossings(t, ro - env["vdd"] / 2)
    delays = [step_delay(t, v, step, edges) for step in steps]
    return delays[0::2], delays[1::2]


def comparator_ramp(atten, preamp):
    """The production test's ramp as the comparator sees it at 0 V, through the mean of the
    preamplifier's gains with CO low and high, V/s."""
    vic = atten.vic(0.0)
    return TEST_RAMP * atten.k * 0.5 * (preamp.at(vic, False)[1] + preamp.at(vic, True)[1])


def mean_out_cm(preamp):
    """The preamplifier's output common mode at each fit point, the mean of its two states', where
    the comparator alone is fitted."""
    return tuple(0.5 * (low + high) for low, high in zip(preamp.out_cm_low, preamp.out_cm_high))


def fit_channel(env, pool, tripped=None):
    """The model at this corner: the attenuator, the preamplifier at DC, the comparator's trip
    points and the gain stage's and comparator's law in turn, each setting where the next is taken;
    the rest alongside in the pool. tripped(rise, fall) is called with the trip points at 0 V at
    the bus as soon as they are known. Returns the channel and the fits' own agreement."""
    folder, vdd = env["folder"], env["vdd"]
    atten = fit.fit_atten(folder, env)
    vics = [atten.vic(vcm) for vcm in fit.FIT_VCM]
    preamp = fit.fit_preamp(folder, env, vics)
    pole = pool.submit(fit.preamp_pole, folder, env, preamp, vics[1])
    noise = pool.submit(fit.noise_rms, folder, env, atten, preamp)
    obuf = pool.submit(fit.fit_obuf, folder, env, vdd)
    cms = mean_out_cm(preamp)
    rise, fall = fit.comp_trips(folder, env, cms, vdd, comparator_ramp(atten, preamp))
    trips = dict(cm=cms, rise=tuple(rise), fall=tuple(fall))
    if tripped:
        # the trip points alone, before the law is fitted
        placeholder = Comp(**trips, limit=1.0, tau=1.0, t0_rise=0, q_rise=1, vc_rise=0, t0_fall=0, q_fall=1, vc_fall=0)
        tripped(*Channel(atten, preamp, placeholder, None, None).trip_points(0.0))
    law, law_miss = fit.comp_law(folder, env, cms[1], rise[1], fall[1], preamp.swing, vdd, DT)
    tau, tau_zero, step_lags = pole.result()
    preamp = replace(preamp, tau=tau, tau_zero=tau_zero)
    agreement = {"preamp_step_lag_ns": {"transistor": step_lags[0] * 1e9, "model": step_lags[1] * 1e9},
                 "comp_step_miss_pct": law_miss * 100}
    return Channel(atten=atten, preamp=preamp, comp=Comp(**trips, **law), obuf=obuf.result(),
                   noise=Noise(bus_rms=noise.result(), tau=preamp.tau)), agreement


def worst_in_window(values, window):
    """The value with the least margin to either end of the window."""
    low, high = window
    return min(values, key=lambda v: min(v - low, high - v))


def model_overdrive(model, rise, fall):
    """The model's delays for the same steps, without the cable."""
    begin = 2e-6
    points, steps, stop = step_points(rise, fall, OVERDRIVES, begin)
    t = np.arange(0, stop, DT)
    v = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    edges = model.receive(t, v, 0.0, high=False)
    delays = [step_delay(t, v, step, edges) for step in steps]
    return delays[0::2], delays[1::2]


def model_switching(model, line, level):
    """The switching bench's bits and driver, at the driver's level for `level`, through the model's
    cable at 0 V."""
    bits = pattern.SWITCHING_BITS
    driver = Driver(rate=10e6)
    start = 2e-6
    t, u = driver.waveform(bits, VOD[level], DT, start=start, tail=1e-6)
    pins = line.response(u, DT)
    edges = model.receive(t, pins, 0.0, high=True)
    inputs = eye.zero_crossings(t[t > start], pins[t > start])
    return switching_figures(*eye.delays(inputs, [e for e in edges if e[0] > start]))


def delay_error_pct(overdrives, model, step_overdrives, transistor):
    """The worst |model - transistor| / transistor x 100 over the transistor steps; model and
    transistor are (rising, falling) lists of delays at overdrives and step_overdrives, and each
    step's overdrive must be among the model's."""
    worst = None
    for overdrive, *pair in zip(step_overdrives, *transistor, strict=True):
        near = [n for n, value in enumerate(overdrives) if abs(value - overdrive) < 1e-9]
        if not near:
            raise BenchError(f"the model has no step at {overdrive * 1e3:g} mV of overdrive")
        for edge, delay in enumerate(pair):
            if not delay > 0:
                raise BenchError(f"transistor delay {delay!r} at {overdrive * 1e3:g} mV")
            error = abs(model[edge][near[0]] - delay) / delay * 100
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BenchError("no transistor steps")
    return worst


def eye_record(model, line, level, seed):
    """PRBS15 at 10 Mbps at the level given at the pins, with the model's noise drawn from seed."""
    bits = eye.prbs15(EYE_BITS)
    driver = Driver(rate=10e6)
    start = 2e-6
    ui = 1 / driver.rate
    t, u = driver.waveform(bits, level / line.dc_gain, DT, start=start, tail=1e-6)
    pins = line.response(u, DT) + model.noise.draws(len(t), DT, seed)
    arrival = start + line.delay + driver.edge / 2
    h, phase = eye.height(t, pins, bits, arrival, ui)
    edges = model.receive(t, pins, 0.0, high=True)
    w = eye.width([e for e in edges if e[0] > start], bits, arrival, ui)
    return {"height_mv": h * 1e3, "width_ui": w, "bits": int(len(bits)), "phase_ui": phase}, (t, pins, edges, arrival)


def main():
    env = environment()
    folder = env["folder"]
    about = {k: env[k] for k in ("corner", "process", "vdd", "temp")}
    # the channel's transistor runs go ahead while the blocks are fitted
    with ThreadPoolExecutor(max_workers=2) as pool, ThreadPoolExecutor(max_workers=2) as fits:
        trips = {vcm: pool.submit(transistor_trip, env, vcm) for vcm in CHECK_VCM}
        switching = {level: pool.submit(transistor_switching, env, level) for level in VOD}
        # the overdrive steps are set from the model's trip points at 0 V, within its agreement
        steps = {}
        model, agreement = fit_channel(env, fits, lambda rise, fall: steps.update(
            rise=rise, fall=fall, job=pool.submit(transistor_overdrive, env, rise, fall)))
        params.save(model, folder / "params.json", about)
        model, _ = params.load(folder / "params.json")
        model_rise0, model_fall0 = steps["rise"], steps["fall"]
        if model.trip_points(0.0) != (model_rise0, model_fall0):
            raise BenchError("the trip points at 0 V moved between the fit and the saved parameters")
        trips = {vcm: job.result() for vcm, job in trips.items()}
        switching = {level: job.result() for level, job in switching.items()}
        overdrive = steps["job"].result()

    rows, errors = [], []
    for vcm in CHECK_VCM:
        model_rise, model_fall = model.trip_points(vcm)
        rise, fall = trips[vcm]
        errors += [abs(model_rise - rise), abs(model_fall - fall)]
        rows.append({"vcm": vcm, "model_rising_mv": model_rise * 1e3, "model_falling_mv": model_fall * 1e3,
                     "transistor_rising_mv": rise * 1e3, "transistor_falling_mv": fall * 1e3})
    # how far the production test's ramp reads each trip point beyond a ramp ten times slower, at 0 V
    vic0 = model.atten.vic(0.0)
    cm0 = 0.5 * (model.preamp.at(vic0, False)[2] + model.preamp.at(vic0, True)[2])
    trips0 = model.comp.trips(cm0)
    slow = fit.comp_slow(folder, env, cm0, env["vdd"], comparator_ramp(model.atten, model.preamp) / 10, *trips0)
    lag = [abs(model.preamp.inverse(ramp, vic0, high) - model.preamp.inverse(still, vic0, high)) / model.atten.k
           for ramp, still, high in zip(trips0, slow, (False, True))]
    widths0 = model.widths(0.0)
    grid = np.linspace(-7, 12, 39)
    curve = [model.trip_points(vcm) for vcm in grid]
    rising = [1e3 * r for r, _ in curve]
    falling = [1e3 * f for _, f in curve]

    line = Line()
    eyes = {}
    for name, level in EYE_LEVELS.items():
        eyes[name], _ = eye_record(model, line, level, env["seed"])
    od_rise, od_fall = model_overdrive(model, model_rise0, model_fall0)
    delays = {level: {"model": model_switching(model, line, level), "transistor": switching[level]} for level in VOD}
    delay_error = delay_error_pct(OVERDRIVES, (od_rise, od_fall), STEP_OVERDRIVES, overdrive)
    pwd_error = abs(delays["200mv"]["model"]["pwd_ns"] - delays["200mv"]["transistor"]["pwd_ns"])

    result = {
        **about,
        "seed": env["seed"],
        "source": "model fitted to block simulations at the corner (preamp and comp extracted where drawn)",
        "trip": rows,
        "trip_error_mv": max(errors) * 1e3,
        "ramp_lag": {"rising_mv": lag[0] * 1e3, "falling_mv": lag[1] * 1e3,
                     "note": "trip points read at 2 mV/us less those read at 0.2 mV/us, at the bus, 0 V"},
        "model_trip_cm": {"vcm": grid.tolist(), "rising_mv": rising, "falling_mv": falling},
        "hysteresis_0v": {"switched_mv": widths0[0] * 1e3, "comparator_mv": widths0[1] * 1e3,
                          "note": "the model's VIT+ - VIT- at 0 V: the preamplifier's switched width over k, and the rest"},
        "noise": {"preamp_input_uv_rms": model.noise.bus_rms * model.atten.k * 1e6,
                  "bus_uv_rms": model.noise.bus_rms * 1e6, "band_hz": [1e3, 1e10],
                  "note": "estimate from .noise"},
        "eye": eyes,
        "fit": agreement,
        "delays": delays["1v5"],
        "delays_200mv": delays["200mv"],
        "pwd_200mv_error_ns": pwd_error,
        "delay_error_pct": delay_error,
        "overdrive": {"overdrive_mv": [1e3 * o for o in OVERDRIVES],
                      "model_tplh_ns": [1e9 * d for d in od_rise], "model_tphl_ns": [1e9 * d for d in od_fall],
                      "transistor_overdrive_mv": [1e3 * o for o in STEP_OVERDRIVES],
                      "transistor_tplh_ns": [1e9 * d for d in overdrive[0]],
                      "transistor_tphl_ns": [1e9 * d for d in overdrive[1]]},
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"trip_error_mv = {result['trip_error_mv']:.4g}")
    print(f"vit_rising_mv = {worst_in_window(rising, WINDOW):.4g}")
    print(f"vit_falling_mv = {worst_in_window(falling, WINDOW):.4g}")
    print(f"hysteresis_mv = {min(r - f for r, f in zip(rising, falling)):.4g}")
    print(f"ramp_lag_mv = {max(lag) * 1e3:.4g}")
    print(f"switched_width_mv = {widths0[0] * 1e3:.4g}")
    print(f"comp_width_mv = {widths0[1] * 1e3:.4g}")
    for row in rows:
        tag = f"{row['vcm']:+g}".replace("+", "p").replace("-", "m")
        print(f"vit_rising_{tag}_mv = {row['model_rising_mv']:.4g}")
        print(f"vit_falling_{tag}_mv = {row['model_falling_mv']:.4g}")
    for name, figures in eyes.items():
        print(f"eye_{name}_height_mv = {figures['height_mv']:.4g}")
        print(f"eye_{name}_width_ui = {figures['width_ui']:.4g}")
    for level, sources in delays.items():
        tag = "" if level == "1v5" else f"_{level}"
        for source, figures in sources.items():
            for key, value in figures.items():
                print(f"{source}_{key.replace('_ns', tag + '_ns')} = {value:.4g}")
    print(f"pwd_200mv_error_ns = {pwd_error:.4g}")
    for overdrive_v, rise, fall in zip(OVERDRIVES, od_rise, od_fall):
        print(f"model_tplh_od{1e3 * overdrive_v:g}mv_ns = {rise * 1e9:.4g}")
        print(f"model_tphl_od{1e3 * overdrive_v:g}mv_ns = {fall * 1e9:.4g}")
    for overdrive_v, rise, fall in zip(STEP_OVERDRIVES, *overdrive):
        print(f"transistor_tplh_od{1e3 * overdrive_v:g}mv_ns = {rise * 1e9:.4g}")
        print(f"transistor_tphl_od{1e3 * overdrive_v:g}mv_ns = {fall * 1e9:.4g}")
    print(f"delay_error_pct = {delay_error:.4g}")
    print(f"noise_bus_uv_rms = {result['noise']['bus_uv_rms']:.4g}")


def run():
    try:
        main()
    except (spice.SimulationError, fit.FitError, params.ParameterError, BenchError, measure.RecordError,
            KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {type(error).__name__}: {error}")


if __name__ == "__main__":
    run()

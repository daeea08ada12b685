"""Block simulations at one corner and the model's parameters fitted to them.

Each deck includes the corner's header and the cells' netlist that signoff supplies, so the drawn
preamp and comp are simulated as extracted. The fit common modes are -7, 0 and +12 V at the bus.
The attenuator and the preamplifier are linear in their small signal, taken from .ac; the gain stage
and comparator are fitted to steps, through the model's own decision. The preamplifier's CO is tied
high and low at each fit common mode for its two shifts, and low wherever else it is simulated.
"""

from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import optimize

from model import eye, spice
from model.atten import Atten
from model.comp import Comp
from model.obuf import Obuf
from model.preamp import Preamp

FIT_VCM = (-7.0, 0.0, 12.0)
# OP - ON, clear of the trip points (about +-6 to +-13 mV) at both ends
COMP_SPAN = 0.025
BAND = 1e9                 # highest frequency of the small-signal fits, Hz
ATTEN_BAND = 5e7           # the attenuator's: its mid-band dip; above it the drawn MIMs lift the gain

HEAD = """{title}
.include {header}
.include {netlist}
vcc vcc 0 {vdd}
"""

ATTEN = """
xbias vcc 0 nbias pbias 0 bias
vd d 0 0
{pins}
.options noopiter
.control
dc vd -0.3 0.1 0.01
wrdata atten_dc.dat {vectors}
ac dec 20 1e5 1e10
wrdata atten_ac.dat {ac}
quit
.endc
.end
"""

ATTEN_PINS = """vc{j} c{j} 0 {vcm}
ea{j} sa{j} c{j} d 0 0.5
eb{j} sb{j} c{j} d 0 -0.5
vpa{j} sa{j} a{j} 0 ac 0.5
vpb{j} sb{j} b{j} 0 ac -0.5
x{j} a{j} b{j} xp{j} xn{j} vcc 0 0 atten
xp{j} xp{j} xn{j} op{j} on{j} nbias pbias vcc 0 0 0 preamp
xg{j} op{j} on{j} gp{j} gn{j} nbias vcc 0 gain
xc{j} gp{j} gn{j} co{j} nbias pbias vcc 0 0 comp
"""

PREAMP = """
xbias vcc 0 nbias pbias 0 bias
vd d 0 0
{stages}
.options noopiter
.control
dc vd -0.4 0.4 0.01
wrdata preamp_wide.dat {vectors}
dc vd -0.03 0.01 0.0005
wrdata preamp_fine.dat {vectors}
quit
.endc
.end
"""

# CO tied to co, vcc or 0
PREAMP_STAGE = """vc{j} c{j} 0 {vic}
ep{j} p{j} c{j} d 0 0.5
en{j} n{j} c{j} d 0 -0.5
x{j} p{j} n{j} op{j} on{j} nbias pbias vcc 0 0 {co} preamp
"""

# the small signal at the shift with CO low, loaded by the gain stage and comparator; then the
# channel's largest input, the bus at +-1.5 V, as steps about the shift with 1 ns edges
PREAMP_STEP = """
xbias vcc 0 nbias pbias 0 bias
vc c 0 {vic}
vd d 0 dc {shift} ac 1 pwl(0 {low} 100n {low} 101n {high} 300n {high} 301n {low} 500n {low})
ep p c d 0 0.5
en n c d 0 -0.5
x1 p n op on nbias pbias vcc 0 0 0 preamp
xg op on gp gn nbias vcc 0 gain
xc gp gn co nbias pbias vcc 0 0 comp
xo co ro vcc 0 vcc obuf
cl ro 0 15p
.control
ac dec 20 1e5 1e10
wrdata preamp_ac.dat real(v(op, on)) imag(v(op, on))
save v(d) v(op) v(on)
tran 0.1n 500n
wrdata preamp_step.dat v(d) v(op, on)
quit
.endc
.end
"""

# a ramp up then down at the rate that the production test's 2 mV/us at the bus gives at the
# comparator input, so the trip points carry the same lag as that test reads
COMP = """
xbias vcc 0 nbias pbias 0 bias
vd d 0 pwl(0 {low} 1u {low} {top} {high} {turn} {high} {end} {low})
{stages}
.control
save v(d) {saves}
tran 2n {end} 0 10n
wrdata comp_ramp.dat v(d) {saves}
quit
.endc
.end
"""

# the same comparator, jumped to 3 mV short of each trip point inside its hysteresis, where it
# holds its state, and ramped through it at a tenth of the test's rate (a DC sweep here jumps
# between states inside the hysteresis, so it can't read static trip points)
COMP_SLOW = """
xbias vcc 0 nbias pbias 0 bias
vd d 0 pwl({points})
{stages}
.control
save v(d) v(co0)
tran 2n {end} 0 10n
wrdata comp_slow.dat v(d) v(co0)
quit
.endc
.end
"""

COMP_STAGE = """vc{j} c{j} 0 {cm}
ep{j} p{j} c{j} d 0 0.5
en{j} n{j} c{j} d 0 -0.5
xg{j} p{j} n{j} gp{j} gn{j} nbias vcc 0 gain
xc{j} gp{j} gn{j} co{j} nbias pbias vcc 0 0 comp
xo{j} co{j} ro{j} vcc 0 vcc obuf
cl{j} ro{j} 0 15p
"""

# steps at OP - ON into the gain stage and comparator, 1 ns edges from stiff sources, so their own
# lag shows apart from the preamp's
COMP_STEP = """
xbias vcc 0 nbias pbias 0 bias
vc c 0 {cm}
vd d 0 pwl({points})
ep p c d 0 0.5
en n c d 0 -0.5
xg p n gp gn nbias vcc 0 gain
xc gp gn co nbias pbias vcc 0 0 comp
xo co ro vcc 0 vcc obuf
cl ro 0 15p
.control
save v(d) v(co)
tran 0.5n {stop}
wrdata comp_step.dat v(d) v(co)
quit
.endc
.end
"""

OBUF = """
vco co 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 220n 0)
xo co ro vcc 0 vcc obuf
cl ro 0 15p
.control
tran 0.02n 220n
wrdata obuf.dat v(co) v(ro)
quit
.endc
.end
"""

# the front end from the pins at the rising trip point, CO low, for the noise at OP - ON
NOISE = """
xbias vcc 0 nbias pbias 0 bias
vc c 0 {vcm}
vd d 0 dc {vd} ac 1
ea sa c d 0 0.5
eb sb c d 0 -0.5
xa sa sb xp xn vcc 0 0 atten
x1 xp xn op on nbias pbias vcc 0 0 0 preamp
xg op on gp gn nbias vcc 0 gain
xc gp gn co nbias pbias vcc 0 0 comp
xo co ro vcc 0 vcc obuf
cl ro 0 15p
.control
noise v(op, on) vd dec 20 1e3 1e10
setplot noise2
let onoise_v = onoise_total
echo "onoise_v = $&onoise_v"
quit
.endc
.end
"""


class FitError(Exception):
    pass


def head(title, env):
    return HEAD.format(title=title, header=env["header"], netlist=env["netlist"], vdd=env["vdd"])


def crossing(x, y, level=0.0):
    """The first x where y crosses level, by linear interpolation; none fails."""
    found = eye.zero_crossings(np.asarray(x), np.asarray(y) - level)
    if not found:
        raise FitError("no crossing")
    return found[0][0]


def rational_fit(frequency, response, zeros, poles, name, band=BAND, iterations=30, tolerance=0.1):
    """(num, den) of (1 + b1 s + ...) / (1 + a1 s + ...) with `zeros` and `poles` coefficients, fitted
    to a response of unit gain at low frequency up to `band`: Sanathanan and Koerner's iteration,
    linear least squares on (N - H D) / (H D) with D from the step before. Fails on a pole in the
    right half plane or a miss of more than `tolerance` of the response."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    keep = frequency <= band
    scale = 1.0 / (2 * np.pi * band)
    s, h = 2j * np.pi * frequency[keep] * scale, response[keep]
    power = lambda n: np.column_stack([s ** (j + 1) for j in range(n)])
    rows = np.column_stack([power(zeros), -h[:, None] * power(poles)])
    weight = 1.0 / np.abs(h)
    for _ in range(iterations):
        a = rows * weight[:, None]
        b = (h - 1) * weight
        theta, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
        den = 1 + power(poles) @ theta[zeros:]
        weight = 1.0 / np.abs(h * den)
    num = np.array([theta[j] * scale ** (j + 1) for j in range(zeros)])
    den = np.array([theta[zeros + j] * scale ** (j + 1) for j in range(poles)])
    if np.any(np.roots([*reversed(den), 1.0]).real >= 0):
        raise FitError(f"{name}: the fitted response has a pole in the right half plane")
    w = 2j * np.pi * frequency[keep]
    model = np.polyval([*reversed(num), 1.0], w) / np.polyval([*reversed(den), 1.0], w)
    miss = np.max(np.abs(model / h - 1))
    if miss > tolerance:
        raise FitError(f"{name}: the fitted response misses the small signal by {100 * miss:.1f} %")
    return tuple(num), tuple(den)


def fit_atten(folder, env):
    pins = "".join(ATTEN_PINS.format(j=j, vcm=vcm) for j, vcm in enumerate(FIT_VCM))
    vectors = " ".join(f"v(xp{j},xn{j}) v(xp{j}) v(xn{j}) v(x{j}.vm) i(vpa{j}) i(vpb{j})" for j in range(3))
    ac = " ".join(f"real(v(xp{j},xn{j})) imag(v(xp{j},xn{j}))" for j in range(3))
    spice.run(folder, "atten", head("attenuator at the fit common modes", env)
              + ATTEN.format(pins=pins, vectors=vectors, ac=ac))
    dc = spice.table(Path(folder) / "atten_dc.dat", 18)
    vd = dc[:, 0]
    near = np.argmin(abs(vd + 0.1))
    k, vic, vm, ibus = [], [], [], []
    for j in range(3):
        column = 1 + 6 * j
        k.append(np.polyfit(vd, dc[:, column], 1)[0])
        vic.append(0.5 * (dc[near, column + 1] + dc[near, column + 2]))
        vm.append(dc[near, column + 3])
        # currents into the pins, out of the bus, reach VM
        ibus.append(dc[near, column + 4] + dc[near, column + 5])
    ac_data = spice.table(Path(folder) / "atten_ac.dat", 6)
    frequency = np.tile(ac_data[:, 0], 3)
    # each common mode's response over its own at the lowest frequency (the source drives A - B
    # negative there)
    response = [ac_data[:, 1 + 2 * j] + 1j * ac_data[:, 2 + 2 * j] for j in range(3)]
    response = np.concatenate([h / h[0].real for h in response])
    num, den = rational_fit(frequency, response, 2, 2, "attenuator", band=ATTEN_BAND)
    return Atten.fit(FIT_VCM, k, vic, vm, ibus, num, den)


def fit_preamp(folder, env, vics):
    """Shift, gain and output common mode with CO low and with CO high, and the swing, at DC; the
    gain stage's gates draw no current, so it is left off here. The pole and zero come from
    preamp_pole. A shift with CO high that is not the more negative one fails."""
    states = [(vic, co) for co in ("0", "vcc") for vic in vics]
    stages = "".join(PREAMP_STAGE.format(j=j, vic=vic, co=co) for j, (vic, co) in enumerate(states))
    vectors = " ".join(f"v(op{j},on{j}) v(op{j}) v(on{j})" for j in range(len(states)))
    spice.run(folder, "preamp", head("preamplifier at the fit input common modes, CO low and high", env)
              + PREAMP.format(stages=stages, vectors=vectors))
    wide = spice.table(Path(folder) / "preamp_wide.dat", 3 * len(states))
    fine = spice.table(Path(folder) / "preamp_fine.dat", 3 * len(states))
    shift, gain, out_cm, swing = [], [], [], []
    for j in range(len(states)):
        column = 1 + 3 * j
        x, od = fine[:, 0], fine[:, column]
        s = crossing(x, od)
        near = np.abs(x - s) < 0.002
        gain.append(np.polyfit(x[near], od[near], 1)[0])
        shift.append(s)
        cm = 0.5 * (fine[:, column + 1] + fine[:, column + 2])
        out_cm.append(np.interp(s, x, cm))
        swing.append(0.5 * (wide[-1, column] - wide[0, column]))
    n = len(vics)
    low, high = slice(0, n), slice(n, 2 * n)
    try:
        return Preamp(vic=tuple(vics), shift_low=tuple(shift[low]), shift_high=tuple(shift[high]),
                      gain_low=tuple(gain[low]), gain_high=tuple(gain[high]), out_cm_low=tuple(out_cm[low]),
                      out_cm_high=tuple(out_cm[high]), swing=float(np.mean(swing)), tau=float("nan"),
                      tau_zero=float("nan"))
    except ValueError as error:
        raise FitError(f"{error}: {np.round(np.array(shift[low]) * 1e3, 3)} mV with CO low, "
                       f"{np.round(np.array(shift[high]) * 1e3, 3)} mV with CO high")


def preamp_pole(folder, env, preamp, vic):
    """(tau, tau_zero, lags): the pole and the feedthrough zero from the small signal of OP - ON at
    the shift with CO low, loaded by the gain stage and comparator; then the zero crossings of OP - ON after the
    large steps, transistors and model, as (transistor, model) in s. A model that misses the large
    step by more than 20 % fails."""
    shift, gain, _ = preamp.at(vic, False)
    spice.run(folder, "preamp_step", head("preamplifier small signal and step", env)
              + PREAMP_STEP.format(vic=vic, shift=shift, low=shift - 0.15, high=shift + 0.15))
    ac = spice.table(Path(folder) / "preamp_ac.dat", 2)
    (b1,), (a1,) = rational_fit(ac[:, 0], (ac[:, 1] + 1j * ac[:, 2]) / gain, 1, 1, "preamplifier")
    fitted = replace(preamp, tau=a1, tau_zero=-b1)
    step = spice.table(Path(folder) / "preamp_step.dat", 2)
    t, d, od = step[:, 0], step[:, 1], step[:, 2]
    dt = 0.02e-9
    grid = np.arange(0, t[-1], dt)
    model = fitted.respond(np.interp(grid, t, d), vic, dt, False)
    lags = []
    for lo, hi in ((50e-9, 250e-9), (250e-9, 450e-9)):
        window, near = (t >= lo) & (t <= hi), (grid >= lo) & (grid <= hi)
        edge = crossing(t[window], d[window], shift)
        lags.append((crossing(t[window], od[window]) - edge, crossing(grid[near], model[near]) - edge))
    transistor, model = np.mean(lags, axis=0)
    if abs(model - transistor) > 0.2 * transistor:
        raise FitError(f"preamplifier: the small-signal fit crosses zero {model * 1e9:.2f} ns after the large "
                       f"step, the transistors {transistor * 1e9:.2f} ns")
    return fitted.tau, fitted.tau_zero, (float(transistor), float(model))


def comp_trips(folder, env, cms, vdd, ramp):
    """(rise, fall) lists at the common modes cms, read by a ramp of `ramp` V/s at the comparator input."""
    low, high = -COMP_SPAN, COMP_SPAN
    top = 1e-6 + (high - low) / ramp
    turn, end = top + 1e-6, 2 * top
    stages = "".join(COMP_STAGE.format(j=j, cm=cm) for j, cm in enumerate(cms))
    saves = " ".join(f"v(co{j})" for j in range(3))
    spice.run(folder, "comp", head("comparator trip points at the fit common modes", env)
              + COMP.format(stages=stages, saves=saves, low=low, high=high, top=f"{top:.9g}",
                            turn=f"{turn:.9g}", end=f"{end:.9g}"))
    data = spice.table(Path(folder) / "comp_ramp.dat", 4)
    t, d = data[:, 0], data[:, 1]
    up, down = t < turn, t >= turn
    rise, fall = [], []
    for j in range(3):
        co = data[:, 2 + j]
        rise.append(np.interp(crossing(t[up], co[up], vdd / 2), t, d))
        fall.append(np.interp(crossing(t[down], co[down], vdd / 2), t, d))
    return rise, fall


def comp_slow(folder, env, cm, vdd, ramp, rise, fall, near=0.003):
    """(rise, fall) read at `ramp` V/s through 2 x near about each trip point, at common mode cm."""
    span = 2 * near / ramp
    t1 = 2e-6 + span
    t2 = t1 + 4e-6
    points = [(0, -COMP_SPAN), (1e-6, -COMP_SPAN), (1.1e-6, rise - near), (2e-6, rise - near),
              (t1, rise + near), (t1 + 1e-6, COMP_SPAN), (t1 + 2e-6, COMP_SPAN), (t1 + 2.1e-6, fall + near),
              (t2, fall + near), (t2 + span, fall - near)]
    end = t2 + span
    text = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    spice.run(folder, "comp_slow", head("comparator trip points at a slower ramp", env)
              + COMP_SLOW.format(stages=COMP_STAGE.format(j=0, cm=cm), points=text, end=f"{end:.9g}"))
    data = spice.table(Path(folder) / "comp_slow.dat", 2)
    t, d, co = data[:, 0], data[:, 1], data[:, 2]
    up, down = (t >= 2e-6) & (t <= t1), t >= t2
    return (float(np.interp(crossing(t[up], co[up], vdd / 2), t, d)),
            float(np.interp(crossing(t[down], co[down], vdd / 2), t, d)))


LAW_OVERDRIVES = (0.002, 0.005, 0.02, 0.1, 0.3)
LAW_FAR = 0.1              # beyond the other trip point, V
LAW_PERIOD = 300e-9        # each step's start held for half, its end for half


def law_steps(rise, fall, swing):
    """(start, end) of each step at OP - ON, a rise then a fall for each overdrive, from three
    starts: the middle of the hysteresis, which leaves the gain stage near the trip point as a slow
    input does; LAW_FAR beyond the other trip point; and the preamplifier's full swing."""
    middle = 0.5 * (rise + fall)
    starts = ((middle, middle), (fall - LAW_FAR, rise + LAW_FAR), (-swing, swing))
    return [pair for low, high in starts for overdrive in LAW_OVERDRIVES
            for pair in ((low, rise + overdrive), (high, fall - overdrive))]


def step_train(levels, first, period=LAW_PERIOD):
    """PWL points from `first` through each (start, end) in turn, and the instant of each step."""
    points, instants = [(0.0, first)], []
    for n, (start, end) in enumerate(levels):
        t = (n + 1) * period
        points += [(t - 1e-9, points[-1][1]), (t, start), (t + period / 2 - 1e-9, start), (t + period / 2, end)]
        instants.append(t + period / 2)
    return points, instants, (len(levels) + 1) * period + period / 2


def first_delays(edges, instants, window=LAW_PERIOD / 2):
    """From each step instant to the first edge of the sense the steps take in turn (rise, fall,
    ...) within window; none gives the window."""
    out = []
    for n, instant in enumerate(instants):
        sense = 1 if n % 2 == 0 else -1
        found = [e for e, s in edges if s == sense and instant - 0.5e-9 <= e <= instant + window]
        out.append(found[0] - instant if found else window)
    return np.array(out)


def comp_law(folder, env, cm, rise, fall, swing, vdd, dt):
    """The steps of law_steps at OP - ON into the gain stage and comparator, and law_fit to their
    delays on the model's grid dt. Returns (parameters, worst miss)."""
    levels = law_steps(rise, fall, swing)
    points, instants, stop = step_train(levels, -swing)
    text = " ".join(f"{t:.12g} {v:.9g}" for t, v in points)
    spice.run(folder, "comp_step", head("gain stage and comparator delay against overdrive", env)
              + COMP_STEP.format(cm=cm, points=text, stop=f"{stop:.9g}"))
    data = spice.table(Path(folder) / "comp_step.dat", 2)
    measured = first_delays(eye.zero_crossings(data[:, 0], data[:, 2] - vdd / 2), instants)
    if np.any(measured >= LAW_PERIOD / 2):
        raise FitError(f"no CO edge within {LAW_PERIOD / 2 * 1e9:g} ns of a step: {np.round(measured * 1e9, 2)} ns")
    return law_fit(points, instants, stop, measured, cm, rise, fall, dt)


LAW_FIELDS = ("limit", "tau", "t0_rise", "q_rise", "vc_rise", "t0_fall", "q_fall", "vc_fall")


def law_fit(points, instants, stop, measured, cm, rise, fall, dt, tolerance=0.1):
    """The gain stage's limit and pole and each edge's t0, q and vc, fitted at once through
    Comp.decide on the grid dt to the measured delays of the steps that the PWL points make: least
    squares on the relative error, from three starts of the pole. A miss of more than `tolerance`
    on any step fails. Returns ({field: value}, worst miss)."""
    grid = np.arange(0, stop, dt)
    u = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    measured = np.asarray(measured, float)

    def comparator(x):
        # in mV, ns and mV ns, so the unknowns are of one size
        scale = (1e-3, 1e-9, 1e-9, 1e-12, 1e-3, 1e-9, 1e-12, 1e-3)
        return Comp(cm=(cm,), rise=(rise,), fall=(fall,), **{f: v * k for f, v, k in zip(LAW_FIELDS, x, scale)})

    def misses(x):
        return first_delays(comparator(x).decide(grid, u, cm, high=False), instants) / measured - 1

    low, high = [5, 0.1, 0, 1, 0, 0, 1, 0], [1e3, 30, 50, 1e5, 100, 50, 1e5, 100]
    fits = [optimize.least_squares(misses, [100, tau, 1, 200, 1, 1, 200, 1], bounds=(low, high), diff_step=1e-3)
            for tau in (1.0, 3.0, 10.0)]
    best = min(fits, key=lambda f: f.cost)
    miss = float(np.max(np.abs(best.fun)))
    if miss > tolerance:
        raise FitError(f"gain stage and comparator miss their steps by {100 * miss:.1f} %: "
                       f"{np.round(measured * 1e9, 2)} ns against {np.round((best.fun + 1) * measured * 1e9, 2)} ns")
    law = comparator(best.x)
    return {name: float(getattr(law, name)) for name in LAW_FIELDS}, miss


def fit_obuf(folder, env, vdd):
    spice.run(folder, "obuf", head("buffer delay into 15 pF", env) + OBUF.format(vdd=vdd))
    data = spice.table(Path(folder) / "obuf.dat", 2)
    t, co, ro = data[:, 0], data[:, 1], data[:, 2]
    early, late = t < 100e-9, t >= 100e-9
    rise = crossing(t[early], ro[early], vdd / 2) - crossing(t[early], co[early], vdd / 2)
    fall = crossing(t[late], ro[late], vdd / 2) - crossing(t[late], co[late], vdd / 2)
    return Obuf(delay_rise=rise, delay_fall=fall)


def noise_rms(folder, env, atten, preamp):
    """Output noise of the front end at the rising trip point at 0 V, CO low, over 1 kHz to 10 GHz,
    divided by the gain from the bus to OP - ON: an estimate from .noise of the noise at the bus."""
    vic = atten.vic(0.0)
    vd = preamp.at(vic, False)[0] / atten.k
    log = spice.run(folder, "noise", head("front-end noise at the trip point", env)
                    + NOISE.format(vcm=0.0, vd=vd))
    onoise = spice.printed(log, ["onoise_v"])["onoise_v"]
    gain = atten.k * preamp.at(vic, False)[1]
    return onoise / gain

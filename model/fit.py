"""Block simulations at one corner and the model's parameters fitted to them.

Each deck includes the corner's header and the cells' netlist that signoff supplies, so the drawn
preamp and comp are simulated as extracted. The fit common modes are -7, 0 and +12 V at the bus.
"""

from pathlib import Path

import numpy as np
from scipy import optimize

from model import eye, spice
from model.atten import Atten
from model.obuf import Obuf
from model.preamp import Preamp

FIT_VCM = (-7.0, 0.0, 12.0)
COMP_SPAN = 0.025

HEAD = """{title}
.include {header}
.include {netlist}
vcc vcc 0 {vdd}
"""

ATTEN = """
xbias vcc 0 nbias pbias bias
vd d 0 0
{pins}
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
x{j} a{j} b{j} xp{j} xn{j} vcc 0 atten
xp{j} xp{j} xn{j} op{j} on{j} nbias pbias vcc 0 preamp
xc{j} op{j} on{j} co{j} nbias pbias vcc 0 comp
"""

PREAMP = """
xbias vcc 0 nbias pbias bias
vd d 0 0
{stages}
.control
dc vd -0.4 0.4 0.005
wrdata preamp_wide.dat {vectors}
dc vd -0.03 0.01 0.0002
wrdata preamp_fine.dat {vectors}
quit
.endc
.end
"""

PREAMP_STAGE = """vc{j} c{j} 0 {vic}
ep{j} p{j} c{j} d 0 0.5
en{j} n{j} c{j} d 0 -0.5
x{j} p{j} n{j} op{j} on{j} nbias pbias vcc 0 preamp
"""

# large steps about the shift with 1 ns edges: OP - ON swings from one limit to the other and
# crosses zero after tau ln 2
PREAMP_STEP = """
xbias vcc 0 nbias pbias bias
vc c 0 {vic}
vd d 0 pwl(0 {low} 100n {low} 101n {high} 300n {high} 301n {low} 500n {low})
ep p c d 0 0.5
en n c d 0 -0.5
x1 p n op on nbias pbias vcc 0 preamp
xc op on co nbias pbias vcc 0 comp
xo co ro vcc 0 obuf
cl ro 0 15p
.control
save v(d) v(op) v(on)
tran 0.02n 500n
wrdata preamp_step.dat v(d) v(op, on)
quit
.endc
.end
"""

# a ramp up then down at the rate that the production test's 2 mV/us at the bus gives at the
# comparator input, so the trip points carry the same lag as that test reads
COMP = """
xbias vcc 0 nbias pbias bias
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
xbias vcc 0 nbias pbias bias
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
xc{j} p{j} n{j} co{j} nbias pbias vcc 0 comp
xo{j} co{j} ro{j} vcc 0 obuf
cl{j} ro{j} 0 15p
"""

# steps at the comparator input from 100 mV beyond one trip point to 2 to 300 mV past the other,
# 1 ns edges from stiff sources, so its own lag shows apart from the preamp's
COMP_STEP = """
xbias vcc 0 nbias pbias bias
vc c 0 {cm}
vd d 0 pwl({points})
ep p c d 0 0.5
en n c d 0 -0.5
xc p n co nbias pbias vcc 0 comp
xo co ro vcc 0 obuf
cl ro 0 15p
.control
save v(d) v(co)
tran 0.05n {stop}
wrdata comp_step.dat v(d) v(co)
quit
.endc
.end
"""

OBUF = """
vco co 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 220n 0)
xo co ro vcc 0 obuf
cl ro 0 15p
.control
tran 0.02n 220n
wrdata obuf.dat v(co) v(ro)
quit
.endc
.end
"""

# the front end from the pins at the trip point, for the noise at OP - ON
NOISE = """
xbias vcc 0 nbias pbias bias
vc c 0 {vcm}
vd d 0 dc {vd} ac 1
ea sa c d 0 0.5
eb sb c d 0 -0.5
xa sa sb xp xn vcc 0 atten
x1 xp xn op on nbias pbias vcc 0 preamp
xc op on co nbias pbias vcc 0 comp
xo co ro vcc 0 obuf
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


def first_order_tau(frequency, magnitude):
    """Time constant of a single pole from where the response falls to 1/sqrt(2) of its low-frequency value."""
    f3 = crossing(np.log(frequency), magnitude / magnitude[0], 2 ** -0.5)
    return 1.0 / (2 * np.pi * np.exp(f3))


def fit_atten(folder, env):
    pins = "".join(ATTEN_PINS.format(j=j, vcm=vcm) for j, vcm in enumerate(FIT_VCM))
    vectors = " ".join(f"v(xp{j},xn{j}) v(xp{j}) v(xn{j}) v(x{j}.vm) i(vpa{j}) i(vpb{j})" for j in range(3))
    ac = " ".join(f"mag(v(xp{j},xn{j}))" for j in range(3))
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
    ac_data = spice.table(Path(folder) / "atten_ac.dat", 3)
    tau = max(first_order_tau(ac_data[:, 0], ac_data[:, 1 + j]) for j in range(3))
    return Atten.fit(FIT_VCM, k, vic, vm, ibus, tau)


def fit_preamp(folder, env, vics):
    """Shift, gain, output common mode and swing at DC; the comparator's gates draw no current, so
    it is left off here. The pole comes from preamp_tau."""
    stages = "".join(PREAMP_STAGE.format(j=j, vic=vic) for j, vic in enumerate(vics))
    vectors = " ".join(f"v(op{j},on{j}) v(op{j}) v(on{j})" for j in range(3))
    spice.run(folder, "preamp", head("preamplifier at the fit input common modes", env)
              + PREAMP.format(stages=stages, vectors=vectors))
    wide = spice.table(Path(folder) / "preamp_wide.dat", 9)
    fine = spice.table(Path(folder) / "preamp_fine.dat", 9)
    shift, gain, out_cm, swing = [], [], [], []
    for j in range(3):
        column = 1 + 3 * j
        x, od = fine[:, 0], fine[:, column]
        s = crossing(x, od)
        near = np.abs(x - s) < 0.002
        gain.append(np.polyfit(x[near], od[near], 1)[0])
        shift.append(s)
        cm = 0.5 * (fine[:, column + 1] + fine[:, column + 2])
        out_cm.append(np.interp(s, x, cm))
        swing.append(0.5 * (wide[-1, column] - wide[0, column]))
    return Preamp(vic=tuple(vics), shift=tuple(shift), gain=tuple(gain), out_cm=tuple(out_cm),
                  swing=float(np.mean(swing)), tau=float("nan"))


def preamp_tau(folder, env, vic, shift):
    """The pole, from the zero crossing of OP - ON after large steps, loaded by the comparator."""
    spice.run(folder, "preamp_step", head("preamplifier step", env)
              + PREAMP_STEP.format(vic=vic, low=shift - 0.15, high=shift + 0.15))
    step = spice.table(Path(folder) / "preamp_step.dat", 2)
    t, d, od = step[:, 0], step[:, 1], step[:, 2]
    lags = []
    for lo, hi in ((50e-9, 250e-9), (250e-9, 450e-9)):
        window = (t >= lo) & (t <= hi)
        lags.append(crossing(t[window], od[window]) - crossing(t[window], d[window], shift))
    return float(np.mean(lags)) / np.log(2)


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


def comp_law(folder, env, cm, rise, fall, vdd):
    """Delay against overdrive from steps that start 100 mV beyond the other trip point:
    t = t0 + q / (overdrive + vc), fitted for each edge."""
    far, period = 0.1, 600e-9
    levels = []
    for overdrive in LAW_OVERDRIVES:
        levels += [(fall - far, rise + overdrive), (rise + far, fall - overdrive)]
    points = [(0.0, fall - far)]
    starts = []
    for n, (start, end) in enumerate(levels):
        t = (n + 1) * period
        points += [(t - 1e-9, points[-1][1]), (t, start), (t + period / 2 - 1e-9, start), (t + period / 2, end)]
        starts.append(t + period / 2)
    text = " ".join(f"{t:.12g} {v:.9g}" for t, v in points)
    stop = (len(levels) + 1) * period + period / 2
    spice.run(folder, "comp_step", head("comparator delay against overdrive", env)
              + COMP_STEP.format(cm=cm, points=text, stop=f"{stop:.9g}"))
    data = spice.table(Path(folder) / "comp_step.dat", 2)
    t, co = data[:, 0], data[:, 2]
    delays = []
    for instant in starts:
        window = (t >= instant - 0.5e-9) & (t <= instant + period / 2)
        delays.append(crossing(t[window], co[window], vdd / 2) - instant)
    law = {}
    for name, offset in (("rise", 0), ("fall", 1)):
        # in ns and mV, so the three unknowns are of one size
        measured = np.array(delays[offset::2]) * 1e9
        (t0, q, vc), _ = optimize.curve_fit(
            lambda v, t0, q, vc: t0 + q / (v + vc), 1e3 * np.array(LAW_OVERDRIVES), measured,
            p0=(10.0, 700.0, 1.0), bounds=((0, 0, 0), (1e3, 1e6, 1e3)))
        law[f"t0_{name}"], law[f"q_{name}"], law[f"vc_{name}"] = t0 * 1e-9, q * 1e-12, vc * 1e-3
        model = t0 + q / (1e3 * np.array(LAW_OVERDRIVES) + vc)
        if np.max(np.abs(model - measured) / measured) > 0.15:
            raise FitError(f"comparator {name} delay law misses its steps by over 15 %: "
                           f"{np.round(measured, 2)} ns against {np.round(model, 2)} ns")
    return law


def fit_obuf(folder, env, vdd):
    spice.run(folder, "obuf", head("buffer delay into 15 pF", env) + OBUF.format(vdd=vdd))
    data = spice.table(Path(folder) / "obuf.dat", 2)
    t, co, ro = data[:, 0], data[:, 1], data[:, 2]
    early, late = t < 100e-9, t >= 100e-9
    rise = crossing(t[early], ro[early], vdd / 2) - crossing(t[early], co[early], vdd / 2)
    fall = crossing(t[late], ro[late], vdd / 2) - crossing(t[late], co[late], vdd / 2)
    return Obuf(delay_rise=rise, delay_fall=fall)


def noise_rms(folder, env, atten, preamp):
    """Output noise of the front end at the trip point at 0 V, over 1 kHz to 10 GHz, divided by the
    gain from the bus to OP - ON: an estimate from .noise of the noise at the bus."""
    vic = atten.vic(0.0)
    vd = preamp.at(vic)[0] / atten.k
    log = spice.run(folder, "noise", head("front-end noise at the trip point", env)
                    + NOISE.format(vcm=0.0, vd=vd))
    onoise = spice.printed(log, ["onoise_v"])["onoise_v"]
    gain = atten.k * preamp.at(vic)[1]
    return onoise / gain

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import bench, eye, fit, params, spice  # noqa: E402
from model.atten import Atten  # noqa: E402
from model.cable import Driver, Line  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.comp import Comp  # noqa: E402
from model.linear import one_pole, rational  # noqa: E402
from model.noise import Noise  # noqa: E402
from model.obuf import Obuf  # noqa: E402
from model.preamp import Preamp, through  # noqa: E402

CASES = ROOT / "tests" / "cases"


def divider(vm0=3.0, r_source=100.0, r_sink=300.0):
    return Atten(k=0.1, r_in=18e3, vm0=vm0, r_source=r_source, r_sink=r_sink, num=(6e-9, 3e-18), den=(8e-9, 2.5e-18))


def preamp(low=-0.0101, high=-0.0129, gain=5.0, tau=2e-9, tau_zero=1.5e-9):
    return Preamp(vic=(1.9, 2.6, 4.1), shift_low=(low,) * 3, shift_high=(high,) * 3, gain_low=(gain,) * 3,
                  gain_high=(gain,) * 3, out_cm_low=(4.65,) * 3, out_cm_high=(4.64,) * 3, swing=10.0,
                  tau=tau, tau_zero=tau_zero)


def comparator(rise=0.0025, fall=-0.0025, q=1e-15, limit=10.0, tau=1e-15):
    return Comp(cm=(4.65, 4.65, 4.65), rise=(rise,) * 3, fall=(fall,) * 3, limit=limit, tau=tau,
                t0_rise=5e-9, q_rise=q, vc_rise=1e-3, t0_fall=7e-9, q_fall=q, vc_fall=1e-3)


def channel(**parts):
    base = dict(atten=divider(), preamp=preamp(), comp=comparator(), obuf=Obuf(2e-9, 3e-9),
                noise=Noise(bus_rms=1e-3, tau=10e-9))
    base.update(parts)
    return Channel(**base)


def test_vm_follows_bus_current_by_its_sign():
    atten = divider()
    # at +12 V the bus pushes current in: VM = (3 + 2 r 12 / 18k) / (1 + 2 r / 18k) with r = 300
    g = 2 * 300 / 18e3
    assert atten.vm(12.0) == pytest.approx((3 + g * 12) / (1 + g), abs=1e-12)
    g = 2 * 100 / 18e3
    assert atten.vm(-7.0) == pytest.approx((3 - g * 7) / (1 + g), abs=1e-12)
    swapped = divider(r_source=300.0, r_sink=100.0)
    assert swapped.vm(12.0) < atten.vm(12.0) and swapped.vm(-7.0) < atten.vm(-7.0)


def test_divider_input_common_mode():
    atten = divider(r_source=0.0, r_sink=0.0)
    # ideal divider to a stiff 3 V: XP = 3 + 0.1 (12 - 3)
    assert atten.vic(12.0) == pytest.approx(3.9, abs=1e-12)
    assert atten.vic(-7.0) == pytest.approx(2.0, abs=1e-12)


def test_atten_fit_recovers_known_values():
    truth = divider()
    vcms = (-7.0, 0.0, 12.0)
    vm = [truth.vm(v) for v in vcms]
    ibus = [2 * (v - m) / truth.r_in for v, m in zip(vcms, vm)]
    fitted = Atten.fit(vcms, [0.1] * 3, [0] * 3, vm, ibus, (6e-9, 3e-18), (8e-9, 2.5e-18))
    assert fitted.vm0 == pytest.approx(3.0, abs=1e-9)
    assert fitted.r_source == pytest.approx(100.0, rel=1e-6)
    assert fitted.r_sink == pytest.approx(300.0, rel=1e-6)
    assert fitted.r_in == pytest.approx(18e3, rel=1e-9)


def test_atten_fit_needs_current_both_ways():
    with pytest.raises(ValueError):
        Atten.fit((-7.0, -4.0, 0.0), [0.1] * 3, [0] * 3, [3.0, 3.0, 3.0], [-1e-3, -0.8e-3, -0.3e-3], (), ())


def test_parabola_through_three_points():
    assert through((1.0, 2.0, 4.0), (1.0, 4.0, 16.0), 3.0) == pytest.approx(9.0, abs=1e-9)


def test_preamp_gain_shift_and_inverse():
    amp = Preamp(vic=(1.9, 2.6, 4.1), shift_low=(-0.0115,) * 3, shift_high=(-0.0135,) * 3, gain_low=(5.0,) * 3,
                 gain_high=(4.0,) * 3, out_cm_low=(4.65,) * 3, out_cm_high=(4.6,) * 3, swing=0.5, tau=10e-9,
                 tau_zero=0.0)
    for high, shift, gain in ((False, -0.0115, 5.0), (True, -0.0135, 4.0)):
        assert amp.static(shift, 2.6, high) == pytest.approx(0.0, abs=1e-15)
        slope = (amp.static(shift + 1e-4, 2.6, high) - amp.static(shift - 1e-4, 2.6, high)) / 0.0002
        assert slope == pytest.approx(gain, rel=1e-4)
        assert amp.static(1.0, 2.6, high) == pytest.approx(0.5, rel=1e-6)
        assert amp.static(-1.0, 2.6, high) == pytest.approx(-0.5, rel=1e-6)
        assert amp.inverse(amp.static(-0.008, 2.6, high), 2.6, high) == pytest.approx(-0.008, abs=1e-12)
    assert amp.at(2.6, True)[2] == pytest.approx(4.6) and amp.at(2.6, False)[2] == pytest.approx(4.65)
    assert amp.width(2.6) == pytest.approx(0.002, abs=1e-12)


def test_preamp_refuses_swapped_states():
    # CO high must hold the more negative shift, the one that VIT- is made from
    with pytest.raises(ValueError):
        preamp(low=-0.0129, high=-0.0101)
    with pytest.raises(ValueError):
        preamp(low=-0.0115, high=-0.0115)


def test_trip_points_known_answer():
    # shifts -10.1 and -12.9 mV, gain 5, comparator +-2.5 mV, k = 0.1:
    # VIT+ = (-10.1 + 0.5) / 0.1 = -96 mV, VIT- = (-12.9 - 0.5) / 0.1 = -134 mV
    rise, fall = channel().trip_points(0.0)
    assert rise == pytest.approx(-0.096, abs=2e-6)
    assert fall == pytest.approx(-0.134, abs=2e-6)
    switched, own = channel().widths(0.0)
    assert switched == pytest.approx(0.028, abs=1e-9) and own == pytest.approx(0.010, abs=2e-6)
    rise, fall = channel(comp=comparator(0.0075, -0.0025)).trip_points(0.0)
    assert rise - fall == pytest.approx(0.048, abs=2e-6)


def test_switched_width_alone_sets_the_hysteresis():
    # a comparator of no width of its own: the trip points lie exactly the switched width apart,
    # about the centre (-10.1 - 12.9) / 2 / 0.1 = -115 mV
    ch = channel(comp=comparator(1e-9, -1e-9))
    rise, fall = ch.trip_points(0.0)
    assert rise - fall == pytest.approx(0.028, abs=1e-7)
    assert 0.5 * (rise + fall) == pytest.approx(-0.115, abs=1e-7)
    wider = channel(preamp=preamp(low=-0.0095, high=-0.0135), comp=comparator(1e-9, -1e-9))
    assert wider.trip_points(0.0)[0] - wider.trip_points(0.0)[1] == pytest.approx(0.040, abs=1e-7)


def fast_channel(**parts):
    """A channel whose filters are all far faster than the records below."""
    base = dict(atten=Atten(k=0.1, r_in=18e3, vm0=3.0, r_source=0, r_sink=0, num=(), den=()),
                preamp=preamp(tau=1e-15, tau_zero=0.0), obuf=Obuf(0.0, 0.0))
    base.update(parts)
    return channel(**base)


def test_receive_trips_in_the_state_it_is_in():
    # a slow triangle at the pins: the fall at VIT- = -134 mV and the rise at VIT+ = -96 mV, each
    # read in the state that the edge before left; with the states swapped the edges would come at
    # -106 and -124 mV
    ch = fast_channel(comp=comparator(q=1e-18))
    dt = 1e-9
    t = np.arange(0, 4e-6, dt)
    pins = np.interp(t, [0, 2e-6, 4e-6], [0.0, -0.2, 0.0])
    edges = ch.receive(t, pins, 0.0, high=True)
    assert [s for _, s in edges] == [-1, 1]
    # each edge t0 after the decision: 7 ns falling, 5 ns rising
    assert np.interp(edges[0][0] - 7e-9, t, pins) == pytest.approx(-0.134, abs=2e-5)
    assert np.interp(edges[1][0] - 5e-9, t, pins) == pytest.approx(-0.096, abs=2e-5)


def test_receive_holds_inside_the_switched_width():
    # +-10 mV about the centre at the bus: past the comparator's own +-5 mV there, inside the
    # switched +-14 mV, so one edge and no more; a comparator that read one state's shift alone
    # would follow every swing
    ch = fast_channel(comp=comparator(q=1e-18))
    dt = 1e-9
    t = np.arange(0, 4e-6, dt)
    pins = -0.115 + 0.010 * np.sin(2 * np.pi * 5e6 * t)
    pins[t < 0.3e-6] = 0.2
    edges = ch.receive(t, pins, 0.0, high=True)
    assert [s for _, s in edges] == []
    pins[(t > 0.3e-6) & (t < 0.5e-6)] = -0.2
    edges = ch.receive(t, pins, 0.0, high=True)
    assert [s for _, s in edges] == [-1]
    one_state = fast_channel(preamp=preamp(low=-0.0115, high=-0.011501, tau=1e-15, tau_zero=0.0),
                             comp=comparator(q=1e-18))
    assert len(one_state.receive(t, pins, 0.0, high=True)) > 10


def test_comparator_reads_the_record_of_its_state():
    comp = comparator(q=1e-18)
    dt = 1e-9
    t = np.arange(0, 300e-9, dt)
    # trips +-2.5 mV; the record for CO high lies 4 mV over the one for CO low. From 100 ns the
    # record for CO low is past the falling trip and the one for CO high is not, until 200 ns
    low = np.select([t < 50e-9, t < 100e-9, t < 200e-9], [-0.01, 0.005, -0.004], -0.02)
    high = low + 0.004
    # each step lies between two samples, then t0: 5 ns rising, 7 ns falling
    edges = comp.decide(t, (low, high), (4.65, 4.64), high=False)
    assert [s for _, s in edges] == [1, -1]
    assert [i for i, _ in edges] == pytest.approx([54.5e-9, 206.5e-9], abs=0.6e-9)
    alone = comp.decide(t, low, 4.65, high=False)
    assert [i for i, _ in alone] == pytest.approx([54.5e-9, 106.5e-9], abs=0.6e-9)
    swapped = comp.decide(t, (high, low), (4.64, 4.65), high=False)
    assert [i for i, _ in swapped] == pytest.approx([54.5e-9, 106.5e-9], abs=0.6e-9)


def test_comparator_hysteresis_and_order():
    assert comparator(0.006, -0.004).hysteresis(4.65) == pytest.approx(0.010)
    with pytest.raises(ValueError):
        comparator(-0.004, 0.006).trips(4.65)


def test_comparator_step_follows_its_law():
    comp = Comp(cm=(4.65,) * 3, rise=(0.007,) * 3, fall=(-0.007,) * 3, limit=10.0, tau=1e-15, t0_rise=8e-9,
                q_rise=0.7e-9, vc_rise=2e-3, t0_fall=9e-9, q_fall=0.7e-9, vc_fall=2e-3)
    dt = 0.01e-9
    t = np.arange(0, 400e-9, dt)
    u = np.where(t < 100e-9, -0.1, 0.007 + 0.02)
    u = np.where(t < 250e-9, u, -0.007 - 0.05)
    edges = comp.decide(t, u, 4.65, high=False)
    assert [s for _, s in edges] == [1, -1]
    assert edges[0][0] - 100e-9 == pytest.approx(comp.step_delay(0.02, True), rel=2e-3)
    assert edges[0][0] - 100e-9 == pytest.approx(8e-9 + 0.7e-9 / 0.022, rel=2e-3)
    assert edges[1][0] - 250e-9 == pytest.approx(9e-9 + 0.7e-9 / 0.052, rel=2e-3)


def test_comparator_holds_inside_its_hysteresis():
    comp = comparator(0.0075, -0.0075)
    t = np.arange(0, 1e-6, 1e-9)
    u = 0.005 * np.sin(2 * np.pi * 5e6 * t)
    assert comp.decide(t, u, 4.65, high=False) == []
    assert comp.decide(t, u, 4.65, high=True) == []
    edges = comp.decide(t, 0.01 * np.sin(2 * np.pi * 5e6 * t), 4.65, high=False)
    assert [s for _, s in edges][:4] == [1, -1, 1, -1]


def test_receive_delays_add_buffer_by_edge():
    ch = channel(atten=Atten(k=0.1, r_in=18e3, vm0=3.0, r_source=0, r_sink=0, num=(), den=()),
                 preamp=preamp(tau=1e-15, tau_zero=0.0))
    dt = 0.01e-9
    t = np.arange(0, 200e-9, dt)
    pins = np.where((t > 50e-9) & (t < 120e-9), 1.0, -1.0)
    edges = ch.receive(t, pins, 0.0, high=False)
    assert [s for _, s in edges] == [1, -1]
    assert edges[0][0] - 50e-9 == pytest.approx(5e-9 + 2e-9, abs=0.05e-9)
    assert edges[1][0] - 120e-9 == pytest.approx(7e-9 + 3e-9, abs=0.05e-9)


def test_one_pole_time_constant():
    dt = 1e-10
    y = one_pole(np.concatenate([[0.0], np.ones(2000)]), 10e-9, dt)
    assert y[101] == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_noise_rms_and_seed():
    noise = Noise(bus_rms=1e-3, tau=10e-9)
    a = noise.draws(400000, 0.5e-9, 1)
    assert np.std(a) == pytest.approx(1e-3, rel=0.05)
    assert np.array_equal(a, noise.draws(400000, 0.5e-9, 1))
    assert not np.array_equal(a, noise.draws(400000, 0.5e-9, 2))


def test_line_delay_and_impedance():
    line = Line()
    assert line.z0 == pytest.approx(100.0)
    assert line.delay == pytest.approx(4 * math.sqrt(0.52e-6 * 52e-12))
    # matched at both ends and lossless: the far end steps to half the source after one delay
    matched = Line(r_loop=0.0, r_source=100.0, c_source=1e-15, r_end=100.0, r_receiver=1e12, sections=80)
    dt = 0.05e-9
    t = np.arange(0, 100e-9, dt)
    u = np.clip(t / 0.5e-9, 0, 1)
    far = matched.response(u, dt, span=150e-9)
    assert far[t < 0.8 * matched.delay].max() < 0.05
    half = t[np.argmax(far > 0.25)]
    assert half == pytest.approx(matched.delay + 0.25e-9, rel=0.08)
    assert far[(t > 60e-9)].mean() == pytest.approx(0.5, abs=0.01)


def test_line_dc_gain():
    line = Line()
    load = 1 / (1 / 120 + 1 / 36e3)
    assert line.dc_gain == pytest.approx(load / (54 + 0.76 + load))
    dt = 0.5e-9
    u = np.ones(8000)
    assert line.response(u, dt)[-1] == pytest.approx(line.dc_gain, rel=1e-3)


def test_driver_edges():
    t, u = Driver(edge=5e-9, rate=10e6).waveform([1, 0, 1], 2.0, 0.5e-9, start=100e-9)
    assert u[0] == 2.0
    assert np.interp(199e-9, t, u) == 2.0
    assert np.interp(202.5e-9, t, u) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(204e-9, t, u) == pytest.approx(-1.2, abs=1e-9)
    assert np.interp(250e-9, t, u) == pytest.approx(-2.0)
    assert np.interp(305e-9, t, u) == pytest.approx(2.0)


def test_prbs15_period_and_balance():
    bits = eye.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    with pytest.raises(ValueError):
        eye.prbs15(10, seed=0)


def test_eye_height_known_levels():
    ui, dt = 100e-9, 1e-9
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    t = np.arange(0, len(bits) * ui, dt)
    # the lowest 1 is 0.19 V (bit 3), the highest 0 is -0.17 V (bit 5)
    levels = np.array([0.2, -0.2, 0.2, 0.19, -0.2, -0.17, 0.2, -0.2])
    v = levels[(t // ui).astype(int)]
    h, _ = eye.height(t, v, bits, 0.0, ui)
    assert h == pytest.approx(0.36, abs=1e-12)
    h, _ = eye.height(t, v[::-1], bits[::-1], 0.0, ui)
    assert h == pytest.approx(0.36, abs=1e-12)


def test_eye_width_and_shut_eye():
    ui = 100e-9
    bits = np.array([0, 1, 0, 1, 1, 0])
    edges = [(20e-9, -1), (125e-9, 1), (230e-9, -1), (322e-9, 1), (526e-9, -1)]
    assert eye.width(edges, bits, 0.0, ui) == pytest.approx(1 - 0.10, abs=1e-9)
    assert eye.width(edges[:-1], bits, 0.0, ui) == 0.0
    wrong = edges[:1] + [(125e-9, -1)] + edges[2:]
    assert eye.width(wrong, bits, 0.0, ui) == 0.0


def test_delays_and_skews():
    inputs = [(0.0, 1), (100e-9, -1), (200e-9, 1), (300e-9, -1)]
    edges = [(20e-9, 1), (125e-9, -1), (221e-9, 1), (322e-9, -1)]
    rising, falling = eye.delays(inputs, edges)
    assert [d for _, d in rising] == pytest.approx([20e-9, 21e-9])
    assert [d for _, d in falling] == pytest.approx([25e-9, 22e-9])
    assert [i for i, _ in falling] == [100e-9, 300e-9]
    assert measure.pulse_skews(rising, falling) == pytest.approx([5e-9, 1e-9])
    with pytest.raises(ValueError):
        eye.delays(inputs, [(20e-9, -1)] + edges[1:])


def test_worst_in_window_both_orders():
    assert bench.worst_in_window([-50.0, -195.0], (-200, -30)) == -195.0
    assert bench.worst_in_window([-195.0, -50.0], (-200, -30)) == -195.0
    assert bench.worst_in_window([-100.0, -33.0], (-200, -30)) == -33.0
    assert bench.worst_in_window([-33.0, -100.0], (-200, -30)) == -33.0


def test_crossing():
    x = np.linspace(0, 1, 11)
    assert fit.crossing(x, 2 * x - 0.5) == pytest.approx(0.25)
    assert fit.crossing(x, 0.5 - 2 * x) == pytest.approx(0.25)
    with pytest.raises(fit.FitError):
        fit.crossing(x, x + 1)


def test_channel_deck_takes_the_corner_and_common_mode(tmp_path):
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    text = bench.channel_deck("trip", env, -4.0)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert ".param vcm=-4.0" in text
    assert "ip/atten.sp" not in text and "ip/gain.sp" not in text and f"{ROOT}/ip/needlerx.sp" in text
    assert "vod" not in text


def test_channel_deck_sets_the_driver_level():
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    lines = bench.channel_deck("switching", env, 0.0, 0.29).splitlines()
    bus = lines.index(f".include {ROOT}/benches/bus.inc")
    # after the include that sets 2.185, so that it holds
    assert lines[bus + 1] == ".param vod=0.29"
    assert [line for line in lines if "vod=" in line] == [".param vod=0.29"]
    assert ".param vod" not in bench.channel_deck("switching", env, 0.0)
    with pytest.raises(bench.BenchError):
        bench.channel_deck("trip", env, 0.0, 0.29)


def test_driver_levels_give_the_pins_their_levels():
    gain = Line().dc_gain
    assert bench.VOD["1v5"] * gain == pytest.approx(1.5, rel=0.005)
    assert bench.VOD["200mv"] * gain == pytest.approx(0.2, rel=0.01)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    params.save(channel(), path, {"corner": "tt"})
    loaded, about = params.load(path)
    assert loaded == channel() and about == {"corner": "tt"}


def test_params_missing_or_garbled_fail(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "none.json")
    with pytest.raises(params.ParameterError):
        params.load(CASES / "params_garbled.json")
    path = tmp_path / "params.json"
    params.save(channel(), path, {})
    data = json.loads(path.read_text())
    del data["comp"]["q_fall"]
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)
    data = json.loads((CASES / "params_tt.json").read_text())
    del data["comp"]["limit"]
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)
    data = json.loads((CASES / "params_tt.json").read_text())
    data["atten"]["den"] = [8e-9, "2.5e-18"]
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)
    data = json.loads((CASES / "params_tt.json").read_text())
    data["atten"]["k"] = "0.1"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_params_case_gives_trip_points_in_window():
    model, _ = params.load(CASES / "params_tt.json")
    rise, fall = model.trip_points(0.0)
    assert -0.2 < fall < rise < -0.03


def test_one_pole_and_rational_ramp_known_answer():
    # (1 - s tz) / (1 + s tp) on a ramp r t: r (t - (tp + tz)(1 - exp(-t / tp)))
    dt, tp, tz, r = 0.1e-9, 2e-9, 1.5e-9, 1e6
    t = np.arange(0, 40e-9, dt)
    x = np.maximum(t - 5e-9, 0) * r
    y = rational(x, (-tz,), (tp,), dt)
    after = np.maximum(t - 5e-9, 0)
    assert y == pytest.approx(r * (after - (tp + tz) * (1 - np.exp(-after / tp))), abs=1e-6)
    # one pole alone lags the ramp by tp
    assert rational(x, (), (tp,), dt)[-1] == pytest.approx(x[-1] - r * tp, rel=1e-6)


def test_rational_settles_and_refuses_bad_filters():
    dt = 0.5e-9
    x = np.concatenate([np.zeros(20), np.ones(400)])
    y = rational(x, (6e-9, 3e-18), (8e-9, 2.5e-18), dt)
    assert y[:20] == pytest.approx(0.0, abs=1e-12) and y[-1] == pytest.approx(1.0, abs=1e-6)
    # the lag of 6 ns against 8 ns sags the step by 1 - 6/8 a little after the edge
    assert np.interp(22, np.arange(len(y)), y) == pytest.approx(0.75, abs=0.06)
    assert rational(np.full(5, 2.0), (1e-9,), (3e-9,), dt) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        rational(x, (), (-1e-9,), dt)
    with pytest.raises(ValueError):
        rational(x, (1e-9, 1e-18), (1e-9,), dt)


def test_preamp_feedthrough_dips_against_the_step():
    amp = preamp()
    dt = 0.01e-9
    t = np.arange(0, 20e-9, dt)
    step = 1e-3
    x = np.where(t >= 5e-9, -0.0101 + step, -0.0101)
    u = amp.respond(x, 2.6, dt, False)
    # a step of gain x step through (1 - s 1.5n) / (1 + s 2n): 5 mV (1 - 1.75 exp(-t / 2n))
    after = t - 5e-9
    expected = 5e-3 * (1 - 1.75 * np.exp(-after / 2e-9))
    later = after > 0.1e-9
    assert u[later] == pytest.approx(expected[later], abs=5e-3 * 0.02)
    assert u[np.searchsorted(t, 5.02e-9)] < -3e-3


def test_gain_stage_limits_and_lags():
    comp = comparator(limit=0.1, tau=4e-9)
    dt = 0.01e-9
    u = np.concatenate([np.zeros(100), np.full(10000, 1.0)])
    w = comp.stage(u, dt)
    assert w[-1] == pytest.approx(0.1 * np.tanh(10.0), rel=1e-6)
    assert w[100 + 400] == pytest.approx(0.1 * (1 - np.exp(-1)), rel=0.01)
    assert comp.stage(np.full(10, -0.01), dt) == pytest.approx(0.1 * np.tanh(-0.1))


def step_through_pole(start, end, trip, tau, q, vc, t0):
    """Delay of the law after a step of w through one pole from start to end, from quadrature."""
    sense = 1 if end > start else -1
    w = lambda s: end + (start - end) * np.exp(-s / tau)
    meet = optimize.brentq(lambda s: w(s) - trip, 0, 50 * tau)
    charge = lambda span: integrate.quad(lambda s: sense * (w(s) - trip) + vc, meet, meet + span)[0] - q
    return meet + optimize.brentq(charge, 0, 1e-6) + t0


def test_comparator_through_the_gain_stage_known_answer():
    tau = 4e-9
    comp = Comp(cm=(4.65,) * 3, rise=(0.0075,) * 3, fall=(-0.0075,) * 3, limit=10.0, tau=tau, t0_rise=5e-9,
                q_rise=0.2e-9, vc_rise=1e-3, t0_fall=9e-9, q_fall=0.4e-9, vc_fall=2e-3)
    dt = 0.01e-9
    t = np.arange(0, 400e-9, dt)
    # from the middle of the hysteresis to 20 mV past VIT+, then to 50 mV past VIT-
    u = np.where(t < 100e-9, 0.0, 0.0275)
    u = np.where(t < 250e-9, u, -0.0575)
    edges = comp.decide(t, u, 4.65, high=False)
    assert [s for _, s in edges] == [1, -1]
    rise = step_through_pole(0.0, 0.0275, 0.0075, tau, 0.2e-9, 1e-3, 5e-9)
    fall = step_through_pole(0.0275, -0.0575, -0.0075, tau, 0.4e-9, 2e-3, 9e-9)
    assert edges[0][0] - 100e-9 == pytest.approx(rise, rel=2e-3)
    assert edges[1][0] - 250e-9 == pytest.approx(fall, rel=2e-3)
    # the pole alone adds tau ln(20 / 27.5 ...) and more: well beyond the law without it
    assert rise > comp.step_delay(0.02, True) + 0.5 * tau


def test_comparator_decides_at_the_limited_trip_point():
    # with the trip at 0.8 of the limit, w meets it where u = trip, not at u = limit tanh(trip)
    comp = Comp(cm=(4.65,) * 3, rise=(0.008,) * 3, fall=(-0.008,) * 3, limit=0.01, tau=1e-15, t0_rise=0.0,
                q_rise=1e-15, vc_rise=1e-3, t0_fall=0.0, q_fall=1e-15, vc_fall=1e-3)
    t = np.arange(0, 100e-9, 0.01e-9)
    u = -0.02 + 0.04 * t / 100e-9
    edges = comp.decide(t, u, 4.65, high=False)
    assert edges[0][1] == 1
    assert np.interp(edges[0][0], t, u) == pytest.approx(0.008, abs=2e-5)


def test_rational_fit_recovers_known_responses():
    f = np.logspace(5, 10, 201)
    s = 2j * np.pi * f
    h = (1 + 6e-9 * s + 3e-18 * s ** 2) / (1 + 8e-9 * s + 2.5e-18 * s ** 2)
    num, den = fit.rational_fit(f, h, 2, 2, "test")
    assert num == pytest.approx((6e-9, 3e-18), rel=1e-6)
    assert den == pytest.approx((8e-9, 2.5e-18), rel=1e-6)
    (b1,), (a1,) = fit.rational_fit(f, (1 - 1.3e-9 * s) / (1 + 1.7e-9 * s), 1, 1, "test")
    assert (b1, a1) == pytest.approx((-1.3e-9, 1.7e-9), rel=1e-6)


def test_rational_fit_refuses_unstable_or_garbled_responses():
    f = np.logspace(5, 10, 201)
    s = 2j * np.pi * f
    with pytest.raises(fit.FitError):
        fit.rational_fit(f, 1 / (1 - 2e-9 * s), 1, 1, "test")
    garbled = 1 + 0.5 * np.random.default_rng(3).standard_normal(len(f))
    with pytest.raises(fit.FitError):
        fit.rational_fit(f, garbled, 1, 1, "test")


def test_law_steps_and_train():
    levels = fit.law_steps(0.008, -0.006, 0.6)
    n = len(fit.LAW_OVERDRIVES)
    assert len(levels) == 6 * n
    assert levels[0] == pytest.approx((0.001, 0.008 + fit.LAW_OVERDRIVES[0]))
    assert levels[1] == pytest.approx((0.001, -0.006 - fit.LAW_OVERDRIVES[0]))
    assert levels[2 * n] == pytest.approx((-0.006 - fit.LAW_FAR, 0.008 + fit.LAW_OVERDRIVES[0]))
    assert levels[2 * n + 1] == pytest.approx((0.008 + fit.LAW_FAR, -0.006 - fit.LAW_OVERDRIVES[0]))
    assert levels[-2] == pytest.approx((-0.6, 0.008 + fit.LAW_OVERDRIVES[-1]))
    assert levels[-1] == pytest.approx((0.6, -0.006 - fit.LAW_OVERDRIVES[-1]))
    points, instants, stop = fit.step_train(levels[:2], -0.6, period=100e-9)
    assert instants == pytest.approx([150e-9, 250e-9])
    assert stop == pytest.approx(350e-9)
    assert points[0] == (0.0, -0.6) and points[4] == pytest.approx((150e-9, levels[0][1]))


def test_first_delays_by_sense_and_window():
    instants = [100e-9, 200e-9, 300e-9]
    edges = [(90e-9, 1), (105e-9, -1), (112e-9, 1), (230e-9, -1), (390e-9, 1)]
    delays = fit.first_delays(edges, instants, window=50e-9)
    assert delays == pytest.approx([12e-9, 30e-9, 50e-9])


def test_law_fit_recovers_a_known_comparator():
    truth = dict(limit=0.1, tau=3.5e-9, t0_rise=1.5e-9, q_rise=150e-12, vc_rise=1e-3,
                 t0_fall=2.5e-9, q_fall=250e-12, vc_fall=2e-3)
    comp = Comp(cm=(4.6,), rise=(0.008,), fall=(-0.008,), **truth)
    points, instants, stop = fit.step_train(fit.law_steps(0.008, -0.008, 0.6), -0.6)
    dt = 0.5e-9
    grid = np.arange(0, stop, dt)
    u = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
    measured = fit.first_delays(comp.decide(grid, u, 4.6, high=False), instants)
    law, miss = fit.law_fit(points, instants, stop, measured, 4.6, 0.008, -0.008, dt)
    assert miss < 1e-4
    for name, value in truth.items():
        assert law[name] == pytest.approx(value, rel=0.01), name
    with pytest.raises(fit.FitError):
        fit.law_fit(points, instants, stop, measured * np.tile([1.0, 2.0], len(measured) // 2),
                    4.6, 0.008, -0.008, dt)


def test_delay_error_is_the_worst_relative_miss():
    overdrives = (0.02, 0.03, 0.05)
    model = ([11e-9, 8e-9, 5.5e-9], [12e-9, 9e-9, 7e-9])
    # transistor steps in another order and a subset: misses 10 %, 20 % (rise) and 0 %, 12.5 % (fall)
    transistor = ([5e-9, 10e-9], [8e-9, 12e-9])
    assert bench.delay_error_pct(overdrives, model, (0.05, 0.02), transistor) == pytest.approx(12.5)
    assert bench.delay_error_pct(overdrives, model, (0.02, 0.05), ([10e-9, 5e-9], [12e-9, 8e-9])) == pytest.approx(12.5)
    # the edges swapped
    assert bench.delay_error_pct(overdrives, model[::-1], (0.05, 0.02), transistor) == pytest.approx(40.0)
    with pytest.raises(bench.BenchError):
        bench.delay_error_pct(overdrives, model, (0.05, 0.2), transistor)
    with pytest.raises(ValueError):
        bench.delay_error_pct(overdrives, model, (0.05,), transistor)
    with pytest.raises(bench.BenchError):
        bench.delay_error_pct(overdrives, model, (0.05, 0.02), ([5e-9, 0.0], [8e-9, 12e-9]))


def test_switching_figures_cover_low_pulses():
    rising = [(0.0, 10e-9), (200e-9, 5e-9)]
    falling = [(100e-9, 20e-9), (300e-9, 15e-9)]
    figures = bench.switching_figures(rising, falling)
    assert figures["tplh_ns"] == pytest.approx(10.0) and figures["tphl_ns"] == pytest.approx(20.0)
    # the high pulses: 10 and 10 ns; the low pulse between them: 15 ns
    assert figures["skew_ns"] == pytest.approx(10.0)
    assert figures["pwd_ns"] == pytest.approx(15.0)
    figures = bench.switching_figures([(0.0, 5e-9), (200e-9, 10e-9)], [(100e-9, 15e-9), (300e-9, 20e-9)])
    assert (figures["tplh_ns"], figures["tphl_ns"], figures["pwd_ns"]) == pytest.approx((10.0, 20.0, 10.0))
    with pytest.raises(measure.RecordError):
        bench.switching_figures([(100e-9, 10e-9)], [(0.0, 12e-9)])
    with pytest.raises(ValueError):
        bench.switching_figures([(0.0, 10e-9)], [])


def test_model_switching_at_200mv_delays_the_fall():
    model, _ = params.load(CASES / "params_tt.json")
    line = Line()
    low, high = bench.model_switching(model, line, "200mv"), bench.model_switching(model, line, "1v5")
    # a fall at +-200 mV has a third of the rise's overdrive past the shifted trip points
    assert low["tphl_ns"] > low["tplh_ns"] + 5
    assert high["pwd_ns"] < 2 < low["pwd_ns"]
    with pytest.raises(KeyError):
        bench.model_switching(model, line, "1v0")


def test_atten_divides_with_its_lag():
    atten = Atten(k=0.1, r_in=18e3, vm0=3.0, r_source=0, r_sink=0, num=(6e-9,), den=(8e-9,))
    dt = 0.01e-9
    t = np.arange(0, 60e-9, dt)
    bus = np.where(t >= 10e-9, 1.0, -1.0)
    x = atten.divide(bus, dt)
    # k (1 + 6n s) / (1 + 8n s) on a 2 V step: 0.1 (1 - 2 (1 - 0.75) exp(-t / 8n)) after it
    after = t - 10e-9
    later = after > 0.05e-9
    assert x[later] == pytest.approx(0.1 * (1 - 0.5 * np.exp(-after[later] / 8e-9)), abs=2e-4)
    assert x[0] == pytest.approx(-0.1)


def test_runs_take_signoffs_start_up_lines(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spice.init() == "set ngbehavior=hsa\nset numdgt=10\nset num_threads=1\n"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "none"))
    with pytest.raises(spice.SimulationError):
        spice.init()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(spice.SimulationError):
        spice.init()


def test_start_up_file_is_never_seen_part_written(tmp_path, monkeypatch):
    source = tmp_path / "signoff"
    source.mkdir()
    (source / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(source))
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set numdgt=10\n")
    spice.write_init(run)
    assert (run / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    # already right: left alone, so a reader can't meet it truncated
    before = (run / ".spiceinit").stat().st_ino
    spice.write_init(run)
    assert (run / ".spiceinit").stat().st_ino == before
    assert sorted(p.name for p in run.iterdir()) == [".spiceinit"]

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import bench, eye, fit, params  # noqa: E402
from model.atten import Atten  # noqa: E402
from model.cable import Driver, Line  # noqa: E402
from model.channel import Channel, one_pole  # noqa: E402
from model.comp import Comp  # noqa: E402
from model.noise import Noise  # noqa: E402
from model.obuf import Obuf  # noqa: E402
from model.preamp import Preamp, through  # noqa: E402

CASES = ROOT / "tests" / "cases"


def divider(vm0=3.0, r_source=100.0, r_sink=300.0):
    return Atten(k=0.1, r_in=18e3, vm0=vm0, r_source=r_source, r_sink=r_sink, tau=5e-9)


def preamp(shift=-0.0115, gain=5.0):
    return Preamp(vic=(1.9, 2.6, 4.1), shift=(shift,) * 3, gain=(gain,) * 3, out_cm=(4.65,) * 3,
                  swing=10.0, tau=10e-9)


def comparator(rise=0.0075, fall=-0.0075, q=1e-15):
    return Comp(cm=(4.65, 4.65, 4.65), rise=(rise,) * 3, fall=(fall,) * 3, t0_rise=5e-9, q_rise=q,
                vc_rise=1e-3, t0_fall=7e-9, q_fall=q, vc_fall=1e-3)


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
    fitted = Atten.fit(vcms, [0.1] * 3, [0] * 3, vm, ibus, 5e-9)
    assert fitted.vm0 == pytest.approx(3.0, abs=1e-9)
    assert fitted.r_source == pytest.approx(100.0, rel=1e-6)
    assert fitted.r_sink == pytest.approx(300.0, rel=1e-6)
    assert fitted.r_in == pytest.approx(18e3, rel=1e-9)


def test_atten_fit_needs_current_both_ways():
    with pytest.raises(ValueError):
        Atten.fit((-7.0, -4.0, 0.0), [0.1] * 3, [0] * 3, [3.0, 3.0, 3.0], [-1e-3, -0.8e-3, -0.3e-3], 5e-9)


def test_parabola_through_three_points():
    assert through((1.0, 2.0, 4.0), (1.0, 4.0, 16.0), 3.0) == pytest.approx(9.0, abs=1e-9)


def test_preamp_gain_shift_and_inverse():
    amp = Preamp(vic=(1.9, 2.6, 4.1), shift=(-0.0115,) * 3, gain=(5.0,) * 3, out_cm=(4.65,) * 3,
                 swing=0.5, tau=10e-9)
    assert amp.static(-0.0115, 2.6) == pytest.approx(0.0, abs=1e-15)
    slope = (amp.static(-0.0114, 2.6) - amp.static(-0.0116, 2.6)) / 0.0002
    assert slope == pytest.approx(5.0, rel=1e-4)
    assert amp.static(1.0, 2.6) == pytest.approx(0.5, rel=1e-6)
    assert amp.static(-1.0, 2.6) == pytest.approx(-0.5, rel=1e-6)
    assert amp.inverse(amp.static(-0.008, 2.6), 2.6) == pytest.approx(-0.008, abs=1e-12)


def test_trip_points_known_answer():
    # shift -11.5 mV, gain 5, comparator +-7.5 mV, k = 0.1: VIT+ = (-11.5 + 1.5) / 0.1 = -100 mV
    rise, fall = channel().trip_points(0.0)
    assert rise == pytest.approx(-0.100, abs=2e-6)
    assert fall == pytest.approx(-0.130, abs=2e-6)
    rise, fall = channel(comp=comparator(0.0075, -0.0025)).trip_points(0.0)
    assert rise - fall == pytest.approx(0.020, abs=2e-6)


def test_comparator_hysteresis_and_order():
    assert comparator(0.006, -0.004).hysteresis(4.65) == pytest.approx(0.010)
    with pytest.raises(ValueError):
        comparator(-0.004, 0.006).trips(4.65)


def test_comparator_step_follows_its_law():
    comp = Comp(cm=(4.65,) * 3, rise=(0.007,) * 3, fall=(-0.007,) * 3, t0_rise=8e-9, q_rise=0.7e-9,
                vc_rise=2e-3, t0_fall=9e-9, q_fall=0.7e-9, vc_fall=2e-3)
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
    ch = channel(atten=Atten(k=0.1, r_in=18e3, vm0=3.0, r_source=0, r_sink=0, tau=1e-15),
                 preamp=Preamp(vic=(1.9, 2.6, 4.1), shift=(-0.0115,) * 3, gain=(5.0,) * 3,
                               out_cm=(4.65,) * 3, swing=10.0, tau=1e-15))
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


def test_crossing_and_pole():
    x = np.linspace(0, 1, 11)
    assert fit.crossing(x, 2 * x - 0.5) == pytest.approx(0.25)
    f = np.logspace(4, 10, 400)
    assert fit.first_order_tau(f, 1 / np.sqrt(1 + (f / 1e7) ** 2)) == pytest.approx(1 / (2 * np.pi * 1e7), rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.crossing(x, x + 1)


def test_channel_deck_takes_the_corner_and_common_mode(tmp_path):
    env = {"header": "/h/header.spice", "netlist": "/h/cells.spice"}
    text = bench.channel_deck("trip", env, -4.0)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert ".param vcm=-4.0" in text
    assert "ip/atten.sp" not in text and f"{ROOT}/ip/needlerx.sp" in text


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
    data["atten"]["k"] = "0.1"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_params_case_gives_trip_points_in_window():
    model, _ = params.load(CASES / "params_tt.json")
    rise, fall = model.trip_points(0.0)
    assert -0.2 < fall < rise < -0.03

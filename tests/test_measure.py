import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bias_loop
import measure
import pattern


def square(time, edges, high=1.0, low=-1.0, start_high=True):
    """A square wave with instant edges at the given instants."""
    values = []
    for instant in time:
        flips = sum(1 for edge in edges if instant >= edge)
        level = start_high ^ (flips % 2 == 1)
        values.append(high if level else low)
    return values


def test_crossings_know_instant_and_sense():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 0.0, 2.0]
    found = measure.crossings(time, values, 1.0)
    assert found == [(0.5, 1), (1.5, -1), (2.5, 1)]


def test_delays_keep_rising_and_falling_apart():
    step = 1e-9
    time = [index * step for index in range(400)]
    inputs = [50e-9, 150e-9, 250e-9]
    differential = square(time, inputs)
    output = square(time, [50e-9 + 20e-9, 150e-9 + 30e-9, 250e-9 + 20e-9], high=5.0, low=0.0)
    rising, falling = measure.edge_delays(time, differential, output, 2.5)
    assert [round(delay * 1e9, 3) for _, delay in falling] == [20.0, 20.0]
    assert [round(delay * 1e9, 3) for _, delay in rising] == [30.0]


@pytest.mark.parametrize("delays", [(30e-9, 36e-9), (36e-9, 30e-9)])
def test_worst_delay_and_skew_either_order(delays):
    step = 1e-9
    time = [index * step for index in range(600)]
    inputs = [50e-9, 150e-9, 250e-9, 350e-9]
    differential = square(time, inputs, start_high=False)
    outs = [50e-9 + delays[0], 150e-9 + 20e-9, 250e-9 + delays[1], 350e-9 + 20e-9]
    output = square(time, outs, high=5.0, low=0.0, start_high=False)
    rising, falling = measure.edge_delays(time, differential, output, 2.5)
    assert round(max(delay for _, delay in rising) * 1e9, 3) == 36.0
    assert round(max(measure.pulse_skews(rising, falling)) * 1e9, 3) == 16.0


@pytest.mark.parametrize("slow", [0, 1])
def test_pulse_width_distortion_takes_high_and_low_pulses(slow):
    # falls 18 ns late against rises of 12 ns, once 40 ns late in a low pulse or a high one
    rising = [(100e-9, 12e-9), (300e-9, 12e-9)]
    falling = [(200e-9, 18e-9), (400e-9, 18e-9)]
    if slow:
        falling[0] = (200e-9, 40e-9)
    else:
        rising[1] = (300e-9, 40e-9)
    found = measure.pulse_width_distortions(rising, falling)
    assert [round(value * 1e9, 3) for value in found] == ([28.0, 28.0, 6.0] if slow else [6.0, 22.0, 22.0])
    assert round(max(found) * 1e9, 3) == (28.0 if slow else 22.0)


def test_pulse_width_distortion_needs_a_whole_pulse():
    with pytest.raises(measure.RecordError):
        measure.pulse_width_distortions([(100e-9, 12e-9)], [])


def test_missing_output_edge_fails():
    time = [index * 1e-9 for index in range(200)]
    differential = square(time, [50e-9])
    output = [5.0] * len(time)
    with pytest.raises(measure.RecordError):
        measure.edge_delays(time, differential, output, 2.5)


def test_edges_count_chatter_only_while_the_stimulus_moves():
    time = [index * 1e-6 for index in range(100)]
    stimulus = [0.2 if instant < 20e-6 else 0.2 - 0.01 * (instant * 1e6 - 20) for instant in time]
    output = square(time, [5.5e-6, 40.5e-6, 44.5e-6, 48.5e-6, 70.5e-6], high=5.0, low=0.0, start_high=False)
    edges = measure.edges_while_moving(time, output, 2.5, stimulus)
    assert [sense for _, sense in edges] == [-1, 1, -1, 1]
    assert edges[0][0] == pytest.approx(40.5e-6)


def test_edges_need_a_moving_stimulus():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(measure.RecordError):
        measure.edges_while_moving(time, [0.0, 5.0, 0.0], 2.5, [0.2, 0.2, 0.2])


def test_bit_errors_counts_against_half_supply():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    output = [2.6, 2.4, 4.0, 0.2, 3.0]
    supply = [5.0] * 5
    assert measure.bit_errors(time, output, supply, [0.0, 1.0, 2.0, 3.0, 4.0], [1, 1, 1, 1, 0]) == 3
    assert measure.bit_errors(time, output, supply, [0.0, 1.0, 2.0, 3.0, 4.0], [1, 0, 1, 0, 1]) == 0


def test_sample_outside_record_fails():
    with pytest.raises(measure.RecordError):
        measure.bit_errors([0.0, 1.0], [5.0, 5.0], [5.0, 5.0], [2.0], [1])


@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_short_line.dat", "absent.dat"])
def test_bad_records_fail(case):
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(CASES / case, 2)


def test_post_steps_fail_without_record(tmp_path):
    for script in ("bit_errors.py", "delays.py", "trip_edges.py"):
        result = subprocess.run(
            [sys.executable, str(ROOT / "benches" / script)],
            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
            capture_output=True, text=True)
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_prbs7_is_maximal_and_ends_low():
    bits = pattern.prbs7()
    assert sum(bits) == 64
    assert bits[:7] == [1] * 7
    assert bits[-1] == 0
    assert pattern.LINK_BITS[-3:] == [0, 1, 1]


def test_link_samples_fall_mid_bit_at_the_pins():
    record = pattern.Record([1, 0, 1], 1e7)
    data, idle = record.sample_times()
    assert data[1] - data[0] == pytest.approx(100e-9)
    assert data[0] == pytest.approx(pattern.START + 20.8e-9 + 2.5e-9 + 50e-9)
    assert idle[0] == pytest.approx(pattern.START + 300e-9 + 200e-9)
    assert len(record.expected()) == 3 + pattern.IDLE_SAMPLES


def test_committed_patterns_match_generator():
    for path, (bits, release, options) in pattern.FILES.items():
        assert (ROOT / path).read_text() == pattern.include_text(bits, release, **options)


@pytest.mark.parametrize("values", [[0.2, 0.7, 0.5], [0.5, 0.7, 0.2]])
def test_peak_finds_the_largest_in_either_order(values):
    assert measure.peak([10.0, 100.0, 1000.0], values) == (0.7, 100.0)


def test_peak_of_nothing_fails():
    with pytest.raises(measure.RecordError):
        measure.peak([], [])


BIAS = """* cells
.subckt bias VCC GND NBIAS PBIAS SB
xmn1 NBIAS NBIAS GND GND nfet w=4 l=2
xmn2 PBIAS NBIAS RS RS nfet w=16 l=2
.ends bias
"""


def test_open_loop_breaks_only_the_gate_of_mn2():
    opened = bias_loop.open_loop(BIAS).splitlines()
    assert opened[0] == ".subckt bias_open VCC GND NBIAS PBIAS SB LOOPG"
    assert "xmn1 NBIAS NBIAS GND GND nfet w=4 l=2" in opened
    assert "xmn2 PBIAS LOOPG RS RS nfet w=16 l=2" in opened
    assert "xmn2load RS NBIAS RS RS nfet w=16 l=2" in opened


EXTRACTED = """.subckt bias VCC GND NBIAS PBIAS SB
X6 GND NBIAS NBIAS GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2
X2 PBIAS NBIAS rs rs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3
X7 rs NBIAS PBIAS rs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X9 GND NBIAS st GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends bias
"""


def test_open_loop_finds_mn2_by_its_nets_in_an_extraction():
    opened = bias_loop.open_loop(EXTRACTED).splitlines()
    assert "X2 PBIAS LOOPG rs rs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3" in opened
    assert "X2load rs NBIAS rs rs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3" in opened
    assert "X7 rs LOOPG PBIAS rs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2" in opened
    assert "X6 GND NBIAS NBIAS GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2" in opened
    assert "X9 GND NBIAS st GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2" in opened
    assert sum("LOOPG" in l for l in opened) == 3


@pytest.mark.parametrize("netlist", [
    BIAS.replace("xmn2 PBIAS NBIAS", "xmn2 PBIAS PBIAS"),
    BIAS.replace("xmn2 PBIAS NBIAS RS RS", "xmn9 PBIAS NBIAS GND GND"),
    EXTRACTED.replace("X2 PBIAS NBIAS rs rs", "X2 PBIAS NBIAS GND GND").replace("X7 rs NBIAS PBIAS rs", "X7 GND NBIAS PBIAS GND"),
    BIAS.replace(".subckt bias ", ".subckt biasx "),
])
def test_open_loop_refuses_another_circuit(netlist):
    with pytest.raises(measure.RecordError):
        bias_loop.open_loop(netlist)


def test_bias_loop_fails_without_a_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "bias_loop.py")],
        env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
             "SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_VDD": "5", "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("error", [measure.RecordError("no record"), KeyError("SIGNOFF_DIR")])
def test_run_step_turns_errors_into_a_failed_exit(error):
    def main():
        raise error
    with pytest.raises(SystemExit) as stop:
        measure.run_step(main, "step")
    assert str(stop.value).startswith("step: ")


RAMP = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
SUPPLY = [0.0, 2.0, 4.0, 5.0, 5.0, 5.0, 5.0, 5.0]


@pytest.mark.parametrize("output, load_to_supply, ending_high, errors", [
    ([0.0, 2.0, 4.0, 5.0, 5.0, 5.0, 5.0, 5.0], True, True, 0),     # pulled up, stays high
    ([0.0, 0.0, 0.0, 0.0, 5.0, 5.0, 5.0, 5.0], False, True, 0),    # pulled down, one rise
    ([0.0, 2.0, 4.0, 0.0, 5.0, 5.0, 5.0, 5.0], True, True, 2),     # a false start bit
    ([0.0, 0.0, 4.0, 0.0, 5.0, 5.0, 5.0, 5.0], False, True, 2),    # two rises and a fall
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], False, True, 2),    # never enabled
    ([0.0, 2.0, 4.0, 5.0, 5.0, 0.0, 0.0, 0.0], True, False, 0),    # driven low once
    ([0.0, 2.0, 4.0, 5.0, 5.0, 0.0, 0.0, 0.0], True, True, 2),     # low where high was due
])
def test_level_errors_count_each_departure(output, load_to_supply, ending_high, errors):
    assert measure.level_errors(RAMP, output, SUPPLY, 0.0, ending_high, load_to_supply) == errors


def test_level_errors_read_from_the_start_and_above_the_floor():
    glitch = [0.0, 0.0, 4.0, 0.0, 5.0, 5.0, 5.0, 5.0]
    assert measure.level_errors(RAMP, glitch, SUPPLY, 3.0, True, False) == 0
    assert measure.level_errors(RAMP, [0.0, 0.5] + glitch[2:], SUPPLY, 0.0, True, False) == 2
    with pytest.raises(measure.RecordError):
        measure.level_errors(RAMP, glitch, SUPPLY, 7.5, True, False)


@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_short_line.dat", "absent.dat"])
def test_ro_edges_fails_on_a_bad_record(case, tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "ro_edges.py"), str(CASES / case), "dn-high"],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_ro_edges_counts_over_every_receiver(tmp_path):
    rows = []
    for instant, supply, up, down in zip(RAMP, SUPPLY, [0.0, 2.0, 4.0, 0.0, 5.0, 5.0, 5.0, 5.0],
                                         [0.0, 0.0, 0.0, 0.0, 5.0, 5.0, 5.0, 5.0]):
        rows.append(f"{instant} {supply} {instant} {up} {instant} {down}")
    (tmp_path / "ro.dat").write_text("\n".join(rows) + "\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "ro_edges.py"), "ro.dat", "up-high", "dn-high"],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "ro_edge_errors = 2"


@pytest.mark.parametrize("output, high, errors", [
    ([5.0] * 8, True, 0),
    ([0.0] * 8, False, 0),
    ([0.0] * 8, True, 1),
    ([5.0, 5.0, 0.0, 0.0, 5.0, 5.0, 5.0, 5.0], True, 2),
    ([0.0, 0.0, 5.0, 0.0, 0.0, 0.0, 0.0, 5.0], False, 3),
])
def test_held_level_errors_count_edges_and_a_wrong_start(output, high, errors):
    assert measure.held_level_errors(RAMP, output, [5.0] * 8, high) == errors


def test_hold_margin_reads_the_side_that_holds():
    values = [-0.1, -0.02, -0.07, 0.03]
    assert measure.hold_margin(values, True) == pytest.approx(-0.1)
    assert measure.hold_margin(values, False) == pytest.approx(-0.03)
    assert measure.hold_margin([-0.1, -0.02], False) == pytest.approx(0.02)
    assert measure.hold_margin([0.04, 0.09], True) == pytest.approx(0.04)
    with pytest.raises(measure.RecordError):
        measure.hold_margin([], True)


def cm_record(tmp_path, steady, output, comparator):
    rows = [f"{t} 5.0 {t} {steady} {t} {o} {t} {c}" for t, o, c in zip(RAMP, output, comparator)]
    (tmp_path / "cm_step.dat").write_text("\n".join(rows) + "\n")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cm_edges.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_cm_edges_reads_level_and_margin_in_both_senses(tmp_path):
    low = cm_record(tmp_path, -0.2, [0.0] * 6 + [5.0, 0.0], [-0.1, -0.1, -0.06, -0.1, -0.1, -0.1, 0.01, -0.1])
    assert low.returncode == 0, low.stderr
    assert low.stdout.split("\n")[:2] == ["ro_edge_errors = 2", "margin_mv = -10"]
    high = cm_record(tmp_path, 0.2, [5.0] * 8, [0.1, 0.1, 0.04, 0.1, 0.1, 0.1, 0.08, 0.1])
    assert high.stdout.split("\n")[:2] == ["ro_edge_errors = 0", "margin_mv = 40"]


@pytest.mark.parametrize("case", ["wrdata_garbled.dat", "wrdata_short_line.dat"])
def test_cm_edges_fails_on_a_bad_record(case, tmp_path):
    (tmp_path / "cm_step.dat").write_text((CASES / case).read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cm_edges.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_cm_edges_fails_without_a_record_or_a_steady_input(tmp_path):
    absent = subprocess.run([sys.executable, str(ROOT / "benches" / "cm_edges.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert absent.returncode != 0
    zero = cm_record(tmp_path, 0.0, [0.0] * 8, [0.0] * 8)
    assert zero.returncode != 0

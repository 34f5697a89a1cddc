import re

import numpy as np
import pytest

import model_osc
import osc
from corner import BenchError

VDD = 1.8


def linear_curves(codes, step=-13e6, kvco=-100e6, top=3.4e9):
    """Splines of f = top + step code + kvco (v - VDD/2) through the sweep's four levels."""
    levels = np.array(osc.sweep_levels(VDD))
    return {code: model_osc.curve(levels, top + step * code + kvco * (levels - VDD / 2)) for code in codes}


# POINTS
def test_read_points_returns_each_tag():
    text = "point k3l0 3.01E+09 0.401 0.05\npoint k3l1 2.99E+09 0.751 0.04\n"
    found = osc.read_points(text, ["k3l0", "k3l1"])
    assert found["k3l0"] == pytest.approx((3.01e9, 0.401, 0.05))
    assert found["k3l1"][0] == pytest.approx(2.99e9)


@pytest.mark.parametrize("text", [
    "point k3l0 3.01E+09 0.401 0.05\n",
    "point k3l0 3.01E+09 0.401 0.05\npoint k3l1 nan 0.751 0.04\n",
    "point k3l0 3.01E+09 0.401 0.05\npoint k3l1 -2.99E+09 0.751 0.04\n",
    "point k3l0 3.01E+09 0.401 0.05\npoint k3l1 2.99E+09 0.751 0.04\nmeas tran t_last failed!\n",
])
def test_read_points_fails_on_a_missing_garbled_or_failed_point(text):
    with pytest.raises(BenchError):
        osc.read_points(text, ["k3l0", "k3l1"])


def test_precharge_prefers_the_same_temperature():
    known = {(0.9, 25): 0.05, (0.4, 25): 0.02, (0.9, -40.0): 0.09}
    assert osc.nearest_precharge(known, (0.45, 25), 0.0) == 0.02
    assert osc.nearest_precharge(known, (0.45, -40.0), 0.0) == 0.09
    assert osc.nearest_precharge(known, (0.45, 125.0), 0.0) == 0.02
    assert osc.nearest_precharge({}, (0.45, 25), 0.07) == 0.07


# NETLIST AND DEVICES
NETLIST = """* test cells
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2
+ l=0.15
.ends
.subckt oscillator tp tn vctrl band0 band1 band2 band3 band4 band5 vdd vss
xi band0 inner vdd vss inverter
xsw tp inner tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xcap tp mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4
mvar vctrl tp vctrl vctrl sky130_fd_pr__pfet_01v8 w=8 l=0.5
xthick tp tn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
"""


def test_devices_follow_the_hierarchy_to_ngspice_names():
    found = dict(osc.devices(osc.subcircuits(osc.netlist_lines_from_text(NETLIST)), osc.OSCILLATOR_LINE))
    assert sorted(found) == ["xosc.mvar", "xosc.xi.xn", "xosc.xi.xp", "xosc.xsw"]
    assert found["xosc.xi.xn"] == {"d": "xosc.inner", "g": "band0", "s": "vss", "b": "vss"}
    assert found["xosc.xsw"] == {"d": "tp", "g": "xosc.inner", "s": "tn", "b": "vss"}
    assert found["xosc.mvar"]["g"] == "tp" and found["xosc.mvar"]["b"] == "vctrl_pin"


def test_devices_fail_without_mosfets_or_with_wrong_ports():
    empty = ".subckt oscillator tp tn vctrl band0 band1 band2 band3 band4 band5 vdd vss\nr1 tp tn 1k\n.ends\n"
    with pytest.raises(BenchError):
        osc.devices(osc.subcircuits(osc.netlist_lines_from_text(empty)), osc.OSCILLATOR_LINE)
    short = ".subckt oscillator tp tn vctrl vdd vss\nxn tp tn vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    with pytest.raises(BenchError):
        osc.devices(osc.subcircuits(osc.netlist_lines_from_text(short)), osc.OSCILLATOR_LINE)
    with pytest.raises(BenchError):
        osc.devices({}, osc.OSCILLATOR_LINE)


def test_netlist_lines_follow_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "top.spice").write_text(f".include {tmp_path / 'cells.spice'}\n.include /pdk/libs.tech/models.spice\n")
    lines = osc.netlist_lines(tmp_path / "top.spice")
    assert ".subckt inverter a y vdd vss" in lines
    assert any(line.startswith("xp ") and line.endswith("l=0.15") for line in lines)
    with pytest.raises(BenchError):
        osc.netlist_lines(tmp_path / "absent.spice")


# STRESS
DEVICES = [("xa", {"d": "n1", "g": "n2", "s": "0", "b": "0"}),
           ("xb", {"d": "n3", "g": "0", "s": "n1", "b": "0"})]


def test_stress_finds_the_pair_and_device():
    waves = {"n1": np.array([0.2, 1.0, 1.8]), "n2": np.array([0.0, 0.5, 0.9]), "n3": np.array([-1.2, 0.0, 0.4])}
    volts, device, pair = osc.stress(DEVICES, waves)
    assert volts == pytest.approx(1.8)
    assert (device, pair) == ("xa", "ds")
    waves["n3"] = np.array([-2.5, 0.0, 0.4])
    assert osc.stress(DEVICES, waves)[:2] == (pytest.approx(2.7), "xb")
    assert osc.stress(DEVICES[::-1], waves)[:2] == (pytest.approx(2.7), "xb")


def test_stress_scales_with_the_swing_and_fails_on_a_missing_net():
    waves = {"n1": np.array([0.2, 1.0]), "n2": np.array([0.0, -0.5]), "n3": np.array([0.0, 0.1])}
    single = osc.stress(DEVICES, waves)[0]
    double = osc.stress(DEVICES, {name: 2 * values for name, values in waves.items()})[0]
    assert double == pytest.approx(2 * single)
    with pytest.raises(ValueError):
        osc.stress(DEVICES, {"n1": waves["n1"], "n2": waves["n2"]})
    with pytest.raises(ValueError):
        osc.stress(DEVICES, {**waves, "n3": np.array([np.nan, 0.0])})
    with pytest.raises(ValueError):
        osc.stress([], waves)


def test_steady_cycle_is_the_last_whole_period():
    time = np.linspace(0, 1e-9, 2001)
    start, stop = osc.steady_cycle(time, np.sin(2 * np.pi * 3e9 * time))
    assert stop - start == pytest.approx(1 / 3e9, rel=1e-3)
    assert stop == pytest.approx(1e-9, abs=1 / 3e9)
    with pytest.raises(ValueError):
        osc.steady_cycle(time, np.sin(2 * np.pi * 1e9 * time))


# TUNING
def test_predicted_centres_follow_a_linear_capacitance_bank():
    codes = np.arange(64)
    true = 1 / np.sqrt(1 / (3.5e9) ** 2 + codes * 1.2e-21)
    predicted = osc.predicted_centres([(0, true[0]), (32, true[32]), (63, true[63])])
    assert predicted == pytest.approx(true, rel=1e-6)
    with pytest.raises(ValueError):
        osc.predicted_centres([(0, 3e9)])


def test_span_and_bracket():
    centres = 3.4e9 - 13e6 * np.arange(64)
    first, last = osc.span_to_measure(centres)
    inside = np.flatnonzero((centres >= 2.92e9) & (centres <= 3.06e9))
    assert (first, last) == (inside.min() - 1, inside.max() + 1)
    codes = list(range(first, last + 1))
    assert osc.bracket_gaps(codes, centres[first:last + 1]) == (False, False)
    assert osc.bracket_gaps(codes[1:], centres[first + 1:last + 1]) == (True, False)
    assert osc.bracket_gaps(codes[:-1], centres[first:last]) == (False, True)


@pytest.mark.parametrize("end, inner, codes", [
    (3.058e9, 3.045e9, 1),           # falling bank, low end: the next code lies above the band
    (3.050e9, 3.037e9, 2),           # the next code may still lie in the band
    (2.925e9, 2.938e9, 1),           # high end, the next code lies below the band
    (2.930e9, 2.943e9, 2),
])
def test_reach_past_a_swept_end(end, inner, codes):
    assert osc.reach(end, inner) == codes


def test_reach_needs_a_step():
    with pytest.raises(ValueError):
        osc.reach(3.0e9, 3.0e9)


def test_tuning_figures_of_linear_codes():
    curves = linear_curves(range(20, 40))
    figures = osc.tuning_figures(curves, VDD)

    # Centres 3.4 GHz - 13 MHz code: codes 27 to 36 lie in the band, so 26 to 37 are in use.
    assert (figures["first_code"], figures["last_code"], figures["codes_in_use"]) == (26, 37, 12)
    assert figures["overlap_mhz"] == pytest.approx(100 * (VDD - 0.8) - 13, rel=1e-6)
    assert figures["kvco_mean_mhz_per_v"] == pytest.approx(-100, rel=1e-6)
    assert figures["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_mhz"] == pytest.approx(13, rel=1e-6)
    assert figures["step_spread_pct"] == pytest.approx(0, abs=1e-6)

    # A step twice as large leaves less overlap, and one code's larger Kvco shows as spread.
    assert osc.tuning_figures(linear_curves(range(5, 25), step=-26e6), VDD)["overlap_mhz"] == pytest.approx(74, rel=1e-6)
    curves[30] = linear_curves([30], kvco=-110e6)[30]
    assert osc.tuning_figures(curves, VDD)["kvco_spread_pct"] > 5


def test_tuning_figures_fail_on_gaps_and_no_codes():
    curves = linear_curves(range(20, 40))
    del curves[30]
    with pytest.raises(ValueError):
        osc.tuning_figures(curves, VDD)
    with pytest.raises(BenchError):
        osc.tuning_figures(linear_curves(range(0, 5)), VDD)


def test_edge_frequency_and_coverage():
    assert osc.edge_frequency((0.42, 3.0e9), (1.38, 2.904e9), 0.40) == pytest.approx(3.002e9)
    with pytest.raises(ValueError):
        osc.edge_frequency((0.4, 3.0e9), (0.4, 2.9e9), 0.4)
    assert osc.coverage(2.6e9, 3.5e9, 60e6) == pytest.approx(60e6)
    assert osc.coverage(2.9e9, 3.5e9, 60e6) == pytest.approx(20e6)
    assert osc.coverage(2.6e9, 3.07e9, 60e6) == pytest.approx(10e6)
    assert osc.coverage(2.95e9, 3.5e9, 60e6) == pytest.approx(-30e6)


# TEMPERATURE HOLD
def test_lock_point_on_a_falling_curve():
    voltages = [1.5, 1.3, 0.9, 0.5, 0.3]
    frequencies = [3.0e9 - 100e6 * (v - 0.9) for v in voltages]
    assert osc.lock_point(voltages, frequencies, 3.02e9) == pytest.approx(0.7)
    assert osc.lock_point(voltages[::-1], frequencies[::-1], 3.02e9) == pytest.approx(0.7)
    assert osc.lock_point(voltages, frequencies, 3.07e9) == pytest.approx(0.2)
    assert osc.lock_point(voltages, frequencies, 2.93e9) == pytest.approx(1.6)

    # Rising curve: the same request lies on the other side of the centre.
    rising = [3.0e9 + 100e6 * (v - 0.9) for v in voltages]
    assert osc.lock_point(voltages, rising, 3.02e9) == pytest.approx(1.1)


def test_lock_point_skips_a_turned_end_and_extends_past_a_flat_one():
    voltages = [0.3, 0.45, 0.9, 1.3, 1.5]
    frequencies = [3.048e9, 3.055e9, 3.046e9, 3.005e9, 2.979e9]
    assert osc.lock_point(voltages, frequencies, 3.050e9) == pytest.approx(0.45 + 0.45 * 5 / 9)
    beyond = osc.lock_point(voltages, frequencies, 3.060e9)
    assert beyond == pytest.approx(0.3 + (3.060e9 - 3.048e9) / ((3.048e9 - 3.046e9) / (0.3 - 0.9)))
    assert beyond < 0.3


def test_lock_point_fails_on_bad_input():
    with pytest.raises(ValueError):
        osc.lock_point([0.3, 0.9], [3.0e9, 2.9e9], 2.95e9)
    with pytest.raises(ValueError):
        osc.lock_point([0.3, 0.9, 0.9], [3.0e9, 2.9e9, 2.8e9], 2.95e9)
    with pytest.raises(ValueError):
        osc.lock_point([0.3, 0.9, 1.5], [3.0e9, np.nan, 2.8e9], 2.95e9)
    with pytest.raises(ValueError):
        osc.lock_point([0.3, 0.9, 1.5], [3.0e9, 2.9e9, 3.0e9], 2.95e9)


def test_window_margin_is_signed():
    assert osc.window_margin(0.55, VDD) == pytest.approx(0.15)
    assert osc.window_margin(1.30, VDD) == pytest.approx(0.10)
    assert osc.window_margin(0.30, VDD) == pytest.approx(-0.10)
    assert osc.window_margin(1.50, VDD) == pytest.approx(-0.10)


def test_worst_search_error_takes_the_smaller_margin_of_both_sides():
    # Falling curve: 3.10 GHz at 0.4 V to 2.90 GHz at 1.4 V, 200 MHz/V
    voltages = [0.4, 0.65, 0.9, 1.15, 1.4]
    frequencies = [3.10e9, 3.05e9, 3.00e9, 2.95e9, 2.90e9]
    # Chosen at 3.08 GHz: 3.0906 GHz lands at 0.447 V, nearer the low edge than 3.0694 GHz at 0.553 V
    margin, request = osc.worst_search_error(voltages, frequencies, 3.08e9, VDD)
    assert request == pytest.approx(3.0906e9)
    assert margin == pytest.approx(0.047)
    # Mirrored about the centre: the other side is worse
    margin, request = osc.worst_search_error(voltages, frequencies, 2.92e9, VDD)
    assert request == pytest.approx(2.9094e9)
    assert margin == pytest.approx(0.047)
    # A request past the curve's end lies outside the window
    margin, _ = osc.worst_search_error(voltages, frequencies, 3.095e9, VDD)
    assert margin < 0


def test_worst_search_error_needs_a_curve():
    with pytest.raises(ValueError):
        osc.worst_search_error([0.9, 1.0], [3.0e9, 2.9e9], 3.0e9, VDD)
    with pytest.raises(ValueError):
        osc.worst_search_error([0.4, 0.9, 1.4], [3.0e9, 3.0e9, 3.0e9], 3.0e9, VDD)


def test_nearest_code_moves_by_whole_steps():
    assert osc.nearest_code(30, 3.027e9, -13e6) == 32
    assert osc.nearest_code(30, 2.974e9, -13e6) == 28
    assert osc.nearest_code(30, 2.974e9, 13e6) == 32
    assert osc.nearest_code(62, 3.1e9, -13e6) == 63
    assert osc.nearest_code(1, 2.9e9, -13e6) == 0
    with pytest.raises(ValueError):
        osc.nearest_code(30, 3.0e9, 0)


# DECKS AND RECORDS
class FakeCorner:
    vdd = VDD
    temp = 25.0
    centre = VDD / 2


STATE = {"precharge": 0.05, "common": 0.76, "kick": 0.09, "gate_ratio": 0.9, "park": 0.9, "nodeset": {}}


def test_point_deck_sets_codes_temperatures_and_precharges():
    points = [osc.Point("a", 5, 0.4, 3e9), osc.Point("b", 5, 1.4, 3e9, record=True),
              osc.Point("c", 6, 0.4, 3e9, temp=-40.0)]
    deck = osc.point_deck(FakeCorner(), STATE, "* rig\n", points, {(0.4, 25.0): 0.02}, saves=["n1", "n2"])
    assert deck.count("option temp=25") == 1 and deck.count("option temp=-40") == 1
    assert deck.index("option temp=-40") > deck.index('echo "point b')
    assert "alter vband0 dc = 1.8" in deck and "alter vband0 dc = 0.0" in deck
    assert "let precharge_0 = 0.020000" in deck      # 0.4 V at 25 C, known
    assert "let precharge_1 = 0.020000" in deck      # 1.4 V takes the nearest level at its temperature
    assert "let precharge_2 = 0.020000" in deck      # 0.4 V at -40 C takes the same level at another
    assert "wrdata stress_b_0.txt v(tp) v(tn) v(vctrl) v(n1) v(n2)" in deck
    assert "stress_a_0" not in deck and "stress_c_0" not in deck


def test_read_stress_keeps_the_last_whole_cycle(tmp_path):
    time = np.linspace(0, 2e-9, 1201)
    tank = 0.5 * np.sin(2 * np.pi * 3e9 * time)
    nets = {"v(tp)": 0.8 + tank, "v(tn)": 0.8 - tank, "v(vctrl)": np.full(time.size, 0.9),
            "v(n1)": 1.0 + 2 * tank}
    rows = np.column_stack([time] + list(nets.values()))
    np.savetxt(tmp_path / "stress_x_0.txt", rows)
    waves = osc.read_stress(tmp_path, "x", ["n1"])
    assert set(waves) == {"tp", "tn", "vctrl", "n1"}
    assert waves["n1"].max() == pytest.approx(2.0, abs=1e-3) and waves["n1"].min() == pytest.approx(0.0, abs=1e-3)
    assert waves["n1"].size == pytest.approx(1201 / 6, abs=2)
    with pytest.raises(ValueError):
        osc.read_stress(tmp_path, "y", ["n1"])
    with pytest.raises(ValueError):
        osc.read_stress(tmp_path, "x", ["n1", "n2"])


def test_calibration_levels_need_a_started_bias():
    text = "level_cold = 1.1803\nlevel_cold_supply = 0.000274\nlevel_hot = 0.5974\nlevel_hot_supply = 0.000321\n"
    assert osc.calibration_levels(text) == {"level_cold": pytest.approx(1.1803), "level_hot": pytest.approx(0.5974)}
    with pytest.raises(BenchError):
        osc.calibration_levels(text.replace("0.000321", "2e-09"))
    with pytest.raises(BenchError):
        osc.calibration_levels(text.replace("level_hot = 0.5974\n", ""))


# CPU LEDGER
def test_ledger_counts_each_deck_in_turn():
    import subprocess
    import sys

    burn = [sys.executable, "-c", "import time\nend = time.process_time() + {}\nwhile time.process_time() < end: pass"]
    ledger = osc.Ledger()
    ledger.call("short", subprocess.run, burn[:2] + [burn[2].format(0.2)], check=True, points=3)
    ledger.call("long", subprocess.run, burn[:2] + [burn[2].format(0.6)], check=True)
    (_, points, short), (_, _, long) = ledger.decks
    assert points == 3
    assert 0.15 < short < 0.5 and 0.5 < long < 1.0
    assert ledger.minutes() * 60 >= short + long
    assert ledger.lines()[0].startswith("# cpu short: 0.") and ledger.lines()[0].endswith(", 3 points")
    with pytest.raises(subprocess.CalledProcessError):
        ledger.call("failing", subprocess.run, [sys.executable, "-c", "raise SystemExit(1)"], check=True)
    assert len(ledger.decks) == 2


def test_point_deck_skips_direct_newton_only_for_cold_swept_points():
    points = [osc.Point("a", 5, 0.4, 3e9, swept=True), osc.Point("b", 5, 0.4, 3e9, temp=-40.0, swept=True),
              osc.Point("c", 5, 0.4, 3e9, temp=-40.0), osc.Point("d", 5, 0.4, 3e9, temp=0.0, swept=True),
              osc.Point("e", 5, 0.4, 3e9, temp=125.0, swept=True)]
    deck = osc.point_deck(FakeCorner(), STATE, "* rig\n", points, {}, solver="klu")
    assert "klu" not in osc.point_deck(FakeCorner(), STATE, "* rig\n", points, {})
    switches = [(found.start(), found[1]) for found in re.finditer(r"^option noopiter=(\d)$", deck, re.M)]
    assert [value for _, value in switches] == ["1", "0", "1", "0"]
    starts = [deck.index(f'echo "point {tag}') for tag in "abcde"]
    assert starts[0] < switches[0][0] < starts[1] < switches[1][0] < starts[2] < switches[2][0] < starts[3]
    assert starts[3] < switches[3][0] < starts[4]
    assert re.search(r"^\.options .*\bklu\b", deck, re.M)
    assert all(point.swept for point in osc.code_points([30, 31], [0.4, 1.4], np.full(64, 3e9)))


def test_point_deck_sets_supply_and_window():
    points = [osc.Point("a", 5, 0.9, 3e9, window=10), osc.Point("b", 5, 0.9, 3e9, supply=1.85),
              osc.Point("c", 5, 0.9, 3e9)]
    deck = osc.point_deck(FakeCorner(), STATE, "* rig\n", points, {})
    assert deck.count("alter vsupply_osc dc = 1.85000") == 1 and deck.count("alter vsupply_osc dc = 1.80000") == 1
    assert deck.index('echo "point a') < deck.index("alter vsupply_osc dc = 1.85000") < deck.index('echo "point b')
    assert deck.index('echo "point b') < deck.index("alter vsupply_osc dc = 1.80000") < deck.index('echo "point c')
    assert "cross=21 " in deck and "let frequency = 10/(t_last - t_first)" in deck
    assert deck.count("cross=7 ") == 2


class FakeLedger:
    """Answers every point of a deck with a fixed frequency and vctrl 10 mV above its level."""

    def __init__(self):
        self.bodies = []

    def run(self, corner, name, body, minutes, points=0):
        self.bodies.append(body)
        levels = re.findall(r"alter @vdrive\[pwl\] = \[ 0 \$&start 1p (\S+) \]", body)
        tags = re.findall(r'echo "point (\S+) ', body)
        return "".join(f"point {tag} 3.0E+09 {float(level) + 0.01:.6f} 0.04\n" for tag, level in zip(tags, levels))


def test_runner_carries_precharges_unless_given_its_own():
    runner = osc.Runner(FakeCorner(), STATE, "* rig\n", FakeLedger())
    found = runner.run("first", [osc.Point("a", 5, 0.4, 3e9)])
    assert found["a"] == (pytest.approx(3e9), pytest.approx(0.41))
    assert runner.precharges[(0.4, 25.0)] == pytest.approx(0.04)

    runner.run("second", [osc.Point("b", 5, 0.4, 3e9)])
    assert "let precharge_0 = 0.040000" in runner.ledger.bodies[-1]
    runner.run("third", [osc.Point("c", 5, 0.4, 3e9)], precharges={(0.4, 25.0): 0.07})
    assert "let precharge_0 = 0.070000" in runner.ledger.bodies[-1]

    # A point missing from the log is fatal.
    runner.ledger.run = lambda *arguments, **keywords: "point d 3.0E+09 0.41 0.04\n"
    with pytest.raises(BenchError):
        runner.run("fourth", [osc.Point("d", 5, 0.4, 3e9), osc.Point("e", 5, 0.9, 3e9)])


def test_startup_deck_runs_the_cold_end_once_when_the_corner_is_cold(monkeypatch):
    monkeypatch.setattr(osc, "loaded_rig", lambda corner: "* rig\n")
    deck = osc.startup_deck(FakeCorner())
    assert deck.count("ac lin") == 2 and deck.count("option temp=25") == 1 and deck.count("option temp=-40") == 1
    assert deck.index('echo "startup_gain = ') < deck.index("option temp=-40") < deck.index('echo "startup_gain_cold = ')

    cold = FakeCorner()
    cold.temp = -40.0
    deck = osc.startup_deck(cold)
    assert deck.count("ac lin") == 1 and deck.count("option temp=-40") == 1
    assert 'echo "startup_gain = ' in deck and 'echo "startup_gain_cold = ' in deck

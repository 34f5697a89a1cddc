import math

import numpy as np
import pytest

import spur

FREF = 100e6


# STATIC OFFSET
@pytest.mark.parametrize("offset", [-14e-12, 3e-12, 31e-12])
def test_offset_is_where_the_charge_line_crosses_zero(offset):
    gain = 100e-6
    lead = -gain * (-spur.PHASE - offset)
    lag = -gain * (spur.PHASE - offset)
    assert spur.static_offset(lead, lag) == pytest.approx(offset, abs=1e-15)


def test_offset_with_up_and_down_swapped_fails():
    with pytest.raises(ValueError, match="wrong way round"):
        spur.static_offset(-4e-15, 0.7e-15)


@pytest.mark.parametrize("lead, lag", [(float("nan"), -4e-15), ("garbled", -4e-15)])
def test_offset_from_a_bad_charge_fails(lead, lag):
    with pytest.raises(ValueError):
        spur.static_offset(lead, lag)


# FUNDAMENTAL OF THE RIPPLE
def ripple(amplitude, phase, drift=2e3, step=1e-12, stop=90e-9):
    time = np.arange(0, stop, step)
    value = (0.9 + amplitude * np.cos(2 * np.pi * FREF * time + phase)
             + 0.5 * amplitude * np.cos(4 * np.pi * FREF * time) + drift * time)
    return time, value


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5])
def test_fundamental_amplitude_under_drift_and_harmonic(phase):
    time, value = ripple(20e-6, phase)
    found = spur.fundamental(time, value, FREF, 32e-9, 4)
    assert found == pytest.approx(20e-6, rel=0.005)


def test_fundamental_of_a_pulse_train():
    # A 1 ns rectangle every 10 ns has a fundamental of 2 h sin(pi d) / pi.
    time = np.arange(0, 90e-9, 1e-12)
    value = np.where((time % 10e-9) < 1e-9, 1e-3, 0.0)
    expected = 2 * 1e-3 * math.sin(math.pi * 0.1) / math.pi
    assert spur.fundamental(time, value, FREF, 32e-9, 4) == pytest.approx(expected, rel=0.01)


def test_fundamental_past_the_record_fails():
    time, value = ripple(20e-6, 0.0)
    with pytest.raises(ValueError, match="past the record"):
        spur.fundamental(time, value, FREF, 60e-9, 4)


def test_fundamental_of_part_of_a_cycle_fails():
    time, value = ripple(20e-6, 0.0)
    with pytest.raises(ValueError, match="whole number"):
        spur.fundamental(time, value, FREF, 32e-9, 2.5)


def test_fundamental_of_a_garbled_record_fails():
    time, value = ripple(20e-6, 0.0)
    with pytest.raises(ValueError):
        spur.fundamental(time[::-1], value, FREF, 32e-9, 4)


# SPUR LEVELS
def test_spur_of_a_known_ripple():
    assert spur.spur_dbc(100e6, 11.25e-3) == pytest.approx(-45.0, abs=0.01)
    assert spur.spur_dbc(-100e6, 11.25e-3) == pytest.approx(-45.0, abs=0.01)
    assert spur.spur_dbc(100e6, 5.625e-3) == pytest.approx(-51.02, abs=0.01)


def test_ripple_limit_gives_the_limit_back():
    limit = spur.ripple_limit(-199e6)
    assert limit == pytest.approx(5.65e-3, rel=0.002)
    assert spur.spur_dbc(-199e6, limit) == pytest.approx(spur.SPUR_LIMIT, abs=1e-9)


def test_spur_without_deviation_fails():
    with pytest.raises(ValueError):
        spur.spur_dbc(0.0, 1e-3)
    with pytest.raises(ValueError):
        spur.ripple_limit(0.0)


@pytest.mark.parametrize("levels, worst", [({"light": -90.0, "heavy": -110.0}, "light"),
                                           ({"light": -110.0, "heavy": -90.0}, "heavy")])
def test_highest_spur_in_either_order(levels, worst):
    assert spur.highest(levels) == worst


def test_highest_of_nothing_fails():
    with pytest.raises(ValueError):
        spur.highest({})
    with pytest.raises(ValueError):
        spur.highest({"light": float("nan")})


def test_slope_is_signed():
    assert spur.slope(3.01e9, 2.99e9, 0.2) == pytest.approx(-100e6)
    assert spur.slope(2.99e9, 3.01e9, 0.2) == pytest.approx(100e6)
    with pytest.raises(ValueError):
        spur.slope(3e9, 3e9, 0.2)


# PRESET CODE, KVCO AND PUSHING
def test_point_slope_uses_the_landed_vctrl():
    low, high = (3.010e9, 0.81), (2.990e9, 1.01)
    assert spur.point_slope(low, high) == pytest.approx(-100e6)
    assert spur.point_slope(high, low) == pytest.approx(-100e6)
    assert spur.point_slope((2.990e9, 0.81), (3.010e9, 1.01)) == pytest.approx(100e6)
    with pytest.raises(ValueError):
        spur.point_slope(low, (2.99e9, 0.81))
    with pytest.raises(ValueError):
        spur.point_slope(low, ("garbled", 1.01))


def test_following_code_steps_towards_the_target():
    # Frequency falls as the code rises: too slow a code steps down.
    assert spur.following_code(32, 2.988e9, 3.025e9) == 29
    assert spur.following_code(32, 3.050e9, 3.025e9) == 34
    assert spur.following_code(32, 3.027e9, 3.025e9) == 32
    assert spur.following_code(2, 2.5e9, 3.025e9) == 0
    assert spur.following_code(62, 3.5e9, 3.025e9) == 63
    with pytest.raises(ValueError):
        spur.following_code(32, float("nan"), 3.025e9)


@pytest.mark.parametrize("centres, chosen", [({32: 2.988e9, 29: 3.027e9}, 29), ({29: 3.027e9, 32: 2.988e9}, 29),
                                             ({32: 3.020e9, 29: 3.060e9}, 32), ({29: 3.060e9, 32: 3.020e9}, 32)])
def test_nearest_code_in_either_order(centres, chosen):
    assert spur.nearest(centres, 3.025e9) == chosen


def test_nearest_of_nothing_or_garbled_fails():
    with pytest.raises(ValueError):
        spur.nearest({}, 3.025e9)
    with pytest.raises(ValueError):
        spur.nearest({32: float("nan")}, 3.025e9)


class FakeCorner:
    vdd = 1.8
    temp = 25.0
    centre = 0.9


def test_tuning_and_pushing_points_in_one_rig_deck():
    points = spur.tuning_points(29, 1.8, 3e9) + spur.pushing_points(29, 1.8, 3e9)
    assert [point.tag for point in points] == ["c29", "l29", "h29", "pl29", "ph29"]
    assert [point.level for point in points] == pytest.approx([0.9, 0.8, 1.0, 0.9, 0.9])
    state = {"precharge": 0.05, "common": 0.76, "kick": 0.09, "gate_ratio": 0.9, "park": 0.9, "nodeset": {}}
    deck = spur.osc.point_deck(FakeCorner(), state, "* rig\n", points, {(0.9, 25.0): 0.05})
    assert deck.index('echo "point h29') < deck.index("alter vsupply_osc dc = 1.75000") < deck.index('echo "point pl29')
    assert deck.index('echo "point pl29') < deck.index("alter vsupply_osc dc = 1.85000") < deck.index('echo "point ph29')
    assert f"cross={2 * spur.OSCILLATOR_WINDOW_CYCLES + 1} " in deck
    assert f"let frequency = {spur.OSCILLATOR_WINDOW_CYCLES}/(t_last - t_first)" in deck


class FakeRunner:
    """Points of a linear oscillator, each landing off its level by a fixed amount."""

    def __init__(self, centres, kvco=-96e6, pushing=-150e6, landing=0.02):
        self.corner, self.state = FakeCorner(), {"frequency": centres[32]}
        self.centres, self.kvco, self.pushing, self.landing = centres, kvco, pushing, landing
        self.decks = []

    def run(self, name, points, minutes=30):
        self.decks.append((name, [point.tag for point in points]))
        found = {}
        for index, point in enumerate(points):
            vctrl = point.level + self.landing * (-1) ** index
            supply = 1.8 if point.supply is None else point.supply
            found[point.tag] = (self.centres[point.code] + self.kvco * (vctrl - 0.9) + self.pushing * (supply - 1.8), vctrl)
        return found


def test_oscillator_figures_of_a_linear_oscillator():
    runner = FakeRunner({32: 2.988e9, 29: 3.026e9})
    code, centre, kvco, pushing = spur.oscillator_figures(runner, 3.025e9)
    assert (code, centre, kvco, pushing) == (29, pytest.approx(3.026e9), pytest.approx(-96e6), pytest.approx(-150e6))
    assert runner.decks == [("spur_tuning", ["c29", "l29", "h29", "c32"]), ("spur_pushing", ["pl29", "ph29"])]

    # A positive pushing comes back positive.
    assert spur.oscillator_figures(FakeRunner({32: 2.988e9, 29: 3.026e9}, pushing=80e6), 3.025e9)[3] == pytest.approx(80e6)


def test_oscillator_figures_measure_kvco_of_code_32_when_it_is_nearer():
    # The calibration's step guess points at 29, but 32 turns out nearer.
    runner = FakeRunner({32: 2.988e9, 29: 3.070e9})
    code, centre, kvco, _ = spur.oscillator_figures(runner, 3.025e9)
    assert (code, centre, kvco) == (32, pytest.approx(2.988e9), pytest.approx(-96e6))
    assert runner.decks[1] == ("spur_pushing", ["l32", "h32", "pl32", "ph32"])


def test_oscillator_figures_fail_on_a_flat_supply():
    with pytest.raises(ValueError):
        spur.oscillator_figures(FakeRunner({32: 2.988e9, 29: 3.026e9}, pushing=0.0), 3.025e9)


def test_moved_follows_the_signed_gain():
    assert spur.moved((3.031e9, 0.927), 0.9, -96e6) == pytest.approx(3.031e9 + 2.592e6)
    assert spur.moved((3.031e9, 0.873), 0.9, -96e6) == pytest.approx(3.031e9 - 2.592e6)
    assert spur.moved((3.031e9, 0.927), 0.9, 96e6) == pytest.approx(3.031e9 - 2.592e6)
    with pytest.raises(ValueError):
        spur.moved((3.031e9, float("nan")), 0.9, -96e6)


def test_oscillator_figures_stay_on_code_32_near_the_target():
    runner = FakeRunner({32: 3.027e9})
    assert spur.oscillator_figures(runner, 3.025e9)[:3] == (32, pytest.approx(3.027e9), pytest.approx(-96e6))
    assert runner.decks == [("spur_tuning", ["c32", "l32", "h32"]), ("spur_pushing", ["pl32", "ph32"])]

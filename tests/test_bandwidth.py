import math

import numpy as np
import pytest

import bandwidth
from corner import BenchError
from dropinsynth import model

ERRORS = np.array([-40, -20, -10, -5, 0, 5, 10, 20, 40]) * 1e-12
ICP = 135e-6
LANDED = {"c1_f": 5.7e-12, "r2_ohm": 9.6e3, "c2_f": 200e-12, "r3_ohm": 11e3, "c3_f": 0.2e-12}


def charge_log(charges, span=(0.899, 0.901)):
    lines = [f"charge {index} {value:.6e}" for index, value in enumerate(charges)]
    lines.append(f"pump_span {span[0]} {span[1]}")
    return "\n".join(lines) + "\n"


# SLOPE NEAR LOCK
def test_ideal_pump_gives_its_own_current():
    assert bandwidth.slope_current(ERRORS, -ICP * ERRORS) == pytest.approx(ICP, rel=1e-9)


def test_slope_ignores_offset_and_even_curvature():
    # Offset charge and a |e| term leave the slope of a symmetric table alone; the outer points stay out
    charges = -ICP * ERRORS + 0.3e-15 - 20e-6 * np.abs(ERRORS)
    charges[np.abs(ERRORS) > 25e-12] *= 3
    assert bandwidth.slope_current(ERRORS, charges) == pytest.approx(ICP, rel=1e-9)


def test_slope_is_fitted_near_lock_only():
    # 135 uA within +-20 ps and 100 uA beyond, as the transistor pump gives
    charges = np.where(np.abs(ERRORS) <= 20e-12, -ICP * ERRORS, -ICP * 20e-12 * np.sign(ERRORS)
                       - 100e-6 * (ERRORS - 20e-12 * np.sign(ERRORS)))
    assert bandwidth.slope_current(ERRORS, charges) == pytest.approx(ICP, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_does_not_depend_on_the_table_order(order):
    assert bandwidth.slope_current(ERRORS[::order], (-ICP * ERRORS)[::order]) == pytest.approx(ICP, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="wrong way round"):
        bandwidth.slope_current(ERRORS, ICP * ERRORS)


@pytest.mark.parametrize("errors, charges", [
    (ERRORS[:-1], -ICP * ERRORS),
    (ERRORS, np.where(ERRORS == 0, np.nan, -ICP * ERRORS)),
    (ERRORS[ERRORS >= 0], -ICP * ERRORS[ERRORS >= 0]),
    (np.array([-40e-12, 0, 40e-12]), np.array([5e-15, 0, -5e-15])),
])
def test_garbled_table_fails(errors, charges):
    with pytest.raises(ValueError):
        bandwidth.slope_current(errors, charges)


# CHARGE DECK AND ITS LOG
def test_schedule_holds_each_error_and_integrates_its_last_cycle():
    schedule, integrated = bandwidth.cycle_errors([-5e-12, 5e-12])
    assert schedule == [0.0] * bandwidth.SETTLE_CYCLES + [-5e-12] * 2 + [5e-12] * 2
    assert integrated == [bandwidth.SETTLE_CYCLES + 1, bandwidth.SETTLE_CYCLES + 3]


class FakeCorner:
    vdd = 1.8
    centre = 0.9


def test_divided_clock_leads_for_a_negative_error():
    deck = bandwidth.charge_deck(FakeCorner(), errors=[-40e-12])
    points = deck.split("vfdiv fdivs 0 pwl(")[1].split(")")[0].split()
    rises = [float(points[index]) for index in range(2, len(points), 8)]
    # Three settling cycles at zero, then two at -40 ps; the rise is centred on its edge
    edges = np.array(rises) + bandwidth.EDGE / 2
    expected = bandwidth.FIRST_EDGE + np.arange(5) * 10e-9 + np.array([0, 0, 0, -40e-12, -40e-12])
    assert edges == pytest.approx(expected, abs=1e-15)


def test_integration_windows_lie_inside_the_run():
    deck = bandwidth.charge_deck(FakeCorner())
    stop = float(deck.split("tran 2p ")[1].split()[0])
    windows = [(float(start), float(end)) for start, end in
               __import__("re").findall(r"integ i\(vsense\) from=(\S+) to=(\S+)", deck)]
    assert len(windows) == len(bandwidth.ERRORS)
    assert all(0 < start < end <= stop for start, end in windows)

    # A run cut before the last window is caught by the bench's window check
    import corner
    assert corner.window_problems(deck, "") == []
    cut = deck.replace(f"tran 2p {stop:.6e}", f"tran 2p {stop - 5e-9:.6e}")
    assert corner.window_problems(cut, "")


def test_charges_are_read_in_order():
    charges = -ICP * ERRORS
    assert bandwidth.read_charges(charge_log(charges), len(ERRORS)) == pytest.approx(charges, rel=1e-6)


@pytest.mark.parametrize("log", [
    charge_log(-ICP * ERRORS[:-1]),
    charge_log(-ICP * ERRORS).replace("charge 4 ", "charge 4 $&q4 "),
    charge_log(-ICP * ERRORS).replace("charge 3 ", "charge 3 nan\ncharge 33 "),
    charge_log(-ICP * ERRORS) + "charge 2 1e-15\n",
    charge_log(-ICP * ERRORS) + "meas tran q5 integ i(vsense) from=3.1e-08 to=4.1e-08 failed!\n",
    "",
])
def test_missing_or_garbled_charge_log_fails(log):
    with pytest.raises(BenchError):
        bandwidth.read_charges(log, len(ERRORS))


def test_pump_node_that_left_the_centre_fails():
    assert bandwidth.read_span(charge_log([], (0.895, 0.905)), 0.9) == (0.895, 0.905)
    with pytest.raises(BenchError, match="pump node"):
        bandwidth.read_span(charge_log([], (0.88, 0.905)), 0.9)
    with pytest.raises(BenchError):
        bandwidth.read_span("", 0.9)


# DC CURRENT
def test_dc_current_is_the_mean_of_up_and_down_at_the_centre():
    log = "dc 0.85 -9.9e-05 1.01e-04\ndc 0.9 -1.0e-04 1.02e-04\ndc 0.95 -1.01e-04 1.03e-04\n"
    assert bandwidth.read_dc(log, 0.9) == pytest.approx(101e-6, rel=1e-9)


@pytest.mark.parametrize("log", [
    "dc 0.85 -1e-4 1e-4\ndc 0.9 -1e-4 1e-4\n",
    "dc 0.85 1e-4 -1e-4\ndc 0.9 1e-4 -1e-4\ndc 0.95 1e-4 -1e-4\n",
    "dc 0.85 -1e-4 1e-4\ndc 0.9 -1e-4 $&source\ndc 0.95 -1e-4 1e-4\n",
])
def test_missing_or_swapped_dc_points_fail(log):
    with pytest.raises((BenchError, ValueError)):
        bandwidth.read_dc(log, 0.9)


# KVCO AT THE LOCK POINT
def test_kvco_is_the_slope_at_the_lock_voltage():
    # f = 3.01 GHz - 100 MHz/V x - 20 MHz/V^2 x^2 about 0.9 V meets 3.00 GHz at x = 0.0981 V
    vlock, kvco = bandwidth.kvco_at_lock(3.01e9, -100e6, -20e6, 0.9)
    offset = (100 - math.sqrt(100 ** 2 + 80 * 10)) / -40
    assert vlock == pytest.approx(0.9 + offset, abs=1e-9)
    assert kvco == pytest.approx(-100e6 - 40e6 * offset, rel=1e-9)


def test_rising_tuning_fails():
    with pytest.raises(BenchError, match="must fall"):
        bandwidth.kvco_at_lock(2.99e9, 100e6, 0.0, 0.9)


# LOOP
def integrator_filter(c1):
    """C1 alone: R2 and R3 tiny, C2 and C3 tiny, so Z(s) = 1/(s C1) well below 1 GHz."""
    return {"c1_f": c1, "r2_ohm": 1e12, "c2_f": 1e-24, "r3_ohm": 1e-6, "c3_f": 1e-24}


def test_double_integrator_crosses_where_expected():
    # |T| = Icp Kvco / (N C1 w^2) = 1, and the sampling delay alone takes the phase past -180 degrees
    icp, kvco, c1 = 100e-6, -120e6, 200e-12
    expected = math.sqrt(icp * abs(kvco) / (bandwidth.RATIO * c1)) / (2 * math.pi)
    crossover, margin = bandwidth.loop_figures(icp, kvco, integrator_filter(c1), 0.0)
    assert crossover == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(-180 * crossover / bandwidth.FREF, abs=1e-3)


def test_varactor_load_adds_to_c3():
    values = dict(LANDED, c3_f=0.2e-12 + 0.5e-12)
    assert bandwidth.loop_figures(ICP, -100e6, LANDED, 0.5e-12) == pytest.approx(
        bandwidth.loop_figures(ICP, -100e6, values, 0.0), rel=1e-9)


def test_landed_filter_crosses_near_icp_r2_kvco_over_n():
    # Between the zero (83 kHz) and the first pole (2.4 MHz) Z is about R2 C2 / (C1 + C2)
    crossover, margin = bandwidth.loop_figures(ICP, -100e6, LANDED, 0.5e-12)
    flat = (ICP * LANDED["r2_ohm"] * LANDED["c2_f"] / (LANDED["c1_f"] + LANDED["c2_f"]) * 100e6
            / (2 * math.pi * bandwidth.RATIO))
    assert crossover == pytest.approx(flat, rel=0.08)
    assert 40 < margin < 75


def test_doubled_pump_nearly_doubles_the_crossover():
    single, _ = bandwidth.loop_figures(100e-6, -100e6, LANDED, 0.5e-12)
    double, _ = bandwidth.loop_figures(200e-6, -100e6, LANDED, 0.5e-12)
    assert 1.8 < double / single < 2.0


def test_crossover_from_a_charge_table_matches_the_model():
    slope = bandwidth.slope_current(ERRORS, -ICP * ERRORS)
    crossover, _ = bandwidth.loop_figures(slope, -100e6, LANDED, 0.5e-12)
    assert crossover == pytest.approx(model.crossover(ICP, -100e6, 30, LANDED, 0.5e-12), rel=1e-9)


# TUNING DECK
def test_tuning_deck_windows_lie_inside_their_runs():
    import corner

    state = {"common": 0.82, "kick": 0.05, "park": 0.9}
    deck = bandwidth.tuning_deck(FakeCorner(), state, 36, 3.0e9)
    assert deck.count("echo \"check tune_") == 3
    assert "charge 4 up" in deck and "charge 4 down" in deck
    levels = [float(value) for value in __import__("re").findall(r"alter @vdrive\[pwl\] = \[ 0 (\S+) 1p", deck)]
    assert levels == pytest.approx([0.9 - bandwidth.TUNING_STEP, 0.9, 0.9 + bandwidth.TUNING_STEP])
    assert corner.window_problems(deck, "") == []


def test_bench_table_gives_its_slope():
    errors = np.array(bandwidth.ERRORS)
    assert bandwidth.slope_current(errors, -ICP * errors) == pytest.approx(ICP, rel=1e-9)

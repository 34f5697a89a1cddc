import numpy as np
import pytest

import transistor

VDD = 1.8
PERIOD = 1 / transistor.FREF


def clock(edges, stop, period=PERIOD):
    """A rail-to-rail clock that rises at each edge and falls half a period later, with 2 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for at, level in ((edge - 1e-12, 0.0), (edge + 1e-12, VDD),
                          (edge + period / 2 - 1e-12, VDD), (edge + period / 2 + 1e-12, 0.0)):
            points.append((at, level))
    points.append((stop, 0.0))
    time, level = np.array(points).T
    return time, level


# TRANSISTOR RUN
NETWORK = {"c1_f": 5.7e-12, "r2_ohm": 9.6e3, "c2_f": 200e-12, "r3_ohm": 11e3, "c3_f": 1.2e-12}
VARACTOR = 5e-12
SLOPE = -100e6


def transistor_data(lag, pump_sign, count=30, supply=-10e-3, response=0.0, slope=SLOPE):
    """Ten cycles of the top; the tank follows the filter's response to the pump, times response and slope."""
    reference = 20e-9 + PERIOD * np.arange(transistor.TRANSISTOR_CYCLES + 1)
    stop = reference[-1] + PERIOD
    divided = reference + lag
    time = np.arange(0.0, stop, 5e-12)

    # 100 uA for 300 ps after each reference edge
    pump = np.zeros_like(time)
    for edge in reference:
        pump[(time >= edge) & (time < edge + 300e-12)] = pump_sign * 100e-6
    grid, vctrl = transistor.filter_response(time, pump, reference[0] - 1e-9, NETWORK, VARACTOR)
    frequency = count / PERIOD + response * slope * np.interp(time, grid, vctrl, left=0.0)

    # oscillator edges a quarter cycle after the first divided edge, as the divider's delay puts them
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    phase = 2 * np.pi * (cycles - np.interp(divided[0], time, cycles)) - np.pi / 2
    tank = 0.4 * np.sin(phase)
    prescaler_time, prescaler = clock(divided[0] + PERIOD / 7 * np.arange(7 * 11), stop, PERIOD / 7)
    flat = (np.array([0.0, stop]), np.array([0.9, 0.9]))
    return {"v(ref)": clock(reference, stop), "v(fdiv)": clock(divided, stop),
            "v(xtop.tp)": (time, VDD / 2 + tank), "v(xtop.tn)": (time, VDD / 2 - tank),
            "v(vctrl)": flat, "v(xtop.up)": flat, "v(xtop.dn)": flat,
            "v(xtop.xdivider.po)": (prescaler_time, prescaler), "supply_current": (time, np.full_like(time, supply)),
            "pump_current": (time, pump)}


def test_lagging_divider_with_a_sinking_pump_is_corrected():
    figures = transistor.transistor_figures(transistor_data(300e-12, -1), VDD, SLOPE, NETWORK, VARACTOR)
    assert list(figures["counts"]) == [30] * 10
    assert figures["sign"] == 1
    assert figures["start_error_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["pump_charge_fc"] == pytest.approx(-330.0, rel=0.02)   # 11 pulses of 30 fC
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("lag, pump_sign, slope, sign", [
    (300e-12, 1, -100e6, -1),     # pump pushes the wrong way
    (-300e-12, 1, -100e6, 1),     # leading divider, sourcing pump slows the oscillator
    (-300e-12, -1, -100e6, -1),
    (300e-12, -1, 100e6, -1),     # an oscillator whose frequency rises with vctrl needs the other polarity
])
def test_correction_sign_follows_error_charge_and_slope(lag, pump_sign, slope, sign):
    assert transistor.transistor_figures(transistor_data(lag, pump_sign), VDD, slope, NETWORK, VARACTOR)["sign"] == sign


def test_wrong_count_is_reported():
    figures = transistor.transistor_figures(transistor_data(300e-12, -1, count=31), VDD, SLOPE, NETWORK, VARACTOR)
    assert set(figures["counts"]) == {31}


def test_run_without_divided_cycles_fails():
    data = transistor_data(300e-12, -1)
    time, level = data["v(fdiv)"]
    data["v(fdiv)"] = (time, np.zeros_like(level))
    with pytest.raises((transistor.BenchError, ValueError)):
        transistor.transistor_figures(data, VDD, SLOPE, NETWORK, VARACTOR)


# OSCILLATOR RESPONSE
def test_filter_shares_the_pump_charge():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-6])
    current = np.array([0.0, 0.0, 100e-6, 100e-6, 0.0, 0.0])
    grid, vctrl = transistor.filter_response(time, current, 0.0, NETWORK, VARACTOR, step=50e-12)
    total = sum(NETWORK[name] for name in ("c1_f", "c2_f", "c3_f")) + VARACTOR
    assert vctrl[-1] == pytest.approx(100e-15 / total, rel=0.01)

    # Just after the pulse the charge still sits on C1, behind R3
    assert 0 < np.interp(2.1e-9, grid, vctrl) < 0.05 * 100e-15 / NETWORK["c1_f"]
    _, sinking = transistor.filter_response(time, -current, 0.0, NETWORK, VARACTOR, step=50e-12)
    assert sinking[-1] == pytest.approx(-vctrl[-1])


def test_filter_response_rejects_missing_input():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        transistor.filter_response(time, np.zeros(10), 0.0, NETWORK, VARACTOR)
    with pytest.raises(ValueError):
        transistor.filter_response(time, np.full(11, np.nan), 0.0, NETWORK, VARACTOR)
    with pytest.raises(ValueError):
        transistor.filter_response(time, np.zeros(11), 20e-9, NETWORK, VARACTOR)
    with pytest.raises((ValueError, KeyError)):
        transistor.filter_response(time, np.zeros(11), 0.0, {"c1_f": 5.7e-12}, VARACTOR)


def test_cycle_frequencies_of_a_known_clock():
    edges = np.concatenate((np.arange(30) / 3.0e9, 10e-9 + np.arange(33) / 3.3e9))
    found = transistor.cycle_frequencies(edges, [0.0, 10e-9 - 1e-12, 20e-9])
    assert found == pytest.approx([3.0e9, 3.3e9], rel=1e-9)
    with pytest.raises(ValueError):
        transistor.cycle_frequencies(edges[:2], [0.0, 10e-9])


@pytest.mark.parametrize("measured, follows", [
    (2.0, True), (1.05, True), (3.9, True),
    (0.9, False), (4.1, False),          # half and twice, just outside
    (-2.0, False), (0.0, False),         # swapped sign, no response at all
])
def test_response_within_a_factor_of_two(measured, follows):
    assert transistor.response_follows(transistor.response_ratio(measured, 2.0)) is follows
    assert transistor.response_follows(transistor.response_ratio(-measured, -2.0)) is follows


@pytest.mark.parametrize("measured, predicted", [(float("nan"), 2.0), (2.0, float("inf")), (2.0, 0.0), ("", 2.0)])
def test_response_without_data_cannot_be_judged(measured, predicted):
    with pytest.raises(ValueError):
        transistor.response_ratio(measured, predicted)


def test_oscillator_that_follows_the_pump_is_judged_right():
    figures = transistor.transistor_figures(transistor_data(300e-12, -1, response=1.0), VDD, SLOPE, NETWORK, VARACTOR)
    assert figures["predicted_change_mhz"] > 0.5            # a sinking pump and a falling slope speed it up
    assert figures["response_ratio"] == pytest.approx(1.0, abs=0.05)
    assert figures["response"]


@pytest.mark.parametrize("response", [0.0, -1.0, 0.4, 2.5])
def test_oscillator_that_ignores_or_overshoots_the_pump_fails(response):
    figures = transistor.transistor_figures(transistor_data(300e-12, -1, response=response), VDD, SLOPE, NETWORK, VARACTOR)
    assert figures["response_ratio"] == pytest.approx(response, abs=0.05)
    assert not figures["response"]


def test_reference_edges_before_the_start_are_left_out():
    data = transistor_data(300e-12, -1, response=1.0)
    reference = 20e-9 + PERIOD * np.arange(transistor.TRANSISTOR_CYCLES + 1)
    clearing = np.concatenate(([10e-9], reference))
    data["v(ref)"] = clock(clearing, reference[-1] + PERIOD)
    figures = transistor.transistor_figures(data, VDD, SLOPE, NETWORK, VARACTOR, start=reference[0])
    assert figures["start_error_ps"] == pytest.approx(300.0, abs=0.5)
    assert len(figures["counts"]) == transistor.TRANSISTOR_CYCLES

import numpy as np
import pytest

import model_pump

VDD = 1.8
WINDOW = np.linspace(0.4, 1.4, 11)


# PUMP CURRENTS
def test_currents_give_icp_at_the_centre_and_the_worst_mismatch():
    up = np.full(WINDOW.size, 100e-6)
    down = np.full(WINDOW.size, 100e-6)
    down[0] = 104e-6
    figures = model_pump.pump_currents(WINDOW, -up, down, VDD / 2)
    assert figures["icp_a"] == pytest.approx(100e-6, rel=1e-9)
    assert figures["mismatch"] == pytest.approx(4 / 102, rel=1e-9)
    assert figures["up_a"][0] == pytest.approx(100e-6)
    assert figures["down_a"][0] == pytest.approx(104e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_is_found_at_either_edge(order):
    up = np.full(WINDOW.size, 100e-6)
    down = np.full(WINDOW.size, 100e-6)
    down[::order][0] = 101e-6
    down[::order][-1] = 97e-6
    figures = model_pump.pump_currents(WINDOW, -up, down, VDD / 2)
    assert figures["mismatch"] == pytest.approx(3 / 98.5, rel=1e-9)


def test_icp_is_interpolated_at_the_centre():
    up = 100e-6 + 10e-6 * (WINDOW - 0.9)
    figures = model_pump.pump_currents(WINDOW, -up, up, 0.95)
    assert figures["icp_a"] == pytest.approx(100.5e-6, rel=1e-9)


def test_up_that_sources_current_fails():
    current = np.full(WINDOW.size, 100e-6)
    with pytest.raises(ValueError, match="UP alone"):
        model_pump.pump_currents(WINDOW, current, current, VDD / 2)


def test_down_that_sinks_current_fails():
    current = np.full(WINDOW.size, -100e-6)
    with pytest.raises(ValueError, match="DN alone"):
        model_pump.pump_currents(WINDOW, current, current, VDD / 2)


@pytest.mark.parametrize("vctrl, up, down", [
    (WINDOW[:-1], -np.ones(WINDOW.size), np.ones(WINDOW.size)),
    (WINDOW, np.full(WINDOW.size, np.nan), np.ones(WINDOW.size)),
    (WINDOW[::-1], -np.ones(WINDOW.size), np.ones(WINDOW.size)),
])
def test_garbled_sweep_fails(vctrl, up, down):
    with pytest.raises(ValueError):
        model_pump.pump_currents(vctrl, up, down, VDD / 2)


def test_centre_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        model_pump.pump_currents(WINDOW, -np.ones(WINDOW.size), np.ones(WINDOW.size), 1.6)


# ON-TIME
def pulses(starts, width, stop=40e-9, invert=False, ramp=10e-12):
    time = [0.0]
    level = [0.0]
    for start in starts:
        time += [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
        level += [0.0, VDD, VDD, 0.0]
    time.append(stop)
    level.append(0.0)
    level = np.array(level)
    return np.array(time), VDD - level if invert else level


@pytest.mark.parametrize("up_lead, down_lead", [(0.0, 0.0), (20e-12, 0.0), (0.0, 30e-12)])
def test_on_time_is_the_overlap_of_the_two_switches(up_lead, down_lead):
    edges = 2e-9 + 10e-9 * np.arange(4)
    time = np.arange(0, 40e-9, 1e-12)
    up = np.interp(time, *pulses(edges - up_lead, 250e-12 + up_lead))
    dnb = np.interp(time, *pulses(edges - down_lead, 250e-12 + down_lead, invert=True))
    on = model_pump.both_on_time(time, up, dnb, VDD, start=10e-9)
    assert on == pytest.approx(250e-12, abs=0.5e-12)


def test_on_time_with_dn_not_inverted_fails():
    edges = 2e-9 + 10e-9 * np.arange(4)
    time, up = pulses(edges, 250e-12)
    with pytest.raises(ValueError):
        model_pump.both_on_time(time, up, up.copy(), VDD, start=10e-9)


def test_on_time_without_pulses_fails():
    time = np.linspace(0, 40e-9, 100)
    with pytest.raises(ValueError, match="no UP pulse"):
        model_pump.both_on_time(time, np.zeros(100), np.full(100, VDD), VDD, start=10e-9)


# FILTER ELEMENTS
ELEMENTS = {"c1_f": 5.7e-12, "r2_ohm": 9.6e3, "c2_f": 200e-12, "r3_ohm": 11e3, "c3_f": 0.2e-12}


def admittances(c1_f, r2_ohm, c2_f, r3_ohm, c3_f):
    freq = 10 * 10 ** (np.arange(0, 161) / 20)
    s = 2j * np.pi * freq
    y_pump = s * c1_f + 1 / (r2_ohm + 1 / (s * c2_f)) + 1 / r3_ohm
    i_r3 = np.full(freq.size, 1 / r3_ohm, dtype=complex)
    y_vctrl = s * c3_f + 1 / r3_ohm
    return freq, y_pump, i_r3, y_vctrl


def test_filter_elements_are_recovered():
    found = model_pump.filter_elements(*admittances(**ELEMENTS))
    for name, value in ELEMENTS.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_filter_elements_follow_a_changed_network():
    changed = dict(ELEMENTS, c1_f=11.4e-12, r2_ohm=4.8e3, c3_f=1.7e-12)
    found = model_pump.filter_elements(*admittances(**changed))
    for name, value in changed.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_filter_with_no_zero_branch_fails():
    freq, _, i_r3, y_vctrl = admittances(**ELEMENTS)
    y_pump = 2j * np.pi * freq * 5.7e-12 + i_r3
    with pytest.raises(ValueError):
        model_pump.filter_elements(freq, y_pump, i_r3, y_vctrl)


def test_filter_with_a_gap_in_frequency_fails():
    freq, y_pump, i_r3, y_vctrl = admittances(**ELEMENTS)
    keep = freq < 1e7
    with pytest.raises(ValueError, match="no point"):
        model_pump.filter_elements(freq[keep], y_pump[keep], i_r3[keep], y_vctrl[keep])


def test_filter_with_a_nan_fails():
    freq, y_pump, i_r3, y_vctrl = admittances(**ELEMENTS)
    y_pump[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        model_pump.filter_elements(freq, y_pump, i_r3, y_vctrl)


# NOISE
def test_noise_that_stops_short_of_the_band_fails():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(ValueError, match="cover"):
        model_pump.spectrum_span(freq, np.ones(41), (1e3, 1e8), "on-state noise")


def test_noise_with_a_zero_fails():
    freq = np.logspace(3, 8, 51)
    density = np.ones(51)
    density[10] = 0
    with pytest.raises(ValueError, match="positive"):
        model_pump.spectrum_span(freq, density, (1e3, 1e8), "on-state noise")


# DECKS ONE AFTER ANOTHER
def test_pump_decks_run_in_turn(monkeypatch, tmp_path):
    started = []

    def run_deck(corner, name, body, minutes=20):
        started.append(name)
        if len(started) == 2:
            raise model_pump.BenchError("stop")
        return ""

    class Corner:
        vdd, centre, folder = 1.8, 0.9, tmp_path

    monkeypatch.setattr(model_pump, "run_deck", run_deck)
    with pytest.raises(model_pump.BenchError, match="stop"):
        model_pump.measure_pump(Corner(), report=lambda line: None)
    assert started == ["model_pump_static", "model_pump_pulse"]
    assert not hasattr(model_pump, "start_deck")


def test_klu_on_the_pulse_deck_and_never_beside_noise():
    class Corner:
        vdd, centre = 1.8, 0.9

    assert ".options klu" in model_pump.pulse_deck(Corner())
    static = model_pump.static_deck(Corner())
    assert "noise " in static and "klu" not in static and ".options sparse" in static

import numpy as np
import pytest

import transistor
from clocks import clock
from corner import BenchError

VDD = 1.8
PERIOD = 1 / transistor.FREF


# TRANSISTOR RUN
REFERENCE = 20e-9 + PERIOD * np.arange(transistor.TRANSISTOR_CYCLES + 1)
PULSE = 300e-12


def pump_record(lags, amplitude=-100e-6, stop=None, step=5e-12):
    """A pump that drives amplitude for each cycle's lag after its reference edge."""
    stop = REFERENCE[-1] + PERIOD if stop is None else stop
    time = np.arange(0.0, stop, step)
    current = np.zeros_like(time)
    for edge, lag in zip(REFERENCE, lags):
        current[(time >= edge) & (time < edge + lag)] = amplitude
    return time, current


def transistor_data(lag, count=30, supply=-10e-3):
    """Ten cycles of the top at a steady frequency, with a 100 uA sink for the lag after each reference edge."""
    stop = REFERENCE[-1] + PERIOD
    divided = REFERENCE + lag
    time, pump = pump_record([abs(lag)] * REFERENCE.size, -100e-6 if lag > 0 else 100e-6)

    # oscillator edges a quarter cycle after the first divided edge, as the divider's delay puts them
    phase = 2 * np.pi * count / PERIOD * (time - divided[0]) - np.pi / 2
    tank = 0.4 * np.sin(phase)
    prescaler_time, prescaler = clock(divided[0] + PERIOD / 7 * np.arange(7 * 11), stop, PERIOD / 7)
    flat = (np.array([0.0, stop]), np.array([0.9, 0.9]))
    return {"v(ref)": clock(REFERENCE, stop), "v(fdiv)": clock(divided, stop),
            "v(xtop.tp)": (time, VDD / 2 + tank), "v(xtop.tn)": (time, VDD / 2 - tank),
            "v(vctrl)": flat, "v(xtop.up)": flat, "v(xtop.dn)": flat,
            "v(xtop.xdivider.po)": (prescaler_time, prescaler), "supply_current": (time, np.full_like(time, supply)),
            "pump_current": (time, pump)}


def test_lagging_divider_counts_and_charge():
    figures = transistor.transistor_figures(transistor_data(300e-12), VDD)
    assert list(figures["counts"]) == [30] * 10
    assert figures["start_error_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["pump_charge_fc"] == pytest.approx(-330.0, rel=0.02)   # 11 pulses of 30 fC
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)
    oscillator = transistor.cycle_frequencies(figures["oscillator_edges"], figures["divided_edges"][[0, -1]])
    assert oscillator[0] == pytest.approx(3.0e9, rel=1e-6)


def test_wrong_count_is_reported():
    figures = transistor.transistor_figures(transistor_data(300e-12, count=31), VDD)
    assert set(figures["counts"]) == {31}


def test_run_without_divided_cycles_fails():
    data = transistor_data(300e-12)
    time, level = data["v(fdiv)"]
    data["v(fdiv)"] = (time, np.zeros_like(level))
    with pytest.raises((BenchError, ValueError)):
        transistor.transistor_figures(data, VDD)


def test_reference_edges_before_the_start_are_left_out():
    data = transistor_data(300e-12)
    data["v(ref)"] = clock(np.concatenate(([10e-9], REFERENCE)), REFERENCE[-1] + PERIOD)
    figures = transistor.transistor_figures(data, VDD, start=REFERENCE[0])
    assert figures["start_error_ps"] == pytest.approx(300.0, abs=0.5)
    assert len(figures["counts"]) == transistor.TRANSISTOR_CYCLES


# PUMP CHARGE
# Table of a 100 uA pump: -1 fC a 10 ps of lag, and a 1 fC floor of reset-pulse mismatch.
TABLE = (np.array([-100e-12, 0.0, 200e-12, 400e-12]), np.array([11e-15, 1e-15, -19e-15, -39e-15]))
LAGS = 300e-12 - 7e-12 * np.arange(REFERENCE.size)


def recorded(lags=LAGS):
    time, current = pump_record(lags, step=1e-12)
    return time, current + 1e-15 / PERIOD, REFERENCE, REFERENCE + lags


def test_clean_record_passes():
    time, current, reference, divided = recorded()
    check = transistor.charge_check(time, current, reference, divided, TABLE)
    assert check["pass"]
    assert check["charges"].size == transistor.TRANSISTOR_CYCLES
    assert check["errors"] * 1e12 == pytest.approx(LAGS[:-1] * 1e12, abs=0.1)
    assert check["charges"] * 1e15 == pytest.approx(-100e-6 * LAGS[:-1] * 1e15 + 1, abs=0.2)
    assert check["expected"] * 1e15 == pytest.approx(check["charges"] * 1e15, abs=0.2)


def test_one_cycle_scaled_25_times_fails():
    time, current, reference, divided = recorded()
    cycle = (time >= reference[4] - transistor.CHARGE_LEAD) & (time < reference[5] - transistor.CHARGE_LEAD)
    current = np.where(cycle, 25 * current, current)
    check = transistor.charge_check(time, current, reference, divided, TABLE)
    assert not check["pass"]
    assert check["worst"] == 4
    assert list(np.flatnonzero(~check["passes"])) == [4]


def test_one_cycle_without_dn_fails():
    # UP sinks from the reference edge to the end of the reset, DN sources over the reset, 240 ps
    # from the divided edge, as the pump's switches do; without DN a cycle keeps UP's sink alone.
    time, floor, reference, divided = recorded()
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for edge, late in zip(reference, divided):
        up[(time >= edge) & (time < late + 240e-12)] = -100e-6
        down[(time >= late) & (time < late + 240e-12)] = 100e-6
    clean = floor - pump_record(LAGS, step=1e-12)[1] + up + down
    assert transistor.charge_check(time, clean, reference, divided, TABLE)["pass"]
    cycle = (time >= reference[7] - transistor.CHARGE_LEAD) & (time < reference[8] - transistor.CHARGE_LEAD)
    check = transistor.charge_check(time, np.where(cycle, clean - down, clean), reference, divided, TABLE)
    assert not check["pass"]
    assert list(np.flatnonzero(~check["passes"])) == [7]


def test_worst_cycle_is_found_in_either_order():
    time, current, reference, divided = recorded()
    for low, high in ((2, 6), (6, 2)):
        scaled = current.copy()
        for index, factor in ((low, 1.5), (high, 3.0)):
            cycle = (time >= reference[index] - transistor.CHARGE_LEAD) & (time < reference[index + 1] - transistor.CHARGE_LEAD)
            scaled[cycle] *= factor
        assert transistor.charge_check(time, scaled, reference, divided, TABLE)["worst"] == high


def test_small_charges_pass_within_the_floor():
    time, current, reference, divided = recorded(np.full(REFERENCE.size, 10e-12))
    current = current + 2.5e-15 / PERIOD
    assert transistor.charge_check(time, current, reference, divided, TABLE)["pass"]
    current = current + 1.0e-15 / PERIOD
    assert not transistor.charge_check(time, current, reference, divided, TABLE)["pass"]


def test_error_outside_the_table_fails():
    time, current, reference, divided = recorded(np.linspace(300e-12, -600e-12, REFERENCE.size))
    check = transistor.charge_check(time, current, reference, divided, TABLE)
    assert not check["pass"]
    assert np.isnan(check["expected"][-1])


def test_charge_check_rejects_missing_or_garbled_input():
    time, current, reference, divided = recorded()
    with pytest.raises(ValueError):
        transistor.charge_check(time, current[:-1], reference, divided, TABLE)
    with pytest.raises(ValueError):
        transistor.charge_check(time, np.full_like(current, np.nan), reference, divided, TABLE)
    with pytest.raises(ValueError):
        transistor.charge_check(time[:1000], current[:1000], reference, divided, TABLE)
    with pytest.raises(ValueError):
        transistor.charge_check(time, current, reference, divided[:3], TABLE)
    with pytest.raises(ValueError):
        transistor.charge_check(time, current, reference, divided, (TABLE[0][::-1], TABLE[1]))
    with pytest.raises(ValueError):
        transistor.charge_check(time, current, reference, divided, (TABLE[0], TABLE[1][:2]))


# OSCILLATOR RESPONSE
def test_cycle_frequencies_of_a_known_clock():
    edges = np.concatenate((np.arange(30) / 3.0e9, 10e-9 + np.arange(33) / 3.3e9))
    found = transistor.cycle_frequencies(edges, [0.0, 10e-9 - 1e-12, 20e-9])
    assert found == pytest.approx([3.0e9, 3.3e9], rel=1e-9)
    with pytest.raises(ValueError):
        transistor.cycle_frequencies(edges[:2], [0.0, 10e-9])


def test_response_ratio_of_known_frequencies():
    assert transistor.response_ratio(1.2e6, 0.0, 1.0e6) == pytest.approx(1.2)
    assert transistor.response_ratio(-1.4e6, -0.2e6, -1.2e6) == pytest.approx(1.2)
    assert transistor.response_ratio(0.5e6, 0.0, 1.0e6) == pytest.approx(0.5)
    assert transistor.response_ratio(-1.0e6, 0.0, 1.0e6) == pytest.approx(-1.0)


def clock_edges(start, stop, first, second, switch):
    """Rising edges of a clock at first Hz until switch and second Hz after it."""
    early = start + np.arange(int((switch - start) * first)) / first
    late = early[-1] + 1 / first + np.arange(int((stop - early[-1]) * second)) / second
    return np.concatenate((early, late[late < stop]))


def test_frequency_change_of_a_known_step():
    edges = clock_edges(0.0, 100e-9, 3.0e9, 3.002e9, 20e-9)
    change, before, during = transistor.frequency_change(edges, [1e-9, 20e-9, 100e-9])
    assert before == pytest.approx(3.0e9, rel=1e-6)
    assert during == pytest.approx(3.002e9, rel=1e-6)
    assert change == pytest.approx(2e6, rel=2e-3)


@pytest.mark.parametrize("offset", [0.0, 0.7e6, -0.7e6])
def test_offset_between_top_and_rig_cancels(offset):
    windows = [1e-9, 20e-9, 100e-9]
    idle = transistor.frequency_change(clock_edges(0.0, 100e-9, 3.0e9, 2.9995e9, 20e-9), windows)[0]
    replay = transistor.frequency_change(clock_edges(0.0, 100e-9, 3.0e9, 3.0005e9, 20e-9), windows)[0]
    top = transistor.frequency_change(clock_edges(0.0, 100e-9, 3.0e9 + offset, 3.0006e9 + offset, 20e-9), windows)[0]
    assert transistor.response_ratio(top, idle, replay) == pytest.approx(1.1, abs=0.01)


@pytest.mark.parametrize("top, idle, replay", [
    (1e6, 0.0, 0.0), (0.3e6, 0.2e6, 0.2e6),   # the replay moved nothing against the idle run
    (float("nan"), 0.0, 1e6), (1e6, float("inf"), 1e6), (1e6, 0.0, float("nan")), ("", 0.0, 1e6),
])
def test_response_without_data_cannot_be_judged(top, idle, replay):
    with pytest.raises(ValueError):
        transistor.response_ratio(top, idle, replay)


@pytest.mark.parametrize("ratio, follows", [
    (1.0, True), (0.76, True), (1.32, True), (0.75, True), (1.33, True),
    (0.74, False), (1.34, False), (0.0, False), (-1.0, False), (-0.76, False), (-1.32, False), (2.0, False),
])
def test_response_within_its_range(ratio, follows):
    assert transistor.response_follows(ratio) is follows


@pytest.mark.parametrize("response, follows", [(0.76, True), (1.32, True), (0.74, False), (1.34, False)])
def test_response_judged_in_both_signs(response, follows):
    for sign in (1, -1):
        replay = -0.2e6 + sign * 1e6
        top = -0.2e6 + sign * response * 1e6
        assert transistor.response_follows(transistor.response_ratio(top, -0.2e6, replay)) is follows


# START STATE
def raw_text(names, kinds, rows):
    lines = ["Title: start_state", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def tank_record(points=400):
    time = np.linspace(0.0, 1.9e-9, points)
    difference = 0.9 * np.sin(2 * np.pi * 3e9 * time)
    coil = -0.05 * np.cos(2 * np.pi * 3e9 * time)
    names = ["time", "v(tp)", "v(tn)", "i(l.xosc.xcoil.lseries)", "v(xosc.xvaractor.gp)", "v(xosc.xcoil.mid)",
             "v(m.xosc.xcore.xm1.msky130_fd_pr__nfet_01v8#body)", "v(ck)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage", "voltage", "voltage", "voltage"]
    rows = np.column_stack([time, 0.8 + difference / 2, 0.8 - difference / 2, coil, 0.5 + 0.1 * time / 1.9e-9,
                            0.8 + 0 * time, 0 * time, 0.9 + 0 * time])
    return names, kinds, rows


def test_start_state_where_the_coil_voltage_is_zero(tmp_path):
    names, kinds, rows = tank_record()
    path = tmp_path / "calibration.raw"
    path.write_text(raw_text(names, kinds, rows))
    state = transistor.start_state(*transistor.read_ascii_raw(path), coil_resistance=4.0)
    assert set(state) == {"tp", "tn", "xosc.xvaractor.gp"}

    # 0.9 sin(wt) = 4 ohm * -0.05 cos(wt) just ahead of the crossing at five whole periods
    at = (5 * 2 * np.pi - np.arctan(0.2 / 0.9)) / (2 * np.pi * 3e9)
    assert state["xosc.xvaractor.gp"] == pytest.approx(0.5 + 0.1 * at / 1.9e-9, abs=1e-4)
    assert state["tp"] - state["tn"] == pytest.approx(-0.2 * np.cos(2 * np.pi * 3e9 * at), rel=0.01)
    assert state["tp"] - state["tn"] == pytest.approx(-0.196, abs=0.002)
    assert (state["tp"] + state["tn"]) / 2 == pytest.approx(0.8, abs=1e-3)
    lines = transistor.state_conditions(state, "xtop.")
    assert "v(xtop.xosc.xvaractor.gp)=" in lines and "v(xtop.tp)=" in lines


def test_start_state_without_coil_or_tank_fails(tmp_path):
    names, kinds, rows = tank_record()
    with pytest.raises(BenchError):
        transistor.start_state(names[:3] + names[4:], kinds[:3] + kinds[4:], np.delete(rows, 3, axis=1), 4.0)
    with pytest.raises(BenchError):
        transistor.start_state(names, kinds, rows[:, [0, 1, 1, 3, 4, 5, 6, 7]] * [1, 1, 0, 1, 1, 1, 1, 1] + [0, 0, 5, 0, 0, 0, 0, 0], 4.0)


def test_garbled_raw_file_fails(tmp_path):
    names, kinds, rows = tank_record(20)
    text = raw_text(names, kinds, rows)
    path = tmp_path / "calibration.raw"
    for broken in (text.replace("No. Points: 20", "No. Points: 21"), text.replace("Flags: real", "Flags: complex"),
                   text.rsplit("\n", 3)[0], text.replace("Values:", "Numbers:")):
        path.write_text(broken)
        with pytest.raises(BenchError):
            transistor.read_ascii_raw(path)
    with pytest.raises(BenchError):
        transistor.read_ascii_raw(tmp_path / "absent.raw")
